# Stock OpenROAD flow: one Spicla macro and its trim register in a small block (benches/integration.py)
HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BUILT := $(HERE)../../../build

export DESIGN_NAME = spicla_top
export DESIGN_NICKNAME = spicla_top
export PLATFORM = sky130hd

export VERILOG_FILES = $(HERE)spicla_top.sv $(BUILT)/lef/spicla_sh.v
export SYNTH_BLACKBOXES = spicla_sh
export SDC_FILE = $(HERE)constraint.sdc
export ADDITIONAL_LEFS = $(BUILT)/lef/spicla_sh.lef
export ADDITIONAL_GDS = $(BUILT)/layout/spicla_sh.gds

# the macro (182.9 x 474.6 um) at the core's right edge, 46.24 um up (macro.tcl), 16 um below the core's top
export DIE_AREA = 0 0 250 547
export CORE_AREA = 10 10 240 537
export MACRO_PLACEMENT_TCL = $(HERE)macro.tcl
export MACRO_PLACE_HALO = 1 1
export IO_CONSTRAINTS = $(HERE)pins.tcl
export POST_FLOORPLAN_TCL = $(HERE)floorplan.tcl
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY = 0.3
# a handful of cells in a large core: neither timing nor congestion needs global placement's loops
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export GLOBAL_PLACEMENT_ARGS = -bin_grid_count 16
