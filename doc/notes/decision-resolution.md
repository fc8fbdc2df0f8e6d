# Numerical resolution of the decision runs

Each decision of the trim search on transistors rests on the shift of a mixer's baseband DC that
the -35 dBm blocker causes, taken from three calibration-mode runs of the whole front-end (blocker
off, and blocker on at phases 0 and 180), each `tran 10p 100n 0` with `.option method=gear
reltol=1e-4`, averaged from 75 to 100 ns (`Runner.shifts` in benches/trimsearch.py). Near a null
the decisions rest on shifts of a few microvolts, so we measured how far those shifts move when
only the numerics change. We aimed for less than a tenth of a code, about 2 uV at tt and 0.9 uV
at ss_hot.

## Runs

Study configuration `signoff/study/decision-resolution.toml`, draw 100 at the worst draw's final
codes of the CI run of commit 6e33823 (I +10, Q -7 at tt), extracted mixer, working tree after
commit 72148b8. Each variant is one measurement of three runs, three ngspice runs at once.

- Bench `decision_resolution`, tt, run folder `build/study/resolution/tt`: the bench's setting,
  the bench's setting one magnitude step further on both mixers (I +11, Q -8, for the code step),
  reltol 1e-5, and a maximum step of 5 ps.
- Bench `decision_remedy`, tt, run folder `build/study/resolution/tt_remedy`: reltol 1e-5 with a
  maximum step of 5 ps, and reltol 1e-6.

The code step at the bench's setting was 24.7 uV on I and 19.6 uV on Q.

## Results at tt

| Setting | I shift (uV) | Q shift (uV) | CPU of three runs (s) | Time points of a run |
|---|---|---|---|---|
| reltol 1e-4, 10 ps (bench) | -4.99 | 9.97 | 360 | 25500 to 26700 |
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

## Remedies tried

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

We did not try one time grid for the three runs, nor the blocker off and on in one run. The
second would put the blocker-off and blocker-on windows at different times, and the baseband DC
still drifts by tens of microvolts over the first 100 ns (doc/notes/decision-window.md).

## Results at ss_hot

Benches `decision_bench` and `decision_remedy` of the same study at ss_hot, draw 100 at I +10 and
Q -5, run folders `build/study/resolution/ss_hot_bench` and `build/study/resolution/ss_hot_remedy`,
working tree after commit c091b36 (the search and its decks as after 72148b8). A code is about
8.8 uV there.

| Setting | I shift (uV) | Q shift (uV) | CPU of three runs (s) | Off from reltol 1e-6 (codes, I / Q) |
|---|---|---|---|---|
| reltol 1e-4, 10 ps (bench) | +3.99 | 11.80 | 353 | 1.05 / 0.14 |
| reltol 1e-5, 5 ps | -4.85 | 12.91 | 642 | 0.05 / 0.02 |
| reltol 1e-6, 10 ps | -5.25 | 13.07 | 1145 | (reference) |

At the bench's setting the I decision at +10 takes the wrong side of its threshold at ss_hot as
well. Reltol 1e-5 with a 5 ps maximum step holds both mixers within a tenth of a code at both
corners, at 1.5 times the CPU of today's decision runs at tt and 1.8 times at ss_hot.

## In the calibration bench

The bench still decides on today's runs, because the remedy's CPU in CI has not been measured.
It now measures its own resolution at the end of each search:

- The decision of each mixer whose shift plus the draw's sense offset lies nearest zero is
  measured again at reltol 1e-5, both codes in one measurement of three runs.
- The larger change of the two is printed as `decision_resolution_uv_<draw>`, and in codes of
  each mixer (`decision_resolution_<channel>_<draw>_codes`) against a code step fitted over that
  mixer's decisions.
- Every decision whose shift plus offset lies closer to zero than that resolution is counted as
  unresolved (`unresolved_decisions_<channel>_<draw>`) and listed in a comment line with its code.
  The search itself keeps calctrl's votes, as the chip would.

This adds three runs at reltol 1e-5 to each searched draw, about 580 CPU seconds at tt. The decks
of the search are unchanged, and the check's decks are named `check_blocker_*`.

## What is left

- The remedy is not yet the bench's setting. With it, and a check at reltol 1e-6, the decision
  runs and the checks would take some 270 CPU minutes more in CI than today's (estimate from the
  figures above), which is why the change waits for a CI run of its own.
- The bench's new figures have not come from a run of the calibration bench, only from
  tests/test_resolution.py on a linear stand-in for the mixers.
- Reltol 1e-5 with a 5 ps maximum step can become the decision setting
  (`OPTIONS` and `DECISION_TRAN` in benches/trimsearch.py), and the check then needs a finer
  setting of its own, such as reltol 1e-6.
