* Rollett K from 0.1 to 20 GHz at every code
.include benches/environment.spice
.include benches/tail_current.spice

Vport1 src 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam trimcode = $code
  reset
  sp dec 40 0.1g 22g
  wrdata stability_c{$code}.txt S_1_1 S_1_2 S_2_1 S_2_2
  destroy all
end
.endc
.end
