* ilorcn_pwr: power-down clamps, fast-charge bypasses and the bias-line filters.
* Ports: VDD VSS EN_PD EN_FC PD PDB VBN G VBPR VBP
*   EN_PD, EN_FC  logic inputs from kit buffer cells (1 = power down / fast-charge)
*   PD, PDB       outputs to ilorcn_bias (off state PD=1, PDB=0)
*   VBN -> G      LNA gate feed: rppd 20 kohm, FC transmission gate across it, PD clamp of G
*   VBPR -> VBP   tail gate filter: rppd 50 kohm + 2 pF cap_cmim to VDD, FC transmission
*                 gate across the rppd, PD clamp of VBP to VDD (tail off)
* The inverters' PMOS are 0.3u long and their NMOS 0.13u, the lengths of least off-state leakage
* at ff_hot: the kit's lv PMOS leaks 7.8 nA/um at 0.13u and 1.2 at 0.3u, its lv NMOS 3.6 nA/um at
* 0.13u and 19 at 0.3u. None of them is in a fast path (the sequencer runs at 20 MHz).
.subckt ilorcn_pwr VDD VSS EN_PD EN_FC PD PDB VBN G VBPR VBP

* ---- polarity inverters (both polarities of EN_PD and EN_FC) ----
* PDB = not EN_PD, PD = not PDB: PD and PDB also drive the bias block's gating gates
* (tens of fF with wiring): w 1u/0.5u gives edges of a few ns, far below one 50 ns clock.
XMPDBp PDB EN_PD VDD VDD sg13_lv_pmos w=1.0u l=0.3u ng=1
XMPDBn PDB EN_PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPDp  PD  PDB   VDD VDD sg13_lv_pmos w=1.0u l=0.3u ng=1
XMPDn  PD  PDB   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* FCB = not EN_FC, FCI = not FCB: each drives only two small switch gates.
XMFCBp FCB EN_FC VDD VDD sg13_lv_pmos w=1.0u l=0.3u ng=1
XMFCBn FCB EN_FC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFCp  FCI FCB   VDD VDD sg13_lv_pmos w=1.0u l=0.3u ng=1
XMFCn  FCI FCB   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- LNA gate feed ----
* 20 kohm keeps the RF gate unloaded (its noise current is filtered by the gate node's
* capacitance); 260 ohm/sq: l = (20k - 2*70)/260 * 0.5u = 38.2u.
XRG VBN G VSS rppd w=0.5u l=38.2u
* FC bypass: VBN sits at 0.45-0.6 V, where a lone NMOS (gate at VDD) has little overdrive
* at ss_cold, so a transmission gate; 0.5u each keeps its added capacitance on G about 1 fF
* per side while its on-resistance (a few kohm) stays well below 20 kohm.
XMGFn VBN FCI G VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGFp VBN FCB G VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* PD clamp of G (LNA off): the smallest useful NMOS, less than 1 fF on the RF node; in
* power down it holds G at VSS against the rppd from an unbiased VBN.
XMGC  G PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* No decoupling cap on VBN: VBN is the replica diode's node (about 1/gm of a few kohm), so
* a cap there only adds its own time constant to the wake-up; G's capacitance with the
* 20 kohm already filters the replica's noise.

* ---- tail gate filter ----
* 50 kohm with 2 pF to VDD: 100 ns, a pole at 1.6 MHz on the tail line;
* l = (50k - 2*70)/260 * 0.5u = 95.9u.
XRP VBPR VBP VSS rppd w=0.5u l=95.9u
* 2 pF: cap_cmim 36.5u x 36.5u at 1.5 fF/um2. To VDD so that supply steps move the tail
* gate with the tail source.
XCP VBP VDD cap_cmim w=36.5u l=36.5u
* FC bypass: VBP sits at 0.53 V (ss_cold) to 0.8 V, where a PMOS alone would not conduct, so a
* transmission gate. Sized for a small charge-injection step when FC opens: the NMOS and PMOS
* inject opposite charges (step -0.08 mV at tt, -0.10 mV at ss_cold on 2 pF with the real bias,
* char/pwr pwr_fc), and 2u/0.13u each keeps Ron well below the 50 kohm it bypasses: VBP lags
* VBPR by at most 36 mV (tt) and 91 mV (ss_cold) while the bias line slews.
XMPFn VBPR FCI VBP VSS sg13_lv_nmos w=2.0u l=0.13u ng=1
XMPFp VBPR FCB VBP VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
* PD clamp of VBP to VDD (tail off). Off in operation with VDD-VBP across it: l=0.3u keeps
* its leakage into the 50 kohm node negligible.
XMPC  VBP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1

* ---- estimated wire loads (until drawn) ----
XCw1 PD   VSS cparasitic c=5f
XCw2 PDB  VSS cparasitic c=5f
XCw3 FCI  VSS cparasitic c=5f
XCw4 FCB  VSS cparasitic c=5f
XCw5 VBP  VSS cparasitic c=5f
XCw6 VBPR VSS cparasitic c=5f
XCw7 G    VSS cparasitic c=2f
.ends ilorcn_pwr
