export DESIGN_NAME     = jacur_sar
export DESIGN_NICKNAME = jacur_sar
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/jacur_sar.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# Both library corners are timed and repaired: slow for setup, fast for hold.
# ss at 1.60 V and -40 C lies below the chip's slow corner (1.7 V, -40 C);
# ff at 1.95 V and -40 C is the fastest library at the chip's top supply.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A small block: a fixed outline rather than a utilisation.
export DIE_AREA    = 0 0 100 100
export CORE_AREA   = 10 10 90 90
export PLACE_DENSITY = 0.5
