*------------------------------------------------------------------------------
* ilorcn_bias.spice   Bias: the reference and the V/R replica wired together
*------------------------------------------------------------------------------
* Not a leaf cell: its two parts are the drawn leaf cells ilorcn_bias_ref and ilorcn_bias_vr
* (cells/ilorcn_bias_ref.spice, cells/ilorcn_bias_vr.spice), which the simulation set-up supplies;
* decks and ilorcn_analog include this file.
* ilorcn_bias: constant-gm reference, its start-up, the LNA replica current IBN and the
* V/R tail generator that drives the tail's gate line VBPR.
* PD=1/PDB=0: everything off, VBPR pulled to VDD (tail off), IBN sources nothing.
.subckt ilorcn_bias VDD VDDSU VSS PD PDB IBN VBPR
* two cells, so that the V/R loop can be broken (between the amplifier's output VBPR and the
* gate of MR) by the loop-gain bench; X is the replica's drain, the amplifier's sensed input.
Xref VDD VDDSU VSS PD PDB IBN VBPR X ilorcn_bias_ref
Xvr  VDD VSS VBPR X ilorcn_bias_vr
.ends ilorcn_bias
