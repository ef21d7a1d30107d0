# Stock OpenROAD flow on the select logic, sky130hd
export DESIGN_NAME = docara_ctrl
export DESIGN_NICKNAME = docara_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DOCARA_ROOT)/rtl/docara_ctrl.sv
export SDC_FILE = $(DOCARA_ROOT)/flow/docara_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# About 80 cells: a fixed die, large enough for the platform's power grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# The platform loads the typical Liberty only, so the slow and fast ones are named here.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5
