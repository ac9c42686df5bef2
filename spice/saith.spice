* saith: the SAITH thermal-shutdown macro (SAITH architecture, sections 1-3): the analog
* front end and the wake-up sequencer, which make runs from rtl/saith_seq.sv through Yosys into
* the kit's standard cells (build/seq/saith_seq.spice).
*   FLAG = !READY | TRIP | TFORCE      HYST = TFORCE | (READY & TRIP)
.include ../build/seq/saith_seq.spice
.subckt saith VDD VSS EN CLK VBG TFORCE FLAG READY
xafe VDD VSS EN VBG HYST TRIP saith_afe
xseq VDD VSS CLK EN TRIP TFORCE READY FLAG HYST saith_seq
* Estimated wire loads (metal 1/2 at about 0.1 fF/um), dropped once the macro is drawn:
* TRIP and HYST between the core and the sequencer, about 200 um each.
cw_trip TRIP VSS 20f
cw_hyst HYST VSS 20f
.ends saith
