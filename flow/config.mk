export PROJECT_ROOT ?= $(realpath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = adc_ctrl
export DESIGN_NICKNAME = adc_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/adc_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# repair against both Liberty corners, not the typical one alone
export CORNERS        = slow fast
export KIT_LIB_DIR    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the transistor benches keep to dfrbp_1 (a dfrbpq_1 clock tree stops ngspice sooner)
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# floorplan
export CORE_UTILIZATION = 65
export PLACE_DENSITY    = 0.75

# no clock tree under the clock gates
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/cts.tcl

# routing grid on the cells' pitch
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fill only: the gated rail is decoupled by the MIM capacitor in logic_power, and thin-oxide
# decap cells would only add gate leakage to it
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

export OR_SEED = 1
