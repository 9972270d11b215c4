FLOW_FOLDER := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(realpath $(FLOW_FOLDER)..)
KIT_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = baftune_logic
export DESIGN_NICKNAME = baftune_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# The RTL's clock gates become the kit's integrated gate (sg13g2_lgcp_1) through
# the platform's OPENROAD_CLKGATE, which also needs its own define.
export VERILOG_DEFINES = -D BAFTUNE_KIT_GATE -D OPENROAD_CLKGATE
export SDC_FILE = $(FLOW_FOLDER)constraints.sdc
export BAFTUNE_SDC = $(SDC_FILE)

# CORNERS
# Synthesis maps on the slow Liberty, where setup binds.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
# ABC maps for area: on the same RTL the speed script gave 72,867 cells and
# 681,000 um2, area mapping 39,726 cells and 432,000 um2, a smaller die and a
# shorter run. The repairs after the tree and after global routing close the
# slow corner from it.
export ABC_AREA = 1

# FLOORPLAN AND PLACEMENT
# A loose floorplan halves the detailed router's work: at 65 % and 0.72 its first
# pass left 11,950 violations and the three full passes took 160 CPU minutes, at
# 45 % and 0.55 they left 10,737 and took 58, with slack a little better.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_FOLDER)tracks.tcl

# CLOCK TREE AND REPAIR
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
# The tree is built of buf_4: left to itself CTS took buf_16 throughout, whose
# internal power made the tree half of the logic's power (4.17 of 8.12 mW in
# track against 1.56 of 5.48 mW with buf_4, both routed, slack still positive).
export CTS_BUF_LIST = sg13g2_buf_4
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)post_cts.tcl
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_FOLDER)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
