# Design failures

Each entry gives what failed while the first circuit was built, its cause and its fix.

## Node B close to oscillation

With node B carrying only Ld2's loss, the cascode stage had a gain peak that pushed Rollett K toward 1. A 1.7 um rppd (about 500 ohm) from VDD to node B now sets its Q.

## K below 1 through the supply

Supply ripple through Ld1 coupled the input stage to the output, and K fell below 1. Ld1 now returns to its own RC-filtered supply (rppd and cap_cmim), and the follower was narrowed to 120 um.

## Input noise read as a current

ngspice's inoise_spectrum of a voltage source is in V/sqrt(Hz), not A/sqrt(Hz). The noise figure is now computed from it as a voltage against 4kT0Rs.

## Source resistor temperature

A resistor's temp instance parameter in ngspice is an offset from the circuit temperature, so temp=16.85 on the source read about 0.4 dB high. The source is now noiseless and the measurement adds the 290 K source noise.

## Notch 350 MHz low

The first bank put the notch 350 MHz below 5.5 GHz, because the wire load on node T and the pull-up resistors' parasitics were left out of the sizing. The bank capacitors were reduced, and the pull-ups are 100 kohm, since lower values load the trap with loss.

## Enhancement ratio too low

The first pair gave k of about 0.3. The pair grew to three units and R_q was lowered. The loop's gm times R_q then moved with VDD, so the PMOS mirrors went to L = 2 um and the NMOS units to L = 0.6 um.

## Parameter name clash

A deck parameter named ln clashed with ngspice's natural logarithm, so the bench read a wrong value. Parameters use whole words now.

## Mirror spread

Short-channel mirrors in the bias block copied with channel-length modulation errors beyond 10%. Mirror lengths are 1 um.

## Precharge kick

The precharge switches kicked the bypass nodes at the end of the fast-charge window. Their gates now switch instead of their drains, and the clamp drain switch is 16 um.

## Precharge clamps above the replicas' level

During the precharge window the 4 GHz gain sat about 1 dB above its final value (1.2 dB at ss_cold), and wake-up was 64 ns at ss_cold (`signoff sim signoff/baltrin.toml wakeup --corner ss_cold --samples 0`, extracted). Two causes were found in runs of the wakeup bench's deck with every node saved (ngspice, extracted leaves, tone off).

- The clamp switches of G1 and G2 sat in the clamps' drains with their gates at VDD. At ss_cold MS1 dropped 0.26 V, so MC1 ran at a lower drain voltage than its replica MR1 and held G1 10 mV above R1; G2 sat 5 to 10 mV high and GO 5 mV low, since MFCO was twice as wide as the replica's footer MFO. Near the operating point the gain moves about 0.1 dB per mV on G1 and G2 together.
- The rest of the excess is the notch leaf's loop starting up. At ss_cold its tail gate line stays low until about 60 ns after the edge, and the gain falls by about 0.8 dB between 65 and 80 ns after the edge as the pair's tail turns on. The window itself ends about 38 ns after the edge at ss_cold and 32 ns at tt (extracted bias leaf); the step near 68 ns is the loop, not the window.

Attempts on the clamps, each run on the schematic bias leaf with the other leaves extracted (ngspice on the wakeup bench's deck, tone off unless a gain is given):

- Attempt 1: the switches moved under the clamps' sources, with footers of the same density under the replicas MR1 and MR2. The window level then equalled the final level, but the footers' 8 mV drop raised R1 and R2 with it, and the final gain by 1.0 dB at ss_cold and 0.9 dB at tt. Taken back.
- Attempt 2: footers four times wider (32 um under the replicas, 64 um and 32 um under the clamps), for a 2 mV drop. At the window's end each clamp went on conducting into its footer's drain until that node rose by about 0.3 V, and took the charge from its bypass node: G1 fell 12 to 15 mV, G2 5 to 9 mV and GO 9 to 10 mV at every corner. Taken back.
- Attempt 3: no switch in the clamp's path; its gate joins the node through an NMOS switch while the window is open and is pulled to VSS after it. At ss_cold the NMOS passes no more than about 0.63 V, so the clamps never reached their level and G1 and G2 rose to 0.80 and 0.90 V. The switch is now a transmission gate (MS and MSP).
- Attempt 4: the transmission gate with RC2 at 10 kohm. At ss_cold MC2's gate lagged behind G2 through RC2, CC2 and the gate, so G2 overshot by 44 mV and the gain by 1.7 dB, and wake-up was 27 ns. RC2 is now 5 kohm and MSP2 8 um: G2 overshoots by under 1 mV.
- Attempt 5: with PREB from a 2 um/1 um inverter the clamps turned off later than the sources at the slow corners, and GO fell 10 mV and G1 5 mV at the window's end at ss_cold. MPI8 and MNI8 are now 6 um and 2 um: every node stays within 5 mV of its final level across the window's end at every corner, and within 2 mV 10 ns later.

With the drawn leaf, wake-up was then 19 ns at tt and 23 ns at ss_cold, but the largest later change of the gain between 2 ns windows was 0.36 dB at tt, set by the notch loop's start-up 35 ns after the edge (`signoff sim signoff/baltrin.toml wakeup --corner C --samples 0`, extracted).

- Attempt 6: the source gates' switch MTG passed the line's high level slowly at the enable edge, and MPUG at 8 um turned the sources off before the clamps, which then pulled the nodes 1 to 4 mV low. A PMOS half (MTGP, 4 um) now joins MTG, and MPUG is 3 um.
- Attempt 7: the notch loop's start-up strengthened (see Start-up left on at ff_cold). With the bias leaf's changes alone the gain change at ff_cold was 0.31 dB; with both it is 0.14 dB.

The window's end is in Window end on one threshold. The figures of the kept design at every corner are in the README's results table, from the CI run.

## Window end on one threshold

The one-shot's first inverter, MPI5 4 um over MNI5 0.3 um, switched close to VDD, so the window's end followed the PMOS threshold and the supply: about 35 ns at tt and 68 ns at ss_cold. MPI5 and MNI5 are now 2 um over 1 um, which trips at 0.51 to 0.52 of the supply at every corner, and RD is 125 um of rppd, so that RD CD ln 2 gives 25.6 ns at ff_cold to 39.6 ns at ss_cold, set by the kit's resistor and MIM corners (ngspice on the wakeup bench's deck, drawn bias leaf).

## Start-up left on at ff_cold

With MSU2 at 1 um on VN and MSU1 a weak pull-up, the start-up node X stayed high enough at ff_cold for MSU4 to go on injecting into VN after start-up, which raised the loop current by about 15%: the tail at code 6 read 94.5 uA, and 81.9 uA with MSU4 removed from the same extracted netlist (ngspice operating point on the trim bench's deck at ff_cold). The tail's design value at ff_cold had been taken from that perturbed state. MSU2 is now 4 um by 0.5 um with its gate on the tail gate line, MSU1 0.5 um by 0.7 um and MSU4 4 um: X sits 93 mV under VN at ff_cold and MSU4 carries 0.1 pA. The design value at ff_cold is now 59.6 uA at code 0, from the trim bench.

## Via2 spacing at the start-up columns

After the start-up devices were resized and MSU2's gate moved to the tail gate line VTG, two drops of one net met on the same logic-channel track 0.1 um apart, and their two Via2 cuts broke the 0.22 um spacing rule (`signoff run signoff/notch.toml`, DRC). The notch leaf's channels now join a later drop to an earlier via of the same net on Metal2, as the bias leaf's already did; both use one shared drawing step.

## Notch leaf depth after the band retune

After the band retune (attempt 7 of Noise figure at the band edge), the notch leaf's own configuration, with the other leaves from their schematics, read 19.17 dB of notch depth at ss_hot and about 19.8 dB at ss_cold against 20 dB, while the whole extracted core read 22.5 dB (`signoff run signoff/notch.toml`). With the schematic gain stage S21 peaks about 1.7 dB higher and the floor at the notch about 0.6 dB higher. The notch block bench gave k of 0.41 at ss_hot and 0.89 at ff_cold at code 4: the loop's gm R_q moved from 0.94 to 1.28 over the corners, with DIBL and the inversion level of MN1 and MN2 at L = 0.6 um, and R_q moves by about 10% with the kit's rppd corner. Every attempt below was run on the extracted leaves.

- Attempt 1: MN1 and MN2A to MN2D at L = 2 um with R_q at 38 um. gm R_q then stayed within 0.85 to 0.98, and the leaf's depth at ss_hot rose to 20.3 dB, but k at ff_hot rose from 0.68 to 0.85 and the noise figure there to 5.55 dB (`signoff sim` noise at ff_hot). Taken back.
- Attempt 2: the bank switches twice as wide and R_q at 28 um. Depth 20.79 dB at ss_hot, but the noise figure at ff_hot was 5.46 dB and k at ff_cold reached 0.97 at codes 6 and 7 (notch block bench). Taken back.
- Attempt 3: the bank switches twice as wide alone (MS2 24 um, MS1 12 um, MS0 8 um). Depth 20.12 dB at ss_hot, noise figure 5.34 dB at ff_hot, Rollett K at its lowest of 10 samples 2.26 at ff_cold.
- Attempt 4, kept: attempt 3 with Rb at 3.5 um. Depth 20.46 dB at ss_hot and 20.89 dB at ss_cold, noise figure 5.34 dB at ff_hot, K at its lowest of 10 samples 2.03 at ff_cold (`signoff run signoff/notch.toml`, `signoff sim` noise and stability with `--samples 10`).

The notch's depth at the slow corners and the noise figure at ff_hot trade through the spread of k. A loop at L = 2 um holds gm R_q, but the rppd corner alone still moves k by about a fifth; narrowing that spread is the next step for both rows.

## CI over its time aim

The bench cuts of the review's finding D5 brought kick to about 0.8 CPU minutes a corner, loop to 0.7 and wakeup to 5.6 in runs alone, but in the CI run of commit 87cf1f3 the whole run took 43 min 25 s on 8 cores: wakeup took 13 to 14 CPU minutes a corner there, and trim's two mismatch rows 25 CPU minutes each, since the runs of every configuration share the cores.

- Fix 1: the trim bench swept each code three times, once for the 5.5 GHz level, once for the band and once for the notch, and each sweep solved its own operating point. It now sweeps each code once from 3.1 to 6.5 GHz and takes all three from that sweep, with the same figures at tt (`signoff sim` trim, 57 s to 30 s).
- Fix 2: every operating point ran direct Newton to its 1000-iteration limit, failed, and only then converged by gmin stepping in about 80 iterations (1.7 s of 1.9 s at tt, code 4). Every configuration now sets noopiter, so operating points start at gmin stepping. The solutions agree to 1e-6 of the supply current at the five corners, enabled and disabled, and the trim sweeps to 3e-6 dB; trim at tt fell from 29 s to 15 s, model from 108 s to 33 s and stability from 26 s to 12 s (`signoff sim`, extracted).

The CI run of commit aac5e1d then took 13 min 9 s on 8 cores, with every figure as before except kick residuals near -140 dB, which moved by up to 1.1 dB.

## Frozen device vector after reset

A save of a device vector such as the footer's ids, given before alterparam and reset, kept returning the last value of the previous run for the whole transient. The loop bench now saves the vector after each reset.

## Every vector kept after reset

The kick and wakeup benches gave `save out` before alterparam and reset, and the reset dropped it, so each transient kept all 1659 vectors of the LNA (520 MB for the wakeup bench at tt, against 117 MB with the save in force). Both benches now save after each reset.

## Wake-up figure moved by the solver's step

With the wakeup bench's step limit raised from 10 ps to 20 ps, the solver took its own steps near 13 ps, and the figure at ss_cold moved from 64 ns to 69 ns (tt stayed at 19 ns). At ss_cold the 4 GHz gain sits within 0.01 dB of the 1 dB bound from about 40 ns until the precharge window ends, and the varying step moved the envelope there by 0.015 dB against its final value. The bench now holds 10 ps steps and ends at 225 ns, which gives the same figures as the 255 ns run (`signoff sim` wakeup at tt and ss_cold, extracted).

## Noise figure at the band edge

The noise figure peaked at 4.8 GHz, 5.83 dB at ff_hot on the schematic. The noise budget (Noise budget, band edge) shows the notch leaf giving about half the output noise there: the pair, the tail and Lf's loss all inject into node A through the trap, whose reactance at 4.8 GHz is only about 130 ohm.

- Attempt 1: tail units at L = 4 um, and a 0.6 pF MIM at the tail sources (CFOOT) so that the footer's channel noise no longer reaches the pair. The noise figure at ff_hot fell to 5.34 dB, but at ss_hot the tail sat 30 mV from leaving saturation, the notch depth fell to 19.4 dB and the function row to 19.2 dB. The tail units are now at L = 2 um with CFOOT kept: 5.32 dB at ff_hot, 5.41 dB at ss_hot, 5.12 dB at tt, notch depth 21.2 dB at ss_hot (schematic, `signoff sim` noise and trim at each corner).
- Attempt 2: 18 tail units at code 0 in place of 16, for more enhancement. The depth at ss_hot rose by only 0.2 dB and the noise figure there rose to 5.53 dB, so the change was taken back.
- Attempt 3: a rppd degeneration resistor under each tail unit (2 kohm for the 16-unit group, scaled for the rest), with L = 1 um for headroom. The tail's share of the output noise did not move: at 4.8 GHz the tail's gate-source capacitance bypasses the resistor. Taken back.

The 5.5 dB limit was then met on the schematic at every corner, but the 5.2 dB design target only at tt. With every leaf extracted the figure is 5.76 dB at ff_hot and 5.54 dB at ss_hot (4.88 dB at tt), so the row stands on the pending list.

Two findings for the next attempt. The band-edge figure moves about 0.5 dB per trim code at ff_hot, because it depends on how far below 5.5 GHz the trimmed notch lands; the bank's step is now near 90 MHz, which the corner spread needs. A longer trap coil lowers the pair's gm and its noise for the same enhancement: with Lf at 17 nH, the bank and R_q scaled with it and the notch near 5.5 GHz, the schematic gave 4.55 dB at tt against 5.0 dB, at a cost of about 1.5 dB of notch depth and with the function row at 20.7 dB at ss_hot (`signoff sim` noise, trim and function on a copy of the project).

The next three attempts were made with every leaf extracted. Their figures, with the other rows that each one moves, are in the trade table of the noise budget (Noise budget, Band-edge candidates).

- Attempt 4: Lf from 14 to 17 nH, with the notch leaf's bank units at 0.82 of their area, CF from 19.4 to 12.8 fF and R_q from 25 to 30.4 um, so that k and the codes hold (2 at ss, 4 at tt, 6 at ff). The noise figure fell to 5.33 dB at ff_hot, 5.09 dB at ss_hot and 4.48 dB at tt, but the signal-to-interferer improvement fell to 20.00 dB at ss_hot and 20.69 dB at tt, too close to its 20 dB limit (`signoff sim` noise, trim and function at each corner).
- Attempt 5: attempt 4 with node A tuned up and node B down, Ld1 at 3.7 nH, Ld2 at 8 nH and Rb at 2.5 um. The noise figure fell to 5.25 dB at ff_hot and the improvement rose to 21.22 dB at ss_hot, but Rollett K at ff_cold fell from 3.85 to 1.11, its minimum at 2.1 GHz, below the band (`signoff sim` stability at ff_cold). The same run on copies with the values changed one group at a time shows Ld2 and Rb each lowering K there: Ld2 at 8 nH with Ld1 at 3.7 nH and Rb at 1.7 um gave 1.98, and Rb at 2.5 um with Ld1 at 4 nH and Ld2 at 7 nH gave 2.96. A lower Ld1 raises it again, since Ld2 at 8 nH with Ld1 at 4 nH and Rb at 1.7 um gave 1.38. Taken back.
- Attempt 6: attempt 4 with Ld1 at 3.6 nH and Rb at 2.5 um (about 650 ohm), Ld2 kept at 7 nH. Node A then peaks near the upper band edge, and the lighter damping of node B restores most of the improvement that the longer Lf cost. The noise figure is at most 5.23 dB (ff_hot), and K at ff_cold rose to 4.11, but the improvement at ss_hot stayed 0.02 dB under its 21 dB design target, and its lowest of 10 mismatch samples was 20.63 dB (`signoff sim` function at ss_hot with `--samples 10`).
- Attempt 7: attempt 6 with Rb at 3 um (about 780 ohm). The improvement at ss_hot rose to 21.45 dB, 21.08 dB at its lowest of 10 samples, and the notch depth to 22.55 dB; K at ff_cold fell to 3.75, and to 1.74 at its lowest of 10 samples, under its design target of 2.

Attempt 7 left the notch leaf's own depth row unmet at the slow corners; the kept design adds the wider bank switches and Rb at 3.5 um of Notch leaf depth after the band retune. Since attempt 6 the noise figure row is met at every corner with every leaf extracted. The tail current at code 0 fell by about 20% with the longer R_q, so the tail's design values were taken again from the noise bench at each corner's trimmed code.

## Gain step at the end of the precharge window

The 4 GHz gain rose by 0.7 dB about 35 ns after the enable edge at tt. The precharge clamp of G2 (MC2 through MS2) is a diode on the gain stage's input while the window is open, and it loaded the signal at G2. MC2's gate now takes G2 through a 10 kohm and 54 fF low-pass (RC2, CC2), so the clamp still holds the DC level but no longer loads the 4 GHz signal. The largest change between consecutive 2 ns windows after wake-up fell from 0.7 dB to 0.13 dB (tt, `signoff sim` wakeup, figure gain_step_db).

## Notch depth lost in the drawn notch

The first drawn notch gave 18 to 19 dB of depth at tt and ss, about 4 dB under the schematic. Each 192 um rppd pull-up, drawn in segments, loaded its switch drain as a distributed RC (about 1.8 dB), and wiring on the common source S and the code-switch nodes cost about 0.1 to 0.2 dB per fF (about 2.5 dB). The pull-ups are now 36.8 um of rhigh beside their switches, S is 6 fF and the code-switch nodes under 3 fF. The extracted depth is 22.7 dB at ss_hot, 22.4 dB over mismatch (`signoff sim` trim).

## Trim range after extraction

The extracted input stage, gain stage and notch lowered the notch by one to two codes, so the slow corners trimmed to code 0 and the fast ones to code 7. With the finer bank first tried (a step near 70 MHz), the range no longer spanned the corners. The bank units were then set to 0.8 of their first area (a step near 90 MHz) and CF to 19.4 fF on the extracted leaf, for codes 2 at ss, 4 at tt and 6 at ff. The bank was later rebuilt from unit cells (Trim bank not binary).

## Tail current through the sense resistor

The sense resistor and the extracted tail wiring lowered the tail current by 10 to 17% against the design values, which came from the schematic block bench. The design values at code 0 now come from the trim bench on the extracted leaves.

## Power-down operating point at ss_cold

With extracted leaves, the operating point of the disabled LNA at ss_cold did not converge within ngspice's default iterations, and the wakeup bench failed there. Every configuration now allows 1000 DC and source-stepping iterations (itl1, itl6). At the ss, -40 C, 1.32 V crossing that was not enough either, so every configuration also puts a 1e12 ohm shunt at every node (rshunt), which adds about 1 pA per volt a node.

## Model gain above the transistors

The first model cascaded the blocks as two-ports with the supply as an ideal ground, and read 1.34 dB above the transistors at 4 GHz at tt (25.65 against 24.31 dB, `signoff sim` model). Two causes were found by comparing node voltages of the model with an AC run of the whole LNA.

- The block benches held each port's DC level through ideal chokes, so M1's source sat at 0 V and it drew 4.4 mA, against 3.3 mA in the LNA, where Ls's series loss and the 50 ohm source lift RFIN by 28 mV. The chokes now hang on the top level's coils (Ls beside the source's 50 ohm, Ld1, Lf, Ld2), so each leaf sits at its own operating point.
- The follower's drain current and node B's load current return through the VDD pin, whose decoupling and 0.5 nH feed leave it swinging about 1.8 times the RF input at 3.6 GHz. That swing reaches node A through Ld1's return and node B through Ld2 and Rb. The model now writes Kirchhoff's current law at every node of the IP, the supply pin and Ld1's return among them, with the follower measured as a three-port that includes its drain, and reduces the result to a two-port between RFIN and RFOUT.

The model then read 0.17 dB above the transistors at tt, 0.15 dB at ss_hot and 0.01 dB at ff_cold.

## Block fit with no roll-off

The first fit of the blocks' admittances solved for a constant and a w^2 term in one least-squares step with w in rad/s. The two columns differed by 1e21, the solver dropped the roll-off, and every entry came out 70% off. The fit now scales w to 1e10 rad/s before it solves, and the largest fit error is 1.2% (gain stage, tt).

## Enhancement ratio above the plan's range

The model first took k from the coil's and the bank's loss at the bank's own resonance and printed 1.0 at ff_cold, against about 0.8 from the notch block bench, because that estimate left out the pair's capacitance, T's route and the leaf's other losses. k is now 1 minus the trap's resistance at its series resonance with the pair over the same without the pair's conductance, the definition the notch block bench uses. It gives 0.57 at ss_hot to 0.81 at ff_cold at the kept codes.

## Search ended after EN fell

The first sequencer applied its result on the clock edge that read the last presence decision. EN falling within the two cycles before that edge was still high at the synchroniser's output, so the search ended with DONE and FOUND high on a decision that the sensor, cut by EN inside the macro, had read as low. The logic bench caught it with EN falling 1 ns after the last STROBE. The result now waits two cycles, the synchroniser's depth, so an EN fall before the last decision reaches the sequencer first and aborts the search.

## Flow under a parallel make

The flow bench passed when `signoff sim` ran it alone, and failed in CI's first run: the stock flow's make stopped with "No rule to make target 2_1_floorplan.sdc" before floorplanning. `make test` runs signoff under a parallel make, and the flow's make inherited its job flags through MAKEFLAGS and started stages before the files that they read existed. The same failure came back under `make -j2 typical-flow`. The flow script now removes make's variables from the environment it gives the flow, and the bench then passed under `make -j2` as well.

## Reset test reading every output unknown

The first reset test counted all 13 outputs unknown in reset. The bench drove RSTN low from time zero, so the asynchronous reset never saw a falling edge and the registers stayed X. RSTN now starts undriven and falls at 0.5 ns, as at power-up. Icarus 13 also returned true from $isunknown on a bit-select of an automatic variable whose bits were all 0 or 1, so the test compares each bit with 0 and 1 instead. A copy of the logic without DONE's reset then read one unknown output, and the logic as built none.

## Trim bank not binary

On the extracted notch leaf the bank's bits added 1.86, 3.25 and 5.27 fF at T with the pair on, 1 : 1.75 : 2.83 against the 1 : 2 : 4 of a binary bank, so the notch moved 11 to 12 MHz from code 3 to code 4 at every corner and 64 to 124 MHz at the other steps. The larger bits' units had been shrunk from binary areas to allow for a pull-up capacitance that is the same in every bit. Each off switch's drain capacitance, in series with its units, grew with its bit as the units did, so every bit swung about 0.45 of its units' capacitance and the weights followed the shrunk areas. No bench measured what each bit adds, and the trim rows judge only the kept code, which still landed within 5.3 to 5.7 GHz.

The bank bench of the notch leaf's configuration now measures each bit's added capacitance at T at 5.5 GHz with the pair on and off, and the trim bench the notch step between adjacent codes, each with a row of the project's own. Both failed on the old bank: 0.21 of weight error and a smallest step of 0.15 of the mean at tt.

- Units and switches in exact 1 : 2 : 4 with one pull-up a bit read 2.29 and 2.24 for the two ratios on the schematic, because each pull-up's own capacitance, about 1.8 fF at D in the kit's rhigh model, stays the same in every bit. Not kept.
- Kept: seven identical unit cells, each a 1.45 um MIM unit over its own 6 um switch and 100 kohm pull-up, one for bit 0, two for bit 1 and four for bit 2, in the common-centroid row 2 1 2 0 2 1 2. The bits weigh within 2% of 1 : 2 : 4 at every corner, pair on and off (`signoff sim signoff/notch.toml bank`). The bank's loss at T with every bit off rose from 13.9 to 15.8 uS at tt, since four more pull-ups hang on its switch nodes.
- CF of 10.6 fF put 5.5 GHz between codes 6 and 7 at the fast corners, about a quarter code from code 7 taking over, with the noise figure at ff_hot at 5.19 dB. CF is 11.0 fF, which moves 5.5 GHz about a third of a code toward code 0 at every corner and gives 5.28 dB there (`signoff sim` trim and noise at the five corners).
