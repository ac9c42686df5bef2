# saith_seq through the kit's stock OpenROAD-flow-scripts (sky130hd), run by flow/run.sh:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
# The flow's `make lvs` fails as installed (its deck cannot read a resistor of the cells'
# CDL): it is not run here; signoff runs DRC and LVS.
SAITH_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SAITH_ROOT := $(patsubst %/,%,$(dir $(SAITH_FLOW)))
SAITH_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = saith_seq
export DESIGN_NICKNAME = saith_seq
export PLATFORM        = sky130hd

# rtl/saith_seq.sv uses SystemVerilog (logic, always_ff, W'(N) casts): the slang front end.
# The kit's clock gate is a Liberty cell, read as a black box.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(SAITH_ROOT)/rtl/saith_seq.sv
export SDC_FILE           = $(SAITH_FLOW)/constraint.sdc

# Two corners, repaired together. Slow: ss -40 C 1.60 V, below the macro's 1.7 V floor
# (the kit has no slow view at 1.7 V), so pessimistic. Fast: ff -40 C 1.95 V, the kit's
# fastest view at the macro's 1.95 V ceiling (faster than ff 100 C 1.95 V for hold).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SAITH_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SAITH_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 34 cells, on a tall narrow die: the sequencer is the macro's right-hand column
# (layout/saith.tcl). 68 sites by 22 rows, margins of 6 sites and 1 row for the pins; two
# metal4 straps (13.57 um apart) fit.
export DIE_AREA  = 0 0 36.8 65.28
export CORE_AREA = 2.76 2.72 34.04 62.56
# Pin sides and places (flow/io.tcl): en, trip, wtrip, hyst and whyst on the left, facing the
# core; clk, tforce, flag, warn and ready on the right, the macro's edge.
export IO_CONSTRAINTS = $(SAITH_FLOW)/io.tcl
export PLACE_DENSITY = 0.5

# The sequencer runs as transistors in every whole-circuit bench, so its gates are kept few: no
# port buffers (the macro's pins reach the sequencer's gates directly over a few tens of um, and
# its outputs drive the core's switch and the SoC at 1 MHz), and a clock tree of clkbuf_2 for its
# seven flops. The tree of clkbuf_16 and the six port buffers that the flow chose by default
# held 168 of its 540 transistors and made the macro's benches 1.5 times slower (SAITH design
# notes).
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST      = sky130_fd_sc_hd__clkbuf_2

# The kit's own cell layouts ($PDK_ROOT), not the platform's copy: there
# sky130_fd_sc_hd__clkdlybuf4s15_1 is an older drawing whose poly contacts Magic reads as
# licon.8a errors, and the macro's LVS lost that buffer's gate (SAITH design notes). override:
# the platform's config.mk sets GDS_FILES after this file.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# Its own power grid, with no metal5 (flow/pdn.tcl), and routing up to metal3: the macro's
# metal4 stripes and the SoC's metal5 stay clear. With met3 the top layer, the clock routes
# from met2 (the default, met3, stops the floorplan).
export PDN_TCL               = $(SAITH_FLOW)/pdn.tcl
export MAX_ROUTING_LAYER     = met3
export MIN_CLK_ROUTING_LAYER = met2

export OR_SEED = 1
