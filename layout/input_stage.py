"""Input stage: the common-gate device M1"""

from common import Leaf, tie_ring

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

    # substrate ring, with VSS brought up to Metal2 on its right side
    ring = (left - 2.0, -1.5, right + 2.0, top + 1.6)
    tie_ring(leaf, *ring)
    leaf.via("Metal1", "Metal2", ring[2] - 0.92, 0.1, ring[2] - 0.08, height - 0.1)
    leaf.port("VSS", "Metal2", ring[2] - 0.92, 0.1, ring[2] - 0.08, height - 0.1)
    return leaf
