* saith_afe: the analog front end of SAITH (SAITH architecture, sections 1 and 3):
* reference, bandgap buffer and core. The buffer's loop closes here: VFB is tied to VA,
* so the buffer runs at unity gain and VA follows VBG.
.subckt saith_afe VDD VSS EN VBG HYST TRIP WHYST WTRIP
xbias VDD VSS EN I_D I_BN I_BP I_W I_BP2 WHYST saith_bias
xbuf VDD VSS EN I_BN VBG VA VA saith_buf
xcore VDD VSS EN I_D I_BP VA HYST TRIP I_W I_BP2 WTRIP saith_core
.ends saith_afe
