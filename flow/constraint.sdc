# saith_seq timing constraints
current_design saith_seq

set period 1000.0                          ;# ns, 1 MHz
create_clock -name clk -period $period [get_ports clk]
# Setup: the SoC clock's jitter, generous at 1 MHz. Hold compares one edge with itself, so
# jitter drops out; the macro's own skew is in the propagated clock, and the derate below
# covers on-chip variation: a small margin only.
set_clock_uncertainty -setup 1.0  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The neighbours are SoC registers on the same clock and the front end's comparators and
# switches. The SoC side gets 20% of the period each way. EN is also allowed to change with no
# relation to CLK, which the synchroniser handles; timing it as an SoC
# register output checks the clock gate's enable and the flops' recovery and removal
# whenever the SoC does drive it from CLK. TRIP and WTRIP are asynchronous (comparators) and
# reach the outputs through gates only: the same budget bounds those paths.
set io_delay [expr {0.2 * $period}]
set_input_delay  $io_delay -clock clk [get_ports {en trip tforce wtrip}]
set_output_delay $io_delay -clock clk [get_ports {ready flag hyst warn whyst}]

# Drivers and loads: a small kit buffer drives each input; each output drives a few gates
# and a short wire (HYST: the divider switch's 8 um gate, about 20 fF; WHYST: the reference's
# unit switch across the macro).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en trip tforce wtrip}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_load 0.03 [get_ports {ready flag hyst warn whyst}]  ;# pF
set_max_transition 1.5 [current_design]      ;# ns

# 5% derate on every cell and net delay, both ways (SAITH architecture, section 6: flow).
set_timing_derate -early 0.95
set_timing_derate -late 1.05
