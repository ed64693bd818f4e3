*------------------------------------------------------------------------------
* ilorcn_lna.spice   Inductively degenerated LNA core with its replica
*------------------------------------------------------------------------------
.subckt ilorcn_lna IN G S D IBN VBN VSS

* input device
* Minimum L for fT. Six-micron fingers gave the lowest NF that still leaves S11 under -15 dB at a
* fixed Ls. M1 is 12 replica units but carries 20x the replica current because of DIBL at
* Vds 1.2 V against the replica's 0.5 V: 25 uA into IBN gives 0.50 mA.
XM1   D    G    S    VSS  sg13_lv_nmos  w=72u  l=0.13u  ng=12

* replica, one finger of M1
* The rppd joins drain and gate and carries no DC, so VBN is the diode voltage while IBN and VBN
* stay two nets for LVS.
XMR   IBN  VBN  VSS  VSS  sg13_lv_nmos  w=6u   l=0.13u  ng=1
XRT   IBN  VBN  VSS  rppd  w=0.5u  l=0.5u

* match and stabilisation
* Cdc has its top plate on G, so that its bottom plate's capacitance to the substrate loads IN.
* Cex adds to Cgs so that gm*Ls/Ct plus the coil losses is 50 ohm and Lg+Ls resonate Ct; it also
* lowers the gate's Miller share of Cgd. 12.6u centres the match on the extracted core.
XCdc  G    IN   cap_cmim  w=36.5u  l=36.5u
XCex  G    S    cap_cmim  w=12.6u  l=12.6u

* resonator 1 with L1 = 3.0 nH
* 10.4u centres it between the slow and fast capacitor corners on the extracted core.
XCd   D    VSS  cap_cmim  w=10.4u  l=10.4u
.ends ilorcn_lna
