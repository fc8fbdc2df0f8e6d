# Sense path: what failed and how it was fixed

The sense path as it stands is described in doc/notes/sense-path.md. Its cells and the sensepath
bench are unchanged since commit 2b4b9fc but for stage 5's output capacitors, which the blocker's
start in overload called for (doc/notes/sense-onset.md). The failures below were met on earlier versions of the
cells, in sensepath runs and in separate runs of single cells, all on the schematic with nominal
devices before that commit, except where another run is named.

## Four stages fell short of 60 dB

The first preamp had four stages and gave 66.5 dB at tt but 61.1 dB at ss_hot. In unity feedback a
stage's input sits at its own output level, so the input pair runs at Vds = Vgs (0.22 to 0.34 V).
Its output resistance is then comparable with the 90 kOhm load, and a stage gives 5.4 to 7.5
where the load alone would allow about 10. Other input pairs (5/0.5, 10/1, 20/2 and 6/1 um) gave
less. The preamp has five stages of the same kind, which give 77.6 dB at ss_hot (sensepath bench,
commit 2b4b9fc) and 72.0 dB at ff_hot_low_bcs, the least of the crossings (`make crossings` on
commit 1440f65).

## Sense noise close to the front end's

With 29 pF input capacitors, 3.9 pF after stage 1 and 1.3 MHz of preamp bandwidth, .noise gave
26 uV (tt) and 30 uV (ss_hot) per comparison from the path alone. The sampled part was the kT/C of
the input capacitors (19 uV), the coupling capacitor after stage 1 (7 to 9 uV, divided only by the
first stage's gain of 6 to 8) and the wideband noise at the latch instant (17 to 20 uV). Four
changes brought it down:

- input capacitors of 59 pF
- a first coupling capacitor of 10 pF
- two 300 kHz poles, in stages 2 and 3
- 80 um2 input devices in stage 1, and mux gates of twice the width

The estimate is now 14.6 uV (tt) and 16.8 uV (ss_hot) per comparison (doc/notes/sense-path.md).

## az loops close to ringing at ss_cold

With 0.5 um and 1 um switches in stages 2 to 5, a current step into the gates of stage 3 with az
high dipped 10 % below its final value at ss_cold, and the loop gain gave a phase margin of 67
degrees. At 1.08 V and -40 C the gates sit near 0.56 V, where both halves of a small pass gate are
weak, and the switch resistance adds a pole between the gate and the drain of each stage. All az
switches are 2 um and 4 um, as in stage 1, and the least phase margin is 82.2 degrees at ss_cold
(stability bench, CI run of commit d271f31).

## Latch hysteresis of 10 mV

A ramp through the latch alone flipped cmp at +10 mV going up and -10 mV going down. The NAND gates
of the SR latch loaded the two regeneration nodes by different amounts, depending on the stored
state, so the latch favoured its last decision. Two inverters per side drive the NAND gates, and
the hysteresis is below the 0.4 mV step of the ramp. The input and regeneration devices are also
larger, which brought the offset spread over 8 seeds from -12 to +17 mV down to -6.6 to +9.6 mV.

## Metastable SR latch at power-up

At ff, bcs, 1.08 V, -40 C the operating point put the SR latch on its metastable point despite a
.nodeset, and it stayed there for the whole run. The decisions came out right, but the measured
sense current was 20 uA too high. The sensepath and sense benches set cmp and its complement with
.ic, which holds them during the operating point and releases them in the transient. The start
level is the opposite of the expected decision, and a case fails if cmp has left it before the
first clock.

## Kick from the input capacitors into the LPF

With I at -25 mV and Q at +25 mV, switching sel_q 2 us before az fell left 2.3 mV at the preamp
input, almost forty times the smallest shift. The gate-side plates of the input capacitors are
held while az is high, so the charge for any change of input since the last az comes out of the
LPF capacitor. With az held 26 us after sel_q the error is 0.8 uV at ss_hot. The timing rules of
doc/notes/sense-path.md follow from this, and case 29 of the sensepath bench covers the
switch-over.

## Bench: 40 MHz tone under-resolved

With a 20 ns largest step the 40 MHz tone moved the preamp output by over 40 % of a 150 uV shift,
while 1 ns and 0.5 ns steps agreed within 0.01 %. The cases with the tone run with a 1 ns largest
step, and the others keep 20 ns, which holds a sensepath call to 77 to 103 CPU seconds at the
crossings (`make crossings` on commit 1440f65).

## Bench: case list and decisions

A `compose` list with negative entries was read as one expression (25e-3 -25e-3 became 0), so the
cases are built from the case number instead. The 2 uV gain cases were first counted as decisions
and gave a wrong decision on one mismatch sample, where the residual offset was larger than 2 uV.
They are excluded from errors, because they only measure gain and offset.
