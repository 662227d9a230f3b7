* Supply current in power-down at codes 0 and 7
.include benches/environment.spice

Rsource src 0 50
Rload out 0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_disabled

.control
set worst = 0
foreach code 0 7
  alterparam trimcode = $code
  reset

  * Save after reset, since a reset drops an earlier save.
  save vsupply#branch
  tran 1n 200n
  meas tran supply_current avg i(vsupply) from=100n to=200n
  let microamps = -supply_current*1e6
  echo "supply_current_c{$code}_ua = $&microamps"
  if microamps gt $worst
    set worst = "$&microamps"
  end
end
echo "supply_current_ua = $worst"
.endc
.end
