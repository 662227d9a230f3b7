# Baltrin

Baltrin is a 3.1 to 4.8 GHz low-noise amplifier for the receiver of a duty-cycled DS-UWB transceiver, in IHP SG13G2 with sg13_lv MOS, on 1.08 to 1.32 V from -40 to 85 C. A series Lf-Cf trap at the inter-stage node, Q-enhanced by a cross-coupled pair, puts 802.11a interference near 5.5 GHz below the band. A 3-bit cap_cmim bank trims the notch, and the pair's tail comes from a constant-gm loop referenced to the trap's loss, with a tail mirror that follows the trim code. The LNA powers down between bursts and wakes within tens of nanoseconds.

## Design

```
            VDD                  VDD                    VDD
             |                    |                      |
            Ld1                  Ld2                     |
             |        node A      |        node B        |
 RFIN --+-- M1 (CG) ----+----Cc--M2/M3 (cascode CS)--+--Cgo--M4 follower -- RFOUT
        |               |                                     |
       Ls               Lf                                   M5 sink
        |               |  node T
       VSS          Cf bank (TRIM2..0) ----- M5/M6 pair, tail from the constant-gm loop

 IREF, EN --> bias: mirrors, power-down switches, precharged bypass nodes
```

| Block | Source | Contents |
|---|---|---|
| input_stage | design/input_stage.sch | common-gate M1, matched by Ls |
| gain_stage | design/gain_stage.sch | cascode M2 and M3, loaded by Ld2 |
| notch | design/notch.sch | Cf bank and switches, cross-coupled pair, constant-gm loop, start-up, code-following tail |
| bias | design/bias.sch | reference mirrors, power-down switches, one-shot precharge of the bypass nodes |
| buffer | design/buffer.sch | source follower M4 with its sink and footer |
| top level | design/baltrin.spice | leaves, coils, coupling and decoupling capacitors, bias resistors |
| coil model | design/coil.spice | L with a series and a parallel resistor, Q of 10 at its design frequency |
| wire loads | design/wire_loads.spice | estimated capacitance of the top-level wires between the leaves |
| layouts | layout/LEAF.py, layout/draw.py | each leaf drawn with the kit's PCells, written to build/layout/LEAF.gds |

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | in | 50 ohm RF input, behind the 100 fF pad |
| RFOUT | out | output to the mixer input (2 kohm with 200 fF) |
| IREF | in | 20 uA reference current, switched off in power-down |
| EN | in | enable, high is on |
| TRIM2, TRIM1, TRIM0 | in | notch trim code, TRIM2 the most significant bit |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Trim procedure

Step the code from 0 to 7 with a 5.5 GHz tone at RFIN and keep the code with the lowest output. The trim bench runs exactly this procedure before it measures the notch.

## Results

Every figure below comes from the CI run's table (`make test` on a fresh clone, signoff/baltrin.toml), with all five leaves drawn and extracted for capacitance, the coils lumped and the top-level wires estimated. The worst corner is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot; mismatch figures are the worst of 10 fixed-seed samples. The margin is the worst figure's distance from the limit.

| Row | Limit | tt | Worst | Margin | Bench |
|---|---|---|---|---|---|
| S21, lowest in band | at least 10 dB | 15.9 dB | 14.1 dB (ss_hot) | 4.1 dB | sparam |
| S11, highest in band | at most -7 dB | -12.0 dB | -10.6 dB (ff_cold) | 3.6 dB | sparam |
| Noise figure, highest in band | at most 5.5 dB | 4.88 dB | 5.76 dB (ff_hot), 5.54 dB (ss_hot) | unmet, -0.26 dB | noise |
| Notch centre after trim | 5.3 to 5.7 GHz | 5.551 GHz | 5.506 to 5.572 GHz | 128 MHz | trim |
| Notch depth after trim | at least 20 dB | 23.5 dB | 22.7 dB (ss_hot), 22.4 dB with mismatch | 2.4 dB | trim |
| Signal-to-interferer improvement | at least 20 dB | 22.0 dB | 21.1 dB (ss_hot) | 1.1 dB | function |
| Wake-up | at most 200 ns | 19 ns | 64 ns (ss_cold) | 136 ns | wakeup |
| Active power | at most 14 mW | 11.4 mW | | 2.6 mW | power |
| Power-down current at ff_hot | at most 5 uA | | 0.87 uA | 4.1 uA | powerdown |
| Rollett K, lowest over codes | at least 1 | 5.57 | 3.68 (ff_cold), 2.07 with mismatch | 1.07 | stability |
| Kick residual | at most -40 dB | -139.9 dB | -135.2 dB (ss_cold) | 95 dB | kick |
| Start-up tail ratio | 0.9 to 1.1 | 1.000 | 0.9997 (ss_hot) | 0.10 | startup |
| Loop step ripple | at most -40 dB | -57.0 dB | -48.5 dB (ss_hot) | 8.5 dB | loop |
| IIP3 at 4 GHz, stretch | at least -12 dBm | -22.3 dBm | | unmet | iip3 |

Each leaf's own configuration also passed DRC, LVS and its row in the same run; input_stage's planted layout fault, an M1 source strip left off the RFIN bus, was caught by LVS.

The design targets that were set for margin after drawing are a noise figure of at most 5.2 dB and a notch depth and signal-to-interferer improvement of at least 22 dB at every corner and sample. The depth target is reached; the noise-figure target only at tt, ss_cold and ff_cold; the improvement target only at tt, ff_cold and ff_hot. The noise figure at ff_hot and ss_hot misses the specification and stands on the pending list with its three recorded attempts (Design failures, Noise figure at the band edge), as do the model row, the datasheet and the two planted circuit faults. Everything still open is in signoff/pending, which CI prints. The crossings outside CI are in Crossings, and the band-edge noise sources in Noise budget.

## Layout

Each leaf is drawn by its own module under layout/, run through layout/draw.py in KLayout with the kit's SG13_dev PCells, and has its own configuration, signoff/LEAF.toml, which passes DRC and LVS in signoff and judges one row on the whole LNA with that leaf extracted (capacitance only) and the other leaves from their schematics. signoff/baltrin.toml lists every leaf with its layout, so every row there is judged on the extracted core. The coils stay lumped in the top level, and the top-level wires between the leaves stay estimated loads.

| Leaf | Size | Drawn matching | Picture |
|---|---|---|---|
| input_stage | 25 x 7 um | 40 fingers of 4 um in one row, tie ring | doc/layout_input_stage.png |
| gain_stage | 25 x 13 um | cascode M3 stacked on M2 strip for strip, tie ring | doc/layout_gain_stage.png |
| buffer | 27 x 21 um | M6, M5 and M4 stacked on one finger pitch, OUT between them | doc/layout_buffer.png |
| notch | 79 x 74 um | pair A S T S A with dummies, tail units in a common centroid, MN1 among MN2A to MN2D, interleaved PMOS mirror | doc/layout_notch.png |
| bias | 72 x 69 um | interleaved mirror and precharge PMOS rows, each clamp beside its replica | doc/layout_bias.png |

## Set-up

You need the IHP SG13G2 kit under PDK_ROOT, xschem, KLayout, Magic, Netgen, ngspice with OSDI support, and `signoff`, the project's sign-off tool. Python packages are in requirements.txt.

| Command | What it does |
|---|---|
| `make` | netlists and draws the leaves, then runs every bench at the typical corner |
| `make test` | runs the Python tests, then `signoff run` on signoff/baltrin.toml and each leaf's configuration, and prints signoff/pending |
| `make crossings` | runs each leaf's shortest bench at the crossings outside CI and writes doc/crossings.md |
| `make pictures` | writes the layout pictures in doc/ |

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

CI runs `.ci/run`, which installs the Python packages and runs `make test`.

The whole CI run on a fresh clone with an empty HOME took 23 min on 8 cores and ended with exit 0: SIGNOFF OPEN for signoff/baltrin.toml, with the noise figure and the model row open, and SIGNOFF PASS for each leaf's configuration.
