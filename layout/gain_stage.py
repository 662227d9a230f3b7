"""Gain stage: the cascode M3 stacked on the common-source M2"""

from common import Leaf

FINGERS = 40
FINGER_WIDTH = 3.5  # M2 and M3 140u in 40 fingers of 3.5u
PITCH = 0.51        # finger pitch of the nmos PCell at l=0.13u
STRAP = 0.29        # Metal1 widened under each Via1 column
CASCODE_Y = 4.2     # M3 origin above M2; leaves a Metal1 bar of 0.34u between the poly ends
BAR = 0.9           # gate bar height on metal
BUS = 2.5           # VSS and B bus height over the fingers
TIE = 1.0           # ptap1 width
TIE_GAP = 1.0       # tie active to device active


def fingers(leaf, device):
    """Source and drain strips and gate fingers of one placed device."""
    strips = [b for b in leaf.shapes(device, "Metal1") if b[3] - b[1] > 1.0]
    gates = [b for b in leaf.shapes(device, "GatPoly") if b[3] - b[1] > 1.0]
    assert len(strips) == FINGERS + 1 and len(gates) == FINGERS, (len(strips), len(gates))
    return strips, gates


def gate_bar(leaf, gates, edge, direction, top_metal):
    """Contacted poly bar across the gate ends at edge, strapped up to top_metal; returns the metal box."""
    left, right = gates[0][0], gates[-1][2]
    leaf.box("GatPoly", left, edge - 0.1 * direction, right, edge + 0.4 * direction)
    contact_low = edge + (0.07 if direction > 0 else -0.23)
    x = left + 0.1
    while x + 0.16 <= right - 0.1:
        leaf.box("Cont", x, contact_low, x + 0.16, contact_low + 0.16)
        x += 0.36
    low, high = sorted((edge, edge + BAR * direction))
    leaf.via("Metal1", top_metal, left, low, right, high)
    return left, low, right, high


def straps(leaf, strips, low, high):
    """Via1 columns on the given strips, from low to high."""
    for strip in strips:
        centre = (strip[0] + strip[2]) / 2
        leaf.via("Metal1", "Metal2", centre - STRAP / 2, low, centre + STRAP / 2, high)


def draw():
    leaf = Leaf("gain_stage")
    width = f"{FINGERS * FINGER_WIDTH:g}u"
    # M3 sits one finger pitch to the right, so that each drain strip of M2 lines up with a source strip of M3.
    m2 = leaf.device("nmos", 0, 0, w=width, l="0.13u", ng=str(FINGERS))
    m3 = leaf.device("nmos", PITCH, CASCODE_Y, w=width, l="0.13u", ng=str(FINGERS))
    m2_strips, m2_gates = fingers(leaf, m2)
    m3_strips, m3_gates = fingers(leaf, m3)
    assert abs(m3_strips[0][0] - m2_strips[1][0]) < 1e-6, "strips of M2 and M3 out of line"
    m2_top = m2_strips[0][3]
    m3_bottom = m3_strips[0][1]
    left = min(b[0] for b in leaf.shapes(m2, "Activ"))
    right = max(b[2] for b in leaf.shapes(m3, "Activ"))

    # gate bars: G2 below M2 on Metal1 to Metal3, VCAS above M3 on Metal1 and Metal2
    g2 = gate_bar(leaf, m2_gates, m2_gates[0][1], -1, "Metal3")
    vcas = gate_bar(leaf, m3_gates, m3_gates[0][3], +1, "Metal2")
    leaf.port("G2", "Metal3", *g2)
    leaf.port("VCAS", "Metal2", *vcas)

    # CASCODE: M2 drains run straight into M3 sources through a Metal1 bar between the devices
    bar_low, bar_high = m2_gates[0][3], m3_gates[0][1]
    for strip in m2_strips[1::2]:
        leaf.box("Metal1", strip[0], strip[3] - 0.1, strip[2], bar_high)
    for strip in m3_strips[0::2]:
        leaf.box("Metal1", strip[0], bar_low, strip[2], strip[1] + 0.1)
    leaf.box("Metal1", m2_strips[1][0], bar_low, m3_strips[-1][2], bar_high)

    # Keep the VSS and B buses to the inner part of the fingers, clear of the gate bars, to hold down the coupling into G2 and B.
    b_low, b_high = m3_bottom + 0.1, m3_bottom + 0.1 + BUS
    vss_low, vss_high = m2_top - 0.1 - BUS, m2_top - 0.1

    # B bus over M3 on Metal2 and Metal3
    straps(leaf, m3_strips[1::2], b_low, b_high)
    leaf.via("Metal2", "Metal3", left + PITCH, b_low, right, b_high)
    leaf.port("B", "Metal3", left + PITCH, b_low, right, b_high)

    # substrate ring of ptap1
    tie_left = left - TIE_GAP - TIE
    tie_right = right + TIE_GAP
    ring_bottom = g2[1] - 0.5 - TIE
    ring_top = vcas[3] + 0.5
    height = ring_top + TIE - ring_bottom
    span = tie_right - tie_left - 2 * TIE - 1.0
    leaf.device("ptap1", tie_left, ring_bottom, w=f"{TIE:g}u", l=f"{height:.2f}u")
    leaf.device("ptap1", tie_right, ring_bottom, w=f"{TIE:g}u", l=f"{height:.2f}u")
    leaf.device("ptap1", tie_left + TIE + 0.5, ring_bottom, w=f"{span:.2f}u", l=f"{TIE:g}u")
    leaf.device("ptap1", tie_left + TIE + 0.5, ring_top, w=f"{span:.2f}u", l=f"{TIE:g}u")
    outer_left, outer_right = tie_left + 0.08, tie_right + TIE - 0.08
    leaf.box("Metal1", outer_left, ring_bottom + 0.08, outer_right, ring_bottom + TIE - 0.08)
    leaf.box("Metal1", outer_left, ring_top + 0.08, outer_right, ring_top + TIE - 0.08)
    leaf.box("Metal1", outer_left, ring_bottom + 0.08, tie_left + TIE - 0.08, ring_top + TIE - 0.08)
    leaf.box("Metal1", tie_right + 0.08, ring_bottom + 0.08, outer_right, ring_top + TIE - 0.08)

    # VSS bus over M2 on Metal2 and Metal3, down to the ring at both sides
    straps(leaf, m2_strips[0::2], vss_low, vss_high)
    for x1 in (outer_left, tie_right + 0.08):
        leaf.via("Metal1", "Metal2", x1, vss_low, x1 + TIE - 0.16, vss_high)
    leaf.via("Metal2", "Metal3", outer_left, vss_low, outer_right, vss_high)
    leaf.port("VSS", "Metal3", outer_left, vss_low, outer_right, vss_high)
    return leaf
