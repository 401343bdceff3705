# Flow configuration of the clock logic on the ASAP7 platform
# FLOW_SOURCE is the project's root, set by benches/flow.py.

export PLATFORM    = asap7
export DESIGN_NAME = heist_top
export DESIGN_NICKNAME = heist_top

export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCE)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/flow/heist_top.sdc

# Map multipliers by Booth and adders as Sklansky trees, with ABC's area script
# The platform's default Kogge-Stone adders held ABC for over 15 minutes on this logic, and
# adders left to ripple made the filter's path 10.7 ns long.
export SYNTH_OPERATIONS_ARGS = -booth -extra-map +/choices/sklansky.v
export ABC_AREA = 1

# Map to the super-low-threshold cells
# They are about 1.7 times faster than the regular ones on this logic, which the 1.0 ns ckr cycle
# needs at the slow corner. Their leakage is in the typical power that the bench reports.
export ASAP7_USE_VT = SLVT

# Synthesise at the slow corner, repair at the slow and fast ones
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.65

# Repair hold with some room, because the flow's last slack can sit a few ps from a fresh STA
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# The stock flow times the tree's repair without the SDC; the project's step sources it again
export SKIP_CTS_REPAIR_TIMING = 1
export HEIST_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_SOURCE)/flow/post_cts.tcl

# Repair setup on the worst 5% of the failing endpoints, after the tree only
export SKIP_LAST_GASP = 1
export TNS_END_PERCENT = 5
export SKIP_INCREMENTAL_REPAIR = 1
