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

The circuit is schematics. The layouts, the Verilog-A model and the layout fault are not built
yet; `signoff/pending` lists them with every figure not yet met.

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
| licurve | top cell, ports as above, and the estimated wire loads until layout |
| licurve_pnp | Q1 (2 units), Q2 (16 units) and Q3 (2 units) |
| licurve_rmatch | R1 (two strings of 48 short units), R2A and R2B (41 long units and a 31 um tail each), R_D (215 short units) |
| licurve_inpair | nfet_01v8 input pair, 300/3 um each |
| licurve_amp | tail and replica bias, input cascodes, lvt load, second stage, 16 pF Miller capacitor with a 46 kOhm zero resistor |
| licurve_mirror | core and output mirrors with their cascodes, bias copies, cascode biases, turnaround with its feedback, pull-up and I_C source |
| licurve_curv | divider of 2/19 um units with a level-shifted diode, its native cascode, 2 pF on din and the RANGE section |
| licurve_trim | base R_B of 136 units and a 1.072 um tail, tap string of 31 steps of 27 units, 5-level pfet_01v8_lvt tap mux and bit buffers |
| licurve_startup | core kick on the gate line with a tail boost, a conduction sense that sinks a little current from B while Q1 is off, and the divider's kick, which opens once the divider runs |

## Results

Schematic, from one `signoff run signoff/licurve.toml` and one `signoff run signoff/crossed.toml`
on this commit. The trim rows come from the trim search at each corner and supply, and the mismatch
rows from 20 fixed seeds at tt. No layout is extracted yet, so rows whose limit names the extracted
core hold the schematic for now.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| VREF at code 16, untrimmed | 1.185 to 1.215 V | 1.1992 V | tt | met |
| VREF at code 16, untrimmed | 1.170 to 1.230 V | 1.1989 to 1.2081 V | all corners | met |
| Trimmed VREF, mismatch run | 1.197 to 1.203 V | 1.1982 to 1.2018 V | all corners, 20 samples | met |
| Trim span down and up | 45 mV or more | 58.4 and 54.7 mV | tt, least | met |
| Range A box TC, trimmed | 20 ppm/C | 1.4 to 33.5 ppm/C | slow_cold misses (29.8, 33.5) | missed |
| Range B box TC, same code | 40 ppm/C | 6.2 to 28.9 ppm/C | all corners, both supplies | met |
| Range A box TC, trimmed (stretch) | 8 ppm/C | 2.98 ppm/C | tt | met |
| Range A, mismatch run (project) | 20 ppm/C | 0.50 to 19.6 ppm/C | tt, 20 samples | met |
| Range B, mismatch run (project) | 40 ppm/C | 4.4 to 16.5 ppm/C | tt, 20 samples | met |
| Output noise at 10 kHz | 450 nV/rtHz | 584 to 730 nV/rtHz | all corners | missed |
| Output noise at 10 kHz (stretch) | 200 nV/rtHz | 649 nV/rtHz | tt | missed |
| Supply rejection at 10 kHz | 40 dB | 41.8 to 45.9 dB | all corners | met |
| Phase margin, both ranges | 50 deg | 54.2 to 77.9 deg | all corners | met |
| Start-up after a 10 us ramp, both ranges | 20 us | 3.3 to 10.3 us | all corners | met |
| Supply current | 60 uA | 55.1 uA | tt | met |
| Model agreement | 1.5 mV | not built | | pending |
| Range A, crossed corners (project) | 20 ppm/C | 88.5 to 171 ppm/C | ss low R, ff high R | missed |
| Range B, crossed corners (project) | 40 ppm/C | 77.8 to 135 ppm/C | ss low R, ff high R | missed |
| Output cascode margin (project) | 0 mV or more | 45.2 mV | ff, 125 C, 1.71 V, code 0 | met |
| Tail margin (project) | 0 mV or more | 9.7 mV | ff, 125 C, 1.71 V | met |

The largest noise contributors at 10 kHz in a `.noise` run at tt (schematic, before the last
recentring) were the divider diode (460 nV/rtHz, nearly all flicker), each input device
(185 nV/rtHz), each Q1 unit (94 nV/rtHz) and each of the four divider output units (74 nV/rtHz).

`doc/design_notes.rst` keeps the failures met on the way and the two curvature runs at tt, and
`doc/design_review.rst` the review cases with their covers.

## Tools

The project needs ngspice 45, Python 3.11, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the machine. `make sim` and `make test` install NumPy and pytest
from PyPI first. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that all that failed is on the pending list.

## Use

    make sim     # installs what it imports, then the dc bench at tt, prints VREF
    make test    # installs what it imports, then what CI runs: the tests, signoff run on each
                 # configuration and the pending list; RUNTIME on 8 cores

Longer runs, outside CI:

| Target | Runs |
|---|---|
| `make long` | the trim search at every corner without mismatch, the crossed corners, the curvature runs and the start-up at slow_cold with codes 0 and 31 |
| `make crossings` | every bench once at slow_cold, ff at 125 C and 1.71 V, ss with low resistance and ff with high resistance, written to `doc/crossings.rst` |
| `make divider-law` | the divider bench at five corners and the circuit sweeps that the sizing reads, written to `tests/cases/` (17 minutes on one core) |
| `make netlists` | the generated resistor and ladder netlists |
