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
`signoff/sapiq.toml` runs the whole front-end with it. The calibration runs on a
baseband-equivalent Verilog-A model (`model/sapiq.va`) with the controller, calctrl
(`rtl/calctrl.sv`), beside it through ngspice's d_cosim, one model and one controller for each of
200 mismatch draws, with coefficients that transistor runs of the front-end, the mixer and the sense chain give
at each corner. The model's worst draw is then calibrated on transistors by calctrl's rule, with
the draw's own sense noise, in the same calibration bench. The
controller's flow through OpenROAD and the datasheet are not built yet, and `signoff/pending`
lists them.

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
 clk 20 MHz, rst_n, start, cmp --> [calctrl] --> trim_i, trim_q, cal_en, sel_q, az, blk_en, done
```

## Results

Figures are from the CI run (`.ci/run` on a clean clone) of commit 4e20afe. There
`signoff/mixer.toml` ended SIGNOFF PASS, and `signoff/sapiq.toml` passed 21 of 24 spec items and
ended SIGNOFF OPEN on the three rows of calctrl's flow, which is not built; every open item is in
`signoff/pending`. Corners: tt (1.2 V, 27 C),
ss_hot (1.08 V, 105 C, wcs passives), ss_cold (1.08 V, -40 C, wcs), ff_cold (1.32 V, -40 C, bcs).
Nominal devices except where mismatch samples or draws are named. "Extracted" is the whole
front-end with both mixers drawn (layout of commit ec27de4) and extracted (Magic's netlist,
capacitance only, reduced by `make pex`) and every other block as schematic, with estimated loads
on the routing between blocks, which is not drawn. "Model" is the Verilog-A model with calctrl
beside it, with coefficients from transistor runs (extracted mixer) at the same corner.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|---|
| Image rejection, least of 10 mismatch samples | 30 dB min | 39.7 dB | | | | extracted | rx |
| Image rejection, nominal devices | 30 dB min | 94.5 dB | 108.5 dB | 103.7 dB | 97.0 dB | extracted | rx |
| Conversion gain, lower of I and Q | 16 dB min | 21.0 dB | 19.9 dB | 21.8 dB | 21.0 dB | extracted | rx |
| Conversion gain, 10 mismatch samples | 16 dB min | 20.5 to 21.7 dB | | | | extracted | rx |
| Conversion gain, lower of I and Q, mixer's own configuration | 16 dB min | 21.0 dB | 19.9 dB | 21.8 dB | 21.0 dB | extracted | rx in mixer.toml |
| Supply current, receive mode | 12 mA max at tt | 7.48 mA | | | | extracted | rx |
| IIP3, worse of I and Q | -22 dBm min | -11.0 dBm | -11.3 dBm | -11.7 dBm | -10.7 dBm | extracted | twotone |
| Gain compression of one tone 10 dB above the test level | 1 dB max | 0.06 dB | 0.08 dB | 0.08 dB | 0.04 dB | extracted | twotone |
| IIP2, nominal devices (floor-limited bound) | none | +61.1 dBm or more | +60.1 dBm or more | +56.9 dBm or more | +59.7 dBm or more | extracted | twotone |
| S11, 2.4 to 2.4835 GHz | -10 dB max | -17.5 dB | -14.6 dB | -15.2 dB | -15.7 dB | extracted | sparam |
| LNA spot noise figure at 2.44 GHz | 4 dB max | 2.06 dB | 2.65 dB | 1.81 dB | 1.64 dB | extracted | noise |
| Trim range, either load | 3.3 % min | 4.72 % | 4.73 % | 3.62 % | 5.07 % | extracted | trim |
| Trim step against a load skew at the 20 MHz beat | 10 % max | 1.38 % | 1.48 % | 2.03 % | 1.17 % | extracted | trim |
| Wrong decisions, mixers to latch, both signs, I and Q, a reference step for the blocker | 0 | 0 | 0 | 0 | 0 | extracted | sense |
| Wrong decisions, sense path alone, no blocker started or stopped around az | 0 | 0 | 0 | 0 | 0 | schematic (no mixer) | sensepath |
| Wrong decisions, sense path with the blocker's beat started one clock after az falls, +-1.25 codes at 0 and 180 degrees | 0 | 0 | 0 | 0 | 0 | schematic (no mixer) | calibration |
| Error that the blocker's stop and start leave at the latch, worst phase | | 4.54 uV, 0.141 code | 9.42 uV, 0.458 code | 10.92 uV, 0.407 code | 0.92 uV, 0.024 code | schematic (no mixer) | calibration |
| Least phase margin of the preamp's auto-zero loops | 60 degrees min | 97.6 | 96.5 | 82.2 | 97.1 | schematic (no mixer) | stability |
| Calibrated IIP2, least of draws 1 to 100 | +38 dBm min | +44.3 dBm | +44.1 dBm | +46.5 dBm | +43.3 dBm | model | calibration |
| Calibrated IIP2, least of draws 1 to 100 (stretch) | +50 dBm min | +44.3 dBm | +44.1 dBm | +46.5 dBm | +43.3 dBm | model | calibration |
| Clock cycles to calibrate both mixers, most of draws 1 to 100 | 40,000 max | 35,392 | 36,274 | 35,833 | 34,951 | model | calibration |
| Frozen code within one code of the IIP2 peak, draws 1 to 200 (stretch) | 95 % min | 99.5 % | 82.0 % | 95.5 % | 99.5 % | model | calibration |
| Uncalibrated IIP2, least of draws 1 to 100 (draw 100 at every corner) | | +26.7 dBm | +29.0 dBm | +27.4 dBm | +26.0 dBm | model | calibration |
| Conversion gain, model (rx on transistors) | | 21.1 dB (21.0) | 20.1 dB (19.9) | 22.0 dB (21.8) | 21.2 dB (21.0) | model (extracted) | calibration (rx) |
| IIP3, model (twotone on transistors) | within 1 dB of twotone | -11.0 dBm (-11.0) | -11.3 dBm (-11.3) | -11.7 dBm (-11.7) | -10.8 dBm (-10.7) | model (extracted) | calibration (twotone) |
| Sense noise a sample, estimate from .noise | | 28.6 uV | 29.0 uV | 27.1 uV | 27.4 uV | schematic and extracted mixer | calibration |
| Blocker tone at the mixer outputs, calibration mode, peak to peak | 0.10 V at 1.08 V | 92 mV | 69 mV | 89 mV | 109 mV | extracted | calibration |
| Worst draw (100), worse channel before and after its own trim search | +38 dBm min after | +27.4 to +46.4 dBm | +31.1 to +46.6 dBm | +28.9 to +45.6 dBm | +26.5 to +43.1 dBm | extracted | calibration |
| Least-calibrated draw of the model (8), worse channel before and after its own trim search | +38 dBm min after | | +33.0 to +50.1 dBm, lift 17.1 dB | | | extracted | calibration |
| Worst draw, lift | 15 dB min at tt | 19.0 dB | 15.4 dB | 16.7 dB | 16.7 dB | extracted | calibration |
| Worst draw, uncalibrated IIP2, model against transistors | 3 dB max | 0.69 dB | 2.13 dB | 1.55 dB | 0.45 dB | model and extracted | calibration |
| Worst draw, codes found on transistors (model's), I and Q | | +12 (+13), -6 (-8) | +11 (+12), -5 (-8) | +15 (+17), -7 (-10) | +11 (+11), -5 (-7) | extracted (model) | calibration |
| Worst draw, comparisons taken on transistors, I and Q | | 33, 32 | 36, 34 | 31, 33 | 30, 31 | extracted | calibration |
| Worst draw, model's DC null and IIP2 peak against the transistors', worse mixer | half a code (own row) | 1.70, 1.43 codes | 2.72, 1.60 codes | 2.81, 2.17 codes | 1.11, 1.07 codes | model and extracted | calibration |
| Worst draw, decision runs' resolution, worse mixer | a tenth of a code (own row) | 0.023 code | 0.040 code (draw 8: 0.085) | 0.102 code | 0.063 code | extracted | calibration |
| Failures of the logic bench, 4 draws with close votes | 0 | 0 | | | | model and calctrl | logic |
| Outputs unknown after reset | 0 | 0 | | | | calctrl in Icarus | logic |
| Mixer core area | | 9,708 um2 | | | | layout | mixer.toml |

The worst draw is the model's lowest uncalibrated draw of draws 1 to 100, draw 100 at every
corner. The calibration bench calibrates it on transistors by calctrl's rule, each decision up to
seven comparisons of the measured shift plus the draw's sense offset, the error that the
blocker's stop and start leave in the sense path and its own seeded noise at calctrl's instants
(doc/notes/search-noise.md). The shift is the mean of two blocker starts half a blocker period
apart, which measures the IM2 shift at the mixer alone. The edges' error comes from sense-path
runs at phases 0 and 180 degrees (doc/notes/sense-onset.md), and each channel takes the sign that
calibrated it lower on the model. The model calibrates each draw twice, with the lowest and the
highest of that error in both channels, and keeps for each channel the lower result. With that
error the frozen code at ss_hot lies within one code of the IIP2 peak on 82 % of draws 1 to 200,
so that stretch row is not met there. At ss_hot, where the model's margin is least, the model's
least-calibrated draw (draw 8) also runs on transistors, the row's calibrated IIP2 is the lower
of the two, and its lift is printed apart. The model's sense noise is an estimate from .noise runs
(doc/notes/sense-noise.md). The model's gain and IIP3 come from a two-tone run of the whole
front-end at the corner (doc/notes/model-iip3.md), and its IIP3 lies within 0.6 dB of the twotone
bench at every corner. The blocker tone's swing stays inside the 0.10 V allowance at 1.08 V; at
1.32 V (ff_cold) it reaches 109 mV peak to peak with 0.24 V more supply. In calibration mode the
LNA's tank is retuned onto the blocker and its current raised by 11 % (doc/notes/cal-gain.md), and
calctrl rounds its last code between the two nearest (doc/notes/last-code.md). The planted faults (a trim unit of twice its length, the latch's
inputs swapped, and a vote counted for the wrong side in calctrl) are each caught by the row they aim at.
signoff's label "met on the schematic" lists the cells of the run that have no layout, which are
every block but the mixer. `signoff/pending` lists every row and part not met or built yet. The
CI run took 1003.8 CPU minutes against a budget of 240 and a ceiling of 360 with the model in, and
130 minutes of wall time on eight cores, over the 120 minutes that CI is given (doc/cpu-time.md);
`signoff/pending` lists it too (cpu_budget).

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
| GNU make, Python 3.11 or later with venv | the Makefile, and the packages in `requirements.txt`, which `make` installs into a virtual environment in `build/venv` |

Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`.

On a fresh machine, one command runs the main job (the rx testbench at the typical corner):

    make rx

and one passes the tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs Debian's python3-venv where python3 lacks it, checks the tools,
runs `make test`, prints `signoff/pending` and gives
the wall time and the CPU time of its children. `make test` first makes a virtual environment in
`build/venv` with the packages of `requirements.txt`, in which every Python step runs, because a
distribution's python3 refuses packages outside one. It then builds the Verilog-A model
(`make model`, OpenVAF), calctrl's library for d_cosim (`make cosim`) and checks that calctrl
synthesises with no latch (`make rtl`). `make crossings` runs the shortest bench of each
block at the six crossings of the ranges (`signoff/crossings/crossings.toml`, doc/crossings.md),
`make startup` the start-up study of doc/notes/startup.md (`signoff/study/startup.toml`), and
`make iip2-code` the IIP2 and calibration-mode shift of draw 100 against the I code at tt on
transistors and on the model (doc/notes/iip2-code.md, doc/iip2-code.png). None is part of CI.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block (bias, lna, mixer, calcap, senselpf, iqmux, preamp, latch) and the top level sapiq |
| `layout/` | the script that draws the mixer from the PDK's PCells (`make layout`), the reduction of Magic's netlist (`make pex`), the symmetry report and the picture script |
| `models/coil.sp` | lumped coil model, L with series R for its Q at 2.44 GHz |
| `benches/` | ngspice testbenches, bench parts (package, LO, sources, loads, the start at the switching average), the FFT and intercept code, and the calibration bench with the trim search on transistors |
| `model/` | the Verilog-A model (`sapiq.va`), its coefficient and sense-chain runs, the draws and their noise, calctrl's schedule, and the calibration of every draw with calctrl |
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
