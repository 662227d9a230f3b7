"""Input stage: the common-gate device M1"""

from common import Leaf

FINGERS = 40
FINGER_WIDTH = 4.0  # M1 160u in 40 fingers of 4u
STRAP = 0.29        # Metal1 widened under each Via1 column


def draw():
    leaf = Leaf("input_stage")
    m1 = leaf.device("nmos", 0, 0, w=f"{FINGERS * FINGER_WIDTH:g}u", l="0.13u", ng=str(FINGERS))
    strips = [b for b in leaf.shapes(m1, "Metal1") if b[3] - b[1] > 1.0]
    gates = [b for b in leaf.shapes(m1, "GatPoly") if b[3] - b[1] > 1.0]
    assert len(strips) == FINGERS + 1 and len(gates) == FINGERS, (len(strips), len(gates))
    left, right = strips[0][0], strips[-1][2]
    top = gates[0][3]

    # gate bar above the fingers
    leaf.box("GatPoly", gates[0][0], top - 0.1, gates[-1][2], top + 0.4)
    x = gates[0][0] + 0.1
    while x + 0.16 <= gates[-1][2] - 0.1:
        leaf.box("Cont", x, top + 0.07, x + 0.16, top + 0.23)
        x += 0.36
    leaf.box("Metal1", gates[0][0], top, gates[-1][2], top + 0.3)
    leaf.via("Metal1", "Metal2", gates[0][0], top, gates[-1][2], top + 0.3)
    leaf.port("G1", "Metal2", gates[0][0], top, gates[-1][2], top + 0.3)

    # source bus (RFIN) low, drain bus (A) high, both on Metal2 and Metal3
    height = FINGER_WIDTH
    for index, strip in enumerate(strips):
        centre = (strip[0] + strip[2]) / 2
        low, high = (0.1, height / 2 - 0.15) if index % 2 == 0 else (height / 2 + 0.15, height - 0.1)
        leaf.via("Metal1", "Metal2", centre - STRAP / 2, low, centre + STRAP / 2, high)
    leaf.via("Metal2", "Metal3", left, 0.1, right, height / 2 - 0.15)
    leaf.via("Metal2", "Metal3", left, height / 2 + 0.15, right, height - 0.1)
    leaf.port("RFIN", "Metal3", left, 0.1, right, height / 2 - 0.15)
    leaf.port("A", "Metal3", left, height / 2 + 0.15, right, height - 0.1)

    # substrate ties on both sides
    for x0 in (left - 2.0, right + 1.0):
        tie = leaf.device("ptap1", x0, 0, w="1u", l=f"{height:g}u")
    leaf.port("VSS", "Metal1", right + 1.08, 0.08, right + 1.92, height - 0.08)
    leaf.box("Metal1", left - 1.92, -1.0, right + 1.92, -0.6)
    leaf.box("Metal1", left - 1.92, -1.0, left - 1.08, 0.5)
    leaf.box("Metal1", right + 1.08, -1.0, right + 1.92, 0.5)
    return leaf
