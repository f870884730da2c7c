# ------------------------------------------------------------------
# config.mk  --  stock sky130hd flow settings, capture controller
# ------------------------------------------------------------------
# NOWSEM_ROOT is set by flow/run_flow.sh.

export DESIGN_NAME        = nowsem_capture
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(NOWSEM_ROOT)/rtl/nowsem_capture.sv
export SDC_FILE           = $(NOWSEM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# small die, one clock
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55

# timing corners
SC_LIB                    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# slack by corner and unrouted nets, after the final report
export POST_FINAL_REPORT_TCL = $(NOWSEM_ROOT)/flow/final_checks.tcl
