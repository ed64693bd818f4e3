* pwr_leak: ilorcn_pwr alone in power down (EN_PD = 1, EN_FC = 0), settled.
* The bias lines are held by fixed sources at the values the bias block gives them when it is
* off (cells/ilorcn_bias_ref.spice with PD = 1: IBN sources nothing, so the replica leaves VBN at 0;
* VBPR is pulled to VDD). PD and PDB carry a 7 um x 7 um cap_cmim each (about 75 fF) for the
* bias block's gating gates. Prints the cell's supply current from VDD (pwr_leak_ua), the
* current the VBPR source gives (pwr_leak_vbpr_ua) and their sum, in uA, averaged over 1 us
* after 1 us of settling.
.options method=gear reltol=1e-4
.include ../../cells/ilorcn_pwr.spice
VDD vdd 0 {vdd}
* logic inputs straight from sources (no input current flows into a gate)
Vpd enpd 0 {vdd}
Vfc enfc 0 0
* the bias block's off state
Vvbn vbn 0 0
Vvbpr vbpr 0 {vdd}
Xp vdd 0 enpd enfc pd pdb vbn g vbpr vbp ilorcn_pwr
XCl1 pd 0 cap_cmim w=7u l=7u
XCl2 pdb 0 cap_cmim w=7u l=7u
.save i(VDD) i(Vvbpr) v(g) v(vbp) v(pd) v(pdb)
.control
tran 1n 2u
meas tran ivdd avg i(VDD) from=1u to=2u
meas tran ivbpr avg i(Vvbpr) from=1u to=2u
let pwr_leak_ua = -ivdd*1e6
let pwr_leak_vbpr_ua = -ivbpr*1e6
let pwr_leak_total_ua = -(ivdd+ivbpr)*1e6
echo "pwr_leak_ua = $&pwr_leak_ua"
echo "pwr_leak_vbpr_ua = $&pwr_leak_vbpr_ua"
echo "pwr_leak_total_ua = $&pwr_leak_total_ua"
* the clamped states: G at VSS, VBP at VDD, PD = 1, PDB = 0
meas tran pwr_leak_g_v find v(g) at=2u
meas tran pwr_leak_vbp_v find v(vbp) at=2u
meas tran pwr_leak_pd_v find v(pd) at=2u
meas tran pwr_leak_pdb_v find v(pdb) at=2u
.endc
.end
