# Read access of the whole macro at ss_cold

The 32 by 32 macro read at ss_cold (make macro-read, commit 731c8de,
extracted slice in all 16 pairs) reads without error, but its access is
4.997 ns against the specification's 5 ns, where the 16 by 16 read bench
gives 3.59 ns at the same corner. The read access row is judged on the
16 by 16 bench, so it does not see this.

The macro's waveforms show two parts. SAE rises 2.3 ns after CLK in every
read, against 1.4 ns in the one-pair top of the model bench, because PRE_B,
C_SHARE, SAE and the side lines run across 16 pairs instead of 8 or 1.
After SAE, Q follows in 1.7 ns for reads of the left column and for a read
of the right column after another right read, but in 2.5 to 2.7 ns for a
read of the right column that follows a read of the left one (cycles 4, 8,
10 and 13 of benches/macro/macro_read.seq). A change from right to left is
not slow. The run saved no side or steering line, so the cause of this
asymmetry is not yet known; the output steering's side line (SIDE_S, one
input latch driving every pair) is the first suspect.

No circuit was changed. The next step is a macro read that saves SIDE_S and
the steering nodes of one pair, then a buffered side line or stronger
control drivers, re-read at every corner.
