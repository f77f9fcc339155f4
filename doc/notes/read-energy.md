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
close the rest.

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
