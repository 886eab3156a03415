# ============================================================================
# config.mk  Calibration logic settings for the stock OpenROAD flow
# ============================================================================

FLOW_ROOT := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT   := $(patsubst %/,%,$(dir $(FLOW_ROOT)))
LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = calibration
export DESIGN_NICKNAME    = calibration
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_ROOT)/constraint.sdc

# Slow and fast corners
# The supply is 1.8 V +-5 % at -40 to 105 C; the nearest Liberty views
# below 1.71 V and above 1.89 V are used.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# No pins on the right edge: there the routed wire into each met3 pin
# stopped 0.07 um short of it, which the KLayout deck flags as m3.2
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export PLACE_PINS_ARGS  = -exclude right:*

# Adders
# The kit's full-adder cells make ripple adders of about 0.76 ns a bit at
# the slow corner, which the band search's 12-bit count error and the
# modulator miss; without them Yosys keeps its parallel-prefix adders.
export ADDER_MAP_FILE =

# Repair
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# The flow's LVS fails as installed, and no equivalence run is set up
export EQUIVALENCE_CHECK = 0
