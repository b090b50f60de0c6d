# ORFS configuration of the AND-OR tree; TWINSITE is the project's root and
# BLOCK_BUILD the folder of the generated netlist, both given by the project's Makefile
export DESIGN_NAME = andor_tree
export DESIGN_NICKNAME = andor_tree
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(BLOCK_BUILD)/andor_tree.v
export VERILOG_FILES = $(BLOCK_BUILD)/andor_tree.v
export SDC_FILE = $(TWINSITE)/blocks/andor_tree/andor_tree.sdc

# the site LEF first, so that the cell LEFs find their site
export ADDITIONAL_LEFS = $(TWINSITE)/lef/twinsite_site.lef $(sort $(filter-out %/twinsite_site.lef,$(wildcard $(TWINSITE)/lef/*.lef)))
export ADDITIONAL_LIBS = $(TWINSITE)/lib/twinsite__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(sort $(wildcard $(TWINSITE)/build/gds/*.gds))
export ADDITIONAL_SITES = twinsite

# 10 double rows of 5.44 um in the core
export DIE_AREA = 0 0 60.72 65.28
export CORE_AREA = 5.52 5.44 55.2 59.84
export PLACE_DENSITY = 0.45

export PRE_FLOORPLAN_TCL = $(TWINSITE)/blocks/andor_tree/keep.tcl
export POST_TAPCELL_TCL = $(TWINSITE)/blocks/andor_tree/taps.tcl
export PRE_PDN_TCL = $(TWINSITE)/blocks/andor_tree/rows_aside.tcl
export POST_PDN_TCL = $(TWINSITE)/blocks/andor_tree/rows_back.tcl

export OR_SEED = 42
