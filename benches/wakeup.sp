* Wake-up from the enable edge after trim
.include benches/environment.spice
.include benches/trim_procedure.spice
.include benches/tail_current.spice

* 4 GHz tone of -40 dBm as a source EMF behind 50 ohm
Vtone srcv 0 dc 0 ac 1 sin(0 6.3246m 4g)
Rsource srcv src 50
Rload out 0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_waking

.control
set wr_singlescale
set wr_vecnames

* A wake-up of up to 200 ns after the edge at 5 ns, then 20 ns for the final gain: 225 ns.
* Steps are held at 10 ps. The solver's own, near 13 ps on the 4 GHz tone, vary with the state and move the
* envelope by up to 0.02 dB, which moves the figure at ss_cold, where the gain sits at the 1 dB bound.

* IREF switched on at the enable edge
alterparam wake = 1
alterparam switched = 1
reset

* Save after reset, since a reset drops an earlier save and the run would then keep every vector.
save out
tran 10p 225n 0 10p
wrdata wakeup_switched.txt v(out)

* IREF already on
alterparam switched = 0
reset
save out
tran 10p 225n 0 10p
wrdata wakeup_on.txt v(out)
.endc
.end
