# Sapiq

Sapiq is a 2.4 GHz direct-conversion receive front-end for an IEEE 802.15.4 sensor node on IHP
SG13G2. A differential cascode LNA drives I and Q double-balanced Gilbert mixers whose rppd loads
carry binary-weighted rhigh shunts. At start-up a -35 dBm blocker 40 MHz from the LO is switched
off and on, a sense path compares the baseband DC in the two states, and a successive-approximation
search trims the shunts until the blocker no longer moves the DC. This nulls the mixers' second-order
leakage. The target is a calibrated IIP2 of +38 dBm or more over mismatch, from 1.08 to 1.32 V and
-40 to 105 C.

This is the first circuit: every analog block is on transistors and the whole front-end works at
the typical corner. The model, the controller, the layout and the planted faults are not built yet;
`signoff/pending` lists them.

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

RESULTS_TABLE

## Set-up and use

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 PDK in `$PDK_ROOT`, GNU
make and Python 3.11 with the packages in `requirements.txt`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, one command runs the main job (the rx testbench at the typical corner):

    make rx

and one passes the tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make test

CI runs `.ci/run`, which checks the tools, runs `make test` and prints `signoff/pending`.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block (bias, lna, mixer, senselpf, iqmux, preamp, latch) and the top level sapiq |
| `models/coil.sp` | lumped coil model, L with series R for its Q at 2.44 GHz |
| `benches/` | ngspice testbenches, bench parts (package, LO, sources, loads) and the FFT and intercept code |
| `model/` | mismatch draws and the trim search of the worst bench |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, CPU times and design notes |

## Polarities

| Signal | Meaning |
|---|---|
| cmp = 1 | (bb_p - bb_n) rose after az was released, at the latch's rising clock edge |
| trim bit 5 = 1 | the n load (bb_in, bb_qn) takes the shunts; 0 the p load |
| trim bits 4..0 | number of shunt units, binary weighted |

A blocker raises the transconductors' common-mode current, so a lower p load lifts bb_p. The trim
search takes the sign bit from cmp at code zero and keeps a trial magnitude bit while cmp still
equals the sign.
