# ------------------------------------------------------------------
# config.mk
# ORFS design settings of the sequencer
# ------------------------------------------------------------------

SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = tia_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/tia_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/tia_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The kit has no Liberty at 1.62 V or 1.98 V, so the slow corner takes 1.60 V
# and the fast one 1.95 V, the nearest that it has.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.4
