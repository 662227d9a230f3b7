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
       Ls               Lf                                    sink
        |               |  node T
       VSS          Cf bank (TRIM2..0) ----- M5/M6 pair, tail from the constant-gm loop

 IREF, EN --> bias: mirrors, power-down switches, precharged bypass nodes
```

@@RESULTS@@

## Blocks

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
| model | baltrin/model.py, baltrin/model_bench.py | gain, noise figure and notch against frequency, code and temperature, fitted from block benches |
| benches | benches/ | plain ngspice decks, one per bench of signoff/baltrin.toml; the trim and model benches are Python commands |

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
| notch | pair A S T S A with dummies, tail units in a common centroid, MN1 among MN2A to MN2D, interleaved PMOS mirror |
| bias | interleaved mirror and precharge PMOS rows, each clamp beside its replica |

The leaves' sizes and pictures are in the datasheet.

## Set-up

You need the IHP SG13G2 kit under PDK_ROOT, xschem, KLayout, Magic, Netgen, ngspice with OSDI support, and `signoff`, the project's sign-off tool. Python packages are in requirements.txt.

| Command | What it does |
|---|---|
| `make` | netlists and draws the leaves, then runs every bench at the typical corner |
| `make test` | runs the Python tests, then `signoff run` on signoff/baltrin.toml and each leaf's configuration, and prints signoff/pending |
| `make crossings` | runs each leaf's shortest bench at the crossings outside CI and writes doc/crossings.md |
| `make datasheet` | runs the benches behind the datasheet's curves at the five corners, writes Touchstone files into build/touchstone/ and redraws doc/datasheet_*.png |
| `make pictures` | writes the layout pictures in doc/ |
| `signoff sim signoff/baltrin.toml BENCH --corner C` | runs one bench at one corner while you work |

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make test` prints.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project; the check named must then fail.

| Fault | Slip | Caught by |
|---|---|---|
| input_stage_last_strip | the last source strip of M1 left off the RFIN bus | LVS of input_stage |
| coupling_capacitor_length | Cc entered at a tenth of its length | model_gain at every corner |
| notch_tail_clamp_enable | the tail gate line's clamp driven by the enable instead of its inverse | tail_sparam |

## CI

CI runs `.ci/run`, which installs the Python packages and runs `make test`.

The last CI run on a fresh clone with an empty HOME took 33 min on 8 cores, with nothing else running, and ended with exit 0: SIGNOFF OPEN for signoff/baltrin.toml, with only the noise figure open, and SIGNOFF PASS for each leaf's configuration. Its spec check took 25 min and the two circuit faults 4 min, so the run is over the 30 minute aim.
