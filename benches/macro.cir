* SAITH whole macro with supply, 1 MHz clock and output loads, shared by func, wake, supply, wake_late_vbg
* Each bench drives EN, VBG and TFORCE itself, through a source resistance.
* KLU: the extracted macro's matrix factors in half the time (no .noise runs on these decks).
.option klu
.include ../spice/saith_afe.spice
.include ../spice/saith.spice

Vdd vdd 0 {vdd}
* SoC clock, 1 MHz, 2 ns edges through 1 kohm
Vclk clk_s 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_s clk 1k
Xdut vdd 0 en clk vbg tforce flag ready warn saith
* FLAG, READY and WARN each load a kit gate
Xlf flag 0 0 vdd vdd flag_b sky130_fd_sc_hd__inv_1
Xlr ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1
Xlw warn 0 0 vdd vdd warn_b sky130_fd_sc_hd__inv_1
