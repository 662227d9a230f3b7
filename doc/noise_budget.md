# Noise budget

This budget lists where the LNA's output noise comes from at 4.8 GHz, the band edge next to the trimmed notch, where the noise figure peaks. The model's noise terms follow it.

## How it is made

The noise_budget bench runs the trim procedure, then ngspice's `.noise` from 4.79 to 4.81 GHz, and prints each source's share of the output noise power, summed by leaf and listed for the ten largest devices. Run it with `signoff sim signoff/baltrin.toml noise_budget --corner CORNER`. Shares can add to slightly more than 100%, since the parts of one device's noise are correlated.

## Band edge

The kept design has Lf at 17 nH, Ld1 at 3.6 nH, Rb at 3.5 um and the notch leaf's bank in seven unit cells, with every leaf extracted. The table gives each source's share of the output noise power in percent, from the noise_budget bench at each corner's trimmed code (`signoff sim signoff/baltrin.toml noise_budget --corner C --samples 0`). The leaf rows and the coil rows are from the kept design. The transistor rows add up the bench's entries for each device's fingers, with each extracted finger matched to its schematic device by the nets at its terminals; they were summed for attempt 6 (Rb 2.5 um and the first bank switches, see Band-edge candidates) and were not summed again.

| Source | Role | tt | ff_hot | ss_hot |
|---|---|---|---|---|
| notch leaf with Lf | pair, tail, bank, loop and trap coil | 45.9 | 48.6 | 38.7 |
| input_stage leaf with Ls, Ld1 and Rd1 | common-gate device and its coils | 36.4 | 35.3 | 40.5 |
| gain_stage leaf with Ld2 and Rb | cascode and its load | 17.0 | 15.2 | 21.3 |
| buffer, bias and the rest | | 4.0 | 4.0 | 4.7 |
| M1 | common-gate device | 30.6 | 27.0 | 34.0 |
| M6 | pair device with its drain at T | 12.3 | 14.7 | 10.8 |
| MTB, MT0 to MT2 and MND | notch tail units and their reference | 12.2 | 13.8 | 8.3 |
| M2 | cascode's input device | 11.9 | 11.8 | 14.2 |
| Lf series and parallel loss | trap coil | 12.4 | 11.6 | 11.8 |
| Ld1 series and parallel loss | input stage load | 6.8 | 6.5 | 7.3 |
| M5 | pair device with its drain at A | 3.2 | 3.9 | 2.6 |

What this means for you: the trap still brings the pair's, the tail's and Lf's noise into node A through its series reactance at 4.8 GHz. A longer Lf raises that reactance and, with R_q scaled so that k holds, lowers the pair's gm, so the notch leaf's share fell from about half to 39 to 49%. That share, referred to the input, does not depend on node A's impedance. The gain stage's share falls as node A's gain at 4.8 GHz rises, which is what tuning node A toward the upper band edge buys. The tail's noise at RF is set by its gm alone, because its gate-source capacitance bypasses any source degeneration at 4.8 GHz.

## Band-edge candidates

Six versions of the top level and the notch leaf were compared, each a full copy of the project with every leaf extracted. Before is the project as it stood when the noise figure row first missed. Attempts 4 to 7 lengthen the trap coil and then retune node A and node B, attempt 8 widens the bank switches for the notch leaf's own depth row, and the failure note gives the reasoning behind each (Design failures, Noise figure at the band edge). Attempts 4 to 6 were run as the kept design with only the coil and resistor values of the top level changed.

| Candidate | What changed | NF tt (dB) | NF ss_hot (dB) | NF ff_hot (dB) | Notch depth (dB) | Improvement (dB) | S21 lowest (dB) | S21 ripple (dB) | S11 worst (dB) | IIP3 (dBm) | K, ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Before | Lf 14 nH with the earlier bank, CF 3.6 um square, R_q 25 um, Ld1 4 nH, Ld2 7 nH, Rb 1.7 um | 4.88 | 5.54 | 5.76 | 22.66 | 21.09 | 14.1 | 10.1 | -11.6 | -22.3 | 3.68 |
| Attempt 4 | Lf 17 nH, bank units at 0.82 of their area, CF 2.9 um square, R_q 30.4 um, Ld1, Ld2 and Rb as before | 4.48 | 5.09 | 5.33 | 21.37 | 20.00 | 15.3 | 9.2 | -11.9 | -22.7 | 3.85 |
| Attempt 5 | attempt 4 with Ld1 3.7 nH, Ld2 8 nH and Rb 2.5 um | 4.41 | 4.99 | 5.25 | 22.45 | 21.22 | 15.7 | 9.4 | -12.4 | -23.9 | 1.11 |
| Attempt 6 | attempt 4 with Ld1 3.6 nH and Rb 2.5 um | 4.39 | 4.95 | 5.23 | 22.02 | 20.98 | 16.7 | 8.8 | -11.7 | -24.2 | 4.11 |
| Attempt 7 | attempt 6 with Rb 3 um | 4.38 | 4.94 | 5.22 | 22.55 | 21.45 | 17.1 | 9.1 | -11.8 | -24.9 | 3.75 |
| Attempt 8, kept | attempt 7 with the bank switches twice as wide, Rb 3.5 um and the stronger start-up | 4.67 | 5.06 | 5.36 | 23.18 | 22.45 | 17.2 | 9.4 | -11.8 | -25.4 | 3.53 |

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

Attempt 8 is kept, because it is the only candidate that also meets the notch leaf's own depth row, judged with the other leaves from their schematics (Design failures, Notch leaf depth after the band retune). Before misses the noise figure row at ss_hot and ff_hot. Attempt 4 holds the improvement just at its limit at ss_hot, and attempt 5 leaves Rollett K at ff_cold close to 1. Attempts 6 and 7 meet every row of the whole core, but the notch leaf's depth at ss_hot was 19.17 dB with attempt 7. Attempt 8's wider switches cost about 0.12 dB of noise figure at ff_hot, and its figures are from the CI run of the kept design (`make test`, the same benches at every corner); the other attempts' are from the commands above.

## Design targets of the kept design

Each figure below is from extracted leaves. No locked row draws samples for the function bench, so its samples were asked for with `--samples 10`; the trim and stability runs use the configuration's 10 samples. Every figure of this table is from the CI run of the kept design, except where a row says otherwise.

| Target | Result | Run |
|---|---|---|
| Noise figure at most 5.3 dB at every corner | missed at ff_hot by 0.06 dB (table above) | `noise --corner C --samples 0` |
| Notch depth at least 21 dB at ss_hot and over mismatch | met, lowest of 10 samples 22.62 dB | `trim --corner ss_hot` |
| Improvement at least 21 dB at ss_hot and over mismatch | met at ss_hot; over mismatch not run for attempt 8 (attempt 7: lowest of 10 samples 21.08 dB) | `function --corner ss_hot --samples 10` |
| S21 at least 12 dB at every corner | met at tt, ss_hot and ff_hot (table above) | `sparam --corner C --samples 0` |
| S21 ripple at most 6 dB at every corner | missed: 8.2 dB at tt, 9.5 dB at ss_cold, 9.4 dB at ss_hot, 6.5 dB at ff_cold and 6.7 dB at ff_hot | the same sparam runs |
| Rollett K at least 2 over mismatch | met, lowest of 10 samples 2.04 at ff_cold | `stability --corner ff_cold` |

The model still agrees with the transistors on gain at 4 GHz: 26.967 dB against 26.981 dB at tt (model bench in the CI run).

S21 now has a single peak near 3.9 GHz, about 25 to 27 dB, with both band edges 7 to 9 dB below it, so the ripple target needs wider stagger of nodes A and B or lower node Q. Wider stagger took K toward 1 (attempt 5), and more damping of node B costs the improvement (attempt 6), so neither was kept.
