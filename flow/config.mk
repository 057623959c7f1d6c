FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = jt_trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/jt_trim_reg.sv)
export SDC_FILE = $(FLOW_DIR)/jt_trim_reg.sdc

# LIBERTY
# The kit's views are a newer revision than the platform's copies, and they are
# the ones that OpenSTA times afterwards.
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The stock grid's TopMetal straps stop with PDN-0185 on a core under about
# 54 um each way, so the core is 15 rows high. The ring takes the 20 um margin.
export DIE_AREA = 0 0 96 102.06
export CORE_AREA = 20.16 22.68 75.84 79.38
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
# The platform's tracks miss the cells' grid. With tracks on the grid and a
# layer adjustment of 0.3, global and detailed routing take a third of the time.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Decap cells break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export SKIP_REPORT_METRICS = 1
export NUM_CORES ?= $(shell nproc)
