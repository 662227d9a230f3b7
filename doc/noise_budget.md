# Noise budget

This budget lists where the LNA's output noise comes from at 4.8 GHz, the band edge next to the trimmed notch, where the noise figure peaks. The model's noise terms follow it.

## How it is made

The noise_budget bench runs the trim procedure, then ngspice's `.noise` from 4.79 to 4.81 GHz, and prints each source's share of the output noise power, summed by leaf and listed for the ten largest devices. Run it with `signoff sim signoff/baltrin.toml noise_budget --corner CORNER`. Shares can add to slightly more than 100%, since the parts of one device's noise are correlated.

## Band edge

The kept design has Lf at 17 nH, Ld1 at 3.6 nH and Rb at 2.5 um, with every leaf extracted. The table gives each source's share of the output noise power in percent, from the noise_budget bench at each corner's trimmed code. The device rows add up the bench's entries for each device's fingers in the same run's totals.

| Source | Role | tt | ff_hot | ss_hot |
|---|---|---|---|---|
| notch leaf with Lf | pair, tail, bank, loop and trap coil | 42.3 | 48.1 | 35.6 |
| input_stage leaf with Ls, Ld1 and Rd1 | common-gate device and its coils | 40.8 | 36.2 | 44.4 |
| gain_stage leaf with Ld2 and Rb | cascode and its load | 16.6 | 15.7 | 20.7 |
| buffer, bias and the rest | | 3.8 | 3.7 | 4.5 |
| M1 | common-gate device | 30.7 | 27.1 | 34.1 |
| M6 | pair device with its drain at T | 12.3 | 14.7 | 10.9 |
| MTB, MT0 to MT2 and MND | notch tail units and their reference | 12.3 | 13.8 | 8.4 |
| M2 | cascode's input device | 12.1 | 11.9 | 14.4 |
| Lf series and parallel loss | trap coil | 10.9 | 11.3 | 10.4 |
| Ld1 series and parallel loss | input stage load | 7.6 | 6.6 | 8.1 |
| M5 | pair device with its drain at A | 3.3 | 3.9 | 2.6 |

What this means for you: the trap still brings the pair's, the tail's and Lf's noise into node A through its series reactance at 4.8 GHz. A longer Lf raises that reactance and, with R_q scaled so that k holds, lowers the pair's gm, so the notch leaf's share fell from about half to 36 to 48%. That share, referred to the input, does not depend on node A's impedance. The gain stage's share falls as node A's gain at 4.8 GHz rises, which is what tuning node A toward the upper band edge buys. The tail's noise at RF is set by its gm alone, because its gate-source capacitance bypasses any source degeneration at 4.8 GHz.
