Design review
=============

The R and S findings came from reading the plan before any circuit existed, the F findings from building it, the C findings from the crossings, the D findings from the CI run of the drawn core, its table and its waveforms, the T findings from reading the notch-tracking search's plan, and the B findings from the review of the retuned design and the revised search plan. The fix column says what the circuit does now, and the last column names the bench or test that covers the case. A case whose covering part is not built yet is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_hot the trap looks like a capacitance of 150 to 450 fF across the band, and with loaded nodes A and B the band-edge S21 falls to 8 or 9 dB.
     - blocks s21
     - Lf is 14 nH, node A carries no resistor, node B is about 500 ohm, and the bank centres Cf near 60 fF.
     - sparam at every corner. The neighbour-code sweep outside CI has not been run.
   * - R2
     - The noise budget left out node A's load noise and the trap's coil and pair noise, which reach node A amplified at 4.8 GHz, so NF reaches 6 to 7.7 dB.
     - blocks noise_figure
     - Node A is unloaded and M1 is wide enough for gm1 Rs near 1.8. The term-by-term budget at the band edge is in Noise budget, Band edge; see F1 and F2.
     - noise and noise_budget at every corner, met since the band retune of D1.
   * - R3
     - ngspice holds the source resistor at the circuit temperature, so NF against 290 K reads up to 0.7 dB wrong away from 27 C.
     - can hide a miss
     - The source resistor is noiseless and the measurement adds 4kT0Rs. A resistor's temp instance parameter is an offset in ngspice, not a temperature, so it cannot be used to hold 290 K.
     - Known-answer test of a matched pad at -40, 27 and 85 C.
   * - R4
     - The passive trap gives about 17 dB, and at ss_hot the enhancement ratio k falls to 0.49, so the function row reads 19 dB.
     - blocks function, notch_depth
     - k is raised with a code-following tail mirror. The replica switch in series with R_q was dropped, see S1.
     - function and trim at every corner, notch_depth_mismatch at ss_hot.
   * - R5
     - At ff_cold and code 0 the rppd corner, its temperature coefficient and the coil loss near 6.3 GHz give k of 0.84 to 1.03.
     - can reach oscillation
     - The tail mirror follows the code, so the enhancement tracks the bank's switch loss.
     - stability at every code and corner, stability_mismatch at ff_cold, kick at codes 0 and 7.
   * - R6
     - Long channels leak more in this kit, so the follower sink alone leaks 3 to 10 uA at ff_hot with EN low.
     - blocks powerdown_current
     - Minimum-length footers that EN turns off sit under the follower sink, the pair tail and every long mirror.
     - powerdown at ff_hot.
   * - R7
     - Each bank pull-up to VDD draws current through its on switch in power-down.
     - blocks powerdown_current
     - Each pull-up returns to the inverse of its own bit's drive.
     - powerdown at codes 0 and 7.
   * - R8
     - IREF alone charges the master line after EN rises, so wake-up reaches 200 to 300 ns at ss_cold.
     - blocks wakeup
     - The master line is small, copies hang on a buffered line, and bypass nodes are precharged through switches clamped by replica diodes.
     - wakeup at every corner, with IREF switched and with IREF on, and known-answer tests of the envelope measurement.
   * - R9
     - The self-biased loop can rest at zero current, and a failed operating point becomes a transient, so every bench could pass on the passive trap.
     - blocks start-up proof
     - A start-up injects current until the loop conducts. Every bench prints tail_ua, held to 0.8 to 1.25 of design by a row of the project's own. The optran fallback is off.
     - startup at every corner, the no-operating-point test deck. The planted faults are not built yet.
   * - R10
     - Gear integration damps a 10 GHz mode like a Q of 80, so a slowly growing mode passes the kick bench.
     - can hide an oscillation
     - The kick bench uses the trapezoidal method, which damps no mode. Its step is 10 ps, the largest at which the known-answer trap of Q 50 at 5.5 GHz still reads within 3 dB of its analytic decay (2.8 dB short over 30 ns, so the figure errs toward a failure); 1 ps took about 9 minutes a corner.
     - Known-answer RLC decks of Q +50 and Q -200 under the kick bench's options.
   * - R11
     - A depth against a peak inside the notch window, or a minimum on the end of the sweep, misreads the notch.
     - false pass or fail
     - The peak comes from a 3.1 to 4.8 GHz sweep at the same code, and a minimum on either end of the 4.8 to 6.5 GHz sweep fails.
     - Known-answer tests of the notch measurement.
   * - R12
     - A large interferer compresses the pair, and no row fixed its level.
     - costs margin
     - The function bench uses -50 dBm wanted and -30 dBm interferer.
     - function at every corner.
   * - R13
     - The CI estimate left out transient timesteps and fault reruns.
     - costs CI time
     - Transients save only the nodes they measure, after each reset. See D5.
     - The whole CI run's time in the README.
   * - R14
     - At ss_cold V_GS is 0.65 to 0.7 V and the follower has body effect, leaving about 0.3 V for sink and tail with their footers.
     - costs margin
     - Footers are minimum length and wide.
     - Every row at ss_cold.
   * - S1
     - A switch replica in series with R_q adds loss the wrong way, because switch resistance raises the trap's loss but lowers the loop's gm. At code 0 the replica would be off and the loop dead.
     - blocks notch_depth
     - R_q is plain rppd with no switch, so its path never opens, and the tail mirror's code ratio covers the nominal switch loss.
     - tail rows of kick and stability, which run code 0.
   * - S2
     - No bench could see the constant-gm loop oscillate, since K sees only the RF ports and the start-up average spans whole periods.
     - can hide an oscillation
     - The loop bench steps the loop's gate line through 10 fF at codes 0 and 7 and holds the tail ripple 100 to 200 ns later at least 40 dB under its first 20 ns.
     - loop at every corner.
   * - F1
     - At 4.8 GHz half the output noise comes from the notch leaf through the trap, and the noise figure peaked at 5.83 dB at ff_hot.
     - blocks noise_figure
     - Tail units at L = 2 um and CFOOT at the tail sources, see Noise budget, Band edge. L = 4 um took the tail out of saturation at ss_hot.
     - noise and noise_budget at every corner.
   * - F2
     - The band-edge noise figure moves about 0.5 dB per trim code at ff_hot, because the trimmed notch lands up to half a step from 5.5 GHz.
     - costs margin
     - A binary bank whose code step, 65 to 98 MHz, keeps the trimmed notch within half a step of 5.5 GHz.
     - noise and trim at every corner.
   * - F3
     - The G2 precharge clamp loaded the gain stage's input while the window was open, so the gain rose by 0.7 dB at its end.
     - costs margin
     - The clamp's gate takes G2 through a 10 kohm, 54 fF low-pass.
     - wakeup at every corner, figure gain_step_db (no row).
   * - F4
     - Extraction renames devices, so a tail current read from the footer's drain current fails on the drawn notch.
     - blocks start-up proof
     - The tail current crosses a sense resistor, RSENSE, and each bench scales its voltage by a bench copy of the same rppd fed 100 uA.
     - every tail row, on the extracted notch.
   * - F5
     - A 192 um rppd pull-up drawn in segments is a distributed RC on its switch drain and cost about 1.8 dB of drawn notch depth.
     - blocks notch_depth
     - The pull-ups are 36.8 um of rhigh.
     - trim on the extracted notch, and the notch configuration's row.
   * - F6
     - With extracted leaves, the power-down operating point at ss_cold did not converge within ngspice's default iterations.
     - blocks wakeup
     - Every configuration sets itl1 and itl6 to 1000 and a 1e12 ohm rshunt; a point that still fails voids the run.
     - wakeup at ss_cold.
   * - F7
     - Extracted RF devices are simulated finger by finger, with more gate capacitance, which cost the gain stage about 0.9 dB of S21.
     - costs margin
     - None; the rows are judged on the extracted netlists.
     - sparam at every corner.
   * - C1
     - Supply crossed with process and temperature: ss at -40 C and 1.32 V, ff at 85 C and 1.08 V. The disabled LNA's operating point at ss, -40 C, 1.32 V did not converge.
     - blocks wakeup
     - The 1e12 ohm rshunt of F6. Every row of the four shortest benches is then met; on the kept design the lowest S21 there is 17.2 dB at ff, 85 C, 1.08 V.
     - Crossings, Figures (make crossings, rerun whole on the kept design).
   * - C2
     - Passives against transistors: ss with bcs resistors and capacitors, ff with wcs, each at -40 and 85 C.
     - costs margin
     - None needed: every row is met. On the kept design the shallowest notch is 22.1 dB at ss, 85 C with bcs passives, and the slowest wake-up 19 ns.
     - Crossings, Figures (make crossings).
   * - C3
     - Coils whose series resistance follows aluminium (3.53e-3 per K, Q of 10 at 27 C), at ff_cold and ss_hot.
     - can reach oscillation
     - None needed: on the kept design k is 0.94 at ff_cold at the trimmed code, K 3.11 and the kick residual -142.9 dB; at ss_hot k is 0.34 and the notch depth 21.7 dB. An R_q partly of rhigh would let the loop's gm track the coil loss over temperature; it was not tried.
     - Crossings, Figures (make crossings).
   * - F8
     - The whole LNA at tt with a 0.5 nH supply feed: the follower's and node B's RF currents return through the VDD pin, which swings about 1.8 times the RF input at 3.6 GHz and feeds back into nodes A and B. A model that takes the supply as an ideal ground reads 1.3 dB high at 4 GHz.
     - costs margin
     - The model writes the supply pin and Ld1's return as nodes of its own, with the follower measured as a three-port. Baltrin datasheet, Operating conditions, asks for a low-inductance rail. The top level was not changed.
     - model at every corner (model_gain).
   * - D1
     - Nodes A and B were tuned near the same frequency, so S21 peaked at 25 to 26 dB near 3.75 GHz at every corner and fell to 14.1 to 17.3 dB at 4.8 GHz, about 10 dB of ripple, and the gain stage's noise at the band edge was referred to the input through the low gain there.
     - blocks noise_figure
     - Node A is tuned toward the upper band edge (Ld1 3.6 nH) and node B's damping is lighter (Rb 3.5 um, see D6), and Lf is 17 nH with its bank and R_q scaled so that k and the codes hold. Ld2 stays at 7 nH, since 8 nH with the lighter Rb took K at ff_cold to 1.10. See Noise budget, Band-edge candidates.
     - sparam, noise and stability at every corner; the candidates' runs in Noise budget, Band-edge candidates.
   * - D2
     - IIP3 at 4 GHz was -22.3 dBm at tt, because the follower compresses behind the mid-band gain peak.
     - costs margin
     - None. The follower's output intercept stays near +1.6 dBm, so the input intercept follows the gain at 4 GHz, which the retune of D1 raised by about 2.3 dB; the intercept fell with it (Noise budget, Band-edge candidates). The stretch row stays unmet; see Linearity.
     - iip3 at tt.
   * - D3
     - During the precharge window the 4 GHz gain sat about 1 dB above its final value (1.2 dB at ss_cold), because the clamp switches in the clamps' drains dropped up to 0.26 V and held G1 and G2 above their replicas' level.
     - costs wake-up
     - No switch in a clamp's path: each clamp's gate joins its node through a transmission gate while the window is open and is pulled to VSS after it, and the source gates take the line through a transmission gate (MTG, MTGP). See Design failures, Precharge clamps above the replicas' level.
     - wakeup at every corner, IREF switched and already on; wakeup_gain_step holds the largest later change of the gain.
   * - D4
     - The window closed near 68 ns at ss_cold and 35 ns at tt, since the one-shot's first inverter (MPI5 4 um over MNI5 0.3 um) switched close to VDD and its delay followed the PMOS threshold and the supply.
     - costs wake-up
     - MPI5 and MNI5 are a balanced 2 um over 1 um inverter that trips near half the supply at every corner, and RD is 125 um so that the window still spans the clamps' settling. See Design failures, Window end on one threshold.
     - wakeup at every corner.
   * - D6
     - After the band retune the notch leaf's own configuration, with the other leaves from their schematics, read a notch depth under its 20 dB limit at ss_hot and ss_cold, while the whole extracted core kept more than 2 dB of margin: the schematic gain stage passes more of node A's residual at 5.5 GHz.
     - blocks notch leaf sign-off
     - The bank switches are twice as wide, which halves the bank's loss, and Rb is 3.5 um. A stronger enhancement was tried and taken back, since k spreads about two to one between ss_hot and ff_cold and the noise figure at ff_hot rises with it. See Design failures, Notch leaf depth after the band retune.
     - The notch leaf's trim at every corner (signoff/notch.toml), noise at every corner, stability_mismatch at ff_cold.
   * - D7
     - At ff_cold the start-up device MSU4 still injected into the loop's gate line after start-up and raised the loop current by about 15%, so the tail's design value at that corner was taken from a perturbed loop.
     - costs margin
     - MSU2 takes its gate from the tail gate line and is 4 um wide, so the start-up node sits under VN at every corner and MSU4 is off once the loop runs; the design value at ff_cold was taken again. See Design failures, Start-up left on at ff_cold.
     - tail ratio rows of every bench at ff_cold, startup at every corner.
   * - D5
     - Kick took about 9 minutes a corner, wakeup 7 and loop 4, most of CI's CPU time, and a CI run took 32 minutes.
     - costs CI time
     - Each long bench runs only the window that its row reads and saves only the nodes its figure reads, after each reset: kick at 10 ps steps (see R10) from a kick at 2 ns, loop at 50 ps to 200 ns after a step at 2 ns, wakeup to 20 ns past the longest wake-up that the row allows. The wakeup bench stays at 10 ps, since the solver's own steps moved the figure at ss_cold. The six configurations run side by side.
     - The whole CI run's time and each bench's time per corner in the README, CI. The trim bench sweeps each code once, and operating points start at gmin stepping (Design failures, CI over its time aim); the CI run of commit aac5e1d took 13 min 9 s on 8 cores.
   * - D8
     - The precharge release puts a short transient on RFOUT, so a tone under -40 dBm leaves the 1 dB band again.
     - costs wake-up
     - None; the datasheet states it and when IREF must be on.
     - wakeup, at -40 dBm.
   * - T1
     - A -50 dBm wanted tone at 4 GHz reaches the output 2.0 to 4.6 dB above the notched interferer, so on a detector that sees the whole band a neighbour code 0.77 dB higher reads only 0.2 to 0.3 dB higher, and at a -40 dBm tone a square-law detector falls 3.7 times short of the step.
     - blocks the search rows
     - The search runs on the radio's calibration tone at -30 dBm. The sensor's response at 4 GHz is to lie at least 6 dB below that at 5.5 GHz, and it is to decide a 0.3 dB step at -33 dBm.
     - search at every corner and sensor_mismatch, each with a -60 dBm wanted tone at 4 GHz. Not built: they wait for the level sensor.
   * - T2
     - Following a live interferer at 5.18 GHz keeps code 7 at tt, the noise figure at 4.8 GHz rises to 5.6 to 5.9 dB, and the notch leaves 5.3 to 5.7 GHz.
     - blocks noise_figure, notch_center
     - The logic searches only on an accepted SEARCH edge, while the radio applies its 5.5 GHz calibration tone, and never on its own.
     - The logic bench's cases of SEARCH edges before the wake-up count, SEARCH held high and AUTO low, in which no search starts. search against the trim procedure's code at every corner is not built yet.
   * - T3
     - With EN not an input of the logic, EN falling after code 1 made every later level read the dead output and kept code 2 with DONE high, and a search started at the EN edge straddled the precharge release.
     - blocks function after a search
     - EN passes a two-flop synchroniser, a SEARCH edge is taken only after 40 cycles of synchronised EN, and EN falling returns the sequencer to its off state with the previous code and DONE low. The end of a search waits two cycles, the synchroniser's depth, so an EN fall before the last decision still aborts it (Design failures, Search ended after EN fell).
     - The logic bench: EN falling at SENSE_EN, while SAMPLE is high, at the third STROBE, while ATTEN is high and at the last STROBE, each followed by a fresh search; EN falling during the wake-up count; SEARCH edges before the count.
   * - T4
     - With no tone all eight levels are equal, and the comparator's offset keeps code 0 or code 7 in place of a good code.
     - blocks noise_figure or function after a search
     - Presence is decided after the sweep at codes 0 and 7 with ATTEN high against the held lowest level. If neither end reads higher, the previous code returns and FOUND stays low.
     - The logic bench's tone-free cases, with flat levels and with 0.2 dB of ripple, offsets of -0.3 to +0.3 dB, after a search that succeeded and from the TRIM pins. The no_tone bench at tt is not built yet.
   * - T5
     - About 40 flip-flops clocked at 200 MHz with EN low draw about 170 uA at 1.32 V, against the 5 uA power-down limit, if they share the LNA's supply.
     - blocks powerdown_current
     - The logic sits on VDDD, and an sg13g2_lgcp_1 gates its clock once the synchronised EN is low and the sequencer is off. Only the four synchroniser flip-flops of RSTN and EN and the gate itself see the free clock.
     - The flow bench's standby power with EN low and CLK running; the logic bench checks that the gated clock stops with EN low. powerdown judges the analog macro alone.
   * - B1
     - The bits weighed 1 : 1.75 : 2.83, so codes 3 and 4 lay 12 MHz apart.
     - costs margin
     - Seven identical unit cells, one, two and four a bit.
     - bank_weight on the extracted notch leaf, and trim_step_min and trim_step_max at every corner.
   * - B2
     - The kept code lies 0.09 dB below its neighbour at ss_cold and 0.05 dB in one ss_hot mismatch sample, so a row on the exact code fails a correct search on a tie.
     - false failure of the search rows
     - The rows judge the 5.5 GHz level that the kept code leaves, at most 0.3 dB above the lowest of the eight.
     - The logic bench checks that level on every corner's model levels and on an exact tie, for every offset under 0.3 dB. search at every corner is not built yet.
   * - B3
     - A presence strobe against a fixed reference near a -40 dBm tone lay outside the auto-zero, so a 2 mV offset read a tone that was not there and kept code 0 or 7 with FOUND high.
     - hides a failure
     - Presence is a ratio on the auto-zeroed path, codes 0 and 7 attenuated by ATTEN against the held lowest. The search benches start from the procedure's worst code, so a search that keeps the previous code fails.
     - The logic bench with ATTEN at 4, 5 and 6 dB and the TRIM pins at the highest level's code at every corner. no_tone and search are not built yet.
   * - B4
     - A clock gate closed by the synchronised EN alone removes the edge on which the sequencer would see EN low, so SENSE_EN stays high, the notch keeps a trial code, and the next EN rise resumes the search inside the precharge window.
     - hides a failure of powerdown_current and function
     - The gate's enable is the synchronised EN or the sequencer out of its off state. That covers a search in progress, and also the wake-up count, which the plan's enable would have left at its end value across an EN fall outside a search, so that the next EN rise took a SEARCH edge at once (seen while writing the logic, not in a run). Inside the macro each sensor control is to be ANDed with EN.
     - The logic bench checks every sensor control, the code and the gated clock after EN falls, and the planted fault search_clock_gate_enable must fail it. powerdown with the sensor's controls held high waits for the sensor.

Moving the trap to node B would ease noise, but the specification places it at the inter-stage node, so the noise is met there instead.
