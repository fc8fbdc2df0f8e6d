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
apart, so both carry the sense noise. The sense noise estimate at tt is 40.6 uV a sample
(doc/notes/sense-noise.md), 57 uV a comparison, against a code step of 20.4 uV in the blocker's
shift and 110 uV at the +38 dBm threshold. The estimate is pessimistic, because it takes the
mixer's noise with its switches held, where the transconductors' low-frequency noise reaches the
outputs; a switching LO moves most of it to the LO frequency. With seven votes a shift of 110 uV
is decided wrongly with a probability of about 2e-5, and the last one or two bits of each mixer
are decided near their null, where the votes split.

On the model at tt (model bench, 100 draws, `signoff sim` on the working tree of this change,
outside CI) the count ran from 28,491 to 31,137 (median) to 33,783 cycles, and the frozen code lay
within one code of the model's IIP2 peak on 78 % of 200 draws. N stays at 7 because the count
has about 6,000 cycles of margin and IIP2 at the least-calibrated draw met +38 dBm. More votes
would not fit the count, so a lower sense noise must come from more calibration-mode gain.
