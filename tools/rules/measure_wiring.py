#!/usr/bin/env python3
import argparse
import heapq
import math
import os
import sys

# The systems solved here are small, and OpenBLAS would start a spinning thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

try:
    import klayout.db as db
    import klayout.pex as pex
    import numpy
except ImportError as error:
    print(f"wiring: error: the {error.name} module is missing, run this with $PYTHON_EXE")
    sys.exit(2)

from gds_file import CannotMeasure
from measure_placement import Extraction

SEGMENTS = 31
WIRING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# Ohm a square on Metal1, on Metal2 to Metal5, and Ohm a Via1 to Via4 cut, as in the kit's Magic
# extraction tech file
VALUES = {
    "typical": (0.110, 0.088, 9.0),
    "high": (0.135, 0.103, 20.0),
}

# rppd at typical values: Ohm a square, and Ohm um at each end
RPPD_SHEET = 260.0
RPPD_CONTACT = 35.0

# The kit gives no temperature coefficient for its metals and cuts, so 3.3e-3 per kelvin is assumed.
TC1 = 3.3e-3

# tools/core_netlist.tcl leaves out branches under 1 mOhm
INSERTED = 1e-3


class Head:
    def __init__(self, far, contacts, width, length, place):
        self.far = far
        self.contacts = contacts
        self.width = width
        self.length = length
        self.place = place

    def segment(self):
        return RPPD_SHEET * self.length / self.width + 2 * RPPD_CONTACT / self.width


class Star:
    """Branches of a net's wiring from each head to a common point, and from there to the label."""

    def __init__(self, name, heads):
        self.name = name
        self.heads = heads
        self.branch = {}
        self.common = {}

    def toward(self, far, values="typical"):
        for index, head in enumerate(self.heads):
            if head.far == far:
                return self.branch[values][index]
        raise CannotMeasure(f"no rppd joins {self.name} to {far}")

    def head(self, far):
        for head in self.heads:
            if head.far == far:
                return head
        raise CannotMeasure(f"no rppd joins {self.name} to {far}")


def tech(values, cuts):
    metal1, upper, cut = values
    stack = pex.RExtractorTech()
    for index in range(len(WIRING)):
        conductor = pex.RExtractorTechConductor()
        conductor.layer = index
        conductor.resistance = metal1 if index == 0 else upper
        # Square counting reads lines and straps to their squares, but takes a port inside a plate
        # as joined to it at no cost (tests/misses). Tesselation gave negative and infinite elements.
        conductor.algorithm = pex.Algorithm.SquareCounting
        stack.add_conductor(conductor)
    # every cut counts as one cut whatever its size, so each size gets a layer of its own
    for (level, area), layer in cuts.items():
        via = pex.RExtractorTechVia()
        via.cut_layer = layer
        via.bottom_conductor = level
        via.top_conductor = level + 1
        via.resistance = cut * area
        stack.add_via(via)
    return stack


def reduce(graph, kept):
    """Eliminates every node outside kept from a graph of conductances, least connected first."""
    queue = [(len(graph[node]), node) for node in graph if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in graph or len(graph[node]) != degree:
            continue
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del graph[other][node]
        items = list(neighbours.items())
        for index, (first, first_g) in enumerate(items):
            for second, second_g in items[index + 1:]:
                conductance = first_g * second_g / total
                graph[first][second] = graph[first].get(second, 0.0) + conductance
                graph[second][first] = graph[second].get(first, 0.0) + conductance
        for other in neighbours:
            if other not in kept:
                heapq.heappush(queue, (len(graph[other]), other))
    return graph


class Wiring:
    def __init__(self, extraction, segments):
        self.extraction = extraction
        self.segments = segments
        self.dbu = extraction.dbu
        self.nets = ["vdd", "tn_mid", "tp_mid"] + [f"t{side}{k}" for side in "np" for k in range(segments + 1)]
        self.stars = {}

    def label(self, name):
        extraction = self.extraction
        labels = [(metal, point) for text, metal, point in extraction.texts if text == name]
        if len(labels) > 1:
            raise CannotMeasure(f"the label {name} is placed {len(labels)} times, so its port is not defined")
        nets = [net for net, names in extraction.names.items() if name in names]
        names = extraction.names[nets[0]]
        if len(names) > 1:
            raise CannotMeasure(f"one net carries the labels {', '.join(sorted(names))}")
        return nets[0], labels[0]

    def far_name(self, net, place):
        names = self.extraction.names.get(net.cluster_id) if net is not None else None
        if not names:
            raise CannotMeasure(f"the rppd at {place} ends on an unnamed net")
        if len(names) > 1:
            raise CannotMeasure(f"one net carries the labels {', '.join(sorted(names))}")
        return next(iter(names))

    def heads(self, name, net):
        extraction = self.extraction
        l2n = extraction.l2n
        contacts_of_net = l2n.shapes_of_net(net, extraction.cont, True)
        head_layer = l2n.layer_index(extraction.rppd_heads)
        heads = []
        for terminal in net.each_terminal():
            device = terminal.device()
            if device.device_class().name != "rppd":
                continue
            centre = device.trans.disp
            place = f"x={centre.x:.3f} y={centre.y:.3f}"
            own = terminal.terminal_id()
            others = [definition.id() for definition in device.device_class().terminal_definitions()
                      if definition.id() != own]
            far_net = device.net_for_terminal(others[0])
            if far_net is not None and far_net.cluster_id == net.cluster_id:
                raise CannotMeasure(f"the rppd at {place} has both ends on {name}")
            far = self.far_name(far_net, place)
            shapes = l2n.shapes_of_terminal(terminal)
            head = shapes.get(head_layer, db.Region())
            contacts = list(contacts_of_net.interacting(head).each())
            if not contacts:
                raise CannotMeasure(f"the head of the rppd from {name} to {far} at {place} has no contact")
            heads.append(Head(far, contacts, device.parameter("W"), device.parameter("L"), place))
        if not heads:
            raise CannotMeasure(f"no rppd ends on {name}")
        if len(heads) > 2:
            raise CannotMeasure(f"{name} holds {len(heads)} rppd heads, and at most two can be measured")
        if len(heads) == 2 and heads[0].far == heads[1].far:
            raise CannotMeasure(f"two rppd join {name} to {heads[0].far}")
        return heads

    def geometry(self, net):
        extraction = self.extraction
        l2n = extraction.l2n
        geometry = {}
        cuts = {}
        for level, metal in enumerate(WIRING):
            geometry[level] = l2n.shapes_of_net(net, extraction.metals[metal], True)
            if level + 1 < len(WIRING):
                for polygon in l2n.shapes_of_net(net, extraction.vias[metal], True).each():
                    key = (level, polygon.area() * self.dbu ** 2)
                    layer = cuts.setdefault(key, len(WIRING) + len(cuts))
                    geometry.setdefault(layer, db.Region()).insert(polygon)
        return geometry, cuts

    def measure(self, name):
        net_id, (metal, point) = self.label(name)
        extraction = self.extraction
        net = extraction.circuit.net_by_cluster_id(net_id)
        if metal not in WIRING:
            raise CannotMeasure(f"the label {name} lies on {metal}, above the measured metals")
        heads = self.heads(name, net)
        star = Star(name, heads)
        geometry, cuts = self.geometry(net)
        contacts = [contact for head in heads for contact in head.contacts]
        owner = [index for index, head in enumerate(heads) for _ in head.contacts]
        for values, figures in VALUES.items():
            network = pex.RNetExtractor(self.dbu).extract(
                tech(figures, cuts), geometry, {WIRING.index(metal): [point]}, {0: contacts})
            voltages = self.solve(name, network, len(contacts), owner, heads)
            count = len(heads)
            means = numpy.zeros((count, count))
            for index in range(count):
                means[index] = voltages[numpy.array(owner) == index].mean(axis=0)
            impedance = (means + means.T) / 2
            if not numpy.all(numpy.isfinite(impedance)):
                raise CannotMeasure(f"the wiring of {name} gave no finite resistance")
            if count == 1:
                branch, common = [impedance[0, 0]], 0.0
            else:
                common = impedance[0, 1]
                branch = [impedance[0, 0] - common, impedance[1, 1] - common]
            star.branch[values] = [self.magnitude(name, value) for value in branch]
            star.common[values] = self.magnitude(name, common)
        self.stars[name] = star

    def magnitude(self, name, value):
        # rounding in the solve can leave a branch that is zero a few nano-ohm below it
        if value < -1e-6:
            raise CannotMeasure(f"the wiring of {name} gives a negative branch of {value:.6f} Ohm")
        return max(value, 0.0)

    def solve(self, name, network, count, owner, heads):
        """Head voltages at every contact for a unit current into each head, with the label at zero."""
        label = None
        contact_node = [None] * count
        parent = {}
        for node in network.each_node():
            parent[node.object_id()] = node.object_id()
            if node.type() == pex.RNodeType.VertexPort:
                label = node.object_id()
            elif node.type() == pex.RNodeType.PolygonPort:
                contact_node[node.port_index()] = node.object_id()

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        links = []
        for element in network.each_element():
            first, second = element.a().object_id(), element.b().object_id()
            if first == second:
                continue
            resistance = element.resistance()
            if not math.isfinite(resistance) or resistance < 0:
                raise CannotMeasure(f"the wiring of {name} holds a resistance of {resistance} Ohm")
            if resistance == 0:
                parent[root(first)] = root(second)
            else:
                links.append((first, second, 1.0 / resistance))
        if label is None:
            raise CannotMeasure(f"the label {name} lies on no measured metal")

        merged = {}
        for first, second, conductance in links:
            first, second = root(first), root(second)
            if first == second:
                continue
            merged.setdefault(first, {})
            merged.setdefault(second, {})
            merged[first][second] = merged[first].get(second, 0.0) + conductance
            merged[second][first] = merged[second].get(first, 0.0) + conductance
        reference = root(label)
        merged.setdefault(reference, {})

        # nodes that metal joins to the label
        reached = {reference}
        frontier = [reference]
        while frontier:
            node = frontier.pop()
            for other in merged.get(node, ()):
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        for index, node in enumerate(contact_node):
            if node is None or root(node) not in reached:
                head = heads[owner[index]]
                raise CannotMeasure(f"no metal joins the head of the rppd from {name} to {head.far} at "
                                    f"{head.place} to the label {name}")

        graph = {node: neighbours for node, neighbours in merged.items() if node in reached}
        ports = sorted({root(node) for node in contact_node} - {reference})
        reduce(graph, set(ports) | {reference})
        position = {node: index for index, node in enumerate(ports)}
        matrix = numpy.zeros((len(ports), len(ports)))
        for node in ports:
            row = position[node]
            for other, conductance in graph[node].items():
                matrix[row, row] += conductance
                if other in position:
                    matrix[row, position[other]] -= conductance
        currents = numpy.zeros((len(ports), len(heads)))
        for index, node in enumerate(contact_node):
            if root(node) != reference:
                currents[position[root(node)], owner[index]] += 1.0 / len(heads[owner[index]].contacts)
        try:
            solution = numpy.linalg.solve(matrix, currents) if ports else currents
        except numpy.linalg.LinAlgError:
            raise CannotMeasure(f"the wiring of {name} cannot be solved")
        voltages = numpy.zeros((count, len(heads)))
        for index, node in enumerate(contact_node):
            if root(node) != reference:
                voltages[index] = solution[position[root(node)]]
        return voltages

    def run(self):
        self.extraction.require(self.nets)
        for name in self.nets:
            self.measure(name)
        self.steps = []
        for side in "np":
            for k in range(self.segments):
                near, far = f"t{side}{k}", f"t{side}{k + 1}"
                head = self.stars[near].head(far)
                wiring = {values: self.stars[near].toward(far, values) + self.stars[far].toward(near, values)
                          for values in VALUES}
                self.steps.append((f"{side}{k}", near, far, wiring, head.segment()))
        self.tops = {}
        for side in "np":
            middle, tap = f"t{side}_mid", f"t{side}0"
            parts = [self.stars["vdd"].toward(middle), self.stars[middle].toward("vdd"),
                     self.stars[middle].toward(tap), self.stars[tap].toward(middle)]
            self.tops[side] = parts

    def report(self):
        lines = []
        for name in self.nets:
            star = self.stars[name]
            branches = ", ".join(f"toward {head.far} {value:.4f} Ohm"
                                 for head, value in zip(star.heads, star.branch["typical"]))
            if len(star.heads) > 1:
                branches += f", common {star.common['typical']:.4f} Ohm"
            lines.append(f"net {name}: {branches}")
        for step, near, far, wiring, segment in self.steps:
            typical, high = wiring["typical"], wiring["high"]
            lines.append(f"step {step} {near} to {far}: wiring {typical:.4f} Ohm ({100 * typical / segment:.3f} %), "
                         f"high {high:.4f} Ohm ({100 * high / segment:.3f} %), segment {segment:.2f} Ohm")
        for side, parts in self.tops.items():
            middle, tap = f"t{side}_mid", f"t{side}0"
            lines.append(f"top {side}: vdd toward {middle} {parts[0]:.4f} Ohm, {middle} toward vdd {parts[1]:.4f} Ohm "
                         f"and toward {tap} {parts[2]:.4f} Ohm, {tap} toward {middle} {parts[3]:.4f} Ohm, "
                         f"path {sum(parts):.4f} Ohm")
        difference = sum(self.tops["n"]) - sum(self.tops["p"])
        higher, lower = ("n", "p") if difference >= 0 else ("p", "n")
        lines.append(f"top difference: side {higher} {abs(difference):.4f} Ohm above side {lower}")
        lines.append(f"step_wiring_pct = {self.largest('typical'):.4f}")
        lines.append(f"step_wiring_pct_high = {self.largest('high'):.4f}")
        lines.append(f"top_difference_ohm = {abs(difference):.4f}")
        return lines

    def largest(self, values):
        return max(100 * wiring[values] / segment for _, _, _, wiring, segment in self.steps)

    # The common branch is left out. A tap's lies in the switch path, which the cascode absorbs, and
    # vdd's carries the current of both sides alike.
    def annotation(self, source):
        lines = [f"tc1 {TC1:g}", f"* wiring branches of {source} at typical values: net, far net, Ohm"]
        for name in self.nets:
            star = self.stars[name]
            for head, value in zip(star.heads, star.branch["typical"]):
                lines.append(f"{name} {head.far} {value:.6f}")
        return lines


def carried(wiring, path):
    """Every branch that core_netlist.tcl inserts sits in the simulated netlist between its net and its rppd."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CannotMeasure(f"{path}: cannot be read ({error.strerror})")
    top = wiring.extraction.top.name
    inside = found = False
    resistors = {}
    ends = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1] == top
            found = found or inside
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("r") and len(words) >= 4:
            try:
                value = float(words[3])
            except ValueError:
                continue
            resistors.setdefault(words[1], []).append((words[2], value))
            resistors.setdefault(words[2], []).append((words[1], value))
        elif inside and first.startswith("x") and "rppd" in (word.lower() for word in words):
            ends.append(words[1:3])
    if not found:
        raise CannotMeasure(f"{path}: no subcircuit {top}")

    def joined(node, net, value=None):
        return node == net or any(other == net and (value is None or abs(ohm - value) <= 1e-6 + 1e-4 * value)
                                  for other, ohm in resistors.get(node, ()))

    for name in wiring.nets:
        star = wiring.stars[name]
        for head, value in zip(star.heads, star.branch["typical"]):
            if value < INSERTED:
                continue
            if not any(joined(here, name, value) and here != name and joined(there, head.far)
                       for first, second in ends for here, there in ((first, second), (second, first))):
                raise CannotMeasure(f"{path} does not carry the wiring of {name} toward {head.far} "
                                    f"({value:.6f} Ohm), so the sign-off simulates another circuit")


def write(path, lines):
    try:
        with open(path + ".new", "w") as handle:
            handle.write("\n".join(lines) + "\n")
        os.replace(path + ".new", path)
    except OSError as error:
        raise CannotMeasure(f"{path}: cannot be written ({error.strerror})")


def main():
    parser = argparse.ArgumentParser(description="Measure the wiring of the collector loads on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, by default the only one or the one named after the file")
    parser.add_argument("--segments", type=int, default=SEGMENTS,
                        help=f"segments a string, {SEGMENTS} by default")
    parser.add_argument("--annotate", metavar="FILE", help="write the branches for tools/core_netlist.tcl")
    parser.add_argument("--netlist", metavar="FILE", help="a simulated netlist that must carry the branches")
    options = parser.parse_args()
    if options.segments < 1:
        parser.error("a string needs at least one segment")

    try:
        wiring = Wiring(Extraction(options.gds, options.top), options.segments)
        wiring.run()
        lines = wiring.report()
        if options.annotate:
            write(options.annotate, wiring.annotation(options.gds))
        if options.netlist is not None:
            carried(wiring, options.netlist)
    except CannotMeasure as error:
        print(f"wiring: error: {error}")
        return 2
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
