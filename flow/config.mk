# ---------------------------------------------------------------------------
# config.mk    stock OpenROAD flow settings for march_ctrl
# ---------------------------------------------------------------------------

# Project root, from this file's absolute path
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

# ------------------------------------------------------------ design
export DESIGN_NAME        = march_ctrl
export DESIGN_NICKNAME    = march_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/march_ctrl.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/march_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WIDTH 16 ROW_BITS 5

# The kit's full adder takes about 1 ns a bit at the slow corner, so the
# row and index adders are left to ABC.
export ADDER_MAP_FILE    :=

# ------------------------------------------------------------ corners
# The platform defines only the typical library, which synthesis keeps. The
# slow corner is taken cold because these cells are slower at -40 C than at
# 100 C at 1.60 V.
SKY130HD_LIB              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------ floorplan and repair
# Left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1, which
# no later sizing can swap out because its footprint differs from a buffer.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_2

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.10
