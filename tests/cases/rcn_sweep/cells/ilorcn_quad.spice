* ilorcn_quad with each switch as two halves of 96u/0.3u, for the RCN record's cell reader
.subckt ilorcn_quad SA SB LOP LON IFP IFN VDD
XM2a  IFP  LOP  SA   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM2b  IFP  LOP  SA   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM3a  IFN  LON  SA   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM3b  IFN  LON  SA   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM4a  IFP  LON  SB   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM4b  IFP  LON  SB   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM5a  IFN  LOP  SB   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
XM5b  IFN  LOP  SB   VDD  sg13_lv_pmos  w=96u  l=0.3u  ng=12
.ends ilorcn_quad
