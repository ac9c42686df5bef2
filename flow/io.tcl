# saith_seq's pin sides in the macro
# The left side faces the core. trip sits level with the comparator's TRIP, 23 um above the
# core's bottom, and wtrip above it towards the WARN comparator; hyst and whyst leave low, on
# their way down to the core's bottom edge and round to the reference. The right side is the
# macro's own pin edge.
set_io_pin_constraint -pin_names {hyst}  -region left:3-5
set_io_pin_constraint -pin_names {whyst} -region left:6-8
set_io_pin_constraint -pin_names {en}    -region left:10-12
set_io_pin_constraint -pin_names {trip}  -region left:22.5-23.5
set_io_pin_constraint -pin_names {wtrip} -region left:27-29
set_io_pin_constraint -pin_names {clk tforce flag warn ready} -region right:22-42
