# Read energy above the specification's 4 pJ

## 1 Summary

The read bench's worst read cycle at tt took 6.93 pJ in the first cut,
against the specification's 4.0 pJ and a 3.5 pJ target. Three attempts
brought it to 6.25 pJ (read bench, tt, schematic). With the slice drawn and
extracted it takes 7.98 pJ (section 7). The specification's row stays
unmet. Of the 6.25 pJ, 3.15 pJ is drawn by the sense amplifiers and the
RVSS switches, whose device sizes are being drawn and were not changed here,
and about 0.9 pJ more goes into the gates of those two blocks and of the
reference, on the control lines that drive them. Section 6 gives what would
close the rest. Section 8 takes the worst cycle of the extracted slice apart
node by node and puts the floor of a circuit that meets every other row at
about 6.4 pJ, above the specification's 4.0 pJ. Attempts 4 and 5 (sections
9 and 10) take the worst cycle from 8.18 to 7.91 pJ on the extracted slice,
and section 11 puts the floor after them at about 6.7 pJ.

Every figure below is the worst read cycle without a write, rising edge to
rising edge, of the read bench at the named corner, on the schematic. The
per-group split comes from the supply meters of the bench top (see the note
on supply meters) and adds up to energy_pj.

## 2 Attempts 0 and 1

The first whole-circuit read bench at tt gave 7.31 pJ for the worst read
cycle. Splitting that cycle into time windows showed where the charge went:

| Window after the rising edge | Energy (pJ) | Main activity |
|---|---|---|
| 0 to 0.5 ns | 0.24 | PRE_B, latch clocks, sae_delay start |
| 0.5 to 1.0 ns | 0.76 | read wordline, share pulse |
| 1.0 to 2.5 ns | 1.84 | SAE, StrongARM decisions, SR latches, eight Q outputs flipping |
| 2.5 to 5.0 ns | 0.04 | quiet |
| 5.0 to 6.5 ns | 4.25 | read bitline restore, StrongARM reset, next address and side through the open latches, RVSS lines |
| 6.5 to 10 ns | 0.02 | quiet |

SAE came 1.4 ns after the clock at tt, by which time a read-1 bitline had
fallen to 0.19 V, and the write pulse chain ran in every cycle. Attempt 1
gated the write pulse chain by the latched WE and shortened the SAE chain
from four stages to three, which gave 6.93 pJ (first CI run).

The split of attempt 1 was measured once the meters were in place, on the
sequence with the row-9 reads (read bench deck, tt, schematic, first-cut
cells, 28 cycles, run in ngspice directly). Its worst cycle took 7.07 pJ:

| Group | latch | decoder | control | precharge | reference | switch | sense | write | array |
|---|---|---|---|---|---|---|---|---|---|
| pJ | 0.84 | 0.68 | 1.37 | 0.97 | 0.12 | 1.17 | 1.95 | 0.16 | -0.18 |

Its margins are those of the first CI run (read bench, schematic, 21
cycles):

| Corner | errors | access_ns | dv_read0_mv | dv_read1_mv |
|---|---|---|---|---|
| tt | 0 | 1.87 | 115 | 1019 |
| ss_cold | 0 | 2.55 | 96 | 759 |
| ff_hot | 0 | 1.51 | 119 | 1288 |
| fs_cold | 0 | 2.15 | 90 | 565 |
| sf_hot | 0 | 2.33 | 103 | 1169 |

The waveforms at ss_cold showed the three causes that attempts 2 and 3
address: the read wordline stayed on 0.6 ns after SAE, so a read-1 bitline
ran to about 0 V; the input pair's channel charge, drawn from every bitline
at SAE, came back after the precharge had started and lifted the bitlines
above VDD; and SAE was timed for the slowest corner (dv_read1 1019 mV at tt).

## 3 Attempt 2: wordline end, SAE before PRE_B, shared latch clock

Changes:

- The read wordline lasts while a replica of the cell's read stack, started
  by PRE_B from the far end of its line, discharges a MOS capacitor, and at
  least as long as three loaded stages from the same edge (the shortest
  pulse the decoder passes at full height). WLOFF ends the wordline enable,
  and a six-stage chain from WLOFF, loaded stage by stage like the control
  gates and the decoder, fires SAE after the wordline has fallen at the
  array (0.17 ns after at tt, 0.29 ns at ss_cold).
- PRE_B = CLK or SAE, with two stages after SAE, so SAE falls and the sense
  amplifiers reset before the precharge starts. DONE and SAE fall with the
  clock (START).
- The read decoder was resized for equal rise and fall delays and for its
  switched capacitance: the enable gate, the predecode driver and the row
  gate take about half the width, and the two devices that end the wordline
  (the enable gate's pull-up and the row gate's pull-up) are regular-Vt, as
  both are on in standby.
- The share pulse has three long-channel stages instead of five, so it ends
  ahead of the earlier SAE.
- One clock pair in the top (LCLKB and LCLKD) clocks every input latch,
  instead of two inverters in each.

A first run of this circuit gave 10.08 pJ, 3.15 pJ of it in the write
drivers of a read cycle. DONE then fell only after PRE_B, and a WE latched
for the next cycle at the falling clock edge started a write pulse. DONE is
now gated by START.

The worst cycle took 6.31 pJ at tt:

| Group | latch | decoder | control | precharge | reference | switch | sense | write | array |
|---|---|---|---|---|---|---|---|---|---|
| pJ | 0.93 | 0.39 | 1.35 | 0.22 | 0.11 | 1.39 | 1.76 | 0.16 | 0.00 |

Margins of attempt 2 (read bench, schematic, 28 cycles):

| Corner | errors | access_ns | dv_read0_mv | dv_read1_mv | energy_pj |
|---|---|---|---|---|---|
| tt | 0 | 1.86 | 108 | 384 | 6.31 |
| ss_cold | 0 | 2.76 | 88 | 394 | 5.90 |
| ff_hot | 0 | 1.49 | 126 | 296 | 8.23 |
| fs_cold | 0 | 2.29 | 89 | 281 | 5.04 |
| sf_hot | 0 | 2.28 | 100 | 358 | 5.10 |

The fs_cold and sf_hot rows of attempt 2 come from the bench's own deck run
in ngspice directly, without signoff's 12-minute limit: through signoff the
fs_cold run did not finish in time with three other runs on the machine.

## 4 Attempt 3: trimmed periphery

Changes, each small:

- Input latch: the clocked input stage and the data devices from 1.26 and
  0.64 um to 0.84 and 0.42 um, the output buffer from 1.5 and 0.75 um to 1.0
  and 0.5 um, and the shared clock pair sized down with them.
- Precharge devices from 1.0 um to 0.6 um and the equaliser to 0.42 um: the
  read-1 swing and the kick-back left at PRE_B are now a few hundred
  millivolts, not the whole supply.
- PRE_B's NOR, the wordline-end gates and the WLOFF gate resized to their
  loads. The SAE driver and the RVSS enable drivers were made stronger, to
  see whether slow edges caused crowbar current in the sense amplifiers and
  the RVSS switches: the sense and switch groups did not move (1.76 and
  1.40 pJ at tt), so those two groups hold no crowbar current that the
  control block can remove.
- The row-9 reads were cut from seven cycles to five (every bit still read
  as both values on both sides, each right after the opposite write), and
  the bench's largest time step was raised from 0.2 to 1 ns, which moved
  energy_pj at tt by 0.003 pJ. With both, the run at fs_cold took 10 minutes
  with one other run on the machine (4 minutes to load the deck and find the
  operating point, 6 minutes of transient), and at tt 7 minutes. Loading
  alone takes 1 to 6 minutes as the machine is shared, so the 12-minute
  limit of the read bench has little margin at fs_cold.

The worst cycle took 6.25 pJ at tt:

| Group | latch | decoder | control | precharge | reference | switch | sense | write | array |
|---|---|---|---|---|---|---|---|---|---|
| pJ | 0.83 | 0.40 | 1.36 | 0.23 | 0.12 | 1.40 | 1.76 | 0.16 | 0.00 |

Margins of attempt 3, the present circuit (read bench, schematic, 26
cycles):

| Corner | errors | access_ns | dv_read0_mv | dv_read1_mv | energy_pj |
|---|---|---|---|---|---|
| tt | 0 | 1.77 | 112 | 399 | 6.25 |
| ss_cold | 0 | 2.62 | 90 | 369 | 5.76 |
| ff_hot | 0 | 1.39 | 130 | 318 | 8.15 |
| fs_cold | 0 | 2.15 | 92 | 281 | 4.91 |
| sf_hot | 0 | 2.10 | 105 | 393 | 5.01 |

dv_read1 at tt is 399 mV, above the 350 mV aimed at. The shortest wordline
pulse sets it: at ff_hot the decoder passes a pulse under about 0.2 ns at
the enable only partly (dv_read1 fell to 89 mV in a one-pair run at 0.18 ns),
and the three stages that guard that pulse are 1.4 times slower at tt than
at ff_hot, while the decoder is not.

## 5 Timing the datasheet must carry

The precharge now starts after SAE has fallen: PRE_B falls 0.63 ns after CLK
at tt and 0.92 ns after at ss_cold, against 0.21 ns at tt in the first cut
(read bench, CLK and PRE_B at half supply). The minimum CLK low time grows by
the difference, about 0.4 ns at tt. The input latches close on
the shared clock pair, so their hold time is taken at the pins of the macro
through that pair: the latch bench gives a setup of 22 ps and a hold of 178
ps at ss_cold (latch bench, ss_cold, schematic, clock pair loaded as in the
macro).

## 6 What remains

The present worst cycle at tt splits as follows (attempt 3):

| Part | pJ | Owner |
|---|---|---|
| Sense amplifiers: four internal nodes, steering, SR latch, Q driver (eight Q of 25 fF rising, 0.65 pJ in the cycles where all rise) | 1.76 | sense_amp |
| RVSS switches: eight lines of about 27 fF lifted, their predrivers | 1.40 | rvss_switch |
| Control: PRE_B, C_SHARE, SAE, side and RVSS enable lines into the gates of the pairs, about 0.65 pJ (the difference between the one-pair and the 8-pair tops), timing chains and gates about 0.7 pJ | 1.36 | control, sae_delay |
| Input latches: shared clock and three address bits about 0.4 pJ, the next cycle's data and write address through the open latches the rest | 0.83 | input_latch |
| Decoder, enable to wordline, and the address change | 0.40 | row_decoder |
| Precharge: read-1 restore of about 0.6 V on eight bitlines, the reference share | 0.23 | precharge |
| Write driver inputs of the next cycle's data, reference | 0.28 | write_driver, reference |

The sense and switch groups alone come to 3.16 pJ, and the control lines
into the gates of the pairs to about 0.65 pJ more, so the 4.0 pJ row cannot
be met by the periphery around them. Reaching it needs changes in those cells:

- RVSS: a switch that can leave the line floating would let the two columns
  of a pair share their RVSS charge at a side change (both lines to VDD/2,
  then each to its rail), which halves the line energy, about 0.35 pJ. The
  predriver and line driver widths (1.95 um and 6 um per switch) also load
  REF_EN and the line itself.
- Sense amplifier: the 1 um2 cross-coupled NMOS pair puts about 8 fF of gate
  on each output node, and the reset of the four internal nodes costs about
  0.14 pJ a column. A narrower reset of XL and XR, or a smaller latch pair
  within the offset target, would take most of the remaining excess.

In the periphery, gating the clock of the data and write-address latches by
the WE pin would save about 0.2 pJ in cycles that precede no write, but not
in the worst cycle, which precedes a write.

## 7 The drawn slice

With the sense amplifier, reference, RVSS switches and cell tile drawn and
extracted, and the column loads taken from the extracted tile, the share
pulse had to be rebuilt (note on the share pulse on the drawn load), and the
shortest read wordline was lengthened twice. Its three guard stages carried
0.8 um long MOS loads, with which dv_read1 fell to 94 mV at ff_hot on the
extracted wordline load. With 1.0 um loads ff_hot gave 128 mV, but the
crossing at ff, 1.62 V, 85 C gave 5.8 mV, because the cell current falls
with the supply faster than the guard slows. The loads are now 1.3 um long,
which gave 103 mV at that crossing (1.5 um gave 140 mV). The longer pulse
costs about 0.01 pJ at tt in the precharge group, and the share pulse and
the drawn lines cost more (below).

The worst cycle took 7.98 pJ at tt with the 1.0 um guard loads (read bench,
extracted slice, signoff sim at tt, 24 December 2026):

| Group | latch | decoder | control | precharge | reference | switch | sense | write | array |
|---|---|---|---|---|---|---|---|---|---|
| pJ | 1.02 | 0.48 | 2.21 | 0.26 | 0.23 | 1.32 | 2.29 | 0.16 | 0.01 |

Against attempt 3 on the schematic, the control group gained 0.85 pJ (the
8 um share driver with its squaring inverters, and the drawn PRE_B, C_SHARE
and SAE lines of 16 slices), the sense amplifiers 0.53 pJ (the extracted
capacitance of their internal nodes and of the steering and output) and the
latches 0.19 pJ. The switch group is 0.08 pJ lower.

Margins on the extracted slice with the 1.0 um guard loads (read bench,
signoff sim of one corner each, 24 December 2026). The margins of the
present circuit are those of the README's results table.

| Corner | errors | access_ns | dv_read0_mv | dv_read1_mv | energy_pj |
|---|---|---|---|---|---|
| tt | 0 | 2.36 | 151 | 326 | 7.98 |
| ss_cold | 0 | 3.56 | 129 | 299 | 7.32 |
| ff_hot | 0 | 1.82 | 175 | 128 | 10.59 |
| fs_cold | 0 | 2.84 | 135 | 246 | 6.79 |
| sf_hot | 0 | 2.86 | 144 | 229 | 6.87 |

No fourth attempt was made. Section 6 still holds: the sense amplifiers, the
RVSS switches and the control lines into the pairs take more than the
specification's 4.0 pJ on their own, and only a change inside those cells,
each now drawn, can bring the row within reach.

## 8 The worst cycle node by node

### 8.1 The table

The energy bench (benches/energy/energy_nodes.sp) is the read bench's top,
stimulus and figures with every node of the macro saved. It stops every
0.5 ns through one read cycle and prints the capacitance matrix of every
device there, the gate, overlap and junction capacitances that ngspice gives
for each BSIM4 device at that operating point. scripts/energy_table.tcl adds
the extracted capacitances of the slice and the wire capacitors of the
generated netlists, follows the charge on each node as its own voltage and
those of its neighbours move, and counts it as drawn from the node's group
while the node rises or a conducting pull-up holds it. A read bitline draws
only while PRE_B is low and a share capacitor never, since its charge comes
from the bitline. Each group's VDD net takes back the charge of its plates
(wells, sources and wire on the supply) as the nodes rise and gives it as
they fall. `make energy-table` runs the table's tests, the bench at tt and
the generator, and writes the table to doc/read_energy_table.md, which is
generated and is regenerated on whatever circuit the tree holds. The bench
takes its snapshots in cycle ENERGY_CYCLE (26 by default), and the generator
refuses a run whose worst read cycle is another.

The figures in this section come from one run of `make energy-table` (signoff
sim of the energy bench at tt, extracted slice, commit 9cfd49c, with the side
latch in the control block and the control drivers sized to the macro's
lines), which took about 17 minutes and 3.3 GB on one core, and the
generator about 3 minutes more. The worst read cycle is cycle 26, the
read of row 9 on the right just after row 9 on the left, with Q going from
A5 to 5A (four bits rise). The next cycle's inputs change 1.0 ns before its
edge and pass the open latches inside cycle 26, so that the next write's
data and write address and the RVSS lines of the new side switch in this
cycle. It takes 8.174 pJ. A first run of the same bench on commit b7fb7cf,
before the side latch moved, gave 8.099 pJ, and a run with its stops in
another cycle gave 8.107 pJ for cycle 26, so the stops move the figure by
0.1%.

### 8.2 Agreement with the meters

The table below sets each group's nodes against the meters of the same
cycle in the same run.

| Group | Nodes, pJ | Meter, pJ | Nodes over meter |
|---|---|---|---|
| latch | 0.803 | 0.755 | +6.3% |
| decoder | 0.576 | 0.556 | +3.6% |
| control | 2.473 | 2.356 | +5.0% |
| precharge | 0.300 | 0.279 | +7.5% |
| reference | 0.260 | 0.229 | +14% |
| switch | 1.440 | 1.380 | +4.3% |
| sense | 2.744 | 2.517 | +9.0% |
| write | 0.082 | 0.085 | -3.5% |
| array | -0.025 | 0.015 | -0.040 pJ |
| total | 8.653 | 8.174 | +5.9% |

The nodes account for the whole cycle, and overstate it by 0.48 pJ. The
table leaves short-circuit and leakage current out, which would put the
meters above the nodes, so the capacitance model itself reads high by 6% or
more. The cause was found on a four-stage inverter chain of the kit's
devices (tapered 1, 2, 4 and 8 um, 50 fF at the end), run in ngspice
directly with a supply source on each stage and the same snapshots. The
three stages loaded by gates came out 17 to 18% above their own supply's
charge (11.6, 23.1 and 46.0 fC against 9.9, 19.6 and 38.9 fC), the stage
loaded by 50 fF of wire 4% above (118.9 against 114.0 fC). The transistors'
intrinsic transcapacitances are taken at the snapshots, where the
conducting device of each stage is in its linear region, while the drain
moves with that device in saturation, where they are much smaller. The same
chain with those transcapacitances left out came within 3%, but on the read
cycle that changes the total by 0.05 pJ only and puts the precharge group
26% above its meter, since the input pair's coupling to the bitlines goes
with them, so the table keeps the whole matrix.
Wire-loaded nodes are therefore the most exact rows, and the sense
amplifier's internal nodes and the gate-loaded chains the least. The parts
below are the table's, and the savings taken from them may read up to about
10% high.

### 8.3 Where the energy goes

The table below sums the nodes by the parts that the candidates act on
(drawn, pJ, from doc/read_energy_table.md).

| Part | Cell | pJ |
|---|---|---|
| StrongARM internal nodes (XL, XR, OUTL, OUTR, TAIL) | sense_amp | 1.47 |
| PRE_B, SAE and C_SHARE lines | control | 1.09 |
| RVSS lines and the read stacks they lift | rvss_switch | 1.07 |
| Control and SAE timing chains, predrivers and the side latch | control, sae_delay | 1.02 |
| Steering, SR latch and Q driver input | sense_amp | 0.98 |
| Input latches and their outputs, next cycle's data and addresses | input_latch | 0.48 |
| REF_EN, LFT_EN and RGT_EN lines | control | 0.42 |
| Read decoder and wordline | row_decoder | 0.38 |
| RVSS switch predrivers | rvss_switch | 0.37 |
| Latch clock pair | input_latch | 0.34 |
| Q outputs, four rising into 20 fF and a kit input | sense_amp | 0.32 |
| Read bitlines, restored while PRE_B is low | precharge | 0.30 |
| Reference share gates and capacitors | reference | 0.26 |
| Write decoder, from the next write address | row_decoder | 0.21 |
| Write driver inputs, from the next data | write_driver | 0.08 |
| SIDE_S line, which falls in this cycle | control | 0.00 |

The excess over 4.0 pJ is carried by four cells. The sense amplifiers take
2.52 pJ on their meter, the control block and SAE delay 2.36 pJ, the RVSS
switches 1.38 pJ and the input latches 0.76 pJ, 7.0 pJ together. Against the
run on commit b7fb7cf, the side line left the latch group for the control
block, and the steering rose by 0.26 pJ, since each sense amplifier's
inverted side node now switches inside the read that changes the side. The lines
that the control block drives into the pairs are mostly wire. PRE_B is
115 fF (64 fF of it wire and the slice's drawn couplings, 45 fF of gates in
the pairs), SAE 110 fF (72 fF wire) and C_SHARE 83 fF (54 fF wire), and
their drivers' own drains add only 6 to 10 fF each. An RVSS line is 33 fF (18 fF
of wire, 13 fF of read-stack junctions and 4 fF of its driver's drain),
with 13 fF more on the node between the held-off stacks that stand for the
rows outside the tile.

### 8.4 The candidates

Each row of the table of candidates in the plan is set below against this
circuit. Savings are for the worst cycle, from the table.

| Candidate | Part now, pJ | Saving, pJ | Cost or limit |
|---|---|---|---|
| RVSS lines of a pair share their charge at a side change | 1.03 | 0.35 (half of 1.03, less 0.15 for the share line across the pairs, its gates and the edge detector) | the switch must leave the line floating during the share, and the share must end inside the 1.0 ns of the late side change, before the wordline rises |
| RVSS predriver sized to the line driver | 0.36 | 0.1 (line driver's NMOS halved) | the halved NMOS doubles the line's drop under a read-1 current from about 20 mV, which takes read-1 current |
| Control drivers and timing chains loaded to their real loads | 0.89 (chains and predrivers), 1.48 (lines) | 0.25 (predrivers halved, delay stages current-starved) | the lines themselves, 1.35 pJ of wire and pair gates, stay, and the drivers must still drive the 16-pair macro, which has twice the bench's load |
| StrongARM internal nodes and the steering | 2.21 | 0.5 (input pair 4 to 2.5 um, no reset on XL and XR, minimum output inverters and steering) | offset sigma rises about 1.26 times, from 4.6 to about 5.8 mV at tt, under the 6.5 mV target. A latch without XL and XR reset must show no memory on the offset bench, and SAE to Q, which the macro needs shorter, grows |
| Read-1 swing set from the margins | 0.17 (four read-1 bitlines restored by 0.54 V each) | 0.015 | the ff 1.62 V, 85 C crossing leaves 27.7 mV above the 75 mV margin, about 9% of its swing with a reference drop near 200 mV there. A reference drop that tracks the cell current would allow about 0.06 |
| Input latches and their clock | 0.36 (clock), 0.50 (latches) | 0.05 (clocked devices narrowed) | the worst cycle comes before a write, so latches gated by WE save nothing in it |

The plan's estimates were higher for the control drivers (up to 1.2 pJ) and
for the read-1 swing (0.2 pJ). The control lines are mostly drawn wire and
pair gates, which no driver sizing removes, and the read-1 swing is held by
the crossing at ff, 1.62 V, 85 C, where dv_read1 is 102.7 mV.

The table shows one saving that is in no candidate. The next cycle's data
and write address pass the open latches inside the worst read cycle and
switch the write decoder's predecode and the write drivers' inputs there,
which takes 0.18 pJ on D0_Q to D7_Q, about 0.1 pJ inside the latches,
0.21 pJ in the write decoder and 0.08 pJ in the write drivers. With a master-slave pair in
place of each transparent data and write-address latch, its slave clocked
only at the rising edge of a write cycle (a clock gated by WE), the next
value would ripple only inside the master during the read cycle, and the
outputs and their loads would move into the write cycle, which has no row.
That takes about 0.45 pJ out of the worst read cycle, net of about 0.1 pJ of
added clock load.

### 8.5 The floor

The table below takes each group from its meter and removes every saving of
section 8.4 and that of the edge-triggered data and write address, each of
which keeps a circuit that meets every other row.

| Group | Meter, pJ | Removed, pJ | Floor, pJ | What stays |
|---|---|---|---|---|
| sense | 2.52 | 0.50 | 2.02 | the four internal nodes reset every cycle, the SR latch and the 0.32 pJ of Q load |
| control | 2.36 | 0.25 | 2.11 | PRE_B, SAE, C_SHARE, REF_EN and the side enables across 8 pairs, the timing chains and the side latch |
| switch | 1.38 | 0.45 | 0.93 | half the RVSS line swing and the predrivers |
| latch | 0.76 | 0.23 | 0.53 | the latch clock and the read address |
| decoder | 0.56 | 0.21 | 0.35 | the read wordline (64 fF) and its decoder |
| precharge | 0.28 | 0.02 | 0.26 | read-1 restore and the reference drop |
| reference | 0.23 | 0 | 0.23 | share gates and PREDIS |
| write | 0.09 | 0.08 | 0.01 | |
| array | 0.02 | 0 | 0.02 | |
| total | 8.17 | 1.74 | 6.43 | |

The floor is about 6.4 pJ, and with every saving half as large again it
still comes to 5.5 pJ. It lies above the specification's 4.0 pJ. On this
architecture and the specification's bench the read energy row is out of
reach, because the drawn control lines into the pairs, the RVSS lines that
the reference technique toggles at every side change and the sense amplifier
alone take more than 4.0 pJ. The side-line repair moved the side latch into
the control block with a stronger driver, and the worst cycle rose from 8.10
to 8.17 pJ with it.

### 8.6 Attempts 4 and 5 chosen

The sense amplifier candidate of section 8.4 was not taken for attempt 4,
because the macro needs a shorter decision, not a smaller input pair (note
on the sense amplifier decision time). The two attempts made act on the
input path and the RVSS switch. Attempt 4 makes the data and write-address
inputs edge-triggered, which section 8.4 put at 0.45 pJ of the worst cycle.
Attempt 5 adds to it the RVSS line driver's NMOS halved with its predriver,
put at 0.1 pJ. The charge share between the two RVSS lines of a pair, about
0.35 pJ, needs an edge detector, a share line across the pairs and a
floating line driver, and was left for a later cut.

Neither attempt is in the product. Both are recorded below on working copies
of commit 1908905, whose circuits are those of the present design. Together
they reach 7.91 pJ, and the row stays out of reach. Taking them in would
move the write decode behind the clock edge and redraw the RVSS switch, so
the march, the macro window and the whole macro would have to be run again.

## 9 Attempt 4: edge-triggered data and write address

### 9.1 The change

Each data and write-address input now passes two input latches in series.
The first is the usual latch on the shared clock pair (LCLKB, LCLKD) and is
open while CLK is low. The second is clocked by a write clock pair (WCLKB,
WCLKD), which a NAND of CLK and WE_Q and an inverter make in the top, so it
is open only in the high phase of a cycle whose latched WE is high. During a
read the next cycle's data and write address stop at the first latch, and
they reach the write drivers and the write decoder only in the cycle that
writes them. RE, WE and RA keep one latch each. The macro has 22 second
latches (D[15:0] and WA[5:0]) and the read bench 14.

The write clock is made by the devices below, in every top that
scripts/gen_netlist.tcl writes.

| Device | Kind | W/L, um | Node and load |
|---|---|---|---|
| XWCKAP, XWCKBP | pfet_01v8_hvt, parallel | 2.52/0.15 | WCLKD, 65 fF in the macro |
| XWCKAN, XWCKBN | nfet_01v8, series, CLK next to the output | 2.52/0.15 | WCLKD |
| XWCKIP | pfet_01v8_hvt | 2.52/0.15 | WCLKB, 50 fF in the macro |
| XWCKIN | nfet_01v8 | 2.0/0.15 | WCLKB |

At the falling edge of CLK the first latches reopen while the second ones
close, so a new value must not cross the first latch before the second has
shut. The latch bench checks this case, with D changing inside the high
phase of a write cycle.

Section 8.4 found that in the worst cycle of the present circuit (cycle 26)
the next write's data and write address crossed the open latches and
switched D0_Q to D7_Q (0.18 pJ), the latches themselves (about 0.1 pJ), the
write decoder's predecode (0.21 pJ) and the write drivers' inputs
(0.08 pJ). The expected saving was 0.45 pJ, net of the new clock's load.

The cost is a later write decode. WA_Q now settles after the rising edge of
a write cycle, not before it, and the write pulse, which starts four stages
after DONE, must still find the row decoded. Every write of the read bench
landed at the five corners of section 10, which carries this change.

### 9.2 Runs

The runs of sections 9 and 10 are listed below, each a signoff run folder of
25 December 2026. Copy a4 is commit 1908905 with the changes of
this section, uncommitted. Copy a5 is commit 91c400a (whose circuits are
those of 1908905) with the changes of sections 9 and 10, uncommitted. Copy
base is commit 1908905 unchanged. The slice is the extracted one in every
read bench run, and the latch bench uses schematics only.

| Folder | Copy | Bench | Corner | Netlist |
|---|---|---|---|---|
| a4_latch_tt, a4_latch_ss_cold, a4_latch_ff_hot, a4_latch_fs_cold, a4_latch_sf_hot | a4 | latch (benches/blocks/blocks.toml) | as named | schematic |
| a4_read_tt | a4 | read | tt and tt at 1.4 V | extracted slice |
| a5_read_tt, a5_read_ss_cold, a5_read_ff_hot, a5_read_fs_cold, a5_read_sf_hot | a5 | read | as named, each also at 1.4 V | extracted slice |
| base_read_tt | base | read | tt and tt at 1.4 V | extracted slice |
| a5_slice_signoff | a5, first drawing of section 10 | signoff run of signoff/slice.toml | tt | drawn slice, failed DRC and LVS |
| a5_slice_signoff_2 | a5 | signoff run of signoff/slice.toml | tt | drawn slice |
| a5_offset_tt | a5 | offset, stopped after 41 of 50 samples | tt | extracted slice |

### 9.3 Latch bench

The latch bench now holds the pair of a data input beside the single latch
of RE, RA and WE, with the write clock loaded as in the macro. It writes at
two edges with a read between them and searches setup and hold of both.
The figures below are from the a4_latch runs.

| Corner | setup_ps | hold_ps | write_setup_ps | write_hold_ps | write_clk_q_ns | errors |
|---|---|---|---|---|---|---|
| tt | -11.1 | 189.2 | -8.8 | 186.8 | 0.394 | 0 |
| ss_cold | 10.3 | 185.1 | 11.1 | 179.7 | 0.610 | 0 |
| ff_hot | -19.4 | 229.5 | -17.8 | 227.2 | 0.296 | 0 |
| fs_cold | 17.1 | 211.7 | 18.7 | 209.4 | 0.471 | 0 |
| sf_hot | -27.8 | 212.9 | -25.4 | 209.8 | 0.485 | 0 |

The pair's setup and hold are those of its first latch within 2.5 ps and
6 ps, so D and WA keep the timing of the other inputs. write_clk_q_ns is the
time from the rising edge of a write cycle to the pair's output, the new
start of the write decode and of the write drivers' data.

### 9.4 Read bench at tt

The read bench at tt printed (a4_read_tt):

| Corner | errors | access_ns | dv_read0_mv | dv_read1_mv | energy_pj |
|---|---|---|---|---|---|
| tt | 0 | 2.222 | 154.7 | 380.7 | 8.121 |
| tt, 1.4 V | 0 | 4.028 | 67.2 | 194.6 | 5.206 |

The present circuit, run the same way, printed errors 0, access_ns 2.232,
dv_read0_mv 152.7, dv_read1_mv 403.5 and energy_pj 8.181 (base_read_tt,
tt), and errors 0 at 1.4 V. Its worst cycle is cycle 26, at 8.181 pJ,
where the energy bench of section 8 on the same circuit gives 8.174 pJ.

scripts/read_cycle_energy.tcl integrates the supply meters of every
read-only cycle as the read check does. It gives the split below for the
two cycles that matter (tt, pJ).

| Run | latch | decoder | control | precharge | reference | switch | sense | write | array | total |
|---|---|---|---|---|---|---|---|---|---|---|
| section 8, cycle 26 | 0.755 | 0.556 | 2.356 | 0.279 | 0.229 | 1.380 | 2.517 | 0.085 | 0.015 | 8.174 |
| base_read_tt, cycle 26 | 0.754 | 0.561 | 2.352 | 0.279 | 0.232 | 1.378 | 2.524 | 0.085 | 0.016 | 8.181 |
| a4_read_tt, cycle 26 | 0.613 | 0.373 | 2.351 | 0.277 | 0.229 | 1.392 | 2.530 | 0.003 | 0.015 | 7.782 |
| base_read_tt, cycle 19 | 0.373 | 0.411 | 2.675 | 0.427 | 0.208 | 1.454 | 2.576 | -0.001 | -0.009 | 8.115 |
| a4_read_tt, cycle 19 | 0.374 | 0.416 | 2.673 | 0.440 | 0.205 | 1.451 | 2.564 | -0.001 | -0.001 | 8.121 |

In cycle 26 the attempt saves 0.40 pJ, near the 0.45 pJ expected: the
latch group falls by 0.14 pJ, the write decoder (decoder group) by 0.19 pJ
and the write drivers by 0.08 pJ. energy_pj falls only from 8.181 to
8.121 pJ, because the worst read cycle is now cycle 19, which was already
within 0.07 pJ of cycle 26. Cycle 19 reads 3L (FF) right after a read of 2R
(00), so the side changes, all eight Q outputs rise and every RVSS line
toggles, and no write follows it, so the attempt has nothing to save there.

## 10 Attempt 5: RVSS line driver sized to one read current

### 10.1 The change

The RVSS switch's line driver NMOS was halved and its predriver scaled with
it, in cells/rvss_switch.sp and in the drawn cell (layout/rvss_switch.tcl).
The pull-up is unchanged.

| Device | Role | W/L before, um | W/L now, um |
|---|---|---|---|
| XPD | line driver pull-down, two fingers | 4.0/0.15 | 2.0/0.15 |
| XPU | line driver pull-up, two fingers | 2.0/0.15 | 2.0/0.15 |
| XNI | predriver NMOS | 0.65/0.15 | 0.42/0.15 |
| XPI | predriver PMOS | 1.3/0.15 | 0.84/0.15 |

The pull-down only has to sink the read current of the one cell that a
column reads. By hand estimate half its width holds the line within about
40 mV of ground under a read-1 current, against about 20 mV before. The
narrower driver takes 2 um of gate off LIFT_B and half its drain junction
off the RVSS line, and the predriver, kept at a fan-out of about 3, takes
less from REF_EN. Section 8.4 expected about 0.1 pJ. The cost is read-1 current
lost to the larger drop, which the read-1 margin at ff_hot must absorb: the
read-1 swing there must stay at least 75 mV above the reference drop.

The first drawing of the narrow cell changed only the widths and failed DRC
and LVS of the slice. It was redrawn (note on the RVSS switch redrawn
narrow), after which the slice's sign-off (a5_slice_signoff_2) gives the
results below.

| Check | Result |
|---|---|
| DRC (Magic and KLayout) | pass |
| LVS | pass, circuits match uniquely |
| Extraction | pass |
| Offset sigma, 50 samples at tt | no figure: sample 41 did not finish within the bench's 2 minutes on the shared machine |
| Verdict | SIGNOFF FAIL, on the offset row alone |

A second run of the offset bench alone (signoff sim of signoff/slice.toml,
tt, 50 samples, run folder a5_offset_tt) was stopped after 41 samples. Its
samples 1 to 40 repeat those of the sign-off run exactly, as the seeds are
fixed, and its sample 41 gives 9.54 mV. The 50 samples of the two runs
together give an offset sigma of 4.59 mV (4.64 mV with n - 1) about a mean
of 0.03 mV, against 4.60 mV in the README's CI run, so the narrower switch
shows no effect on the offset. That figure is put together from two runs and
is not the row's verdict.

### 10.2 Read bench at every corner

Attempt 5 carries attempt 4. The read bench gave the figures below (runs
a5_read_CORNER, extracted slice), each corner with its run at 1.4 V.

| Corner | errors | access_ns | dv_read0_mv | dv_read1_mv | energy_pj |
|---|---|---|---|---|---|
| tt | 0 | 2.230 | 154.5 | 384.2 | 7.913 |
| ss_cold | 0 | 3.450 | 74.8 | 362.0 | 6.706 |
| ff_hot | 0 | 1.775 | 175.8 | 205.6 | 9.987 |
| fs_cold | 0 | 2.792 | 126.9 | 272.4 | 6.296 |
| sf_hot | 0 | 2.728 | 127.0 | 301.0 | 6.346 |
| tt, 1.4 V | 0 | 4.037 | 68.6 | 182.0 | 5.009 |
| ss_cold, 1.4 V | 0 | 5.592 | 62.5 | 160.7 | 5.109 |
| ff_hot, 1.4 V | 18 | 3.384 | 112.5 | -61.7 | 4.521 |
| fs_cold, 1.4 V | 0 | 4.296 | 63.7 | 138.6 | 5.053 |
| sf_hot, 1.4 V | 0 | 3.791 | 74.3 | 212.8 | 4.959 |

Every row of the read bench other than read energy is met at every corner.
dv_read1 at ff_hot is 205.6 mV, far above the 75 mV that the read-1 swing
must keep there. The 1.4 V runs are judged only at tt, where the stretch
row is met. At ff_hot and 1.4 V the reads fail with 18 errors, and
signoff/pending records the same failure of the present circuit at ff,
85 C and 1.4 V (the shortest read wordline is too short for the cell
current there). The present circuit was not run at ff_hot and 1.4 V here,
so whether the halved pull-down adds to those errors is not known.

At tt the worst cycle is still cycle 19. Against attempt 4 alone
(a4_read_tt) its split moves as below (pJ).

| Run | latch | decoder | control | precharge | reference | switch | sense | write | array | total |
|---|---|---|---|---|---|---|---|---|---|---|
| a4_read_tt, cycle 19 | 0.374 | 0.416 | 2.673 | 0.440 | 0.205 | 1.451 | 2.564 | -0.001 | -0.001 | 8.121 |
| a5_read_tt, cycle 19 | 0.374 | 0.416 | 2.649 | 0.431 | 0.205 | 1.277 | 2.568 | -0.001 | -0.006 | 7.913 |
| a4_read_tt, cycle 26 | 0.613 | 0.373 | 2.351 | 0.277 | 0.229 | 1.392 | 2.530 | 0.003 | 0.015 | 7.782 |
| a5_read_tt, cycle 26 | 0.612 | 0.373 | 2.326 | 0.271 | 0.229 | 1.240 | 2.532 | 0.002 | 0.012 | 7.596 |

The switch group falls by 0.17 pJ and the control group, which drives
REF_EN into the predrivers, by 0.02 pJ. The saving of 0.21 pJ in the worst
cycle is twice the 0.1 pJ that section 8.4 expected, because the drain and
gate taken off the RVSS line and LIFT_B count as well as the predriver.

## 11 The row stays out of reach

The best figure reached is 7.913 pJ at tt (a5_read_tt, extracted slice),
0.27 pJ below the present circuit's 8.181 pJ (base_read_tt) and still about
twice the specification's 4.0 pJ. The runs correct the floor of section 8.5
in three ways. The worst cycle is now cycle 19, in which the edge-triggered
inputs save nothing, so their 0.45 pJ no longer comes off the worst cycle.
The RVSS driver saved 0.21 pJ rather than 0.1 pJ. In cycle 19 the control
group takes 2.65 pJ, against the 2.36 pJ of cycle 26 from which section 8.5
starts.
The table below takes the savings of section 8.4 that no attempt has yet
made from cycle 19 of attempt 5, with the same figures as section 8.5.

| Group | Cycle 19 of a5_read_tt, pJ | Still to remove, pJ | Floor, pJ |
|---|---|---|---|
| sense | 2.57 | 0.50 | 2.07 |
| control | 2.65 | 0.25 | 2.40 |
| switch | 1.28 | 0.35 | 0.93 |
| latch | 0.37 | 0.05 | 0.32 |
| decoder | 0.42 | 0 | 0.42 |
| precharge | 0.43 | 0.02 | 0.41 |
| reference | 0.21 | 0 | 0.21 |
| write and array | -0.01 | 0 | -0.01 |
| total | 7.91 | 1.17 | 6.74 |

The floor is about 6.7 pJ, up from 6.4 pJ, and with every remaining saving
half as large again it still comes to 6.2 pJ. It lies above 4.0 pJ for the
reason section 8.5 gives: the drawn control lines into the pairs, the RVSS
lines that the reference technique toggles at every side change and the
sense amplifiers take more than 4.0 pJ on their own in a read of all ones
after a side change, and no periphery change reaches them.

Attempt 4 was run on the read bench at tt only. Attempt 5 was run at all
five corners. The energy bench (section 8) was not run on either attempt,
so the node table in doc/read_energy_table.md still describes the present
circuit.

## 12 The replica wordline

The copy of the decoder's path that holds the read wordline until it is
up (note on the read wordline cut short) raised the read bench's figure at
tt from 8.18 to 8.37 pJ (CI runs of commits 4586f5e and bb063f5). Against
the meters of the node table's run, the control group, which feeds the SAE
delay, rose from 2.36 to 2.52 pJ and the precharge from 0.28 to 0.31 pJ,
since a read-1 bitline now swings further before SAE (dv_read1 522 mV at
tt against 404 mV). The
energy bench was not run on the new circuit, so the node table still
describes the circuit before it, and the floor of section 11 rises by
about the same 0.2 pJ.
