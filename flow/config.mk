ALOM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM    = asap7
export DESIGN_NAME = alom_logic

export VERILOG_FILES      = $(sort $(wildcard $(ALOM_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ALOM_ROOT)/flow/constraint.sdc

# synthesis maps at the slow corner; timing and repair see both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# repair aims 20 ps past zero slack
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export CORE_MARGIN      = 2

# leaf clusters of 10: at 12 one branch of lclk's tree drove 17 leaf buffers, past the SDC's 16
export CTS_CLUSTER_SIZE = 10
