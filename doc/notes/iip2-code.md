# IIP2 and calibration-mode shift against the I code

calctrl trims each mixer to the code where the blocker's calibration-mode DC shift changes sign,
and the model ties that code to the IIP2 peak of receive mode. We measured both against the I
code for draw 100 (the model's lowest uncalibrated draw) to see how far the DC null and the IIP2
peak lie apart on transistors and on the model.

## Runs

`make iip2-code`, which runs `signoff sim signoff/study/iip2-code.toml iip2_code --corner tt -j 1
--out build/study/iip2-code` on the working tree after commit 72148b8, with the extracted mixer
(build/pex/mixer.spice) and the other cells from their schematics. Q is held at code -7 and I
takes codes +8 to +13.

- Transistors: one `trimsearch.Runner` with draw 100's mismatch. The shift at each code is
  `Runner.shifts` (three calibration-mode runs, window 75 to 100 ns), and the IIP2 of I is the
  receive-mode two-tone record at the calibrated 2 ps step.
- Model: the coefficient set that `coefficients.measure` made in the same run, and one deck of
  model instances (model/sapiq.va), one a code from +4 to +17, whose trim inputs are held by a
  1 V source. The outputs iip2_i and shift_i are read at the operating point. They do not depend
  on the sense path's parameters, which were taken from tests/cases/logic.toml.

The DC null is the linear interpolation between the two codes where the shift changes sign. The
IIP2 peak is the vertex of a quadratic in the code fitted to the IM2 power, 10^(-IIP2/10), over
codes +8 to +13, each residual relative to its point. The IM2 phasor at the beat is linear in the
trim, so its power is quadratic in the code. The model's peak is fitted over the same six codes.

The points are in build/study/iip2-code/spec/iip2_code/tt/iip2-code.csv, and doc/iip2-code.png is
drawn from it by doc/iip2_code_plot.py.

## Points

| I code | Shift, transistors | Shift, model | IIP2 of I, transistors | IIP2 of I, model |
|---|---|---|---|---|
| +4 | | -160.8 uV | | 30.2 dBm |
| +5 | | -140.4 uV | | 31.4 dBm |
| +6 | | -121.3 uV | | 32.7 dBm |
| +7 | | -101.1 uV | | 34.3 dBm |
| +8 | -42.3 uV | -82.3 uV | 38.4 dBm | 36.1 dBm |
| +9 | -23.5 uV | -62.4 uV | 41.6 dBm | 38.5 dBm |
| +10 | -5.0 uV | -43.7 uV | 45.9 dBm | 41.6 dBm |
| +11 | +20.1 uV | -24.0 uV | 50.3 dBm | 46.8 dBm |
| +12 | +37.8 uV | -4.8 uV | 46.7 dBm | 60.6 dBm |
| +13 | +58.6 uV | +14.7 uV | 42.1 dBm | 50.8 dBm |
| +14 | | +32.9 uV | | 43.9 dBm |
| +15 | | +52.1 uV | | 40.0 dBm |
| +16 | | +69.3 uV | | 37.5 dBm |
| +17 | | +88.2 uV | | 35.4 dBm |

| | DC null | IIP2 peak |
|---|---|---|
| Transistors | +10.20 | +11.08 (50.3 dBm fitted) |
| Model | +12.25 | +12.23 (67.8 dBm fitted, best single code +12) |

![IIP2 and calibration-mode shift of I against the I code, draw 100 at tt](../iip2-code.png)

## What it shows

The shift steps by about 20 uV a code on both, 20.2 uV on transistors and 19.4 uV on the model
over codes +8 to +13, so the model has the trim's weight right. Its shift is 40 to 44 uV lower
than the transistors' at every code, a term that does not move with the code and so lies in what
the model gives the draw at code zero. That offset moves the model's null two codes up, from
+10.2 to +12.25.

On the model the null and the IIP2 peak fall together (+12.25 and +12.23), because its beat
ratios for the draw and for the trim are nearly equal (load_beat 0.928 - 0.206j, trim_beat
0.928 - 0.214j), so a code that cancels the DC shift also cancels the IM2 at the beat.

On transistors they part. The DC null lies at +10.20 and the IIP2 peak at +11.08, 0.9 code
higher, so the trim that cancels the calibration-mode shift leaves some IM2 at the 20 MHz beat.
The trim search on transistors ended at +10 for this draw at tt (doc/notes/decision-window.md),
where the IIP2 of I is 45.9 dBm against 50.3 dBm at +11. The model's peak sits 1.15 codes above the transistors' peak and its
null 2.05 codes above theirs, so the model misplaces the null more than the peak. No IIP2 point
was limited by the record's floor.

The transistor points repeat those of the same draw and codes on the tree of commit 5980926
(IIP2 at +8 to +13 and shift at +9 to +12) to within 0.05 dB and 0.05 uV.

The model's fitted peak of 67.8 dBm is the vertex of the fit, where its IM2 at the beat nearly
vanishes. Its best single code, +12, gives 60.6 dBm.
