# Floor plan of the drawn mixer

The mixer cell (`layout/mixer.py`, commit ec27de4) is 96.5 by 100.6 um, 9,708 um2, against
125.6 by 88.2 um before. Coordinates below are the cell's own, in um, with x = 0 on its axis.
From the bottom up it holds the core between the two RF coupling capacitors, the loads between the two LO capacitors, the vsw bus, the
shared trim row, the trim switches and the decode. Left and right are mirror images with p and n
swapped, except at the crossings in the middle of the switch rows and load tracks and in the trim
row.

![mixer layout](../mixer-layout.png)

## Core

The transconductor row is centred on y = 17.4, with xm1 and xm2 as four units of 16 um each in
ABBABAAB order. The cs1 switch row (xm3, xm4) lies below it and the cs2 row (xm5, xm6) above it,
each eight units of 8 um in ABBABAAB order. The lower half is drawn once and again turned through
180 degrees with cs1, g1 and the outputs exchanged.

- Each switch unit has cs on its shared middle stripe and the output on the two outer stripes.
- A 0.6 um Metal2 band joins the middle stripes of each half row, and one 0.8 um Metal3 strap at
  each end of the row takes it to the transconductor's 0.8 um drain bus.
- The gate line runs 1.2 um from the cs band and stops short of the right-hand strap. The left
  strap crosses it once, on its way out to the RF capacitor.
- A ptap ring, 1 um wide, runs 0.4 um outside both switch rows and the transconductor, with its
  Metal1 joined at the corners. It is held at vss through the transconductor's source band and
  the fences beside each switch row.

### Common-source nodes

| Figure, each of cs1 and cs2 | Layout of commit f9340bc | Layout of commit ec27de4 |
|---|---|---|
| Switch diffusion on the node (as of the 16 switch fingers) | 21.8 um2 | 12.2 um2 |
| Drawn Metal2 and Metal3 on the node, about | 80 um2 | 24 um2 |
| Wiring capacitance, sum of every capacitor on the net | 29.62 fF | 21.89 fF |
| of which to the gate net (g1 or g2) | 3.62 fF | 1.31 fF |
| of which to vss | 13.39 fF | 10.20 fF |
| of which to each output | 5.61 fF | 4.55 fF |

The capacitances are from build/pex/mixer.spice (`make pex`, extracted layout, outside CI), cs1
and cs2 alike to 0.01 fF. The diffusion is Magic's source and drain areas of the switches, which the kit's model
turns into junction capacitance itself. What is left on the node is mostly the kit's own stripes:
the transconductor's drain stripes beside its source stripes, and each switch's middle stripe
between its two output stripes.

### Switch quads

The two switches of each row are mirror images in ABBABAAB order, so xm3 and xm4 share one
centroid at (0, 9.3) and xm5 and xm6 one at (0, 25.5). xm3 and xm6, both on lgp, are 16.2 um
apart, as are xm4 and xm5, and we keep that arrangement.

The switches set the output offset and the blocker's IM2 through their duty error, which is
(Vt4 - Vt3) + (Vt6 - Vt5) in the first-order imbalance of `model/draws.py`. A linear gradient G
adds G(r4 - r3) + G(r6 - r5) to it, where r is a switch's centroid, and both terms are zero because
each row's two switches share a centroid. The vertical part of a gradient differs between the two
rows, that is, between the cs1 and cs2 pairs. This is the rf exchange of `layout/symmetry.py`
(xm3 with xm5, xm4 with xm6), which leaves the outputs in place and so does not set the output
offset. The out and both exchanges, which do set it, map xm3 onto xm4 (or xm6) within a row pair
that shares its centroid. The symmetry report holds every mirror difference at the core nets
under both of those exchanges under 0.05 fF (below). A vertical gradient does unbalance the LO
feedthrough to the outputs, which lies at 2.44 GHz and is filtered by the baseband loads.

## Loads

Each part is four rppd units of 1 um width, 2.27 um long in the upper part and 1.59 um in the
lower part, which give the single 4 um strips' 163.3 and 119.6 ohm at tt within 0.05 % (ngspice
with the kit's res_typ, outside CI). The units stand in two rows between the LO plates, the lower
part at y = 42.6 next to the outputs and the upper part at y = 47.6 next to vdd.

| Column centre x (um) | -9.5 | -7.5 | -5.5 | -3.5 | -1.5 | 1.5 | 3.5 | 5.5 | 7.5 | 9.5 |
|---|---|---|---|---|---|---|---|---|---|---|
| Both rows | dummy | p | n | n | p | n | p | p | n | dummy |

- p and n have their centroid at x = 0 in both rows, and the mirror maps p onto n.
- A column's two units are joined by a Metal1 link between the rows, which crosses the two tap
  tracks. The output tracks lie below the lower row. Both pairs of tracks swap halves in the
  middle, as the switch rows' do.
- The dummies are held at vdd by a Metal1 strip beside the rows. No metal crosses a body, and the
  vsw bus now runs above the loads.

## Trim row

Both arrays share one row of 62 rhigh units at a 1.5 um pitch, with a dummy at each end shorted to
its side's tap beside the row. Pair j is the two units (j + 1/2) pitches either side of the
middle, and every bit above 0 takes whole pairs, so each of bits 1 to 4 has its centroid at x = 0
for both arrays.

| Bit | Units a side | Pairs, p | Pairs, n | Centroid, p and n |
|---|---|---|---|---|
| 0 | 1 | unit at x = -0.75 | unit at x = +0.75 | -0.75 and +0.75 um |
| 1 | 2 | 1 | 2 | 0 |
| 2 | 4 | 3, 6 | 4, 5 | 0 |
| 3 | 8 | 7, 10, 12, 13 | 8, 9, 11, 14 | 0 |
| 4 | 16 | 15, 18, 20, 21, 24, 25, 27, 30 | 16, 17, 19, 22, 23, 26, 28, 29 | 0 |

Bit 0 is the one unit a side, so its two units cannot share a centroid, and they stand next to
each other in the middle. Within each bit the pairs follow the Thue-Morse order, so bits 2 to 4
also have the same spread for p and n.

Each unit reaches its tap track below the row and its bit's track above it on Metal1. The vsw bus
is shielded from the tap tracks by a grounded track. The switches and the decode stand above the
bit tracks, the p switches left and the n switches right. vss reaches the decode and vdd reaches
the switch row on Metal3 and Metal4 through the gaps between units 7 and 8 and units 8 and 9 of
each side.

The trim's own nets are not mirror images, because a pair stays on its side under the mirror.
Their differences (up to 5.8 fF between tapp and tapn to vss, from the grounded track next to
tapp) make up nearly all of the out and both sums below.

## Symmetry report

`python3 layout/symmetry.py build/pex/mixer.spice` on each extracted layout, outside CI:

| Figure | Layout of commit f9340bc | Layout of commit ec27de4 |
|---|---|---|
| Largest RF-to-LO capacitance | 0.017 fF (g1-lgp) | 0.019 fF (g1-lgp) |
| Largest mirror difference at the core nets, out | 0.019 fF | 0.042 fF (g1-out_n against g1-out_p) |
| Largest mirror difference at the core nets, both | 0.054 fF | 0.024 fF (out_n-vss against out_p-vss) |
| Sum of differences, rf | 0.23 fF | 0.17 fF |
| Sum of differences, out (core nets alone) | 0.35 fF (0.12 fF) | 12.62 fF (0.20 fF) |
| Sum of differences, both (core nets alone) | 0.41 fF (0.18 fF) | 12.52 fF (0.11 fF) |

## Current density

Limits are from the kit's SG13G2 Process Specification, Rev. 1.2, section 2.15 (Maximum Current
Densities, 11 years at 105 C): Metal1 1 mA/um over 0.36 um width (0.36 mA at 0.16 to 0.36 um),
Metal2 to Metal5 2 mA/um over 0.3 um, 0.3 mA a contact and 0.4 mA a via from Via1 to Via4. The
currents are the DC ones at tt: 1.2 mA in each transconductor and each load, 2.4 mA in vss and
vdd. The vss pin is on the left Metal3 plate and the vdd pin on the load's Metal4 bar.

| Path | Current | Drawn | Limit |
|---|---|---|---|
| vss, transconductor source band (Metal2) | 2.4 mA | 2.0 um | 4.0 mA |
| vss, Via2 from the band to the pin's plate | 2.4 mA | 8 vias | 3.2 mA |
| vss, source stripe to band (Via1) | 0.15 mA a stripe | 4 vias | 1.6 mA |
| vdd, Metal4 bar and its Via1 to Via3 | 2.4 mA | 27.4 um, 78 vias a level | 31 mA |
| vdd, Metal1 bar over the upper units' heads | 1.2 mA each way | 1.3 um | 1.3 mA |
| Load unit head (the PCell's contact bar, 0.86 um) | 0.3 mA | one bar | 0.3 mA for one contact |
| Load unit links and output drops (Metal1) | 0.3 mA | 0.5 um | 0.5 mA |
| Output drop onto its track (Via1) | 0.3 mA | 2 vias | 0.8 mA |
| Output track (Metal2) | 1.2 mA | 0.8 um | 1.6 mA |
| Output crossing, Via2 at each end of the jumper | 0.6 mA | 2 vias | 0.8 mA |
| Output track to vertical, Via2 and Via3 | 1.2 mA | 4 vias each | 1.6 mA |
| Output vertical (Metal4), load to upper switch row | 1.2 mA | 0.8 um | 1.6 mA |
| Output vertical to each switch row, Via2 and Via3 | 0.6 mA | 4 vias each | 1.6 mA |
| Switch output buses (Metal2) | 0.6 mA | 1.0 um | 2.0 mA |
| cs band (Metal2), each half row | 0.6 mA | 0.6 um | 1.2 mA |
| cs strap (Metal3) | 0.6 mA | 0.8 um | 1.6 mA |
| cs strap, Via2 at the cs band | 0.6 mA | 2 vias | 0.8 mA |
| Transconductor drain bus (Metal2) | 0.6 mA | 0.8 um | 1.6 mA |
| Transconductor drain stripe to bus (Via1) | 0.3 mA | 2 vias | 0.8 mA |

The kit's PCell stripes are 0.16 um of Metal1. The transconductor's drain stripe carries 0.3 mA
and every other stripe 0.15 mA or less, under the 0.36 mA of a narrow Metal1 line. The document
gives no figure for a contact bar, and the load heads carry 0.35 mA per um of bar, against
0.31 mA per um in the single 4 um strips they replace.

## Checks

On commit ec27de4 `signoff run signoff/mixer.toml -j 2` (outside CI) ended SIGNOFF PASS: DRC and
LVS clean, the planted missing_output_via caught by LVS, and the conversion gain of the extracted
mixer in the whole circuit at 20.95, 19.87, 21.80 and 21.01 dB at tt, ss_hot, ss_cold and
ff_cold, against 20.8, 19.7, 21.7 and 20.9 dB in the CI run of commit d271f31.

One run each at tt of the whole front-end on this extracted mixer (`signoff sim
signoff/sapiq.toml BENCH --corner tt -j 1`, outside CI) gave:

| Figure | CI run of commit d271f31 | Commit ec27de4 |
|---|---|---|
| Trim range, either load | 4.72 % | 4.72 % |
| Trim step against a load skew at the 20 MHz beat | 1.11 % | 1.38 % |
| Load at the trim bench's port | | 276.5 ohm |
| Wrong decisions, mixers to latch | 0 | 0 |

The step's error at the beat grew because each tap node now carries 40 fF (tapp) and 34 fF (tapn)
of wiring, against 15 fF, from the tap tracks that run the length of the shared trim row. The other
benches and corners of `signoff/sapiq.toml` were not run on this layout.
