# calctrl's waits and votes

calctrl (rtl/calctrl.sv) calibrates I and then Q. Each mixer takes a sign decision at code zero,
one decision for each of magnitude bits 4 to 0 and then a rounding step, twelve decisions and two
rounding steps in all. Its waits come from the sense path's settling as the sense bench reads it at
the slowest corner.

| Step | Cycles at 20 MHz | What settles |
|---|---|---|
| after start, a code change or a sel_q change, az high | 260 (13 us) | with the 240 below, the load's DC step through the sense low-pass with the preamp's input capacitors attached (2.1 us at tt, 2.5 us at ss_hot) |
| az high, blocker off, before az falls | 240 (12 us) | the blocker-off edge and the preamp's auto-zero loops |
| az falls to blocker on | 1 | |
| blocker on to the latch sample | 200 (10 us) | the shift through the sense low-pass |

A comparison therefore takes 441 cycles and a decision 260 cycles plus its comparisons. After a
code change az stays high for 500 cycles (25 us), the least that the sense path on transistors
needs (doc/notes/sense-path.md), so WAIT_CODE must not go below 260 while WAIT_AZ is 240.

## Rounding step

The magnitude bits alone freeze the last code m whose shift keeps the sign, about half a code short
of the DC null. After bit 0 calctrl compares at m and m + 1 and freezes m + 1 when the pooled
comparisons agree with the sign more often than not (a comparison agrees as a kept bit does, cmp
equal to the sign).

- Three comparisons are taken at bit 0's trial code, which is still on the trim, so they follow
  bit 0's last sample after WAIT_AZ alone.
- The trim then moves to the other of m and m + 1 (m when bit 0 was rejected, m + 1 when it was
  kept), and after WAIT_CODE three comparisons are taken there.
- m + 1 is frozen when four or more of the six agree with the sign, and a tie keeps m. The six are
  always taken, with no early end. m + 1 may carry through several bits (15 to 16).
- At m = 31 there is no m + 1, so the step is skipped and the code is frozen after bit 0 as before.

The pooled count decides the sign of the shift half a code out from m, and it needs the sense noise
as dither. Without noise every comparison at m agrees and every one at m + 1 disagrees, so the step
ties and keeps m.

| Register | Width | Reset | Use |
|---|---|---|---|
| rounding | 1 | 0 | the rounding step is running |
| round_other | 1 | 0 | at the second code of the step |
| round_count | 2 | 0 | comparisons taken at the present code |
| agree | 3 | 0 | comparisons that agreed with the sign |
| floor_code | 6 | 0 | the code m with its sign, from bit 0's decision |

The step takes 3 x 441 cycles at the trial code, 260 + 441 for the code change and the first
comparison at the other code and 2 x 441 for the rest, 2,906 cycles a mixer. The shorter code wait
saves 240 cycles on each of twelve decision waits, 2,880 cycles, and each rounding step adds one
more code wait.

## Votes

A decision takes up to N = 7 comparisons and ends as soon as one side holds four, which is the
same decision as the full vote. With both rounding steps, twelve decisions of four votes take
30,100 cycles and twelve of seven 45,976, so the early end is what keeps the count under the 40,000
of the specification. The model deck stops at 50,000 cycles, past either.

A comparison differences the level stored when az falls and the level at the latch, 10.5 us
apart, so both carry the sense noise. The sense noise estimate is 27.9 uV a sample at tt and
27.7 uV at ss_hot (doc/notes/sense-noise.md), about 39 uV a comparison. A code moves the blocker's
shift by 20.4 uV at tt but by only 8.8 uV at ss_hot, where the calibration mode raises the LNA's
gain by 6 dB instead of 8, and the +38 dBm threshold lies near 110 uV at the worst corner. With
seven votes a shift of 110 uV is decided wrongly with a probability under 1e-6, so the votes only
split on the last bits near each null, where they decide between neighbouring codes.

On the model with WAIT_CODE at 500 and no rounding step (model bench in the CI run of commit
29127ed, 100 draws a corner):

| Corner | Cycles, least, median and most | Least calibrated IIP2 | Frozen code within one code of the peak (200 draws) |
|---|---|---|---|
| tt | 28,050, 30,696, 33,342 | +41.3 dBm | 90.5 % |
| ss_hot | 29,814, 32,019, 35,547 | +39.4 dBm | 56 % |
| ss_cold | 29,373, 31,578, 33,783 | +42.1 dBm | 68.5 % |
| ff_cold | 27,609, 29,814, 31,578 | +41.9 dBm | 98.5 % |

N stays at 7. The count keeps 4,450 cycles of margin at its worst, and more votes would not fit,
so a lower share of noise at ss_hot must come from more calibration-mode gain, which would also
bring the frozen codes nearer the peak there.
