* Estimated wire loads

* Each leaf's nets get a kit parasitic capacitance to VSS until the leaf is drawn and extracted.
.subckt wires_input_stage A RFIN G1 VSS
XCa A VSS cparasitic c=10f
XCrfin RFIN VSS cparasitic c=15f
XCg1 G1 VSS cparasitic c=5f
.ends wires_input_stage

.subckt wires_gain_stage B G2 VCAS VSS
XCb B VSS cparasitic c=10f
XCg2 G2 VSS cparasitic c=5f
XCvcas VCAS VSS cparasitic c=5f
.ends wires_gain_stage

.subckt wires_buffer B OUT GO ENI VDD VSS
XCb B VSS cparasitic c=5f
XCout OUT VSS cparasitic c=10f
XCgo GO VSS cparasitic c=3f
XCeni ENI VSS cparasitic c=3f
.ends wires_buffer

.subckt wires_notch A T ENI VDD VSS
XCa A VSS cparasitic c=8f
XCt T VSS cparasitic c=8f
XCeni ENI VSS cparasitic c=3f
.ends wires_notch

.subckt wires_bias R1 R2 RO G1 G2 GO VSS
XCr1 R1 VSS cparasitic c=3f
XCr2 R2 VSS cparasitic c=3f
XCro RO VSS cparasitic c=3f
XCg1 G1 VSS cparasitic c=3f
XCg2 G2 VSS cparasitic c=3f
XCgo GO VSS cparasitic c=3f
.ends wires_bias
