*------------------------------------------------------------------------------
* ilorcn_mixio.spice   Mixer tail with its V/R reference, loads, CT cap
*------------------------------------------------------------------------------
.subckt ilorcn_mixio CT IFP IFN VBP GR X VDD VSS

* tail and its reference unit, one PMOS array
* MT is 14 units of MR in two halves on either side of MR, so the array's centroid is MR's and
* I_tail = 14*I_R holds to layout matching. L = 0.5u for output resistance, matching and low
* off-state leakage in power-down. 1.05 mA at tt.
* GR is MR's gate, joined to VBPR at the level above: a bench can break the V/R loop there.
XMTa  CT   VBP  VDD  VDD  sg13_lv_pmos  w=112u  l=0.5u  ng=14
XMTb  CT   VBP  VDD  VDD  sg13_lv_pmos  w=112u  l=0.5u  ng=14
XMR   X    GR   VDD  VDD  sg13_lv_pmos  w=16u   l=0.5u  ng=2

* centre-tap decoupling, about 30 ohm at 5.5 GHz
XCct  CT   VSS  cap_cmim  w=25u  l=25u

* IF loads and R_R, one interleaved row of equal rppd units
* R_R is 20 units in series, so I_tail*RL = (14/20)*VREF with VREF = (2/3)*VDD, free of process
* and temperature: an IF common mode of I_tail*RL/2 = 0.28 V at 1.2 V. 514 ohm a unit: the V/R tail falls as RL rises, so the gain
* grows at a fixed IF common mode while the switches carry less flicker-making current.
XRLP  IFP  VSS  VSS  rppd  w=1.7u  l=3.1u
XRLN  IFN  VSS  VSS  rppd  w=1.7u  l=3.1u
XRR1  X    r1   VSS  rppd  w=1.7u  l=3.1u
XRR2  r1   r2   VSS  rppd  w=1.7u  l=3.1u
XRR3  r2   r3   VSS  rppd  w=1.7u  l=3.1u
XRR4  r3   r4   VSS  rppd  w=1.7u  l=3.1u
XRR5  r4   r5   VSS  rppd  w=1.7u  l=3.1u
XRR6  r5   r6   VSS  rppd  w=1.7u  l=3.1u
XRR7  r6   r7   VSS  rppd  w=1.7u  l=3.1u
XRR8  r7   r8   VSS  rppd  w=1.7u  l=3.1u
XRR9  r8   r9   VSS  rppd  w=1.7u  l=3.1u
XRR10 r9   r10  VSS  rppd  w=1.7u  l=3.1u
XRR11 r10  r11  VSS  rppd  w=1.7u  l=3.1u
XRR12 r11  r12  VSS  rppd  w=1.7u  l=3.1u
XRR13 r12  r13  VSS  rppd  w=1.7u  l=3.1u
XRR14 r13  r14  VSS  rppd  w=1.7u  l=3.1u
XRR15 r14  r15  VSS  rppd  w=1.7u  l=3.1u
XRR16 r15  r16  VSS  rppd  w=1.7u  l=3.1u
XRR17 r16  r17  VSS  rppd  w=1.7u  l=3.1u
XRR18 r17  r18  VSS  rppd  w=1.7u  l=3.1u
XRR19 r18  r19  VSS  rppd  w=1.7u  l=3.1u
XRR20 r19  VSS  VSS  rppd  w=1.7u  l=3.1u

.ends ilorcn_mixio
