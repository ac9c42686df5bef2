* saith: the SAITH macro, analog front end and sequencer
* the flow's gate netlist of rtl/saith_seq.sv, which make types into SPICE
.include ../build/seq/saith_seq.spice
.subckt saith VDD VSS EN CLK VBG TFORCE FLAG READY WARN
xafe VDD VSS EN VBG HYST TRIP WHYST WTRIP saith_afe
xseq VDD VSS CLK EN TRIP TFORCE WTRIP READY FLAG HYST WARN WHYST saith_seq

* EN antenna diode
* 1 x 1 um, in um because the kit's models set scale=1u. EN's top-level metal3 reaches gates only.
XDant VSS EN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.ends saith
