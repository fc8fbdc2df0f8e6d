# Well tap beside the bit-0 trim switch

Each trim switch of bits 1 to 4 has an ntap1 0.6 um beside its active area, and the
bit-0 switch has none. In the layout of commit ec27de4 the five switches of each side stand in a
row of their own above the bit tracks, at a 3 um pitch, in one NWell that those four taps hold at
vdd (layout/mixer.py).

## What was seen

The first DRC run of the drawn mixer, on the working tree that became commit 24b2493, failed pSD.c, Cnt.g1,
NBL.b, V1.b and several ContBar rules, all near x = 17.6 um in both trim arrays. LVS found two
pnpMPA devices and two PMOS switches too few.

## Cause

In that layout every switch sat over the middle of its own rhigh units, and the bit-0 and bit-1
switches were only 2.25 um apart, so the tap beside bit 0 landed on the active area of the bit-1
switch. Magic extracted the overlap as one pnpMPA on each side, and the PMOS count fell by two.

## Fix

The tap beside bit 0 was dropped. The taps of bits 2 to 4 stand well apart, as NBL.b asks 1.5 um
between nBuLay shapes. `signoff run signoff/mixer.toml` passed DRC and LVS on the layout of commit
ec27de4, outside CI (doc/notes/mixer-layout.md).
