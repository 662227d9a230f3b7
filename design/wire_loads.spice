* Estimated wire loads

* Each leaf's nets get a kit parasitic capacitance to VSS until the leaf is drawn and extracted.
* A drawn leaf's subcircuit is gone: its extraction carries its own wiring.
.subckt wires_notch A T ENI VDD VSS
XCa A VSS cparasitic c=8f
XCt T VSS cparasitic c=8f
XCeni ENI VSS cparasitic c=3f
.ends wires_notch

* Wires between the leaves, in the top level, estimated until the top level is drawn
.subckt routes RFIN A T B G2 OUT VSS
XCrfin RFIN VSS cparasitic c=10f
XCa A VSS cparasitic c=8f
XCt T VSS cparasitic c=4f
XCb B VSS cparasitic c=6f
XCg2 G2 VSS cparasitic c=3f
XCout OUT VSS cparasitic c=5f
.ends routes
