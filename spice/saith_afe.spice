* saith_afe: the analog front end of SAITH (SAITH architecture, sections 1 and 3):
* reference, bandgap buffer and core. The buffer's loop closes here: VFB is tied to VA,
* so the buffer runs at unity gain and VA follows VBG.
.subckt saith_afe VDD VSS EN VBG HYST TRIP
xbias VDD VSS EN I_D I_BN I_BP saith_bias
xbuf VDD VSS EN I_BN VBG VA VA saith_buf
xcore VDD VSS EN I_D I_BP VA HYST TRIP saith_core
* Estimated wire loads (metal 1/2 at about 0.1 fF/um), dropped once the front end is drawn:
* VA from the buffer to the divider's top, about 150 um.
cw_va VA VSS 15f
* I_D, I_BN and I_BP from the reference to their blocks, about 150 um each.
cw_id I_D VSS 15f
cw_ibn I_BN VSS 15f
cw_ibp I_BP VSS 15f
.ends saith_afe
