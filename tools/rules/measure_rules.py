#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"rules: error: the klayout module is missing ({error}), run this with $PYTHON_EXE")
    sys.exit(2)

from gds_file import CannotMeasure, read_top

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_MAX = 20.0

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# name, layer, wider than, run over, min space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    SPACING_RULES.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    SPACING_RULES.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

CIRCLE_POINTS = 360
COARSE_POINTS = 64


def layer_name(pair):
    return f"{pair[0]}/{pair[1]}"


class Layout:
    def __init__(self, path, top_name):
        self.layout, self.top = read_top(path, top_name)
        self.dbu = self.layout.dbu

    def region(self, pair):
        index = self.layout.find_layer(pair[0], pair[1])
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def to_um(self, value):
        return value * self.dbu


def circle(radius, points=CIRCLE_POINTS):
    # inscribed, with vertices truncated toward the centre, so the distance
    # can only err high, by under 1 nm at 20 um
    vertices = []
    for step in range(points):
        angle = 2.0 * math.pi * step / points
        vertices.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(vertices)


def spot(layout, region):
    box = region.bbox()
    return f"x={layout.to_um(box.center().x):.3f} y={layout.to_um(box.center().y):.3f}"


# LU.b

def measure_lu_b(layout):
    activ = layout.region(ACTIV)
    if activ.is_empty():
        raise CannotMeasure(f"LU.b needs Activ ({layer_name(ACTIV)}), which the layout does not contain")

    wells = layout.region(NWELL) + layout.region(PWELL_BLOCK)
    n_plus = activ - layout.region(PSD) - layout.region(NSD_BLOCK) - wells
    ties = ((activ & layout.region(PSD)) - wells).merged().overlapping(layout.region(CONT))

    if n_plus.is_empty():
        return "none", "LU.b none: no N+ Activ outside a well"
    if ties.is_empty():
        return "fail", f"LU.b fail: no contacted substrate tie for the N+ Activ at {spot(layout, n_plus)}"

    def covered(region, reach, distance, points):
        if distance == 0:
            return (region - reach).is_empty()
        return (region - reach.minkowski_sum(circle(distance, points))).is_empty()

    def bisect(region, reach, low, high, points, step):
        while high - low > step:
            middle = (low + high) / 2.0
            if covered(region, reach, middle, points):
                high = middle
            else:
                low = middle
        return low, high

    # a coarse polygon brackets the distance, since it lies between its inscribed
    # and its circumscribed circle; the fine one then only sees the N+ Activ left
    # uncovered at the bracket's low end and the ties within reach of it
    low = 0
    high = layout.to_dbu(1.0)
    reach = (n_plus + ties).bbox()
    limit = 2 * (reach.width() + reach.height())
    while not covered(n_plus, ties, high, COARSE_POINTS):
        if high > limit:
            raise CannotMeasure("LU.b: the tie distance did not converge")
        high *= 2
    low, high = bisect(n_plus, ties, low, high, COARSE_POINTS, 1.0)
    low = low * math.cos(math.pi / COARSE_POINTS) - 2
    if low > 0:
        rest = n_plus - ties.minkowski_sum(circle(low, COARSE_POINTS))
        near = ties.interacting(rest.sized(int(high) + 1))
    else:
        low = 0
        rest = n_plus
        near = ties
    if covered(rest, near, low, CIRCLE_POINTS):
        high = low
    low, high = bisect(rest, near, low, high, CIRCLE_POINTS, 0.25)

    worst = layout.to_um(high)
    far = rest - near.minkowski_sum(circle(low)) if low > 0 else rest
    status = "pass" if worst <= LU_B_MAX + 1e-9 else "fail"
    return status, (f"LU.b {status}: worst {worst:.3f} um from N+ Activ outside a well to a contacted "
                    f"substrate tie (max {LU_B_MAX:.3f} um) at {spot(layout, far)}")


# wide-metal spacing

def split_edges(edges):
    """Sort Manhattan edges by outward normal into (coordinate, start, end) lists."""
    sides = {"up": [], "down": [], "right": [], "left": []}
    diagonal = 0
    for edge in edges.each():
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        if y1 == y2 and x1 != x2:
            if x1 < x2:
                sides["up"].append((y1, x1, x2))
            else:
                sides["down"].append((y1, x2, x1))
        elif x1 == x2 and y1 != y2:
            if y1 > y2:
                sides["right"].append((x1, y2, y1))
            else:
                sides["left"].append((x1, y1, y2))
        elif x1 != x2 or y1 != y2:
            diagonal += 1
    return {side: joined(items) for side, items in sides.items()}, diagonal


def joined(items):
    result = []
    for coordinate, start, end in sorted(items):
        if result and result[-1][0] == coordinate and start <= result[-1][2]:
            result[-1] = (coordinate, result[-1][1], max(end, result[-1][2]))
        else:
            result.append((coordinate, start, end))
    return result


def subtract(interval, covers):
    pieces = [interval]
    for start, end in covers:
        kept = []
        for low, high in pieces:
            if end <= low or start >= high:
                kept.append((low, high))
                continue
            if start > low:
                kept.append((low, start))
            if end < high:
                kept.append((end, high))
        pieces = kept
    return pieces


def facing(wide, others, depth):
    """Yield (gap, run start, run end, wide coordinate) for every wide edge and
    every edge facing it within depth. Coordinates grow from the wide edge
    toward the facing one. Metal in between shields its part of the run."""
    others = sorted(others)
    places = [item[0] for item in others]
    for coordinate, start, end in wide:
        first = bisect.bisect_right(places, coordinate)
        last = bisect.bisect_right(places, coordinate + depth)
        shield = []
        index = first
        while index < last:
            level = places[index]
            group = []
            while index < last and places[index] == level:
                group.append(others[index])
                index += 1
            for _, other_start, other_end in group:
                low, high = max(start, other_start), min(end, other_end)
                if high <= low:
                    continue
                for run_start, run_end in subtract((low, high), shield):
                    yield level - coordinate, run_start, run_end, coordinate
            for _, other_start, other_end in group:
                low, high = max(start, other_start), min(end, other_end)
                if high > low:
                    shield.append((low, high))
            if not subtract((start, end), shield):
                break


def mirrored(items):
    return [(-coordinate, start, end) for coordinate, start, end in items]


def measure_spacing(layout, name, metal_name, wider, run_over, minimum, metals):
    metal = metals[metal_name]
    if metal.is_empty():
        return "none", f"{name} none: no {metal_name} in the layout"

    half = layout.to_dbu(wider / 2.0)
    run_limit = layout.to_dbu(run_over)
    depth = layout.to_dbu(2.0 * minimum)
    judged = metal - layout.region(IND) if name == "TM2.bR" else metal
    wide = judged.sized(-half).sized(half) & metal
    if wide.is_empty():
        return "none", f"{name} none: no {metal_name} line wider than {wider:.3f} um"

    wide_sides, _ = split_edges(wide.edges() & metal.edges())
    metal_sides, diagonal = split_edges(metal.edges())
    if diagonal:
        raise CannotMeasure(f"{name}: {metal_name} has {diagonal} diagonal edges, which this measure does not judge")

    # each direction in turn: the wide edge's outward side and the facing side
    directions = [
        ("up", "down", False, False),
        ("down", "up", True, False),
        ("right", "left", False, True),
        ("left", "right", True, True),
    ]
    worst = None
    for outward, inward, flip, vertical in directions:
        wide_edges = wide_sides[outward]
        other_edges = metal_sides[inward]
        if flip:
            wide_edges, other_edges = mirrored(wide_edges), mirrored(other_edges)
        for gap, run_start, run_end, coordinate in facing(wide_edges, other_edges, depth):
            run = run_end - run_start
            if run <= run_limit:
                continue
            if worst is None or (gap, -run) < (worst[0], -worst[1]):
                across = (-coordinate - gap / 2.0) if flip else (coordinate + gap / 2.0)
                along = (run_start + run_end) / 2.0
                place = (across, along) if vertical else (along, across)
                worst = (gap, run, place)

    if worst is None:
        return "none", (f"{name} none: no {metal_name} line wider than {wider:.3f} um with a parallel run "
                        f"over {run_over:.3f} um within {2.0 * minimum:.3f} um of another")
    gap, run, place = worst
    space = layout.to_um(gap)
    status = "pass" if gap >= layout.to_dbu(minimum) else "fail"
    return status, (f"{name} {status}: {metal_name} space {space:.3f} um beside a line wider than {wider:.3f} um "
                    f"over a run of {layout.to_um(run):.3f} um (min {minimum:.3f} um) "
                    f"at x={layout.to_um(place[0]):.3f} y={layout.to_um(place[1]):.3f}")


def measure_all_spacing(layout):
    metals = {name: layout.region(pair) for name, pair in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        names = ", ".join(f"{name} ({layer_name(pair)})" for name, pair in METALS.items())
        raise CannotMeasure(f"wide-metal spacing needs one of {names}, and the layout contains none")
    return [measure_spacing(layout, *rule, metals) for rule in SPACING_RULES]


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--rule", action="append", choices=["LU.b", "spacing"],
                        help="measure only this rule (repeatable), all by default")
    parser.add_argument("--top", help="top cell, by default the only one or the one named after the file")
    options = parser.parse_args()
    wanted = options.rule or ["LU.b", "spacing"]

    results = []
    try:
        layout = Layout(options.gds, options.top)
        if "LU.b" in wanted:
            results.append(measure_lu_b(layout))
        if "spacing" in wanted:
            results.extend(measure_all_spacing(layout))
    except CannotMeasure as error:
        for _, line in results:
            print(line)
        print(f"rules: error: {error}")
        return 2

    for _, line in results:
        print(line)
    failed = sum(1 for status, _ in results if status == "fail")
    passed = sum(1 for status, _ in results if status == "pass")
    empty = sum(1 for status, _ in results if status == "none")
    print(f"rules: {failed} failed, {passed} passed, {empty} with nothing to judge")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
