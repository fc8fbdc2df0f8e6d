# DC null against the 20 MHz null

On the largest-imbalance draw, the I mixer alone in receive mode gave these IM2 products at the
20 MHz beat, relative to the 25 MHz tone (two tones at -25 dBm each into the mixer):

| Code | Real | Imaginary |
|---|---|---|
| 0 | 2.78e-4 | -6.59e-5 |
| -5 | 1.02e-4 | -5.19e-5 |
| -10 | -7.83e-5 | -3.62e-5 |

The real part crosses zero near code -7.8, while the DC shift that the search nulls crosses zero
near -9.8. The imaginary part, about -4e-5 there, is left whatever the code. Its likely source is
the load resistors' own mismatch, which moves R but not C, so its pole differs from the trim's
RC-held step. Together they cap the lift of this draw near 16 dB at the beat null and near 10 dB
at the DC null. The cause of the two-LSB gap between the DC and beat nulls is not found yet.
