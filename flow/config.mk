# The sleep-and-wake sequencer through the kit's stock OpenROAD flow (platform sky130hd), read by
# $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/flow.tcl runs it with SEQ_ROOT set to the project's root.
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/constraint.sdc

# Slow and fast corners, each repaired by the flow (signoff help closing): the kit's slow-cold and
# fast-hot Liberty nearest the macro's ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) corners.
SEQ_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 30 cells: a fixed 50 um core holds two met4 and two met5 straps of the platform's grid.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.3

export OR_SEED = 1
