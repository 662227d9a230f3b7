* Noise budget at the band edge after trim
.include benches/environment.spice
.include benches/trim_procedure.spice
.include benches/tail_current.spice

* source and load are noiseless, as in the noise bench
Vsource srcv 0 dc 0 ac 1
Rsource srcv src 50 noisy=0
Rload out 0 50 noisy=0
Vsupply sup 0 {vdd}
Xlna src out sup lna_enabled

* Each source's output noise, integrated over 20 MHz at 4.8 GHz, where the noise figure peaks.
.control
noise v(out) vsource lin 2 4.79g 4.81g 1
setplot noise2
print all > noise_totals.txt
.endc
.end
