*------------------------------------------------------------------------------
* ilorcn_quad.spice   PMOS switching quad, bulks at VDD
*------------------------------------------------------------------------------
.subckt ilorcn_quad SA SB LOP LON IFP IFN VDD VSS

* switches, each as two equal halves on the diagonals of the common centroid
* L = 0.3u sets the switches' flicker at the IF with the LO static (about I/L^2 in strong
* inversion); 0.34u and longer no longer switch fully on the 50-ohm LO, and the transient gain
* falls away from the estimate. W = 192u for gate area under that limit (LO RC about 60 ps).
* Each half is its own instance so that mismatch is drawn per half; LVS merges the pairs.
XM2a  IFP  LOP  SA   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM2b  IFP  LOP  SA   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM3a  IFN  LON  SA   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM3b  IFN  LON  SA   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM4a  IFP  LON  SB   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM4b  IFP  LON  SB   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM5a  IFN  LOP  SB   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM5b  IFN  LOP  SB   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
.ends ilorcn_quad
