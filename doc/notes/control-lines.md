# Control lines of the macro

## 1 Loads and drivers

The control block, the SAE delay and a few devices in the top drive the
lines that run across every column pair. In the 32 by 32 macro each line
carries the gates of 16 pairs and 40.2 fF of lumped wire (2.2 fF a pair and a
5 fF stub, from scripts/gen_netlist.tcl), twice the pairs of the 16 by 16
read bench. The gate load of a pair was taken as the charge drawn by one
column pair of the window top (extracted slice, schematic precharge and
write driver) on a 50 ps ramp from ground to VDD at ss_cold, with the other
lines held in their read state. The same method gave the loads inside the
control block, the SAE delay, the decoders and the input latches. The table
gives the loads and the drivers, PMOS over NMOS width at L = 0.15 um.

| Line | Gate load a pair (fF) | Load in the macro (fF) | Driver before (um) | Driver now (um) | Sized for |
|---|---|---|---|---|---|
| PRE_B | 10.1 | 209 | 4.0 / 2.0 | 7.0 / 2.0 | rise starts the read |
| C_SHARE | 6.2 | 139 | 8.0 / 4.0 | 8.0 / 4.0 | full swing within a 0.6 ns pulse |
| SAE | 9.9 | 202 | 8.0 hvt / 3.0 | 8.0 hvt / 3.0 | sharp rise into the StrongARM tails |
| LFT_EN | 4.3 | 111 | 2.0 / 1.0 | 3.5 / 1.75 | RVSS settling of a late side change |
| RGT_EN | 4.8 | 119 | 2.0 / 1.0 | 3.5 / 1.75 | as LFT_EN |
| REF_EN_L, REF_EN_R | 3.4 | 95 | 4.0 / 2.0 | 4.0 / 2.0 | RVSS settling |
| SIDE_S | 9.5 | 192 | 1.0 hvt / 0.5 | 4.0 / 2.0 | settled before the edge |
| WEN | 7.6 | 162 | 2.0 / 1.0 | 5.0 / 2.5 | full swing within the write pulse |
| WA0_Q | 5.7 | 131 | 1.0 hvt / 0.5 | 3.0 / 1.5 | settled before the write pulse |
| RWL_EN | | 13 | 2.0 / 2.0 | 2.0 / 2.0 | prompt wordline end |
| WWL_EN | | 13 | 2.0 / 1.0 | 2.0 / 1.0 | write wordline |
| LCLKB | | 55 | 2.52 hvt / 1.26 | 2.52 hvt / 1.26 | latch timing of the latch bench |
| LCLKD | | 60 | 5.04 hvt / 2.52 | 5.04 hvt / 2.52 | as LCLKB |

PRE_B also drives the share pulse, the read wordline enable and the replica
of the SAE delay (7 fF), SAE the SAD1 inverter and the side latch clock
(3 fF), and LFT_EN and RGT_EN the RVSS enable gates (2 fF each). The decoder
enables carry no lumped wire, and the latch clocks carry 1 fF of wire a
latch. SIDE_S, formerly the output of a 31st input latch, is now driven
from the control block (note on the side line settling after SAE in the
macro), and WA0_Q from a two-stage buffer behind its input latch.

## 2 Sizing

A line on the read path gets about 30 fF of load per um of PMOS width, which
gives a rise of about 0.5 ns (10 to 90%) at ss_cold, and an NMOS of half the
PMOS width. PRE_B, LFT_EN and RGT_EN carried 52 to 58 fF/um and were widened
to that ratio, with the NOR that drives PRE_B and the buffer of RGT_EN.
SIDE_S and WA0_Q settle in the low clock phase and get about 45 fF/um. The
other drivers were left where a timing of their own sets them. C_SHARE is
set by its pulse (note on the share pulse lost on the drawn slice), RWL_EN
by the stages of the SAE delay that copy the path from WLOFF to the
wordline, and the latch clock pair by the setup and hold of the latch
bench. SAE stays at
8 um hvt, since 10 um moved SAE only 0.05 ns earlier in a short run of the
window top at ss_cold.

WEN and WA0_Q are off the read path. WEN reached only 1.45 V of 1.62 V in
its 1.3 ns pulse at ss_cold (note on the write enable short of the supply
in the macro). WA0_Q rose through the same 1 um hvt PMOS as the old SIDE_S,
which took 3 ns to reach half supply on 192 fF, so a write side changed at
the 1.0 ns setup could still have been moving when the write pulse started.
No run has shown that case, since every write of the window sequence
changes its inputs early. Both lines are now sized to settle within the
pulse.

## 3 Edges at ss_cold

The edges below are those of the macro window top at ss_cold (schematic
blocks, extracted slice), taken on the line, which has no wire resistance,
so the far pair sees the same edge. The delay is from CLK at half supply to
the line at half supply in a read. The earlier figures come from a window
run of commit 89d23b6, and those of RGT_EN, WEN, WA0_Q, WWL_EN and the latch
clocks from a six-cycle run of the same top and design with those lines
saved.

| Line | Delay before (ns) | Delay now (ns) | Rise before / now (ns) | Fall before / now (ns) |
|---|---|---|---|---|
| PRE_B | 0.56 | 0.36 | 0.90 / 0.52 | 0.45 / 0.47 |
| C_SHARE | 1.18 | 0.88 | 0.35 / 0.34 | 0.19 / 0.18 |
| SAE | 2.27 to 2.38 | 1.98 to 2.04 | 0.59 to 0.63 / 0.60 to 0.64 | 0.29 / 0.29 |
| LFT_EN | set by RA[0] | set by RA[0] | 0.90 / 0.55 to 0.71 | 0.52 / 0.26 to 0.35 |
| RGT_EN | set by RA[0] | set by RA[0] | 0.88 to 1.08 / 0.55 to 0.67 | 0.52 / 0.29 to 0.32 |
| REF_EN_L, REF_EN_R | set by RA[0] and RE | set by RA[0] and RE | 0.45 / 0.45 | 0.22 / 0.22 |
| SIDE_S | 3.0 to 3.1 (rising) | in the low phase | short of 90% before SAE falls / 0.89 to 0.91 | 2.1 / 0.38 |
| WEN | 3.0 | 2.29 | short of VDD / 0.58 | from 1.45 V / 0.35 to 0.46 |
| WA0_Q | set by WA[0] | set by WA[0] | not in the run / 0.79 | 1.35 / 0.39 |
| RWL_EN | 0.90 | 0.63 | 0.16 to 0.30 / 0.17 to 0.20 | 0.10 to 0.19 / 0.09 to 0.15 |
| WWL_EN | 2.33 | 2.07 | 0.18 to 0.22 / 0.17 to 0.19 | 0.17 to 0.24 / 0.24 to 0.33 |
| LCLKB | 0.17 | 0.17 | 0.62 / 0.60 | 0.23 / 0.23 |
| LCLKD | 0.46 | 0.46 | 0.34 / 0.34 | 0.26 / 0.26 |

The faster PRE_B starts the share pulse, the wordline and the replica 0.2 ns
earlier, and SAE rises 0.3 ns earlier, at 1.98 to 2.04 ns. The read
wordline still falls 0.43 to 0.49 ns before SAE at the array. The read-1
swing at SAE fell with the slightly shorter wordline (0.48 ns against
0.53 ns at half supply), from 445 to 409 mV of dv_read1 in the window at
ss_cold, and dv_read0 stayed at 82 mV.

## 4 Read energy

The worst read cycle of the read bench at tt (signoff sim of bench read,
extracted slice) rose from 8.106 to 8.181 pJ. The table gives its split over
the supply groups, before (commit b7fb7cf) and after.

| Group | Before (pJ) | After (pJ) |
|---|---|---|
| latch | 1.103 | 0.754 |
| decoder | 0.564 | 0.561 |
| control | 2.215 | 2.352 |
| precharge | 0.289 | 0.279 |
| reference | 0.227 | 0.232 |
| switch | 1.331 | 1.378 |
| sense | 2.268 | 2.524 |
| write | 0.086 | 0.085 |
| array | 0.023 | 0.016 |
| total | 8.106 | 8.181 |

The worst cycle is the read of 9R that precedes a read of the left column.
The side line's charge (about 0.35 pJ on the bench's 8 pairs) has moved from
the latch group to the control group, and from the cycle of the read that
uses the side into the low phase of the read before it, so the worst cycle
now also carries the next read's SIDEB inverters in the sense group. In
cycles without a side change the control group draws about 0.085 pJ more.
By the gate sizes, about 0.05 pJ of it is the side latch's clock and about
0.03 pJ the wider PRE_B driver and its NOR. The write enable and write side
drivers switch only in write cycles and when WA[0] changes.

## 5 Wordline pulse at the fast corner

The read wordline starts at the NAND of PRE_B_FAR and ends at WLOFF, which
the replica and the three loaded stages of the SAE delay take from the same
PRE_B edge through other input thresholds. At ff_hot the pulse is short
enough that it does not reach VDD, so its height follows the slope of
PRE_B. On the one-pair top, where the wider driver makes PRE_B rise fastest,
row 9 peaked at 1.57 V instead of 1.69 V, and the least read-1 margin of the
model bench's transistor read fell from 153.9 to 135.7 mV (model bench,
ff_hot, extracted slice), which raised its dv_error_pct from 4.55 to 11.8%
against the project's 25%. SAE still follows the wordline's fall by 0.074 ns
(0.073 ns before). On the read bench at ff_hot dv_read1 is 269 mV, against
236 mV in the CI run of commit 0d43274. A pulse that starts and ends on the
squared PRE_B_FAR, as the share pulse does, would remove this dependence.
