# Sense amplifier decision time in the macro

The macro's read access at ss_cold is set by the time from SAE to Q. The
StrongARM latch (cells/sense_amp.sp) has a 0.5 um tail of minimum length,
kept narrow so that the input pair builds gain ahead of the latch pair, and
a four-device stack from OUTL or OUTR to VSS. At 1.62 V and -40 C the tail
moves about 80 fC before the latch regenerates, and the stack balances in
weak inversion. The aim of the plan for the macro is 1.0 ns or less from SAE
to Q at ss_cold in the macro, with the offset sigma on floating inputs held
at 6.5 mV or less.

## 1 Present figures

SAE to Q is the latest Q edge after SAE over every read of the sequence, as
benches/read_check.tcl prints it. The table lists the present latch in the
macro window (16 pairs, schematic blocks, extracted slice, signoff sim of
bench window on commit 1f53a7f).

| Corner | SAE to Q (ns) | Access (ns) |
|---|---|---|
| ss_cold | 1.971 | 3.991 |
| sf, 1.62 V, -40 C | 1.433 | 3.183 |

The aim of 1.0 ns is not met. The access row of the window (5.0 ns) is met
with 1.0 ns to spare at ss_cold, so the latch was kept, and the aim stays
in signoff/pending with this figure. Sections 2 to 4 give the three forms
tried, of which the last meets the aim on the schematic.

## 2 Wide tail enabled by the X nodes

A wide tail was added beside the narrow one: two NMOS in series from TAIL to
VSS, the lower one gated by SAE and the upper one by a NAND of XL and XR, so
that it turns on once the X nodes have fallen. With a 2 um or 4 um tail and
a NAND of 0.84 or 2 um PMOS, SAE to Q at ss_cold for a 75 mV input stayed at
0.99 to 1.06 ns, against 1.01 to 1.07 ns without it (a decision deck on the
schematic slice, bitlines floating on the column load, SAE from the
project's SAE driver on 85 fF, which gives the 290 ps rise of the macro's
line).

The enable rises only when an X node has fallen below VDD minus the PMOS
threshold, about 0.85 V at ss_cold, and the NAND adds about 100 ps, so the
wide tail turns on 430 ps after SAE, when OUTL is already near 1.1 V. By
then the current is set by the latch NMOS pair, whose sources ride on the X
nodes. The extra drain on TAIL also delayed the fall of the X nodes by about
25 ps, and a local buffer on SAE added two stages and 0.1 ns.

## 3 Double-tail latch

The second form keeps the first stage (input pair W=4, L=0.75 um) on a long
tail (W=0.5, L=0.5 um) and regenerates in a second stage between VDD and VSS:
a 2.6 um PMOS tail gated by the inverse of SAE, a PMOS cross pair, a small
NMOS cross pair, and 2 um NMOS from DL and DR to VSS gated by XL and XR,
which hold both outputs low in reset. The steering and the Q driver were
redone for outputs that reset low (Q = NAND(QBI, SB)), and the slice was
redrawn with the input pair still common-centroid.

The table sets the double tail against the StrongARM where both were run
the same way.

| Figure | StrongARM | Double tail |
|---|---|---|
| Offset sigma, 50 samples at tt, extracted slice (mV) | 4.60 | 6.80 |
| Offset sigma, 50 samples at tt, schematic slice (mV) | not run | 5.31 |
| Read bench worst cycle at tt, extracted slice (pJ) | 8.11 | 9.16 |
| Sense group of that cycle (pJ) | 2.29 | 3.18 |

The StrongARM's figures are from the CI run of commit 0d43274. The double tail's figures come
from runs on a working copy with the double tail in place, 25 December 2026
(signoff run of signoff/slice.toml, which passed DRC, LVS and the offset
row, and signoff sim of the read bench at tt, ss_cold and ff_hot, errors 0
at each). Its SAE to Q at ss_cold under the macro's SAE edge was 1.19 to
1.36 ns with the final sizes. Neither aim was met: the drawn offset lies
above 6.5 mV, and SAE to Q above 1.0 ns, so the double tail was not taken
into the product.

The offset rose because the second stage decides while XL and XR are still
0.5 to 0.8 V above the threshold of XML and XMR, so the first stage has built
a gain of only about 3. A 10 mV shift in one gate, searched as on the offset
bench, reaches the input at 0.22 times for XML and XMR and 0.24 times for the
drawn PMOS cross pair. Short narrow devices match poorly in this kit: 40
diode-connected devices at 10 uA and tt gave a gate-voltage sigma of 56 mV
for an NMOS of 0.42 by 0.15 um, 18.6 mV for 1 by 0.15 um, 11.6 mV for 2 by
0.15 um and 3.5 mV for 2 by 0.5 um. Longer XML and XMR (L=0.5 um) raised
their sensitivity and slowed the decision by 0.1 ns.

The energy rose by about 80 fJ a decision because XT2 conducts through the
PMOS cross pair and XML or XMR from the fall of SAEB until XL and XR have
fallen.

Drawn with the longer tail across the centre line, the tail's gate contacts
met those of the upper input row, and LVS reported RBL_L and RBL_R shorted
through SAE. The tail was moved 0.17 um up under the VSS rail and its gate
contacts onto short poly stubs under the SAE vias, which made the slice DRC
clean and matched.

## 4 Double tail with a second stage enabled by the X nodes

A third form was built on the schematic only. The first stage keeps the
input pair (W=4, L=0.75 um) with a 0.5 by 0.35 um tail on SAE and 0.42 um
resets on XL and XR. The second stage has no tail on SAE: each side is fed
from VDD through its own low-threshold PMOS (1.2 by 0.35 um) gated by that
side's X node, in series with that side's cross-coupled PMOS (2 um), so it
draws nothing until its X node has fallen by a threshold. XML and XMR
(0.5 um) hold DL and DR low in reset, and the steering and Q driver of the
double tail above are kept, resized.

The table sets it against the StrongARM on the same benches (sense block
bench, SAE from the project's SAE driver into 15 more sense amplifiers and
40.2 fF, as the macro's SAE line; offset bench on the schematic slice). All
figures are on the schematic, from signoff sim runs of 25 December 2026 on a
working copy, and the StrongARM's from the same benches on commit 91c400a.

| Figure | X-enabled double tail | StrongARM |
|---|---|---|
| SAE to Q at ss_cold, 75 mV, Q rising (ns) | 0.842 | 1.168 |
| SAE to Q at ss_cold, 20 mV, Q rising (ns) | 0.902 | 1.244 |
| SAE to Q at tt, 20 mV, Q rising (ns) | 0.613 | 0.880 |
| SAE to Q at ff_hot, 20 mV, Q rising (ns) | 0.481 | 0.705 |
| Largest cycle energy of one sense amplifier at tt (fJ) | 294.1 | 301.9 |
| Offset sigma, 50 samples at tt (mV) | 6.16 | not run on the schematic |
| Systematic offset at tt (mV) | 0.05 | |
| Errors of the sense bench, three corners | 0 | 0 |

It meets both aims on the sense block bench, with 0.34 mV of offset margin,
and no cycle takes more energy than the StrongARM's. That bench gives the
StrongARM 1.17 ns at ss_cold where the window gives 1.97 ns, since it times
single decisions at the sense amplifier while the window takes the latest Q
of every read of its sequence from SAE at the control block, so the window
must be run on a drawn form before the aim can be called met. Before XL or XR has fallen,
its second-stage tail draws 0.03 to 0.05 fJ a cycle, against 55 to 69 fJ in
the double tail of section 3. Q held its rail through every precharge, and
three right reads after a side change were steered right. A standard-Vt
tail of 2.2 um was also faster (0.863 ns at ss_cold) but gave 6.32 mV.

The low-threshold PMOS has nearly twice the threshold mismatch of the
standard one, and the tail devices reach the input at 0.25 times, the cross
PMOS at 0.15 times. The drawn offset of the double tail of section 3 rose
from 5.31 to 6.80 mV, so the 0.34 mV of margin may not survive the drawing.
It was not drawn, extracted or run on the read, window, march and model
benches, and it is not in the product. A drawing must keep the input pair
common-centroid, both tail devices in one low-threshold implant symmetric
about the centre line, and equal capacitance on XL and XR, TL and TR, and DL
and DR, and must keep the side latch closed until both outputs have reset
(note on side-line settling).
