*------------------------------------------------------------------------------
* ilorcn_coils.spice   Lumped coils and the RCN transformer, Q = 10
*------------------------------------------------------------------------------
* Every coil has a series R = w0*L/Q with Q = 10 at 5.5 GHz (w0*0.1 = 3.4558e9 ohm/H) and a
* shunt capacitance estimate of 5 fF per nH across each winding. These are the only ideal L, R,
* C and K of the macro; they stay outside the drawn core.

* ---- Series gate coil Lg (RFIN side A, IN side B)
.subckt ilorcn_lg A B l=1.4n
.param rq={3.4558e9*l} cp={5e-15*l/1e-9}
L1 A n1 {l}
R1 n1 B {rq}
C1 A B {cp}
.ends ilorcn_lg

* ---- Source degeneration coil Ls (M1 source side A, ground side B)
.subckt ilorcn_ls A B l=1.9n
.param rq={3.4558e9*l} cp={5e-15*l/1e-9}
L1 A n1 {l}
R1 n1 B {rq}
C1 A B {cp}
.ends ilorcn_ls

* ---- RCN transformer balun: primary P1 (VDD) - P2 (drain D); centre-tapped secondary SA - CT - SB.
* l1: primary. 3.0n sets R_LNA, and with it the channel current, as high as a linear input
*   I_tail/(2*X_ch) of 35 mV at the slow corners allows.
* l2: whole secondary, SA to SB, halves coupled. 1.55n resonates the quad's input (192u/0.3u
*   switches, state A) at 5.5 GHz.
* kab: coupling between the two secondary halves, 0.4 estimated for a symmetric centre-tapped
*   spiral (halves on opposite sides of the octagon, crossing once per turn).
*   Each half is l2/(2*(1+kab)), so that the whole secondary SA-SB is exactly l2.
* k: primary to the WHOLE secondary; each half then couples to the primary with
*   kh = k*sqrt((1+kab)/2), which keeps the K matrix physical (positive) for every k <= 1.
* Loss: primary R = w0*l1/10; each half R = w0*(l2/2)/10, so the whole secondary has Q = 10.
.subckt ilorcn_xfmr P1 P2 SA CT SB l1=3.0n l2=1.8n k=0.5 kab=0.4
.param lh={l2/(2*(1+kab))} kh={k*sqrt((1+kab)/2)}
.param r1q={3.4558e9*l1} r2q={3.4558e9*l2/2}
.param cp1={5e-15*l1/1e-9} cp2={5e-15*l2/1e-9}
L1 P1 n1 {l1}
R1 n1 P2 {r1q}
C1 P1 P2 {cp1}
L2a SA na {lh}
R2a na CT {r2q}
L2b CT nb {lh}
R2b nb SB {r2q}
C2 SA SB {cp2}
K1a L1 L2a {kh}
K1b L1 L2b {kh}
Kab L2a L2b {kab}
.ends ilorcn_xfmr
