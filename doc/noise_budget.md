# Noise budget

This budget lists where the LNA's output noise comes from at 4.8 GHz, the band edge next to the trimmed notch, where the noise figure peaks. The model's noise terms follow it.

## How it is made

The noise_budget bench runs the trim procedure, then ngspice's `.noise` from 4.79 to 4.81 GHz, and prints each source's share of the output noise power, summed by leaf and listed for the ten largest devices. Run it with `signoff sim signoff/baltrin.toml noise_budget --corner CORNER`. Shares can add to slightly more than 100%, since the parts of one device's noise are correlated.

## Band edge

The kept design has Lf at 17 nH, Ld1 at 3.6 nH and Rb at 3 um, with every leaf extracted. The table gives each source's share of the output noise power in percent, from the noise_budget bench at each corner's trimmed code (`signoff sim signoff/baltrin.toml noise_budget --corner C --samples 0`). The leaf rows are from the kept design. The device rows add up the bench's entries for each device's fingers, with each extracted finger matched to its schematic device by the nets at its terminals; they were summed for attempt 6 (Rb 2.5 um, see Band-edge candidates), whose leaf rows differ from the kept design's by at most 0.3 points.

| Source | Role | tt | ff_hot | ss_hot |
|---|---|---|---|---|
| notch leaf with Lf | pair, tail, bank, loop and trap coil | 42.1 | 47.9 | 35.5 |
| input_stage leaf with Ls, Ld1 and Rd1 | common-gate device and its coils | 40.7 | 36.1 | 44.3 |
| gain_stage leaf with Ld2 and Rb | cascode and its load | 16.1 | 15.3 | 20.1 |
| buffer, bias and the rest | | 4.2 | 4.1 | 4.8 |
| M1 | common-gate device | 30.6 | 27.0 | 34.0 |
| M6 | pair device with its drain at T | 12.3 | 14.7 | 10.8 |
| MTB, MT0 to MT2 and MND | notch tail units and their reference | 12.2 | 13.8 | 8.3 |
| M2 | cascode's input device | 11.9 | 11.8 | 14.2 |
| Lf series and parallel loss | trap coil | 10.9 | 11.3 | 10.4 |
| Ld1 series and parallel loss | input stage load | 7.6 | 6.6 | 8.0 |
| M5 | pair device with its drain at A | 3.2 | 3.9 | 2.6 |

What this means for you: the trap still brings the pair's, the tail's and Lf's noise into node A through its series reactance at 4.8 GHz. A longer Lf raises that reactance and, with R_q scaled so that k holds, lowers the pair's gm, so the notch leaf's share fell from about half to 36 to 48%. That share, referred to the input, does not depend on node A's impedance. The gain stage's share falls as node A's gain at 4.8 GHz rises, which is what tuning node A toward the upper band edge buys. The tail's noise at RF is set by its gm alone, because its gate-source capacitance bypasses any source degeneration at 4.8 GHz.

## Band-edge candidates

Five versions of the top level and the notch leaf were compared, each a full copy of the project with every leaf extracted. Before is the project as it stood when the noise figure row first missed. Attempts 4 to 7 lengthen the trap coil and then retune node A and node B, and the failure note gives the reasoning behind each (Design failures, Noise figure at the band edge). Attempts 4 to 6 were run as the kept design with only the coil and resistor values of the top level changed.

| Candidate | What changed | NF tt (dB) | NF ss_hot (dB) | NF ff_hot (dB) | Notch depth (dB) | Improvement (dB) | S21 lowest (dB) | S21 ripple (dB) | S11 worst (dB) | IIP3 (dBm) | K, ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Before | Lf 14 nH with the earlier bank, CF 3.6 um square, R_q 25 um, Ld1 4 nH, Ld2 7 nH, Rb 1.7 um | 4.88 | 5.54 | 5.76 | 22.66 | 21.09 | 14.1 | 10.1 | -11.6 | -22.3 | 3.68 |
| Attempt 4 | Lf 17 nH, bank units at 0.82 of their area, CF 2.9 um square, R_q 30.4 um, Ld1, Ld2 and Rb as before | 4.48 | 5.09 | 5.33 | 21.37 | 20.00 | 15.3 | 9.2 | -11.9 | -22.7 | 3.85 |
| Attempt 5 | attempt 4 with Ld1 3.7 nH, Ld2 8 nH and Rb 2.5 um | 4.41 | 4.99 | 5.25 | 22.45 | 21.22 | 15.7 | 9.4 | -12.4 | -23.9 | 1.11 |
| Attempt 6 | attempt 4 with Ld1 3.6 nH and Rb 2.5 um | 4.39 | 4.95 | 5.23 | 22.02 | 20.98 | 16.7 | 8.8 | -11.7 | -24.2 | 4.11 |
| Attempt 7, kept | attempt 6 with Rb 3 um | 4.38 | 4.94 | 5.22 | 22.55 | 21.45 | 17.1 | 9.1 | -11.8 | -24.9 | 3.75 |

The noise figure is the bench's highest in band, which lies at 4.8 GHz in every run. Notch depth and signal-to-interferer improvement are given at ss_hot, their lowest of the three corners for every candidate that was run at all three. S21 lowest, S21 ripple and S11 worst are the worst of tt, ss_hot and ff_hot. S21 ripple is the highest minus the lowest S21 over the 69 points from 3.1 to 4.8 GHz that the sparam bench writes into sparam.txt in its run folder, each read with the project's own band extreme measurement. IIP3 is at tt, and it misses the specification's stretch row on every candidate. Rollett K is at ff_cold. The rows come from these runs in each copy, one run for each corner C of tt, ss_hot and ff_hot:

```
signoff sim signoff/baltrin.toml noise --corner C --samples 0
signoff sim signoff/baltrin.toml sparam --corner C --samples 0
signoff sim signoff/baltrin.toml trim --corner C --samples 0
signoff sim signoff/baltrin.toml function --corner C --samples 0
signoff sim signoff/baltrin.toml iip3 --corner tt --samples 0
signoff sim signoff/baltrin.toml stability --corner ff_cold --samples 0
```

Every figure is from extracted leaves, with the coils lumped and the top-level wires estimated.

Attempt 7 is kept, because it meets every locked row that was run with the most margin on the tightest of them, the signal-to-interferer improvement. Before misses the noise figure row at ss_hot and ff_hot. Attempt 4 holds the improvement just at its limit at ss_hot, and attempt 5 leaves Rollett K at ff_cold close to 1. Attempt 6 has the highest K but leaves the improvement 0.98 dB above its limit at ss_hot and 0.63 dB over mismatch. Attempt 7 damps node B more lightly, which raises the notch depth and the improvement by about 0.5 dB and costs K: its lowest over mismatch at ff_cold falls from 2.07 to 1.74. For attempt 7, notch depth and improvement were run at ss_hot only; the other corners are in the datasheet's results.

## Design targets of the kept design

Each figure below is from extracted leaves. No locked row draws samples for the function bench, so its samples were asked for with `--samples 10`; the trim and stability runs use the configuration's 10 samples. The cold corners' noise figure and S21 are in the datasheet's results.

| Target | Result | Run |
|---|---|---|
| Noise figure at most 5.3 dB at every corner | met at tt, ss_hot and ff_hot (table above) | `noise --corner C --samples 0` |
| Notch depth at least 21 dB at ss_hot and over mismatch | met, lowest of 10 samples 22.32 dB | `trim --corner ss_hot` |
| Improvement at least 21 dB at ss_hot and over mismatch | met, lowest of 10 samples 21.08 dB | `function --corner ss_hot --samples 10` |
| S21 at least 12 dB at every corner | met at tt, ss_hot and ff_hot (table above) | `sparam --corner C --samples 0` |
| S21 ripple at most 6 dB at every corner | missed: 7.5 dB at tt, 9.1 dB at ss_hot and 6.4 dB at ff_hot | the same sparam runs |
| Rollett K at least 2 over mismatch | missed, lowest of 10 samples 1.74 at ff_cold | `stability --corner ff_cold` |

The model still agrees with the transistors on gain at 4 GHz: 26.594 dB against 26.613 dB at tt (`signoff sim signoff/baltrin.toml model --corner tt --samples 0`).

S21 now has a single peak near 3.9 GHz, about 25 to 27 dB, with both band edges 7 to 9 dB below it, so the ripple target needs wider stagger of nodes A and B or lower node Q. Wider stagger took K toward 1 (attempt 5), and more damping of node B costs the improvement (attempt 6), so neither was kept.
