# Numerical resolution of the decision runs

Each decision of the trim search on transistors rests on the shift of a mixer's baseband DC that
the -35 dBm blocker causes, taken from three calibration-mode runs of the whole front-end (blocker
off, and blocker on at phases 0 and 180), averaged from 75 to 100 ns (`Runner.shifts` in
benches/trimsearch.py). Near a null the decisions rest on shifts of a few microvolts, so the three
runs must make nearly the same numerical error, and we aim for less than a tenth of a code against
finer numerics, about 2 uV at tt and 0.9 uV at ss_hot.

The three runs now step on one common time grid, `tran 10p 100n 0 5p` with `.option method=trap
reltol=1e-4 trtol=1e9`. The truncation error no longer shortens a step, so ngspice steps at the
5 ps maximum, cuts a step to land on each breakpoint of the LO sources (eight in an LO period, 40
and 62 ps apart) and restarts after it at a tenth of the step, doubling back to 5 ps. The grid
follows from the maximum step and the LO alone, and every run of a measurement takes exactly
25380 time points. Their truncation errors then nearly cancel in the shift. Before, each run was
`tran 10p 100n 0` with `.option method=gear reltol=1e-4`, on an adaptive grid of its own.

## Adaptive grids

### Runs

Study configuration `signoff/study/decision-resolution.toml`, draw 100 at the worst draw's final
codes of the CI run of commit 6e33823 (I +10, Q -7 at tt), extracted mixer, working tree after
commit 72148b8. Each variant is one measurement of three runs, three ngspice runs at once.

- Bench `decision_resolution`, tt, run folder `build/study/resolution/tt`: the bench's setting,
  the bench's setting one magnitude step further on both mixers (I +11, Q -8, for the code step),
  reltol 1e-5, and a maximum step of 5 ps.
- Bench `decision_remedy`, tt, run folder `build/study/resolution/tt_remedy`: reltol 1e-5 with a
  maximum step of 5 ps, and reltol 1e-6.

The code step at the bench's setting was 24.7 uV on I and 19.6 uV on Q.

### Results at tt

| Setting | I shift (uV) | Q shift (uV) | CPU of three runs (s) | Time points of a run |
|---|---|---|---|---|
| reltol 1e-4, 10 ps (old bench) | -4.99 | 9.97 | 360 | 25500 to 26700 |
| reltol 1e-4, 5 ps | -7.67 | -6.82 | 381 | 28500 to 30100 |
| reltol 1e-5, 10 ps | -14.58 | -12.46 | 580 | 48400 to 52200 |
| reltol 1e-5, 5 ps | -14.50 | -11.09 | 552 | 48700 to 52300 |
| reltol 1e-6, 10 ps | -15.17 | -10.07 | 1044 | 96100 to 106300 |

The bench's shifts are not converged. Against reltol 1e-6 the I shift is 10.2 uV off (0.41 code)
and the Q shift 20.0 uV (1.02 codes), so at tt the bench's null of Q can be a whole code away
from where finer numerics put it. Q at -7 reads +10 uV at the bench's setting and -10 uV at
reltol 1e-6, which is the other side of the threshold.

The error is set by the time step, and the time step by reltol. Each run takes on average a step
of about 3.8 ps, well under the 10 ps maximum, so halving the maximum step adds only 12 % of
points and moves the shifts less than reltol does. A blocker-off run takes some 5 % fewer points
than a blocker-on run, so the three runs of a measurement integrate on different grids, and their
truncation errors do not cancel in the shift. The level of a single run moves by up to 16 uV
between reltol 1e-4 and 1e-6. Note also that the I shift at +10 read -1.13 uV in the CI run,
where Q sat at another code, and -4.99 uV here, a change of 3.9 uV (0.16 code) from the other
mixer's code alone, although the loads don't interact.

### Remedies tried

| Remedy | Spread against reltol 1e-6 (uV, I / Q) | In codes (I / Q) | CPU against the bench |
|---|---|---|---|
| maximum step 5 ps | 7.5 / 3.3 | 0.30 / 0.17 | 1.06 |
| reltol 1e-5 | 0.60 / 2.38 | 0.02 / 0.12 | 1.61 |
| reltol 1e-5 and maximum step 5 ps | 0.68 / 1.02 | 0.03 / 0.05 | 1.54 |

Spread is the difference from reltol 1e-6, which is itself a reference only as far as it has
converged, and one code is taken at the bench's code step above. Reltol 1e-5 with a 5 ps maximum
step comes within a tenth of a code at tt, at about 1.5 times the CPU of today's decision runs.
Its CPU came out slightly under that of reltol 1e-5 alone, which lies within the spread of CPU
times between runs on a shared machine.

We did not try the blocker off and on in one run. It would put the blocker-off and blocker-on windows at different times, and the baseband DC
still drifts by tens of microvolts over the first 100 ns (doc/notes/decision-window.md).

### Results at ss_hot

Benches `decision_bench` and `decision_remedy` of the same study at ss_hot, draw 100 at I +10 and
Q -5, run folders `build/study/resolution/ss_hot_bench` and `build/study/resolution/ss_hot_remedy`,
working tree after commit c091b36 (the search and its decks as after 72148b8). A code is about
8.8 uV there.

| Setting | I shift (uV) | Q shift (uV) | CPU of three runs (s) | Off from reltol 1e-6 (codes, I / Q) |
|---|---|---|---|---|
| reltol 1e-4, 10 ps (old bench) | +3.99 | 11.80 | 353 | 1.05 / 0.14 |
| reltol 1e-5, 5 ps | -4.85 | 12.91 | 642 | 0.05 / 0.02 |
| reltol 1e-6, 10 ps | -5.25 | 13.07 | 1145 | (reference) |

At the bench's setting the I decision at +10 takes the wrong side of its threshold at ss_hot as
well. Reltol 1e-5 with a 5 ps maximum step holds both mixers within a tenth of a code at both
corners, at 1.5 times the CPU of today's decision runs at tt and 1.8 times at ss_hot.

## One time grid

### Runs

Study configuration `signoff/study/decision-resolution.toml`, draw 100 at the same final codes
(I +10 and Q -7 at tt, I +10 and Q -5 at ss_hot), extracted mixer, working tree after commit
dfd5ffa. Each variant is one measurement of three runs, three ngspice runs at once.

| Bench | Corner | Run folder | Variants |
|---|---|---|---|
| `decision_grid` | tt | `build/study/grid/tt` | reltol 1e-4 adaptive, gear 5 ps and 4 ps grids, gear 5 ps grid at reltol 1e-5 |
| `decision_grid_trap` | tt | `build/study/grid/tt_trap` | trap 5 ps grid, gear 4.5 ps grid |
| `decision_grid_corner` | ss_hot | `build/study/grid/ss_hot` | reltol 1e-4 adaptive, gear 5, 4 and 3 ps grids |
| `decision_grid_trap_corner` | ss_hot | `build/study/grid/ss_hot_trap` | trap 5 ps and 4 ps grids, gear 4.5 ps grid |
| `decision_check` | tt | `build/study/grid/tt_check` | the bench's new setting and gear at reltol 1e-6 |
| `decision_check_grid` | tt, ss_hot | `build/study/grid/check_grid_tt`, `check_grid_ss_hot` | trap 2.5 ps grid, the bench's check |

The runs of `decision_grid` and `decision_grid_corner` were made while the bench's setting was
still reltol 1e-4 on the adaptive grid, and print it as `bench`. The benches now name it
`reltol_1e-4`. It gave exactly the shifts of the earlier runs at both corners (-4.986 and
9.965 uV at tt, 3.988 and 11.800 uV at ss_hot), so the decks are unchanged, and we compare
against the reltol 1e-6 shifts of those runs (I -15.17 and Q -10.07 uV at tt, I -5.25 and Q
13.07 uV at ss_hot) without running them again. A code is 24.7 uV on I and 19.6 uV on Q at tt,
and about 8.8 uV at ss_hot.

The fixed grids take `trtol=1e9` with the maximum step given. CPU is the sum of the three runs'
own CPU times, and it moves by some 15 % between runs on the shared machine (the bench's setting
took 420 s at tt here and 360 s before), so the time points are the steadier figure for cost.

### Results at tt

| Setting | I shift (uV) | Q shift (uV) | Off from reltol 1e-6 (uV, I / Q) | In codes (I / Q) | CPU (s) | Time points of a run |
|---|---|---|---|---|---|---|
| gear reltol 1e-4, adaptive (old bench) | -4.99 | 9.97 | 10.18 / 20.04 | 0.41 / 1.02 | 420 | 25478 to 26710 |
| gear, 5 ps grid | -12.84 | -10.84 | 2.33 / -0.77 | 0.094 / 0.040 | 334 | 25380 |
| gear, 5 ps grid, reltol 1e-5 | -12.82 | -10.85 | 2.35 / -0.78 | 0.095 / 0.040 | 381 | 25380 |
| gear, 4.5 ps grid | -13.57 | -10.76 | 1.60 / -0.69 | 0.065 / 0.035 | 389 | 28308 |
| gear, 4 ps grid | -13.74 | -10.79 | 1.43 / -0.72 | 0.058 / 0.037 | 431 | 31236 |
| trap, 5 ps grid (new bench) | -14.09 | -11.12 | 1.08 / -1.05 | 0.044 / 0.053 | 319 | 25380 |

### Results at ss_hot

| Setting | I shift (uV) | Q shift (uV) | Off from reltol 1e-6 (uV, I / Q) | In codes (I / Q) | CPU (s) | Time points of a run |
|---|---|---|---|---|---|---|
| gear reltol 1e-4, adaptive (old bench) | 3.99 | 11.80 | 9.24 / -1.27 | 1.05 / -0.14 | 323 | 24499 to 25574 |
| gear, 5 ps grid | -4.32 | 12.47 | 0.94 / -0.60 | 0.106 / -0.068 | 319 | 25380 |
| gear, 4.5 ps grid | -4.52 | 12.57 | 0.73 / -0.50 | 0.083 / -0.057 | 376 | 28308 |
| gear, 4 ps grid | -4.59 | 12.57 | 0.66 / -0.50 | 0.075 / -0.057 | 407 | 31236 |
| gear, 3 ps grid | -4.80 | 12.62 | 0.45 / -0.45 | 0.051 / -0.051 | 491 | 39044 |
| trap, 5 ps grid (new bench) | -4.69 | 12.60 | 0.56 / -0.48 | 0.064 / -0.054 | 321 | 25380 |
| trap, 4 ps grid | -4.86 | 12.64 | 0.39 / -0.44 | 0.044 / -0.049 | 394 | 31236 |

The trap 4 ps grid was not run at tt.

### What we found

- On a fixed grid all three runs of a measurement took exactly the same number of points, and
  the shift moved by a code or more towards the reltol 1e-6 figures at both corners. The count
  also matches the one worked out from the maximum step and the LO's breakpoints alone, so the
  truncation error shortened no step.
- Reltol 1e-5 on the 5 ps gear grid moved neither shift by more than 0.03 uV, so Newton's
  tolerance plays no part and the rest of the error is the step's. On I it falls with the step,
  at ss_hot from 0.94 uV at 5 ps to 0.45 uV at 3 ps.
- Q stays 0.4 to 1.0 uV below the reltol 1e-6 figure on every grid, whatever the step or method.
  Part of this may be the reference's own error, since reltol 1e-5 with a 5 ps maximum step
  differed from it by 1.02 uV on Q at tt.
- Gear on a 5 ps grid costs no more than the old setting but misses at ss_hot (0.106 code on I).
  Gear on 4.5 ps meets a tenth of a code at both corners at about 1.1 times the old setting's
  points. Trap on 5 ps meets it with more margin (at most 0.064 code) on the old setting's points,
  because its truncation error for the same step is smaller than that of gear 2.

We took trap on a 5 ps grid. Trap has no numerical damping, but ngspice restarts with backward
Euler at every LO breakpoint, every 40 to 62 ps, and the shifts of trap and gear approach each
other as the step falls. Should trap misbehave at a corner not run here, gear on a 4.5 ps grid is
the fallback.

## In the calibration bench

The bench decides on the trap 5 ps grid (`OPTIONS` and `DECISION_TRAN` in benches/trimsearch.py)
and measures its own resolution at the end of each search, beside the calibrated record:

- The decision of each mixer whose shift plus the draw's sense offset lies nearest zero is
  measured again on the trap grid at half the step, 2.5 ps (`CHECK_TRAN`, `CHECK_OPTIONS`), both
  codes in one measurement of three runs. Trap's step error falls with the square of the step
  (0.064 code at 5 ps and 0.044 at 4 ps on I at ss_hot), so the change is about three quarters of
  the decision's own step error.
- The larger change of the two is printed as `decision_resolution_uv_<draw>`, and in codes of
  each mixer (`decision_resolution_<channel>_<draw>_codes`) against a code step fitted over that
  mixer's decisions.
- Every decision whose shift plus offset lies closer to zero than that resolution is counted as
  unresolved (`unresolved_decisions_<channel>_<draw>`) and listed in a comment line with its code.
  The search itself keeps calctrl's votes, as the chip would.

Two checks were measured at tt on draw 100 at I +10 and Q -7 (extracted mixer, working tree after
commit dfd5ffa). The decision setting gave -14.09 uV on I and -11.12 uV on Q on one grid of 25380
points (363 CPU s).

| Check | Bench, corner, run folder | I (uV) | Q (uV) | Change from the decision, I / Q (codes) | CPU (s) |
|---|---|---|---|---|---|
| gear, reltol 1e-6, 5 ps maximum step | `decision_check`, tt, `build/study/grid/tt_check` | -15.17 | -10.07 | 0.044 / 0.053 | 1586 |
| trap, 2.5 ps grid (the bench's) | `decision_check_grid`, tt, `build/study/grid/check_grid_tt` | -15.14 | -11.06 | 0.043 / 0.003 | 622 |
| trap, 2.5 ps grid (the bench's) | `decision_check_grid`, ss_hot, `build/study/grid/check_grid_ss_hot` | -4.97 | 12.75 | see below | 629 |

At ss_hot the 2.5 ps grid lies 0.032 code (I) and 0.036 code (Q) from gear at reltol 1e-6, and
the 5 ps grid 0.064 and 0.054 code, so the check's change there is about 0.03 code on I and 0.02
code on Q. The 2.5 ps grid took 45875 points in each of its three runs. On Q at tt every trap grid
sits about 1 uV (0.05 code) from gear at reltol 1e-6, and the trap check does not see that part. We
took the trap check, because it costs 2.5 times less than gear at reltol 1e-6 and about what the
earlier check at reltol 1e-5 took (about 580 s), and the part it misses lies under a tenth of a
code at both corners measured.

The run of `decision_check` used the gear check when that was the bench's `check` variant. The
study now names it `check_gear_1e-6`, and `check` is the trap 2.5 ps grid.

## In CI

The CI run of commit 07b7374 ran the calibration bench with this setting at every corner (worst
draw 100, and draw 9 at ss_hot). Its check on the 2.5 ps grid printed:

| Corner | Resolution (uV) | I (codes) | Q (codes) | Unresolved decisions |
|---|---|---|---|---|
| tt | 0.76 | 0.022 | 0.023 | none |
| ss_hot | 1.34 | 0.061 | 0.066 | none |
| ss_hot, draw 9 | 2.26 | 0.112 | 0.106 | none |
| ss_cold | 8.26 | 0.289 | 0.315 | I at +15 |
| ff_cold | 2.41 | 0.060 | 0.063 | I at +11 |

So the grid holds a tenth of a code at tt, ff_cold and on the worst draw at ss_hot, and misses it
at ss_cold and on draw 9 at ss_hot. The ss_cold case was not studied outside CI.

## What is left

- The new setting has not yet been through a CI run of the calibration bench, so its CPU there
  and its figures at ff and ss_cold are not known.
- The grids were measured on draw 100 alone, at one pair of codes for each corner.
- The reltol 1e-6 reference was not run again at a finer maximum step, so the 0.4 to 1.0 uV left
  on Q is not split between the grids and the reference.
