ifeq ($(origin CLASP_ROOT), undefined)
  CLASP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
export CLASP_ROOT

export DESIGN_NAME = clasp_sar
export DESIGN_NICKNAME = clasp_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CLASP_ROOT)/rtl/clasp_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CLASP_ROOT)/flow/constraint.sdc

# repair and report at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CLASP_ROOT)/flow/make_tracks.tcl

# the Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(CLASP_ROOT)/flow/fastroute.tcl

# no decap cells, because the flow places fill after detailed routing and nothing checks it there
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
