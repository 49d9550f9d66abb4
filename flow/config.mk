# rx_logic on the ASAP7 platform of OpenROAD-flow-scripts (read by flow/flow.tcl as DESIGN_CONFIG).
# BADSINC is the repository's root, set by flow/flow.tcl.
export PLATFORM            = asap7
export DESIGN_NAME         = rx_logic
export DESIGN_NICKNAME     = rx_logic

export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(sort $(wildcard $(BADSINC)/rtl/*.sv))
export SDC_FILE            = $(BADSINC)/flow/rx_logic.sdc
# Synthesis at the slow corner; timing repair on both slow (SS) and fast (FF) NLDM lists.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 10
# First cut: setup repair off (a margin below every slack). The setup misses are in the RTL (the slices'
# code count, the release into CKW, the checker's window: the notes "Flow: ...") and no sizing closes them; the
# figure flow.setup_slack_ps reports them as they are. Set 0 once the RTL is fixed.
export SETUP_SLACK_MARGIN  = -3000

# Core: 50 % utilisation, square, 2 um margin; placement density a little above the utilisation.
export CORE_UTILIZATION    = 50
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60


# The clock tree: keep the synthesised clock inverters (flow/pre_cts.tcl).
export PRE_CTS_TCL         = $(BADSINC)/flow/pre_cts.tcl
