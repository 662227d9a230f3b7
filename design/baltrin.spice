* Baltrin top level

.subckt baltrin RFIN RFOUT IREF EN TRIM2 TRIM1 TRIM0 VDD VSS

* input match
Xls RFIN VSS coil l=8.5n f0=4g q=10
Xinput A RFIN G1 VSS input_stage

* input stage load on its own filtered return
* Supply ripple at node A closes a loop through the output current and drives K below 1 at the fast corners, so Ld1 returns through an RC of its own.
* Ld1 tunes node A toward the upper band edge, where the noise figure peaks.
Xld1 VDD1 A coil l=3.6n f0=4g q=10
XRd1 VDD VDD1 VSS rppd w=20u l=1.2u m=1 b=0
XCd1 VDD1 VSS cap_cmim w=58u l=58u m=1

* CG gate bypass and feed
XCg1 G1 VSS cap_cmim w=40u l=40u m=1
XRf1 R1 G1 VSS rppd w=0.5u l=10u m=1 b=0

* inter-stage coupling and gate feed
XCc A G2 cap_cmim w=26u l=26u m=1
XRf2 R2 G2 VSS rppd w=0.5u l=20u m=1 b=0

* cascode stage and its damped load
Xgain B G2 VCAS VSS gain_stage
Xld2 VDD B coil l=7n f0=4g q=10
* Rb, about 910 ohm, damps node B as lightly as Rollett K over mismatch allows, for notch depth and improvement.
XRb VDD B VSS rppd w=1u l=3.5u m=1 b=0
XCcas VCAS VSS cap_cmim w=20u l=20u m=1

* output follower, sink gate bypass and feed
Xbuffer B OUT GO ENI VDD VSS buffer
XCgo GO VSS cap_cmim w=20u l=20u m=1
XRfo RO GO VSS rppd w=0.5u l=10u m=1 b=0
XCout OUT RFOUT cap_cmim w=36u l=36u m=1

* notch trap
* A long Lf lowers the pair's gm, and its noise, for the same enhancement ratio.
Xlf A T coil l=17n f0=5.5g q=10
Xnotch A T TRIM2 TRIM1 TRIM0 ENI VDD VSS notch

* bias
Xbias IREF EN ENI VCAS R1 R2 RO G1 G2 GO VDD VSS bias

* supply decoupling
XCdec1 VDD VSS cap_cmim w=70u l=70u m=1
XCdec2 VDD VSS cap_cmim w=70u l=70u m=1

* estimated wires between the leaves
Xroutes RFIN A T B G2 OUT VSS routes

.ends baltrin
