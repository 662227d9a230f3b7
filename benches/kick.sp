* Ringing after a kick into the trap at codes 0 and 7
.include benches/environment.spice
.include benches/kick_options.spice
.include benches/tail_current.spice

* about 10 fC into node T at 2 ns
* The operating point is the steady state, so 1 ns before the kick is enough for its baseline.
Rsource src 0 50
Rload out 0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled
Ikick 0 xlna.xbench.xdut.t pulse(0 0.5m 2n 10p 10p 10p)

.control
set wr_singlescale
set wr_vecnames
foreach code 0 7
  alterparam trimcode = $code
  reset

  * Save after reset, since a reset drops an earlier save and the run would then keep every vector.
  save out
  tran $kick_step $kick_stop 0 $kick_step
  wrdata kick_c{$code}.txt v(out)
  destroy all
end
.endc
.end
