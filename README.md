<!-- -----------------------------------------------------------------------
     README.md    sacrbl register file, overview and results
     ----------------------------------------------------------------------- -->

# sacrbl

sacrbl is a 64-word by 16-bit register file with one read and one write port
for low-power microcontrollers on SKY130 (sky130_fd_pr 1.8 V devices, 1.62 to
1.98 V, -40 to 85 C). Its 32 by 32 array of 8T cells is read through one
StrongARM sense amplifier per column pair. The reference for each read is the
unread neighbour column itself: its read ground (RVSS) is lifted to VDD so its
cells cannot discharge it, and a small MOS capacitor takes charge from its
precharged read bitline to set a level about 120 mV below VDD. No dummy column
and no bias circuit are needed.

## 1 Block diagram

The macro is built from the blocks below, one SPICE subcircuit each in
`cells/`.

```
  CLK RE WE RA[5:0] WA[5:0] D[15:0]
        |
  +-----v------------+     +------------+    +-----------+
  | input_latch x30  |---->| control    |--->| sae_delay |---- SAE, DONE
  +------------------+     | side latch |    +-----------+
        |                  +------------+
        |                    | PRE_B C_SHARE LFT_EN RGT_EN REF_EN_L/R WEN SIDE_S
        | RA[5:1]  WA[5:1]   |
  +-----v------+ +-----v------+   16 column pairs, each:
  | row_decoder| | row_decoder|   +-------------------------------------+
  | (read)     | | (write)    |   | bitcell x 2 x 32     rvss_switch x 2|
  +-----+------+ +-----+------+   | precharge  reference  write_driver  |
        | RWL[31:0]    | WWL[31:0]| sense_amp (StrongARM, steering, SR) |
        +--------------+--------->+------------------+------------------+
                                                     |
                                                   Q[15:0]
```

## 2 Results

The table gives the read bench's figures on the extracted slice: the sense
amplifier, reference, RVSS switches and 2 by 4 cell tile as drawn, with
their extracted capacitances, inside the 16 by 16 bench top. The figures
come from the CI run of `make test` on a clean clone of commit bb063f5
(.ci/run with an empty HOME, 26 December 2026, 75 minutes on eight cores).
The read bench changes every input pin but RA[5] 1.0 ns before the edge
that captures it, which sets the least dv_read0 at ss_cold, fs_cold and
sf_hot (note on late side change margin); these late-cycle margins hold
with the RBL-to-RVSS coupling of the rows outside the tile lumped to
ground, as the read bench has it.

| Row (bench) | Limit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| write_read errors (read) | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, ns (read) | 5.0 max | 2.25 | 3.41 | 1.82 | 2.77 | 2.77 |
| dv_read0, mV (read) | 60 min | 152 | 76 | 169 | 123 | 117 |
| dv_read1, mV (read) | 60 min | 522 | 420 | 570 | 345 | 539 |
| read energy, pJ (read) | 4.0 max | 8.37 | 7.47 | 10.88 | 6.61 | 6.76 |
| reads at 1.4 V, errors, stretch (read) | 0 | 0 | | | | |
| march errors (march, window top) | 0 | 0 | 0 | 0 | 0 | 0 |
| model access error, % (model) | 15 max | 3.3 | 4.2 | 3.3 | 3.9 | 4.1 |
| model March C- errors, 64 words (model) | 0 | 0 | 0 | 0 | 0 | 0 |
| standby leakage, nA, stretch (leakage) | 150 max | | | 6729 | | |

The macro's own timing is judged on the window top, all 16 column pairs on
the macro's control lines with cells on rows 0 to 3, at ss_cold. Its rows
are given in the table below, from the same CI run.

| Row (window) | Limit | ss_cold |
|---|---|---|
| window_errors | 0 | 0 |
| window_access, ns | 5.0 max | 4.012 |
| window_side_margin, ns | 0.2 min | 1.47 |
| window_dv_read0, mV | 60 min | 82.2 |
| window_dv_read1, mV | 60 min | 446.2 |
| SAE to Q, ns, printed | | 1.970 |

The same CI run gives offset_sigma 4.61 mV at tt over 50 samples,
mismatch_errors 0 in every sample at ss_cold and a systematic offset of
-0.14 mV, and its slice configuration gives SIGNOFF PASS with
slice_offset_sigma 4.61 mV. It gives the logic bench's 0 failures and 0
unknown outputs, the controller's worst setup slack 0.46 ns and hold slack
0.20 ns with 0 route violations, and all four planted faults caught.

The read wordline is held until a copy of the decoder's path to a wordline
has risen, so it reaches full height at every corner crossing of 1.62 to
1.98 V and -40 to 85 C (note on the read wordline cut short). Every crossing
reads without error, at its own supply and at 1.4 V (make crossings of
commit af77b6d, doc/crossings.md).

The whole 32 by 32 macro reads at ss_cold without error in 3.99 ns, against
a target of 4.0 ns, with 1.96 ns from SAE to Q against an aim of 1.0 ns
(make macro-read of commit 449df57, doc/macro_read.md). Its other corners
were not run on the present design (signoff/pending). The read energy misses
its limit and stands in `signoff/pending`, with five recorded attempts and
the node-by-node table of its worst cycle in the note on read energy. The
model, logic and flow rows are described in section 6, and the whole
specification is summed up in the datasheet (doc/datasheet.md).

## 3 Commands

The main job, a read of the whole circuit at the typical corner, prints its
figures and then the rows that it misses, if any. It ends with status 0
whenever the simulation ran to its figures:

    make read

The tests (generated files against their generators, the measurement's own
tests, the controller testbench, and `signoff run` on each configuration in
`signoff/`, followed by the list of open items) are the gate:

    make test

| Target | Result |
|---|---|
| `make layout` | draws the slice and its blocks with Magic into build/layout/ |
| `make layout-plot` | the picture of the slice in doc/figures/ (KLayout through $PYTHON_EXE) |
| `make crossings` | the read and offset benches at the crossing corners, recorded in doc/crossings.md (outside CI, 92 minutes with four runs at a time on 26 December 2026) |
| `make blocks` | the block benches in benches/blocks/ |
| `make logic-bench` | the logic bench of the controller around the model |
| `make flow` | the March C- controller through the kit's stock OpenROAD flow (sky130hd, 16 bits, slow and fast corners) into build/flow/, printing its worst setup and hold slack and its route violations |
| `make -j2 macro-read` | the 32 by 32 macro read at the five corners and at sf, 1.62 V, -40 C, every run added to doc/macro_read_runs.tsv and doc/macro_read.md written from it (outside CI, 30 to 90 minutes and up to 11 GB a corner, so no more than two at once) |
| `make macro-model` | the model's parameters measured on the one-pair top with the macro's control-line loads, and the model's read of the macro sequence, at each corner of MACRO_CORNERS, placed beside the whole macro's reads in doc/macro_read.md (outside CI, 6 to 10 minutes and 2.7 GB a corner on one core) |
| `make energy-table` | the energy bench at tt and the table of every switched node of the worst read cycle in doc/read_energy_table.md (about 21 minutes and 3.3 GB) |
| `make side-plot` | the side line, SAE and Q of a right read after a left read from the macro runs in build/macro_read/ (doc/figures/macro_side_line.png) |
| `make plots` | the datasheet figures in doc/figures/ from a sign-off run's folder (SIGNOFF_OUT, default build/signoff/sacrbl) |

The project needs the `signoff` command installed on the machine. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

CI needs eight cores and 24 GB of memory. make runs as many simulations at a
time as the free memory holds at 3.1 GB each, and never more than the
cores. With fewer cores the march runs one after another and CI passes its
120-minute limit. Even on eight cores a whole run now comes close to that
limit, since each march takes well over an hour (ci_time in
`signoff/pending`).

## 4 Ports and blocks

The macro's pins follow the plan: CLK, RE, RA[5:0], WE, WA[5:0], D[15:0],
Q[15:0], VDD and VSS, with inputs captured on the rising edge of CLK. Some
block ports were added to the plan's block table where the circuit needs
them.

| Block | Added ports | Reason |
|---|---|---|
| sae_delay | RUN, START, EN, WLOFF, DONE, WLR | RUN (PRE_B from the far end of its line) starts the read-stack replica and the replica wordline WLR, which together end the read wordline at WLOFF, EN (the latched RE) gates SAE, START drops SAE and DONE with the clock, DONE starts the write pulse |
| control | RE, WE, SIDE, SAE, WLOFF, DONE, PRE_B_FAR, START, RWL_EN, WWL_EN, WEN, REF_EN_L, REF_EN_R, SIDE_S | PRE_B = CLK or SAE, so the precharge waits for SAE to fall, and the share pulse and the read wordline start from PRE_B_FAR; SIDE_S is the output steering's side |
| input_latch | CLKB, CLKD | one clock pair in the top clocks every input latch |
| slice | VDD_SA, VDD_REF, VDD_SW, VDD_TILE | separate supplies for the drawn blocks, joined at the bench top |

The output steering of every sense amplifier takes its side from SIDE_S,
driven by a latch in the control block that is open only while SAE and
four stages after it are low. A side change therefore settles in the low
clock phase, or just after the edge for a late RA[0], and SIDE_S holds
while a decision is held and until the outputs have reset (note on the
side line settling after SAE in the macro). The bench tops feed each
block group from VDD through a 0.1 ohm meter, from whose drop the read bench
splits its energy and the leakage bench its standby current (note on supply
meters). No block has a feedback amplifier or a self-biased circuit, so no
stability or start-up figure applies.

## 5 Drawn slice

The slice holds one column pair's sense amplifier (StrongARM with a
common-centroid input pair and dummies), its reference with mirrored share
capacitors, both RVSS switches and a 2 by 4 tile of bitcells, at the pitch
of two bitcells (10.41 um). It is drawn by the Tcl scripts in `layout/` with
the kit's device generators, one script a block. Every port and every inner
net that a bench probes or initialises is labelled on metal in the top cell.

| Figure | Value | Run |
|---|---|---|
| Size | 10.41 by 53.6 um, 558 um2 | signoff run of signoff/slice.toml |
| DRC errors, Magic full rules and the kit's KLayout deck | 0 | same |
| LVS against netlist/slice_cells.sp | match | same |
| Offset sigma, 50 samples, tt | 4.76 mV (limit 8) | same, extracted |
| Systematic offset, no mismatch, tt | -0.14 mV (project limit plus and minus 2) | offset bench, extracted, signoff sim at tt |

The figure below shows the slice with metal 3 and above hidden: the tile at
the top, then the RVSS switches, the reference and the sense amplifier.

![Drawn slice](doc/figures/slice_layout.png)

In every bench the slice is simulated from its extracted layout (signoff's
parasitics "c"). The column and wordline loads of the rows and columns
outside the tile take the per-cell capacitances of the extracted tile,
scaled by the parameter wire_scale (1 in the benches). The read and
slice_read benches also read row 9, outside the tile.

## 6 Behavioural model and self-test logic

The behavioural model (`model/sacrbl_model.sv`) is real-number
SystemVerilog with the macro's ports. Each read follows the equations below,
with every level counted down from the precharge level, which is equal on
both lines of a pair.

| Quantity | Equation |
|---|---|
| Read-1 bitline drop at SAE | I_CELL x (min(T_WLOFF, T_SAE) - T_WL) / C_RBL |
| Read-0 bitline drop at SAE | DV_ZERO |
| Reference drop at SAE | DV_REF + K_COUPLE x read bitline drop |
| Decision | the sign of the difference plus the pair's offset, drawn once from N(0, SIGMA_OS) with a fixed seed |
| Access | T_SAE + TAU x ln(VDD / difference) + T_Q_RISE or T_Q_FALL |

The model bench (`benches/model/model_bench.tcl`, bench model) measures
every parameter on transistors at the corner it runs at, with the slice
extracted. A one-pair read of row 9, outside the tile, gives the cell's read
current (charge through its RVSS device over the wordline pulse), the
wordline and SAE times, the read-0 droop of the first read after a write
from 1 to 0, and the reference drop and its coupling to the read bitline.
The bitline capacitance comes from the slope under a 4 uA test current in an
idle cycle. The regeneration time constant and the output delays come from
decisions at 20 mV and 200 mV on the drawn slice, and the offset sigma from
eight mismatch copies of the slice searched in one run with a fixed seed.
The bench then reads the slice_read sequence on transistors and on the
model (offset 0 on both), and prints the access error and the larger of the
two dv errors, and runs the full-array March C- (64 words, both
backgrounds) with the project's controller on the model.

The figures below come from the model bench in the CI run named in
section 2 (extracted slice), model against the transistors.

| Figure | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| access, transistors / model, ns | 1.99 / 1.93 | 3.03 / 2.92 | 1.57 / 1.54 | 2.47 / 2.38 | 2.45 / 2.34 |
| access_error_pct (limit 15) | 3.3 | 3.5 | 2.0 | 3.6 | 4.5 |
| dv_error_pct (project limit 25) | 5.3 | 7.5 | 4.6 | 4.4 | 4.5 |
| march_errors, model, full array | 0 | 0 | 0 | 0 | 0 |
| SAE after the wordline fall, ns | 0.095 | 0.19 | 0.073 | 0.135 | 0.121 |

The logic bench (`tb/logic_bench.sv`, bench logic) runs the March C-
controller around the model in Icarus over 43 cases from
`tests/cases/logic_faults.txt`: fault-free windows, stuck-at, transition,
coupling and address-decoder faults injected by the bench, each with its
expected result and first failing address, and a reset test that counts
every unknown controller output. It prints failures and unknown_outputs.
Four of the cases expect a pass, each with its reason (a read disturb that
March C- cannot see, and three faults outside the window).

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, hand-written SPICE |
| layout/ | Magic Tcl scripts of the drawn slice and its blocks |
| netlist/ | upper levels, typed out by `scripts/gen_netlist.tcl` |
| benches/ | ngspice decks, sequences and the read-bench measurement; `benches/stim/` is typed out by `scripts/gen_stimulus.tcl`; `benches/blocks/` holds the block benches and `benches/crossings/` the crossing corners |
| rtl/, tb/ | March C- controller, its d_cosim wrapper, its Icarus testbench and the logic bench |
| model/ | behavioural model and its Icarus testbench |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review, corner crossings, notes on design failures, figures |
| tests/ | tests of the project's own measurement code, their cases, and the planted faults |

## 8 Tools

ngspice 45 with KLU and XSPICE d_cosim, Icarus Verilog 13, Magic 8.3, Netgen 1.5,
KLayout 0.30 with its Python module ($PYTHON_EXE), Tcl 8.6, GNU make and
`signoff`. The ngspice link to Icarus carries at most 32 bits a port, so
the controller wrapper has one input port and two output ports, which the
deck sees as one list of nodes.
