#------------------------------------------------------------------------------
# nf_case.py   Writes the nf command's known-answer files
#------------------------------------------------------------------------------
# Run from tests/cases: python3 nf_case.py. The files are wrdata tables as benches/nf.sp writes
# them, with one comment line first.
#
# Sidebands LO-IF and LO+IF carry channel currents of 4 and 8 mA per source volt (the coil
# currents are twice that) and RF-path noise factors 2 and 3; v(rfin) is 0.5 V, z_if 1 kohm, and
# the tail carries 1.2 mA, so the linear input at LO+5 MHz is 1.2 mA/(2*16 mS) = 37.5 mV.
# The weights are 1:4, so F_RF = (2 + 4*3)/5 = 2.8. The IF-band noise is 7.2 (5 MHz) and 17.2
# (1 MHz) times the source's own output noise, so F is 10 (10 dB) and 20 (13.0103 dB).
import math

K, T0, RS, LO = 1.380649e-23, 290.0, 50.0, 5.495e9
H_LOW, H_HIGH, F_LOW, F_HIGH, V_IN, Z_IF, I_TAIL = 4e-3, 8e-3, 2.0, 3.0, 0.5, 1000.0, 1.2e-3
F_IF_PART = {1e6: 17.2, 5e6: 7.2}
HEAD = "# written by tests/cases/nf_case.py\n"

source = (2 / math.pi * Z_IF) ** 2 * 4 * K * T0 * RS * (H_LOW ** 2 + H_HIGH ** 2)
rf_rows, noise_rf_rows = [], []
for f_if in (1e6, 5e6):
    for f, h, factor in ((LO - f_if, H_LOW, F_LOW), (LO + f_if, H_HIGH, F_HIGH)):
        rf_rows.append((f, f" {f:.6e} {V_IN:.12e} 0 {h:.12e} 0 {2 * h:.12e} 0 {I_TAIL:.12e} 0\n"))
        inoise = math.sqrt((factor - 1) * 4 * K * T0 * RS)
        noise_rf_rows.append((f, f" {f:.6e} {inoise:.12e}\n"))
with open("nf_ac_rf.dat", "w") as out:
    out.write(HEAD + " frequency v_rfin v_rfin i_ch i_ch i_coil i_coil i_tail i_tail\n")
    out.writelines(row for _, row in sorted(rf_rows))
with open("nf_noise_rf.dat", "w") as out:
    out.write(HEAD + " frequency inoise_spectrum\n")
    out.writelines(row for _, row in sorted(noise_rf_rows))
with open("nf_noise_if.dat", "w") as out:
    out.write(HEAD + " frequency onoise_spectrum\n")
    for f_if, part in sorted(F_IF_PART.items()):
        out.write(f" {f_if:.6e} {math.sqrt(part * source):.12e}\n")
with open("nf_z_if.dat", "w") as out:
    out.write(HEAD + " frequency z_if z_if\n")
    for f_if in sorted(F_IF_PART):
        out.write(f" {f_if:.6e} {Z_IF:.12e} 0\n")
