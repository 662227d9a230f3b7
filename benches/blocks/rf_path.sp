* RF path block bench
.include design/coil.spice
.include design/wire_loads.spice

.param enable=1
.param lsource=8.5n ldrain1=4n ldrain2=7n

* RF path between its 50 ohm ports, with bias, supply and a passive trap
.subckt rf_path_environment SRC RFOUT SUP
Cpad SRC 0 100f
Xls SRC 0 coil l={lsource} f0=4g q=10
Xinput A SRC G1 0 input_stage
Xld1 VDD1 A coil l={ldrain1} f0=4g q=10

* passive stand-in for the notch trap
Xlf A T coil l=14n f0=5.5g q=10
XCf T 0 cap_cmim w=3.8u l=3.8u m=1
Cpair T 0 30f

* interstage coupling, cascode stage and its load
XCc A G2 cap_cmim w=26u l=26u m=1
Xgain B G2 VCAS 0 gain_stage
Xld2 VDD B coil l={ldrain2} f0=4g q=10
XRb VDD B 0 rppd w=1u l=1.7u m=1 b=0

* follower and output coupling
Xbuffer B OUT GO ENI VDD 0 buffer
XCout OUT RFOUT cap_cmim w=36u l=36u m=1
Rmixer RFOUT 0 2k noisy=0
Cmixer RFOUT 0 200f

* bias replicas at 1/40 of each branch, fed through rppd
Ibias1 VDD R1 {enable*87.5u}
XMr1 R1 R1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XRf1 R1 G1 0 rppd w=0.5u l=10u m=1 b=0
XCg1 G1 0 cap_cmim w=40u l=40u m=1
Ibias2 VDD R2 {enable*75u}
XMr2 R2 R2 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
XRf2 R2 G2 0 rppd w=0.5u l=20u m=1 b=0
Ibiaso VDD RO {enable*75u}
XMro RO RO 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XRfo RO GO 0 rppd w=0.5u l=10u m=1 b=0
XCgo GO 0 cap_cmim w=20u l=20u m=1

* enables from the bias leaf, modelled as 1 kohm drives
Vcas CASDRIVE 0 {enable*vdd}
Rcas CASDRIVE VCAS 1k
XCcas VCAS 0 cap_cmim w=20u l=20u m=1
Veni ENDRIVE 0 {enable*vdd}
Reni ENDRIVE ENI 1k

* input stage load return, filtered
* Ld1 returns through its own RC, because supply ripple at node A closes a loop through the output current and drives K below 1 at ff corners.
XRd1 VDD VDD1 0 rppd w=20u l=1.2u m=1 b=0
XCd1 VDD1 0 cap_cmim w=58u l=58u m=1

* supply feed and decoupling
Rsupply SUP SUP1 0.5
Lsupply SUP1 VDD 0.5n
XCdec1 VDD 0 cap_cmim w=70u l=70u m=1
XCdec2 VDD 0 cap_cmim w=70u l=70u m=1

* estimated wire loads
Xwires_input A SRC G1 0 wires_input_stage
Xwires_gain B G2 VCAS 0 wires_gain_stage
Xwires_buffer B OUT GO ENI VDD 0 wires_buffer
Xwires_notch A T ENI VDD 0 wires_notch
.ends rf_path_environment

* S-parameter copy between port sources
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
Vsupply sup 0 {vdd}
Xsp in out sup rf_path_environment

* noise copy, source resistor held at 290 K, terminations noiseless
Vnoise nsrc 0 dc 0 ac 1
Rnoise nsrc nin 50 temp=16.85
Rload nout 0 50 noisy=0
Vsupplynoise nsup 0 {vdd}
Xnf nin nout nsup rf_path_environment

.control
set num_threads=1

* supply current at the operating point
op
let idd_ma = -i(vsupply)*1e3
print idd_ma
print v(xsp.a) v(xsp.b) v(xsp.out) v(xsp.g1) v(xsp.g2) v(xsp.go) v(xsp.xgain.cascode) v(xsp.xbuffer.foot)

* gain and match across the band
sp lin 35 3.1g 4.8g
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s21_min_db = vecmin(s21_db)
let s21_4g_db = s21_db[18]
let s11_max_db = vecmax(s11_db)
print s21_min_db s21_4g_db s11_max_db
print s21_db s11_db

* Rollett K of the block from 0.1 to 20 GHz
sp dec 40 0.1g 20g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let k_min = vecmin(rollett)
print k_min

* noise figure against a 290 K source
noise v(nout) vnoise lin 35 3.1g 4.8g
setplot previous
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf_db)
print nf_max_db
print nf_db

* power-down current with every enable and bias gate low
alterparam enable=0
reset
tran 0.1n 20n
meas tran idd_off avg i(vsupply) from=10n to=20n
let idd_off_ua = -idd_off*1e6
print idd_off_ua
.endc
.end
