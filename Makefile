# ---------------------------------------------------------------------------
# Makefile    build, bench and test targets of sacrbl
# ---------------------------------------------------------------------------

TCLSH    ?= tclsh
IVERILOG ?= iverilog
CONFIG   := signoff/sacrbl.toml

# Parallel runs follow the machine: one a core, and no more than the free
# memory holds at 3.1 GB a run. A read of the 16x16 bench holds 3.3 GB, a
# march 2.2 GB and the other benches well under 1 GB. At most five reads run
# at once, and with two marches beside them seven runs hold about 21 GB, so
# 3.1 GB a run gives seven on an idle 24 GB machine, where 3.2 GB gave six
# whenever less than 22.4 GB was free.
JOBS     ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ { jobs = int($$2 / (3.1 * 1024 * 1024)); \
                if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

.PHONY: all netlist stimulus rtl layout layout-plot crossings generated-check unit-tests logic-bench signoff test read blocks macro-read macro-model plots flow energy-table clean

all: netlist stimulus rtl layout

# ------------------------------------------------------------ generated sources
netlist:
	$(TCLSH) scripts/gen_netlist.tcl netlist

stimulus:
	$(TCLSH) scripts/gen_stimulus.tcl benches/read.seq 8 benches/stim/read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/slice_read.seq 1 benches/stim/slice_read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/leakage.seq 8 benches/stim/leakage_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/model/characterise.seq 1 benches/stim/characterise_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/macro/macro_read.seq 16 benches/stim/macro_read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/window.seq 16 benches/stim/window_stim.sp

# Committed generated files must equal what their generators make now.
generated-check:
	rm -rf build/generated && mkdir -p build/generated/netlist build/generated/stim
	$(TCLSH) scripts/gen_netlist.tcl build/generated/netlist
	$(TCLSH) scripts/gen_stimulus.tcl benches/read.seq 8 build/generated/stim/read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/slice_read.seq 1 build/generated/stim/slice_read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/leakage.seq 8 build/generated/stim/leakage_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/model/characterise.seq 1 build/generated/stim/characterise_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/macro/macro_read.seq 16 build/generated/stim/macro_read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/window.seq 16 build/generated/stim/window_stim.sp
	diff -r build/generated/netlist netlist
	diff -r build/generated/stim benches/stim

# ------------------------------------------------------------ layout
# Each script draws one cell from the kit's device generators and writes
# build/layout/CELL.mag and CELL.gds; later cells place the earlier ones.
MAGIC        ?= magic
PDK_ROOT     ?= /opt/pdk
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := bitcell tile sense_amp reference rvss_switch slice

layout:
	mkdir -p build/layout
	for cell in $(LAYOUT_CELLS); do \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null \
	        > build/layout/$$cell.log 2>&1 || { tail -20 build/layout/$$cell.log; exit 1; }; \
	    test -f build/layout/$$cell.gds || { echo "layout: $$cell.gds not written"; exit 1; }; \
	done

# Picture of the drawn slice for the documents, metal 3 and above hidden
PYTHON_EXE ?= /opt/eda/bin/python3
LAYERS     := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/slice.gds $(LAYERS) doc/figures/slice_layout.png 240

# ------------------------------------------------------------ logic
rtl: build/march.vvp

build/march.vvp: rtl/march_ctrl.sv rtl/march_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/march_cosim.sv rtl/march_ctrl.sv

# ------------------------------------------------------------ logic bench
# The controller around the behavioural model, with memory faults from
# tests/cases/logic_faults.txt. Compiled on every call, so that a patched
# controller in a copy is built.
logic-bench:
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o build/logic_bench.vvp tb/logic_bench.sv rtl/march_ctrl.sv model/sacrbl_model.sv
	vvp -n build/logic_bench.vvp +cases=tests/cases/logic_faults.txt

# ------------------------------------------------------------ flow
# The controller through the kit's stock OpenROAD flow, into build/flow/
flow:
	$(TCLSH) flow/flow.tcl

# ------------------------------------------------------------ benches and tests
unit-tests: build/march_ctrl_tb.vvp
	$(TCLSH) tests/test_read_check.tcl
	$(TCLSH) tests/test_energy_table.tcl
	$(TCLSH) tests/test_macro_model.tcl
	vvp -n build/march_ctrl_tb.vvp | tee build/march_ctrl_tb.log
	grep -q '^failures = 0$$' build/march_ctrl_tb.log
	grep -q '^unknown_outputs = 0$$' build/march_ctrl_tb.log

build/march_ctrl_tb.vvp: tb/march_ctrl_tb.sv rtl/march_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ tb/march_ctrl_tb.sv rtl/march_ctrl.sv

# The main job: one read of the whole circuit at typical. signoff sim exits
# non-zero when a row misses, so the target judges the run by its figures
# line and lists the missed rows itself; make test stays the gate.
read: all
	@mkdir -p build
	@echo "read: the 16 by 16 bench (8 column pairs, extracted slice in each) through benches/read.seq at tt,"
	@echo "read: one ngspice run of about 10 to 15 minutes and 3.5 GB, which prints nothing until it ends"
	@signoff sim $(CONFIG) read --corner tt --out build/read 2>&1 | tee build/read.log; \
	    grep -q '^read tt: errors=[0-9]' build/read.log || { echo "read: the read bench did not run to its figures"; exit 1; }; \
	    if grep -q ', missed ' build/read.log; then \
	        echo; echo "Rows missed at tt (listed in signoff/pending):"; grep ', missed ' build/read.log; \
	    else \
	        echo; echo "Every row of the read bench is met at tt."; \
	    fi

# The slice's configuration runs beside the macro's on one more core, since
# its jobs are small and the macro's seven fill the other cores; the macro's
# log is printed last, so its verdict is the last line.
signoff: all
	@echo "Open items (signoff/pending):"; cat signoff/pending; echo; \
	mkdir -p build; \
	signoff run -j 1 signoff/slice.toml > build/signoff_slice.log 2>&1 & slice=$$!; \
	signoff run -j $(JOBS) signoff/sacrbl.toml > build/signoff_sacrbl.log 2>&1; macro_status=$$?; \
	wait $$slice; slice_status=$$?; \
	cat build/signoff_slice.log; echo; cat build/signoff_sacrbl.log; \
	test $$slice_status -eq 0 && test $$macro_status -eq 0

test: generated-check unit-tests signoff

# Corner crossings outside CI: the read bench and the offset bench at the
# supply and temperature crossings and with the wire scaled against the
# transistors. The record in doc/crossings.md is written from the run.
CROSSINGS := ff_1v62_hot,ff_1v62_cold,ss_1v98_cold,fs_1v62_hot,sf_1v62_cold,tt_1v62,tt_1v98,ff_hot_heavy_wire,ss_cold_light_wire

crossings: all
	@signoff sim benches/crossings/crossings.toml read offset --corner $(CROSSINGS) --samples 0 \
	    -j $(JOBS) --out build/crossings 2>&1 | tee build/crossings.log
	$(TCLSH) scripts/record_crossings.tcl build/crossings.log build/crossings/spec/values.csv doc/crossings.md

# The whole macro outside CI, one run a corner of 30 to 100 minutes and 8 to
# 11 GB, so no more than two at once (make -j2 macro-read). Each run is added
# to doc/macro_read_runs.tsv, failures too. The commit is taken first,
# because a run can outlast it.
MACRO_CORNERS ?= ss_cold tt ff_hot fs_cold sf_hot sf_1v62_cold
# Documents do not change a run, so a run's commit is marked as changed only
# by edits outside doc/ and README.md.
MACRO_RECORDS := ':!doc' ':!README.md'

macro-read: $(addprefix macro-read-,$(MACRO_CORNERS))

macro-read-%: all
	@mkdir -p build/macro_read && rm -rf build/macro_read/$*
	@{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- . $(MACRO_RECORDS); } > build/macro_read/$*.commit
	/usr/bin/time -v -o build/macro_read/$*.time signoff sim benches/macro/macro.toml macro_read \
	    --corner $* --out build/macro_read/$* > build/macro_read/$*.log 2>&1; cat build/macro_read/$*.log
	flock doc/macro_read_runs.tsv $(TCLSH) scripts/record_macro_read.tcl build/macro_read/$*.log \
	    build/macro_read/$*.time build/macro_read/$*.commit build/macro_read/$* $* \
	    doc/macro_read_runs.tsv doc/macro_read.md

# The model's parameter set measured on the one-pair top with the macro's
# control-line loads, and the model's read of the macro sequence, 6 to 10
# minutes and 2.7 GB a corner. Each run is added to doc/macro_model_runs.tsv
# and placed beside the whole macro's reads in doc/macro_read.md. Both
# targets write that document, so both hold the lock on
# doc/macro_read_runs.tsv.
macro-model: $(addprefix macro-model-,$(MACRO_CORNERS))

macro-model-%: all
	@mkdir -p build/macro_model && rm -rf build/macro_model/$*
	@{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- . $(MACRO_RECORDS); } > build/macro_model/$*.commit
	/usr/bin/time -v -o build/macro_model/$*.time signoff sim benches/macro/macro.toml macro_model \
	    --corner $* --out build/macro_model/$* > build/macro_model/$*.log 2>&1; cat build/macro_model/$*.log
	flock doc/macro_read_runs.tsv $(TCLSH) scripts/record_macro_read.tcl model build/macro_model/$*.log \
	    build/macro_model/$*.time build/macro_model/$*.commit build/macro_model/$* $* \
	    doc/macro_read_runs.tsv doc/macro_read.md

# Energy of every switched node of the read bench's worst cycle at tt,
# outside CI: the table's tests, one run of the energy bench (about 21
# minutes and 3.3 GB on one core) and the table in doc/read_energy_table.md.
# The bench takes its capacitance snapshots in cycle ENERGY_CYCLE, and the
# table refuses a run whose worst read cycle is another. signoff sim exits
# non-zero while read energy misses its row, so the run is judged by its
# figures line.
ENERGY_DIR   ?= build/energy
ENERGY_CYCLE ?= 26

energy-table: all
	$(TCLSH) tests/test_energy_table.tcl
	$(TCLSH) tests/test_macro_model.tcl
	@mkdir -p $(ENERGY_DIR)
	signoff extract signoff/slice.toml slice
	$(TCLSH) scripts/energy_table.tcl probes benches/energy/energy_nodes.sp build/extracted/slice.spice \
	    $(ENERGY_CYCLE) $(ENERGY_DIR)/energy_probes.sp
	@{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- . $(MACRO_RECORDS); } > $(ENERGY_DIR)/energy.commit
	@signoff sim benches/energy/energy.toml energy_nodes --corner tt -D energy_dir=$(ENERGY_DIR) \
	    --out $(ENERGY_DIR)/sim > $(ENERGY_DIR)/sim.log 2>&1; cat $(ENERGY_DIR)/sim.log; \
	    grep -q '^energy_nodes tt: errors=[0-9]' $(ENERGY_DIR)/sim.log || \
	    { echo "energy-table: the energy bench did not run to its figures"; exit 1; }
	$(TCLSH) scripts/energy_table.tcl table $(ENERGY_DIR)/sim/spec/energy_nodes/tt benches/read.seq \
	    $(ENERGY_DIR)/energy.commit doc/read_energy_table.md

# Datasheet figures from a sign-off run's folder, matplotlib in a venv
SIGNOFF_OUT ?= build/signoff/sacrbl
PLOT_VENV   := build/venv

# The steering side line around one read of the macro read runs of two
# corners, read 16 of benches/macro/macro_read.seq (30R after 0L) unless SIDE_CYCLE
# says otherwise
SIDE_CYCLE   ?= 16
SIDE_CORNERS ?= ss_cold sf_1v62_cold

side-plot:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib numpy
	$(PLOT_VENV)/bin/python scripts/plot_side_line.py $(SIDE_CYCLE) doc/figures/macro_side_line.png \
	    $(foreach corner,$(SIDE_CORNERS),"$(corner)=build/macro_read/$(corner)/spec/macro_read/$(corner)/macro_read.dat")

plots:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib numpy
	$(PLOT_VENV)/bin/python scripts/plot_datasheet.py $(SIGNOFF_OUT) doc/figures

# block benches outside CI, one corner at a time: make blocks CORNER=ss_cold
CORNER ?= tt
BLOCKS := latch decoder sae sense reference cosim

blocks: rtl
	for bench in $(BLOCKS); do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner $(CORNER) --out build/signoff/blocks_$$bench || exit 1; \
	done

clean:
	rm -rf build
