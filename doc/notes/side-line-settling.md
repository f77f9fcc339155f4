# Side line settling after SAE in the macro

The output steering of every sense amplifier takes its side from SIDE_S.
Up to commit b7fb7cf, SIDE_S was the output of one more input latch in the
top, clocked by the swapped latch clock pair so that it was open while CLK
was high. Its output stage (1.0 um hvt PMOS, 0.5 um NMOS) drove 192 fF in
the macro: 16 pairs of steering inputs at 9.5 fF each and 40 fF of line.

## 1 Failure

In the macro window top at ss_cold, a rising SIDE_S (a read of the right
column after the left one) crossed half supply 3.0 to 3.1 ns after CLK,
while SAE rose at 2.27 to 2.38 ns, and did not reach 90% before SAE fell. A
falling SIDE_S crossed half supply at 1.47 ns but reached 10% of VDD only
0.5 ns after SAE. The decisions of a right read after a left one were first
steered as left reads and Q moved to the wrong value and back. The window
counted one error at ss_cold and at sf, 1.62 V, -40 C.

## 2 Cause

The latch opened only at the rising edge, so the whole swing of the line,
through a 1 um hvt PMOS, had to fit between CLK and SAE.

## 3 Fix

The side latch was moved into the control block. It takes its input from
SB, the complement of the latched RA[0], and drives SIDE_S through a
keeper inverter and a 4.0 um over 2.0 um driver. It is open only while SAE
and SAD4 are both low, so it closes as SAE rises and opens four stages
after SAE falls. A side change then settles in the low clock phase, and a late
RA[0] passes through the open latch before the edge.

The steering holds Q only while DL and DR are both low, so the latch must
not open before the sense amplifiers have reset. A first version opened it
two stages after SAE (SAD2). Its window runs showed DL or DR of pair 0 or
pair 15 above 10% of VDD until only 0.13 to 0.16 ns (ss_cold) and 0.06 to
0.13 ns (sf, 1.62 V, -40 C) before SIDE_S began to move, because the
outputs reset through 0.84 um PMOS devices and take about 0.6 ns after SAE
falls. Two more long-channel inverters (SAD3, SAD4) widen that gap to 0.50
to 0.63 ns at ss_cold and 0.43 to 0.54 ns at sf, 1.62 V, -40 C. A sense
amplifier whose outputs reset later needs this gap checked again.

## 4 Results

The table compares the macro window top (schematic blocks, extracted
slice, signoff sim of bench window) before and after the fix, with the
control drivers of the note on control lines resized as well. The runs
before are of commit 89d23b6 at ss_cold and b7fb7cf at sf, 1.62 V, -40 C,
whose circuits are the same.
side_margin_ns is the least time by which SIDE_S reached 90% of its swing
before SAE rose, and is negative when it did not get there before SAE fell.

| Figure | ss_cold before | ss_cold after | sf, 1.62 V, -40 C before | sf, 1.62 V, -40 C after |
|---|---|---|---|---|
| errors | 1 | 0 | 1 | 0 |
| access_ns | 4.916 | 3.991 | 4.327 | 3.183 |
| sae_to_q_ns | 2.607 | 1.971 | 2.365 | 1.433 |
| side_margin_ns | -3.355 | 1.484 | -3.625 | 1.311 |
| dv_read0_mv | 82.09 | 82.00 | 79.46 | 82.16 |
| dv_read1_mv | 444.8 | 408.5 | 448.7 | 555.6 |

While a decision is held, SIDE_S still moves by up to 50 mV, coupled from
the steering gates of the 16 pairs as DL and DR switch, and returns within
0.3 ns.
