# Trim range

Each trim array puts bit k as 2^k rhigh units of 48 kOhm (0.5 by 14.5 um) across the upper part of
its load, which is 159 ohm of the 266 ohm in all (cells/mixer.sp). The range follows from the unit
length, and it is least at ss_cold, where rhigh and rppd move apart. The trim_range row holds it
to 3.3 % of the load at every corner, against a worst draw near 2.7 %.

## What was seen

The first array (rhigh units of 78 kOhm, 0.5 by 24 um, across the 212 ohm upper part of the
load, trim array of commit 82ebce7) gave a full-scale range of 3.72 % at tt and 2.80 % at ss_cold
(trim bench, schematic, before commit 5aface0).

## Cause

The units were longer than the 65 kOhm planned, so the 31-unit shunt was 2.5 kOhm instead of
2.1 kOhm across the upper part.

## Fix

The unit length is set from the range. With 19.5 um units (65 kOhm) on the same load the trim bench
gave 4.47 % at tt and 3.38 % at ss_cold (schematic, commit 5aface0). The 266 ohm loads
(doc/notes/trim-dc-step.md) came with 14.5 um units, and the CI run of commit d271f31 (extracted
mixer) gives:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trim range, either load | 4.72 % | 4.73 % | 3.62 % | 5.08 % |

The layout of commit ec27de4 gives the same 4.72 % at tt (doc/notes/mixer-layout.md).

The first array also switched a MIM step with each shunt to hold RL C, and it left 4.6 % of the
step at the 20 MHz beat at tt (6.3 % at ss_cold), because the sense low-pass and the off
calibration switches were not counted at the load node. The steps have since been removed, and
the shunt moves R alone (doc/notes/dc-and-beat-null.md).

## What is left

The margin is least at ss_cold, 0.32 % in the CI run of commit d271f31. Among the crossings the
range is least at ss_cold_high_wcs, 3.73 % (`make crossings` on commit 1440f65, doc/crossings.md).
