# Generator wells against the n-diffusion strips

Each pfet_01v8_hvt that the kit's generator draws with guard 0 carries an
n-well of its own, about 0.31 um beyond the device's diffusion along the gate.
In the bitcell these wells came within 0.21 um of the PGT and PGB diffusions
(diff/tap.9 asks for 0.34 um), although the well drawn for both pull-ups
kept the spacing.

Fix: layout/bitcell.tcl erases the generators' wells once the devices are
placed and paints a single well 0.18 um beyond PUT and PUB.
