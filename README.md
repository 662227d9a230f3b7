# Baltrin

Baltrin is a 3.1 to 4.8 GHz low-noise amplifier for the receiver of a duty-cycled DS-UWB transceiver, in IHP SG13G2 with sg13_lv MOS, on 1.08 to 1.32 V from -40 to 85 C. A series Lf-Cf trap at the inter-stage node, Q-enhanced by a cross-coupled pair, puts 802.11a interference near 5.5 GHz below the band. A 3-bit cap_cmim bank trims the notch. The pair's gm is set by a constant-gm loop from an on-chip resistor sized for Lf's loss at a Q of 10, with a tail mirror that follows the trim code, so the enhancement spreads with process and temperature, and a trap coil of higher Q raises it toward oscillation. The LNA powers down between bursts and wakes within tens of nanoseconds.

## Design

```
            VDD                  VDD                    VDD
             |                    |                      |
            Ld1                  Ld2                     |
             |        node A      |        node B        |
 RFIN --+-- M1 (CG) ----+----Cc--M2/M3 (cascode CS)--+--Cgo--M4 follower -- RFOUT
        |               |                                     |
       Ls               Lf                                    sink
        |               |  node T
       VSS          Cf bank (TRIM2..0) ----- M5/M6 pair, tail from the constant-gm loop

 IREF, EN --> bias: mirrors, power-down switches, precharged bypass nodes
```

## Results

Every figure below comes from one CI run on a fresh clone of commit 2d8a7bc (`.ci/run`, which runs `make test`), with every leaf extracted from its layout (capacitance only), the coils lumped and the top-level wires estimated, except the rows marked model. Each figure is the worst over the five corners, or over 10 fixed-seed mismatch samples where the row says so. The run ended SIGNOFF OPEN for signoff/baltrin.toml, with only the notch-tracking search's rows open as not built, and SIGNOFF PASS for each leaf's configuration.

| Row | Limit | Worst figure | Where | Margin | Source |
|---|---|---|---|---|---|
| S21, lowest in band | at least 10 dB | 16.9 dB | ss_hot | 6.9 dB | extracted |
| S11, highest in band | at most -7 dB | -11.5 dB | ff_cold | 4.5 dB | extracted |
| Noise figure, highest in band | at most 5.5 dB | 5.28 dB | ff_hot | 0.22 dB | extracted |
| Notch centre after trim | 5.3 to 5.7 GHz | 5.476 GHz | tt | 176 MHz | extracted |
| Notch centre after trim, mismatch | 5.3 to 5.7 GHz | 5.469 GHz | tt | 169 MHz | extracted |
| Notch depth after trim | at least 20 dB | 23.1 dB | ss_hot | 3.1 dB | extracted |
| Notch depth after trim, mismatch | at least 20 dB | 22.8 dB | ss_hot | 2.8 dB | extracted |
| Signal-to-interferer improvement | at least 20 dB | 22.5 dB | ss_hot | 2.5 dB | extracted |
| Wake-up, -40 dBm tone, 1 ns windows | at most 200 ns | 21 ns | ss_cold | 179 ns | extracted |
| Gain change after wake-up (own row) | at most 0.3 dB | 0.26 dB | ss_cold | 0.04 dB | extracted |
| Active power | at most 14 mW | 11.4 mW | tt | 2.6 mW | extracted |
| Power-down current, codes 0 and 7 | at most 5 uA | 0.94 uA | ff_hot | 4.1 uA | extracted |
| Rollett K, lowest over codes | at least 1 | 3.55 | ff_cold | 2.55 | extracted |
| Rollett K, mismatch | at least 1 | 1.45 | ff_cold | 0.45 | extracted |
| Kick residual | at most -40 dB | -133.5 dB | ss_cold | 93 dB | extracted |
| Start-up loop ratio | 0.9 to 1.1 | 1.000 | every corner | 0.10 | extracted |
| Loop step ripple (own row) | at most -40 dB | -42.4 dB | ss_hot | 2.4 dB | extracted |
| Notch step between adjacent codes over the mean step, smallest (own row) | at least 0.5 | 0.810 | ss_cold | 0.310 | extracted |
| Notch step between adjacent codes over the mean step, largest (own row) | at most 1.5 | 1.191 | ss_hot | 0.309 | extracted |
| Gain at 4 GHz, model against transistors | at most 1 dB | 0.19 dB | ff_cold | 0.81 dB | model |
| IIP3 at 4 GHz (stretch) | at least -12 dBm | -25.4 dBm | tt | unmet by 13.4 dB | extracted |
| Notch depth at every code (stretch) | at least 25 dB | 21.1 dB | ss_hot | unmet by 3.9 dB | model |

The wake-up rows switch IREF on at the EN edge. The precharge release puts a short transient on RFOUT at the end of its window, about 40 ns after the edge at the slow corners, so with a tone weaker than -40 dBm the output leaves the 1 dB band again there (datasheet, Results).

Each leaf's own configuration judges one row on the whole LNA with that leaf extracted and the other leaves from their schematics. The notch's also judges its bank on the extracted leaf alone: the bank weight error is the worst departure of a bit's added capacitance at T from twice that of the bit below it, as a fraction of 2, with the pair on and off.

| Leaf | Row | Limit | Worst figure | Where | Margin | Source |
|---|---|---|---|---|---|---|
| input_stage | S11, highest in band | at most -7 dB | -10.5 dB | ff_cold | 3.5 dB | leaf extracted, others schematic |
| gain_stage | S21, lowest in band | at least 10 dB | 16.0 dB | ss_hot | 6.0 dB | leaf extracted, others schematic |
| notch | notch depth after trim | at least 20 dB | 20.57 dB | ss_hot | 0.57 dB | leaf extracted, others schematic |
| notch | bank weight error (own row) | at most 0.1 | 0.020 | ss_cold | 0.080 | leaf extracted, alone |
| bias | wake-up, -40 dBm tone, 1 ns windows | at most 200 ns | 21 ns | ss_cold | 179 ns | leaf extracted, others schematic |
| buffer | Rollett K, lowest over codes | at least 1 | 4.69 | ff_cold | 3.69 | leaf extracted, others schematic |

The notch-tracking search logic is built. Its rows come from the same run, whose logic bench read the model's levels stored from the present bank (`make model-parameters`):

| Row | Limit | Figure | Source |
|---|---|---|---|
| Failed checks of the logic bench around the model | 0 | 0 | RTL in Icarus, the model's levels at every corner |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus |
| Routing, DRC and antenna violations | 0 | 0 | stock flow, routed layout |
| Worst setup and hold slack, slow corner | at least 0 ns | 0.221 ns | routed layout, extracted |
| Worst setup and hold slack, fast corner | at least 0 ns | 0.065 ns | routed layout, extracted |

The level sensor and the whole-LNA search rows stand on the pending list. The datasheet gives every corner's figure.

## Blocks

| Block | Source | Contents |
|---|---|---|
| input_stage | design/input_stage.sch | common-gate M1, matched by Ls |
| gain_stage | design/gain_stage.sch | cascode M2 and M3, loaded by Ld2 |
| notch | design/notch.sch | Cf bank and switches, cross-coupled pair, constant-gm loop, start-up, code-following tail |
| bias | design/bias.sch | reference mirrors, power-down switches, one-shot precharge of the bypass nodes |
| buffer | design/buffer.sch | source follower M4 with its sink and footer |
| search logic | design/search.sv | the notch-tracking search in SystemVerilog: synchronisers, wake-up count, sequencer, best-code register, AUTO select, clock gate |
| top level | design/baltrin.spice | leaves, coils, coupling and decoupling capacitors, bias resistors |
| coil model | design/coil.spice | L with a series and a parallel resistor, Q of 10 at its design frequency |
| wire loads | design/wire_loads.spice | estimated capacitance of the top-level wires between the leaves |
| layouts | layout/LEAF.py, layout/draw.py | each leaf drawn with the kit's PCells, written to build/layout/LEAF.gds |
| model | baltrin/model.py, baltrin/model_bench.py | gain, noise figure and notch against frequency, code and temperature, fitted from block benches |
| benches | benches/ | plain ngspice decks, one per bench of signoff/baltrin.toml; the trim and model benches are Python commands |
| logic bench | baltrin/logic_bench.py, benches/logic/ | the search logic's self-checking bench and reset test in Icarus, around the model's levels stored per corner |
| flow | baltrin/flow.py, flow/ | the kit's stock OpenROAD flow on the search logic, and its reports |

## Documents

| Document | Contents |
|---|---|
| Baltrin datasheet (doc/datasheet.md) | ports, operating conditions, the trim procedure, results at every corner with their margins, the model, curves |
| Noise budget | where the band-edge noise comes from |
| Crossings | each leaf's shortest bench at the crossings outside CI |
| Linearity | where the two-tone compresses, and the attempts to trade gain for IIP3 |
| Design review (doc/design_review.rst) | the plan's failing cases, their fixes and the runs that cover them |
| Design failures | what failed while the circuit was built, its cause and its fix |

## Layout

Each leaf is drawn by its own module under layout/, run through layout/draw.py in KLayout with the kit's SG13_dev PCells, and has its own configuration, signoff/LEAF.toml, which passes DRC and LVS in signoff and judges one row on the whole LNA with that leaf extracted (capacitance only) and the other leaves from their schematics. signoff/baltrin.toml lists every leaf with its layout, so every row there is judged on the extracted core. The coils stay lumped in the top level, and the top-level wires between the leaves stay estimated loads.

| Leaf | Drawn matching |
|---|---|
| input_stage | 40 fingers of 4 um in one row, tie ring |
| gain_stage | cascode M3 stacked on M2 strip for strip, tie ring |
| buffer | M6, M5 and M4 stacked on one finger pitch, OUT between them |
| notch | bank unit cells in the common-centroid row 2 1 2 0 2 1 2, pair A S T S A with dummies, tail units in a common centroid, MN1 among MN2A to MN2D, interleaved PMOS mirror |
| bias | interleaved mirror and precharge PMOS rows, each clamp beside its replica |

The leaves' sizes and pictures are in the datasheet.

## Set-up

You need the IHP SG13G2 kit under PDK_ROOT, xschem, KLayout, Magic, Netgen, ngspice with OSDI support, Icarus Verilog, the OpenROAD flow scripts under FLOW_HOME with Yosys and OpenROAD, and `signoff`, the project's sign-off tool. Python packages are in requirements.txt.

| Command | What it does |
|---|---|
| `make` | netlists and draws the leaves, then runs every bench at the typical corner |
| `make test` | runs the Python tests, then `signoff run` on signoff/baltrin.toml and each leaf's configuration, and prints signoff/pending |
| `make crossings` | runs each leaf's shortest bench at the crossings outside CI and writes doc/crossings.md |
| `make datasheet` | runs the benches behind the datasheet's curves at the five corners, writes Touchstone files into build/touchstone/ and redraws doc/datasheet_*.png |
| `make pictures` | writes the layout pictures in doc/ |
| `make logic` | runs the search logic's bench and reset test in Icarus |
| `make flow` | runs the kit's stock OpenROAD flow on the search logic into build/flow/ and prints its figures |
| `make model-parameters` | reruns the model bench at the five corners and stores the parameter sets that the logic bench reads |
| `signoff sim signoff/baltrin.toml BENCH --corner C` | runs one bench at one corner while you work |

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make test` prints.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project; the check named must then fail.

| Fault | Slip | Caught by |
|---|---|---|
| input_stage_last_strip | the last source strip of M1 left off the RFIN bus | LVS of input_stage |
| coupling_capacitor_length | Cc entered at a tenth of its length | model_gain at every corner |
| notch_tail_clamp_enable | the tail gate line's clamp driven by the enable instead of its inverse | tail_sparam |
| search_clock_gate_enable | the search logic's clock gate enabled by the synchronised EN alone | logic_bench |

## CI

CI runs `.ci/run`, which installs the Python packages and runs `make test`.

The CI run of the Results, on a fresh clone of commit 2d8a7bc with an empty HOME, took 25 min 12 s on a machine with 8 cores and nothing else running, 25 min 9 s of it in `make test`, and ended with exit 0. Its runs took 175 CPU minutes in all. Every bench was slower than in the CI run of commit e4da304 (16 min 41 s, 114 CPU minutes), the flow bench, which no analog change touches, by half (3.4 CPU minutes against 2.3), so the machine was slower in this run. The trim bench at tt alone took 23 s on the unit-cell bank and 28 s on the bank before it, each a `signoff sim` with nothing else running. signoff starts the whole LNA's runs in the order of the rows in the specification's limits, whatever the order of the benches in signoff/baltrin.toml, so wakeup, the longest, starts about 8 minutes into the spec check and runs into its last minute.

CPU minutes of each bench per corner in that run, from its run folders (`python3 -m baltrin.bench_times`, which `.ci/run` calls at its end), with the 8 cores shared among every configuration's runs; a count in brackets is the runs of a mismatch row. The logic and flow benches run once, and are listed under tt:

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Total |
|---|---|---|---|---|---|---|
| wakeup | 12.4 | 11.8 | 12.0 | 11.3 | 11.5 | 59.0 |
| function | 4.7 | 4.7 | 4.6 | 4.7 | 4.5 | 23.2 |
| trim | 5.2 (11) | 0.5 | 5.1 (11) | 0.5 | 0.5 | 11.8 |
| startup | 1.6 | 1.6 | 1.5 | 1.9 | 1.7 | 8.3 |
| kick | 1.5 | 1.7 | 1.6 | 1.6 | 1.7 | 8.0 |
| loop | 1.4 | 1.3 | 1.2 | 1.2 | 1.2 | 6.3 |
| model | 1.1 | 1.5 | 1.4 | 0.9 | 1.1 | 6.1 |
| stability | 0.3 | 0.3 | 0.4 | 3.8 (11) | 0.4 | 5.2 |
| flow | 3.4 | | | | | 3.4 |
| sparam | 0.4 | 0.5 | 0.5 | 0.5 | 0.4 | 2.3 |
| noise | 0.4 | 0.5 | 0.4 | 0.4 | 0.4 | 2.1 |
| iip3 | 1.8 | | | | | 1.8 |
| power | 0.5 | | | | | 0.5 |
| powerdown | | | | | 0.2 | 0.2 |
| logic | under 0.05 | | | | | under 0.05 |
| model, fault coupling_capacitor_length | 0.9 | 1.1 | 1.0 | 0.8 | 0.8 | 4.5 |
| sparam, fault notch_tail_clamp_enable | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 1.5 |
| logic, fault search_clock_gate_enable | under 0.05 | | | | | under 0.05 |
| wakeup, bias leaf | 4.9 | 5.2 | 5.1 | 4.8 | 4.7 | 24.7 |
| trim, notch leaf | 0.2 | 0.4 | 0.2 | 0.3 | 0.3 | 1.4 |
| bank, notch leaf | 0.3 | 0.2 | 0.3 | under 0.05 | under 0.05 | 0.9 |
| stability, buffer leaf | 0.3 | 0.3 | 0.3 | 0.2 | 0.2 | 1.3 |
| sparam, gain_stage leaf | 0.3 | 0.3 | 0.2 | 0.2 | 0.2 | 1.2 |
| sparam, input_stage leaf | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 1.0 |

The wakeup bench, two transients of 225 ns at 10 ps steps a corner, takes over a third of the CPU time. Its step is the largest at which the kick bench's known-answer trap still passes, and its window is 5 ns before the edge, the 200 ns that the wake-up row allows and 20 ns for the final gain.
