*------------------------------------------------------------------------------
* ilorcn_analog.spice   Analog macro: the drawn core and its coils
*------------------------------------------------------------------------------
* The core (ilorcn_core, extracted from its layout or its schematic) comes from the simulation
* set-up; the coils are included here. ilorcn_analog_open is the one wiring of the macro. It
* brings out the LNA drain D and the quad's IF pins QIFP/QIFN, so that a bench can place probes
* there; ilorcn_analog joins QIFP/QIFN to IFP/IFN at its ports.
.include ilorcn_coils.spice

.subckt ilorcn_analog VDD VSS RFIN LOP LON IFP IFN EN_PD EN_FC
XC VDD VSS RFIN LOP LON IFP IFN EN_PD EN_FC D IFP IFN ilorcn_analog_open
.ends ilorcn_analog

.subckt ilorcn_analog_open VDD VSS RFIN LOP LON IFP IFN EN_PD EN_FC D QIFP QIFN

* coils
XLG   RFIN IN   ilorcn_lg
XLS   S    VSS  ilorcn_ls
XT    VDD  D    SA   CT   SB   ilorcn_xfmr

* core: VDDB and VDDSU joined to VDD, GR to VBPR
XCORE VDD  VDD  VDD  VSS  RFIN IN   S    D    SA   CT   SB   LOP  LON  QIFP QIFN IFP  IFN
+     VBPR VBPR EN_PD EN_FC ilorcn_core
.ends ilorcn_analog_open
