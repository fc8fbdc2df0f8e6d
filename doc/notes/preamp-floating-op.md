# Floating preamp nodes in receive mode

The first CI run noted that the operating points of rx, twotone, sparam and noise at ss_cold
converged only by ngspice's transient fallback, after dynamic gmin, true gmin and source stepping
had all failed. Those benches held az low in receive mode. The preamp's input and coupling
capacitors then leave every stage's gate node on a capacitor and an off switch, with only
junction leakage to set its level, which at -40 C is almost nothing.

A 1 GOhm resistor from each preamp gate node to ground made the sparam operating point at ss_cold
converge directly, and the same resistors on the mixers' calibration capacitor plates did not.
Holding az high while the sense path is idle closes each stage on itself, so its gates follow its
drains to vdd with the stage off, and the operating point converges directly as well. The benches
now hold az high in receive mode, and calctrl must do the same.
