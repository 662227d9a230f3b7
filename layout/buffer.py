"""Buffer: the source follower M4 over its current sink M5 and enable switch M6"""

from common import Leaf

FINGERS = 40
FOLLOWER_FINGER = 3.0  # M4 120u in 40 fingers of 3u
SINK_FINGER = 5.0      # M5 and M6 200u in 40 fingers of 5u
STRAP = 0.29           # Metal1 widened under each Via1 column
SWITCH_Y = 0.0         # M6
SINK_Y = 6.0           # M5, over the GO bar
FOLLOWER_Y = 12.5      # M4, over the OUT bus
# Via1 on the M5 sources and M4 drains only over this length, at the far end from OUT: full-length
# columns, with Metal2 over the whole follower, put 12 fF more on OUT.
FOOT_VIAS = 1.4
VDD_VIAS = 1.0
TIE = 1.0              # width of the ptap1 ring
TIE_GAP = 2.0          # from the devices' diffusion to the ring


def fingers(leaf, device):
    """Source and drain strips and gate fingers of a placed transistor, left to right."""
    strips = [b for b in leaf.shapes(device, "Metal1") if b[3] - b[1] > 1.0]
    gates = [b for b in leaf.shapes(device, "GatPoly") if b[3] - b[1] > 1.0]
    assert len(strips) == FINGERS + 1 and len(gates) == FINGERS, (len(strips), len(gates))
    return strips, gates


def centre(strip):
    return (strip[0] + strip[2]) / 2


def gate_bar(leaf, gates, y):
    """Poly bar across every finger end at y (its edge on the fingers), contacted to a Metal1 bar.

    Returns the Metal1 bar as (bottom, top). A bar below the fingers takes y at their lower end.
    """
    below = y < (gates[0][1] + gates[0][3]) / 2
    sign = -1 if below else 1
    poly = sorted((y - sign * 0.1, y + sign * 0.4))
    metal = sorted((y, y + sign * 0.3))
    cut = sorted((y + sign * 0.07, y + sign * 0.23))
    leaf.box("GatPoly", gates[0][0], poly[0], gates[-1][2], poly[1])
    x = gates[0][0] + 0.1
    while x + 0.16 <= gates[-1][2] - 0.1:
        leaf.box("Cont", x, cut[0], x + 0.16, cut[1])
        x += 0.36
    leaf.box("Metal1", gates[0][0], metal[0], gates[-1][2], metal[1])
    return metal


def column(leaf, strip, bottom, top):
    """Via1 column on one strip, its Metal1 widened to the strap."""
    x = centre(strip)
    leaf.via("Metal1", "Metal2", x - STRAP / 2, bottom, x + STRAP / 2, top)


def draw():
    leaf = Leaf("buffer")
    switch = leaf.device("nmos", 0, SWITCH_Y, w=f"{FINGERS * SINK_FINGER:g}u", l="0.13u", ng=str(FINGERS))
    sink = leaf.device("nmos", 0, SINK_Y, w=f"{FINGERS * SINK_FINGER:g}u", l="0.13u", ng=str(FINGERS))
    follower = leaf.device("nmos", 0, FOLLOWER_Y, w=f"{FINGERS * FOLLOWER_FINGER:g}u", l="0.13u",
                           ng=str(FINGERS))
    switch_strips, switch_gates = fingers(leaf, switch)
    sink_strips, sink_gates = fingers(leaf, sink)
    follower_strips, follower_gates = fingers(leaf, follower)
    # the three share one finger pitch, so their strips line up column by column
    assert [centre(s) for s in switch_strips] == [centre(s) for s in sink_strips] == \
        [centre(s) for s in follower_strips]
    left, right = switch_strips[0][0] - 0.07, switch_strips[-1][2] + 0.07
    switch_top = SWITCH_Y + SINK_FINGER
    sink_top = SINK_Y + SINK_FINGER
    follower_top = FOLLOWER_Y + FOLLOWER_FINGER
    ring_left, ring_right = left - TIE_GAP - TIE, right + TIE_GAP + TIE

    # gate bars: ENI under M6, GO between M6 and M5, B over M4
    enable = gate_bar(leaf, switch_gates, switch_gates[0][1])
    sink_gate = gate_bar(leaf, sink_gates, sink_gates[0][1])
    follower_gate = gate_bar(leaf, follower_gates, follower_gates[0][3])

    # strip roles: odd strips carry OUT in M4 and M5 and VSS in M6, even strips VDD in M4 and FOOT in M5 and M6
    odd = range(1, FINGERS, 2)
    even = range(0, FINGERS + 1, 2)
    switch_middle = SWITCH_Y + SINK_FINGER / 2

    # VSS: M6 sources in the lower half, a Metal2 and Metal3 strap across the cell
    for index in odd:
        column(leaf, switch_strips[index], SWITCH_Y + 0.1, switch_middle - 0.15)
    vss = (SWITCH_Y + 0.1, switch_middle - 0.15)
    leaf.via("Metal2", "Metal3", ring_left, vss[0], ring_right, vss[1])

    # FOOT: M6 drains in the upper half straight up to the M5 sources, Metal2 over the GO bar
    for index in even:
        column(leaf, switch_strips[index], switch_middle + 0.15, switch_top - 0.1)
        column(leaf, sink_strips[index], SINK_Y + 0.1, SINK_Y + FOOT_VIAS)
        x = centre(switch_strips[index])
        leaf.box("Metal2", x - STRAP / 2, switch_top - 0.1, x + STRAP / 2, SINK_Y + 0.1)
    leaf.box("Metal2", left, switch_middle + 0.15, right, switch_top - 0.1)

    # OUT: M4 sources and M5 drains joined by Metal1 straps across the gap, a short bus on Metal2 and Metal3
    out = (sink_top + 0.2, FOLLOWER_Y - 0.2)
    for index in odd:
        x = centre(sink_strips[index])
        leaf.box("Metal1", x - STRAP / 2, sink_top - 0.1, x + STRAP / 2, FOLLOWER_Y + 0.1)
        column(leaf, sink_strips[index], out[0], out[1])
    leaf.via("Metal2", "Metal3", left, out[0], right, out[1])
    leaf.port("OUT", "Metal3", left, out[0], right, out[1])

    # VDD: M4 drains at the top on Metal2 and Metal3, a Metal4 strap over the whole follower
    vdd = (FOLLOWER_Y + 0.1, follower_top - 0.1)
    for index in even:
        column(leaf, follower_strips[index], vdd[1] - VDD_VIAS, vdd[1])
    leaf.box("Metal2", left, vdd[1] - VDD_VIAS, right, vdd[1])
    leaf.via("Metal2", "Metal3", ring_left, vdd[1] - VDD_VIAS, ring_right, vdd[1])
    leaf.via("Metal3", "Metal4", ring_left, vdd[1] - VDD_VIAS, ring_right, vdd[1])
    leaf.port("VDD", "Metal4", ring_left, vdd[0], ring_right, vdd[1])

    # B: one row of Via1 on the gate bar, widened upwards on Metal2 and Metal3
    bar_left, bar_right = follower_gates[0][0], follower_gates[-1][2]
    leaf.via("Metal1", "Metal2", bar_left, follower_gate[0], bar_right, follower_gate[1])
    b = (follower_gate[0], follower_gate[0] + 1.0)
    leaf.via("Metal2", "Metal3", bar_left, b[0], bar_right, b[1])
    leaf.port("B", "Metal3", bar_left, b[0], bar_right, b[1])

    # ENI: the gate bar on Metal2, widened downwards
    bar_left, bar_right = switch_gates[0][0], switch_gates[-1][2]
    leaf.via("Metal1", "Metal2", bar_left, enable[0], bar_right, enable[1])
    leaf.port("ENI", "Metal2", bar_left, enable[1] - 0.7, bar_right, enable[1])

    # GO: the gate bar out to the left on Metal1, then over the ring on Metal2
    pad = (sink_gate[0] - 0.25, sink_gate[1] + 0.25)
    leaf.box("Metal1", left - 1.5, sink_gate[0], sink_gates[0][0], sink_gate[1])
    leaf.via("Metal1", "Metal2", left - 1.5, pad[0], left - 0.6, pad[1])
    leaf.port("GO", "Metal2", ring_left, pad[0], left - 0.6, pad[1])

    # ptap1 ring: rows over the full width, columns between them
    bottom = enable[1] - 0.7 - 0.6 - TIE
    top = b[1] + 0.6
    leaf.device("ptap1", ring_left, bottom, w=f"{ring_right - ring_left:g}u", l=f"{TIE:g}u")
    leaf.device("ptap1", ring_left, top, w=f"{ring_right - ring_left:g}u", l=f"{TIE:g}u")
    column_bottom, column_top = bottom + TIE + 0.3, top - 0.3
    for x0 in (ring_left, right + TIE_GAP):
        leaf.device("ptap1", x0, column_bottom, w=f"{TIE:g}u", l=f"{column_top - column_bottom:g}u")
        leaf.box("Metal1", x0 + 0.08, bottom + 0.5, x0 + TIE - 0.08, top + 0.5)
        # pSD joined across the gaps to the rows, which would otherwise be narrower than pSD.b
        leaf.box("pSD", x0 - 0.03, bottom + 0.5, x0 + TIE + 0.03, top + 0.5)
        # VSS strap down onto the ring
        leaf.via("Metal1", "Metal2", x0 + 0.08, vss[0], x0 + TIE - 0.08, vss[1])
    leaf.port("VSS", "Metal3", ring_left, vss[0], ring_right, vss[1])
    return leaf
