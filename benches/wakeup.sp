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
save out

* IREF switched on at the enable edge
alterparam wake = 1
alterparam switched = 1
reset
tran 10p 255n 0 10p
wrdata wakeup_switched.txt v(out)

* IREF already on
alterparam switched = 0
reset
tran 10p 255n 0 10p
wrdata wakeup_on.txt v(out)
.endc
.end
