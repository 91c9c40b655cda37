# Licurve

Licurve is a curvature-corrected 1.200 V bandgap reference on SKY130 for the laser-driver bias DAC
and receiver ADC of an optical-link transceiver. A Banba core of pnp_05v5 devices at 2:16 sets a
PTAT current with a small CTAT share. A self-biased divider of wide, long nfet_01v8 units sets a
correction current I_C whose temperature shape comes from carrier mobility, and a turnaround
sources I_C into TOP. The output branch's a * I_core enters the ladder at its base R_B and I_C at
TOP, so the 32-tap string carries I_C alone and the trim scales the correction (knob share f = 0).
VREF is VBE3 plus a polynomial in T whose quadratic term cancels that of VBE. A RANGE pin switches
one section of the divider: Range A is flattest from 0 to 70 C, Range B from -40 to 125 C. A 5-bit
trim picks the tap at 27 C in Range A, and Range B keeps that code.

The three matched cells of the core (the pnp array, the matched resistors and the input pair) are
drawn and extracted, and the whole-IP runs simulate their extracted netlists with the other cells'
schematics. A Verilog-A model (`model/licurve.va`), compiled with OpenVAF, takes its parameters from
transistor runs at each corner and agrees with the transistors within 0.13 mV across Range B.
`doc/datasheet.rst` gives every figure with its source. `signoff/pending` lists every figure not
yet met.

## Block diagram

    VDD ──┬────────────────┬──────────────────────┬──────────────────┐
       [ cascoded PMOS mirrors on the gate line pg ]   [ turnaround tn ]     │
          │A        │B        │ a*I_core                ▲ I_C into TOP       │
      Q1 ║R2A   R1 ║R2B       │                  TOP ◄──┤                    │
          │     Q2 x8         │            [tap string] ── VREF (tap mux, TRIM[4:0])
    A, B ─► [inpair] ─► [amp] ─► pg        base ◄─┘  [curv: divider, R_D, RANGE]
                              [startup: core kick, divider kick]
                                     [R_B] ── Q3 (diode pnp) ── VSS

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground and substrate |
| vref | output | 1.200 V after trim, into 5 pF |
| range | input | 0 selects Range A, 1 selects Range B, 1.8 V CMOS level |
| trim0 to trim4 | input | binary trim code, trim4 is the MSB, VREF rises with the code, code 16 is the centre |

## Cells

One subcircuit per file in `blocks/`, each device with the reason for its size beside it.
`licurve_rmatch.spice` and `licurve_trim.spice` are typed out by `tools/gen_rmatch.py` and
`tools/gen_trim.py` (`make netlists`); the other cells are hand-written.

| Cell | Contents |
|---|---|
| licurve | top cell, ports as above, and estimated loads for the routing between the cells |
| licurve_pnp | Q1 (2 units), Q2 (16 units) and Q3 (2 units) |
| licurve_rmatch | R1 (two strings of 48 short units), R2A and R2B (41 long units and a 31 um tail each), R_D (215 short units) |
| licurve_inpair | nfet_01v8 input pair, 300/3 um each |
| licurve_amp | tail of 8.1 uA and replica bias, input cascodes, lvt load, second stage, 21.6 pF Miller capacitor with a 49 kOhm zero resistor |
| licurve_mirror | core and output mirrors with their cascodes, bias copies, cascode biases, turnaround with its feedback, pull-up and I_C source |
| licurve_curv | divider of 2/19 um units with a level-shifted diode, its native cascode, 2 pF on din and the RANGE section |
| licurve_trim | base R_B of 136 units and a 1.072 um tail, tap string of 31 steps of 27 units, 5-level pfet_01v8_lvt tap mux and bit buffers |
| licurve_startup | core kick on the gate line with a tail boost, a conduction sense that sinks a little current from B while Q1 is off, and the divider's kick into the divider diode's drain, which opens once the divider runs |

## Views

| Cell | Schematic | Layout | DRC | LVS | Extracted netlist | Model |
|---|---|---|---|---|---|---|
| licurve | done | not drawn | not run | not run | none | done (`model/licurve.va`) |
| licurve_pnp | done | done | done | done | done | none |
| licurve_rmatch | done | done | done | done | done | none |
| licurve_inpair | done | done | done | done | done | none |
| licurve_amp | done | not drawn | not run | not run | none | none |
| licurve_mirror | done | not drawn | not run | not run | none | none |
| licurve_curv | done | not drawn | not run | not run | none | none |
| licurve_trim | done | not drawn | not run | not run | none | none |
| licurve_startup | done | not drawn | not run | not run | none | none |

The model describes the whole reference, so it stands only on the top cell. The cells that are not
drawn are simulated from their schematics, with estimated wire loads between the cells.

## Model

`model/licurve.va` is one Verilog-A module with the top cell's ports, compiled by `make model` into
`build/licurve.osdi`. The model bench (`python3 -m licurve.model`, bench `model` in
`signoff/licurve.toml`) fits it at each corner from transistor runs of the same corner, the ladder
block alone and the whole circuit in both ranges, and compares it with a Range B sweep of the
transistors at the trimmed code. `make model-sweeps` runs that bench at the three corners, writes
the fitted cards to `model/licurve_CORNER.lib` and the long sweeps (0.1 C steps, 10 Hz to 100 MHz,
1 Hz to 10 MHz, 1.6 to 2.0 V) to `doc/data/`.

## Layout

`tools/layout.py` draws the three matched cells with klayout.db, reading the kit's fixed pnp cell
from `$PDK_ROOT` at build time (`make layout`, GDS in `build/layout/`, none committed). Each cell
has its own sign-off configuration of kind analog, and `make extracted` writes the netlists that
the whole-IP benches use. `doc/layout.rst` describes the floorplans.

| Cell | Floorplan | Area | Extracted wiring | Row on its own bench |
|---|---|---|---|---|
| licurve_pnp | 7 x 6 kit units, Q1 and Q3 at the centre, point-symmetric, a ring of 22 dummies | 1885 um2 | 71 fF | delta VBE over VT ln 8 of 1.0127 to 1.0157 (limit 1.000 to 1.020) |
| licurve_rmatch | R1 and R_D interleaved in 12 rows of 28 short bars, R2A and R2B alternating in 84 long bars, dummies at every row end | 13324 um2 | 1258 fF | R2A/R2B - 1 below 0.001 ppm (limit 108 ppm) |
| licurve_inpair | two rows of twelve 25/3 um fingers, ABBA, the lower row turned 180 degrees, dummy fingers and a tap ring | 3725 um2 | 230 fF | systematic offset below 0.00001 uV (limit 15 uV) |

All three show zero DRC errors in KLayout and Magic and an LVS match (`signoff run` of each
configuration; the figures are from the extracted cells). The plots are drawn from the GDS by
`make layout-plots`.

![licurve_pnp](doc/layout_pnp.png)
![licurve_rmatch](doc/layout_rmatch.png)
![licurve_inpair](doc/layout_inpair.png)

## Results

Whole IP with the three drawn cells simulated from their extracted netlists (capacitance only) and
the other cells from their schematics. Every row comes from `.ci/run` on a clean clone of commit
a2b5c30: the licurve rows, the model rows among them, from its `signoff run signoff/licurve.toml`,
and the crossed rows from its `signoff run signoff/crossed.toml`. The trim rows come from the trim
search at each corner and supply, and the mismatch rows from 20 fixed seeds at each of tt, slow_cold
and fast_hot. The noise and start-up rows read each corner's trimmed code, from a search at 27 C and
1.8 V. The model rows come from the model bench at each corner, which `make model-sweeps` also runs.
The datasheet carries the same figures.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| VREF at code 16, untrimmed | 1.185 to 1.215 V | 1.2000 V | tt | met |
| VREF at code 16, untrimmed | 1.170 to 1.230 V | 1.1967 to 1.2217 V | three corners | met |
| Trimmed VREF, mismatch run | 1.197 to 1.203 V | 1.1980 to 1.2018 V | three corners, 20 samples each | met |
| Trim span down and up | 45 mV or more | 48.2 and 45.2 mV | slow_cold, least | met |
| Range A box TC, trimmed | 20 ppm/C | 0.9 to 26.8 ppm/C | fast_hot misses (24.8, 26.8) | missed |
| Range B box TC, same code | 40 ppm/C | 4.0 to 35.8 ppm/C | three corners, both supplies | met |
| Range A box TC, trimmed (stretch) | 8 ppm/C | 0.29 ppm/C | tt | met |
| Output noise at 10 kHz, trimmed code | 450 nV/rtHz | 332 to 393 nV/rtHz | three corners | met |
| Output noise at 10 kHz (stretch) | 200 nV/rtHz | 358 nV/rtHz | tt | missed |
| Supply rejection at 10 kHz | 40 dB | 43.7 to 44.4 dB | three corners | met |
| Phase margin, both ranges | 50 deg | 67.3 to 77.3 deg | three corners | met |
| Start-up after a 10 us ramp, both ranges | 20 us | 4.8 to 12.9 us | three corners | met |
| Supply current | 60 uA | 51.7 uA | tt | met |
| Model agreement, Range B (model bench) | 1.5 mV | 0.12 to 0.13 mV | three corners | met |
| Range A, mismatch run (project) | 20 ppm/C | 1.9 to 49.5 ppm/C, 19 of 60 over | three corners | missed |
| Range B, mismatch run (project) | 40 ppm/C | 4.1 to 51.2 ppm/C, 7 of 60 over | three corners | missed |
| Range A, crossed corners (project) | 20 ppm/C | 3.1 to 18.0 ppm/C | ss low R, ff high R, both supplies | met |
| Range B, crossed corners (project) | 40 ppm/C | 4.9 to 16.7 ppm/C | ss low R, ff high R, both supplies | met |
| Divider loop peak (project) | -3 dB or less | -3.49 to -3.23 dB | six corners, both ranges | met |
| Divider kick current (project) | 1 nA | 0.3 pA | fast_hot, most | met |
| False state, -1 mV offset, clamp released (project) | 1.15 to 1.25 V | 1.178 to 1.214 V | six corners, both ranges | met |
| Supply rejection, ff at 125 C and 1.71 V (project) | 40 dB | 40.1 dB | | met |
| Output noise, ss and high R at 125 C (project) | 450 nV/rtHz | 433.5 to 434.8 nV/rtHz | both supplies and ranges, code 18 | met |
| Phase margin, ff at -40 C and 1.71 V (project) | 50 deg | 63.2 and 63.9 deg | both ranges | met |
| Start-up, ss and high R at -40 C, 1.80 to 1.89 V (project) | 20 us | 10.3 to 11.7 us | both ranges, code 18 | met |
| Headroom margins, die that needs code 0 (project) | 50 or 100 mV over VDS,sat | 50.7 mV (tail) to 407 mV | 125 C and 1.71 V, ff and ss | met |
| Model, Range A box TC (project) | 20 ppm/C | 2.8 to 23.9 ppm/C | fast_hot misses | missed |
| Model, Range B box TC (project) | 40 ppm/C | 5.4 to 36.5 ppm/C | three corners | met |
| Model, output noise at 10 kHz (project) | 450 nV/rtHz | 332 to 392 nV/rtHz | three corners | met |
| Model, supply rejection at 10 kHz (project) | 40 dB | 43.2 to 44.4 dB | three corners | met |

The noise is highest with slow transistors and high resistance at 125 C. There the input pair
leads it (264 nV/rtHz at VREF, 37% of the power, most of it thermal), followed by the core mirror
units, the turnaround and Q1 (`.noise` contributions with the drawn cells extracted, design notes).

`doc/design_notes.rst` keeps the failures met on the way and the two curvature runs at tt, and
`doc/design_review.rst` the review cases with their covers.

## Tools

The project needs ngspice 45, OpenVAF, Python 3.11 with KLayout's Python module, the SKY130 kit
under `$PDK_ROOT`, Magic and netgen, and `signoff`, the sign-off command installed on the machine.
`make sim` and `make test` install NumPy, pytest and matplotlib from PyPI first, then draw the
layouts and extract them, and `make test` compiles the model. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that all that failed is on the pending list.

## Use

    make sim     # installs what it imports, draws and extracts the layouts, then the dc bench at tt
    make test    # installs what it imports, then what CI runs: the layouts and their extraction,
                 # the tests, signoff run on each configuration and the pending list;
                 # about 35 minutes on 8 cores (42 minutes for .ci/run on commit a2b5c30,
                 # beside make crossings on two more cores)

Longer runs, outside CI:

| Target | Runs |
|---|---|
| `make long` | the trim search at every corner without mismatch, the crossed corners, the curvature runs, the start-up at slow_cold with codes 0 and 31, and `make startup-crossings` |
| `make startup-crossings` | the start-up bench at every crossing of tt, ss and ff with 1.71 and 1.89 V and -40, 27 and 125 C, and at ss, -40 C and 1.80 to 1.89 V at its step and at half of it, both ranges, written to `doc/data/startup_crossings.csv` |
| `make crossings` | every bench but the model bench once at slow_cold, ss at 125 C, ff at 125 C and at -40 C at 1.71 V, ss at -40 C and 1.89 V, ss with low resistance and ff with high resistance, written to `doc/crossings.rst` (42 minutes on 2 cores beside .ci/run) |
| `make divider-law` | the divider bench at five corners and the circuit sweeps that the sizing reads, written to `tests/cases/` (17 minutes on one core) |
| `make netlists` | the generated resistor and ladder netlists |
| `make layout-plots` | the layout plots in `doc/` |
| `make model` | the Verilog-A model, compiled into `build/licurve.osdi` (also part of `make test`) |
| `make model-sweeps` | the model bench at the three corners, the fitted cards and the model's long sweeps in `doc/data/` (about 5 minutes on 3 cores) |
| `make area` | the area of the drawn cells and an estimate for the others |
| `make datasheet-data` | the trim, noise, supply rejection and start-up benches on the transistors at the three corners, their curves written to `doc/data/` (about 16 minutes on 2 cores) |
| `make datasheet-plots` | the datasheet's plots in `doc/`, from `doc/data/` alone |
