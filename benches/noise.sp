* Noise figure after trim
.include benches/environment.spice
.include benches/trim_procedure.spice
.include benches/tail_current.spice

* source and load are noiseless
* ngspice takes a resistor's temp= as an offset from the circuit's temperature, so the source cannot be held at 290 K; the measurement adds 4 k 290 K Rs instead.
Vsource srcv 0 dc 0 ac 1
Rsource srcv src 50 noisy=0
Rload out 0 50 noisy=0
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled

.control
set wr_singlescale
set wr_vecnames
noise v(out) vsource lin 35 3.1g 4.8g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
