# saith_seq's pin sides in the macro (SAITH architecture, section 10; layout/saith.tcl): the
# sequencer sits at the macro's right edge, its left side facing the analog part. en, trip and
# hyst face the core (trip level with the comparator's TRIP, 23 um above the core's bottom;
# hyst low, on its way to the core's bottom edge); clk, tforce, flag and ready are the macro's
# own pins on its right edge. Sourced by the flow at the floorplan (IO_CONSTRAINTS).
set_io_pin_constraint -pin_names {hyst}  -region left:3-5
set_io_pin_constraint -pin_names {en}    -region left:9-11
set_io_pin_constraint -pin_names {trip}  -region left:22.5-23.5
set_io_pin_constraint -pin_names {clk tforce flag ready} -region right:24-40
