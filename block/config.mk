export DESIGN_NAME     = pipeline
export DESIGN_NICKNAME = pipeline
export PLATFORM        = sky130hd

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT   := $(abspath $(BLOCK_DIR)/..)

export VERILOG_FILES = $(BLOCK_DIR)pipeline.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc

# OUR CELLS
# Layout and LEF as just built, Liberty as committed (signoff's rebuilt check holds the two together).
INTERLOCK_CELLS ?= c2_1 c2_2 c2wk_1 c2p_1 c2rn_1 mutex2_1
export ADDITIONAL_LEFS = $(PROJECT)/lef/interlockdbl.lef $(INTERLOCK_CELLS:%=$(PROJECT)/build/lef/%.lef)
export ADDITIONAL_LIBS = $(PROJECT)/lib/interlockcells__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(INTERLOCK_CELLS:%=$(PROJECT)/build/gds/%.gds)
export ADDITIONAL_SITES = interlockdbl

# FLOORPLAN
export CORE_UTILIZATION = 70
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# The platform's density of 0.60 is below the utilisation, and global placement would pick its own.
export PLACE_DENSITY = 0.80
export OR_SEED = 1

# pdngen takes every R0 row as VGND below and VPWR above, so it would put VPWR where a
# double-height row ends on VGND. The interlockdbl rows are hidden from it and put back.
export PRE_PDN_TCL  = $(BLOCK_DIR)pdn_hide_rows.tcl
export POST_PDN_TCL = $(BLOCK_DIR)pdn_restore_rows.tcl

# The pipeline is structural, and port buffers or timing-driven resizing would change it.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
