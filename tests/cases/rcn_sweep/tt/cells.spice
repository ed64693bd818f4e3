* headers of the cells of an rcn_sweep run (tt, extracted), bodies left out
* sg13g2_tielo, extracted by Magic
.subckt sg13g2_tielo L_LO VDD VSS
.ends
* ilorcn_lna, extracted by the project
.subckt ilorcn_lna IN G S D IBN VBN VSS
.ends
* ilorcn_quad, extracted by the project
.subckt ilorcn_quad SA SB LOP LON IFP IFN VDD
.ends
* ilorcn_bias_ref, extracted by the project
.subckt ilorcn_bias_ref VDD VDDSU VSS PD PDB IBN VBPR X
.ends
* ilorcn_bias_vr, extracted by the project
.subckt ilorcn_bias_vr VDD VSS G X
.ends
.subckt ilorcn_mixio CT IFP IFN VBP VDD VSS
.ends
.subckt ilorcn_pwr VDD VSS EN_PD EN_FC PD PDB VBN G VBPR VBP
.ends
