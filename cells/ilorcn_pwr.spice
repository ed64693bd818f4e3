*------------------------------------------------------------------------------
* ilorcn_pwr.spice   Power-down clamps, fast-charge bypasses, bias-line filters
*------------------------------------------------------------------------------
* The inverters' PMOS are 0.3u long and their NMOS 0.13u, the lengths of least off-state leakage
* at ff_hot: the kit's lv PMOS leaks 7.8 nA/um at 0.13u and 1.2 at 0.3u, its lv NMOS 3.6 nA/um at
* 0.13u and 19 at 0.3u. None of them is in a fast path (the sequencer runs at 20 MHz).
* Each long rppd is drawn as straight pieces in series, so that the cell is no taller than its
* cap. Every piece carries its own two heads of 70 ohm (rzspec/w), which the lengths include.
.subckt ilorcn_pwr VDD VSS EN_PD EN_FC PD PDB VBN G VBPR VBP

* polarity inverters
* PD and PDB also drive the bias block's gating gates (tens of fF with wiring): 1u/0.5u gives
* edges of a few ns, far below one 50 ns clock. FCB and FCI each drive two small switch gates.
XMPDBp  PDB  EN_PD  VDD  VDD  sg13_lv_pmos  w=1.0u  l=0.3u   ng=1
XMPDBn  PDB  EN_PD  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMPDp   PD   PDB    VDD  VDD  sg13_lv_pmos  w=1.0u  l=0.3u   ng=1
XMPDn   PD   PDB    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMFCBp  FCB  EN_FC  VDD  VDD  sg13_lv_pmos  w=1.0u  l=0.3u   ng=1
XMFCBn  FCB  EN_FC  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMFCp   FCI  FCB    VDD  VDD  sg13_lv_pmos  w=1.0u  l=0.3u   ng=1
XMFCn   FCI  FCB    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* LNA gate feed, 20 kohm in two pieces
* 20 kohm keeps the RF gate unloaded (its noise current is filtered by the gate node's
* capacitance). l = (20k - 4*70)/260 * 0.5u / 2 = 18.96u a piece.
XRG1    G         GATE_MID  VSS  rppd  w=0.5u  l=18.96u
XRG2    GATE_MID  VBN       VSS  rppd  w=0.5u  l=18.96u

* gate feed bypass
* VBN sits at 0.45-0.6 V, where a lone NMOS (gate at VDD) has little overdrive at ss_cold, so a
* transmission gate. 0.5u each keeps its added capacitance on G about 1 fF per side while its
* on-resistance (a few kohm) stays well below 20 kohm.
XMGFn   VBN  FCI  G  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMGFp   VBN  FCB  G  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* G clamp
* The smallest useful NMOS, under 1 fF on the RF node. In power down it holds G at VSS against the
* rppd from an unbiased VBN.
XMGC    G  PD  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* No decoupling cap on VBN. VBN is the replica diode's node (about 1/gm of a few kohm), so a cap
* there only adds its own time constant to the wake-up, and G's capacitance with the 20 kohm
* already filters the replica's noise.

* tail gate filter, 50 kohm in four pieces with 2 pF to VDD
* 100 ns, a pole at 1.6 MHz on the tail line. l = (50k - 8*70)/260 * 0.5u / 4 = 23.77u a piece.
XRP1    VBPR       TAIL_MID1  VSS  rppd  w=0.5u  l=23.77u
XRP2    TAIL_MID1  TAIL_MID2  VSS  rppd  w=0.5u  l=23.77u
XRP3    TAIL_MID2  TAIL_MID3  VSS  rppd  w=0.5u  l=23.77u
XRP4    TAIL_MID3  VBP        VSS  rppd  w=0.5u  l=23.77u
* 36.5u x 36.5u at 1.5 fF/um2. To VDD so that supply steps move the tail gate with the tail source.
XCP     VBP  VDD  cap_cmim  w=36.5u  l=36.5u

* tail filter bypass
* VBP sits at 0.53 V (ss_cold) to 0.8 V, where a PMOS alone would not conduct, so a transmission
* gate. The NMOS and PMOS inject opposite charges when FC opens (step -0.08 mV at tt, -0.10 mV at
* ss_cold on 2 pF with the real bias), and 2u/0.13u each keeps Ron well below the 50 kohm it
* bypasses: VBP lags VBPR by at most 36 mV (tt) and 91 mV (ss_cold) while the bias line slews.
XMPFn   VBPR  FCI  VBP  VSS  sg13_lv_nmos  w=2.0u  l=0.13u  ng=1
XMPFp   VBPR  FCB  VBP  VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1

* VBP clamp to VDD, tail off
* Off in operation with VDD-VBP across it: l=0.3u keeps its leakage into the 50 kohm node small.
XMPC    VBP  PDB  VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.3u  ng=1
.ends ilorcn_pwr
