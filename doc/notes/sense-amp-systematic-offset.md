# Systematic offset of the drawn sense amplifier

The extracted slice gave a sense amplifier offset of 2.99 mV at tt without
mismatch in the offset bench, against 0.03 mV for the schematic. With every
capacitor of the extracted slice replaced by the mean of itself and its mirror
image the offset fell to 0.05 mV, so the cause was capacitance that differed
between the two halves. The StrongARM outputs carry only about 4 fF and the
tail is weak, so a few attofarads count. The table gives the offset change for
0.01 fF added to one capacitor of the extracted netlist.

| Capacitor | Offset change |
|---|---|
| SAE to OUTL | +0.90 mV |
| OUTL to XR | -0.58 mV |
| SAE to XL | +0.49 mV |
| SAE to RBL_L | -0.42 mV |
| XL to VSS or to RBL_L | +0.21 to +0.25 mV |
| OUTL to VSS | +0.20 mV |
| OUTL to TAIL | -0.25 mV |

In the first layout the two cross-coupling lines of the latch ran as parallel
metal 2 tracks. OUTR's track lay above the p-substrate next to the source ends
of XL and XR, and OUTL's above the n-well next to the PMOS pair. Between the
input rows XL crossed on metal 2 and XR on metal 3, which faced the SAE line.
The tail had its only gate contact and its SAE via on the side of INR, INL had
0.45 um more wire than INR and OUTR 0.45 um more metal 3 than OUTL.

Fix: every net of one half is drawn as the mirror image of its partner. Each of
the three crossings that the circuit needs (INL with INR below the input rows,
XL with XR between them, OUTL with OUTR between the latch pairs) is confined to
a square of about 1.2 by 0.7 um on the centre line. There one net passes on
metal 2, or metal 1 for the outputs, and its partner on local interconnect, and
both end in the same contact stacks. The tail is turned across the centre line
with a gate contact at each end, and SAE comes down to them outside the width
of the crossings. The SAE lines of the reset devices change to metal 2 only
above the output crossing, both outputs leave the latch at the same height,
and the VDD strap starts level with the VSS strap on the other side.

Local interconnect carries more capacitance than metal 1 or metal 2 of the same
length, and OUTR also couples 0.05 fF to SB in the SR latch. Three balance
pieces make up the difference: a metal 1 stub on XL beside the left dummies'
VSS block, a longer local interconnect pad on OUTL at the lower corner of the
output crossing, and a wider metal 2 strip on INR beside the right dummies'
VSS strap. They were sized on the extracted slice with the offset bench and
must be sized again if a crossing or the SR latch is redrawn.

The table compares the extracted slice at tt before and after the change.

| Figure | Before | After |
|---|---|---|
| Offset without mismatch | 2.99 mV | -0.14 mV |
| OUTL / OUTR | 4.11 / 4.23 fF | 4.133 / 4.128 fF |
| XL / XR | 3.56 / 3.62 fF | 3.593 / 3.588 fF |
| RBL_L / RBL_R | 9.41 / 9.30 fF | 9.593 / 9.588 fF |
| Offset sigma, 50 samples | 5.92 mV | 4.76 mV |

At ss_cold the offset without mismatch fell from 2.69 to -0.05 mV, and the
time from SAE to the first inverter output for a 20 mV input on the slower side
from 1.05 to 1.02 ns.
