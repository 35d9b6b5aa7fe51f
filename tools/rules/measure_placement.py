#!/usr/bin/env python3
import argparse
import os
import re
import sys
from fractions import Fraction

try:
    import klayout.db as db
except ImportError as error:
    print(f"placement: error: the klayout module is missing ({error}), run this with $PYTHON_EXE")
    sys.exit(2)

from gds_file import CannotMeasure, read_top

# A group drawn symmetric on the 5 nm grid shows no offset at all, so an offset of one whole grid
# step fails, as when one side's device is moved by a step.
GRID = 0.005

# The strings cannot share a centroid exactly. Segment k of side n stands beside segment k of side p,
# in columns n, p, p, n, with segments 0 to 15 in the first two columns and 16 to 30 in the last two.
# Across the columns this leaves the difference of the two halves' areas, 0.029 um in the core. One
# pair of segments in exchanged columns moves side n by 1.35 um, and the bound is a fifth of that.
STRING_LIMIT = 0.29

SEGMENTS = 31

LAYERS = {
    "activ": (1, 0),
    "activ_mask": (1, 20),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "res": (24, 0),
    "trans": (26, 0),
    "salblock": (28, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "emwind": (33, 0),
    "thickgateox": (44, 0),
    "pwell_block": (46, 21),
    "extblock": (111, 0),
    "polyres": (128, 0),
    "emwihv": (156, 0),
}

# metal, its label layer and its resistor marker, then the via to the next metal up
METALS = [
    ("Metal1", (8, 0), (8, 25), (8, 29), (19, 0)),
    ("Metal2", (10, 0), (10, 25), (10, 29), (29, 0)),
    ("Metal3", (30, 0), (30, 25), (30, 29), (49, 0)),
    ("Metal4", (50, 0), (50, 25), (50, 29), (66, 0)),
    ("Metal5", (67, 0), (67, 25), (67, 29), (125, 0)),
    ("TopMetal1", (126, 0), (126, 25), (126, 29), (133, 0)),
    ("TopMetal2", (134, 0), (134, 25), (134, 29), None),
]

GROUPS = ["pair", "replica", "top", "cascodes", "bleeds", "clamps", "tail", "strings", "order", "dummies"]

# MOS sides by source and drain (either way round) and gate
MOS_PAIRS = {
    "cascodes": ({"dn", "cn"}, "gate", {"dp", "cp"}, "gate"),
    "bleeds": ({"cn", "vss"}, "nbias", {"cp", "vss"}, "nbias"),
    "clamps": ({"vdd", "dn"}, "tp0", {"vdd", "dp"}, "tn0"),
}
TAIL = ({"tail", "vss"}, "nbias")

# nets that end an rppd chain; the halves of a top resistor are joined through any other net
END = re.compile(r"^(vdd|vss|t[np]\d+)$")

# npn13G2 by collector, base and emitter
NPN_SIDES = {
    "n": ("cn", "inn", "tail"),
    "p": ("cp", "inp", "tail"),
    "replica": ("replica", "replica", "tail"),
}


# emitter area and first moments about the emitters' centre, kept as device parameters
MOMENTS = ["A2", "MX", "MY"]


def counted(number, noun):
    return f"{number} {noun}" + ("s" if noun == "gate finger" and number != 1 else "")


def moments(polygon):
    """Twice the area and six times the area's first moments, exact, in dbu."""
    def ring(points):
        points = list(points)
        area = first_x = first_y = 0
        for index, point in enumerate(points):
            following = points[(index + 1) % len(points)]
            cross = point.x * following.y - following.x * point.y
            area += cross
            first_x += (point.x + following.x) * cross
            first_y += (point.y + following.y) * cross
        if area < 0:
            area, first_x, first_y = -area, -first_x, -first_y
        return area, first_x, first_y

    area, first_x, first_y = ring(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = ring(polygon.each_point_hole(hole))
        area, first_x, first_y = area - hole_area, first_x - hole_x, first_y - hole_y
    return area, first_x, first_y


class Device:
    def __init__(self, kind, nets, area, first_x, first_y, box):
        self.kind = kind
        self.nets = nets
        self.area = area
        self.first_x = first_x
        self.first_y = first_y
        self.box = box

    @classmethod
    def of(cls, kind, nets, polygon):
        return cls(kind, nets, *moments(polygon), polygon.bbox())


class Centroid:
    def __init__(self, devices):
        self.devices = list(devices)
        self.area = sum(device.area for device in self.devices)
        self.x = Fraction(sum(device.first_x for device in self.devices), 3 * self.area)
        self.y = Fraction(sum(device.first_y for device in self.devices), 3 * self.area)


class Npn(db.GenericDeviceExtractor):
    """npn13G2 as the kit's LVS deck finds it, with the moments of its emitters."""

    def __init__(self):
        self.name = "npn13G2"

    def setup(self):
        self.define_layer("MK", "device marker")
        self.define_layer("C", "collector")
        self.define_layer("B", "base")
        self.define_layer("E", "emitter")
        device_class = db.DeviceClassBJT3Transistor()
        for name in MOMENTS:
            device_class.add_parameter(db.DeviceParameterDefinition(name, "emitter moment"))
        self.register_device_class(device_class)

    def get_connectivity(self, layout, layers):
        connectivity = db.Connectivity()
        for layer in layers[1:]:
            connectivity.connect(layers[0], layer)
        return connectivity

    # The extraction hands over each device's shapes at a local origin and moves the device to its
    # place afterwards, so the moments are kept about the emitters' centre and moved in Extraction.
    def extract_devices(self, geometry):
        marker, collector, base, emitter = geometry
        terminals = self.device_class()
        for polygon in marker.merged().each():
            area = db.Region(polygon)
            emitters = emitter.interacting(area).merged()
            collectors = collector.interacting(area).merged()
            bases = base.interacting(area).merged()
            if emitters.is_empty() or collectors.is_empty() or bases.is_empty():
                continue
            device = self.create_device()
            centre = emitters.bbox().center()
            device.trans = db.DCplxTrans(db.DVector(centre.x * self.dbu(), centre.y * self.dbu()))
            totals = [0, 0, 0]
            for piece in emitters.each():
                for index, value in enumerate(moments(piece.moved(-centre.x, -centre.y))):
                    totals[index] += value
            for name, value in zip(MOMENTS, totals):
                device.set_parameter(name, value)
            for index, name, region in ((1, "C", collectors), (2, "B", bases), (3, "E", emitters)):
                for piece in region.each():
                    self.define_terminal(device, terminals.terminal_id(name), index, piece)


class Extraction:
    def __init__(self, path, top_name):
        self.layout, self.top = read_top(path, top_name)
        self.dbu = self.layout.dbu

        # only the top cell's own labels name nets; the generators label their terminals inside
        # their cells (G, D, S), which would merge every gate into one name once flattened
        self.texts = []
        for metal, _, text_layer, _, _ in METALS:
            index = self.layout.find_layer(*text_layer)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    self.texts.append((shape.text_string, metal, shape.text.trans.disp))
        self.top.flatten(True)
        self.extract()

    def um(self, value):
        return float(value) * self.dbu

    def place(self, box):
        centre = box.center()
        return f"x={self.um(centre.x):.3f} y={self.um(centre.y):.3f}"

    def extract(self):
        layout = self.layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))

        def layer(name, pair):
            index = layout.find_layer(*pair)
            if index is None:
                index = layout.layer(*pair)
            return l2n.make_layer(index, name)

        def derived(name, region):
            l2n.register(region, name)
            return region

        raw = {name: layer(name, pair) for name, pair in LAYERS.items()}
        activ = raw["activ"]
        gatpoly = raw["gatpoly"]
        cont = raw["cont"]
        psd = raw["psd"]
        nsd_block = raw["nsd_block"]
        nwell = raw["nwell"]

        # nets, after the kit's general derivations
        metals = []
        vias = []
        for metal, pair, _, marker, via in METALS:
            metals.append(derived(metal + "_con", layer(metal, pair) - layer(metal + "_res", marker)))
            if via:
                vias.append(layer(metal + "_via", via))
        self.metals = {METALS[index][0]: region for index, region in enumerate(metals)}
        self.vias = {METALS[index][0]: region for index, region in enumerate(vias)}

        # MOS, one device a gate finger
        resistor_marker = raw["polyres"] + raw["res"]
        poly = derived("poly_con", gatpoly - resistor_marker)
        gate = (gatpoly & activ) - resistor_marker
        n_activ = activ - psd - nsd_block
        p_activ = activ & psd
        n_gate = derived("n_gate", n_activ & gate)
        p_gate = derived("p_gate", p_activ & gate)
        n_diffusion = derived("n_diffusion", ((n_activ - nwell).interacting(n_gate) - n_gate)
                              .not_interacting(resistor_marker))
        p_diffusion = derived("p_diffusion", ((p_activ & nwell).interacting(p_gate) - p_gate)
                              .not_interacting(resistor_marker))
        for name, diffusion, gates in (("nmos", n_diffusion, n_gate), ("pmos", p_diffusion, p_gate)):
            l2n.extract_devices(db.DeviceExtractorMOS3Transistor(name), {
                "SD": diffusion, "G": gates, "P": poly, "tG": poly, "tS": diffusion, "tD": diffusion})

        # rppd
        polyres_exclude = (activ + raw["pwell_block"] + nsd_block + raw["nbulay"] + raw["thickgateox"]
                           + raw["trans"] + raw["emwind"] + raw["emwihv"] + raw["activ_mask"])
        polyres = ((raw["polyres"] & raw["extblock"]).interacting(gatpoly)) - polyres_exclude
        body = derived("rppd_body", (polyres & psd & raw["salblock"]) - nsd_block - raw["nsd"])
        heads = derived("rppd_heads", gatpoly.interacting(body) - body)
        l2n.extract_devices(db.DeviceExtractorResistor("rppd", 260.0), {
            "R": body, "C": heads, "tA": heads, "tB": heads})

        # npn13G2
        npn_exclude = (nwell + psd + raw["nbulay"] + gatpoly + raw["pwell_block"] + raw["nsd"]
                       + raw["salblock"] + raw["polyres"] + raw["extblock"] + raw["res"])
        marker = derived("npn_marker", raw["trans"] - nwell)
        emitter = derived("npn_emitter", (raw["emwind"] & raw["activ_mask"] & nsd_block & marker)
                          - activ - raw["emwihv"] - npn_exclude)
        base = derived("npn_base", (nsd_block & marker) - raw["emwind"] - raw["emwihv"] - npn_exclude
                       - raw["activ_mask"])
        collector = derived("npn_collector", (activ & marker).not_overlapping(
            raw["emwind"] + raw["emwihv"] + raw["activ_mask"] + nsd_block + npn_exclude))
        npn = Npn()
        l2n.extract_devices(npn, {"MK": marker, "C": collector, "B": base, "E": emitter})

        for region in (n_diffusion, p_diffusion, poly, heads, collector, base, emitter):
            l2n.connect(region)
            l2n.connect(region, cont)
        l2n.connect(raw["emwind"])
        l2n.connect(emitter, raw["emwind"])
        l2n.connect(raw["emwind"], metals[0])
        l2n.connect(cont)
        l2n.connect(cont, metals[0])
        for index, metal in enumerate(metals):
            l2n.connect(metal)
            if index < len(vias):
                l2n.connect(vias[index])
                l2n.connect(metal, vias[index])
                l2n.connect(vias[index], metals[index + 1])
        l2n.extract_netlist()

        circuits = [circuit for circuit in l2n.netlist().each_circuit() if circuit.name == self.top.name]
        if len(circuits) != 1:
            raise CannotMeasure(f"the extraction gave no circuit for {self.top.name}")
        self.l2n = l2n
        self.circuit = circuits[0]
        self.cont = cont
        self.rppd_heads = heads

        # names
        self.names = {}
        self.loose = {}
        for text, metal, point in self.texts:
            net = l2n.probe_net(self.metals[metal], db.DPoint(point.x * self.dbu, point.y * self.dbu))
            if net is None:
                self.loose.setdefault(text, f"{metal} x={point.x * self.dbu:.3f} y={point.y * self.dbu:.3f}")
            else:
                self.names.setdefault(net.cluster_id, set()).add(text)
        self.labels = set().union(*self.names.values()) if self.names else set()

        # devices, each with its gate, body or emitter
        shapes = {}
        for region in (n_gate, p_gate, body):
            for polygon in region.each():
                centre = polygon.bbox().center()
                shapes[(centre.x, centre.y)] = polygon

        def net_id(device, terminal):
            net = device.net_for_terminal(terminal)
            return None if net is None else net.cluster_id

        self.devices = {"mos": [], "rppd": [], "npn": []}
        for device in circuits[0].each_device():
            kind = device.device_class().name
            centre = (round(device.trans.disp.x / self.dbu), round(device.trans.disp.y / self.dbu))
            if kind == "npn13G2":
                nets = [net_id(device, terminal) for terminal in range(3)]
                area, first_x, first_y = (round(device.parameter(name)) for name in MOMENTS)
                place = db.Box(centre[0], centre[1], centre[0], centre[1])
                self.devices["npn"].append(Device("npn13G2", nets, area, first_x + 3 * area * centre[0],
                                                  first_y + 3 * area * centre[1], place))
                continue
            if centre not in shapes:
                raise CannotMeasure(f"no gate or body found for the {kind} at x={centre[0] * self.dbu:.3f} "
                                    f"y={centre[1] * self.dbu:.3f}")
            terminals = device.device_class().terminal_definitions()
            nets = {definition.name: net_id(device, definition.id()) for definition in terminals}
            if kind == "rppd":
                self.devices["rppd"].append(Device.of("rppd", [nets["A"], nets["B"]], shapes[centre]))
            else:
                self.devices["mos"].append(Device.of(kind, [nets["S"], nets["G"], nets["D"]], shapes[centre]))

    def name_of(self, net):
        names = self.names.get(net)
        return "=".join(sorted(names)) if names else "an unnamed net"

    def on(self, net, name):
        return name in self.names.get(net, ())

    def require(self, names):
        for name in names:
            if name not in self.labels:
                if name in self.loose:
                    raise CannotMeasure(f"the label {name} at {self.loose[name]} lies on no metal of its layer")
                raise CannotMeasure(f"no net carries the label {name}")


class Judge:
    def __init__(self, extraction, segments):
        self.extraction = extraction
        self.segments = segments
        self.results = []

    def report(self, name, passed, text):
        verdict = "PASS" if passed else "FAIL"
        self.results.append((name, passed, f"{name} {verdict}: {text}"))

    def offset(self, first, second):
        return first.x - second.x, first.y - second.y

    def dbu(self, value):
        return round(value / self.extraction.dbu)

    def figures(self, offset, bound):
        um = self.extraction.um
        return f"x={um(offset[0]):+.4f} um y={um(offset[1]):+.4f} um ({bound})"

    def within_grid(self, name, offset, text):
        passed = all(abs(value) < self.dbu(GRID) for value in offset)
        self.report(name, passed, text + self.figures(offset, f"under {GRID:.4f} um"))

    def equal_sides(self, name, side_n, side_p, what):
        if side_n.area != side_p.area:
            um2 = self.extraction.dbu ** 2 / 2
            self.report(name, False, f"side n holds {counted(len(side_n.devices), what)} of "
                                     f"{side_n.area * um2:.4f} um2, side p {len(side_p.devices)} of "
                                     f"{side_p.area * um2:.4f} um2")
            return False
        return True

    def symmetric(self, name, side_n, side_p, what):
        if not self.equal_sides(name, side_n, side_p, what):
            return
        self.within_grid(name, self.offset(side_n, side_p),
                         f"{counted(len(side_n.devices), what)} a side, centroid of n minus p ")

    def about(self, name, group, centre, what, reference):
        self.within_grid(name, self.offset(group, centre),
                         f"{counted(len(group.devices), what)} about the centre of the {reference}, centroid offset ")

    # npn13G2

    def npn_side(self, group, side):
        extraction = self.extraction
        collector, base, emitter = NPN_SIDES[side]
        extraction.require([collector, base, emitter])
        devices = [device for device in extraction.devices["npn"]
                   if all(extraction.on(net, name) for net, name in zip(device.nets, NPN_SIDES[side]))]
        if not devices:
            raise CannotMeasure(f"{group}: no npn13G2 with collector {collector}, base {base} and emitter {emitter}")
        return devices

    def pair(self):
        return Centroid(self.npn_side("pair", "n")), Centroid(self.npn_side("pair", "p"))

    def judge_pair(self):
        side_n, side_p = self.pair()
        self.symmetric("pair", side_n, side_p, "npn13G2")

    def judge_replica(self):
        side_n, side_p = self.pair()
        replica = Centroid(self.npn_side("replica", "replica"))
        self.about("replica", replica, Centroid(side_n.devices + side_p.devices), "npn13G2", "pair")

    # MOS

    def mos(self, group, channel, gate):
        extraction = self.extraction
        extraction.require(sorted(channel) + [gate])
        first, second = sorted(channel)
        devices = []
        for device in extraction.devices["mos"]:
            source, gate_net, drain = device.nets
            if not extraction.on(gate_net, gate):
                continue
            if ((extraction.on(source, first) and extraction.on(drain, second))
                    or (extraction.on(source, second) and extraction.on(drain, first))):
                devices.append(device)
        if not devices:
            raise CannotMeasure(f"{group}: no MOS between {first} and {second} with its gate on {gate}")
        return devices

    def mos_pair(self, group):
        channel_n, gate_n, channel_p, gate_p = MOS_PAIRS[group]
        return Centroid(self.mos(group, channel_n, gate_n)), Centroid(self.mos(group, channel_p, gate_p))

    def judge_mos_pair(self, group):
        side_n, side_p = self.mos_pair(group)
        self.symmetric(group, side_n, side_p, "gate finger")

    def judge_tail(self):
        # both halves and the tail replica sink share drain, gate and source, as in LVS, so the tail
        # is judged as one group about the cascodes' common centre, the middle of the MOS row
        side_n, side_p = self.mos_pair("cascodes")
        tail = Centroid(self.mos("tail", *TAIL))
        self.about("tail", tail, Centroid(side_n.devices + side_p.devices), "gate finger", "cascodes")

    # rppd

    def chains(self):
        """rppd in series through nets that are no supply or tap, each chain with the supplies and taps at its ends."""
        extraction = self.extraction
        devices = extraction.devices["rppd"]
        parent = list(range(len(devices)))
        ends = {net for net, names in extraction.names.items() if any(END.match(name) for name in names)}

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        first_on = {}
        for index, device in enumerate(devices):
            for net in device.nets:
                if net is None or net in ends:
                    continue
                if net in first_on:
                    parent[root(index)] = root(first_on[net])
                else:
                    first_on[net] = index
        members = {}
        for index in range(len(devices)):
            members.setdefault(root(index), []).append(devices[index])
        return [(chain, {net for device in chain for net in device.nets if net in ends})
                for chain in members.values()]

    def chain_named(self, chains, first, second):
        extraction = self.extraction
        for chain, ends in chains:
            if len(ends) == 2:
                one, other = sorted(ends)
                if ((extraction.on(one, first) and extraction.on(other, second))
                        or (extraction.on(one, second) and extraction.on(other, first))):
                    return chain
        return None

    def judge_top(self):
        self.extraction.require(["vdd", "tn0", "tp0"])
        chains = self.chains()
        sides = []
        for tap in ("tn0", "tp0"):
            chain = self.chain_named(chains, "vdd", tap)
            if chain is None:
                raise CannotMeasure(f"top: no rppd from vdd to {tap}")
            sides.append(Centroid(chain))
        self.symmetric("top", sides[0], sides[1], "rppd")

    def strings(self):
        self.extraction.require([f"t{side}{k}" for side in "np" for k in range(self.segments + 1)])
        chains = self.chains()
        strings = {}
        for side in "np":
            strings[side] = []
            for k in range(self.segments):
                chain = self.chain_named(chains, f"t{side}{k}", f"t{side}{k + 1}")
                if chain is None:
                    raise CannotMeasure(f"strings: no rppd between t{side}{k} and t{side}{k + 1}")
                strings[side].append(chain)
        return strings

    def judge_strings(self):
        strings = self.strings()
        side_n = Centroid(device for chain in strings["n"] for device in chain)
        side_p = Centroid(device for chain in strings["p"] for device in chain)
        if not self.equal_sides("strings", side_n, side_p, "rppd"):
            return
        offset = self.offset(side_n, side_p)
        passed = all(abs(value) <= self.dbu(STRING_LIMIT) for value in offset)
        self.report("strings", passed, f"{self.segments} segments a side, centroid of n minus p "
                                       + self.figures(offset, f"max {STRING_LIMIT:.4f} um"))

    def beside(self, first, second, others):
        """Two bodies face each other across a gap no wider than either, with no other body in it."""
        if first.overlaps(second) or first.touches(second):
            return True
        if first.bottom < second.top and second.bottom < first.top:
            low, high = min(first.right, second.right), max(first.left, second.left)
            gap = db.Box(low, max(first.bottom, second.bottom), high, min(first.top, second.top))
            reach = min(first.width(), second.width())
        elif first.left < second.right and second.left < first.right:
            low, high = min(first.top, second.top), max(first.bottom, second.bottom)
            gap = db.Box(max(first.left, second.left), low, min(first.right, second.right), high)
            reach = min(first.height(), second.height())
        else:
            return False
        if high - low > reach:
            return False
        return not any(other.overlaps(gap) for other in others)

    def judge_order(self):
        extraction = self.extraction
        strings = self.strings()
        breaks = []
        for k in range(self.segments):
            first, second = strings["n"][k], strings["p"][k]
            boxes = []
            for chain in (first, second):
                box = db.Box()
                for device in chain:
                    box += device.box
                boxes.append(box)
            own = {id(device) for device in first + second}
            others = [device.box for device in extraction.devices["rppd"] if id(device) not in own]
            if not self.beside(boxes[0], boxes[1], others):
                breaks.append(f"n{k} at {extraction.place(boxes[0])} and p{k} at "
                              f"{extraction.place(boxes[1])} are not beside each other")
        for text in breaks:
            self.report("order", False, text)
        if not breaks:
            self.report("order", True, f"n0 to n{self.segments - 1}, each segment beside its partner of side p")

    # dummies

    def judge_dummies(self):
        extraction = self.extraction
        extraction.require(["vss"])
        kept = set()
        if extraction.devices["npn"]:
            for side in NPN_SIDES:
                kept.update(id(device) for device in self.npn_side("dummies", side))
        if extraction.devices["rppd"]:
            extraction.require(["vdd", "tn0", "tp0"])
            chains = self.chains()
            for tap in ("tn0", "tp0"):
                chain = self.chain_named(chains, "vdd", tap)
                kept.update(id(device) for device in chain or [])
            strings = self.strings()
            for side in "np":
                for chain in strings[side]:
                    kept.update(id(device) for device in chain)
        count = {"npn13G2": 0, "rppd": 0}
        live = []
        for kind in ("npn", "rppd"):
            for device in extraction.devices[kind]:
                if id(device) in kept:
                    continue
                count[device.kind] += 1
                if all(extraction.names.get(net) == {"vss"} for net in device.nets):
                    continue
                if device.kind == "rppd":
                    ends = sorted(extraction.name_of(net) for net in device.nets)
                    where = f"ends on {ends[0]} and {ends[1]}"
                else:
                    where = ", ".join(f"{terminal} on {extraction.name_of(net)}"
                                      for terminal, net in zip(("collector", "base", "emitter"), device.nets))
                live.append(f"{device.kind} dummy at {extraction.place(device.box)} has its {where}")
        for text in live:
            self.report("dummies", False, text)
        if not live:
            self.report("dummies", True, f"{count['npn13G2']} npn13G2 and {count['rppd']} rppd outside the groups, "
                                         f"every terminal on vss")

    def shorts(self):
        for names in self.extraction.names.values():
            if len(names) > 1:
                self.report("labels", False, f"one net carries the labels {', '.join(sorted(names))}")

    def run(self, groups):
        self.shorts()
        for group in groups:
            if group in MOS_PAIRS:
                self.judge_mos_pair(group)
            else:
                getattr(self, f"judge_{group}")()


def main():
    parser = argparse.ArgumentParser(description="Measure the placement of the core's matched groups on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--group", action="append", choices=GROUPS,
                        help="judge only this group (repeatable), all by default")
    parser.add_argument("--segments", type=int, default=SEGMENTS,
                        help=f"segments a string, {SEGMENTS} by default")
    parser.add_argument("--top", help="top cell, by default the only one or the one named after the file")
    options = parser.parse_args()
    if options.segments < 1:
        parser.error("a string needs at least one segment")
    groups = [group for group in GROUPS if group in (options.group or GROUPS)]

    judge = None
    try:
        extraction = Extraction(options.gds, options.top)
        judge = Judge(extraction, options.segments)
        judge.run(groups)
    except CannotMeasure as error:
        for _, _, line in judge.results if judge else []:
            print(line)
        print(f"placement: error: {error}")
        return 2

    for _, _, line in judge.results:
        print(line)
    failed = sorted({name for name, passed, _ in judge.results if not passed})
    passed = [name for name in dict.fromkeys(name for name, _, _ in judge.results) if name not in failed]
    print(f"placement: {len(failed)} failed, {len(passed)} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
