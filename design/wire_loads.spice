* Estimated wire loads

* Every leaf is drawn, and its extraction carries its own wiring.
* The wires between the leaves, in the top level, stay kit parasitic capacitances to VSS until the top level is drawn.
.subckt routes RFIN A T B G2 OUT VSS
XCrfin RFIN VSS cparasitic c=10f
XCa A VSS cparasitic c=8f
XCt T VSS cparasitic c=4f
XCb B VSS cparasitic c=6f
XCg2 G2 VSS cparasitic c=3f
XCout OUT VSS cparasitic c=5f
.ends routes
