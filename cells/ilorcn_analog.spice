*------------------------------------------------------------------------------
* ilorcn_analog.spice   Analog macro: leaf cells, coils and wire loads
*------------------------------------------------------------------------------
* The leaf cells come from the simulation set-up (cells/NAME.spice); the coils are included
* here. ilorcn_analog_open is the one wiring of the macro. It brings out the LNA drain
* D and the quad's IF ports QIFP/QIFN, so that a bench can place probes there; ilorcn_analog
* joins QIFP/QIFN to IFP/IFN at its ports.
.include ilorcn_coils.spice

.subckt ilorcn_analog VDD VSS RFIN LOP LON IFP IFN EN_PD EN_FC
XC VDD VSS RFIN LOP LON IFP IFN EN_PD EN_FC D IFP IFN ilorcn_analog_open
.ends ilorcn_analog

.subckt ilorcn_analog_open VDD VSS RFIN LOP LON IFP IFN EN_PD EN_FC D QIFP QIFN

* RF input and LNA
XLG   RFIN IN   ilorcn_lg
XLS   S    VSS  ilorcn_ls
XLNA  IN   G    S    D    IBN  VBN  VSS  ilorcn_lna

* resonator coupling network and mixer
XT    VDD  D    SA   CT   SB   ilorcn_xfmr
XQ    SA   SB   LOP  LON  QIFP QIFN VDD  VSS  ilorcn_quad
XM    CT   IFP  IFN  VBP  VBPR X    VDD  VSS  ilorcn_mixio

* bias and power switches (VDDSU joined to VDD)
XB    VDD  VDD  VSS  PD   PDB  IBN  VBPR X    ilorcn_bias_ref
XP    VDD  VSS  EN_PD EN_FC PD PDB  VBN  G    VBPR VBP  ilorcn_pwr

* wire loads between blocks, about 0.1 fF/um
XW_IN  IN   VSS  cparasitic c=8f
XW_D   D    VSS  cparasitic c=10f
XW_SA  SA   VSS  cparasitic c=6f
XW_SB  SB   VSS  cparasitic c=6f
XW_CT  CT   VSS  cparasitic c=8f
XW_IFP IFP  VSS  cparasitic c=15f
XW_IFN IFN  VSS  cparasitic c=15f
XW_VBP VBP  VSS  cparasitic c=10f
XW_VBN VBN  VSS  cparasitic c=5f
XW_IBN IBN  VSS  cparasitic c=5f
XW_VBR VBPR VSS  cparasitic c=10f
XW_X   X    VSS  cparasitic c=5f
XW_PD  PD   VSS  cparasitic c=5f
XW_PDB PDB  VSS  cparasitic c=5f
.ends ilorcn_analog_open
