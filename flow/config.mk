# Stock OpenROAD flow of the sequencer, read by the flow's own Makefile with FLARIX_ROOT set
export DESIGN_NAME = flarix_seq
export PLATFORM = sky130hd

# The gate netlist that make writes and every whole-circuit run simulates, in place of the flow's own synthesis
export SYNTH_NETLIST_FILES = $(FLARIX_ROOT)/build/seq/flarix_seq.v
export SDC_FILE = $(FLARIX_ROOT)/flow/constraint.sdc

# Repair at both ends of the supply and temperature range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.0

# A block inside the macro: its outputs drive the generator's slices beside it and are no chip pins.
export DONT_BUFFER_PORTS = 1

# Six flops take one clock buffer: the tree that TritonCTS builds is cut back to its root, and hold is
# repaired after that.
export CTS_ARGS = -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLARIX_ROOT)/flow/post_cts.tcl

# Twenty cells in a small die
export DIE_AREA = 0 0 60 60
export CORE_AREA = 8.28 8.16 51.52 51.68
export PLACE_DENSITY = 0.4

export NUM_CORES = 2
export OR_SEED = 1
