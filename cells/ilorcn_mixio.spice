*------------------------------------------------------------------------------
* ilorcn_mixio.spice   Mixer tail, centre-tap decoupling and IF loads
*------------------------------------------------------------------------------
.subckt ilorcn_mixio CT IFP IFN VBP VDD VSS

* tail, 14 units of MR (16u/0.5u) in ilorcn_bias, 1.09 mA at tt
* L = 0.5u for output resistance, MR/MT matching and low off-state leakage in power-down.
XMT    CT   VBP  VDD  VDD  sg13_lv_pmos  w=224u  l=0.5u  ng=28

* centre-tap decoupling, about 30 ohm at 5.5 GHz
XCct   CT   VSS  cap_cmim  w=25u  l=25u

* IF loads, each the unit segment of R_R in ilorcn_bias so that RL/R_R is fixed
* About 514 ohm: the V/R tail falls as RL rises, so the gain grows at a fixed IF common mode while
* the switches carry less flicker-making current.
XRLP   IFP  VSS  VSS  rppd  w=1.7u  l=3.1u
XRLN   IFN  VSS  VSS  rppd  w=1.7u  l=3.1u

* estimated wire loads
XCct_w CT   VSS  cparasitic c=10f
XCbp   VBP  VSS  cparasitic c=5f
XCifp  IFP  VSS  cparasitic c=15f
XCifn  IFN  VSS  cparasitic c=15f
.ends ilorcn_mixio
