* saith: the SAITH thermal-shutdown macro (SAITH architecture, sections 1-3 and 10): the analog
* front end and the wake-up sequencer, which make runs from rtl/saith_seq.sv through the
* OpenROAD flow into the kit's standard cells (build/seq/saith_seq.spice). Drawn as one hard
* macro (layout/saith.tcl); make writes its LVS schematic, build/cells/saith.spice.
*   FLAG = !READY | TRIP | TFORCE      HYST = TFORCE | (READY & TRIP)
.include ../build/seq/saith_seq.spice
.subckt saith VDD VSS EN CLK VBG TFORCE FLAG READY
xafe VDD VSS EN VBG HYST TRIP saith_afe
xseq VDD VSS CLK EN TRIP TFORCE READY FLAG HYST saith_seq
* EN's antenna diode, 1 x 1 um (area and perim in um: the kit's models set scale=1u): its
* top-level metal3 reaches gates only (layout/saith.tcl)
XDant VSS EN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.ends saith
