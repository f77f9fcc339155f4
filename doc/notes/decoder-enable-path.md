# Wordline rise of 0.38 ns after the enable at ss_cold

The first row decoder gated EN with the address in a three-high NMOS stack
and had small drivers, so EN to WL rise took 0.38 ns at ss_cold against the
0.35 ns that the access budget allows.

Fix: EN is gated in the 2-bit predecode, so the EN to WL path is four stages
through a row NAND2, and the predecode and wordline drivers were upsized. The
decoder bench gives 0.343 ns at ss_cold (schematic).

The decoder was later resized for equal rise and fall delays and for its
switched capacitance, in the second attempt of the note on read energy.
