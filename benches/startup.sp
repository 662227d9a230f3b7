* Start-up of the constant-gm loop after the enable edge and after a supply ramp
.include benches/environment.spice

* Xlna is held started, Xwake wakes at 5 ns, Xramp sees its supply rise over 10 us with EN tied to it.
Rsource src 0 50
Rload out 0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled
Rsource_wake src_wake 0 50
Rload_wake out_wake 0 50
Vsupply_wake sup_wake 0 {vdd}
Xwake src_wake out_wake sup_wake lna_waking
Rsource_ramp src_ramp 0 50
Rload_ramp out_ramp 0 50
Vsupply_ramp sup_ramp 0 pwl(0 0 10u {vdd})
Xramp src_ramp out_ramp sup_ramp lna_ramping

* Hold the reference loop's gate line started during the operating point; the transient releases it.
.ic v(xlna.xbench.xdut.xnotch.vn)=0.55

* The tail current is read as the voltage across the notch's sense resistor; only ratios are used here.

* wake at the edge with IREF switched
.control
alterparam wake = 1
alterparam switched = 1
reset
.endc
.include benches/tail_current.spice

.control
set wr_singlescale
set wr_vecnames
save xlna.xbench.xdut.xnotch.sense
save xwake.xbench.xdut.xnotch.sense
save xramp.xbench.xdut.xnotch.sense
* The edge's fast part sets its own steps; the ramp and both windows are near DC, where 10 ns steps suffice.
tran 1n 10.2u 0 10n
let tail_held = v(xlna.xbench.xdut.xnotch.sense)
let tail_edge = v(xwake.xbench.xdut.xnotch.sense)
let tail_ramp = v(xramp.xbench.xdut.xnotch.sense)
wrdata startup.txt tail_held tail_edge tail_ramp
.endc
.end
