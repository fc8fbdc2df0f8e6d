# LNA bias current over corners

The gate bias comes from a diode-connected replica, so the replica runs at VDS = VGS (about 0.47 V) while the input device sits at VDS = vdd minus the cascode VGS (0.52 to 0.82 V). The minimum-length device has strong DIBL, and in moderate inversion that shows up directly in the current.

With the first replica (one 5 um finger fed with 25 uA, so N = 40) the pair drew 1.13 mA per side at tt instead of 1.0 mA. The ratio of input to replica current density also moves with the corner:

| Corner | Current per side, 42 uA into the N = 20 replica |
|---|---|
| tt | 1.04 mA |
| ss_hot | 0.93 mA |
| ss_cold | 0.79 mA |
| ff_cold | 1.13 mA |

We now use N = 20 (10 um, two 5 um fingers) and 42 uA, which sets 1.04 mA at tt. The low current at ss_cold costs little, because S11 stays at -14.9 dB and receive gain at 15.9 dB there. A replica whose drain voltage follows the input device would remove most of the spread, and is worth considering in the bias cell.
