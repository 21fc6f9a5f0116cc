export DESIGN_NAME = sar
export PLATFORM    = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# The kit's own release of the cell views, for synthesis and both repair corners.
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# SYNTHESIS
# ABC is given the period here because the platform cannot read it from the SDC, which names it
# through a variable.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA               = 1

# FLOORPLAN
# About 60 % of the core is taken by cells. Its lower left corner lies on the rows' grid (3.78 um)
# and on the cell pins' grid of flow/tracks.tcl (0.48 um by 0.42 um). The margins of 16.8 um and
# more hold the platform's supply ring.
export DIE_AREA    = 0 0 105.6 107.52
export CORE_AREA   = 16.8 18.9 88.8 90.72
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Decap cells have Metal1 inside the cell, and the flow places fillers after detailed routing, so
# only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
