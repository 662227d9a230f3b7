* Bias block wake-up bench
.include design/wire_loads.spice

* supply feed and node A
Vsup sup 0 {vdd}
Rsup sup sup1 0.5
Lsup sup1 vddpin 0.5n
Va nodea 0 {vdd}

* enable through 1 kohm, edge at 5 ns
.param en_final=1 iref_before=0
Ven endrive 0 pwl(0 0 5n 0 5.1n {vdd*en_final})
Ren endrive en 1k

* reference of 20 uA parallel 1 Mohm from VDD, absent while its control is 0
Viref irefon 0 pwl(0 {iref_before} 5n {iref_before} 5.1n {en_final})
Biref vddpin iref i=v(irefon)*(20u+(v(vddpin)-v(iref))/1Meg)

Xdut iref en eni vcas r1 r2 ro g1 g2 go vddpin 0 bias

* enable and cascode loads
Ceni eni 0 50f
XCcas vcas 0 cap_cmim w=20u l=20u m=1

* CG gate feed, bypass and gate
XRf1 r1 g1 0 rppd w=0.5u l=10u m=1 b=0
XCg1 g1 0 cap_cmim w=40u l=40u m=1
Cgate1 g1 0 200f

* CS gate feed, coupling cap to node A and gate
XRf2 r2 g2 0 rppd w=0.5u l=20u m=1 b=0
XCc nodea g2 cap_cmim w=26u l=26u m=1
Cgate2 g2 0 150f

* sink gate feed, bypass and gate
XRfo ro go 0 rppd w=0.5u l=10u m=1 b=0
XCgo go 0 cap_cmim w=20u l=20u m=1
Cgateo go 0 100f

Xwires r1 r2 ro g1 g2 go 0 wires_bias

.options method=gear
.control
save v(g1) v(g2) v(go) v(vddpin) v(xdut.pre) i(vsup)
save @n.xdut.xmr1.nsg13_lv_nmos[ids] @n.xdut.xmr2.nsg13_lv_nmos[ids] @n.xdut.xmro.nsg13_lv_nmos[ids] @n.xdut.xmn1.nsg13_lv_nmos[ids]

* wake up with IREF switched at the EN edge
tran 0.1n 400n 0 0.2n
meas tran v_g1 avg v(g1) from=350n to=400n
meas tran v_g2 avg v(g2) from=350n to=400n
meas tran v_go avg v(go) from=350n to=400n
meas tran isup avg i(vsup) from=350n to=400n
meas tran ir1 avg @n.xdut.xmr1.nsg13_lv_nmos[ids] from=350n to=400n
meas tran ir2 avg @n.xdut.xmr2.nsg13_lv_nmos[ids] from=350n to=400n
meas tran iro avg @n.xdut.xmro.nsg13_lv_nmos[ids] from=350n to=400n
meas tran iline avg @n.xdut.xmn1.nsg13_lv_nmos[ids] from=350n to=400n
let i_r1_ua = ir1*1e6
let i_r2_ua = ir2*1e6
let i_ro_ua = iro*1e6
let i_line_ua = iline*1e6
let idd_ua = -isup*1e6
let vhalf = 0.5*vecmax(v(vddpin))
let window_ns = (vecmax(time*(v(xdut.pre) gt vhalf)) - 5n)*1e9
let settle_g1_ns = (vecmax(time*(abs(v(g1)-v_g1) gt 0.01*v_g1)) - 5n)*1e9
let settle_g2_ns = (vecmax(time*(abs(v(g2)-v_g2) gt 0.01*v_g2)) - 5n)*1e9
let settle_go_ns = (vecmax(time*(abs(v(go)-v_go) gt 0.01*v_go)) - 5n)*1e9
let over_g1 = 100*(vecmax(v(g1))-v_g1)/v_g1
let over_g2 = 100*(vecmax(v(g2))-v_g2)/v_g2
let over_go = 100*(vecmax(v(go))-v_go)/v_go
let overs = vector(3)
let overs[0] = over_g1
let overs[1] = over_g2
let overs[2] = over_go
let overshoot_pct = vecmax(overs)
print v_g1 v_g2 v_go settle_g1_ns settle_g2_ns settle_go_ns overshoot_pct window_ns idd_ua
print i_r1_ua i_r2_ua i_ro_ua i_line_ua

* wake up with IREF already on
alterparam iref_before=1
reset
tran 0.1n 400n 0 0.2n
meas tran v_g1_on avg v(g1) from=350n to=400n
meas tran v_g2_on avg v(g2) from=350n to=400n
meas tran v_go_on avg v(go) from=350n to=400n
let settle_g1_iref_on_ns = (vecmax(time*(abs(v(g1)-v_g1_on) gt 0.01*v_g1_on)) - 5n)*1e9
let settle_g2_iref_on_ns = (vecmax(time*(abs(v(g2)-v_g2_on) gt 0.01*v_g2_on)) - 5n)*1e9
let settle_go_iref_on_ns = (vecmax(time*(abs(v(go)-v_go_on) gt 0.01*v_go_on)) - 5n)*1e9
print settle_g1_iref_on_ns settle_g2_iref_on_ns settle_go_iref_on_ns

* power-down with IREF absent
alterparam iref_before=0
alterparam en_final=0
reset
tran 0.1n 40n 0 0.2n
meas tran isup_off avg i(vsup) from=20n to=40n
let idd_off_ua = -isup_off*1e6
print idd_off_ua
.endc
.end
