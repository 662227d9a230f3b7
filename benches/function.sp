* Wanted tone and 5.5 GHz interferer through the LNA after trim
.include benches/environment.spice
.include benches/trim_procedure.spice
.include benches/tail_current.spice

* wanted -50 dBm at 4 GHz and interferer -30 dBm at 5.5 GHz, as source EMFs behind 50 ohm
Vwanted srcv mid dc 0 sin(0 2m 4g)
Vinterferer mid 0 dc 0 ac 1 sin(0 20m 5.5g)
Rsource srcv src 50
Rload out 0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled

.control
set wr_singlescale
set wr_vecnames
save out
tran 2p 30n 0 2p
wrdata function.txt v(out)
.endc
.end
