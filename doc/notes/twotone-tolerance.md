# Two-tone runs at a tight tolerance

The first twotone deck used reltol 1e-5 with a small abstol and vntol, to keep the numerical floor
far under an IM2 product near -80 dBc. One 300 ns record of the whole front-end had not finished
after 20 CPU minutes, so the bench could not run at four corners in CI.

The same record at reltol 1e-4 took about 5.5 minutes and put the median floor at -130 dB of
amplitude, with the 25 MHz tone at -24 dB. The 20 dB rule then resolves IIP2 up to about
+46 dBm, which leaves 8 dB over the +38 dBm row, so both twotone and the worst bench use 1e-4.
Bins next to DC sit higher than the median (about -105 to -120 dB on the nominal circuit), so a
calibrated IIP2 near +45 dBm should be read with that in mind.
