# Baltrin datasheet

Baltrin is a 3.1 to 4.8 GHz low-noise amplifier for the receiver of a duty-cycled DS-UWB transceiver, in IHP SG13G2 with sg13_lv MOS only. A common-gate input stage gives the 50 ohm match, an inductively loaded cascode stage gives most of the gain, and a source follower drives the mixer. A series trap from the inter-stage node A puts a notch on 802.11a interference near 5.5 GHz. Its capacitor is a 3-bit cap_cmim bank that you trim through three pins, and a cross-coupled pair cancels part of the trap's loss, the enhancement ratio k. The pair's gm is set by a constant-gm loop from an on-chip rppd resistor sized for Lf's loss at a Q of 10, through a tail mirror that follows the trim code. The loop does not sense the coil's own loss, so k spreads with process and temperature, from 0.59 to 0.84 over the codes and corners (model bench in the CI run of the Results), and a trap coil of higher Q than 10 raises k toward oscillation. The LNA powers down between bursts and wakes with its bypass nodes precharged.

```
                 VDD            VDD                      VDD
                 Ld1            Ld2                       |
                  | A            | B                      |
 RFIN --+--[input_stage]--+--Cc--[gain_stage]--+----[buffer]--Cout--+-- RFOUT
        |                 |                                          |
       Ls                 Lf                                     mixer input
       VSS                | T
               [notch: trim bank, pair, constant-gm tail]  <-- TRIM2..0
 IREF, EN -->[bias: mirrors, power-down, precharge]--> gate and enable lines
```

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source; DC to VSS through Ls |
| RFOUT | output | RF output, AC-coupled on chip, drives the mixer input (2 kohm with 200 fF) |
| IREF | input | 20 uA reference current sunk by the IP; switch it on no later than the EN edge, because the precharge window is timed from EN; switch it off in power-down |
| EN | input | enable, active high, CMOS levels; low powers every branch down |
| TRIM2, TRIM1, TRIM0 | input | notch code, binary, TRIM2 the most significant bit, static CMOS levels |
| VDD, VSS | supply | 1.08 to 1.32 V, ground |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Reference current | 20 uA |
| Source and load | 50 ohm source; mixer input of 2 kohm with 200 fF in parallel with a 50 ohm port |
| Supply feed assumed by every figure | 0.5 ohm and 0.5 nH from the rail to VDD |
| Coils | lumped, Q of 10 at their design frequency (4 GHz for Ls, Ld1 and Ld2, 5.5 GHz for Lf); the pair's gm is sized for Lf's loss at that Q, so a trap coil of higher Q raises k toward oscillation |

Ls (8.5 nH), Ld1 (3.6 nH), Ld2 (7 nH) and Lf (17 nH) are not part of the drawn core. Each figure below assumes a coil with a series and a parallel loss, each giving a Q of 20 at the design frequency, so that the coil's Q is 10 there and lower on either side. Their loss does not move with temperature. With aluminium's temperature coefficient on the series loss, Lf's Q rises at -40 C and k comes close to 1 at ff_cold, though every row that was run still held (Crossings).

The follower's and node B's RF currents return through the VDD pin, so with the 0.5 nH feed VDD swings about 1.8 times the RF input voltage at 3.6 GHz (extracted leaves, AC run of the whole LNA at tt). Feed the IP from a rail with low inductance, and keep other sensitive blocks off that branch of the supply.

## Trim procedure

The notch lands anywhere from about 5.12 to 5.97 GHz depending on the code and the corner, and the trim brings it within half a code step of 5.5 GHz. The bank is binary, so every code step lowers the notch by a similar amount, 65 to 98 MHz at the five corners, the larger steps at the lower codes (trim bench in the CI run of the Results). Run it once after power-up, with the LNA enabled:

1. Apply a 5.5 GHz tone of -40 to -30 dBm at RFIN. At -30 dBm the pair still works in its linear range, and the output near the notch stays above -30 dBm, which a simple detector can read.
2. Set code 0, wait at least 10 ns, and read the output level at 5.5 GHz. After a code step the bank's pull-ups (100 kohm in rhigh) recharge the released switch nodes, and the 5.5 GHz level settles within 0.1 dB in 4 ns at tt and at ss_cold (extracted leaves, `signoff sim` dwell, code 3 to 4, the step that releases two bits).
3. Repeat for codes 1 to 7.
4. Keep the code with the lowest level. Its nearer neighbour lies 0.74 dB above it at tt, 1.10 dB at ss_cold, 0.89 dB at ss_hot, 2.79 dB at ff_cold and 1.49 dB at ff_hot, and 0.62 to 1.03 dB in the mismatch samples at tt and ss_hot (5.5 GHz levels of the trim bench's sweeps in the CI run of the Results). Where a detector cannot tell the two apart, either code leaves the 5.5 GHz level within its resolution of the lowest.

The trim benches keep code 4 at tt, code 2 at ss_cold and ss_hot, and code 6 at ff_cold and ff_hot, so codes 0 and 7 are left as margin. If the minimum falls on code 0 or code 7, the notch may lie more than half a step from 5.5 GHz and the rejection there can fall below the specified 20 dB. Keep that end code, because it is still the best the bank can do, and report the trim as at its limit so that the radio can treat the interference rejection as reduced. The notch moves by less than 10 MHz from -40 to 85 C at a given code (model, at the slow and fast corners), so one trim at power-up holds over temperature.

## Notch-tracking search logic

The search logic (design/search.sv) runs the trim procedure on chip. It steps the notch's code, reads a level sensor in the analog macro at each code, and keeps the code with the lowest 5.5 GHz level. It is a block of the kit's standard cells beside the analog macro, on the chip's digital supply VDDD, so that its switching stays off the LNA's VDD pin. The level sensor and the macro's sensor pins are not built in this release, so the radio still runs the trim procedure above through the TRIM pins. The logic has been simulated in Icarus around the model's levels and taken through the kit's stock OpenROAD flow.

| Port | Direction | Function |
|---|---|---|
| CLK | input | search clock, 100 to 200 MHz, CMOS on VDDD |
| RSTN | input | asynchronous reset, active low, released on CLK inside |
| EN | input | the LNA's enable, synchronised inside |
| SEARCH | input | a rising edge starts a search while AUTO is high, once EN has been high for 40 cycles |
| AUTO | input | high: the notch takes the searched code once a search has succeeded; low: the TRIM pins |
| TRIM2..0 | input | the manual code, used until a search succeeds and whenever AUTO is low |
| LOWER | input | the sensor's decision, high when the present level lies below the held one |
| SENSE_EN, SAMPLE, STROBE, ATTEN | output | the sensor's power-up, hold capacitor switch, comparator strobe and present-level attenuation |
| NOTCH2..0 | output | the code to the notch leaf's bank |
| CODE2..0 | output | readback of the code that the notch is using |
| DONE | output | high once a search has ended; low while one runs, after one was aborted, and from reset |
| FOUND | output | high when the last search found the tone and applied its code |
| LIMIT | output | high when the last search found the tone at code 0 or 7 |
| VDDD | supply | 1.08 to 1.32 V |

### Sequence

The radio applies its calibration tone, -30 dBm at 5.5 GHz at RFIN, and then gives a SEARCH edge with AUTO high. The logic takes the edge only once the synchronised EN has been high for 40 cycles (200 ns at 200 MHz), so the LNA's wake-up and precharge window have ended; an earlier edge, or SEARCH held high across the count, starts nothing. The steps below are counted in CLK cycles from the cycle in which the edge is taken, which follows SEARCH's rise by up to three cycles.

| Step | Cycles | At 200 MHz |
|---|---|---|
| SENSE_EN rises with code 0, the sensor powers up | 8 | 40 ns |
| SAMPLE holds the level at code 0, then opens one cycle before the code moves | 3 | 15 ns |
| Each of codes 1 to 7: dwell, STROBE, LOWER read | 5 | 25 ns |
| A code that reads lower is sampled again as the best | 3 | 15 ns |
| Codes 0 and 7 with ATTEN high: dwell, STROBE, LOWER read | 10 | 50 ns |
| The result waits out the EN synchroniser, then DONE rises | 2 | 10 ns |

A search takes 58 cycles plus 3 for each code that reads lower, 290 to 395 ns at 200 MHz. The dwell of 3 cycles (15 ns) before each STROBE covers the bank's settling after a code step (Trim procedure, step 2) and the sensor's. LOWER must be valid two cycles after STROBE rises, and held until the next STROBE.

If either attenuated end reads higher than the held lowest level, the tone is present: the best code is applied, FOUND rises, and LIMIT rises if that code is 0 or 7. Otherwise there is no tone, the code in use before the search returns, and FOUND and LIMIT stay low. DONE rises in both cases, and SENSE_EN is low again.

EN falling during a search aborts it within three cycles: the code in use before the search returns, SENSE_EN, SAMPLE, STROBE and ATTEN fall, DONE and FOUND stay low, and the clock gate closes. A later search starts afresh after a new wake-up count. RSTN low aborts a search the same way and also returns the logic to its power-up state, in which the TRIM pins give the code until a search succeeds. The searched code survives EN low, so the LNA can be duty-cycled without a new search.

### What the radio reads

| DONE | FOUND | LIMIT | Meaning |
|---|---|---|---|
| low | low | low | a search is running, was aborted, or none has run since reset |
| high | high | low | the notch is on the lowest of the eight codes at 5.5 GHz |
| high | high | high | the lowest level was at code 0 or 7, so the notch may lie more than half a step from 5.5 GHz and the rejection there can fall below 20 dB |
| high | low | low | no tone was seen, and the previous code is kept |

### Verification

The logic bench (`signoff sim signoff/baltrin.toml logic --corner tt`, or `make logic`) runs the logic in Icarus against a sensor model: a hold capacitor that tracks while SAMPLE is high, a comparator that decides present plus offset against held on each STROBE, ATTEN's attenuation, and each control cut by EN. The levels at the eight codes are the model's 5.5 GHz S21 on the parameter sets that the model bench wrote at each corner (benches/logic/parameters/, written by `make model-parameters`). The bench predicts the kept code, FOUND and LIMIT from the same levels and checks the logic against them, checks that the kept level lies within 0.3 dB of the lowest whenever the offset is under 0.3 dB, and checks the sensor protocol on every cycle. Its cases are every corner's levels with offsets of -0.3 to +0.3 dB, ATTEN of 4 and 6 dB, an exact tie, lowest levels at codes 0 and 7, no tone with flat and rippled levels, EN falling at five points of a search and during the wake-up count, SEARCH edges before the count, AUTO low, reset during a search, and a second search after a first. A separate reset test counts the outputs that are unknown from reset on, with the clock stopped and running.

### Flow

The flow bench (`signoff sim signoff/baltrin.toml flow --corner tt`, or `make flow`) takes the logic through the kit's stock OpenROAD flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 200 MHz clock and a 5% derate, then times the routed layout one corner at a time on its extracted parasitics, scaled by 1.11 at slow and 0.89 at fast. The platform's KLayout deck checks the final GDS without its density rules, which are judged on the whole chip after fill and which a block this small breaks alone. The standby power comes from a simulation of the routed netlist with EN low and CLK at 200 MHz, read into OpenROAD at the typical Liberty (1.2 V, 25 C). The figures below are from the flow bench in the CI run of commit e4da304, where the logic bench also gave no failed check and no unknown output after reset.

| Figure | Value |
|---|---|
| Cells without fill, flip-flops, clock gates | 330, 37, 1 (sg13g2_lgcp_1) |
| Die, core | 140 x 140 um, 100 x 100 um |
| Routing, DRC and antenna violations | 0 |
| Worst slack at slow, setup and hold | 0.946 ns, 0.221 ns |
| Worst slack at fast, setup and hold | 1.847 ns, 0.065 ns |
| Standby power on VDDD, EN low, CLK running | 132 uW |

Behind the clock gate nothing switches while EN is low. The standby power is the clock network ahead of the gate, its buffers, wires and the gate (85 uW in the power report's clock group), and the four flip-flops of the RSTN and EN synchronisers that run on the free clock (47 uW), so stop CLK while the LNA is powered down if VDDD's budget needs it. None of it reaches the LNA's VDD pin. The longest setup path runs from LOWER, whose input delay is 2.5 ns. A picture of the routed block is in doc/layout_search.png.

## Results

All figures are from transistors with the five leaves extracted from their layouts (capacitance only), the coils lumped and the top-level wires estimated, unless the table says model. Each comes from one CI run of commit 2d8a7bc (`.ci/run`, `make test`), the model row from its model bench. The margin is the worst corner's distance from the limit. Mismatch rows give the worst of 10 fixed-seed samples at the corner that the row names.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Margin |
|---|---|---|---|---|---|---|---|
| S21, lowest in band | at least 10 dB | 18.8 | 18.7 | 16.9 | 20.9 | 19.2 | 6.9 dB |
| S11, highest in band | at most -7 dB | -11.8 | -11.7 | -12.5 | -11.5 | -12.3 | 4.5 dB |
| Noise figure, highest in band | at most 5.5 dB | 4.70 | 3.72 | 5.22 | 3.85 | 5.28 | 0.22 dB |
| Trim code kept | | 4 | 2 | 2 | 6 | 6 | |
| Notch centre after trim | 5.3 to 5.7 GHz | 5.476 | 5.508 | 5.504 | 5.502 | 5.495 | 176 MHz |
| Notch depth after trim | at least 20 dB | 23.5 | 23.5 | 23.1 | 26.5 | 24.1 | 3.1 dB |
| Notch depth, notch leaf's configuration | at least 20 dB | 21.5 | 21.1 | 20.6 | 24.9 | 22.5 | 0.57 dB |
| Bank weight error, notch leaf alone (own row) | at most 0.1 | 0.018 | 0.020 | 0.017 | 0.018 | 0.018 | 0.080 |
| Notch step over the mean step, smallest (own row) | at least 0.5 | 0.835 | 0.810 | 0.814 | 0.855 | 0.847 | 0.310 |
| Notch step over the mean step, largest (own row) | at most 1.5 | 1.174 | 1.185 | 1.191 | 1.164 | 1.186 | 0.309 |
| Signal-to-interferer improvement | at least 20 dB | 22.7 | 22.6 | 22.5 | 24.4 | 23.4 | 2.5 dB |
| Wake-up, -40 dBm tone at 4 GHz, 1 ns windows | at most 200 ns | 17 | 21 | 19 | 14 | 14 | 179 ns |
| Largest gain change after wake-up | at most 0.3 dB | 0.07 | 0.26 | 0.23 | 0.14 | 0.22 | 0.04 dB |
| Rollett K, lowest over codes | at least 1 | 5.17 | 5.73 | 6.48 | 3.55 | 4.75 | 2.55 |
| Kick residual | at most -40 dB | -138.4 | -133.5 | -134.9 | -142.7 | -143.6 | 93 dB |
| Start-up loop ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 0.10 |
| Loop step ripple | at most -40 dB | -50.1 | -42.7 | -42.4 | -58.7 | -55.4 | 2.4 dB |
| Model gain at 4 GHz against transistors (model) | at most 1 dB | 0.00 | 0.05 | 0.09 | 0.19 | 0.09 | 0.81 dB |

| Row | Limit | Figure | Margin |
|---|---|---|---|
| Active power, tt | at most 14 mW | 11.4 mW | 2.6 mW |
| Power-down current, ff_hot, codes 0 and 7 | at most 5 uA | 0.94 uA | 4.1 uA |
| Notch centre after trim, mismatch, tt | 5.3 to 5.7 GHz | 5.469 to 5.484 GHz | 169 MHz |
| Notch depth after trim, mismatch, ss_hot | at least 20 dB | 22.8 dB | 2.8 dB |
| Rollett K, mismatch, ff_cold | at least 1 | 1.45 | 0.45 |
| IIP3 at 4 GHz, tt (stretch) | at least -12 dBm | -25.4 dBm | unmet by 13.4 dB |
| Notch depth at every code (model, stretch) | at least 25 dB | 21.1 dB (ss_hot) | unmet by 3.9 dB |

The noise figure peaks at 4.8 GHz at every corner, where the trap brings the pair's, the tail's and Lf's noise into node A (Noise budget). The notch leaf's own configuration judges the depth with the other leaves from their schematics. Its margin at ss_hot and the noise figure's at ff_hot are the smallest of the specification's rows, because the notch depth at the slow corners and the noise figure at ff_hot trade through the spread of the enhancement ratio k (Design failures, Notch leaf depth after the band retune).

Rollett K over mismatch is lowest at 2.1 GHz, where S22 reaches 0.93 in two of the ten samples at ff_cold, which give 1.45 and 1.53. In each of them K is the same within 0.06 at every code, from every bank unit off to every unit on, so the low samples come from the output side and not from the trap. Without mismatch K at ff_cold is 3.55. The ten samples of the CI run before the unit-cell bank gave 2.04 at their lowest, and why its draws stayed higher was not traced.

The two-tone compresses in the output follower, whose output intercept stays near +1.6 dBm, so the input intercept falls with the gain at 4 GHz. No top-level change traded gain for intercept without costing notch depth or the noise figure (Linearity).

The precharge window ends on the one-shot's timer, a balanced inverter that trips near half the supply at every corner. Each bypass node's clamp is a copy of its feed's replica diode at the same current density and drain voltage, switched at its gate rather than in its current path, so the nodes sit near their final levels when the window ends. The release still puts a short transient on RFOUT, which marks the window's end in the wakeup bench's output: about 26 ns after the EN edge at ff_cold and ff_hot, 32 ns at tt and 40 ns at ss_cold and ss_hot (CI run of the Results, IREF switched on with EN). There it takes at most 0.51 dB off the envelope (ss_cold).

The transient adds to the tone rather than changing the gain, so with a tone weaker than the wake-up row's the output leaves the 1 dB band again at the release. With no tone at ss_cold it is a pulse of 7 mV and about 0.5 ns, and with a -50 dBm tone the envelope dips 1.69 dB there and the wake-up reads 42 ns (ngspice outside CI on the CI run's wakeup deck at ss_cold, extracted, with the tone removed or lowered). If your receiver needs the gain within 1 dB on weaker signals, wait for the window's end. The notch's enhancement loop starts within a few nanoseconds of the edge, and the largest later change of the 4 GHz gain between 2 ns windows is the table's gain-change row.

## Model

The model (baltrin/model.py) gives S21, S11 and the noise figure against frequency, trim code and temperature. Its parameters come from block benches run at the same corner: each RF leaf is fed from the bias leaf and IREF at its own operating point, and its admittance matrix is measured through test fixtures and fitted as G + jwC + w^2 D per entry; the notch leaf is fitted at every code as a shunt at A, a bank at T with its series loss, and the pair's conductance between them; each port's short-circuit noise current is measured with .noise. The top-level passives are held at their designed sizes, with the kit's values at the corner. Kirchhoff's current law is written at every node of the IP, including the VDD pin and Ld1's return, the internal nodes are eliminated, and the resulting two-port is cascaded with the pad and the mixer in scikit-rf.

| Corner | Model S21 at 4 GHz | Transistors | Kept code | Model noise figure, highest in band | Model k at the kept code | Model notch depth, lowest over codes |
|---|---|---|---|---|---|---|
| tt | 26.97 dB | 26.97 dB | 4 | 4.64 dB | 0.72 | 22.3 dB |
| ss_cold | 28.27 dB | 28.23 dB | 2 | 3.72 dB | 0.61 | 21.6 dB |
| ss_hot | 26.40 dB | 26.30 dB | 2 | 5.23 dB | 0.61 | 21.1 dB |
| ff_cold | 27.04 dB | 27.23 dB | 6 | 3.77 dB | 0.84 | 23.8 dB |
| ff_hot | 25.64 dB | 25.73 dB | 6 | 5.20 dB | 0.80 | 22.6 dB |

These come from the model bench of the CI run of the Results, at each corner. You can run the model yourself on the parameter file that the bench leaves in its run folder: `python3 -m baltrin.model build/signoff/baltrin.sim.model/spec/model/tt/parameters.json`. `baltrin.model.at_temperature` blends the parameter sets of one process corner at its two temperatures.

## Curves

| Curve | File |
|---|---|
| S21 and S11 at the five corners | doc/datasheet_sparam.png |
| Noise figure at the five corners | doc/datasheet_noise.png |
| Response at each trim code, tt | doc/datasheet_notch.png |
| Gain envelope after the enable edge, tt and ss_cold | doc/datasheet_wakeup.png |
| Model against transistors, and notch centre over code and corner | doc/datasheet_model.png |

`make datasheet` reruns the benches behind these curves at the five corners, writes a Touchstone file per corner (0.1 to 10 GHz) into build/touchstone/, and redraws the curves. The pictures were drawn by it on the tree of commit 2d8a7bc, outside CI.

## Crossings

Each leaf's shortest bench was also run outside CI at six crossings of process, supply, temperature and passive corners, and with aluminium coils at ff_cold and ss_hot (Crossings, from `make crossings` on the tree of commit 2d8a7bc, every leaf extracted). Every figure met its limit. The shallowest notch was 21.53 dB at ss_hot with aluminium coils, and 22.07 dB at ss_hot with the resistors and capacitors at their fast corner, where S21 was also lowest at 16.29 dB. The trim kept code 6 wherever the resistors and capacitors were at their fast corner and code 2 wherever they were at their slow corner, whatever the transistors, so codes 0 and 7 stayed free at every crossing. Wake-up took 15 to 19 ns at every crossing. With aluminium coils the coil loss at -40 C falls to about three quarters of its 27 C value, so k reached 0.94 at ff_cold at the trimmed code 6 (notch block bench), against the 1 at which the trap would oscillate. Rollett K there was still 3.12 and the kick residual -143.6 dB. The benches' tail ratios at the crossings are read against the design value of the locked corner with the same supply and temperature, so they span 0.73 to 1.44 and are not judged.

## Layout

The five leaves are drawn with the kit's PCells and pass DRC and LVS in their own configurations. The coils, the coupling, bypass and decoupling capacitors and the feed resistors stay in the top level and are not drawn.

| Leaf | Size | Picture |
|---|---|---|
| input_stage | 25 x 7 um | doc/layout_input_stage.png |
| gain_stage | 25 x 13 um | doc/layout_gain_stage.png |
| buffer | 27 x 21 um | doc/layout_buffer.png |
| notch | 76 x 77 um | doc/layout_notch.png |
| bias | 77 x 73 um | doc/layout_bias.png |
