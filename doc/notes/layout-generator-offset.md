# Generator device placed 0.18 um off its intended row

The first RVSS switch failed LVS with LIFT_B split into three nets: the gates,
the drain of XPI and the drain of XNI. The kit's generator centres a device's
bounding box on the cell origin, so a transistor with a gate contact on one
side only (topc 1, botc 0) has its channel 0.1775 um away from the origin.
The wires were drawn for a channel on the origin and ended 0.18 um short of
the drain strips. Once the shift was added, a 5 nm gap remained, because
Magic truncates coordinates to its grid where the generator rounds them.

Fix: the procedure mos in layout/common.tcl moves each device by half the
difference of its two gate-contact overhangs, rounded to 5 nm as the
generator does, and the procedure um rounds every coordinate before Magic
sees it.
