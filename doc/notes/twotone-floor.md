# Two-tone floor

The twotone bench reads IM2 at 20 MHz and IM3 at 5 MHz, next to DC. With the record at 100 to
300 ns and the default maximum step, the CI run put every IIP2 near +46 dBm as a bound. We ran
the whole front-end at tt on the schematic with nominal devices, one ngspice thread a run, and
changed one setting at a time (decks and scripts in build/floor, not committed).

## What set the floor

Three things, each found by comparing runs rather than by reading one spectrum.

- The simulator's step error. With the tones off the I and Q outputs stay equal to within
  -230 dB, because the circuit is symmetric, so the error only appears with a differential signal.
  Resampling is not the cause: a cubic fit through the same timepoints differed from `linearize`
  by -150 dB. The step control lets the step grow to 3 to 10 ps, and the error on the 2.44 GHz
  content spreads over the baseband, shaped by the output pole. Each halving of the maximum step
  lowered it by 20 dB or more.
- Start-up settling. The LO coupling capacitors start from the operating point, and the outputs
  settle with a time constant near 20 ns. With the tones off, the common mode still moved by 105
  and 222 uV (I and Q) across the 100 to 300 ns record. With the tones on this left a differential
  tail of -11 and +31 uV that the rectangular window spreads as 1/f. It held the bins from 5 to
  50 MHz near -115 dB whatever the step, and it pulled the 20 MHz bin by 2 to 5 dB.
- The floor estimate. The median of the free bins from 5 MHz to 1 GHz falls on bins above the
  output pole, where both effects are 15 to 45 dB weaker than next to DC. The old bound of
  +46 dBm was therefore measured against a floor that the 20 MHz bin never had.

Sliding a 200 ns window along one 0 to 400 ns run at a 2 ps step showed the settling die out.
The floor next to DC fell from -116 dB at 100 ns to -133 dB at 150 ns and about -144 dB from
180 ns on. Over the 100 to 300 ns record a run at 1 ps differed from the 2 ps run by -143 dB in
the 5 to 50 MHz band, the same level, so from 200 ns the remaining floor is most likely the step
error of the 2 ps run.

| Record | Maximum step | CPU per record | Floor, whole band | Floor, 5 to 100 MHz | IIP2 ceiling |
|---|---|---|---|---|---|
| 100 to 300 ns | 10 ps (default) | 326 s | -130.9 dB | -115.6 dB | +31.9 dBm |
| 100 to 300 ns, trtol 1 | 10 ps | 481 s | -142.0 dB | -115.3 dB | +31.6 dBm |
| 100 to 300 ns | 4 ps | 311 s | -142.6 dB | -114.5 dB | +30.8 dBm |
| 100 to 300 ns | 2 ps | 471 s | -163.1 dB | -116.4 dB | +32.8 dBm |
| 200 to 400 ns | 4 ps | 482 s | -143.5 dB | -126.3 dB | +42.7 dBm |
| 200 to 400 ns | 2 ps | 639 s | -184.0 dB | -143.4 dB | +59.8 dBm |

Each floor is the worse of I and Q after the drift is taken out, and the ceiling is the IIP2 at
which IM2 stands 20 dB over the floor next to DC (tones at -40 dBm, reltol 1e-4, gear).

## What fixed it

- The record runs from 200 to 400 ns (`tran 10p 400n 200n 2p`), with `.option method=gear
  reltol=1e-4` as before and the same `linearize` to 10 ps.
- spectrum.py takes the straight line through the first and the last sample out of each output
  before the FFT. In periodic steady state the record ends on the value it started with, so the
  line is what is left of the settling.
- spectrum.py holds IM2 and IM3 to the higher of the median floor over 5 MHz to 1 GHz and the
  median over 5 to 100 MHz. The second is the stricter one on every run above.

The study runs above used the mixer as it then stood, with MIM steps in its trim arrays.

## Tone level and what is left

Raising the tones does not lift the ceiling. At -37 dBm the floor next to DC rose by about 9 dB
in both channels at tt, and the Q ceiling fell from +54.8 to +52.1 dBm. About a third of the free
bins from 5 to 100 MHz hold the circuit's own fifth-order products (15, 55 and 85 MHz, near
-130 dB at -40 dBm), which grow faster than the tones. They set the Q floor next to DC, so the
bench now reads IIP2 up to about +55 dBm at tt, short of +56 dBm. The tones therefore stay at -40 dBm.

Those bins are not numerical noise, and they do not fall on the 20 MHz bin, because the record is
coherent and every product has a bin of its own. The floor next to DC now leaves out every
product up to fifth order, which keeps the bins at 10, 35, 60 and 80 MHz (the lowest products
there are of sixth and seventh order). The whole-band floor still leaves out products up to third
order only.

On the twotone records of the CI run of commit 4aeb25e (schematic, nominal devices, 266 ohm
loads), read again by spectrum.py with both rules:

| Corner | Ceiling, third-order rule | Ceiling, fifth-order rule next to DC |
|---|---|---|
| tt | +58.6 dBm | +63.4 dBm |
| ss_hot | +56.0 dBm | +64.8 dBm |
| ss_cold | +51.6 dBm | +59.4 dBm |
| ff_cold | +56.0 dBm | +59.9 dBm |

Each ceiling is the worse of I and Q. The Q channel sets it at every corner, and at ss_cold its
bins at 10 and 35 MHz stand about 8 dB over those of I. We have not found why.
