# Argel trim search (rtl/trim_search.sv) through the kit's stock OpenROAD-flow-scripts flow,
# platform ihp-sg13g2. Read by $FLOW_HOME/Makefile as DESIGN_CONFIG; flow/run.py sets
# ARGEL_RTL (the RTL file) and WORK_HOME (the work folder) and runs it. Reasons: doc/notes/flow.md.
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

ARGEL_RTL ?= $(abspath $(FLOW_DIR)/../rtl/trim_search.sv)
export VERILOG_FILES = $(ARGEL_RTL)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# SystemVerilog (typedef enum, always_ff, automatic functions): Yosys's slang front end
export SYNTH_HDL_FRONTEND = slang

# Two corners, repaired and reported together: the kit's slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) Liberty. The stock flow repairs one corner only without this.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold is repaired to this much above zero (fast corner, 5 % early derate), so the
# extracted (RCX) figures after routing keep a positive margin
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# A small square die; the stock power ring needs a core of about 100 um or more
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
# Four empty sites each side of every cell, in global and detailed placement, in a 30 % core: the
# Metal2 vias onto neighbouring cells' pins then clash less (doc/notes/flow.md, failure 4)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 4
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 4

# Liberty's max fan-out of 8 binds the clock tree too: clusters of 8 sinks at most, and
# buffers along the root every 100 um
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y) and a layer adjustment of
# 0.3 for global routing (the platform's tracks miss the cells' grid)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only: the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed (detailed routing's only seed); route iterations bounded by count
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64

# Per-corner worst slacks from the final report step (reports/.../6_corners.rpt)
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
