# Noise budget

This budget lists where the LNA's output noise comes from at 4.8 GHz, the band edge next to the trimmed notch, where the noise figure peaks. The model's noise terms follow it.

## How it is made

The noise_budget bench runs the trim procedure, then ngspice's `.noise` from 4.79 to 4.81 GHz, and prints each source's share of the output noise power, summed by leaf and listed for the ten largest devices. Run it with `signoff sim signoff/baltrin.toml noise_budget --corner CORNER`. Shares can add to slightly more than 100%, since the parts of one device's noise are correlated.

## Band edge

Schematic leaves, tail units at L = 2 um with CFOOT, before any leaf was drawn. Shares of the output noise power in percent:

| Source | Role | tt | ff_hot | ss_hot |
|---|---|---|---|---|
| notch leaf | pair, tail, bank, loop | 52.8 | 52.4 | 43.8 |
| input_stage leaf with Ls, Ld1 | common-gate device and its coils | 30.8 | 34.0 | 36.9 |
| gain_stage leaf with Ld2, Rb | cascode and its load | 17.8 | 14.5 | 21.1 |
| buffer, bias and the rest | | 2.3 | 2.3 | 2.7 |
| M1 | common-gate device | 23.9 | 26.1 | 29.0 |
| M2 | cascode's input device | 13.5 | 11.0 | 15.2 |
| MTB | notch tail, 16 units | 12.2 | 12.5 | 9.0 |
| M6 | pair device with its drain at T | 11.7 | 12.1 | 10.1 |
| Lf series and parallel loss | trap coil | 14.3 | 12.2 | 13.0 |
| M5 | pair device with its drain at A | 4.6 | 4.6 | 3.5 |
| Ld1 loss | input stage load | 5.2 | 5.7 | 6.1 |

What this means for you: half of the band-edge noise enters node A through the trap, whose series reactance at 4.8 GHz is only about 130 ohm. The tail's noise at RF is set by its gm alone, because its gate-source capacitance bypasses any source degeneration at 4.8 GHz; a longer tail unit lowers it until the tail leaves saturation at ss_hot. The noise figure at 3.9 GHz, where the trap is far from resonance, is near 3.1 dB at every corner.
