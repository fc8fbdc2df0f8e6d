# LNA bias current over corners

The LNA's gate bias comes from a diode-connected replica in the bias cell, 10 um in two 5 um
fingers (N = 20 against the 200 um input device) fed with 42 uA, which sets 1.04 mA per side at
tt. The replica runs at VDS = VGS (about 0.47 V), while the input device sits at vdd less the
cascode VGS (0.52 to 0.82 V). The minimum-length device has strong DIBL, and in moderate inversion
that shows up directly in the current.

## What was seen

With the first replica (one 5 um finger fed with 25 uA, so N = 40) the pair drew 1.13 mA per side
at tt instead of 1.0 mA. The ratio of input to replica current density also moves with the corner.
With the replica as it stands (schematic, LNA of commit 12bb93a with the replica of commit
5aface0, separate runs):

| Corner | Current per side |
|---|---|
| tt | 1.04 mA |
| ss_hot | 0.93 mA |
| ss_cold | 0.79 mA |
| ff_cold | 1.13 mA |

## What is left

The low current at ss_cold costs little. S11 is -15.2 dB there (CI run of commit d271f31), and
the LNA's receive gain there was 15.9 dB in the same separate runs. A replica whose drain voltage
follows the input device would remove most of the spread, and is worth considering in the bias
cell.
