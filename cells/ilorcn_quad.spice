*------------------------------------------------------------------------------
* ilorcn_quad.spice   PMOS switching quad, bulks at VDD
*------------------------------------------------------------------------------
.subckt ilorcn_quad SA SB LOP LON IFP IFN VDD

* switches, one instance each so that mismatch is drawn per device
* L = 0.3u sets the switches' flicker at the IF with the LO static (about I/L^2 in strong
* inversion); 0.34u and longer no longer switch fully on the 50-ohm LO, and the transient gain
* falls away from the estimate. W = 192u for gate area under that limit (LO RC about 60 ps).
XM2   IFP  LOP  SA   VDD  sg13_lv_pmos  w=192u  l=0.3u  ng=24
XM3   IFN  LON  SA   VDD  sg13_lv_pmos  w=192u  l=0.3u  ng=24
XM4   IFP  LON  SB   VDD  sg13_lv_pmos  w=192u  l=0.3u  ng=24
XM5   IFN  LOP  SB   VDD  sg13_lv_pmos  w=192u  l=0.3u  ng=24

* wire loads of a 2x2 common centroid, to VDD (no VSS port)
XCsa  SA   VDD  cparasitic c=14f
XCsb  SB   VDD  cparasitic c=14f
XCifp IFP  VDD  cparasitic c=18f
XCifn IFN  VDD  cparasitic c=18f
XClop LOP  VDD  cparasitic c=18f
XClon LON  VDD  cparasitic c=18f
.ends ilorcn_quad
