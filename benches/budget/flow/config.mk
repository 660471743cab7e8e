# Budget probe (benches/budget/README.md, probe "flow"): the controller rtl/dotap_ctrl.sv
# through Yosys and OpenROAD-flow-scripts on asap7, to the end (6_final). A probe of the
# flow's CPU time, not the project's flow bench: benches/budget/flow_probe.sh copies this
# file and constraint.sdc into the run folder and runs ORFS there.
export PLATFORM               = asap7
export DESIGN_NAME            = dotap_ctrl
export DESIGN_NICKNAME        = dotap_ctrl
export VERILOG_FILES          = $(DOTAP_ROOT)/rtl/dotap_ctrl.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(DOTAP_FLOW_DIR)/constraint.sdc
# synthesis at the slow corner; the flow repairs both corners (signoff help closing, asap7)
export CORNER                 = WC
export CORNERS                = wc bc
export WC_LIB_FILES           = $(WC_NLDM_LIB_FILES)
export BC_LIB_FILES           = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN      = 20
export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.60
