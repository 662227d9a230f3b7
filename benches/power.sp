* Active supply power after trim
.include benches/environment.spice
.include benches/trim_procedure.spice
.include benches/tail_current.spice

Vsource srcv 0 dc 0 ac 1
Rsource srcv src 50
Rload out 0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled

.control
save sup vsupply#branch
tran 0.1n 40n
meas tran supply_current avg i(vsupply) from=20n to=40n
meas tran supply_voltage avg v(sup) from=20n to=40n
let active_power_mw = -supply_current*supply_voltage*1e3
echo "active_power_mw = $&active_power_mw"
.endc
.end
