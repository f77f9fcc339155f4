# ---------------------------------------------------------------------------
# Makefile    build, bench and test targets of sacrbl
# ---------------------------------------------------------------------------

TCLSH    ?= tclsh
IVERILOG ?= iverilog
CONFIG   := signoff/sacrbl.toml

# A run of the 16x16 bench slice holds about 3.3 GB, so six at a time fit
# in the machine's memory.
JOBS     ?= 6

STIMULI  := benches/stim/read_stim.sp benches/stim/slice_read_stim.sp benches/stim/leakage_stim.sp
NETLISTS := netlist/slice.sp netlist/pair16.sp netlist/pair32.sp netlist/bench16.sp \
            netlist/onepair.sp netlist/sacrbl.sp

.PHONY: all netlist stimulus rtl layout generated-check unit-tests signoff test read blocks clean

all: netlist stimulus rtl

# ------------------------------------------------------------ generated sources
netlist:
	$(TCLSH) scripts/gen_netlist.tcl netlist

stimulus:
	$(TCLSH) scripts/gen_stimulus.tcl benches/read.seq 8 benches/stim/read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/slice_read.seq 1 benches/stim/slice_read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/leakage.seq 8 benches/stim/leakage_stim.sp

# Committed generated files must equal what their generators make now.
generated-check:
	rm -rf build/generated && mkdir -p build/generated/netlist build/generated/stim
	$(TCLSH) scripts/gen_netlist.tcl build/generated/netlist
	$(TCLSH) scripts/gen_stimulus.tcl benches/read.seq 8 build/generated/stim/read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/slice_read.seq 1 build/generated/stim/slice_read_stim.sp
	$(TCLSH) scripts/gen_stimulus.tcl benches/leakage.seq 8 build/generated/stim/leakage_stim.sp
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

# ------------------------------------------------------------ logic
rtl: build/march.vvp

build/march.vvp: rtl/march_ctrl.sv rtl/march_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/march_cosim.sv rtl/march_ctrl.sv

# ------------------------------------------------------------ benches and tests
unit-tests: build/march_ctrl_tb.vvp
	$(TCLSH) tests/test_read_check.tcl
	vvp -n build/march_ctrl_tb.vvp | tee build/march_ctrl_tb.log
	grep -q '^failures = 0$$' build/march_ctrl_tb.log
	grep -q '^unknown_outputs = 0$$' build/march_ctrl_tb.log

build/march_ctrl_tb.vvp: tb/march_ctrl_tb.sv rtl/march_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ tb/march_ctrl_tb.sv rtl/march_ctrl.sv

# the main job: one read of the whole circuit at typical
read: all
	signoff sim $(CONFIG) read --corner tt

signoff: all
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: generated-check unit-tests signoff

# block benches outside CI, one corner at a time: make blocks CORNER=ss_cold
CORNER ?= tt
BLOCKS := latch decoder sae sense reference cosim

blocks: rtl
	for bench in $(BLOCKS); do \
	    signoff sim benches/blocks/blocks.toml $$bench --corner $(CORNER) --out build/signoff/blocks_$$bench || exit 1; \
	done

clean:
	rm -rf build
