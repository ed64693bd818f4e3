* ilorcn_lna with its resonator capacitor 10u x 12u, for the RCN record's cell reader
.subckt ilorcn_lna IN G S D IBN VBN VSS
XM1   D    G    S    VSS  sg13_lv_nmos  w=72u  l=0.13u  ng=12
XCdc  G    IN   cap_cmim  w=36.5u  l=36.5u
XCex  G    S    cap_cmim  w=12.6u  l=12.6u
XCd   D    VSS  cap_cmim  w=10u  l=12u
.ends ilorcn_lna
