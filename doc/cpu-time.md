# CPU time

These are the runs that the CI budget is built from, all at tt, one ngspice thread each. Times
under load were taken with other runs on the same eight cores and are marked so.

| Run | Simulated | CPU |
|---|---|---|
| Whole front-end, rx deck (receive mode, one tone, 100 ns settling and a 200 ns record), schematic | 300 ns | 213 s |
| Whole front-end, worst decision deck (calibration mode), schematic, under load | 400 ns | 368 s |
| Whole front-end, twotone record (200 to 400 ns, 2 ps maximum step), schematic | 400 ns | 639 s |
| Same decision deck, 60 ns, schematic against the extracted mixer in both mixers, side by side under load | 60 ns | 180 s against about 2.1 times that |
| Whole front-end, rx deck cut to 40 ns: schematic mixer, Magic's netlist, Magic's netlist with merged fingers, Magic's netlist with the body nodes removed (`make pex`) | 40 ns | 26 s, 111 s, 118 s, 29 s |
| Reduced decision deck (LNA, one mixer with its sense path and latch, the other mixer as load) against the whole front-end, side by side under load | 125 ns | 273 s against 264 s |

The LO edges set the step, so the cost grows with simulated time rather than with the signal or
the number of blocks, and the reduced deck saved nothing. Magic's netlist of the mixer was slow
because of its 74 nearly floating resistor-body nodes, not its device count
(doc/notes/pex-body-nodes.md). With those removed the drawn mixer costs what the schematic does,
so both configurations now simulate it.

## Budget

| Bench | Runs in CI | CPU each | CPU |
|---|---|---|---|
| rx | 10 mismatch samples at tt and 4 corners | 3.6 min | 50 min |
| twotone | 4 corners, two records each | 10.7 min | 86 min |
| worst | 4 corners: 18 decision runs of 100 ns and two records | 48 min | 194 min |
| rx in signoff/mixer.toml, extracted mixer | 4 corners | about 3.6 min | about 15 min |
| sensepath, sense, trim, sparam, noise, stability | 4 corners each | 0.1 to 1.4 min | 12 min |
| pytest | 1 | under 1 min | 1 min |

That is about 355 CPU minutes. The twotone records grew to resolve IIP2 next to DC while the worst
bench shrank from 264 to about 194 minutes, and the extracted mixer's rx bench now costs what the
schematic's does. The worst bench runs its three decision decks side by side and its uncalibrated
record beside the search, so one corner takes six decision runs and one record of wall time, about
20 to 25 minutes, over the 15-minute target. `signoff run` does not run the coefficient bench,
because no row reads it.

## CI run

`.ci/run` on a clean clone of commit 24b2493 took 74 minutes 7 seconds with the two
configurations one after the other: `signoff/mixer.toml` took 1,391 s for its rx bench on the
extracted mixer at four corners (ss_cold alone about 23 minutes, while the other cores stood
idle), and `signoff/sapiq.toml` then took 3,035 s.

`make test` now starts both configurations at once and prints their logs when both have ended.
The CI run of commit 4aeb25e took 57 minutes 8 seconds, with 3,413 s for the spec check of
`signoff/sapiq.toml`. That is inside the 120-minute limit and still over the 30-minute aim. The
CI run of commit d3d1e59 took 63 minutes 22 seconds, with the crossing runs at low priority on two
of the cores. In those two runs the extracted mixer's rx bench at ss_cold took 49 and 54 minutes
while it shared the cores. With the body nodes removed it costs what the schematic's does, and
it keeps the default 30 minutes a run.

The CI run of commit d271f31, with both configurations on the extracted mixer, took 63 minutes 43
seconds. `signoff/mixer.toml` ended after about 10 minutes, and `signoff/sapiq.toml` took the rest,
led by the worst bench (52 to 55 minutes a corner while it shared the cores) and the twotone bench
(54 minutes at tt). The CI run of commit 69964f3, before the alike units were joined, took 76
minutes 44 seconds and its twotone bench passed its 60-minute time-out at every corner.
