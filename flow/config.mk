# ketref_ctrl on ihp-sg13g2 for the kit's stock ORFS flow (flow/run.sh sets KETREF_ROOT and WORK_HOME)
export DESIGN_NAME     = ketref_ctrl
export DESIGN_NICKNAME = ketref_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KETREF_ROOT)/rtl/ketref_ctrl.sv
export SDC_FILE      = $(KETREF_ROOT)/flow/ketref_ctrl.sdc
# the SDC's period in ps (the platform's sed reads only "set clk_period")
export ABC_CLOCK_PERIOD_IN_PS = 100000

# the flow repairs setup at the slow library and hold at the fast one, hold with 0.3 ns to spare
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.3

# the power ring wants a core of 100 um or more, 20 um inside the die (ring: 4.5 + 5 + 2 + 5 um)
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# fill cells alone: the decap cells break rule M1.b in the kit's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# the fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8

export NUM_CORES = 2
