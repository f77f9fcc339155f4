# Read-0 margin lost to RVSS lines still moving at the edge

With every input changing 1.0 ns before the rising edge, the read bench at
ss_cold kept 0 errors but its dv_read0 fell from 130 mV to 77 mV (signoff
sim of the read bench at ss_cold, extracted slice, 24 December 2026). The
least margins came from the late cycles that change the side into a read of
0 beside cells storing 1: 84 mV for 9R then 9L, 65 mV for 9R then 6L, and
92 mV for a read whose RE rose late (margins taken from the written
waveforms at the first sample past SAE, which reads a few mV lower than the
bench's interpolated figure).

The waveforms show the cause. A side change swaps the two RVSS lines of
every pair: the new read column's line falls from VDD to ground and the new
reference column's line rises. With inputs that change 1.0 ns before the
edge, the lines are still moving 0.5 to 0.7 ns after it, when PRE_B has
already turned the precharge off. Through the read stacks of the cells
storing 1, the falling line pulls the read bitline down by about 14 mV and
the rising line lifts the reference by about 55 mV before the share pulse,
so a read of 0 loses about 70 mV. With early inputs the lines settle while
the precharge still holds both bitlines.

The margin stays above the specification's 60 mV at every corner (ss_cold
77 mV, fs_cold 119 mV, sf_hot 125 mV, tt 152 mV, ff_hot 172 mV, read bench
in the CI run of commit 0d43274), so no circuit was changed. That margin
holds with the column wire of the rows outside the tile lumped to ground;
with their RBL-to-RVSS coupling in place, a read of 0 after a side change
at 1.0 ns of setup fails at ss_cold. The datasheet therefore gives RE and
RA[0] the 8.5 ns setup of the bench's early cycles. A longer setup, or a
precharge held until the RVSS lines have settled, would return the margin.
