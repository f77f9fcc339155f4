..
   -------------------------------------------------------------------------
   design_review.rst    review findings of the sacrbl plan
   -------------------------------------------------------------------------

=====================
sacrbl design review
=====================

1 Findings
==========

The plan was reviewed before circuit design by reviewers who worked concrete
cases through it. The table below keeps each finding with its failing case,
its severity, the fix now in the design and the bench or run that covers it.
A run named as covering a finding exists now unless it is marked pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Q formed as the latched decision XOR SIDE moves in precharge when SIDE
       changes at the falling edge, so a read followed by a read of the other
       side is sampled inverted.
     - serious
     - SIDE steers the two StrongARM outputs into the SR latch while both are
       in reset. Both steered outputs are low in reset, so neither a SIDE
       change nor SAE falling can move Q.
     - read bench (reads that flip and reads that keep their data, on both
       sides; every Q edge outside SAE to SAE end counts as an error), march
       bench.
   * - 2
     - A write in the read cycle pulls a write bitline low before SAE and
       couples 90 to 225 mV into the read bitlines.
     - serious
     - The write is a self-timed pulse started four stages after DONE, which
       fires SAE. The bitcell puts RVSS or VSS between RBL and the write
       bitlines, and the column loads carry an RBL to WBL coupling capacitance.
     - read bench cycles that read and write in the same cycle on both sides;
       march bench.
   * - 3
     - A read-1 bitline reaches 0 V before CLK falls, and the control lines
       cost more than budgeted, so a read takes 4.1 to 5.6 pJ.
     - serious
     - SAE ends RWL through DONE, and the share switch opens before SAE.
       PREDIS and the share gating are local to each pair.
     - read bench, energy_pj at tt. Still open at 6.93 pJ, with its attempts
       in the design note on read energy.
   * - 4
     - The whole-circuit benches take five to eight times their budgets.
     - serious
     - Lumped loads are one wide held-off device and a capacitance per column
       line. The measured times and the re-derived budgets are in section 2.
     - CPU times in section 2, CI run time.
   * - 5
     - Precharge, equaliser, PREDIS and the share switch overlap at the rising
       edge and halve the reference drop.
     - moderate
     - C_SHARE and the read wordline enable are derived from PRE_B taken at
       the far end of its line. The share switch gate also needs PRE_B high
       locally, and PREDIS is made locally from PRE_B.
     - dv_read0 and dv_read1 rows at every corner (sf_hot in particular).
   * - 6
     - The write ends on the edge that opens the input latches, so new data can
       reach a cell whose wordline is still high.
     - moderate
     - The write pulse ends seven long-channel stages after it starts, well
       inside the shortest CLK high time.
     - march bench with both backgrounds; read bench writes at fs_cold.
   * - 7
     - The read cell's own stack node, charged from RBL when read right after
       a write of 0, was missing from the read-0 droop.
     - moderate
     - The reference drop is sized to 105 to 138 mV, and every bench reads a
       cell right after writing the opposite value into it.
     - read bench (dv_read0), slice_read (mismatch_errors).
   * - 8
     - The share capacitor still on the reference input at SAE makes the input
       capacitances unequal, about 18 mV against the read side.
     - moderate
     - The share pulse ends about 0.3 ns after it starts, before SAE.
     - read bench dv rows, offset bench.
   * - 9
     - The kit's sf section is fast NMOS with slow PMOS, so the plan's skewed
       corners tested the wrong cases.
     - moderate
     - The corners are fs_cold and sf_hot. The crossings outside CI add fs at
       85 C and sf at -40 C.
     - The corner list, and the crossings recorded in doc/crossings.md.
   * - 10
     - Standby leakage of the 16 by 16 bench is about twice the stretch row.
     - moderate
     - Both RVSS lines are lifted while RE is low, every cell pull-up and every
       PMOS of the latches, decoders and SAE delay is pfet_01v8_hvt.
     - leakage bench (stretch row standby_leakage).

2 Simulation time
=================

Times were measured on one thread at one corner with num_threads=1, KLU as
the linear solver, a 200 ps step cap and only the figures' nodes saved. The
table gives the wall time of single runs on an otherwise lightly loaded
machine, which equals their CPU time within a few percent.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Run
     - Time
     - Notes
   * - read, 21 cycles, 16 by 16 slice
     - 7.1 min at tt, 5.3 min at fs_cold
     - the load time was not measured on its own
   * - march, window top, 10 cycles
     - 4.6 min at tt
     - 2.7 min load, 11 s per cycle, so about 34 min for 172 cycles
   * - march, window top, whole run
     - 38.4 min at tt (errors 0)
     -
   * - slice_read, one sample
     - 1.0 min at tt
     - 50 samples at ss_cold take about 50 CPU minutes
   * - offset, one sample
     - about 7 s at tt
     -
   * - leakage, 16 by 16 slice
     - 5.1 min at ff_hot
     - 1 ns step cap in the idle microsecond

The plan's march of about 104 merged cycles does not apply, because the
controller issues one operation a cycle (172 cycles with start and done).
The whole-slice march at tt did not finish in 40 minutes, so the march uses
the plan's fall-back: only the four window rows are cells, and the other
twelve rows are lumped on every column line and wordline. Even so a march
takes over the plan's 25 minutes, and its bench allows 60 minutes. Every
16 by 16 run holds about 3.3 GB, so CI runs six simulations at a time. The
budgets now in the configuration are read 12 minutes, march 60, slice_read 4
and offset 2 a sample, and leakage 12. The first full CI run took 48
minutes on eight cores, in which each march ran for about 38 minutes at
every corner.

With the extracted slice the runs were timed again as wall time of single
signoff sim runs, one bench at one corner, with five to seven other
simulations on the eight cores (24 December 2026):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Run
     - Time
     - Notes
   * - read, 28 cycles, 16 by 16 top, extracted slice
     - 6.5 to 7.5 min at tt, ss_cold, ff_hot and sf_hot; 9.7 min at fs_cold
     - fs_cold passed 12 minutes with seven runs on the machine, so the
       bench now allows 18 minutes
   * - march, window top, extracted slice
     - 46 min at tt (errors 0)
     - 51 min with the earlier 200 ps step cap; the bench now caps the
       step at 1 ns and allows 80 minutes
   * - leakage, 16 by 16 top, extracted slice
     - 3.6 min at ff_hot
     -

From these times a whole CI run was estimated at about 460 CPU minutes,
about 75 minutes on eight cores with six runs at a time. The CI run of
.ci/run on a clean clone of commit 9ea9dd7 with an empty HOME took 64.5
minutes on eight cores (exit 0, SIGNOFF OPEN for the macro with every
failure on the pending list, SIGNOFF PASS for the slice, both faults
caught). The five marches took 41 to 47 minutes each and set its length.

The model, logic and flow benches, two more faults and eight late-input
read cycles were then added. A first CI run of those, with six runs at a
time, was stopped after 20 minutes: only one slot was left beside the five
marches, and the small benches queued behind it pointed to about 80
minutes. A march holds 2.2 GB and a read 3.3 GB, so make now counts 3.2 GB
a run and runs seven at a time on 24 GB, the slice's configuration runs
beside the macro's on two more cores, the model bench runs its transistor
read beside its characterisation, and the write-driver fault is caught by
the model bench's short transistor read instead of the read bench. The CI
run of .ci/run on a clean clone of commit 0d43274 with an empty HOME then
took 72 minutes on eight cores (exit 0, 475 CPU minutes). Single bench
times in that run:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Run
     - Time
     - Notes
   * - read, 35 cycles
     - 11 to 17 min
     - fs_cold slowest; the bench allows 24 minutes
   * - march, window top
     - 49 to 57 min
     - sets the run's length with the reads before it
   * - model bench, one corner
     - about 4 min
     - characterisation, regeneration, eight offset copies, and the
       transistor read beside them
   * - flow
     - about 2.5 min
     - two cores
   * - faults, all four
     - 4.7 min
     - after the spec check

The window top and the side latch were then added, and the CI run on a
clean clone after the last stop did not end within its 120 minutes. The
benches had not grown: a 150 ns part of the march at tt took the same time
on commits 0d43274 and 9cfd49c (450 and 447 s, run side by side in ngspice
directly), yet the whole march at tt took 79 minutes on eight busy cores
(signoff sim on 25 December 2026) against 46 to 57 minutes on 24 December,
and a first CI run of 25 December, with six runs at a time and two small
simulations beside it, stopped three of its five reads at their 24-minute
limit and was then ended. Every bench timed that day took about 1.6 times
as long as on 24 December. Three changes followed. The offset search caps
its step at 20 ps in place of ngspice's default 5 ps (same offsets in the
samples compared, 4.61 mV sigma over 50 samples at tt against 4.60 mV),
which about halves each search. The read and march benches allow 36 and 110
minutes. make counts 3.1 GB a run, so an idle 24 GB machine runs seven
simulations, where 3.2 GB gave six whenever less than 22.4 GB was free. The
reads come first in signoff's order, so five reads and two marches start
together and the other three marches follow the reads. The CI run of
.ci/run on a clean clone of commit 4586f5e with an empty HOME was then stopped
after 108 minutes on eight cores, before its last benches and its
faults, when the working time ran out. Its reads took 20 to 21 minutes and
its marches 82 to 96 minutes, so that run would have ended after about
125 minutes. After it, the offset search
repeats itself on the same sample only at 1.8 V, where offset_repeat is
judged, the march runs with device bypass, which took 12% off a 150 ns part
of it at tt, and the slice's configuration runs beside the macro's on one
core rather than two, so that the eight cores carry eight simulations. The
CI run of .ci/run on a clean clone of commit bb063f5 with an empty HOME,
with these three changes, ended after 75 minutes on eight cores on 26
December 2026. Single
bench times in the stopped run, from the first to the last file of each run
folder:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Run
     - Time
     - Notes
   * - read, 35 cycles
     - 20 to 21 min
     - 3.3 GB each, all five at once from the start
   * - march, window top
     - 87 and 96 min (tt, ss_cold), about 82 min (ff_hot, sf_hot)
     - 2.2 GB; tt and ss_cold ran beside the reads, the others after them; fs_cold had run 86 min when the run was stopped
   * - offset, one sample
     - 0.3 to 0.7 min
     - 0.15 GB, 50 samples at tt
   * - slice_read, one sample
     - 1.7 to 2.8 min
     - 50 samples at ss_cold, two at a time beside the marches
   * - model bench, one corner
     - 8.5 to 9.7 min
     - characterisation, transistor read and eight offset copies
   * - flow
     - 4.5 min
     -
   * - slice configuration, all checks
     - about 22 min
     - two cores, SIGNOFF PASS
   * - window, 1.4 V read, leakage
     - not ended
     - started 95 to 105 min into the run

3 Cases from the second review
==============================

A second reading of the plan found five more cases. Each is kept here with
what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Result
   * - 1
     - RA[0] changed during CLK high reaches SIDE when CLK falls, while the
       StrongARM still holds its decision, and Q inverts.
     - Fixed. The steering takes SIDE from its own latch, transparent only
       while CLK is high and fed from the side enable that the input latch
       drives, so SIDE holds from the falling edge until the next rising
       edge. The read bench changes every input 1.5 ns after the rising edge,
       during CLK high, for most cycles.
   * - 2
     - Merging each write with the next read hides a disturb of the
       neighbouring word.
     - Fixed. The controller issues March C- in its standard order, one
       operation a cycle (160 operations for four rows, both sides, both
       backgrounds). Its Icarus testbench plants a neighbour disturb and
       catches it.
   * - 3
     - An offset search that reloads the circuit draws a new mismatch sample
       at every step and understates sigma.
     - Fixed. The search alters the source values inside one loaded circuit
       and never resets. It then runs a second time on the same sample, and
       the project's row offset_repeat bounds the difference.
   * - 4
     - A cell written from 1 to 0 during a read of another row on the same
       side has its stack node trapped at 0 V, so the next read of it droops.
     - Fixed in the benches. read and slice_read both write such a cell
       during a same-side read, with the neighbour storing 1, and read it in
       the next cycle.
   * - 5
     - Reads need RVSS settled before the clock, but no setup time was
       defined or tested.
     - Partly handled. The read bench has cycles whose inputs change 1.0 ns
       before the rising edge (at the source, before the bench buffer), with
       a side change and neighbours storing 1. The datasheet figures for
       setup and minimum CLK low time are pending with the datasheet.

4 Findings on the first cut and the slice plan
==============================================

The first whole circuit and the plan for the drawn slice were reviewed
against its waveforms, the specification and signoff's help pages. The table
keeps each finding with its fix and the run that covers it. Figures named
"extracted" come from signoff sim of one bench at one corner with the drawn
slice extracted (parasitics "c"), run on 24 December 2026.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The read wordline stayed on about 0.6 ns after SAE, so a read-1
       bitline ran to about 0 V and was restored over the whole supply.
     - serious
     - A read-stack replica started by PRE_B_FAR ends the wordline enable
       (WLOFF), no earlier than a copy of the decoder's path to a wordline
       has risen half way (finding 33), and SAE follows a chain that stands
       for the decoder's stages, so the wordline is low at the array when
       SAE rises.
     - read bench at every corner (dv_read1, energy split), note on the read
       wordline pulse. Extracted: dv_read1 442 mV at tt, 236 mV at ff_hot, 342 mV at
       fs_cold (CI run of commit 9ea9dd7).
   * - 12
     - The input pair's channel charge, drawn from the floating bitlines at
       SAE, returned after the precharge had started and lifted the bitlines
       above VDD.
     - serious
     - PRE_B = CLK or SAE, so SAE falls and the sense amplifiers reset before
       the precharge starts. The input pair was kept (finding 21).
     - read bench energy split (precharge group 0.24 pJ at tt, extracted,
       against 0.97 pJ before the fix on the schematic).
   * - 13
     - The offset bench drove each input from an ideal source, not from a
       floating bitline.
     - serious
     - The offset bench charges two floating bitlines of their real
       capacitance to the search levels and releases them 0.6 ns before SAE.
     - offset bench (offset_sigma, offset_repeat) and slice_offset_sigma in
       the slice configuration (4.76 mV, extracted, tt, 50 samples).
   * - 14
     - SAE was timed for the slowest corner, so dv_read1 was 1019 mV at tt
       and 1288 mV at ff_hot.
     - serious
     - The replica of finding 11 times the wordline, and SAE follows the
       wordline's end.
     - dv_read1 at every corner. Extracted: 345 (fs_cold) to 570 mV
       (ff_hot), CI run of commit bb063f5, and 298.7 to 649.7 mV over the
       nine crossings (make crossings of commit af77b6d).
   * - 15
     - Each input latch had its own clock pair, about 0.9 pJ a read.
     - serious
     - One clock pair in the top (LCLKB, LCLKD) clocks every input latch.
     - read bench energy split, latch group (1.02 pJ at tt, extracted, which
       also holds the next cycle's data and address through the open latches).
   * - 16
     - The standby leakage was not split by block.
     - serious
     - Each block group has its own supply meter, and the leakage bench
       prints each group's standby current.
     - leakage bench at ff_hot (6167 nA, extracted: write drivers 2549,
       control 1318, sense amplifiers 1161, RVSS switches 1053).
   * - 17
     - CI took 54 minutes and six runs held 20 GB, and a 2-core machine would
       pass the 120-minute limit.
     - serious
     - Parallel runs follow the machine's cores and free memory (make's JOBS,
       3.2 GB a run since reads hold 3.3 GB and marches 2.2 GB). The README names the machine that CI needs.
     - bench minutes in section 2 and the CI run time.
   * - 18
     - Once the slice is extracted, a fault in a cell inside it reaches no
       transistor row, and every read was of a row inside the tile.
     - serious
     - read and slice_read also read row 9, outside the tile. The layout
       fault patches the layout script and redraws in the copy. signoff's
       notes list the slice as extracted, not as a schematic.
     - faults check of every CI run (two faults).
   * - 19
     - Extra wire on one RBL moves the offset but no row, and a probe of an
       unlabelled net voids the run.
     - serious
     - Every probed or initialised inner net is labelled in the top cell, and
       the project row offset_systematic holds the extracted slice's offset
       within plus and minus 2 mV at tt.
     - offset_systematic (-0.14 mV, extracted, tt) and the fault
       rbl_left_strap_wide (-6.21 mV with the patch, faults check, 24 December 2026).
   * - 20
     - Model parameters not taken at the model's corner, and a comparison
       that a wrong bitline model would still pass.
     - serious
     - The model's parameters come from transistor runs at each corner, and
       a project row compares the model's dv at SAE with the transistors'.
     - model bench at every corner: model_access and the project row
       model_dv_agreement (CI run of commit 0d43274: access within 2.0 to
       4.5%, dv within 4.4 to 7.5%, extracted slice).
   * - 21
     - A smaller input pair against kick-back would break the offset limit.
     - serious
     - The input pair is kept, and SAE falls before PRE_B so that the channel
       charge returns to the bitlines it came from.
     - offset rows and the read bench energy split.
   * - 22
     - The next stages add 100 to 150 CPU minutes to CI, and a fixed job
       count would starve a small machine.
     - serious
     - JOBS follows cores and memory, every fault aims at a row held at one
       corner, and CI is budgeted at 75 minutes on eight cores.
     - CI run time in section 2.

The three moderate findings of the same review were also taken up. The slice
has separate supply ports for the sense amplifier, the reference, the
switches and the tile, so the energy split reads inside it. The column loads
count only the rows outside the extracted tile, take the tile's per-cell
capacitances, and scale by the parameter wire_scale for the crossings. The
flow script's slow and fast libraries are pending with the flow.

The plan's example of a fault that moves a model figure, one SAE delay stage
typed with half its channel length, would move SAE by a few tens of
picoseconds. SAE now trails the read wordline's fall at the array by 0.07 ns
(ff_hot) to 0.19 ns (ss_cold) in the model bench, and the read-1 bitline
stops with the wordline, so no row would see it. The fault chosen instead
takes the SAE gate from WLOFF in place of DONE, a slip between two taps of
the same chain. It moves the model's T_SAE ahead of the wordline's fall
(-0.21 ns at ff_hot), where the project row model_wordline_before_sae holds
it to zero or more, and it also makes model_march fail (model bench on a
patched copy, ff_hot, 24 December 2026).


5 Findings on the drawn slice, the model and the whole macro
=============================================================

The landed design of commit c40c21a and the plan for the macro's margin and
energy were reviewed against the full macro's reads, the energy split and
the model's timing. The table keeps each finding with its fix and the run
that covers it. Figures come from the CI run of commit 4586f5e recorded in
section 2, which was stopped before its end, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - SIDE_S came from a 31st input latch sized for about 30 fF and drove
       192 fF in the macro. A right read after a left read was steered as a
       left read until SIDE_S rose, so Q of the bits reading 1 fell and
       rose again inside the sense window, uncounted, and set the 4.997 ns
       access at ss_cold.
     - serious
     - The read check counts a Q that moves away from its value or twice in
       a read. The side latch moved into the control block, open only while
       SAE and four stages after it are low, with a 4.0 / 2.0 um output
       stage, so a side change settles in the low clock phase and holds
       through the decision (notes on the macro's read access and on the
       side line settling).
     - window_errors, window_access and window_side_margin at ss_cold
       (errors 0, access 3.991 ns, side margin 1.48 ns, signoff sim of the window on commit 1f53a7f, whose circuit is the present one); the read check's tests of a wrong-then-right Q and a
       late side line; the whole macro at ss_cold (errors 0, access 3.96 ns,
       side margin 1.49 ns, make macro-read of commit 91c400a), its other
       corners in signoff/pending.
   * - 24
     - The StrongARM's narrow tail and four-device stack are slow at 1.62 V,
       -40 C, so SAE to Q is about 2 ns at ss_cold in the macro.
     - serious
     - Not fixed. A wide tail enabled by the X nodes gave no speed, and a
       double-tail latch, drawn and extracted, missed both aims (offset
       sigma 6.80 mV against 6.5, SAE to Q 1.19 to 1.36 ns against 1.0) and
       took 1.05 pJ more a read (note on the sense amplifier decision
       time). The StrongARM was kept and the aim stays in signoff/pending.
     - SAE to Q printed by the window (1.971 ns at ss_cold, same run; 1.96 ns in the whole macro) and the macro record;
       offset_sigma and slice_offset_sigma.
   * - 25
     - The 16 by 16 bench's control lines lack the load of the 8 absent
       pairs, so its SAE fires 0.4 ns before the macro's.
     - serious
     - The bench stays the specification's. The window top places all 16
       pairs on the macro's control lines and is judged in CI at ss_cold,
       and the control drivers were sized to the macro's loads (note on the
       control lines of the macro).
     - the window rows.
   * - 26
     - The three energy attempts left the sense amplifiers, RVSS switches
       and the control lines into them untouched.
     - serious
     - A table of every switched node of the worst cycle at tt
       (doc/read_energy_table.md, generated by `make energy-table`), and
       attempts 4 and 5 in the cells that it shows carry the excess (note
       on read energy, sections 8 to 11).
     - read_energy at tt (8.18 pJ; the best attempt 7.91 pJ, not in the product), the note on read energy.
   * - 27
     - The model's timing is the one-pair top's, about 2 ns optimistic at
       ss_cold for the macro.
     - serious
     - A second parameter set, measured on the one-pair top with its control
       lines loaded as the macro's, is recorded beside the whole macro's
       access (doc/macro_read.md) and in the datasheet.
     - `make macro-model` and the macro record, outside CI.
   * - 28
     - A 200 mV read-1 swing would leave no read-1 margin at ff_hot.
     - serious
     - The read-1 swing was not lowered. The energy table puts the saving
       from swing alone at about 0.015 pJ in the worst cycle.
     - dv_read1 at every corner (269 mV at ff_hot) and the crossings.
   * - 29
     - The plan's energy targets lay under measured floors.
     - serious
     - The floor is taken bottom-up from the node table. It lies above
       4.0 pJ for a circuit that meets every other row (note on read
       energy, section 8.5), so read_energy stays in signoff/pending with
       its best figure.
     - read_energy and the note on read energy.
   * - 30
     - A staged tail loses the offset, and a plain double tail breaks the
       steering.
     - serious
     - The double tail tried had its steering and Q driver redone for
       outputs that reset low, and its offset was measured before any pair
       shrank. It was not taken into the product (finding 24).
     - offset rows and the read bench's Q-edge errors.
   * - 31
     - A model timed to the macro would miss its binding row against the
       one-pair read.
     - serious
     - The binding comparison stays on the one-pair top at every corner,
       and the macro set is only placed beside the macro's reads.
     - model_access and the macro record.
   * - 32
     - The full macro holds 8 to 11 GB and cannot run in CI.
     - serious
     - The window top runs in CI at ss_cold (about 8 minutes and 3.6 GB alone at ss_cold; the stopped CI run had not reached it), and the full macro
       runs by `make macro-read` at five corners and sf, 1.62 V, -40 C,
       every run kept in doc/macro_read_runs.tsv (on the present design only
       ss_cold has run, signoff/pending). Its deck starts from bench
       switches in place of 1,040 .ic nodes (note on the start of the whole
       macro run).
     - CI run time and memory in section 2, the macro record.
   * - 33
     - At ff, 1.62 V, -40 C the wordline end came before the hvt decoder
       had raised the wordline: 15 errors.
     - serious
     - A copy of the decoder's path holds WLOFF (note on the read wordline
       cut short).
     - crossings ff_1v62_cold and ff_1v62_hot.
   * - 34
     - RE and RA[0] at 1.0 ns setup misread 0 after a side change at ss_cold
       with the outside rows' RBL-to-RVSS coupling.
     - serious
     - The datasheet gives them 8.5 ns.
     - Datasheet section 3.

Of the three moderate findings, the RVSS share at a side change was not
built, because the energy table gives it about 0.35 pJ of the worst cycle
against a floor above 4.0 pJ. The side line's worst case was taken at sf,
1.62 V, -40 C as a corner of the macro configuration. The wide tail tried
was gated with SAE itself.
