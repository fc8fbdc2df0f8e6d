# Sense noise in the trim search on transistors

Up to commit 5980926 the trim search on transistors decided each bit on the measured shift
against the draw's sense offset alone. calctrl on the model votes on the shift plus the draw's
seeded sense noise, about 39 uV a comparison at tt against 20.4 uV a code (model and extracted
mixer, CI run of commit 29127ed), so the transistor search described a chip without sense noise.
Its lift and calibrated IIP2 were those of an ideal comparator.

## Fix

Each transistor decision is now taken as calctrl takes it (`benches/trimsearch.py`):

- Comparisons are taken until one side holds four of seven, each the measured shift plus the
  draw's sense offset plus its noise, and the comparison is a one when that sum is positive, as
  the model's latch sees it.
- The noise of a comparison is the draw's own record (`model/noise.py`, the file that the model
  deck reads for the same draw and corner) at the latch, less the record through the auto-zero
  store's lag (0.1 us) at the instant az falls (`noise.Comparisons`).
- The instants come from calctrl's schedule (`model/schedule.py`): az falls 500 + 240 cycles
  after a decision, the latch samples 201 cycles later, and the next comparison of the same
  decision lowers az 240 cycles after that. tests/test_schedule.py holds the schedule against
  calctrl's events in a model run of one draw of tests/cases/logic.toml, where every az fall and
  every latch edge agree within the event record's 1 ns.
- I is searched first and Q after it, on one schedule, as calctrl does. The mixers' loads don't
  interact, so each shift measurement serves both. While I is searched, Q's slot follows Q's
  decisions without noise, and Q's own search reuses those shifts as far as its decisions agree;
  where they part, Q's codes are measured with I at its frozen code.

The model and the transistors of a draw thus take their noise from one record on one schedule,
and as long as their decisions take the same comparisons they see the same noise samples. The
first decision that differs does so because of the shifts. The bench prints,
for each mixer, the model's frozen code, the transistor code and the comparisons taken.
