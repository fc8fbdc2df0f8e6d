# Sense path

The sense path compares the baseband DC of one mixer with the blocker off and on. Each mixer output
pair goes through its own passive RC low-pass (senselpf), a pass-gate mux (iqmux) selects I or Q,
a five-stage auto-zeroed preamp (preamp) amplifies the change since az was released, and a StrongARM
latch with an SR output (latch) gives cmp. cmp is 1 when in_p - in_n rose after az fell.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| senselpf | in_p in_n out_p out_n vss | 7.4 kOhm rppd per side, 103 pF cap_cmim across the outputs in 14 units of alternating orientation |
| iqmux | i_p i_n q_p q_n out_p out_n sel_q vdd vss | NMOS and PMOS pass gates (8 um and 16 um), select inverter, sel_q = 1 selects Q |
| preamp | in_p in_n out_p out_n az vn vdd vss | 59 pF series capacitors per side, five resistively loaded NMOS stages with coupling capacitors, az inverters |
| latch | in_p in_n clk cmp vdd vss | StrongARM, two inverters per side, NAND SR latch |

The LPF pole is 99 kHz at tt and 81 kHz at ss_hot (wcs). While az is high the preamp's input
capacitors load the LPF as well, and the pole drops to 77 kHz and 64 kHz. The LPF alone attenuates
the blocker's 40 MHz beat by 50 to 54 dB, and the preamp by more than 100 dB on top of that.

In receive mode the LPF still hangs on the mixer outputs, as 14.8 kOhm differential at baseband.

## Preamp

The mixer DC (the differential offset and the common mode of 0.6 to 0.85 V per side) is held on
the input capacitors, so no stage ever amplifies it. While az is high every stage is closed in unity
feedback through a pass gate from each gate to the opposite drain. Its inputs then bias themselves
at its own output level, and its offset is left on the next coupling capacitor. When az falls, the
output of stage 5 keeps only the offset of stage 5, and the latch offset and stage 5 offset are both
divided by the gain of all five stages.

| Stage | Input pair | Tail | Load | Output capacitor | Next coupling |
|---|---|---|---|---|---|
| 1 | 80/1 um, ng=8 | 20 uA (4/1 um, ng=2) | 45 kOhm | 0.87 pF, 2 MHz | 10 pF |
| 2 | 10/0.5 um | 10 uA (2/1 um) | 90 kOhm | 2.9 pF, 300 kHz | 2 pF |
| 3 | 10/0.5 um | 10 uA | 90 kOhm | 2.9 pF, 300 kHz | 1 pF |
| 4 | 10/0.5 um | 10 uA | 90 kOhm | 0.44 pF, 2 MHz | 1 pF |
| 5 | 10/0.5 um | 10 uA | 90 kOhm | 0.87 pF to vss a side, 2 MHz | latch |

Stage 5's output capacitance goes to vss, so that it also holds the latch's kickback, which is
mostly common mode (doc/notes/sense-onset.md). The az switches are 2 um NMOS and 4 um PMOS pass
gates in every stage. The tails mirror vn with
L = 1 um and widths in steps of the 2 um reference, so the preamp draws nothing when the bias cell
pulls vn to vss. Five stages are needed because a stage in unity feedback runs its input pair at
Vds = Vgs, which costs about a third of the gain that its load would give. The two 300 kHz poles set
the noise bandwidth at about 270 kHz.

## Stability

While az is high each stage is a unity-feedback loop through its switches. The stability bench
(benches/stability.py) copies the preamp from the netlist under test and breaks each stage's loop
inside the cell, with a differential voltage source in series between the switches and the gate
nodes and a differential current source into the switch side. It runs .ac with az high in the sensepath set-up (LPF and mux ahead, I
selected, the latch as load) at a mixer common mode of 0.6, 0.7 and 0.876 V, combines the two
injections by Middlebrook's method and reads the least phase margin over the unity-gain crossings of
each stage. A loop gain that does not cross unity fails the bench. The loop gain at low frequency is
15.5 to 20.5 dB.

| Corner | Unity-gain frequency | Least phase margin | Stage |
|---|---|---|---|
| tt | 0.79 to 11.6 MHz | 97.6 degrees | 3 |
| ss_hot | 0.48 to 7.7 MHz | 96.5 degrees | 1 |
| ss_cold | 0.56 to 10.2 MHz | 82.2 degrees | 1 |
| ff_cold | 1.23 to 17.2 MHz | 97.1 degrees | 3 |

These are from `signoff sim signoff/sapiq.toml stability --corner C`, schematic, working tree of
commit 6a78871, and the CI run of commit d271f31 gave the same least margins, as did the cells with
stage 5's output capacitors to vss (run folder build/study/sense-rows). Only stage 1 moves
with the common mode. At ss_cold it has 121, 88 and 82 degrees at 0.6, 0.7 and 0.876 V. The row
stability holds the least margin to 60 degrees.

## Timing

While az is high the gate-side plates of the input capacitors are held, so the charge for any
change of input since az last fell comes out of the LPF capacitor. The LPF then settles with the
input capacitors attached, with a time constant of 2.1 us at tt and 2.5 us at ss_hot, and az must
stay high until it has.

| Event | Requirement on az |
|---|---|
| trim code or sel_q change | rises with the change and stays high for at least 25 us |
| blocker switched off | rises with the blocker-off edge and stays high through the blocker-off settle |
| blocker switched on | low, and the latch decision is taken at least 10 us later |

A 50 mV step between I and Q leaves 2.3 mV at the preamp input if az falls 2 us after sel_q, and
0.8 uV at ss_hot if it falls 26 us after. At one code, the part of the previous blocker-on shift
that is left when az falls is carried into the next comparison. It scales that comparison but keeps
its sign. Separate runs of the sensepath deck with a previous shift of 150 uV (schematic, commit
2b4b9fc) gave these residuals at the release of az:

| az high after blocker off | tt | ss_hot |
|---|---|---|
| 3 us | 27.7 uV | 35.3 uV |
| 8 us | 2.6 uV | 4.9 uV |
| 12 us | 0.3 uV | 0.8 uV |

clk runs all the time, and the latch decides in under 1 ns for 1 mV at its input (tt, ss_hot and ss_cold).
cmp holds through the low phase of clk.

## Results

The sensepath bench makes 24 decisions over channel, DC of +25, 0 and -25 mV, and shifts of +-60
and +-150 uV (the 150 uV shifts with the 26 mV common-mode step, four of them with the 40 MHz
tone), plus one I-to-Q switch-over decision. The latch starts opposite to the expected level and
must give it on three clocks in a row. None of its cases starts or stops the blocker's beat around
az. The onset bench does, and its decisions and the error that the blocker's edges leave are in
doc/notes/sense-onset.md. The figures below are from the bench on commit 2b4b9fc,
schematic with wire estimates, nominal devices unless mismatch samples are named. The CI run of
commit d271f31 again made no wrong decision at any corner. With stage 5's output capacitors moved
to vss the bench gave the same figures to the digits below (`signoff sim signoff/sapiq.toml
sensepath`, run folder build/study/sense-rows, working tree after commit 3aa6441).

| Corner | errors | offset_uv | preamp_gain_db | sense_current_ua | off_current_ua |
|---|---|---|---|---|---|
| tt | 0 | 0.12 | 84.5 | 65.0 | 0.005 |
| ss_hot | 0 | 0.019 | 77.6 | 60.9 | 0.031 |
| ss_cold | 0 | 0.016 | 95.2 | 57.6 | 0.00005 |
| ff_cold | 0 | 0.17 | 91.5 | 69.9 | 0.002 |

offset_uv is the largest input-referred residual of the small-signal cases after az, with and
without the 26 mV common-mode step, from the preamp output. It does not hold the latch offset.
Nominal devices are symmetric, so the figure that counts comes from the kit's mismatch models:

| Corner | Samples | errors | offset_uv |
|---|---|---|---|
| tt | 6 | 0 | 0.39 to 1.85 |
| ss_hot | 6 | 0 | 0.43 to 2.75 |

The largest residuals come with the common-mode step, which moves the gain of stage 1 against its own
offset (about 1 uV per mV of stage 1 offset at tt). The latch offset, from a slow ramp on the
latch alone over 8 seeds, lies within -6.6 to +9.6 mV, which is under 1.3 uV at the input at ss_hot.

sense_current_ua is taken in the microsecond before the first clock. The tails mirror the bench
reference, which its 1 MOhm raises from 10 to 10.8 uA at tt, so the preamp draws about 60 uA from
an exact 10 uA. The latch adds about 3 uA when clocked at 20 MHz (3.1 uA at tt, 3.5 uA at ff_cold,
from the latch alone).

The bench made no wrong decision at the six crossings of the ranges either (`make crossings` on
commit 1440f65, outside CI, doc/crossings.md):

| Crossing | Process | Passives | vdd | Temperature | preamp_gain_db |
|---|---|---|---|---|---|
| ff_hot_low_bcs | ff | bcs | 1.08 V | 105 C | 72.0 |
| ff_hot_low_wcs | ff | wcs | 1.08 V | 105 C | 76.5 |
| ss_cold_low_bcs | ss | bcs | 1.08 V | -40 C | 90.0 |
| ss_hot_low_bcs | ss | bcs | 1.08 V | 105 C | 72.4 |
| ff_cold_high_wcs | ff | wcs | 1.32 V | -40 C | 96.4 |
| ss_cold_high_wcs | ss | wcs | 1.32 V | -40 C | 97.0 |

Separate runs of the deck on commit 2b4b9fc with a mixer common mode of 0.6 V (ss_cold, ff_cold)
and 0.85 V (ss_cold, ss_hot), and with a differential DC of +-100 mV (tt, ss_hot), made no wrong
decision either. The input DC is limited only by the mixer's own range, since each side of the
input capacitors follows its own mixer output.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so these figures
are estimates from separate .noise runs on the cells of commit 2b4b9fc. The sampled part is the
noise across the input and first two coupling capacitors with the preamp closed as in az, referred
to the input. The latch-instant part is the
open-loop output noise with its low-frequency part removed by the 10 us az-to-latch interval. The LPF
resistors were made noiseless, so the figures are the path's own, on top of the front end and the
LPF's kT/C.

| Corner | Sampled | At the latch | Per comparison |
|---|---|---|---|
| tt | 12.3 uV | 7.9 uV | 14.6 uV |
| ss_hot | 13.8 uV | 9.5 uV | 16.8 uV |
| ss_cold | 10.3 uV | 6.7 uV | 12.3 uV |
| ff_cold | 10.7 uV | 6.4 uV | 12.4 uV |

## Cost

The capacitors take about 0.24 mm2 of MIM: 137,000 um2 in the two LPFs and 102,000 um2 in the
preamp, most of it the input capacitors that set the sampled noise.
