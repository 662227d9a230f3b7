# Linearity

The figures in this note are of the design before the band was retuned for the noise figure (Noise budget, Band-edge candidates, the Before row). The retune raised the gain at 4 GHz by about 2.3 dB, and the intercept fell with it, as the follower's fixed output intercept predicts.

Baltrin's third-order intercept at 4 GHz is -22.3 dBm at tt with every leaf extracted, against the specification's stretch row of at least -12 dBm. The two-tone compresses in the output follower M4 and in what the follower's drain current feeds back through the supply, not in the input stage or the notch pair. M4 carries 2.9 mA and delivers about 2 mA peak into the 50 ohm port at -40 dBm a tone, so its output intercept stays near +1.6 dBm, and the input intercept is that figure less the gain at 4 GHz. The gain at 4 GHz can only come down as far as the notch depth and the signal-to-interferer improvement allow, because each top-level element tried that lowers it lowers the band peak more than the response at 5.5 GHz. No top-level change met the trade rule below, so the design is unchanged and the row stays unmet.

## Where the two-tone compresses

The iip3 bench feeds two tones of -40 dBm at 3.95 and 4.05 GHz and reads the products at 3.85 and 4.15 GHz. A copy of the bench saved nodes A, T, B and G2 beside the output. The levels below are peak amplitudes in dBV from the same 10 to 30 ns window. The gain is against the source's available voltage, and the intercept is referred to the input and uses the larger product (`signoff sim` iip3 at tt, extracted, trim code 4).

| Node | 3.95 GHz | 4.05 GHz | 3.85 GHz | 4.15 GHz | Gain | Intercept to this node |
|---|---|---|---|---|---|---|
| A (xlna.xbench.xdut.a) | -36.0 | -36.5 | -87.3 | -91.9 | 13.8 dB | -14.4 dBm |
| T | -30.0 | -30.1 | -81.7 | -84.4 | 20.0 dB | -14.2 dBm |
| G2 | -38.9 | -39.4 | -90.2 | -94.5 | 10.8 dB | -14.5 dBm |
| B (xlna.xbench.xdut.b) | -18.1 | -18.7 | -64.1 | -64.3 | 31.6 dB | -17.1 dBm |
| out | -25.8 | -26.4 | -62.6 | -61.5 | 23.9 dB | -22.3 dBm |

The largest step is from B to the port, where the follower's loss of 7.7 dB still leaves the products 2 dB higher than at B. At 6 dB lower tone power, the intercepts move by less than 0.3 dB, so the products follow the third-order slope (direct ngspice run of the same deck, extracted). To see these levels yourself, save the four nodes in a copy of the iip3 deck and read each with the single-bin DFT that the bench's post uses.

The products at node A do not come from M1 or the notch pair. This was shown with direct ngspice runs of the same two tones on the schematic leaves at code 4, the code that the extracted design trims to at tt. The ideal parts in these runs serve the diagnosis only:

| Change to the schematic deck | Intercept to A | Intercept to out |
|---|---|---|
| none | -18.3 dBm | -24.4 dBm |
| pair tail gates tied to VSS, so the pair carries no current | -19.1 dBm | -25.0 dBm |
| Cc taken off G2 and loaded by a fixed MIM, so nothing follows node A | +9.1 dBm | |
| B held to VDD by 100 pF | -9.3 dBm | |
| M4's drain on an ideal supply of its own | -14.9 dBm | -26.4 dBm |
| VCAS held at 1.05 V by an ideal source | -18.6 dBm | -24.1 dBm |

M1 alone is linear to +9 dBm. The products at A come back from the later stages, and most of them ride on M4's drain current, which returns through VDD into Ld1's filtered supply and into Ld2. The cascode has headroom, since M3 sits at 0.62 V against a saturation voltage of 0.18 V, and a lower VCAS changes nothing. With M4's drain on a quiet supply, node A cleans up by 3.4 dB, but the gain rises by 1 to 1.6 dB and the output gets worse, so the follower itself sets the output intercept.

## Trade rule

A change is kept only if all of the following hold against the extracted design as it stands:
- The intercept at tt rises.
- The noise figure at ff_hot and ss_hot does not rise (5.756 and 5.544 dB).
- The notch depth at ss_hot stays at 22.66 dB or more.
- The signal-to-interferer improvement at ss_hot stays at 21.09 dB or more.
- S11 at ff_cold stays at -10.58 dB or lower.
- Rollett K at ff_cold stays at 3.68 or more.
- S21 stays above its 10 dB limit at every corner, since the gain above it is what is traded.

The reference figures come from `signoff sim` sparam, noise, trim, function and stability on the extracted leaves of the unchanged design at those corners. They match the results table of the project's overview (Baltrin, Results).

## Attempts

Every run below is `signoff sim signoff/baltrin.toml BENCH --corner C` with every leaf extracted, on a copy of the project with the one change in design/baltrin.spice.

| Figure | Unchanged | 1: Cout 36 to 24 um | 2: Rb 1.7 to 1.2 um | 3: Ccas 20 to 56 um, Cout 36 to 18 um |
|---|---|---|---|---|
| IIP3 at tt (iip3) | -22.29 dBm | -21.31 dBm | -20.74 dBm | -21.74 dBm |
| Noise figure at ss_hot (noise) | 5.544 dB | 5.544 dB | 5.595 dB | 5.503 dB |
| Noise figure at ff_hot (noise) | 5.756 dB | 5.756 dB | 5.790 dB | 5.714 dB |
| Notch depth at ss_hot (trim) | 22.66 dB | 22.14 dB | 21.68 dB | 21.94 dB |
| Signal-to-interferer improvement at ss_hot (function) | 21.09 dB | 20.63 dB | 20.14 dB | 21.10 dB |
| S21, lowest in band, at ss_hot (sparam) | 14.13 dB | 13.44 dB | 13.05 dB | 13.35 dB |
| S11, highest in band, at ff_cold (sparam) | -10.58 dB | -10.58 dB | | -10.64 dB |
| Rollett K at ff_cold (stability) | 3.68 | 4.57 | | 4.74 |
| Kept | | no | no | no |

Attempt 1 makes Cout 0.86 pF in place of 1.94 pF, so the output's own series reactance takes about 1.5 dB off the 4 GHz gain and off the current that M4 must deliver. It is the only change found that costs no noise, because nothing after Cout makes noise in the noise bench. The series capacitor is a high-pass, though, so it lowers the band peak near 3.75 GHz and the 4 GHz tone more than 5.5 GHz. The depth and the improvement each lost about 0.5 dB, and the change was taken back.

Attempt 2 damps node B harder with a 1.2 um rppd in place of 1.7 um, which lowers the swing at B and the products that follow it, and gives the best intercept of the three. Rb's own current noise at B rises against M2's, and the follower's noise is referred through less gain, so the noise figure rose by 0.03 to 0.05 dB. The lower Q at B also takes the band peak down more than the notch, and the depth and the improvement each lost about 1 dB. The change was taken back.

Attempt 3 stiffens the cascode gate's bypass from 0.6 pF to 4.7 pF, which lowers the noise figure by 0.04 dB at both hot corners and, in a direct ngspice run at ss_hot, raised the improvement by about 1.2 dB on its own. Cout then spends that on the gain at 4 GHz. The improvement and the noise figure held, but B now swings 1.5 dB higher while the output is 2 dB lower, so the intercept gained only 0.55 dB, and the depth at ss_hot fell by 0.7 dB. The change was taken back.

Direct ngspice runs of the same decks at fixed codes ranked further top-level changes before these three were run. A larger Cd1 or added supply decoupling recovers the depth that Cout costs, but Cd1 raises S11 at ff_cold, and the decoupling with Ccas and Cout together left the intercept at -22.5 dBm. A larger Cg1 lowers the noise figure but raises S11 at ff_cold. A coil resonating a smaller Cout near 4.7 GHz took little off the 4 GHz gain and still cost depth. Feeding M4's drain from its own RC cleans node A but raises the noise figure by 0.013 dB and S11 at ff_cold to -9.7 dB. None of these met the rule with the intercept higher.

## Follower current

The output intercept follows M4's bias current. Widening the sink M5 and its footer M6 in the buffer leaf from 40 to 60 fingers of 5 um raises the follower's current from 2.9 to about 4.2 mA. This change needs the buffer's layout redrawn and LVS again, so it is not in the design. It was measured on the schematic leaves with `signoff sim signoff/baltrin.toml BENCH --corner C --schematic` on a copy of the project.

| Figure | Buffer as drawn | M5 and M6 at 300 um |
|---|---|---|
| IIP3 at tt (iip3) | -23.93 dBm | -21.58 dBm |
| Active power at tt (power) | 11.42 mW | 13.03 mW |
| Noise figure at ss_hot (noise) | 5.563 dB | 5.557 dB |
| Noise figure at ff_hot (noise) | 4.921 dB | 4.917 dB |
| Notch depth at ss_hot (trim) | 20.10 dB | 19.76 dB |
| Signal-to-interferer improvement at ss_hot (function) | 19.94 dB | 19.62 dB |
| S21, lowest in band, at ss_hot (sparam) | 15.83 dB | 16.07 dB |
| S11, highest in band, at ss_hot (sparam) | -12.74 dB | -12.76 dB |
| Rollett K at ff_cold (stability) | 4.71 | 2.03 |
| Power-down current at ff_hot (powerdown) | | 0.93 uA |
| Wake-up at ss_cold (wakeup) | | 39 ns |

The widening gains 2.4 dB of intercept for 1.6 mW, with no gain traded. It costs about 0.3 dB of depth and improvement at ss_hot, and Rollett K at ff_cold falls from 4.7 to 2.0. The stability row's mismatch samples, 2.07 at ff_cold today, need a run on the redrawn leaf before the change is taken up. The schematic figures differ from the extracted ones because the notch bank was centred on the extracted leaf, and on the schematic the unchanged design already misses the improvement limit at ss_hot and meets the depth limit by only 0.1 dB. Compare the two columns with each other, not with the extracted table.

## Outcome

The design is unchanged, and the stretch row stays unmet at -22.3 dBm. The best figure of the three attempts was -20.7 dBm (attempt 2, not kept). Reaching -12 dBm at the present output intercept would need about 14 dB of gain at 4 GHz. The trap already pulls the 4.8 GHz band edge down to within 14.4 dB of the notch, so a band flattened to that level would leave less than the 20 dB of notch depth that the specification asks for. A larger follower current is the one change found that raises the intercept without trading gain, and it is left as a proposal for the buffer leaf.
