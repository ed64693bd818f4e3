*------------------------------------------------------------------------------
* ilorcn_bias_vr.spice   V/R replica of the tail: MR and the R_R string
*------------------------------------------------------------------------------
* V/R replica: MR and R_R
.subckt ilorcn_bias_vr VDD VSS G X
* MR: one unit of MT (16u/0.5u); R_R: 20 RL segments (1.7u x 3.1u) in series, so
* I_tail = 14*VREF/R_R and I_tail*RL = (14/20)*(2/3)*VDD = 0.56 V at 1.2 V, free of process and
* temperature (RL/R_R = 1/20 by construction); I_R ~ 78 uA.
XMR X G VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
XRR1  X    r1   VSS rppd w=1.7u l=3.1u
XRR2  r1   r2   VSS rppd w=1.7u l=3.1u
XRR3  r2   r3   VSS rppd w=1.7u l=3.1u
XRR4  r3   r4   VSS rppd w=1.7u l=3.1u
XRR5  r4   r5   VSS rppd w=1.7u l=3.1u
XRR6  r5   r6   VSS rppd w=1.7u l=3.1u
XRR7  r6   r7   VSS rppd w=1.7u l=3.1u
XRR8  r7   r8   VSS rppd w=1.7u l=3.1u
XRR9  r8   r9   VSS rppd w=1.7u l=3.1u
XRR10 r9   r10  VSS rppd w=1.7u l=3.1u
XRR11 r10  r11  VSS rppd w=1.7u l=3.1u
XRR12 r11  r12  VSS rppd w=1.7u l=3.1u
XRR13 r12  r13  VSS rppd w=1.7u l=3.1u
XRR14 r13  r14  VSS rppd w=1.7u l=3.1u
XRR15 r14  r15  VSS rppd w=1.7u l=3.1u
XRR16 r15  r16  VSS rppd w=1.7u l=3.1u
XRR17 r16  r17  VSS rppd w=1.7u l=3.1u
XRR18 r17  r18  VSS rppd w=1.7u l=3.1u
XRR19 r18  r19  VSS rppd w=1.7u l=3.1u
XRR20 r19  VSS  VSS rppd w=1.7u l=3.1u
.ends ilorcn_bias_vr
