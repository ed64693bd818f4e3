*------------------------------------------------------------------------------
* ilorcn_bias_ref.spice   Bias reference: constant-gm core, start-up, IBN, VREF, error amplifier
*------------------------------------------------------------------------------
* reference: core, start-up, IBN output, VREF, error amplifier and its compensation
.subckt ilorcn_bias_ref VDD VDDSU VSS PD PDB IBN VBPR X
*
* ---- constant-gm core (beta multiplier, K = 4), about 10 uA a branch at tt
* MN1 diode 1x, MN2 4x with RS in its source; PMOS mirror 1:1 on top (MP2 diode on MN2's side).
* L = 1u everywhere for output resistance and matching; W large enough for moderate inversion
* so that Vgs,n + Vsg,p (~0.89 V at ss_cold) leaves headroom at VDD = 1.14 V.
XMN1 VN VN VSS VSS sg13_lv_nmos w=5u l=1u ng=1
XMN2 VP VN NS VSS sg13_lv_nmos w=20u l=1u ng=4
* RS ~13 kohm sets about 10 uA a branch at tt (IBN = 2.5x = 25 uA).
XRS NS NSB VSS rppd w=0.5u l=15.5u
* MSWC: power-down switch under RS; short L (the kit's long-L NMOS leak ~25 nA/um at ff_hot,
* L=0.13u ~4 nA/um) and stacked under MN2; Ron ~80 ohm, 0.6% of RS.
XMSWC NSB PDB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMP1 VN VP VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMP2 VP VP VDD VDD sg13_lv_pmos w=20u l=1u ng=4
*
* ---- start-up, fed from VDDSU only
* MS1: weak pull-up of the sense node S (gate PD, on while PD=0), 0.15u/40u: ~0.14 uA, 0.1% of
* the cell.
* MS2: pulls S low once the core runs (gate VN). MS3: injects VDDSU current into VN while S is
* high. MS4: holds S low in power-down.
XMS1 S PD VDDSU VDD sg13_lv_pmos w=0.15u l=40u ng=1
XMS2 S VN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMS3 VDDSU S VN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS4 S PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
*
* ---- power-down of the core
XMPD1 VP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND1 VN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
*
* ---- IBN: 2.5x the core branch, 25 uA nominal into the LNA's replica diode
XMPO IBN VP VDD VDD sg13_lv_pmos w=50u l=1u ng=10
*
* ---- V/R tail generator
* VREF = (2/3)*VDD from three equal rppd units (ratio process-free), switched off by MPD
* (4u/0.5u: Ron ~1 kohm, under 1% of the 120 kohm string; L=0.5u leaks 10x less than L=0.13u).
* 2/3 puts MR's drain (X = VREF) near the tail's own drain (CT, 0.6 to 0.9 V) so MR and MT see
* similar Vsd, and keeps the NMOS pair of the amplifier well above its tail's headroom.
XMPD VDDR PD VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
* Each unit is three 25u segments in series, the height of the layout's resistor row.
XRD1a VDDR rd1a VSS rppd w=0.5u l=25u
XRD1b rd1a rd1b VSS rppd w=0.5u l=25u
XRD1c rd1b VREF VSS rppd w=0.5u l=25u
XRD2a VREF rd2a VSS rppd w=0.5u l=25u
XRD2b rd2a rd2b VSS rppd w=0.5u l=25u
XRD2c rd2b rd   VSS rppd w=0.5u l=25u
XRD3a rd   rd3a VSS rppd w=0.5u l=25u
XRD3b rd3a rd3b VSS rppd w=0.5u l=25u
XRD3c rd3b VSS  VSS rppd w=0.5u l=25u
* error amplifier: NMOS pair MA1 (X) / MA2 (VREF), two 1x tails from VN joined by RDEG, which
* sets gm_eff ~ 1/(RDEG/2) and so the loop's unity-gain frequency; PMOS mirror load.
* X up -> MA1 up -> VBPR up -> MR down: negative feedback.
XMA1 AM X AS1 VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMA2 VBPR VREF AS2 VSS sg13_lv_nmos w=10u l=0.5u ng=2
* RDEG: four 18.5u segments in series, for the same row
XRDEGa AS1   rdeg1 VSS rppd w=0.5u l=18.5u
XRDEGb rdeg1 rdeg2 VSS rppd w=0.5u l=18.5u
XRDEGc rdeg2 rdeg3 VSS rppd w=0.5u l=18.5u
XRDEGd rdeg3 AS2   VSS rppd w=0.5u l=18.5u
XMAT1 AS1 VN ATS VSS sg13_lv_nmos w=5u l=1u ng=1
XMAT2 AS2 VN ATS VSS sg13_lv_nmos w=5u l=1u ng=1
* MSWA: power-down switch under the amplifier's tails (short L, stacked: cuts their leakage)
XMSWA ATS PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMA3 AM AM VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XMA4 VBPR AM VDD VDD sg13_lv_pmos w=10u l=1u ng=2
* CC ~1.3 pF: dominant pole on VBPR, which sets the loop's phase margin with the filter (benches/vrloop.sp)
XCC VBPR VDD cap_cmim w=30u l=30u
* power-down: VBPR to VDD
XMPD2 VBPR PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends ilorcn_bias_ref
