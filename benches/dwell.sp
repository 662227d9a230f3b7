* Trim dwell: the notch's settling after a code step
.include benches/environment.spice

* A 5.5 GHz tone of -30 dBm from a 50 ohm source, as in the trim procedure.
Vtone srcv 0 dc 0 sin(0 20m 5.5g)
Rsource srcv src 50
Rload out 0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_stepping

* The LNA enabled, its code stepping from 3 to 4 at 20 ns: bits 0 and 1 turn off and wait for their pull-ups, bit 2 turns on.
.subckt lna_stepping SRC OUT SUP
Ireference vddpin iref 20u
Rreference vddpin iref 1meg
Venable endrive 0 {vdd}
Vtrim2 t2drive 0 pwl(0 0 20n 0 20.1n {vdd})
Vtrim1 t1drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vtrim0 t0drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Xbench SRC OUT SUP vddpin iref endrive t2drive t1drive t0drive lna_bench
.ends lna_stepping

.include benches/tail_current.spice

.control
set wr_singlescale
set wr_vecnames
save out
tran 2p 80n 0 2p
wrdata dwell.txt v(out)
.endc
.end
