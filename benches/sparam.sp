* S-parameters after trim
.include benches/environment.spice
.include benches/trim_procedure.spice
.include benches/tail_current.spice

* ports and supply
Vport1 src 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled

.control
set wr_singlescale
set wr_vecnames
sp lin 69 3.1g 4.8g
wrdata sparam.txt S_1_1 S_2_1

* Touchstone file, 0.1 to 10 GHz
sp lin 100 0.1g 10g
* wrs2p takes the reference resistance from a vector named Rbase and writes nothing without it.
let Rbase = 50
wrs2p baltrin.s2p
.endc
.end
