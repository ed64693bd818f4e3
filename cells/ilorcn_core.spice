*------------------------------------------------------------------------------
* ilorcn_core.spice   Drawn analog core: every block but the coils
*------------------------------------------------------------------------------
* The leaf cells are cells/ilorcn_{lna,quad,mixio,bias_ref,pwr}.spice. Lg lands on RFIN and IN,
* Ls on S and VSS, the transformer on VDD, D, SA, CT and SB. Three pin pairs are joined one level
* up: QIFP/QIFN (the quad's drains) with IFP/IFN (the loads), so that a bench can meter the switch
* channels' current, and GR (MR's gate) with VBPR, so that a bench can break the V/R loop. VDDB
* (the bias reference) and VDDSU (its start-up branch) are joined to VDD one level up as well.
.include ilorcn_lna.spice
.include ilorcn_quad.spice
.include ilorcn_mixio.spice
.include ilorcn_bias_ref.spice
.include ilorcn_pwr.spice

.subckt ilorcn_core VDD VDDB VDDSU VSS RFIN IN S D SA CT SB LOP LON QIFP QIFN IFP IFN GR VBPR
+ EN_PD EN_FC

* RF path
XLNA  IN   G    S    D    IBN  VBN  VSS  ilorcn_lna
XQ    SA   SB   LOP  LON  QIFP QIFN VDD  VSS  ilorcn_quad
XM    CT   IFP  IFN  VBP  GR   X    VDD  VSS  ilorcn_mixio

* bias and power switches
XB    VDDB VDDSU VSS PD   PDB  IBN  VBPR X    ilorcn_bias_ref
XP    VDD  VSS  EN_PD EN_FC PD PDB  VBN  G    VBPR VBP  ilorcn_pwr
.ends ilorcn_core
