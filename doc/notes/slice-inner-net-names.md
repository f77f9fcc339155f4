# Start state lost inside the drawn slice

With the drawn slice in the benches, slice_read stopped before its first
step at ss_cold with an `.ic` syntax error. The start-state files set the
tile's storage nodes and the SR latch by their schematic paths, such as
v(xdut.xp0.xsl.xl0.q). signoff renames such a path to the extracted net
(xl0/q becomes xl0_q) only where the cell is placed at the deck's top level,
as in the offset bench, and the slice sits two levels down in the column pair
and the bench top, so the path named a node that no longer existed.

Fix: the start-state files name the slice's inner nets as its extraction
does (v(xdut.xp0.xsl.xl0_q), v(xdut.xp0.xsl.xsa_qi)). These nets are labelled
on metal in the slice's top cell, so the names hold under a layout fault too.
The whole-circuit benches therefore need the drawn slice, and a run with
--schematic stops at the same error.
