# DC null against the 20 MHz null

On the largest-imbalance draw, the I mixer alone in receive mode gave these IM2 products at the
20 MHz beat, relative to the 25 MHz tone (two tones at -25 dBm each into the mixer):

| Code | Real | Imaginary |
|---|---|---|
| 0 | 2.78e-4 | -6.59e-5 |
| -5 | 1.02e-4 | -5.19e-5 |
| -10 | -7.83e-5 | -3.62e-5 |

The real part crosses zero near code -7.8. The DC shift that the search nulls, read after the
blocker's onset tail has died away, crosses zero near -8.6 at the calibration level and -9.2 at
10 dB less (the same mixer alone, calibration mode). At ss_hot the beat null is near -6.4 and the
DC null near -7.9 to -8.2. The gap of about one to one and a half LSB is not explained yet.

The imaginary part, about -4e-5 near the null, is left whatever the code. Its likely source is
the load resistors' own mismatch, which moves R but not C, so its pole differs from the trim's
RC-held step. It caps the lift of this draw near 16 dB at tt.
