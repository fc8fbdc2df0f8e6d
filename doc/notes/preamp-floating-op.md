# Floating preamp nodes in receive mode

The benches hold az high while the sense path is idle, in receive mode too (the controls
subcircuit of benches/parts.sp). Each preamp stage is then closed on itself, its gates follow its
drains to vdd with the stage off, and the operating point at ss_cold converges directly.

## What was seen

In the first CI run, before commit 38cc021, the operating points of rx, twotone, sparam and noise
at ss_cold converged only by ngspice's transient fallback, after dynamic gmin, true gmin and source
stepping had all failed. Those benches held az low in receive mode.

## Cause

With az low, the preamp's input and coupling capacitors leave every stage's gate node on a
capacitor and an off switch, with only junction leakage to set its level, which at -40 C is
almost nothing. In separate sparam runs at ss_cold on the schematic, a 1 GOhm resistor from each
preamp gate node to ground made the operating point converge directly, and the same resistors on
the mixers' calibration capacitor plates did not.

## What is left

calctrl, which is not built yet, must hold az high while the sense path is idle as well
(`signoff/pending`, calctrl).
