ALLODET_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ALLODET_ROOT := $(abspath $(ALLODET_FLOW)/..)

export DESIGN_NAME = allodet_control
export DESIGN_NICKNAME = allodet_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ALLODET_ROOT)/rtl/allodet_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALLODET_FLOW)/constraint.sdc

# repair at both liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2

# floorplan
# a denser core routes far slower (at 60% the detailed router took 3.7 minutes against 18 s)
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(ALLODET_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(ALLODET_FLOW)/fastroute.tcl

# liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
