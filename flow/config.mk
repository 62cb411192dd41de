# Kalvault logic on sky130hd, for the stock OpenROAD flow
flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
project_dir := $(patsubst %/,%,$(dir $(flow_dir)))
kit_lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kalvault_logic
export DESIGN_NICKNAME = kalvault_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(project_dir)/rtl/kalvault_logic.sv \
                       $(project_dir)/rtl/kalvault_trim.sv \
                       $(project_dir)/rtl/kalvault_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/kalvault_logic.sdc

# timing at the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port delays follow the clock tree, so the SDC is read again once the tree is built and
# timing is repaired there. The flow unsets SDC_FILE before that step, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export KALVAULT_SDC = $(SDC_FILE)

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL = $(flow_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The port buffers default to a delay cell (clkdlybuf4s15_1), so we name a plain buffer. The
# clock tree is held to clkbuf_4 and clkbuf_8, because clkbuf_16 only costs area and router
# passes on a block this small.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# fixed threads and seed
export NUM_CORES = 1
export OR_SEED = 1
