* mos_leak: off-state leakage of the kit's lv MOS against channel length
*------------------------------------------------------------------------------
* mos_leak.sp   Off-state leakage of sg13_lv_nmos and sg13_lv_pmos
*------------------------------------------------------------------------------
* One device of w=1u per length, Vgs = 0 and |Vds| = VDD, source and bulk joined, each on its
* own supply. Prints the drain current averaged over 20-50 ns, in nA per um of width.
.options method=gear reltol=1e-4

* NMOS, drain at VDD
Vn1 dn1 0 {vdd}
Vn2 dn2 0 {vdd}
Vn3 dn3 0 {vdd}
XN1 dn1 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XN2 dn2 0 0 0 sg13_lv_nmos w=1u l=0.3u  ng=1
XN3 dn3 0 0 0 sg13_lv_nmos w=1u l=0.5u  ng=1

* PMOS, source and bulk at VDD, drain at 0
Vp1 sp1 0 {vdd}
Vp2 sp2 0 {vdd}
Vp3 sp3 0 {vdd}
XP1 0 sp1 sp1 sp1 sg13_lv_pmos w=1u l=0.13u ng=1
XP2 0 sp2 sp2 sp2 sg13_lv_pmos w=1u l=0.3u  ng=1
XP3 0 sp3 sp3 sp3 sg13_lv_pmos w=1u l=0.5u  ng=1

.save i(Vn1) i(Vn2) i(Vn3) i(Vp1) i(Vp2) i(Vp3)
.control
tran 1n 50n
meas tran n1 avg i(Vn1) from=20n to=50n
meas tran n2 avg i(Vn2) from=20n to=50n
meas tran n3 avg i(Vn3) from=20n to=50n
meas tran p1 avg i(Vp1) from=20n to=50n
meas tran p2 avg i(Vp2) from=20n to=50n
meas tran p3 avg i(Vp3) from=20n to=50n
let leak_n013_na_um = -n1*1e9
let leak_n030_na_um = -n2*1e9
let leak_n050_na_um = -n3*1e9
let leak_p013_na_um = -p1*1e9
let leak_p030_na_um = -p2*1e9
let leak_p050_na_um = -p3*1e9
echo "leak_n013_na_um = $&leak_n013_na_um"
echo "leak_n030_na_um = $&leak_n030_na_um"
echo "leak_n050_na_um = $&leak_n050_na_um"
echo "leak_p013_na_um = $&leak_p013_na_um"
echo "leak_p030_na_um = $&leak_p030_na_um"
echo "leak_p050_na_um = $&leak_p050_na_um"
.endc
.end
