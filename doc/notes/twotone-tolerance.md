# Two-tone runs at a tight tolerance

The two-tone records of the twotone and worst benches run at `reltol=1e-4` with the gear method.
Their numerical floor next to DC is held down by the 2 ps maximum step, not by the tolerance
(doc/notes/twotone-floor.md).

A first twotone deck used reltol 1e-5 with a small abstol and vntol, to keep the numerical floor
far under an IM2 product near -80 dBc. One 300 ns record of the whole front-end had not finished
after 20 CPU minutes (schematic, before commit 5aface0), so the bench could not have run at four
corners in CI. The same record at reltol 1e-4 and the default step took about 5.5 minutes, and at
a 2 ps maximum step 471 CPU seconds in the floor study of doc/notes/twotone-floor.md.
