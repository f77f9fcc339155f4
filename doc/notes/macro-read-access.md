# Read access of the whole macro at ss_cold

The 32 by 32 macro read at ss_cold (make macro-read, commit 731c8de,
extracted slice in all 16 pairs) read without error, but its access was
4.997 ns against the specification's 5 ns, where the 16 by 16 read bench
gave 3.59 ns at the same corner. The read access row is judged on the
16 by 16 bench, so it did not see this.

## 1 Cause

Two parts add up. SAE rises 2.3 ns after CLK in the macro, against 1.9 ns
in the 16 by 16 bench and 1.4 ns in the one-pair top of the model bench,
because PRE_B, C_SHARE, SAE and the side lines run across 16 pairs instead
of 8 or 1. The second part is the steering side line. SIDE_S comes from one
input latch, clocked so that it is transparent while CLK is high, whose
output stage (1.0 um hvt PMOS, 0.5 um NMOS) was sized for about 30 fF. In
the macro it drives about 150 fF: the steering gates of 16 sense amplifiers
and the line. A falling SIDE_S is pulled down by the NMOS in time, but a
rising one crosses half supply 3.4 ns after CLK at ss_cold and 3.6 ns after
at sf 1.62 V, -40 C, well after SAE.

A read of the right column that follows a read of the left one is
therefore steered as a left read when the StrongARM decides. The bits that
read 1 see their Q fall, and rise back only when SIDE_S passes the
steering gates' threshold. The figure below shows the read of 30R after 0L
(cycle 16 of benches/macro/macro_read.seq) in full macro reads of the design
of commit c40c21a at ss_cold and at sf 1.62 V, -40 C (make macro-read of
commit b7fb7cf, whose circuit is that of c40c21a, and make side-plot). Q0
and Q15 should hold 1. They fall at 4.1 ns and rise at 5.2 ns at ss_cold,
and fall at 3.5 ns and rise at 4.4 ns at sf.

![Side line, SAE and Q in a right read after a left read](../figures/macro_side_line.png)

The second edge set the 4.997 ns access. The read check of commit 731c8de
counted only a wrong value at the end of a cycle or an edge outside the
window from SAE rising to SAE falling, and both edges lay inside it, so the
wrong value went uncounted. The same two runs with the present read check
give one error each:

| Corner | Errors | Access (ns) | SAE to Q (ns) | SIDE_S in its band before SAE (ns) |
|---|---|---|---|---|
| ss_cold | 1 | 4.99 | 2.67 | -3.36 |
| sf 1.62 V, -40 C | 1 | 4.35 | 2.37 | -3.61 |

## 2 Check

The read check (benches/read_check.tcl) now counts a word as wrong when a
Q edge inside its sense window goes away from the expected bit, or when a
Q crosses half supply twice in one read. It also prints SAE to Q, and, for
decks that save SIDE_S, the least time by which SIDE_S was within 10% of its
new level before SAE and stayed there until SAE fell. Its tests include a Q
that is wrong and then right inside the window, and a side line that
settles late or moves while SAE is high.

The macro window top (bench window, rows 0 to 3 as cells and all 16 pairs
with their control lines) shows the same fault at ss_cold in 8 minutes:
the read of 2R after 3L, with the same data on both sides, gives one error,
access 4.92 ns and SAE to Q of 2.61 ns (signoff sim of the window at
ss_cold, commit 89d23b6).

## 3 Fix

The side latch now sits in the control block and drives SIDE_S through a
4.0 um over 2.0 um stage. It is open only while SAE and four stages after
SAE are low, so a side change settles in the low clock phase (or just after
the edge for a late RA[0]) and never moves while a decision is held (note on
the side line settling after SAE in the macro). The control drivers were
sized to the macro's lines at the same time (note on the control lines of
the macro), which brought SAE from 2.3 to 2.0 ns after CLK at ss_cold.

The macro window at ss_cold then gave errors 0, access 3.99 ns, SAE to Q of
1.97 ns and SIDE_S within 10% of its level 1.48 ns before SAE, and at sf
1.62 V, -40 C errors 0, access 3.18 ns and 1.31 ns of side margin (signoff
sim of the window, extracted slice, commit 1f53a7f). The project row
window_side_margin now holds that margin to at least 0.2 ns at ss_cold. The
whole macro's runs after the fix are listed in the record of macro reads.
