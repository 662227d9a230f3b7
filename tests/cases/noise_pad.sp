* Matched 3.01 dB resistive pad between 50 ohm ports
.temp TEMPERATURE
* the source resistor is noiseless, as in the noise bench
Vsource n1 0 dc 0 ac 1
Rsource n1 n2 50 noisy=0
R1 n2 mid 8.5786
R2 mid 0 141.42
R3 mid out 8.5786
Rload out 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(out) Vsource lin 5 3.1g 4.8g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
