* Step response of the constant-gm loop at codes 0 and 7
.include benches/environment.spice
.include benches/kick_options.spice
.include benches/tail_current.spice

* 0.2 V step through 10 fF into the loop's gate line at 2 ns
* The operating point is the steady state, so the step needs no settling before it.
Rsource src 0 50
Rload out 0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled
Vstep step 0 pwl(0 0 2n 0 2.1n 0.2)
Cstep step xlna.xbench.xdut.xnotch.vn 10f

.control
set wr_singlescale
set wr_vecnames
foreach code 0 7
  alterparam trimcode = $code
  reset

  * Save after reset, since a reset leaves an earlier save frozen at its last value.
  * The tail current is read across the notch's sense resistor; the ripple is a ratio, so its scale drops out.
  save xlna.xbench.xdut.xnotch.sense
  * The loop settles over tens of ns and its fastest swing after the step lasts about 0.5 ns, which 50 ps resolves.
  tran 50p 202n 0 50p
  let tail = v(xlna.xbench.xdut.xnotch.sense)
  wrdata loop_c{$code}.txt tail
  destroy all
end
.endc
.end
