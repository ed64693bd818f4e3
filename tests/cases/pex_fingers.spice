* pex_fingers.spice: a hand-written extraction in the form Magic gives, for tests/test_pex_merge.py
* three fingers of one NMOS (the middle one with drain and source exchanged), one finger of
* another width on the same nets, a shorted dummy in two fingers, a resistor and wiring capacitors
.subckt cell D G S VDD VSS
X0 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=0.13u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.3u pre_layout=0
X5 VDD VDD VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=2u w=1u l=0.3u pre_layout=0
X6 D VDD VSS rppd w=0.5u l=2u
Cw0 D G 4.0e-17
Cw1 G S 2.9e-16
.ends cell
