# saith_seq's pin sides in the macro

# left side, facing the core
# trip is level with the comparator's TRIP, 23 um above the core's bottom, and wtrip sits above it
# towards the WARN comparator. hyst leaves low, on its way round the core's bottom edge; whyst
# leaves low too, for its column outside the tap ring up to the reference.
set_io_pin_constraint -pin_names {hyst}  -region left:3-5
set_io_pin_constraint -pin_names {whyst} -region left:6-8
set_io_pin_constraint -pin_names {en}    -region left:10-12
set_io_pin_constraint -pin_names {trip}  -region left:22.5-23.5
set_io_pin_constraint -pin_names {wtrip} -region left:27-29

# right side, the macro's pin edge
set_io_pin_constraint -pin_names {clk tforce flag warn ready} -region right:22-42
