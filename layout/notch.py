"""Notch: trim bank, cross-coupled pair, code-following tail and constant-gm loop"""

import sys
from pathlib import Path

import pya

from common import (CONTACT, GATE_BAR, GATE_GAP, LAYERS, PAD, ROW_GAP, SPACING, TRACK, TRACK_PITCH, WIRE, Drawing,
                    Leaf, contacts, um)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from baltrin.netlist import sense_resistor  # noqa: E402


def sense_size():
    """RSENSE's width and length in um, from the notch netlist."""
    return tuple(round(size * 1e6, 3) for size in sense_resistor(ROOT))


# Device sizes, as in the schematic (um)
LOGIC_LENGTH = 0.13
INVERTER_NMOS_WIDTH = 0.5
INVERTER_PMOS_WIDTH = 1.0
CF_SIDE = 2.65
CF_ROOM = 6.0                       # CF is sized from the extracted leaf: room is kept for a side up to this
UNIT_SIDE = 1.45                    # C0, C1A-C1B, C2A-C2D
SWITCH_FINGER_WIDTH = 3.0           # MS0, MS1A-MS1B, MS2A-MS2D
SWITCH_FINGERS = 2
PULLUP_WIDTH = 0.5                  # R0, R1A-R1B, R2A-R2D, rhigh
PULLUP_LENGTH = 36.8
PAIR_WIDTH = 2.4                    # M5 and M6 each
PAIR_LENGTH = 0.3
PAIR_FINGERS = 2
TAIL_UNIT_WIDTH = 1.0
TAIL_LENGTH = 2.0                   # MTB, MT0-MT2 and MND
TAIL_UNITS = {"MTB": 16, "MT0": 1, "MT1": 2, "MT2": 4, "MND": 3}
CODE_SWITCH_WIDTHS = (1.0, 1.0, 2.0)  # MW0, MW1, MW2
CODE_SWITCH_FINGERS = (1, 1, 2)
FOOTER_WIDTH = 6.0
FOOTER_FINGERS = 3
SENSE_WIDTH, SENSE_LENGTH = sense_size()  # RSENSE, rppd, sized in the schematic alone
CFOOT_SIDE = 20.0
MIRROR_WIDTH = 16.0                 # MP1, MP2, MP3 each
MIRROR_LENGTH = 2.0
MIRROR_FINGERS = 8
LOOP_WIDTH = 1.6                    # MN1 and each of MN2A-MN2D
LOOP_LENGTH = 0.6
RQ_WIDTH = 1.0
RQ_LENGTH = 30.4
SMALL_NMOS_WIDTH = 0.5              # MPD2, MPD3, MSU3
START_INJECT_WIDTH = 4.0            # MSU4
SMALL_PMOS_WIDTH = 1.0              # MPD1
START_PULL_DOWN_WIDTH = 4.0         # MSU2
START_PULL_DOWN_LENGTH = 0.5
START_PULL_UP_WIDTH = 0.5           # MSU1
START_PULL_UP_LENGTH = 0.7

# Drawing rules (um)
RESISTOR_GAP = 0.5      # poly resistor body to another device's diffusion
MIM_GAP = 1.9           # between MIM units on different bottom plates, which then stand 0.7 apart


class Mos:
    """One placed MOS PCell with its strips, gates and diffusion."""

    def __init__(self, drawing, kind, x, y, width, length, fingers, nets):
        self.drawing = drawing
        self.kind = kind
        self.instance = drawing.leaf.device(kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        self.finger = width / fingers
        self.bottom, self.top = y, y + self.finger
        self.strips = [((b[0] + b[2]) / 2) for b in drawing.leaf.shapes(self.instance, "Metal1")
                       if b[3] - b[1] > self.finger - 0.01]
        self.gates = [(b[0], b[2]) for b in drawing.leaf.shapes(self.instance, "GatPoly")
                      if b[3] - b[1] > self.finger]
        assert len(self.strips) == fingers + 1 and len(self.gates) == fingers, (kind, self.strips, self.gates)
        self.left = self.strips[0] - 0.15
        self.right = self.strips[-1] + 0.15
        assert len(nets) == fingers + 1, nets
        self.nets = nets
        for strip, net in zip(self.strips, nets):
            drawing.shapes["Metal1"].append(((strip - 0.08, self.bottom, strip + 0.08, self.top), net))

    def edge(self, side):
        return self.top if side > 0 else self.bottom

    def gate_bar(self, side, net):
        """Join the gates with a contacted poly bar off the diffusion on one side; returns its box."""
        chosen = self.gates
        edge = self.edge(side)
        near, far = edge + side * GATE_GAP, edge + side * (GATE_GAP + GATE_BAR)
        y1, y2 = min(near, far), max(near, far)
        x1, x2 = chosen[0][0], chosen[-1][1]
        if x2 - x1 < GATE_BAR:
            middle = (x1 + x2) / 2
            x1, x2 = middle - GATE_BAR / 2, middle + GATE_BAR / 2
        leaf = self.drawing.leaf
        for left, right in chosen:
            leaf.box("GatPoly", left, min(edge, near), right, max(edge, near))
        leaf.box("GatPoly", x1, y1, x2, y2)
        contacts(leaf, x1, y1, x2, y2)
        self.drawing.rect("Metal1", x1, y1, x2, y2, net)
        return (x1, y1, x2, y2)

    def tie_gate(self, index, side, strip):
        """Short one dummy gate to a neighbouring strip in Metal1, off the diffusion on one side."""
        left, right = self.gates[index]
        edge = self.edge(side)
        near, far = edge + side * GATE_GAP, edge + side * (GATE_GAP + GATE_BAR)
        y1, y2 = min(near, far), max(near, far)
        leaf = self.drawing.leaf
        x1, x2 = min(left, self.strips[strip] - 0.08), max(right, self.strips[strip] + 0.08)
        leaf.box("GatPoly", left, min(edge, near), right, max(edge, near))
        leaf.box("GatPoly", left, y1, right, y2)
        contacts(leaf, left, y1, right, y2)
        net = self.nets[strip]
        self.drawing.rect("Metal1", x1, y1, x2, y2, net)
        self.drawing.rect("Metal1", self.strips[strip] - 0.08, min(edge, y1), self.strips[strip] + 0.08,
                          max(edge, y2), net)


class Channel:
    """Horizontal Metal3 tracks, one a net, that device strips drop onto with Metal2."""

    def __init__(self, drawing, nets, y, direction, layers=None):
        # tracks run from y away from the rows in the given direction; a net may take a higher metal
        self.drawing = drawing
        self.y = {net: y + direction * (TRACK / 2 + index * TRACK_PITCH) for index, net in enumerate(nets)}
        self.span = {net: [] for net in nets}
        self.vias = {net: [] for net in nets}
        self.far = y + direction * (len(nets) * TRACK_PITCH)
        self.layers = layers or {}

    def drop(self, x, y, net):
        """A Metal2 vertical from (x, y) to the net's track, with its via onto the track."""
        track = self.y[net]
        self.drawing.vertical("Metal2", x, y, track, net)
        layer = self.layers.get(net, "Metal3")
        if layer == "Metal3":
            self.drawing.track_via(self.vias[net], x, track, net)
        else:
            # pads flat along the track above Metal3, so that the track has no notch
            self.drawing.via("Metal2", "Metal3", x - PAD / 2, track - 0.25, x + PAD / 2, track + 0.25, net)
            self.drawing.via("Metal3", layer, x - 0.25, track - TRACK / 2, x + 0.25, track + TRACK / 2, net)
        self.span[net].append(x)

    def reach(self, x, net):
        self.span[net].append(x)

    def draw(self):
        for net, xs in self.span.items():
            if xs:
                layer = self.layers.get(net, "Metal3")
                self.drawing.horizontal(layer, self.y[net], min(xs) - 0.3, max(xs) + 0.3, net, width=TRACK)


def drop_strips(mos, channel, side):
    """Every strip onto its net's track in the channel on the outer side."""
    for strip, net in zip(mos.strips, mos.nets):
        y = mos.bottom + min(0.25, mos.finger / 2) if side < 0 else mos.top - min(0.25, mos.finger / 2)
        mos.drawing.via("Metal1", "Metal2", strip - PAD / 2, y - 0.18, strip + PAD / 2, y + 0.18, net)
        channel.drop(strip, y, net)


def drop_gate(mos, bar, channel, net, x=None):
    """The gate bar onto its net's track with Metal2."""
    x = (bar[0] + bar[2]) / 2 if x is None else x
    y = (bar[1] + bar[3]) / 2
    mos.drawing.via("Metal1", "Metal2", x - PAD / 2, bar[1], x + PAD / 2, bar[3], net)
    channel.drop(x, y, net)


def link(drawing, x, net, channels, extend=()):
    """A Metal4 vertical joining the net's tracks in several channels, and reaching further points."""
    ys = [channel.y[net] for channel in channels] + list(extend)
    drawing.vertical("Metal4", x, min(ys), max(ys), net)
    for channel in channels:
        drawing.stack("Metal3", "Metal4", x, channel.y[net], net, height=PAD)
        channel.reach(x, net)


def tap(drawing, kind, x, y, length, net, channel=None):
    """A substrate or well tie of 1 um width, dropped onto its net's track."""
    drawing.leaf.device(kind, x, y, w="1u", l=f"{length:g}u")
    drawing.shapes["Metal1"].append(((x + 0.08, y + 0.17, x + 0.92, y + length - 0.17), net))
    if channel is not None:
        middle = y + length / 2
        drawing.via("Metal1", "Metal2", x + 0.5 - PAD / 2, middle - PAD / 2, x + 0.5 + PAD / 2, middle + PAD / 2, net)
        channel.drop(x + 0.5, middle, net)


def tie_strip(drawing, kind, x1, x2, y, net):
    """A horizontal tie 1 um tall from x1 to x2."""
    drawing.leaf.device(kind, x1, y, w=f"{x2 - x1:g}u", l="1u")
    drawing.shapes["Metal1"].append(((x1 + 0.08, y + 0.08, x2 - 0.08, y + 0.92), net))


def label(drawing, net, layer, x, y):
    """A net's name as text on its metal, with no pin, so that the extracted netlist keeps the name."""
    leaf = drawing.leaf
    leaf.top.shapes(leaf.layout.layer(LAYERS[layer][0], 25)).insert(pya.Text(net, pya.Trans(um(x), um(y))))


# Trim drivers, enable inverter, power-down and start-up: columns of (NMOS, PMOS), each
# (name, width, length, strip nets, gate net) or None
LOGIC_COLUMNS = [
    (("MI0N", INVERTER_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "NB0"], "TRIM0"),
     ("MI0P", INVERTER_PMOS_WIDTH, LOGIC_LENGTH, ["VDD", "NB0"], "TRIM0")),
    (("MB0N", INVERTER_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "B0"], "NB0"),
     ("MB0P", INVERTER_PMOS_WIDTH, LOGIC_LENGTH, ["VDD", "B0"], "NB0")),
    (("MI1N", INVERTER_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "NB1"], "TRIM1"),
     ("MI1P", INVERTER_PMOS_WIDTH, LOGIC_LENGTH, ["VDD", "NB1"], "TRIM1")),
    (("MB1N", INVERTER_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "B1"], "NB1"),
     ("MB1P", INVERTER_PMOS_WIDTH, LOGIC_LENGTH, ["VDD", "B1"], "NB1")),
    (("MI2N", INVERTER_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "NB2"], "TRIM2"),
     ("MI2P", INVERTER_PMOS_WIDTH, LOGIC_LENGTH, ["VDD", "NB2"], "TRIM2")),
    (("MB2N", INVERTER_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "B2"], "NB2"),
     ("MB2P", INVERTER_PMOS_WIDTH, LOGIC_LENGTH, ["VDD", "B2"], "NB2")),
    (("MEN", INVERTER_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "ENB"], "ENI"),
     ("MEP", INVERTER_PMOS_WIDTH, LOGIC_LENGTH, ["VDD", "ENB"], "ENI")),
    (None, ("MPD1", SMALL_PMOS_WIDTH, LOGIC_LENGTH, ["VDD", "VP"], "ENI")),
    (("MPD2", SMALL_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "VN"], "ENB"), None),
    (("MPD3", SMALL_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "VTG"], "ENB"), None),
    (("MSU3", SMALL_NMOS_WIDTH, LOGIC_LENGTH, ["VSS", "X"], "ENB"),
     ("MSU1", START_PULL_UP_WIDTH, START_PULL_UP_LENGTH, ["VDD", "X"], "ENB")),
    (("MSU2", START_PULL_DOWN_WIDTH, START_PULL_DOWN_LENGTH, ["VSS", "X"], "VTG"), None),
    (("MSU4", START_INJECT_WIDTH, LOGIC_LENGTH, ["VN", "VP"], "X"), None),
]
LOGIC_LOWER = ["VSS", "NB0", "B0", "NB1", "B1", "NB2", "B2", "ENB", "X", "VN", "VP", "VTG"]
LOGIC_MIDDLE = ["TRIM0", "TRIM1", "TRIM2", "NB0", "NB1", "NB2", "ENI", "ENB", "X", "VTG"]
LOGIC_UPPER = ["VDD", "NB0", "B0", "NB1", "B1", "NB2", "B2", "ENB", "X", "VP"]


def logic(drawing, x0, y0):
    """NMOS row over its channel, gate channel, PMOS row in its well under its channel; returns the channels."""
    lower_top = y0 + len(LOGIC_LOWER) * TRACK_PITCH
    lower = Channel(drawing, LOGIC_LOWER, lower_top, -1)
    nmos_y = lower_top + 0.6
    tallest_nmos = max(column[0][1] for column in LOGIC_COLUMNS if column[0])
    middle_bottom = nmos_y + tallest_nmos + GATE_GAP + GATE_BAR + 0.5
    middle = Channel(drawing, LOGIC_MIDDLE, middle_bottom, +1)
    pmos_y = middle_bottom + len(LOGIC_MIDDLE) * TRACK_PITCH + 0.5 + GATE_GAP + GATE_BAR
    tallest_pmos = max(column[1][1] for column in LOGIC_COLUMNS if column[1])
    upper_bottom = pmos_y + tallest_pmos + 0.6
    upper = Channel(drawing, LOGIC_UPPER, upper_bottom, +1)

    # ties at both ends of each row
    tap(drawing, "ptap1", x0, nmos_y, 1.0, "VSS", lower)
    tap(drawing, "ntap1", x0, pmos_y, 1.0, "VDD", upper)
    x = x0 + 1.0 + ROW_GAP + 0.3
    first = x
    for nmos, pmos in LOGIC_COLUMNS:
        right = x
        for spec, y, inner, outer, side in ((nmos, nmos_y, middle, lower, +1), (pmos, pmos_y, middle, upper, -1)):
            if spec is None:
                continue
            name, width, length, nets, gate = spec
            kind = "nmos" if spec is nmos else "pmos"
            mos = Mos(drawing, kind, x, y, width, length, 1, nets)
            bar = mos.gate_bar(side, gate)
            drop_gate(mos, bar, inner, gate)
            drop_strips(mos, outer, -side)
            right = max(right, mos.right)
        x = right + ROW_GAP
    tap(drawing, "ptap1", x, nmos_y, 1.0, "VSS", lower)
    tap(drawing, "ntap1", x, pmos_y, 1.0, "VDD", upper)
    # one well over the PMOS row and its ties, one implant over the PMOS
    drawing.leaf.box("pSD", first - 0.18, pmos_y - 0.3, x - ROW_GAP + 0.18, pmos_y + tallest_pmos + 0.3)
    drawing.leaf.box("NWell", x0 - 0.3, pmos_y - GATE_GAP - GATE_BAR - 0.3, x + 1.3, pmos_y + tallest_pmos + 0.5)
    return {"lower": lower, "middle": middle, "upper": upper, "right": x + 1.0, "top": upper.far}


# Tail array: one row of columns, point-symmetric about the middle column. A column is either a two-finger
# device sharing its drain on the middle line, or two single units, one above the other, whose drains face
# the middle line. Letters: B MTB, 2 MT2 (two-finger columns), d dummy; the three middle columns hold
# MT1 on a diagonal, MT0 over one MND unit, and the other two MND units on the other diagonal.
TAIL_COLUMNS = ("d", "B", "B", "B", "B", "2", ("MT1", "MND"), ("MT0", "MND"), ("MND", "MT1"),
                "2", "B", "B", "B", "B", "d")
TAIL_NETS = {"MTB": ("F", "S"), "MT0": ("F", "S0"), "MT1": ("F", "S1"), "MT2": ("F", "S2"), "MND": ("VSS", "VTG"),
             "d": ("VSS", "VSS")}
TAIL_LETTERS = {"B": "MTB", "2": "MT2", "d": "d"}
TAIL_PITCH = TAIL_UNIT_WIDTH + 0.6
TAIL_LOWER = ["VSS", "F", "VTG", "ENI", "B0", "B1", "B2"]
TAIL_GATES = ["B2", "B1", "B0"]         # over the code switches
CODE_NODES = ("S0", "S1", "S2")
LINE_PITCH = 1.2                        # between the S1 and S2 lines, which have no other neighbour
LINE_CLEARANCE = 0.6                    # from the S2 line down to the ties over the columns
TAIL_SHIFT = 0.7                        # the tail's left tie right of the pair ring's, so that MW2 clears it
# code switches in a row under their gate tracks: (width, fingers, strip nets, gate net, which rise of its
# code node it sits over, counted from the left)
CODE_SWITCHES = [
    (CODE_SWITCH_WIDTHS[2], CODE_SWITCH_FINGERS[2], ["S", "S2", "S"], "B2", 0),
    (CODE_SWITCH_WIDTHS[0], CODE_SWITCH_FINGERS[0], ["S0", "S"], "B0", 0),
    (CODE_SWITCH_WIDTHS[1], CODE_SWITCH_FINGERS[1], ["S1", "S"], "B1", 1),
]
CODE_SWITCH_HEIGHT = 1.0
CONTACT_GAPS = (3, 7, 10)   # gaps whose gate lines are contacted and taken down to the VTG track
FOOTER = (FOOTER_WIDTH, FOOTER_FINGERS, ["SENSE", "F", "SENSE", "F"], "ENI")


class Turned:
    """One NMOS PCell turned a quarter: gates run horizontally, strips lie across the column."""

    def __init__(self, drawing, x, y, fingers, nets):
        width = TAIL_UNIT_WIDTH
        instance = drawing.leaf.device("nmos", x + width, y, rotation=1, w=f"{width * fingers:g}u",
                                       l=f"{TAIL_LENGTH:g}u", ng=str(fingers))
        strips = sorted(b for b in drawing.leaf.shapes(instance, "Metal1") if b[2] - b[0] > width - 0.01)
        gates = sorted(b for b in drawing.leaf.shapes(instance, "GatPoly") if b[3] - b[1] > TAIL_LENGTH - 0.01)
        assert len(strips) == fingers + 1 and len(gates) == fingers, (strips, gates)
        self.drawing = drawing
        self.left, self.right = x, x + width
        self.bottom = y
        self.top = max(b[3] for b in drawing.leaf.shapes(instance, "Activ"))
        self.strips = [((b[1] + b[3]) / 2, net) for b, net in zip(strips, nets)]
        self.gates = [(b[1], b[3]) for b in gates]
        for b, net in zip(strips, nets):
            drawing.shapes["Metal1"].append((b, net))

    def cut(self, x, y, net):
        """Via1 on a strip at x; the Metal2 drop from it carries the upper enclosure."""
        self.drawing.rect("Metal1", x - PAD / 2, y - 0.105, x + PAD / 2, y + 0.105, net)
        self.drawing.leaf.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.drawing.rect("Metal2", x - WIRE / 2, y - 0.15, x + WIRE / 2, y + 0.15, net)

    def drop(self, index, channel, offset):
        """One strip onto its net's track, the drop at a quarter of the column from one side."""
        y, net = self.strips[index]
        x = self.left + offset * TAIL_UNIT_WIDTH
        self.cut(x, y, net)
        channel.drop(x, y, net)

    def rise(self, index, offset):
        """One strip up to Metal4 at a fraction of the column; returns the point."""
        y, net = self.strips[index]
        x = self.left + offset * TAIL_UNIT_WIDTH
        self.cut(x, y, net)
        self.drawing.via("Metal2", "Metal4", x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25, net)
        return x, y

    def tie(self, side):
        """A dummy: every strip and gate joined in Metal1 beyond its outer edge."""
        leaf = self.drawing.leaf
        edge = self.left if side < 0 else self.right
        far = edge + side * 0.62
        bar = (min(edge + side * 0.27, far), max(edge + side * 0.27, far))
        net = self.strips[0][1]
        self.drawing.rect("Metal1", bar[0], self.strips[0][0] - 0.08, bar[1], self.strips[-1][0] + 0.08, net)
        for y, _ in self.strips:
            self.drawing.rect("Metal1", min(edge, bar[0]), y - 0.08, max(edge, bar[1]), y + 0.08, net)
        for low, high in self.gates:
            middle = (low + high) / 2
            leaf.box("GatPoly", min(edge, far), middle - 0.2, max(edge, far), middle + 0.2)
            contact_x = edge + side * 0.4
            leaf.box("Cont", contact_x - CONTACT / 2, middle - CONTACT / 2, contact_x + CONTACT / 2,
                     middle + CONTACT / 2)


def sense_resistor(drawing, footer):
    """RSENSE over the footer: its foot takes the footer's source strips; returns its head and extent."""
    x = (footer.left + footer.right) / 2 - SENSE_WIDTH / 2
    # the implant keeps clear of the footer's gates
    y = footer.top + 0.5 + 0.61
    drawing.leaf.device("rppd", x, y, w=f"{SENSE_WIDTH:g}u", l=f"{SENSE_LENGTH:g}u")
    foot = (x + 0.02, y - 0.43, x + SENSE_WIDTH - 0.02, y - 0.13)
    head = (x + 0.02, y + SENSE_LENGTH + 0.13, x + SENSE_WIDTH - 0.02, y + SENSE_LENGTH + 0.43)
    drawing.shapes["Metal1"] += [(foot, "SENSE"), (head, "VSS")]
    for strip, net in zip(footer.strips, footer.nets):
        if net == "SENSE":
            drawing.rect("Metal1", strip - 0.08, footer.top, strip + 0.08, foot[1] + 0.1, "SENSE")
    label(drawing, "SENSE", "Metal1", (foot[0] + foot[2]) / 2, (foot[1] + foot[3]) / 2)
    return {"head": head, "left": x - 0.2, "right": x + SENSE_WIDTH + 0.2}


def tail(drawing, x0, s_x, s_row, ceiling):
    """Code switches under their gate tracks, the code lines over the tail columns, the columns with every
    net but S and the code nodes taken down to the channel below; footer, sense resistor and links to the
    right. The pair's S comes down at s_x through s_row, the height of the code switches' S row; the ties
    over the columns stay under the ceiling."""
    counts = {}
    for column in TAIL_COLUMNS:
        for name in (column if isinstance(column, tuple) else (TAIL_LETTERS[column],) * 2):
            counts[name] = counts.get(name, 0) + 1
    for name, units in TAIL_UNITS.items():
        assert counts.get(name) == units, (name, counts.get(name))
    single = TAIL_LENGTH + 0.68
    half = single + 0.2                       # half the height of a split column
    switch_y = s_row - 0.75
    gates = Channel(drawing, TAIL_GATES, switch_y + CODE_SWITCH_HEIGHT + GATE_GAP + GATE_BAR + 0.5, +1)
    lines = {"S1": switch_y - 0.6 - TRACK / 2}
    lines["S2"] = lines["S1"] - LINE_PITCH
    tie_high = min(lines["S2"] - TRACK / 2 - LINE_CLEARANCE, ceiling) - 1.0
    middle = tie_high - 0.6 - half
    tie_low = middle - half - 0.6 - 1.0
    lower = Channel(drawing, TAIL_LOWER, tie_low - 0.4, -1)
    x_start = x0 + 2.0

    def gap_x(gap):
        # gap g lies between columns g - 1 and g
        return x_start + gap * TAIL_PITCH - 0.3

    # code nodes leave the array on Metal4 where nothing else runs beside them
    rises = {net: [] for net in CODE_NODES}
    groups = []             # neighbouring MTB columns, whose shared drains are joined in Metal1
    tops = []               # the top strip of each column, (y, net)
    columns = []
    for index, column in enumerate(TAIL_COLUMNS):
        x = x_start + index * TAIL_PITCH
        if isinstance(column, tuple):
            upper_name, lower_name = column
            source, drain = TAIL_NETS[lower_name]
            bottom = Turned(drawing, x, middle - half, 1, [source, drain])
            source, drain = TAIL_NETS[upper_name]
            top_unit = Turned(drawing, x, middle + 0.2, 1, [drain, source])
            bottom.drop(0, lower, 0.25)
            y, net = bottom.strips[1]
            if net in CODE_NODES:
                # the lower unit's drain reaches into the gap on its right and rises there
                gap = index + 1
                assert gap not in CONTACT_GAPS and not isinstance(TAIL_COLUMNS[gap], tuple)
                stub = gap_x(gap)
                drawing.rect("Metal1", bottom.right - 0.1, y - 0.08, stub + 0.105, y + 0.08, net)
                drawing.rect("Metal1", stub - 0.105, y - 0.15, stub + 0.105, y + 0.15, net)
                drawing.leaf.box("Via1", stub - 0.095, y - 0.095, stub + 0.095, y + 0.095)
                drawing.via("Metal2", "Metal4", stub - PAD / 2, y - 0.25, stub + PAD / 2, y + 0.25, net)
                rises[net].append((stub, y))
            else:
                bottom.drop(1, lower, 0.75)
            net = top_unit.strips[0][1]
            if net in CODE_NODES:
                rises[net].append(top_unit.rise(0, 0.5))
            else:
                # the upper unit's drain down through the lower unit, whose drain left by the gap
                assert bottom.strips[1][1] in CODE_NODES, column
                top_unit.drop(0, lower, 0.75)
            tops.append(top_unit.strips[1])
            columns.append((column, [bottom, top_unit]))
            continue
        name = TAIL_LETTERS[column]
        source, drain = TAIL_NETS[name]
        device = Turned(drawing, x, middle - (2 * TAIL_LENGTH + 1.06) / 2, 2, [source, drain, source])
        device.drop(0, lower, 0.25)
        if column == "d":
            device.tie(-1 if index == 0 else +1)
            tops.append((device.strips[2][0], "d"))
        else:
            y, net = device.strips[1]
            if net == "S":
                if groups and abs(device.left - groups[-1][-1].right - (TAIL_PITCH - TAIL_UNIT_WIDTH)) < 1e-6:
                    groups[-1].append(device)
                else:
                    groups.append([device])
            else:
                # the outer side of the column, mirrored about the middle column, away from the other rises
                rises[net].append(device.rise(1, 0.25 if index < len(TAIL_COLUMNS) // 2 else 0.75))
            tops.append(device.strips[2])
        columns.append((column, [device]))
    array_right = x_start + (len(TAIL_COLUMNS) - 1) * TAIL_PITCH + TAIL_UNIT_WIDTH

    # top strips: F joined in Metal1 across the gaps of each run of columns, each run down to the F track
    # through the empty gap at its outer end; a VSS top strip straight up to the ties
    runs = []
    for index, (y, net) in enumerate(tops):
        if net == "F":
            if runs and runs[-1][-1] == index - 1:
                runs[-1].append(index)
            else:
                runs.append([index])
        elif net == "VSS":
            x = x_start + index * TAIL_PITCH + TAIL_UNIT_WIDTH / 2
            drawing.rect("Metal1", x - 0.15, y - 0.08, x + 0.15, tie_high + 0.5, "VSS")
    centre_x = x_start + (len(TAIL_COLUMNS) * TAIL_PITCH - 0.6) / 2
    for run in runs:
        for left, right in zip(run, run[1:]):
            y1 = min(tops[left][0], tops[right][0]) - 0.08
            y2 = max(tops[left][0], tops[right][0]) + 0.08
            x1 = x_start + left * TAIL_PITCH + TAIL_UNIT_WIDTH - 0.1
            drawing.rect("Metal1", x1, y1, x1 + TAIL_PITCH - TAIL_UNIT_WIDTH + 0.2, y2, "F")
        outer = run[0] if x_start + run[0] * TAIL_PITCH < centre_x else run[-1]
        gap = outer if outer == run[0] else outer + 1
        assert gap not in CONTACT_GAPS and TAIL_COLUMNS[gap - 1 if outer == run[0] else gap] == "d", run
        # a narrow Metal1 pad keeps its spacing to the dummy's strip
        x, y = gap_x(gap), tops[outer][0]
        edge = x_start + outer * TAIL_PITCH + (0 if outer == run[0] else TAIL_UNIT_WIDTH)
        drawing.rect("Metal1", min(x - 0.105, edge), y - 0.08, max(x + 0.105, edge), y + 0.08, "F")
        drawing.rect("Metal1", x - 0.105, y - 0.18, x + 0.105, y + 0.18, "F")
        drawing.leaf.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        drawing.rect("Metal2", x - PAD / 2, y - 0.18, x + PAD / 2, y + 0.18, "F")
        lower.drop(x, y, "F")

    # gate lines joined in poly between neighbouring columns, contacted in a few gaps
    leaf = drawing.leaf
    active = [parts for column, parts in columns if column != "d"]
    for gap, (left, right) in enumerate(zip(active, active[1:]), start=2):
        left_gates = [g for part in left for g in part.gates]
        right_gates = [g for part in right for g in part.gates]
        x1, x2 = left[0].right, right[0].left
        for (low_a, high_a), (low_b, high_b) in zip(left_gates, right_gates):
            low, high = max(low_a, low_b), min(high_a, high_b)
            leaf.box("GatPoly", x1 + 0.1, low, x2 - 0.1, high)
            if gap not in CONTACT_GAPS:
                continue
            x = (x1 + x2) / 2
            count = max(1, int((high - low - 0.4 - 0.14 + 0.18) // (CONTACT + 0.18)))
            span = count * CONTACT + (count - 1) * 0.18
            y = (low + high - span) / 2
            for _ in range(count):
                leaf.box("Cont", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
                y += CONTACT + 0.18
            drawing.rect("Metal1", x - 0.13, low + 0.2, x + 0.13, high - 0.2, "VTG")
            centre = (low + high) / 2
            drawing.via("Metal1", "Metal2", x - 0.13, centre - 0.25, x + 0.13, centre + 0.25, "VTG")
            lower.drop(x, centre, "VTG")

    # substrate ties along both sides and at both ends, joined in Metal1
    tap(drawing, "ptap1", x0, tie_low, tie_high + 1.0 - tie_low, "VSS", lower)
    for y in (tie_low, tie_high):
        tie_strip(drawing, "ptap1", x0 + 1.6, array_right + 0.9, y, "VSS")
        drawing.rect("Metal1", x0 + 0.5, y + 0.3, array_right + 2.0, y + 0.7, "VSS")
    tap(drawing, "ptap1", array_right + 1.5, tie_low, tie_high + 1.0 - tie_low, "VSS")

    # code switches over the rises of their code nodes: S up to the S row on Metal5, the code node down
    # onto its line (S0 straight down on Metal4), the gate up onto its track
    s_points = [s_x]
    pitch = LOGIC_LENGTH + 0.38           # strip pitch of a minimum-length PCell
    for width, fingers, nets, gate, over in CODE_SWITCHES:
        node = next(net for net in nets if net in CODE_NODES)
        line_x = rises[node][over][0]
        origin = line_x - 0.15 - nets.index(node) * pitch
        mos = Mos(drawing, "nmos", origin, switch_y, width, LOGIC_LENGTH, fingers, nets)
        assert abs(mos.strips[nets.index(node)] - line_x) < 1e-6, (node, mos.strips, line_x)
        bar = mos.gate_bar(+1, gate)
        drop_gate(mos, bar, gates, gate)
        for strip, net in zip(mos.strips, mos.nets):
            if net == "S":
                drawing.via("Metal1", "Metal5", strip - PAD / 2, s_row - 0.25, strip + PAD / 2, s_row + 0.25, "S")
                s_points.append(strip)
            elif net == "S0":
                drawing.via("Metal1", "Metal4", strip - PAD / 2, switch_y, strip + PAD / 2, switch_y + 0.5, net)
                drawing.vertical("Metal4", strip, rises[net][over][1], switch_y + 0.25, net)
            else:
                drawing.via("Metal1", "Metal2", strip - PAD / 2, switch_y + 0.07, strip + PAD / 2, switch_y + 0.43,
                            net)
                drawing.vertical("Metal2", strip, lines[net], switch_y + 0.25, net)
                drawing.via("Metal2", "Metal4", strip - PAD / 2, lines[net] - 0.25, strip + PAD / 2,
                            lines[net] + 0.25, net)
    # S1 and S2 lines on Metal3, each rise up to its line on Metal4
    for net, line_y in lines.items():
        xs = [x for x, _ in rises[net]]
        drawing.horizontal("Metal3", line_y, min(xs) - PAD / 2, max(xs) + PAD / 2, net, width=TRACK)
        for x, y in rises[net]:
            drawing.vertical("Metal4", x, y, line_y, net)
            drawing.via("Metal3", "Metal4", x - PAD / 2, line_y - 0.25, x + PAD / 2, line_y + 0.25, net)
    # MTB drains joined across the gaps of each group, one stack up to Metal5 a group: the group nearest the
    # pair's S reaches it on a short bus along the middle line, the other comes straight up to the S row
    near = min(groups, key=lambda group: max(group[0].left - s_x, s_x - group[-1].right, 0.0))
    bus = [s_x]
    for group in groups:
        y = middle
        drawing.rect("Metal1", group[0].left + 0.1, y - 0.08, group[-1].right - 0.1, y + 0.08, "S")
        target = s_x if group is near else centre_x
        device = min(group, key=lambda part: abs(part.left + TAIL_UNIT_WIDTH / 2 - target))
        x = device.left + TAIL_UNIT_WIDTH / 2
        device.cut(x, y, "S")
        drawing.via("Metal2", "Metal3", x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25, "S")
        drawing.via("Metal3", "Metal5", x - 0.25, y - TRACK / 2, x + 0.25, y + TRACK / 2, "S")
        if group is near:
            bus.append(x)
        else:
            drawing.vertical("Metal5", x, y, s_row, "S", width=TRACK)
            s_points.append(x)
    s_left, s_right = min(bus) - 0.25, max(bus) + 0.25
    drawing.horizontal("Metal5", middle, s_left, s_right, "S", width=TRACK)
    drawing.horizontal("Metal5", s_row, min(s_points) - TRACK / 2, max(s_points) + TRACK / 2, "S", width=TRACK)

    # footer with its gate down and its sources up into RSENSE
    x = array_right + 4.2
    width, fingers, nets, gate = FOOTER
    mos = Mos(drawing, "nmos", x, middle - width / fingers / 2, width, LOGIC_LENGTH, fingers, nets)
    bar = mos.gate_bar(-1, gate)
    tab = (bar[0], bar[1], mos.right + 0.7, bar[3])
    drawing.rect("Metal1", *tab, gate)
    drop_gate(mos, tab, lower, gate, x=tab[2] - PAD / 2)
    for strip, net in zip(mos.strips, mos.nets):
        if net == "F":
            y = mos.bottom + 0.25
            drawing.via("Metal1", "Metal2", strip - PAD / 2, y - 0.18, strip + PAD / 2, y + 0.18, net)
            lower.drop(strip, y, net)
    sense = sense_resistor(drawing, mos)
    # the resistor's block layer keeps clear of the tie's implant; its head joins the tie in Metal1
    right = max(tab[2] + ROW_GAP, sense["right"] + 0.31 + 0.1)
    tap(drawing, "ptap1", right, tie_low, tie_high + 1.0 - tie_low, "VSS", lower)
    head = sense["head"]
    drawing.rect("Metal1", head[2] - 0.1, head[1], right + 0.5, head[3], "VSS")
    # the gate tracks joined to the channel below beyond the right end
    for index, net in enumerate(TAIL_GATES):
        link(drawing, right + 1.6 + index * LANE_PITCH, net, [lower, gates])
    right += 1.6 + len(TAIL_GATES) * LANE_PITCH
    return {"lower": lower, "gates": gates, "left": x0, "right": right + 1.0, "top": gates.far,
            "bottom": lower.far, "middle": middle, "bus": (s_left, s_right), "tie_high": tie_high}


# Mirror rows: drains of MP1 (VN), MP2 (VP) and MP3 (VTG), two fingers each strip, centred in
# each row; a dummy finger at each end
MIRROR_DRAINS = (("VN", "VP", "VTG", "VTG", "VP", "VN"), ("VTG", "VP", "VN", "VN", "VP", "VTG"))
MIRROR_LOWER = ["VDD", "VN", "VP", "VTG"]
MIRROR_UPPER = ["VDD", "VN", "VP", "VTG"]
# Loop row: MN1 centred between MN2A-MN2D, a dummy at each end
LOOP_ROW = ("d", "P", "P", "N", "P", "P", "d")
LOOP_NETS = {"P": ("SQ", "VP"), "N": ("VSS", "VN"), "d": ("VSS", "VSS")}
LOOP_LOWER = ["VSS", "SQ", "VN", "VP"]
RQ_SEGMENTS = 4


def mirror_nets(drains):
    nets = ["VDD", "VDD"]
    for drain in drains:
        nets += [drain, "VDD"]
    return nets + ["VDD"]


def loop(drawing, x0, y0):
    """MN1 against MN2A-MN2D over its channel, RQ beside them, the PMOS mirror rows above in one well."""
    for net in ("VN", "VP", "VTG"):
        assert 2 * sum(row.count(net) for row in MIRROR_DRAINS) == MIRROR_FINGERS, net
    lower_top = y0 + len(LOOP_LOWER) * TRACK_PITCH
    lower = Channel(drawing, LOOP_LOWER, lower_top, -1)
    row_y = lower_top + 0.9
    mirror_bottom = row_y + LOOP_WIDTH + GATE_GAP + GATE_BAR + 0.5
    middle = Channel(drawing, MIRROR_LOWER, mirror_bottom, +1)
    rq_y = row_y - 0.2
    pmos0_y = max(middle.far + 1.6, rq_y + RQ_LENGTH / RQ_SEGMENTS + 1.6)
    fingers = len(MIRROR_DRAINS[0]) * 2 + 2
    finger_width = MIRROR_WIDTH / MIRROR_FINGERS
    pmos1_y = pmos0_y + finger_width + 2 * GATE_GAP + GATE_BAR
    upper = Channel(drawing, MIRROR_UPPER, pmos1_y + finger_width + 1.6, +1)

    # loop row between its ties
    tap(drawing, "ptap1", x0, row_y, LOOP_WIDTH, "VSS", lower)
    x = x0 + 1.0 + ROW_GAP + 0.3
    units = []
    for letter in LOOP_ROW:
        mos = Mos(drawing, "nmos", x, row_y, LOOP_WIDTH, LOOP_LENGTH, 1, list(LOOP_NETS[letter]))
        if letter == "d":
            mos.tie_gate(0, -1, 0)
        drop_strips(mos, lower, -1)
        units.append((letter, mos))
        x = mos.right + ROW_GAP
    active = [mos for letter, mos in units if letter != "d"]
    leaf = drawing.leaf
    bar = (active[0].gates[0][0], row_y + LOOP_WIDTH + GATE_GAP, active[-1].gates[0][1],
           row_y + LOOP_WIDTH + GATE_GAP + GATE_BAR)
    for mos in active:
        leaf.box("GatPoly", mos.gates[0][0], row_y + LOOP_WIDTH, mos.gates[0][1], bar[1])
    leaf.box("GatPoly", *bar)
    contacts(leaf, *bar)
    drawing.rect("Metal1", *bar, "VN")
    for letter, mos in units:
        if letter == "N":
            drop_gate(mos, bar, middle, "VN", x=(mos.gates[0][0] + mos.gates[0][1]) / 2)
    tap(drawing, "ptap1", x, row_y, LOOP_WIDTH, "VSS", lower)

    # RQ in series segments, both ends at its foot
    rq_x = x + 1.0 + 1.2
    resistor = drawing.leaf.device("rppd", rq_x, rq_y, w=f"{RQ_WIDTH:g}u", l=f"{RQ_LENGTH / RQ_SEGMENTS:g}u",
                                   NumberOfSegments=str(RQ_SEGMENTS), SegmentConnection="Serial",
                                   SegmentSpacing=f"{RQ_WIDTH + 1.0:g}u")
    for index, net in ((0, "SQ"), (RQ_SEGMENTS - 1, "VSS")):
        middle_x = rq_x + index * (RQ_WIDTH + 1.0) + RQ_WIDTH / 2
        drawing.via("Metal1", "Metal2", middle_x - PAD / 2, rq_y - 0.46, middle_x + PAD / 2, rq_y - 0.10, net)
        lower.drop(middle_x, rq_y - 0.28, net)

    # mirror rows around a shared gate bar, dummy fingers tied to VDD
    rows = []
    for drains, y, outer, side in ((MIRROR_DRAINS[0], pmos0_y, middle, -1), (MIRROR_DRAINS[1], pmos1_y, upper, +1)):
        mos = Mos(drawing, "pmos", x0 + 1.0 + ROW_GAP + 0.3, y, finger_width * fingers, MIRROR_LENGTH, fingers,
                  mirror_nets(drains))
        mos.tie_gate(0, side, 0)
        mos.tie_gate(fingers - 1, side, fingers)
        drop_strips(mos, outer, side)
        rows.append(mos)
    bar = (rows[0].gates[1][0], pmos0_y + finger_width + GATE_GAP, rows[0].gates[-2][1], pmos1_y - GATE_GAP)
    for mos in rows:
        for left, right in mos.gates[1:-1]:
            leaf.box("GatPoly", left, pmos0_y + finger_width, right, pmos1_y)
    leaf.box("GatPoly", *bar)
    contacts(leaf, *bar)
    drawing.rect("Metal1", *bar, "VP")
    # the bar reaches the VP tracks through an MP2 gate in each row
    for mos, channel in zip(rows, (middle, upper)):
        index = mos.nets.index("VP")
        left, right = mos.gates[index]
        drop_gate(mos, bar, channel, "VP", x=(left + right) / 2)
    well_left, well_right = x0 - 0.3, rows[0].right + 1.3 + ROW_GAP
    tap(drawing, "ntap1", x0, pmos0_y, pmos1_y + finger_width - pmos0_y, "VDD", upper)
    tap(drawing, "ntap1", rows[0].right + ROW_GAP, pmos0_y, pmos1_y + finger_width - pmos0_y, "VDD", upper)
    drawing.leaf.box("NWell", well_left, pmos0_y - 0.9, well_right, pmos1_y + finger_width + 0.9)
    drawing.leaf.box("pSD", rows[0].left - 0.18, pmos0_y - 0.3, rows[0].right + 0.18, pmos1_y + finger_width + 0.3)
    return {"lower": lower, "middle": middle, "upper": upper, "right": max(well_right, rq_x + 4 * (RQ_WIDTH + 1.0)),
            "top": upper.far}


# Trim bank: CF at the left end of the MIM row, then seven unit cells in a common-centroid order by bit, each a
# MIM unit over its own switch and pull-up; the pair after the last unit, its T bar on the row's centre line
UNIT_ORDER = (2, 1, 2, 0, 2, 1, 2)
BANK_GATES = ["B2", "B1", "B0", "VSS"]      # under the switch row, from it down
BANK_FEET = ["NB2", "NB1", "NB0"]           # under the pull-ups' feet, from them down
MIM_MARGIN = 0.6        # Metal5 around MIM
TOP_WIDTH = 1.64        # TopMetal1 width
TOP_VIA = 0.42          # TopVia1 side, space and TopMetal1 enclosure
PAIR_BAR = 0.40         # the pair's gate bars sit further off to clear the other gates' ends
RING_GAP = 0.8
STRAP_DROP = 1.0        # from the row's centre line down to the drain straps


def unit_nets():
    """Bit and D net of each unit cell from left to right: D0, D1A-D1B and D2A-D2D, lettered in that order."""
    seen = {}
    for bit in UNIT_ORDER:
        seen[bit] = seen.get(bit, 0) + 1
        yield bit, f"D{bit}" + ("ABCD"[seen[bit] - 1] if UNIT_ORDER.count(bit) > 1 else "")


def top_vias(drawing, x1, y1, x2, y2):
    """TopVia1 cuts in the overlap of Metal5 and TopMetal1."""
    columns = max(1, int((x2 - x1 - 2 * TOP_VIA + TOP_VIA) // (2 * TOP_VIA)))
    rows = max(1, int((y2 - y1 - 2 * TOP_VIA + TOP_VIA) // (2 * TOP_VIA)))
    left = (x1 + x2 - (2 * columns - 1) * TOP_VIA) / 2
    bottom = (y1 + y2 - (2 * rows - 1) * TOP_VIA) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = round(left + 2 * column * TOP_VIA, 3), round(bottom + 2 * row * TOP_VIA, 3)
            drawing.leaf.box("TopVia1", x, y, x + TOP_VIA, y + TOP_VIA)


def pair(drawing, x, y):
    """M5 and M6 in one diffusion, drains A S T S A, a dummy each side; returns the straps' boxes."""
    width = 2 * PAIR_WIDTH
    fingers = 2 * PAIR_FINGERS
    assert fingers == 4, "the strip order below is for two fingers each"
    mos = Mos(drawing, "nmos", x, y, width, PAIR_LENGTH, fingers, ["A", "S", "T", "S", "A"])
    f = mos.finger
    leaf = drawing.leaf
    c = mos.strips
    g = mos.gates
    # T: gates of M5 (outer fingers) and the middle strip, bar above
    t_bar = (g[0][0], y + f + PAIR_BAR, g[3][1], y + f + PAIR_BAR + GATE_BAR)
    for index in (0, 3):
        leaf.box("GatPoly", g[index][0], y + f, g[index][1], t_bar[1])
    leaf.box("GatPoly", *t_bar)
    contacts(leaf, *t_bar)
    drawing.rect("Metal1", *t_bar, "T")
    drawing.rect("Metal1", c[2] - 0.08, y + f, c[2] + 0.08, t_bar[1], "T")
    # A: gates of M6 (inner fingers) and the outer strips, bar below
    a_poly = (g[1][0], y - PAIR_BAR - GATE_BAR, g[2][1], y - PAIR_BAR)
    for index in (1, 2):
        leaf.box("GatPoly", g[index][0], a_poly[3], g[index][1], y)
    leaf.box("GatPoly", *a_poly)
    contacts(leaf, *a_poly)
    a_bar = (c[0] - 0.145, a_poly[1], c[4] + 0.145, a_poly[3])
    drawing.rect("Metal1", *a_bar, "A")
    for index in (0, 4):
        drawing.rect("Metal1", c[index] - 0.08, a_poly[3], c[index] + 0.08, y, "A")
    # S: both source strips on a short Metal2 strap across the middle strip, up to Metal5 there
    middle = y + f / 2
    for index in (1, 3):
        drawing.via("Metal1", "Metal2", c[index] - PAD / 2, middle - 0.18, c[index] + PAD / 2, middle + 0.18, "S")
    drawing.horizontal("Metal2", middle, c[1] - PAD / 2, c[3] + PAD / 2, "S", width=0.36)
    drawing.via("Metal2", "Metal5", c[2] - PAD / 2, middle - 0.25, c[2] + PAD / 2, middle + 0.25, "S")
    # dummies, every terminal on VSS
    dummies = []
    for dummy_x in (mos.left - 0.4 - (2 * 0.3 + PAIR_LENGTH + 0.08), mos.right + 0.4):
        dummy = Mos(drawing, "nmos", dummy_x, y, f, PAIR_LENGTH, 1, ["VSS", "VSS"])
        dummy.tie_gate(0, +1, 0)
        dummy.tie_gate(0, +1, 1)
        dummies.append(dummy)
    return mos, t_bar, a_bar, dummies, (c[2], middle)


def bank(drawing, x0, centre):
    """MIM row on the centre line, switch row under its plates, pull-ups hanging from the switch drains;
    the pair at the right end of the row inside a ring of substrate ties."""
    leaf = drawing.leaf
    strap_y = centre - STRAP_DROP
    switch_top = strap_y + 0.25
    switch_y = switch_top - SWITCH_FINGER_WIDTH
    gates = Channel(drawing, BANK_GATES, switch_y - GATE_GAP - GATE_BAR - 0.5, -1)
    pullup_y = strap_y - 0.28 - PULLUP_LENGTH     # the pull-ups' heads meet the drain straps
    feet = Channel(drawing, BANK_FEET, pullup_y - 0.61 - 0.6, -1)

    # CF at the left end, kept inside its room; its bottom plate down to the VSS track on a Metal5 tab
    cf_x = x0 + CF_ROOM - CF_SIDE
    leaf.device("cmim", cf_x, centre - CF_SIDE / 2, w=f"{CF_SIDE:g}u", l=f"{CF_SIDE:g}u")
    drawing.shapes["Metal5"].append(((cf_x - MIM_MARGIN, centre - CF_SIDE / 2 - MIM_MARGIN,
                                      cf_x + CF_SIDE + MIM_MARGIN, centre + CF_SIDE / 2 + MIM_MARGIN), "VSS"))
    tab_x = x0 + CF_ROOM - 1.0
    drawing.rect("Metal5", tab_x - 0.5, gates.y["VSS"] - 0.25, tab_x + 0.5,
                 centre - CF_SIDE / 2 - MIM_MARGIN + 0.5, "VSS")
    drawing.stack("Metal3", "Metal5", tab_x, gates.y["VSS"], "VSS", width=0.5, height=PAD)
    gates.reach(tab_x, "VSS")

    # unit cells, each MIM unit on a bottom plate of its own
    x = x0 + CF_ROOM + MIM_GAP
    units = []
    for bit, net in unit_nets():
        leaf.device("cmim", x, centre - UNIT_SIDE / 2, w=f"{UNIT_SIDE:g}u", l=f"{UNIT_SIDE:g}u")
        plate = (x - MIM_MARGIN, centre - UNIT_SIDE / 2 - MIM_MARGIN, x + UNIT_SIDE + MIM_MARGIN,
                 centre + UNIT_SIDE / 2 + MIM_MARGIN)
        drawing.shapes["Metal5"].append((plate, net))
        units.append((bit, net, x, plate))
        x += UNIT_SIDE + MIM_GAP

    # switch row under the units: a tie at the left end, each switch under its unit with its pull-up on its right
    tap_x = units[0][2] - ROW_GAP - 0.3 - 1.0
    tap(drawing, "ptap1", tap_x, switch_y, SWITCH_FINGER_WIDTH, "VSS", gates)
    grounded = []
    for bit, net, unit_x, plate in units:
        nets = ["VSS" if index % 2 == 0 else net for index in range(SWITCH_FINGERS + 1)]
        switch = Mos(drawing, "nmos", unit_x, switch_y, SWITCH_FINGER_WIDTH * SWITCH_FINGERS, LOGIC_LENGTH,
                     SWITCH_FINGERS, nets)
        bar = switch.gate_bar(-1, f"B{bit}")
        drop_gate(switch, bar, gates, f"B{bit}")
        grounded += [strip for strip, strip_net in zip(switch.strips, nets) if strip_net == "VSS"]
        # the pull-up in one piece beside the switch, its head level with the drain strap
        resistor_x = switch.right + RESISTOR_GAP
        leaf.device("rhigh", resistor_x, pullup_y, w=f"{PULLUP_WIDTH:g}u", l=f"{PULLUP_LENGTH:g}u")
        head = (resistor_x + 0.02, pullup_y + PULLUP_LENGTH + 0.15, resistor_x + 0.48,
                pullup_y + PULLUP_LENGTH + 0.41)
        foot = (resistor_x + 0.02, pullup_y - 0.41, resistor_x + 0.48, pullup_y - 0.15)
        drawing.shapes["Metal1"] += [(head, net), (foot, f"NB{bit}")]
        # D: drain strip and the head on one Metal2 strap, up to the plate over the drain strip
        drains = [strip for strip, strip_net in zip(switch.strips, nets) if strip_net == net]
        for strip in drains:
            drawing.via("Metal1", "Metal2", strip - PAD / 2, strap_y - 0.18, strip + PAD / 2, strap_y + 0.18, net)
        drawing.via("Metal1", "Metal2", *head, net)
        drawing.horizontal("Metal2", strap_y, drains[0] - PAD / 2, head[2], net, width=0.36)
        up = drains[len(drains) // 2]
        assert plate[0] + 0.3 < up < plate[2] - 0.3, (net, up, plate)
        drawing.via("Metal2", "Metal5", up - PAD / 2, strap_y - 0.25, up + PAD / 2, strap_y + 0.25, net)
        # NB: the foot down to its track
        drawing.via("Metal1", "Metal2", *foot, f"NB{bit}")
        feet.drop(resistor_x + PULLUP_WIDTH / 2, (foot[1] + foot[3]) / 2, f"NB{bit}")
        cursor = resistor_x + PULLUP_WIDTH + RESISTOR_GAP
    pullups_right = cursor - RESISTOR_GAP
    # VSS strips joined in Metal1 over the row, clear of the drain pads and the pull-ups' heads
    line = (tap_x + 0.08, switch_top + GATE_GAP, grounded[-1] + 0.08, switch_top + GATE_GAP + 0.28)
    drawing.rect("Metal1", *line, "VSS")
    # the tie's own Metal1 stops further inside its ends as it grows, so the join reaches well down into it
    drawing.rect("Metal1", tap_x + 0.08, switch_top - 0.4, tap_x + 0.92, line[3], "VSS")
    for strip in grounded:
        drawing.rect("Metal1", strip - 0.08, switch_top - 0.1, strip + 0.08, line[3], "VSS")

    # the pair right of the row, its T bar on the centre line, inside a ring of substrate ties whose implant
    # keeps the block layer's spacing to the last pull-up
    finger = PAIR_WIDTH / PAIR_FINGERS
    ring_x = max(units[-1][3][2] + 0.3, pullups_right + 0.2 + 0.31 + 0.2)
    pair_x = ring_x + 1.0 + RING_GAP + (2 * 0.3 + PAIR_LENGTH + 0.08) + 0.4
    pair_y = centre - GATE_BAR / 2 - PAIR_BAR - finger
    mos, t_bar, a_bar, dummies, s_point = pair(drawing, pair_x, pair_y)
    ring = (ring_x, a_bar[1] - RING_GAP - 1.0, dummies[1].right + RING_GAP + 1.0 + 0.15,
            t_bar[3] + RING_GAP + 1.0)
    tap(drawing, "ptap1", ring[0], ring[1], ring[3] - ring[1], "VSS")
    tap(drawing, "ptap1", ring[2] - 1.0, ring[1], ring[3] - ring[1], "VSS")
    for y in (ring[1], ring[3] - 1.0):
        tie_strip(drawing, "ptap1", ring[0] + 1.4, ring[2] - 1.4, y, "VSS")
        drawing.rect("Metal1", ring[0] + 0.5, y + 0.3, ring[2] - 0.5, y + 0.7, "VSS")
    for dummy in dummies:
        for strip in dummy.strips:
            drawing.rect("Metal1", strip - 0.08, dummy.top, strip + 0.08, ring[3] - 0.7, "VSS")

    # T: one stack from the pair's bar up to TopMetal1, whose bar runs left over every unit to CF
    t_x = (t_bar[0] + t_bar[2]) / 2
    drawing.via("Metal1", "Metal2", t_x - PAD / 2, t_bar[1], t_x + PAD / 2, t_bar[3], "T")
    t_pad = (t_x - 0.31, centre - 0.31, t_x + 0.31, centre + 0.31)
    drawing.via("Metal2", "Metal5", *t_pad, "T")
    leaf.box("TopVia1", t_x - TOP_VIA / 2, centre - TOP_VIA / 2, t_x + TOP_VIA / 2, centre + TOP_VIA / 2)
    leaf.box("TopMetal1", cf_x + CF_SIDE / 2, centre - TOP_WIDTH / 2, t_x + TOP_WIDTH / 2, centre + TOP_WIDTH / 2)
    # A: the bar stacked up to Metal4
    drawing.via("Metal1", "Metal4", *a_bar, "A")
    return {"gates": gates, "feet": feet, "a_bar": a_bar, "t_pad": t_pad, "s": s_point, "ring": ring,
            "bottom": feet.far}


def footer_cap(drawing, x, top, channel):
    """CFOOT under the tail, its top plate up to the F track and its bottom plate to the VSS track."""
    y = top - CFOOT_SIDE - MIM_MARGIN - 0.6 - TOP_WIDTH - 0.6
    drawing.leaf.device("cmim", x, y, w=f"{CFOOT_SIDE:g}u", l=f"{CFOOT_SIDE:g}u")
    plate_top = y + CFOOT_SIDE + MIM_MARGIN
    # F: TopMetal1 up from the plate onto a Metal5 landing above the bottom plate's edge
    landing = (x + 1.0, plate_top + 0.6, x + 1.0 + 2 * TOP_WIDTH, plate_top + 0.6 + TOP_WIDTH)
    drawing.leaf.box("TopMetal1", landing[0], y + CFOOT_SIDE - 2.0, landing[2], landing[3])
    drawing.rect("Metal5", *landing, "F")
    top_vias(drawing, *landing)
    for middle_x in (landing[0] + 0.5, landing[2] - 0.5):
        drawing.vertical("Metal4", middle_x, landing[1] + 0.5, channel.y["F"], "F", width=0.5)
        drawing.stack("Metal4", "Metal5", middle_x, landing[1] + 0.5, "F")
        drawing.stack("Metal3", "Metal4", middle_x, channel.y["F"], "F", height=PAD)
        channel.reach(middle_x, "F")
    # VSS: a Metal5 tab up from the bottom plate
    tab_x = x + CFOOT_SIDE - 1.0
    drawing.rect("Metal5", tab_x - 0.5, plate_top - 0.5, tab_x + 0.5, channel.y["VSS"] + 0.25, "VSS")
    drawing.stack("Metal3", "Metal5", tab_x, channel.y["VSS"], "VSS", width=0.5, height=PAD)
    channel.reach(tab_x, "VSS")
    return {"bottom": y - MIM_MARGIN, "right": x + CFOOT_SIDE + MIM_MARGIN}


# Lanes on Metal4 left of the core, and between the trim drivers and the loop
LEFT_LANES = ["VSS", "VTG", "ENI", "ENB", "X", "B0", "B1", "B2", "NB0", "NB1", "NB2"]
MIDDLE_LANES = ["VSS", "VDD", "VN", "VP", "VTG"]
LANE_PITCH = 0.6


def core(drawing, centre):
    """Bank, pair, tail and footer capacitor, hanging from the MIM row's centre line."""
    bank_block = bank(drawing, 0.0, centre)
    ring = bank_block["ring"]
    s_x, s_y = bank_block["s"]
    # the tail's code switches beside the pair's ring, level with the pair's S, its ties under the ring
    tail_block = tail(drawing, ring[0] + TAIL_SHIFT, s_x, s_y, ring[1] - 0.4)
    cap_block = footer_cap(drawing, tail_block["left"] + 1.0, tail_block["bottom"] - 0.5, tail_block["lower"])
    # S from the pair straight down onto the tail's bus
    drawing.vertical("Metal5", s_x, tail_block["middle"], s_y, "S", width=TRACK)
    assert tail_block["bus"][0] <= s_x <= tail_block["bus"][1], "the pair's S must land on the tail's bus"
    # the pair's ring onto the ties over the tail columns
    x, y = tail_block["left"] + 0.5, ring[1] + 0.5
    low = tail_block["tie_high"] + 0.5
    drawing.via("Metal1", "Metal2", x - PAD / 2, y - 0.2, x + PAD / 2, y + 0.2, "VSS")
    drawing.via("Metal1", "Metal2", x - PAD / 2, low - 0.2, x + PAD / 2, low + 0.2, "VSS")
    drawing.vertical("Metal2", x, low, y, "VSS")
    return bank_block, tail_block, cap_block


def draw():
    drawing = Drawing("notch")
    print("layout: notch: trim drivers and loop")
    logic_block = logic(drawing, 0.0, 0.0)
    loop_x = logic_block["right"] + 2.6 + 2 * len(MIDDLE_LANES) * LANE_PITCH
    loop_block = loop(drawing, loop_x, 0.0)
    band_top = max(logic_block["top"], loop_block["top"])
    # the middle lanes of both blocks meet on a short channel above them
    junction = Channel(drawing, MIDDLE_LANES, band_top + 0.6, +1)
    # a trial drawing finds how far the core reaches below the MIM row
    trial = core(Drawing("notch_trial"), 0.0)
    reach = min(trial[0]["bottom"], trial[2]["bottom"])
    centre = junction.far + 1.0 - reach
    print(f"layout: notch: bank, pair, tail and footer capacitor, MIM row at {centre:.2f}")
    bank_block, tail_block, cap_block = core(drawing, centre)
    print(f"layout: notch: tail from {tail_block['left']:.2f} to {tail_block['right']:.2f}, "
          f"{tail_block['bottom']:.2f} to {tail_block['top']:.2f}")

    # lanes left of the core
    logic_channels = [logic_block[name] for name in ("lower", "middle", "upper")]
    tail_channels = [tail_block["lower"]]
    bank_channels = [bank_block["gates"], bank_block["feet"]]
    everything = logic_channels + tail_channels + bank_channels
    for index, net in enumerate(LEFT_LANES):
        x = -1.0 - index * LANE_PITCH
        link(drawing, x, net, [channel for channel in everything if net in channel.y])

    # lanes between the trim drivers and the loop, one set for each, joined on the junction channel
    loop_channels = [loop_block[name] for name in ("lower", "middle", "upper")]
    for side, block_channels in enumerate((logic_channels, loop_channels)):
        for index, net in enumerate(MIDDLE_LANES):
            x = logic_block["right"] + 1.0 + (side * len(MIDDLE_LANES) + index) * LANE_PITCH + side * 0.6
            channels = [channel for channel in block_channels + [junction] if net in channel.y]
            link(drawing, x, net, channels)
    # VTG of the tail down to the junction, beside the footer capacitor
    x = tail_block["left"] - 0.6
    link(drawing, x, "VTG", [junction, tail_block["lower"]])

    # ports, and the names that benches probe inside the cell
    drawing.leaf.port("A", "Metal4", *bank_block["a_bar"])
    drawing.leaf.port("T", "Metal4", *bank_block["t_pad"])
    for channel, net in ((logic_block["middle"], "TRIM0"), (logic_block["middle"], "TRIM1"),
                         (logic_block["middle"], "TRIM2"), (logic_block["middle"], "ENI"),
                         (logic_block["upper"], "VDD"), (logic_block["lower"], "VSS")):
        x = min(channel.span[net])
        y = channel.y[net]
        drawing.leaf.port(net, "Metal3", x - 0.3, y - TRACK / 2, x + 0.7, y + TRACK / 2)
    for channel, net in ((tail_block["lower"], "VTG"), (tail_block["lower"], "F"), (loop_block["lower"], "VN")):
        label(drawing, net, "Metal3", max(channel.span[net]), channel.y[net])

    junction.draw()
    for block in (logic_block, tail_block, loop_block, bank_block):
        for channel in block.values():
            if isinstance(channel, Channel):
                channel.draw()
    drawing.check(strict=True)
    return drawing.leaf
