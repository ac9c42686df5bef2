* The whole SAITH macro with its supply, its clock and its output loads, shared by the
* whole-circuit benches (func, wake, supply, wake_late_vbg). Each bench drives EN, VBG and
* TFORCE itself, through a source resistance.
.include ../spice/saith_core.spice
.include ../spice/saith_afe.spice
.include ../spice/saith.spice

Vdd vdd 0 {vdd}
* The SoC's 1 MHz clock: 2 ns edges through 1 kohm.
Vclk clk_s 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_s clk 1k
Xdut vdd 0 en clk vbg tforce flag ready saith
* FLAG and READY drive the SoC's logic: a kit gate each.
Xlf flag 0 0 vdd vdd flag_b sky130_fd_sc_hd__inv_1
Xlr ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1
