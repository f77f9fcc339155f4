# Slice rewriting the generator cells at 10 nm

The first drawn slice failed DRC inside the sense amplifier and the reference
(poly width, metal 1 spacing and a 0.41 um transistor), although both blocks
passed alone. The slice script ended with writeall, which saved every cell of
its session again. Magic had read some generator cells before it halved its
grid, so it saved them without their magscale line and with every coordinate
rounded to 10 nm. The slice GDS and every later run then used these copies,
which differ from the drawn devices by 5 nm (a 0.15 um gate became 0.14 um).

Fix: start_block sets the 5 nm grid before any cell is read, and
layout/slice.tcl saves only the slice cell. The generator cells are written
only by the block scripts that draw them.
