# CPU time

These are the two runs that the CI budget is built from, both on the schematic at tt, one ngspice
thread each, measured with ngspice's `rusage` on this machine.

| Run | Simulated | Timepoints | CPU |
|---|---|---|---|
| Whole front-end, rx deck (receive mode, one tone, 100 ns settling and a 200 ns record) | 300 ns | 58,470 | 213 s |
| I mixer alone with its bias and sense load, coefficient deck (calibration mode, the blocker-off run of its pair) | 225 ns | not counted | 60 s |

The LO edges set the step, so the cost grows with simulated time and device count rather than with
the signal. The mixer's trim decode (42 transistors in each mixer) takes most of a mixer-alone run:
the same mixer with its decode replaced by fixed gate levels ran in 15 s against 42 s in an early
scratch run.

## Budget

From these two runs and the benches as built:

| Bench | Runs in CI | CPU each | CPU |
|---|---|---|---|
| rx | 10 mismatch samples at tt and 4 corners | 3.6 min | 50 min |
| twotone | 4 corners, two records each | 11 min | 44 min |
| worst | 4 corners: 12 decision runs of 225 ns and two records | 66 min | 264 min |
| sensepath, sense, trim, sparam, noise | 4 corners each | 0.1 to 1.4 min | 9 min |
| pytest | 1 | under 1 min | 1 min |

That is about 370 CPU minutes. The worst bench runs its blocker-off and blocker-on decks side by
side, so one corner takes about 40 minutes of wall time, which sets the CI time. On a clean clone
with eight cores, `.ci/run` took 37 minutes 30 seconds with decision runs of 125 ns (the spec check
2,236 s), and 45 minutes 16 seconds with the 225 ns runs of commit 38cc021 (the spec check
2,705 s). Both are over the 30-minute aim and within the 120-minute limit. The model's coefficient runs will add
about eight mixer-alone runs per corner for each of the model and worst benches, about 60 CPU
minutes.

`signoff run` does not run the coefficient bench, because no row reads it. It is run with
`signoff sim signoff/sapiq.toml coefficient --corner tt`.
