# Sapiq

Sapiq is a 2.4 GHz direct-conversion receive front-end for an IEEE 802.15.4 sensor node on IHP
SG13G2. A differential cascode LNA drives I and Q double-balanced Gilbert mixers whose rppd loads
carry binary-weighted rhigh shunts. At start-up a -35 dBm blocker 40 MHz from the LO is switched
off and on, a sense path compares the baseband DC in the two states, and a successive-approximation
search trims the shunts until the blocker no longer moves the DC. This nulls the mixers' second-order
leakage. The target is a calibrated IIP2 of +38 dBm or more over mismatch, from 1.08 to 1.32 V and
-40 to 105 C.

Every analog block is on transistors, and the mixer with both trim arrays is drawn and extracted
(`layout/mixer.py`). Both configurations simulate the extracted mixer in place of the schematic
one, for I and Q: `signoff/mixer.toml` checks its DRC, LVS and gain alone, and
`signoff/sapiq.toml` runs the whole front-end with it. The model, the controller and most of the
planted faults are not built yet, and `signoff/pending` lists them.

No block is self-biased, so no start-up row applies. The bias cell mirrors the bench's 20 uA
reference into every stage and the switch gates, and the latch is clocked. In a DC run at tt
outside CI with the reference at zero, every block but the latch drew 0.2 uA or less. The latch
drew 29 uA there because its operating point settles with the SR outputs half-way, which does not
depend on the reference.

## Block diagram

```
 bench: 100 ohm diff source + blocker (LO+40 MHz, gated by blk_en)
   |  off-chip Lg 10 nH (Q 70), bondwire 1 nH, pad C
   v
 rf_p/rf_n --> [lna] --ac--> [mixer I] --bb_ip/bb_in--> 3 pF loads (bench, cap_cmim)
               cal_en         ^  ^ trim_i[5:0]          |
                       \      lo_i                   [senselpf I] --+
                        +-> [mixer Q] --bb_qp/bb_qn--> 3 pF loads      |
                              ^  ^ trim_q[5:0]       [senselpf Q] --+--> [iqmux] -> [preamp] -> [latch] -> cmp
                              lo_q                                      sel_q       az          clk
 iref --> [bias] --> every stage and the switch gates
```

## Results

Figures are from the CI run (`.ci/run` on a clean clone) of commit 26417c4, and the CI run of
commit 43d64e3 printed the same figures. In both, `signoff/mixer.toml` ended SIGNOFF PASS and
`signoff/sapiq.toml` SIGNOFF OPEN. Corners: tt (1.2 V,
27 C), ss_hot (1.08 V, 105 C, wcs passives), ss_cold (1.08 V, -40 C, wcs), ff_cold (1.32 V, -40 C,
bcs). Nominal devices except where mismatch samples or draws are named. "Extracted" is the whole
front-end with both mixers drawn (layout of commit ec27de4) and extracted (Magic's netlist,
capacitance only, reduced by `make pex`) and every other block as schematic, with estimated loads
on the routing between blocks, which is not drawn. No figure here is from the model, which is not
built yet.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|---|
| Image rejection, least of 10 mismatch samples | 30 dB min | 38.7 dB | | | | extracted | rx |
| Image rejection, nominal devices | 30 dB min | 88.6 dB | 108.5 dB | 96.6 dB | 92.1 dB | extracted | rx |
| Conversion gain, lower of I and Q | 16 dB min | 20.9 dB | 19.9 dB | 21.8 dB | 21.0 dB | extracted | rx |
| Conversion gain, 10 mismatch samples | 16 dB min | 20.6 to 21.7 dB | | | | extracted | rx |
| Conversion gain, lower of I and Q, mixer's own configuration | 16 dB min | 20.9 dB | 19.9 dB | 21.8 dB | 21.0 dB | extracted | rx in mixer.toml |
| Supply current, receive mode | 12 mA max at tt | 7.48 mA | | | | extracted | rx |
| IIP3, worse of I and Q | -22 dBm min | -11.2 dBm | -11.5 dBm | -11.9 dBm | -10.9 dBm | extracted | twotone |
| Gain compression of one tone 10 dB above the test level | 1 dB max | 0.06 dB | 0.08 dB | 0.08 dB | 0.04 dB | extracted | twotone |
| IIP2, nominal devices (floor-limited bound) | none | +58.8 dBm or more | +58.7 dBm or more | +52.3 dBm or more | +58.4 dBm or more | extracted | twotone |
| S11, 2.4 to 2.4835 GHz | -10 dB max | -17.5 dB | -14.6 dB | -15.2 dB | -15.7 dB | extracted | sparam |
| LNA spot noise figure at 2.44 GHz | 4 dB max | 2.06 dB | 2.65 dB | 1.81 dB | 1.64 dB | extracted | noise |
| Trim range, either load | 3.3 % min | 4.72 % | 4.73 % | 3.62 % | 5.07 % | extracted | trim |
| Trim step against a load skew at the 20 MHz beat | 10 % max | 1.38 % | 1.48 % | 2.03 % | 1.17 % | extracted | trim |
| Wrong decisions, mixers to latch, both signs, I and Q | 0 | 0 | 0 | 0 | 0 | extracted | sense |
| Wrong decisions, sense path alone | 0 | 0 | 0 | 0 | 0 | schematic (no mixer) | sensepath |
| Least phase margin of the preamp's auto-zero loops | 60 degrees min | 97.6 | 96.5 | 82.2 | 97.1 | schematic (no mixer) | stability |
| Trim search, worse channel before and after (draw 21) | | +27.6 to +43.8 dBm | +32.1 to +42.5 dBm | +29.6 to +48.1 dBm | +26.5 to +42.9 dBm | extracted | worst |
| Trim search, lift of the worse channel | 15 dB min at tt | 16.1 dB | 10.4 dB | 18.5 dB | 16.3 dB | extracted | worst |
| Trim search, codes found, I and Q | | -10, 0 | -8, -1 | -13, -1 | -9, -1 | extracted | worst |
| Mixer core area | | 9,708 um2 | | | | layout | mixer.toml |

The calibrated IIP2 rows are open until the model exists. The worst bench runs the trim search on
transistors, on the largest-imbalance draw of the draw generator's own first-order estimate (draw
21, whose I mixer carries -1.58 % of imbalance), and none of its IIP2 figures is floor-limited. The
worse channel calibrates to +42.5 dBm or more at every corner. At tt and ss_cold the worse channel
before calibration is I and after it Q, so the lift is the difference of the two channels. At ss_hot the I channel stops at +42.5 dBm, which gives the least lift. The two-tone
floor next to DC bounds the nominal IIP2 at +52.3 dBm at ss_cold, under the +56 dBm design target
for the ceiling (`signoff/pending`, iip2_ceiling). signoff's label "met on the schematic" lists the
cells of the run that have no layout, which are every block but the mixer. `signoff/pending` lists
every row and part not met or built yet. The CI runs took 350.4 and 399.6 CPU minutes against a budget of 240
(doc/cpu-time.md), which `signoff/pending` lists too.

## Set-up and use

The two commands below need these tools on the machine, and `.ci/run` stops with a message if one
is missing:

| Tool | Used for |
|---|---|
| `signoff` | every simulation run and the sign-off itself |
| ngspice 45 | the testbenches |
| IHP SG13G2 PDK in `$PDK_ROOT` | models, PCells and the DRC and LVS decks |
| KLayout | drawing the mixer from the PDK's PCells (`make layout`) |
| Magic and Netgen | extraction and LVS of the drawn mixer, run by `signoff` |
| OpenVAF | compiling the Verilog-A model (`make model`) |
| Verilator | compiling calctrl for ngspice's d_cosim (`make cosim`, through `ngspice vlnggen`) |
| Icarus Verilog | the reset test of calctrl |
| Yosys with read_slang | the synthesis check of calctrl (`make rtl`) |
| GNU make, Python 3.11 | the Makefile, and the packages in `requirements.txt`, which `make` installs |

Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`.

On a fresh machine, one command runs the main job (the rx testbench at the typical corner):

    make rx

and one passes the tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make test

CI runs `.ci/run`, which checks the tools, runs `make test`, prints `signoff/pending` and gives
the wall time and the CPU time of its children. `make crossings` runs the shortest bench of each
block at the six crossings of the ranges (`signoff/crossings/crossings.toml`, doc/crossings.md),
and `make startup` the start-up study of doc/notes/startup.md (`signoff/study/startup.toml`).
Neither is part of CI.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block (bias, lna, mixer, calcap, senselpf, iqmux, preamp, latch) and the top level sapiq |
| `layout/` | the script that draws the mixer from the PDK's PCells (`make layout`), the reduction of Magic's netlist (`make pex`), the symmetry report and the picture script |
| `models/coil.sp` | lumped coil model, L with series R for its Q at 2.44 GHz |
| `benches/` | ngspice testbenches, bench parts (package, LO, sources, loads, the start at the switching average) and the FFT and intercept code |
| `model/` | the Verilog-A model (`sapiq.va`), its coefficient and sense-chain runs, the draws and their noise, the calibration of every draw with calctrl, the model bench and the worst bench |
| `rtl/` | calctrl, the calibration controller, and its wrapper for d_cosim |
| `tests/` | pytest tests of the measurement code, the logic bench's case file (`cases/`) and the planted faults (`faults/`) |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list; `crossings/` and `study/` hold the configurations run outside CI |
| `doc/` | design review table, CPU times, crossing runs, the layout picture and design notes |

## Polarities

| Signal | Meaning |
|---|---|
| cmp = 1 | (bb_p - bb_n) rose after az was released, at the latch's rising clock edge |
| trim bit 5 = 1 | the n load (bb_in, bb_qn) takes the shunts; 0 the p load |
| trim bits 4..0 | number of shunt units, binary weighted |
| az = 1 | the preamp stores its offsets; held high while the sense path is idle, as in receive mode |

A blocker raises the transconductors' common-mode current, so a lower p load lifts bb_p. The trim
search takes the sign bit from cmp at code zero and keeps a trial magnitude bit while cmp still
equals the sign.
