# tx_logic on sky130hd

export DESIGN_NAME     = tx_logic
export DESIGN_NICKNAME = tx_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(RIBTX4_ROOT)/rtl/tx_logic.sv \
                       $(RIBTX4_ROOT)/rtl/tx_sequencer.sv \
                       $(RIBTX4_ROOT)/rtl/tx_regs.sv \
                       $(RIBTX4_ROOT)/rtl/tx_comp_cal.sv \
                       $(RIBTX4_ROOT)/rtl/tx_level_trim.sv \
                       $(RIBTX4_ROOT)/rtl/tx_level_trim_trial.sv \
                       $(RIBTX4_ROOT)/rtl/tx_step_load.sv \
                       $(RIBTX4_ROOT)/rtl/tx_datapath.sv
export SDC_FILE = $(RIBTX4_ROOT)/flow/tx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Adders by ABC
# The platform's adder map builds ripple chains of full adders, which took the
# level trim's mean and code sums past 10 ns at the slow corner.
export ADDER_MAP_FILE :=

# Slow and fast corners
# Every Liberty file that flow/report.tcl judges is repaired here. Both slow
# files are at 1.60 V, below the lane's 1.71 V, and tx_logic.sh tells why
# each bounds its end of the lane.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS              = slow_hot slow_cold fast_cold fast_hot
export SLOW_HOT_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_COLD_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.40

# Repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RIBTX4_ROOT)/flow/post_cts.tcl
export TX_LOGIC_SDC = $(RIBTX4_ROOT)/flow/tx_logic.sdc
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Fixed seed for placement
export OR_SEED = 1
