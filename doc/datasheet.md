<!-- -----------------------------------------------------------------------
     datasheet.md    sacrbl register file datasheet
     ----------------------------------------------------------------------- -->

# sacrbl 64 x 16 register file, SKY130

sacrbl is a 64-word by 16-bit register file with one read port and one write
port, built from 1.8 V devices of the SKY130 kit (sky130A). It is meant for
low-power microcontrollers and works from 1.62 to 1.98 V and from -40 to
85 C. The array holds 32 rows by 32 columns of 8T cells, and each pair of
columns is read by one StrongARM sense amplifier. A word is one row of one
side (left or right column of every pair), so the two words of a row share
their wordlines and sense amplifiers.

The reference of a read is the unread column of the same pair. Its read
ground (RVSS) is lifted to VDD so that its cells cannot discharge its read
bitline, and a small MOS capacitor takes charge from that bitline to set it
about 120 mV below VDD. No dummy column and no bias circuit are needed.

Every figure below names the run that made it. "Extracted slice" means that
the sense amplifier, reference, RVSS switches and 2 by 4 cell tile were
simulated from their extracted layout (capacitance only) inside the 16 by 16
bench top, with the other blocks as schematics. signoff's tables call such a
mix "on the schematic". The plots, except the layout, are drawn by
scripts/plot_datasheet.py from the CI run of `make test` on a clean clone of
commit bb063f5 (extracted slice, 26 December 2026), which gives most of the
figures below. Other figures name their runs.

## 1 Ports

All inputs are captured on the rising edge of CLK. The pins are listed in
the table below.

| Pin     | Direction | Description |
|---------|-----------|-------------|
| CLK     | input     | clock, inputs captured on the rising edge |
| RE      | input     | read enable |
| RA[5:0] | input     | read address, RA[5:1] the row and RA[0] the side (1 for right) |
| WE      | input     | write enable |
| WA[5:0] | input     | write address, coded as RA |
| D[15:0] | input     | write data |
| Q[15:0] | output    | read data, held until the next read decision |
| VDD     | supply    | 1.62 to 1.98 V |
| VSS     | ground    | |

## 2 Operation

A cycle starts at the rising edge of CLK, when the input latches close. In a
read cycle the precharge is released (PRE_B rises), a short share pulse
(C_SHARE) sets the reference bitline, and the read wordline of the addressed
row is pulsed. A cell that reads as 1 discharges the read bitline below the
reference, and one that reads as 0 leaves it above. A replica of the cell's
read stack ends the wordline, but never before a copy of the decoder's path
to a wordline has risen half way, so the wordline reaches full height at
every corner. SAE fires once the wordline is low at the array. The sense amplifier's decision is steered by the side into an SR
latch that drives Q. SAE falls with CLK, and the precharge starts only after
SAE has fallen.

A write is a self-timed pulse that starts after the cycle's sense point, so
one cycle can read one word and write another, including the other word of
the same row. Both RVSS lines of every pair are lifted while RE is low, and
Q keeps the last word read through write-only and idle cycles.

The figure below shows a read cycle at tt with the input window that the
read bench applies.

![Read cycle timing](figures/timing.png)

The figure below shows a read of 1 and a read of 0 on bit 0 at ss_cold, with
the read bitline against the reference bitline.

![Read waveforms](figures/read_waveforms.png)

## 3 Timing

The five corners of the specification are defined in the table below. In
this kit the section sf pairs fast NMOS with slow PMOS, and fs the reverse.

| Corner  | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---------|---------|---------|-----------------|--------------------------|
| tt      | tt      | 1.80    | 27              | typical |
| ss_cold | ss      | 1.62    | -40             | high |
| ff_hot  | ff      | 1.98    | 85              | low |
| fs_cold | fs      | 1.62    | -40             | typical |
| sf_hot  | sf      | 1.62    | 85              | typical |

The read access, from the rising edge of CLK to Q crossing half the supply,
is given in the table below (read bench, extracted slice, CI run of
`make test` on a clean clone of commit bb063f5). The limit is 5.0 ns.

| Corner  | Access (ns) |
|---------|-------------|
| tt      | 2.25 |
| ss_cold | 3.41 |
| ff_hot  | 1.82 |
| fs_cold | 2.77 |
| sf_hot  | 2.77 |

The clock and input times below are those that the read bench applies and
passes with at all five corners. They are tested values, not searched
minima. The bench has a 10 ns cycle, and each input changes either 1.5 ns
after a rising edge or, in the late cycles, 1.0 ns before the edge that
captures it. Times are taken at the bench sources, and every input and CLK
reach the pins through the same kit buffer (sky130_fd_sc_hd__buf_2).

| Parameter | Tested value (ns) | Pins |
|-----------|-------------------|------|
| CLK high time | 5.0 | CLK |
| CLK low time | 5.0 | CLK |
| Setup, rising and falling inputs | 1.0 ns for WE, RA[5:1], WA[5:0] and D; RE and RA[0] are tested with 8.5 ns (changing 1.5 ns after the previous rising edge, the read bench's early cycles) | WE, RA[4:1], WA[5:0], D[7:0] in the read bench; RA[5] and D[15:8] in the macro read of section 10 |
| Hold | 1.5 | every input, in the early cycles of the read bench or the macro read |

At 1.0 ns of setup on RE or RA[0], a read of 0 right after a side change
fails at ss_cold once the rows outside the tile carry their cells'
RBL-to-RVSS coupling, which the read bench lumps to ground.

In the read bench every input pin but RA[5] changes 1.0 ns before the edge
in both directions, and a read shows a late pin that was captured wrong: row
6 holds the complement of row 9, so a late row bit reads another row, and a
late write to row 22, which has no cells in the bench, lands on row 6 if
WA[5] is lost. The 16-row bench cannot read a row above 15, so RA[5] is
changed late only in the macro read, at ss_cold. D[15:8] are driven only
there too. RA[3], WA[3] and WA[4] change 1.5 ns after the edge in one
direction or none in the read bench, and in both in the macro read.

The late cycles also change the side and raise RE into reads of 0 beside
cells storing 1, so the settling of the RVSS lines lies inside the 1.0 ns
setup of RE and RA[0]. At that setup the lines are still moving when the
precharge turns off, and a read of 0 loses margin (note on late side change
margin in doc/notes). At ss_cold, fs_cold and sf_hot the least dv_read0 of
section 4 comes from these cycles, and at ss_cold it is 76 mV against 130 mV
in the bench's earlier cycles (note on late side change margin). These
late-cycle margins hold with the RBL-to-RVSS coupling of the rows outside
the tile lumped to ground, as the read bench has it.

## 4 Read margins

The margin of a read is the difference between the read bitline and the
reference bitline when SAE rises, the least over every bit and read of the
bench. The specification asks for at least 60 mV. The five corners are given
in the table below (read bench, extracted slice, CI run of `make test` on a
clean clone of commit bb063f5), where dv_read0 is the bitline above the
reference in a read of 0 and dv_read1 the reference above the bitline in a
read of 1.

| Corner  | dv_read0 (mV) | dv_read1 (mV) | Read errors |
|---------|---------------|---------------|-------------|
| tt      | 152 | 522 | 0 |
| ss_cold | 76 | 420 | 0 |
| ff_hot  | 169 | 570 | 0 |
| fs_cold | 123 | 345 | 0 |
| sf_hot  | 117 | 539 | 0 |

![Read margins](figures/margins.png)

The corner crossings outside CI, recorded in sacrbl corner crossings
(section 2), are given in the table below (read bench, extracted slice,
`make crossings` of commit af77b6d, 26 December 2026). wire_scale sets the
lumped column and wordline loads against the transistors.

| Crossing           | Conditions                                       | dv_read0 (mV) | dv_read1 (mV) | Access (ns) |
|--------------------|--------------------------------------------------|---------------|---------------|-------------|
| ff_1v62_hot        | ff, 1.62 V, 85 C                                 | 141.4 | 464.4 | 2.497 |
| ff_1v62_cold       | ff, 1.62 V, -40 C, R and C low                   | 129.0 | 455.2 | 2.461 |
| ss_1v98_cold       | ss, 1.98 V, -40 C                                | 164.8 | 513.9 | 2.121 |
| fs_1v62_hot        | fs, 1.62 V, 85 C                                 | 128.3 | 298.7 | 2.92 |
| sf_1v62_cold       | sf, 1.62 V, -40 C                                | 87.1 | 649.7 | 2.931 |
| tt_1v62            | tt, 1.62 V, 27 C                                 | 118.9 | 473.4 | 2.795 |
| tt_1v98            | tt, 1.98 V, 27 C                                 | 168.4 | 538.7 | 1.944 |
| ff_hot_heavy_wire  | ff, 1.98 V, 85 C, R and C low, wire_scale 1.15   | 162.8 | 558.9 | 1.845 |
| ss_cold_light_wire | ss, 1.62 V, -40 C, R and C high, wire_scale 0.85 | 77.58 | 482.2 | 3.462 |

Every crossing read without error at its own supply and at 1.4 V, a stretch
condition. At its own supply the read wordline peaked at 97.3% of VDD or
more at every crossing (note on the read wordline cut short). At tt and 1.4 V the read bench gave 0 errors, with dv_read0
68.1 mV, dv_read1 340.1 mV and access 4.09 ns (CI run of commit bb063f5).

## 5 Offset

The sense amplifier's input offset is found by a search on two floating
bitlines of their real capacitance. Its results are given in the table
below. The specification limits the sigma to 8 mV untrimmed.

| Figure | Value | Run |
|--------|-------|-----|
| Offset sigma, 50 mismatch samples, tt | 4.61 mV | offset bench, extracted slice, CI run of `make test` on a clean clone of commit bb063f5 |
| Offset sigma, 50 mismatch samples, tt | 4.61 mV | signoff run of signoff/slice.toml in the same CI run, extracted, SIGNOFF PASS |
| Systematic offset, no mismatch, tt | -0.14 mV (project limit plus and minus 2 mV) | offset bench, extracted, same CI run |
| Systematic offset at the crossings | -0.24 to -0.05 mV | `make crossings` of commit af77b6d, eight of nine crossings |
| Read errors over 50 mismatch samples, ss_cold | 0 in every sample | slice read bench, same CI run |

At ss, 1.62 V, -40 C with the wire loads 15% lighter the offset search ends
undecided at its last step, so that crossing gives no systematic offset.

The histogram below shows the offset of each of the 50 samples at tt.

![Offset histogram](figures/offset_histogram.png)

## 6 Energy

The read energy is the supply energy of the worst read cycle without a
write, from one rising edge to the next, in the read bench. That bench reads
8 bits, so its figure is an 8-bit read. The specification asks for at most
4.0 pJ at tt, which is not met. The values are given in the table below
(read bench, extracted slice, CI run of `make test` on a clean clone of
commit bb063f5).

| Corner  | Read energy (pJ) |
|---------|------------------|
| tt      | 8.37 |
| ss_cold | 7.47 |
| ff_hot  | 10.88 |
| fs_cold | 6.61 |
| sf_hot  | 6.76 |

Each block group of the bench top is fed through its own 0.1 ohm meter, and
the bench splits the cycle's energy by group from the drops across them. The
figure below shows the split at tt. The sense amplifiers, the control block
and the RVSS switches take the largest shares, and together they take more
than 4 pJ. The note on read energy records five attempts and a table of
every switched node of the worst cycle, which puts the floor of this
architecture at about 6.7 pJ before the replica wordline, which added about
0.2 pJ. The best attempt, 7.91 pJ at tt on the circuit before the replica
wordline, is not in the product.

![Energy split](figures/energy_split.png)

## 7 Leakage

The standby current is that of the 16 by 16 bench top left idle after four
writes, with the clock stopped low. It is a stretch row with a limit of
150 nA, which is not met. Its split by block group is given in the table
below (leakage bench at ff_hot, extracted slice, CI run of `make test` on a
clean clone of commit bb063f5).

| Group | Standby current at ff_hot (nA) |
|-------|--------------------------------|
| Write drivers | 2549 |
| Control | 1828 |
| Sense amplifiers | 1160 |
| RVSS switches | 1053 |
| Other groups | 138 |
| Whole bench top | 6729 |

The regular-Vt PMOS devices of these groups leak about 16 nA per um at
ff_hot.

## 8 Area

The drawn slice holds one column pair's sense amplifier, reference, both
RVSS switches and a tile of 2 by 4 cells. Its size is given in the table
below (signoff run of signoff/slice.toml).

| Figure | Value |
|--------|-------|
| Slice size | 10.41 by 53.6 um, 558 um2 |
| Bitcell pitch | 5.205 by 1.27 um |
| DRC errors (Magic full rules and the kit's KLayout deck) | 0 |
| LVS against the slice schematic | match |

The macro is not drawn. An estimate of its column pairs follows from the
slice. Sixteen slices side by side, each with 28 more rows of cells, give
16 x 10.41 um = 166.6 um by 53.6 um + 28 x 1.27 um = 89.2 um, about
14 850 um2 (0.015 mm2). The estimate leaves out the precharge and write
driver of each pair, the row decoders, the input latches and the control
block, which are not drawn.

## 9 Layout

The figure below shows the drawn slice with metal 3 and above hidden. The
cell tile is at the top, then the RVSS switches, the reference and the sense
amplifier.

![Drawn slice](figures/slice_layout.png)

## 10 Macro reads

The 32 by 32 macro's control lines, side line and wordlines carry up to
twice the load of the 16 by 16 bench's, so its timing is judged on its own
tops. The window top places all 16 column pairs with the macro's control
lines, both decoders, the control block and the SAE delay, with cells on
rows 0 to 3 and the other rows lumped, and runs in CI at ss_cold. Its
sequence changes the side late into reads of 0 beside cells storing 1 and
reads the right column right after the left one. The whole macro netlist,
16 pairs of 32 rows with the extracted slice in every pair, is read by
`make macro-read` outside CI, and every run is kept in doc/macro_read.md. Its
sequence writes and reads both words of rows 0, 1, 9, 17, 30 and 31, and
changes RA[5] and WA[5] 1.0 ns before the edge in both directions. The
results at ss_cold are given in the table below: the whole macro from
`make macro-read` of commit 449df57, whose circuit is the present one, and
the window and the read bench from the CI run of commit bb063f5.

| Figure | Whole macro, 16 bits | Window, 16 bits | 16 by 16 read bench, 8 bits |
|--------|----------------------|-----------------|-----------------------------|
| Read errors | 0 | 0 | 0 |
| Read access (ns) | 3.986 | 4.012 | 3.405 |
| SAE to Q (ns) | 1.958 | 1.970 | |
| Side line settled before SAE (ns) | 1.50 | 1.47 | |
| dv_read0 (mV) | 85.6 | 82.2 | 76.4 |
| dv_read1 (mV) | 441 | 446.2 | 420.4 |
| Energy of the worst read cycle (pJ) | 12.57 | | 7.47 |

The whole macro reads at ss_cold in 3.99 ns, within the 5.0 ns limit and the
4.0 ns target for the macro. SAE comes about 2.0 ns after CLK, since the
control lines span 16 pairs, and the decision takes 1.96 ns from SAE to Q
against an aim of 1.0 ns (note on the sense amplifier decision time). The
side line is held by a latch in the control block that is open only while
SAE and four stages after it are low, so a side change settles 1.50 ns
before SAE and never moves while a decision is held (note on the side line
settling after SAE in the macro). The run took 24 minutes on one core and
held 8.2 GB. It covers one corner without mismatch, and the slice is
extracted with capacitance only. The other corners and sf, 1.62 V, -40 C
were not run on the present design (signoff/pending).

The model's parameters measured on the one-pair top with the macro's
control-line loads (make macro-model, section 3 of doc/macro_read.md) give
the model's timing for a simulation of the macro. They are given in the
table below (make macro-model of commit f5682a1). At
ss_cold the model's read of the macro sequence takes 3.23 ns, 19% under the
whole macro's 3.99 ns. The one-pair top with the macro's loads fires SAE at
1.73 ns, about 0.3 ns before the window's 2.04 ns, which accounts for part
of that gap. The binding comparison of the model stays on the plain one-pair
top (section 11).

| Parameter | tt | ss_cold | ff_hot | fs_cold | sf_hot | sf, 1.62 V, -40 C |
|-----------|----|---------|--------|---------|--------|-------------------|
| I_CELL (uA) | 76.6 | 45.4 | 109.7 | 48.1 | 66.3 | 75.2 |
| DV_REF (mV) | 190 | 160 | 223 | 160 | 174 | 166 |
| T_WL (ns) | 0.62 | 0.93 | 0.55 | 0.73 | 0.77 | 0.83 |
| T_SAE (ns) | 1.13 | 1.73 | 0.94 | 1.36 | 1.38 | 1.51 |
| T_Q_RISE (ns) | 0.91 | 1.40 | 0.69 | 1.15 | 1.11 | 1.14 |
| Model access, macro sequence (ns) | 2.14 | 3.23 | 1.72 | 2.62 | 2.63 | 2.76 |

## 11 Behavioural model and self-test logic

The behavioural model (model/sacrbl_model.sv) is real-number SystemVerilog
with the macro's ports. A read of 1 lowers the read bitline by
I_CELL x (min(T_WLOFF, T_SAE) - T_WL) / C_RBL, a read of 0 by DV_ZERO, and
the reference by DV_REF plus K_COUPLE times the read bitline's drop. Each
column pair decides with its own offset, drawn once from N(0, SIGMA_OS)
with a fixed seed, and Q follows SAE after TAU x ln(VDD / difference) and
an output delay. The model bench measures every parameter on transistors at
the corner it runs at (extracted slice) and compares the model with a short
transistor read of the same cycles. Its figures are given in the table
below (model bench, CI run of `make test` on a clean clone of commit
bb063f5).

| Figure | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|--------|----|---------|--------|---------|--------|
| I_CELL (uA) | 76.7 | 45.4 | 109.6 | 48.0 | 66.4 |
| C_RBL (fF) | 33.4 | 34.1 | 32.8 | 34.4 | 33.0 |
| DV_REF (mV) | 192 | 162 | 223 | 161 | 176 |
| T_SAE (ns) | 0.92 | 1.41 | 0.77 | 1.11 | 1.12 |
| SIGMA_OS, 8 samples (mV) | 4.7 | 3.6 | 6.5 | 3.6 | 5.4 |
| Access error against transistors (%) | 3.3 | 4.2 | 3.3 | 3.9 | 4.1 |
| dv error against transistors (%) | 6.7 | 6.9 | 8.2 | 4.6 | 4.2 |
| March C- errors on the model, 64 words | 0 | 0 | 0 | 0 | 0 |

The specification holds the model's access within 15% of the transistors'
at every corner, and the project holds its dv at SAE within 25%.

The March C- controller (rtl/march_ctrl.sv) walks a window of rows, both
sides, under a checkerboard and its inverse, one operation a cycle, and
reports done, pass and the first failing address. Its logic bench runs it
around the model in Icarus over 43 cases with injected memory faults and a
reset test, with 0 failures and 0 unknown outputs (same CI run). The kit's stock
OpenROAD flow hardens it with 16 data bits on sky130hd (make flow), with the
slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries and a 5%
derate. Its figures are given in the table below (flow bench, same CI
run).

| Figure | Value |
|--------|-------|
| Worst setup slack | 0.46 ns |
| Worst hold slack | 0.20 ns |
| Route violations | 0 |
| Standard cells, without fill | 595 |
| Die | 105.2 by 105.2 um |

The flow's constraints assume that start is launched on the falling edge of
CLK, as the march bench drives it, and that first_row and row_count are
held for the whole test. Launched on the rising edge, start misses setup
by about 0.25 ns at the slow corner, because the sequencer, which runs on
the falling edge, decodes it in the same half cycle.
