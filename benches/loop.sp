* Step response of the constant-gm loop at codes 0 and 7
.include benches/environment.spice
.include benches/kick_options.spice
.include benches/tail_current.spice

* 0.2 V step through 10 fF into the loop's gate line at 10 ns
Rsource src 0 50
Rload out 0 50
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled
Vstep step 0 pwl(0 0 10n 0 10.1n 0.2)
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
  tran 10p 215n 0 10p
  let tail = v(xlna.xbench.xdut.xnotch.sense)
  wrdata loop_c{$code}.txt tail
  destroy all
end
.endc
.end
