# calctrl's waits and votes

calctrl (rtl/calctrl.sv) calibrates I and then Q. Each mixer takes a sign decision at code zero and
then one decision for each of magnitude bits 4 to 0, twelve decisions in all. Its waits come from
the sense path's settling as the sense bench reads it at the slowest corner.

| Step | Cycles at 20 MHz | What settles |
|---|---|---|
| after start, a code change or a sel_q change, az high | 500 (25 us) | the load's DC step of up to 7 mV through the sense low-pass (1.59 us at tt, 1.94 us at ss_hot) |
| az high, blocker off, before az falls | 240 (12 us) | the blocker-off edge and the preamp's auto-zero loops |
| az falls to blocker on | 1 | |
| blocker on to the latch sample | 200 (10 us) | the shift through the sense low-pass |

A comparison therefore takes 441 cycles and a decision 500 cycles plus its comparisons.

## Votes

A decision takes up to N = 7 comparisons and ends as soon as one side holds four, which is the
same decision as the full vote. Twelve decisions of four votes take 27,168 cycles and twelve of
seven 43,044, so the early end is what keeps the count under the 40,000 of the specification.

A comparison differences the level stored when az falls and the level at the latch, 10.5 us
apart, so both carry the sense noise. The sense noise estimate is 27.9 uV a sample at tt and
27.7 uV at ss_hot (doc/notes/sense-noise.md), about 39 uV a comparison. A code moves the blocker's
shift by 20.4 uV at tt but by only 8.8 uV at ss_hot, where the calibration mode raises the LNA's
gain by 6 dB instead of 8, and the +38 dBm threshold lies near 110 uV at the worst corner. With
seven votes a shift of 110 uV is decided wrongly with a probability under 1e-6, so the votes only
split on the last bits near each null, where they decide between neighbouring codes.

On the model (model bench in the CI run of commit 29127ed, 100 draws a corner):

| Corner | Cycles, least, median and most | Least calibrated IIP2 | Frozen code within one code of the peak (200 draws) |
|---|---|---|---|
| tt | 28,050, 30,696, 33,342 | +41.3 dBm | 90.5 % |
| ss_hot | 29,814, 32,019, 35,547 | +39.4 dBm | 56 % |
| ss_cold | 29,373, 31,578, 33,783 | +42.1 dBm | 68.5 % |
| ff_cold | 27,609, 29,814, 31,578 | +41.9 dBm | 98.5 % |

N stays at 7. The count keeps 4,450 cycles of margin at its worst, and more votes would not fit,
so a lower share of noise at ss_hot must come from more calibration-mode gain, which would also
bring the frozen codes nearer the peak there.
