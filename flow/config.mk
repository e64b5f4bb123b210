PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC takes its target in ps, and the flow would read the SDC's 10.0 ns as 10 ps
export ABC_CLOCK_PERIOD_IN_PS = 10000

# FLOORPLAN
# Die edges stay clear of the grid's met4 straps, whose via stacks crowd met3 pins at the edge
export DIE_AREA = 0 0 56 56
export CORE_AREA = 6 6 50 50
export PLACE_DENSITY = 0.60

# ROUTING
# The router stops after 20 iterations, so a route that does not converge reports its violations within the bench's time
export DETAILED_ROUTE_END_ITERATION = 20

# CORNERS
# The stock flow times and repairs the typical library alone unless both extremes are named.
# The slow view is the cold one, as in the column's slow corner, because at 1.60 V the cells are slower at -40 C than at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
