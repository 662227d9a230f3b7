"""Bias: enable logic, IREF mirror, precharge timer, precharge sources and clamps"""

import pya

from common import (CONTACT, GATE_BAR, GATE_GAP, PAD, ROW_GAP, SPACING, TRACK, TRACK_PITCH, WIRE, Drawing, Leaf,
                    contacts)

# Device sizes, as in the schematic (um)
LOGIC_LENGTH = 0.13
INVERTER_NMOS_WIDTH = 1.0           # MNI1-MNI4, MNI6
INVERTER_PMOS_WIDTH = 2.0           # MPI1-MPI3, MPI6
VCAS_PMOS_WIDTH = 4.0               # MPI4
TRIP_NMOS_WIDTH = 1.0               # MNI5
TRIP_PMOS_WIDTH = 2.0               # MPI5
PREB_NMOS_WIDTH = 2.0               # MNI8
PREB_PMOS_WIDTH = 6.0               # MPI8
PREC_NMOS_WIDTH = 2.0               # MNI9
PREC_PMOS_WIDTH = 4.0               # MPI9
NOR_NMOS_WIDTH = 3.0                # MNA, MNB
NOR_PMOS_WIDTH = 8.0                # MPA, MPB
GATE_SWITCH_WIDTH = 2.0             # MTG
GATE_SWITCH_PMOS_WIDTH = 4.0        # MTGP
GATE_PULL_UP_WIDTH = 3.0            # MPUG
PULL_DOWN_WIDTH = 1.0               # MPDI, MPDR1-MPDRO, MPDG1-MPDGO, MRD
LINE_PULL_UP_WIDTH = 1.0            # MPUL
MIRROR_LENGTH = 1.0                 # MN0 and MN1
MN0_WIDTH, MN0_FINGERS = 4.0, 2
MN1_WIDTH, MN1_FINGERS = 9.25, 5
FOOTER_FINGER_WIDTH = 1.0           # MFN0 and MFN1
MFN0_FINGERS, MFN1_FINGERS = 2, 5
SOURCE_FINGER_WIDTH = 2.0           # PMOS units of MPD0, MP1, MP2, MPO, MPP1, MPP2, MPPO
SOURCE_LENGTH = 0.5
SOURCE_FINGERS = {"MPD0": 4, "MP1": 7, "MP2": 6, "MPO": 6, "MPP1": 14, "MPP2": 6, "MPPO": 6}
MR1_WIDTH = 4.0
MR2_WIDTH = 3.5
MRO_WIDTH = 5.0
MFO_WIDTH = 5.0
MC1_WIDTH, MC1_FINGERS = 8.0, 2
MC2_WIDTH = 3.5
MCO_WIDTH = 5.0
MFCO_WIDTH = 5.0
PASS_NMOS_WIDTH = 1.0               # MS1, MSO
PASS_NMOS_G2_WIDTH = 2.0            # MS2
PASS_PMOS_WIDTH = 2.0               # MSP1, MSPO
PASS_PMOS_G2_WIDTH = 8.0            # MSP2
CLAMP_OFF_WIDTH = 1.0               # MK1, MK2, MKO
RD_WIDTH, RD_LENGTH = 0.5, 125.0
RD_SEGMENTS = 10
RC2_WIDTH, RC2_LENGTH = 0.5, 10.0
RC2_SEGMENTS = 2
CD_SIDE = 20.0
CC2_SIDE = 6.0

# Drawing rules (um)
CHANNEL_GAP = 0.5       # gate bar to the nearest track
SEGMENT_PITCH = 1.4     # rppd segments
MIM_MARGIN = 0.6        # Metal5 around a MIM
TOP_WIDTH = 1.64        # TopMetal1 strap to a MIM's top plate
TOP_VIA = 0.42          # TopVia1 side, space and TopMetal1 enclosure
LANE_PITCH = 0.6


class Mos:
    """One placed MOS PCell with its strips, gates and the net of each strip."""

    def __init__(self, drawing, kind, x, y, width, length, fingers, nets):
        self.drawing = drawing
        self.instance = drawing.leaf.device(kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        self.finger = width / fingers
        self.bottom, self.top = y, y + self.finger
        self.strips = [(b[0] + b[2]) / 2 for b in drawing.leaf.shapes(self.instance, "Metal1")
                       if b[3] - b[1] > self.finger - 0.01]
        self.gates = [(b[0], b[2]) for b in drawing.leaf.shapes(self.instance, "GatPoly")
                      if b[3] - b[1] > self.finger]
        assert len(self.strips) == fingers + 1 and len(self.gates) == fingers, (kind, self.strips, self.gates)
        assert len(nets) == fingers + 1, nets
        self.left = self.strips[0] - 0.15
        self.right = self.strips[-1] + 0.15
        self.nets = nets
        for strip, net in zip(self.strips, nets):
            drawing.note("Metal1", (strip - 0.08, self.bottom, strip + 0.08, self.top), net)

    def edge(self, side):
        return self.top if side > 0 else self.bottom

    def gate_bar(self, side, net, gates=None):
        """A contacted poly bar joining the chosen gates off the diffusion on one side; returns its box."""
        return bar([(self, gates)], side, self.edge(side), net)

    def tie(self, strip, box):
        """Join one strip to a gate bar on Metal1: a diode, or a dummy's gate."""
        net = self.nets[strip]
        x = self.strips[strip]
        near = self.top if box[1] > self.top else self.bottom
        self.drawing.rect("Metal1", x - 0.08, min(near, box[1]), x + 0.08, max(near, box[3]), net)
        self.drawing.rect("Metal1", min(x - 0.08, box[0]), box[1], max(x + 0.08, box[2]), box[3], net)

    def dummy(self, side):
        """Tie a single-finger dummy's gate to its first strip, off the diffusion on the strip side."""
        box = self.gate_bar(side, self.nets[0])
        self.tie(0, box)


def bar(chosen, side, edge, net):
    """A contacted poly bar over several devices' gates at edge + side * GATE_GAP; returns its box.

    chosen lists (device, gate indices or None for all).
    """
    near, far = edge + side * GATE_GAP, edge + side * (GATE_GAP + GATE_BAR)
    y1, y2 = min(near, far), max(near, far)
    gates = [mos.gates[i] for mos, indices in chosen for i in (indices if indices is not None
                                                                  else range(len(mos.gates)))]
    x1, x2 = min(g[0] for g in gates), max(g[1] for g in gates)
    if x2 - x1 < GATE_BAR:
        middle = (x1 + x2) / 2
        x1, x2 = middle - GATE_BAR / 2, middle + GATE_BAR / 2
    drawing = chosen[0][0].drawing
    for mos, indices in chosen:
        own = mos.edge(side)
        for i in (indices if indices is not None else range(len(mos.gates))):
            left, right = mos.gates[i]
            drawing.leaf.box("GatPoly", left, min(own, near), right, max(own, near))
    drawing.leaf.box("GatPoly", x1, y1, x2, y2)
    contacts(drawing.leaf, x1, y1, x2, y2)
    drawing.rect("Metal1", x1, y1, x2, y2, net)
    return (x1, y1, x2, y2)


class Channel:
    """Horizontal Metal3 tracks that device strips and gate bars drop onto with Metal2.

    An entry of a tuple of nets puts local nets with separate spans on one track.
    """

    def __init__(self, drawing, tracks, y, direction):
        self.drawing = drawing
        self.y = {}
        for index, entry in enumerate(tracks):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                self.y[net] = y + direction * (TRACK / 2 + index * TRACK_PITCH)
        self.span = {net: [] for net in self.y}
        self.vias = {}
        self.near = y
        self.far = y + direction * len(tracks) * TRACK_PITCH

    def drop(self, x, y, net):
        """A Metal2 vertical from (x, y) to the net's track, with its via onto the track."""
        track = self.y[net]
        self.drawing.vertical("Metal2", x, y, track, net)
        self.drawing.track_via(self.vias.setdefault(net, []), x, track, net)
        self.span[net].append(x)

    def reach(self, x, net):
        self.span[net].append(x)

    def draw(self):
        for net, xs in self.span.items():
            if xs:
                self.drawing.horizontal("Metal3", self.y[net], min(xs) - 0.3, max(xs) + 0.3, net, width=TRACK)


def drop_strips(mos, channel, side, skip=()):
    """Every strip onto its net's track in the channel on that side."""
    for index, (strip, net) in enumerate(zip(mos.strips, mos.nets)):
        if index in skip:
            continue
        # on a short finger the pad sits off centre, clear of the gate bar's via
        inset = min(0.25, mos.finger / 2 - 0.05)
        y = mos.bottom + inset if side < 0 else mos.top - inset
        mos.drawing.via("Metal1", "Metal2", strip - PAD / 2, y - 0.18, strip + PAD / 2, y + 0.18, net)
        channel.drop(strip, y, net)


def drop_bar(drawing, box, channel, net, x=None):
    """A gate bar onto its net's track with Metal2."""
    x = (box[0] + box[2]) / 2 if x is None else x
    drawing.via("Metal1", "Metal2", x - PAD / 2, box[1], x + PAD / 2, box[3], net)
    channel.drop(x, (box[1] + box[3]) / 2, net)


def tap(drawing, kind, x, y, length, net, channel):
    """A substrate or well tie 1 um wide, dropped onto its net's track."""
    drawing.leaf.device(kind, x, y, w="1u", l=f"{length:g}u")
    drawing.note("Metal1", (x + 0.08, y + 0.02, x + 0.92, y + length - 0.02), net)
    middle = y + length / 2
    drawing.via("Metal1", "Metal2", x + 0.5 - PAD / 2, middle - PAD / 2, x + 0.5 + PAD / 2, middle + PAD / 2, net)
    channel.drop(x + 0.5, middle, net)


def top_vias(drawing, x1, y1, x2, y2):
    """TopVia1 cuts in the overlap of Metal5 and TopMetal1."""
    columns = max(1, int((x2 - x1 - TOP_VIA) // (2 * TOP_VIA)))
    rows = max(1, int((y2 - y1 - TOP_VIA) // (2 * TOP_VIA)))
    left = (x1 + x2 - (2 * columns - 1) * TOP_VIA) / 2
    bottom = (y1 + y2 - (2 * rows - 1) * TOP_VIA) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = round(left + 2 * column * TOP_VIA, 3), round(bottom + 2 * row * TOP_VIA, 3)
            drawing.leaf.box("TopVia1", x, y, x + TOP_VIA, y + TOP_VIA)


def mim(drawing, x, y, side, top_net, bottom_net, channel):
    """A cap_cmim with its top plate brought out left to Metal4 and its bottom plate on a Metal5 tab,
    both down onto their tracks in the channel below."""
    drawing.leaf.device("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")
    drawing.note("Metal5", (x - MIM_MARGIN, y - MIM_MARGIN, x + side + MIM_MARGIN, y + side + MIM_MARGIN),
                 bottom_net)
    # top plate: TopMetal1 out to a Metal5 landing left of the plate, then Metal4 down
    landing_x = x - MIM_MARGIN - 0.6 - TOP_WIDTH
    landing = (landing_x, y + 0.5, landing_x + TOP_WIDTH, y + 0.5 + TOP_WIDTH)
    drawing.leaf.box("TopMetal1", landing[0], landing[1], x + 1.0, landing[3])
    drawing.rect("Metal5", *landing, top_net)
    top_vias(drawing, *landing)
    middle_x = (landing[0] + landing[2]) / 2
    drawing.vertical("Metal4", middle_x, channel.y[top_net], landing[1] + 0.5, top_net, width=0.5)
    drawing.stack("Metal4", "Metal5", middle_x, landing[1] + 0.5, top_net)
    drawing.stack("Metal3", "Metal4", middle_x, channel.y[top_net], top_net, height=PAD)
    channel.reach(middle_x, top_net)
    # bottom plate: a Metal5 tab under the plate
    tab_x = x + side / 2
    drawing.rect("Metal5", tab_x - 0.5, channel.y[bottom_net] - 0.5, tab_x + 0.5, y - MIM_MARGIN, bottom_net)
    drawing.stack("Metal3", "Metal5", tab_x, channel.y[bottom_net], bottom_net)
    channel.reach(tab_x, bottom_net)
    return x + side + MIM_MARGIN


def resistor(drawing, x, y, width, length, segments, ends, channel):
    """An rppd in series segments with both ends at its foot, dropped onto the tracks below."""
    assert segments % 2 == 0, "both ends must be at the foot"
    segment = length / segments
    drawing.leaf.device("rppd", x, y, w=f"{width:g}u", l=f"{segment:g}u", NumberOfSegments=str(segments),
                        SegmentConnection="Serial", SegmentSpacing=f"{SEGMENT_PITCH:g}u")
    for index, net in zip((0, segments - 1), ends):
        middle = x + index * SEGMENT_PITCH + width / 2
        drawing.via("Metal1", "Metal2", middle - PAD / 2, y - 0.46, middle + PAD / 2, y - 0.10, net)
        channel.drop(middle, y - 0.28, net)
    return x + (segments - 1) * SEGMENT_PITCH + width, y + segment + 0.43


# Enable logic, delay inverters, precharge pulse logic and gate switch: columns of (NMOS, PMOS), each
# (width, strip nets, gate net) or None, all at the logic length
LOGIC_COLUMNS = [
    ((INVERTER_NMOS_WIDTH, ["VSS", "ENB"], "EN"), (INVERTER_PMOS_WIDTH, ["VDD", "ENB"], "EN")),        # MNI1 MPI1
    ((INVERTER_NMOS_WIDTH, ["VSS", "ENP"], "ENB"), (INVERTER_PMOS_WIDTH, ["VDD", "ENP"], "ENB")),      # MNI2 MPI2
    ((INVERTER_NMOS_WIDTH, ["VSS", "ENI"], "ENB"), (INVERTER_PMOS_WIDTH, ["VDD", "ENI"], "ENB")),      # MNI3 MPI3
    ((INVERTER_NMOS_WIDTH, ["VSS", "VCAS"], "ENB"), (VCAS_PMOS_WIDTH, ["VDD", "VCAS"], "ENB")),        # MNI4 MPI4
    ((PULL_DOWN_WIDTH, ["VSS", "D"], "ENB"), None),                                                     # MRD
    ((TRIP_NMOS_WIDTH, ["VSS", "DLYB"], "D"), (TRIP_PMOS_WIDTH, ["VDD", "DLYB"], "D")),                # MNI5 MPI5
    ((INVERTER_NMOS_WIDTH, ["VSS", "DLY"], "DLYB"), (INVERTER_PMOS_WIDTH, ["VDD", "DLY"], "DLYB")),    # MNI6 MPI6
    ((NOR_NMOS_WIDTH, ["VSS", "PRE"], "ENB"), (NOR_PMOS_WIDTH, ["VDD", "NA"], "ENB")),                 # MNA MPA
    ((NOR_NMOS_WIDTH, ["VSS", "PRE"], "DLY"), (NOR_PMOS_WIDTH, ["NA", "PRE"], "DLY")),                 # MNB MPB
    ((PREB_NMOS_WIDTH, ["VSS", "PREB"], "PRE"), (PREB_PMOS_WIDTH, ["VDD", "PREB"], "PRE")),            # MNI8 MPI8
    ((PREC_NMOS_WIDTH, ["VSS", "PREC"], "PREB"), (PREC_PMOS_WIDTH, ["VDD", "PREC"], "PREB")),          # MNI9 MPI9
    ((GATE_SWITCH_WIDTH, ["PL", "PG"], "PRE"), (GATE_PULL_UP_WIDTH, ["VDD", "PG"], "PRE")),            # MTG MPUG
    (None, (GATE_SWITCH_PMOS_WIDTH, ["PL", "PG"], "PREB")),                                            # MTGP
    ((CLAMP_OFF_WIDTH, ["VSS", "GC1"], "PREB"), (PASS_PMOS_WIDTH, ["G1", "GC1"], "PREB")),             # MK1 MSP1
    ((CLAMP_OFF_WIDTH, ["VSS", "GC2"], "PREB"), (PASS_PMOS_G2_WIDTH, ["GN2", "GC2"], "PREB")),         # MK2 MSP2
    ((CLAMP_OFF_WIDTH, ["VSS", "GCO"], "PREB"), (PASS_PMOS_WIDTH, ["GO", "GCO"], "PREB")),             # MKO MSPO
]
# Track order keeps the mirror line PL, ENI and VCAS away from the nets that switch at the end of the precharge
# window (D, DLYB, DLY, PRE, PREB, PREC and PG): a kick on PL shows as a gain step.
LOGIC_LOWER = ["VSS", "PL", "ENB", "ENP", "VCAS", "ENI", "D", "DLYB", "DLY", "PRE", "PREB", "PG", "PREC", "GC1", "GC2",
               "GCO"]
LOGIC_MIDDLE = ["EN", "ENB", "D", "DLYB", "DLY", "PRE", "PREB"]
LOGIC_UPPER = ["VDD", "PL", "ENB", "ENP", "VCAS", "ENI", "DLYB", "DLY", "NA", "PRE", "PREB", "PG", "PREC", "GC1", "GC2",
               "GCO", "G1", "GN2", "GO"]
# Nets joined on Metal4 at the gate of one column, numbered from the left, rather than on a lane: PREB must rise
# as PG rises at the end of the window, or the clamps pull G1, G2 and GO down while the sources are already off;
# long tracks on PRE, PREB and PREC delayed it enough for a 1 dB gain step.
LOCAL_LINKS = {"VCAS": 3, "D": 4, "DLYB": 5, "DLY": 6, "PRE": 8, "PREB": 9, "PREC": 10, "PG": 11}


def logic(drawing, y0):
    """NMOS row over its channel, gate channel, PMOS row in its well under its channel; the timer's RD and
    CD to the right, on the lower channel."""
    lower_top = y0 + len(LOGIC_LOWER) * TRACK_PITCH
    lower = Channel(drawing, LOGIC_LOWER, lower_top, -1)
    nmos_y = lower_top + 0.6
    tallest_nmos = max(column[0][0] for column in LOGIC_COLUMNS if column[0])
    middle_bottom = nmos_y + tallest_nmos + GATE_GAP + GATE_BAR + CHANNEL_GAP
    middle = Channel(drawing, LOGIC_MIDDLE, middle_bottom, +1)
    pmos_y = middle.far + CHANNEL_GAP + GATE_GAP + GATE_BAR
    tallest_pmos = max(column[1][0] for column in LOGIC_COLUMNS if column[1])
    upper = Channel(drawing, LOGIC_UPPER, pmos_y + tallest_pmos + 0.6, +1)

    # ties at both ends of each row
    tap(drawing, "ptap1", 0.0, nmos_y, 1.0, "VSS", lower)
    tap(drawing, "ntap1", 0.0, pmos_y, 2.0, "VDD", upper)
    x = 1.0 + ROW_GAP + 0.3
    first = x
    gates = []
    for nmos, pmos in LOGIC_COLUMNS:
        right = x
        for spec, kind, y, outer, side in ((nmos, "nmos", nmos_y, lower, +1), (pmos, "pmos", pmos_y, upper, -1)):
            if spec is None:
                continue
            width, nets, gate = spec
            mos = Mos(drawing, kind, x, y, width, LOGIC_LENGTH, 1, nets)
            drop_bar(drawing, mos.gate_bar(side, gate), middle, gate)
            drop_strips(mos, outer, -side)
            right = max(right, mos.right)
        gates.append(sum(mos.gates[0]) / 2)
        x = right + ROW_GAP
    tap(drawing, "ptap1", x, nmos_y, 1.0, "VSS", lower)
    tap(drawing, "ntap1", x, pmos_y, 2.0, "VDD", upper)
    # one implant over the PMOS row, one well over it and its ties
    drawing.leaf.box("pSD", first - 0.18, pmos_y - 0.3, x - ROW_GAP + 0.18, pmos_y + tallest_pmos + 0.3)
    drawing.leaf.box("NWell", -0.3, pmos_y - GATE_GAP - GATE_BAR - 0.3, x + 1.3, pmos_y + tallest_pmos + 0.5)

    # timer: RD from ENP to D, CD from D to VSS, both on the lower channel
    rd_x = x + 1.0 + 2.0
    rd_right, rd_top = resistor(drawing, rd_x, lower_top + 1.0, RD_WIDTH, RD_LENGTH, RD_SEGMENTS, ("ENP", "D"),
                                lower)
    cd_x = rd_right + 1.5 + MIM_MARGIN + 0.6 + TOP_WIDTH
    right = mim(drawing, cd_x, lower_top + 1.5, CD_SIDE, "D", "VSS", lower)
    top = max(upper.far, rd_top, lower_top + 1.5 + CD_SIDE + MIM_MARGIN)
    links = {net: gates[column] for net, column in LOCAL_LINKS.items()}
    return {"lower": lower, "middle": middle, "upper": upper, "right": right, "top": top, "links": links}


# Mirror row of NMOS over its channel: (name, width, length, fingers, strip nets, gate net); gate None is joined
# to the IREF bar of MN0 and MN1 or tied to its drain; the tied strip follows.
# MFN0 and MFN1 share one diffusion with 1 um fingers; each replica is beside its clamp and its pull-downs.
MIRROR_ROW = [
    ("MPDI", PULL_DOWN_WIDTH, LOGIC_LENGTH, 1, ["VSS", "IREF"], "ENB"),
    ("MFN", FOOTER_FINGER_WIDTH * (MFN0_FINGERS + MFN1_FINGERS), LOGIC_LENGTH, MFN0_FINGERS + MFN1_FINGERS,
     ["VSS", "NF0", "VSS", "NF1", "VSS", "NF1", "VSS", "NF1"], "ENP"),
    ("MN0", MN0_WIDTH, MIRROR_LENGTH, MN0_FINGERS, ["NF0", "IREF", "NF0"], None),
    ("MN1", MN1_WIDTH, MIRROR_LENGTH, MN1_FINGERS, ["NF1", "PL", "NF1", "PL", "NF1", "PL"], None),
    ("tie", None),
    ("MR1", MR1_WIDTH, LOGIC_LENGTH, 1, ["R1", "VSS"], None),
    ("MC1", MC1_WIDTH, LOGIC_LENGTH, MC1_FINGERS, ["VSS", "G1", "VSS"], "GC1"),
    ("MS1", PASS_NMOS_WIDTH, LOGIC_LENGTH, 1, ["G1", "GC1"], "PREC"),
    ("MPDR1", PULL_DOWN_WIDTH, LOGIC_LENGTH, 1, ["VSS", "R1"], "ENB"),
    ("MPDG1", PULL_DOWN_WIDTH, LOGIC_LENGTH, 1, ["VSS", "G1"], "ENB"),
    ("MR2", MR2_WIDTH, LOGIC_LENGTH, 1, ["R2", "VSS"], None),
    ("MC2", MC2_WIDTH, LOGIC_LENGTH, 1, ["VSS", "G2"], "GC2"),
    ("MS2", PASS_NMOS_G2_WIDTH, LOGIC_LENGTH, 1, ["GN2", "GC2"], "PREC"),
    ("MPDR2", PULL_DOWN_WIDTH, LOGIC_LENGTH, 1, ["VSS", "R2"], "ENB"),
    ("MPDG2", PULL_DOWN_WIDTH, LOGIC_LENGTH, 1, ["VSS", "G2"], "ENB"),
    ("tie", None),
    ("MRO", MRO_WIDTH, LOGIC_LENGTH, 1, ["RO", "SO"], None),
    ("MFO", MFO_WIDTH, LOGIC_LENGTH, 1, ["SO", "VSS"], "ENI"),
    ("MCO", MCO_WIDTH, LOGIC_LENGTH, 1, ["GO", "XO"], "GCO"),
    ("MFCO", MFCO_WIDTH, LOGIC_LENGTH, 1, ["XO", "VSS"], "ENI"),
    ("MSO", PASS_NMOS_WIDTH, LOGIC_LENGTH, 1, ["GO", "GCO"], "PREC"),
    ("MPDRO", PULL_DOWN_WIDTH, LOGIC_LENGTH, 1, ["VSS", "RO"], "ENB"),
    ("MPDGO", PULL_DOWN_WIDTH, LOGIC_LENGTH, 1, ["VSS", "GO"], "ENB"),
]
# the tied strip of each diode
DIODES = {"MN0": 1, "MR1": 0, "MR2": 0, "MRO": 0}
# the local nets NF0, SO and XO follow each other along one track
MIRROR_LOWER = ["VSS", "IREF", "PL", "R1", "G1", "R2", "G2", "RO", "GO", "GN2", ("NF0", "SO", "XO"), "NF1",
                "GC1", "GC2", "GCO"]
MIRROR_MIDDLE = ["PREC", "ENB", "ENI", "GC1", "GC2", "GCO", "ENP"]
# PMOS drains: the PL row's below VDD, the PG row's above it, so that their Metal2 drops never meet
SOURCE_CHANNEL = ["R1", "R2", "RO", "PL", "VDD", "G1", "G2", "GO"]
SOURCE_UPPER = ["PG"]
# Interleaved drains of the PL row (MP1 R1, MP2 R2, MPO RO, the diode MPD0 PL), two fingers each, after
# one single MP1 finger at the left end; and of the PG row (MPP1 G1, MPP2 G2, MPPO GO)
LINE_DRAINS = ("RO", "R2", "R1", "RO", "PL", "R2", "PL", "R1", "RO", "R2", "R1")
GATE_DRAINS = ("G1", "G2", "G1", "GO", "G1", "G2", "G1", "GO", "G1", "G2", "G1", "GO", "G1")
LINE_OWNERS = {"R1": "MP1", "R2": "MP2", "RO": "MPO", "PL": "MPD0"}
GATE_OWNERS = {"G1": "MPP1", "G2": "MPP2", "GO": "MPPO"}


def source_nets(drains, single=None):
    """Strip nets of a PMOS row: VDD between drains, an optional single-finger drain first."""
    nets = [single] if single else []
    nets.append("VDD")
    for drain in drains:
        nets += [drain, "VDD"]
    return nets


def fingers_of(nets, owners):
    """Fingers per device in a strip list: each gate belongs to the drain beside it."""
    count = {}
    for left, right in zip(nets, nets[1:]):
        drain = right if left == "VDD" else left
        count[owners[drain]] = count.get(owners[drain], 0) + 1
    return count


def mirror(drawing, y0):
    """The NMOS mirror, replicas and clamps over their channel; the PL and PG rows of PMOS units above in one
    well; RC2 and CC2 to the right of the NMOS row."""
    line_nets = source_nets(LINE_DRAINS, "R1")
    gate_nets = source_nets(GATE_DRAINS)
    for name, count in {**fingers_of(line_nets, LINE_OWNERS), **fingers_of(gate_nets, GATE_OWNERS)}.items():
        assert count == SOURCE_FINGERS[name], (name, count)

    lower_top = y0 + len(MIRROR_LOWER) * TRACK_PITCH
    lower = Channel(drawing, MIRROR_LOWER, lower_top, -1)
    nmos_y = lower_top + 0.6
    tallest = max(spec[1] / spec[3] for spec in MIRROR_ROW if spec[0] != "tie")
    middle = Channel(drawing, MIRROR_MIDDLE, nmos_y + tallest + GATE_GAP + GATE_BAR + CHANNEL_GAP, +1)
    line_y = middle.far + CHANNEL_GAP + GATE_GAP + GATE_BAR
    source = Channel(drawing, SOURCE_CHANNEL, line_y + SOURCE_FINGER_WIDTH + 0.7, +1)
    gate_y = source.far + 0.7
    upper = Channel(drawing, SOURCE_UPPER, gate_y + SOURCE_FINGER_WIDTH + GATE_GAP + GATE_BAR + CHANNEL_GAP, +1)

    # NMOS row between substrate ties
    tap(drawing, "ptap1", 0.0, nmos_y, 2.0, "VSS", lower)
    x = 1.0 + ROW_GAP + 0.3
    devices = {}
    for spec in MIRROR_ROW:
        if spec[0] == "tie":
            tap(drawing, "ptap1", x, nmos_y, 2.0, "VSS", lower)
            x += 1.0 + ROW_GAP
            continue
        name, width, length, fingers, nets, gate = spec
        mos = Mos(drawing, "nmos", x, nmos_y, width, length, fingers, nets)
        devices[name] = mos
        drop_strips(mos, lower, -1)
        if gate is not None:
            drop_bar(drawing, mos.gate_bar(+1, gate), middle, gate)
        elif name not in ("MN0", "MN1"):
            mos.tie(DIODES[name], mos.gate_bar(+1, mos.nets[DIODES[name]]))
        x = mos.right + ROW_GAP
    tap(drawing, "ptap1", x, nmos_y, 2.0, "VSS", lower)
    row_right = x + 1.0
    # MN0 and MN1 on one IREF bar, tied to the drain of MN0
    mn0, mn1 = devices["MN0"], devices["MN1"]
    iref = bar([(mn0, None), (mn1, None)], +1, max(mn0.top, mn1.top), "IREF")
    mn0.tie(DIODES["MN0"], iref)

    # RC2 from G2 to GN2 and CC2 from GC2 to VSS, right of the NMOS row on the lower channel
    rc2_right, _ = resistor(drawing, row_right + 1.5, lower_top + 1.0, RC2_WIDTH, RC2_LENGTH, RC2_SEGMENTS,
                            ("G2", "GN2"), lower)
    cc2_x = rc2_right + 1.5 + MIM_MARGIN + 0.6 + TOP_WIDTH
    right = mim(drawing, cc2_x, lower_top + 1.5, CC2_SIDE, "GC2", "VSS", lower)

    # PMOS rows: ntap, dummy, the interleaved units, dummy, then MPUL on the PL row, ntap
    rows = {}
    for key, y, nets, side, gate, channel in (("line", line_y, line_nets, -1, "PL", middle),
                                              ("gate", gate_y, gate_nets, +1, "PG", upper)):
        tap(drawing, "ntap1", 0.0, y, SOURCE_FINGER_WIDTH, "VDD", source)
        x = 1.0 + ROW_GAP + 0.3
        dummies = []
        for position in ("left", "units", "right"):
            if position == "units":
                fingers = len(nets) - 1
                units = Mos(drawing, "pmos", x, y, SOURCE_FINGER_WIDTH * fingers, SOURCE_LENGTH, fingers, nets)
                drop_strips(units, source, -side)
                x = units.right + ROW_GAP
                continue
            dummy = Mos(drawing, "pmos", x, y, SOURCE_FINGER_WIDTH, SOURCE_LENGTH, 1, ["VDD", "VDD"])
            dummy.dummy(-side)
            drop_strips(dummy, source, -side)
            dummies.append(dummy)
            x = dummy.right + ROW_GAP
        box = units.gate_bar(side, gate)
        if key == "line":
            # the diode MPD0: its drains down onto the PL bar
            for index, net in enumerate(nets):
                if net == "PL":
                    units.tie(index, box)
            pull_up = Mos(drawing, "pmos", x, y, LINE_PULL_UP_WIDTH, LOGIC_LENGTH, 1, ["VDD", "PL"])
            drop_bar(drawing, pull_up.gate_bar(side, "ENP"), middle, "ENP")
            drop_strips(pull_up, source, -side)
            x = pull_up.right + ROW_GAP
        else:
            drop_bar(drawing, box, upper, "PG")
        tap(drawing, "ntap1", x, y, SOURCE_FINGER_WIDTH, "VDD", source)
        drawing.leaf.box("pSD", dummies[0].left - 0.18, y - 0.3, x - ROW_GAP + 0.18, y + SOURCE_FINGER_WIDTH + 0.3)
        rows[key] = x + 1.0
    well_right = max(rows.values()) + 0.3
    drawing.leaf.box("NWell", -0.3, line_y - GATE_GAP - GATE_BAR - 0.3, well_right,
                     gate_y + SOURCE_FINGER_WIDTH + GATE_GAP + GATE_BAR + 0.3)
    return {"lower": lower, "middle": middle, "source": source, "upper": upper, "right": max(right, well_right),
            "top": upper.far}


# Lanes on Metal4 left of both blocks for the other nets that more than one channel holds: PL between supplies,
# the RF node G2 between the bypassed G1 and GO, a second VSS lane between the bias nets and the enables
LANES = ["VSS", "PL", "VDD", "R1", "R2", "RO", "GN2", "G1", "G2", "GO", "VSS", "GC1", "GC2", "GCO", "ENB", "ENP",
         "ENI"]
# Ports on Metal3 at the cell's left edge: the channel and net
PORTS = [("logic", "middle", "EN"), ("logic", "lower", "ENI"), ("logic", "lower", "VCAS"),
         ("logic", "lower", "VSS"), ("logic", "upper", "VDD"), ("mirror", "lower", "IREF"),
         ("mirror", "lower", "R1"), ("mirror", "lower", "R2"), ("mirror", "lower", "RO"),
         ("mirror", "lower", "G1"), ("mirror", "lower", "G2"), ("mirror", "lower", "GO")]
PORT_LENGTH = 1.0


def draw():
    drawing = Drawing("bias")
    print("layout: bias: logic and timer")
    logic_block = logic(drawing, 0.0)
    print("layout: bias: mirror, replicas and clamps")
    mirror_block = mirror(drawing, logic_block["top"] + 1.0)
    blocks = {"logic": logic_block, "mirror": mirror_block}
    channels = [value for block in blocks.values() for value in block.values() if isinstance(value, Channel)]

    print("layout: bias: links, lanes and ports")
    links = list(logic_block["links"].items())
    links += [(net, -1.0 - index * LANE_PITCH) for index, net in enumerate(LANES)]
    for net, x in links:
        chosen = [channel for channel in channels if net in channel.y and channel.span[net]]
        assert len(chosen) > 1, net
        ys = [channel.y[net] for channel in chosen]
        drawing.vertical("Metal4", x, min(ys), max(ys), net)
        for channel in chosen:
            drawing.stack("Metal3", "Metal4", x, channel.y[net], net, height=PAD)
            channel.reach(x, net)
    edge = -1.0 - len(LANES) * LANE_PITCH
    for block, channel_name, net in PORTS:
        channel = blocks[block][channel_name]
        channel.reach(edge + 0.3, net)
        y = channel.y[net]
        drawing.leaf.port(net, "Metal3", edge, y - TRACK / 2, edge + PORT_LENGTH, y + TRACK / 2)
    for channel in channels:
        channel.draw()
    drawing.check()

    # origin at the lower left corner
    leaf = drawing.leaf
    corner = leaf.top.bbox()
    leaf.top.transform(pya.Trans(-corner.left, -corner.bottom))
    size = leaf.top.dbbox()
    print(f"layout: bias: {size.width():.2f} um by {size.height():.2f} um")
    return leaf
