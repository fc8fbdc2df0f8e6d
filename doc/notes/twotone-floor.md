# Two-tone floor

The twotone bench reads IM2 at 20 MHz and IM3 at 5 MHz, next to DC, from two tones at -40 dBm.
Its record of the whole front-end runs from 100 to 300 ns (`tran 10p 300n 100n 2p`), started at
the switching average (benches/start.sp), with `.option method=gear reltol=1e-4`, and is
resampled by `linearize` to 10 ps. spectrum.py takes the straight line through the first and the
last sample out of each output before the FFT, and holds IM2 and IM3 to the higher of two floors:

- the median of the free bins from 5 MHz to 1 GHz, leaving out the tones and their products up to
  third order
- the median of the free bins from 5 to 100 MHz, leaving out their products up to fifth order

An intercept whose product stands less than 20 dB over that floor is only a bound.

## What was seen

With the record at 100 to 300 ns, the default 10 ps maximum step and the whole-band floor alone,
the CI run of commit 38cc021 read every IIP2 near +46 dBm as a bound. A study of the whole
front-end at tt (schematic, nominal devices, one ngspice thread a run, on the working tree that
became commit 24b2493, whose mixer still had the MIM trim steps) put the true ceiling next to DC
near +32 dBm. Its decks were kept in build/floor and not committed.

| Record, plain start | Maximum step | CPU per record | Floor, whole band | Floor, 5 to 100 MHz | IIP2 ceiling |
|---|---|---|---|---|---|
| 100 to 300 ns | 10 ps (default) | 326 s | -130.9 dB | -115.6 dB | +31.9 dBm |
| 100 to 300 ns, trtol 1 | 10 ps | 481 s | -142.0 dB | -115.3 dB | +31.6 dBm |
| 100 to 300 ns | 4 ps | 311 s | -142.6 dB | -114.5 dB | +30.8 dBm |
| 100 to 300 ns | 2 ps | 471 s | -163.1 dB | -116.4 dB | +32.8 dBm |
| 200 to 400 ns | 4 ps | 482 s | -143.5 dB | -126.3 dB | +42.7 dBm |
| 200 to 400 ns | 2 ps | 639 s | -184.0 dB | -143.4 dB | +59.8 dBm |

Each floor is the worse of I and Q after the drift is taken out, and the ceiling is the IIP2 at
which IM2 stands 20 dB over the floor next to DC.

## Causes

- **The simulator's step error.** With the tones off, the I and Q outputs stay equal to within
  -230 dB, because the circuit is symmetric, so the error appears only with a differential signal.
  Resampling is not the cause, since a cubic fit through the same timepoints differed from
  `linearize` by -150 dB. The step control lets the step grow to 3 to 10 ps, and the error on the
  2.44 GHz content spreads over the baseband, shaped by the output pole. Each halving of the
  maximum step lowered it by 20 dB or more.
- **Start-up settling.** With the tones on, the settling left a differential tail of -11 and
  +31 uV (I and Q) over the 100 to 300 ns record, which the rectangular window spreads as 1/f. It
  held the bins from 5 to 50 MHz near -115 dB whatever the step, and pulled the 20 MHz bin by 2 to
  5 dB. doc/notes/startup.md traces it to the kick of the switches' common-source nodes and the LO
  coupling capacitors onto the mixer gates.
- **The floor estimate.** The median over 5 MHz to 1 GHz falls on bins above the output pole,
  where both effects are 15 to 45 dB weaker than next to DC, so the whole-band floor alone read
  IM2 as clearer than it was.
- **The circuit's own products.** About a third of the free bins from 5 to 100 MHz hold fifth-order
  products of the tones (15, 55 and 85 MHz, near -130 dB at -40 dBm in the same study). They are
  real, they fall on bins of their own in the coherent record, and they grow faster than the tones.

## Fix

- The 2 ps maximum step keeps the step error next to DC near -143 dB (200 to 400 ns record above).
- The start at the switching average removes the settling. On the extracted mixer at tt (study
  run of `make startup` on commit 1440f65) the floor next to DC of the record from 100 ns was
  -144.8 dB, against -118.7 dB on a plain start, so the record starts at 100 ns
  (doc/notes/startup.md).
- The straight line through the first and the last sample is what is left of any settling,
  because in periodic steady state the record ends on the value it started with.
- The floor next to DC leaves out every product up to fifth order, which keeps the bins at 10, 35,
  60 and 80 MHz (the lowest products there are of sixth and seventh order).

On the twotone records of the CI run of commit 4aeb25e (schematic, nominal devices, records from
200 ns on a plain start), read again by spectrum.py with both rules next to DC:

| Corner | Ceiling, third-order rule | Ceiling, fifth-order rule next to DC |
|---|---|---|
| tt | +58.6 dBm | +63.4 dBm |
| ss_hot | +56.0 dBm | +64.8 dBm |
| ss_cold | +51.6 dBm | +59.4 dBm |
| ff_cold | +56.0 dBm | +59.9 dBm |

Each ceiling is the worse of I and Q.

## What is left

On the extracted mixer the ceiling at ss_cold is under the +56 dBm design target. It was
+54.4 dBm in the CI run of commit d271f31 (records from 200 ns), and +52.3 dBm at ss_cold against
+58.8 dBm at tt in twotone runs outside CI on commit 1440f65 with the record from 100 ns at the
switching average. Tones at -37 dBm gave +53.5 dBm at ss_cold in the same runs, with the Q floor
9 dB higher, so the tones stay at -40 dBm (`signoff/pending`, iip2_ceiling). The Q channel sets
the ceiling at every corner of the records of commit 4aeb25e, and at ss_cold its bins at 10 and
35 MHz stand about 8 dB over those of I. We have not found why.
