# Coil model in the LNA netlist

signoff stopped both benches with "the schematic of lna has no .subckt coil, which lna uses". [spice] include hands models/coil.sp to ngspice, but signoff builds a cell's netlist only from the cell's own files, other listed cells and the PDK, and refuses a cell whose subcircuits it cannot find there.

cells/lna.sp now includes models/coil.sp itself. Every run then holds the coil twice, and ngspice prints "Warning: redefinition of .subckt coil, ignored". Both copies come from the same file, so the warning is harmless. If coil.sp is ever dropped from [spice] include, the warning goes away and nothing else changes.
