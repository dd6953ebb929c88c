# Frequency-word modulator on sky130hd

# Paths from this file, so the flow runs from any folder
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fdac
export DESIGN_NICKNAME = fdac
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/fdac.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/fdac_constraint.sdc
# The flow would read a Tcl variable as the period; the DAC clock's at
# the top of CLKR, in ps
export ABC_CLOCK_PERIOD_IN_PS = 220000

# Corners as sign-off judges them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# At 40 % the detailed router stalled on a dozen spacing markers.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Clock trees of small buffers without dummy loads
# The stock tree put clkbuf_16 everywhere, three of them for the prescaler's
# two flops, and dummy loads at the leaves: half of fdac's power at 3 MHz.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
  -root_buf sky130_fd_sc_hd__clkbuf_4

# Timing repair
# Hold is repaired beyond zero: the flow's estimated parasitics are
# lighter than sign-off's extraction at the fast corner.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Machine share
export NUM_CORES = 4
