#------------------------------------------------------------------------------
# test_meas.py   Tests of the measurement code
#------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import ilorcn_meas as m  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_LO, F_RF, F_IF = 5.495e9, 5.500e9, 5e6


def mixer_wave(rf_amp=1e-3, if_amp=10e-3, start=0.0, length=200e-9, dt=2e-12):
    t = start + np.arange(int(round(length / dt))) * dt
    rf = rf_amp * np.cos(2 * np.pi * F_RF * t + 0.3) + 2e-3 * np.cos(2 * np.pi * F_LO * t)
    diff = if_amp * np.sin(2 * np.pi * F_IF * t + 1.1)
    cm = 0.28 + 0.01 * np.cos(2 * np.pi * 1e9 * t)
    return t, rf, cm + diff / 2, cm - diff / 2


# ---- coherent DFT gain

def test_tone_known_amplitude_and_phase():
    t = np.arange(100000) * 2e-12
    x = 0.3 * np.cos(2 * np.pi * F_RF * t - 0.7) + 0.1
    amp = m.tone(t, x, F_RF, 0.0, 200e-9)
    assert abs(abs(amp) - 0.3) < 1e-9
    assert abs(np.angle(amp) + 0.7) < 1e-9


def test_gain_known_answer_20db():
    t, rf, ifp, ifn = mixer_wave()
    assert m.gain_db(t, rf, ifp, ifn, F_RF, F_IF, 0.0, 200e-9) == pytest.approx(20.0, abs=1e-6)


def test_gain_catches_factor_of_two():
    t, rf, ifp, ifn = mixer_wave(if_amp=20e-3)
    assert m.gain_db(t, rf, ifp, ifn, F_RF, F_IF, 0.0, 200e-9) == pytest.approx(26.0206, abs=1e-3)


def test_gain_is_differential_not_common_mode():
    # The IF is antiphase on the two nodes, so a sum in place of the difference finds no tone.
    t, rf, ifp, ifn = mixer_wave()
    assert m.gain_db(t, rf, ifn, ifp, F_RF, F_IF, 0.0, 200e-9) == pytest.approx(20.0, abs=1e-6)
    with pytest.raises(m.MeasError, match="no tone"):
        m.gain_db(t, rf, ifp, ifp, F_RF, F_IF, 0.0, 200e-9)


def test_gain_window_inside_longer_run():
    t, rf, ifp, ifn = mixer_wave(start=0.0, length=300e-9)
    assert m.gain_db(t, rf, ifp, ifn, F_RF, F_IF, 100e-9, 200e-9) == pytest.approx(20.0, abs=1e-6)


def test_tone_ignores_what_comes_before_the_window():
    # The amplitude steps from 1 to 2 exactly at the window's start, and only the 2 may count.
    t = np.arange(150000) * 2e-12
    x = np.where(t < 100e-9, 1.0, 2.0) * np.cos(2 * np.pi * F_RF * t)
    assert abs(m.tone(t, x, F_RF, 100e-9, 200e-9)) == pytest.approx(2.0, abs=1e-6)
    assert abs(m.tone(t, x, F_RF, 0.0, 100e-9)) == pytest.approx(1.0, abs=1e-6)


def test_incoherent_window_fails():
    t, rf, ifp, ifn = mixer_wave()
    with pytest.raises(m.MeasError, match="whole number"):
        m.gain_db(t, rf, ifp, ifn, F_RF, F_IF, 0.0, 150e-9)


def test_window_outside_data_fails():
    t, rf, ifp, ifn = mixer_wave(length=100e-9)
    with pytest.raises(m.MeasError, match="not covered"):
        m.gain_db(t, rf, ifp, ifn, F_RF, F_IF, 0.0, 200e-9)


def test_nonuniform_grid_fails():
    t, rf, ifp, ifn = mixer_wave()
    t = t.copy()
    t[1000] += 1e-12
    with pytest.raises(m.MeasError, match="uniform"):
        m.gain_db(t, rf, ifp, ifn, F_RF, F_IF, 0.0, 200e-9)


def test_undersampled_tone_fails():
    t = np.arange(2000) * 100e-12
    with pytest.raises(m.MeasError, match="Nyquist"):
        m.tone(t, np.cos(2 * np.pi * F_RF * t), F_RF, 0.0, 200e-9)


# ---- files and command line

def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_wrdata_complex_columns():
    data = m.read_wrdata(CASES / "sp_two_port.dat")
    assert data["s_2_1"][0] == pytest.approx(2.0 + 0.0j)
    assert np.iscomplexobj(data["s_1_1"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasError):
        m.read_wrdata(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(m.MeasError, match="numeric"):
        m.read_wrdata(write(tmp_path, "g.dat", " time v(a)\n 0 1\n 1e-12 nan0x\n"))
    with pytest.raises(m.MeasError, match="columns"):
        m.read_wrdata(write(tmp_path, "c.dat", " time v(a) v(b)\n 0 1 2\n 1e-12 1\n"))
    with pytest.raises(m.MeasError, match="no column"):
        m.read_wrdata(write(tmp_path, "n.dat", " time v(a)\n 0 1\n 1e-12 1\n"), ["v(b)"])
    with pytest.raises(m.MeasError, match="no data"):
        m.read_wrdata(write(tmp_path, "e.dat", " time v(a)\n"))


def test_command_line_gain(tmp_path):
    t, rf, ifp, ifn = mixer_wave(length=200e-9, dt=5e-12)
    rows = "\n".join(f" {a:.12e} {b:.12e} {c:.12e} {d:.12e}" for a, b, c, d in zip(t, rf, ifp, ifn))
    path = write(tmp_path, "w.dat", " time v(rfin) v(ifp) v(ifn)\n" + rows + "\n")
    out = subprocess.run([sys.executable, str(ROOT / "meas" / "ilorcn_meas.py"), "gain", str(path), "--start", "0",
                          "--length", "200e-9", "--tone", "gain_db", str(F_RF), str(F_IF)],
                         capture_output=True, text=True, check=True).stdout
    assert abs(float(out.split("=")[1]) - 20.0) < 1e-3


def test_command_line_least_gain_in_either_order(tmp_path):
    # A 1 MHz tone at 20 dB and a 5 MHz tone at 26 dB give a least of 20 dB in either order.
    t = np.arange(int(round(1e-6 / 5e-12))) * 5e-12
    rf = 1e-3 * np.cos(2 * np.pi * 5.496e9 * t) + 1e-3 * np.cos(2 * np.pi * 5.500e9 * t)
    diff = 10e-3 * np.cos(2 * np.pi * 1e6 * t) + 20e-3 * np.cos(2 * np.pi * 5e6 * t)
    rows = "".join(f" {a:.12e} {b:.12e} {c:.12e} {-c:.12e}\n" for a, b, c in zip(t, rf, diff / 2))
    path = write(tmp_path, "two.dat", " time v(rfin) v(ifp) v(ifn)\n" + rows)
    tones = [["--tone", "gain_1mhz_db", "5.496e9", "1e6"], ["--tone", "gain_5mhz_db", "5.500e9", "5e6"]]
    for order in (tones, tones[::-1]):
        args = [sys.executable, str(ROOT / "meas" / "ilorcn_meas.py"), "gain", str(path), "--start", "0",
                "--length", "1e-6"] + order[0] + order[1]
        figures = dict(line.split(" = ") for line in subprocess.run(args, capture_output=True, text=True,
                                                                     check=True).stdout.strip().split("\n"))
        assert float(figures["gain_1mhz_db"]) == pytest.approx(20.0, abs=1e-3)
        assert float(figures["gain_5mhz_db"]) == pytest.approx(26.0206, abs=1e-3)
        assert float(figures["gain_min_db"]) == pytest.approx(20.0, abs=1e-3)


def test_command_line_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "ilorcn_meas.py"), "gain", str(tmp_path / "none.dat"),
                           "--start", "0", "--length", "2e-7", "--tone", "g", "5.5e9", "5e6"], capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout


# ---- wake-up

def wake_case(tau_i, tau_v, t_en=0.2e-6, ready_at=1.5e-6, end=4e-6):
    t = np.linspace(0, end, 40001)
    on = t >= t_en
    en = np.where(on, 1.2, 0.0)
    i = np.where(on, 1e-3 * (1 - np.exp(-(t - t_en) / tau_i)), 0.0)
    v = np.where(on, 0.28 * (1 - np.exp(-(t - t_en) / tau_v)), 0.0)
    ready = np.where(t >= t_en + ready_at, 1.2, 0.0)
    return t, en, i, v, ready


def test_wake_known_answer():
    t, en, i, v, ready = wake_case(0.1e-6, 0.2e-6)
    t_wake, t_ready, settled = m.wake(t, en, i, v, ready, 1e-3, 0.28, 1.2)
    assert settled
    assert t_wake == pytest.approx(0.2e-6 * math.log(100), rel=2e-3)
    assert t_ready == pytest.approx(1.5e-6, abs=2e-10)


def test_wake_takes_the_slower_in_either_order():
    a = m.wake(*wake_case(0.1e-6, 0.3e-6), 1e-3, 0.28, 1.2)[0]
    b = m.wake(*(lambda c: (c[0], c[1], np.where(c[0] >= 0.2e-6, 1e-3 * c[3] / 0.28, 0), 0.28 * c[2] / 1e-3, c[4]))(wake_case(0.1e-6, 0.3e-6)), 1e-3, 0.28, 1.2)[0]
    assert a == pytest.approx(0.3e-6 * math.log(100), rel=2e-3)
    assert b == pytest.approx(a, rel=1e-6)


def test_wake_counts_the_last_entry_not_the_first():
    # The IF common mode enters its band, is kicked out by 2% at 1.2 us and decays back with 0.5 us.
    t, en, i, v, ready = wake_case(0.1e-6, 0.1e-6)
    kick = np.where(t >= 1.2e-6, 0.02 * 0.28 * np.exp(-(t - 1.2e-6) / 0.5e-6), 0.0)
    t_wake = m.wake(t, en, i, v + kick, ready, 1e-3, 0.28, 1.2)[0]
    assert t_wake == pytest.approx(1.2e-6 + 0.5e-6 * math.log(2) - 0.2e-6, rel=2e-3)


def test_wake_never_settled_prints_window_end():
    t, en, i, v, ready = wake_case(0.1e-6, 10e-6)
    t_wake, _, settled = m.wake(t, en, i, v, ready, 1e-3, 0.28, 1.2)
    assert not settled and t_wake == pytest.approx(4e-6 - 0.2e-6, abs=1e-10)


def test_wake_dead_reference_is_not_awake():
    # A reference that never starts stays at zero, far from the active operating point.
    t, en, i, v, ready = wake_case(0.1e-6, 0.1e-6)
    t_wake, _, settled = m.wake(t, en, i * 0, v * 0, ready, 1e-3, 0.28, 1.2)
    assert not settled


def test_reference_takes_the_operating_point_and_must_hold():
    i = np.full(100, 5e-4)
    v = np.full(100, 0.27)
    assert m.reference(i, v) == (5e-4, 0.27)
    with pytest.raises(m.MeasError, match="LNA current"):
        m.reference(np.linspace(5e-4, 5.1e-4, 100), v)
    with pytest.raises(m.MeasError, match="common mode"):
        m.reference(i, np.linspace(0.27, 0.26, 100))
    with pytest.raises(m.MeasError):
        m.reference(i * 0, v)


def test_wake_command_line(tmp_path):
    t, en, i, v, ready = wake_case(0.1e-6, 0.2e-6)
    rows = "".join(f" {a:.9e} {b:.6e} {c:.9e} {d:.9e} {e:.6e} 1e-3 0.28\n" for a, b, c, d, e in zip(t, en, i, v, ready))
    path = write(tmp_path, "w.dat", " time v(en) i_lna v_cm v(ready) i_lna_ref v_cm_ref\n" + rows)
    out = subprocess.run([sys.executable, str(ROOT / "meas" / "ilorcn_meas.py"), "wake", str(path), "--vdd", "1.2"],
                         capture_output=True, text=True, check=True).stdout
    figures = dict(line.split(" = ") for line in out.strip().split("\n"))
    assert float(figures["t_wake_us"]) == pytest.approx(0.2 * math.log(100), rel=3e-3)
    assert float(figures["t_ready_us"]) == pytest.approx(1.5, abs=1e-3)
    assert float(figures["ready_margin_us"]) == pytest.approx(1.5 - 0.2 * math.log(100), rel=3e-3)


def test_wake_ready_falling_again_fails():
    t, en, i, v, ready = wake_case(0.1e-6, 0.1e-6)
    ready = np.where(t > 3e-6, 0.0, ready)
    with pytest.raises(m.MeasError, match="falls"):
        m.wake(t, en, i, v, ready, 1e-3, 0.28, 1.2)


def test_wake_no_enable_fails():
    t, en, i, v, ready = wake_case(0.1e-6, 0.1e-6)
    with pytest.raises(m.MeasError, match="EN"):
        m.wake(t, en * 0, i, v, ready, 1e-3, 0.28, 1.2)


# ---- stability

def mu_of(s11, s12, s21, s22):
    return float(m.mu_factor(m.two_port([1e9], [s11], [s12], [s21], [s22]))[0])


def test_mu_known_answers():
    assert mu_of(0.5, 0.0, 2.0, 0.5) == pytest.approx(2.0)
    assert mu_of(0.5, 0.1, 2.0, 0.5) == pytest.approx(0.75 / 0.675)


def test_mu_is_not_symmetric_in_s11_and_s22():
    # With S12 = 0, mu = 1/|S22|. S11 = 0.5j and S22 = 0.8 - 0.2j give 1/0.8246, swapped 1/0.5.
    assert mu_of(0.5j, 0.0, 2.0 + 1.0j, 0.8 - 0.2j) == pytest.approx(1 / abs(0.8 - 0.2j))
    assert mu_of(0.8 - 0.2j, 0.0, 2.0 + 1.0j, 0.5j) == pytest.approx(2.0)


def test_mu_complex_asymmetric_against_rollett():
    # A conditionally stable case (K < 1) must give mu < 1, an unconditionally stable one mu > 1.
    unstable = m.two_port([1e9], [0.6 + 0.5j], [0.2 - 0.1j], [3.0 + 1.0j], [0.4 - 0.6j])
    stable = m.two_port([1e9], [0.3 + 0.2j], [0.02 + 0.01j], [2.0 - 1.0j], [0.1 - 0.5j])
    assert unstable.stability[0] < 1 and m.mu_factor(unstable)[0] < 1
    assert stable.stability[0] > 1 and m.mu_factor(stable)[0] > 1


def test_mu_command_picks_the_least_in_either_order(tmp_path):
    rows = [(1e8, 0.5, 0.0, 0.0, 2.0, 0.5), (1e9, 0.5, 0.1, 0.0, 2.0, 0.5), (2e9, 0.5, 0.05, 0.0, 2.0, 0.5)]
    for order in (rows, rows[::-1]):
        order = sorted(order) if order is rows else order
        text = " frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2\n" + "".join(
            f" {f:e} {a} 0 {b} 0 {c * 0 + 2.0} 0 {d} 0\n" for f, a, b, _, c, d in order)
        path = write(tmp_path, "sp.dat", text)
        out = subprocess.run([sys.executable, str(ROOT / "meas" / "ilorcn_meas.py"), "mu", str(path), "--fmin", "1e8",
                              "--fmax", "1e10"], capture_output=True, text=True, check=True).stdout
        assert "mu_min = 1.11111" in out and "mu_min_freq_ghz = 1" in out


def test_mu_band_outside_data_fails():
    assert m.main(["mu", str(CASES / "sp_two_port.dat"), "--fmin", "2e10", "--fmax", "3e10"]) == 1


# ---- noise figure

def source_weight(h, z):
    return (2 / math.pi * abs(z) * abs(h)) ** 2 * 4 * m.K_BOLTZMANN * m.T0 * 50


def test_nf_noiseless_path_is_zero_db():
    assert m.nf_dsb_db([(0.01, 1.0), (0.01, 1.0)], 1200.0, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_nf_if_noise_equal_to_source_gives_3db():
    n_if = 2 * source_weight(0.01, 1200.0)
    assert m.nf_dsb_db([(0.01, 1.0), (0.01, 1.0)], 1200.0, n_if) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_nf_rf_path_factor_passes_through():
    assert m.nf_dsb_db([(0.01, 4.0), (0.01, 4.0)], 1200.0, 0.0) == pytest.approx(10 * math.log10(4), abs=1e-9)


def test_nf_weights_each_sideband_by_its_gain():
    # Unequal sidebands give (w1 F1 + w2 F2) / (w1 + w2) in either order.
    a = m.nf_dsb_db([(0.02, 2.0), (0.01, 8.0)], 1000.0, 0.0)
    b = m.nf_dsb_db([(0.01, 8.0), (0.02, 2.0)], 1000.0, 0.0)
    assert a == pytest.approx(10 * math.log10((4 * 2 + 1 * 8) / 5), abs=1e-9) and b == pytest.approx(a)


def test_nf_parts_add_up():
    factor, f_rf, f_if = m.nf_dsb([(0.02, 2.0), (0.01, 8.0)], 1000.0, 3 * (source_weight(0.02, 1000.0) + source_weight(0.01, 1000.0)))
    assert f_rf == pytest.approx(3.2) and f_if == pytest.approx(3.0) and factor == pytest.approx(6.2)


NF_ARGS = ["--lo", "5.495e9", "--if", "1e6", "--if", "5e6", "--main-if", "5e6"]


def nf_command(ac_rf=CASES / "nf_ac_rf.dat", noise_rf=CASES / "nf_noise_rf.dat", noise_if=CASES / "nf_noise_if.dat",
               z_if=CASES / "nf_z_if.dat"):
    args = [sys.executable, str(ROOT / "meas" / "ilorcn_meas.py"), "nf", "--ac-rf", str(ac_rf), "--noise-rf",
            str(noise_rf), "--noise-if", str(noise_if), "--z-if", str(z_if)] + NF_ARGS
    return subprocess.run(args, capture_output=True, text=True)


def test_nf_command_line_known_answer():
    # The case (tests/cases/nf_case.py) has channel currents of 4 and 8 mA/V, coil currents twice
    # that, RF factors 2 and 3 and IF parts 7.2 and 17.2. F is 10 at 5 MHz and 20 at 1 MHz, and the
    # implied gain is (2/pi) 1k 8m / 0.5.
    done = nf_command()
    assert done.returncode == 0, done.stderr
    figures = {k: float(v) for k, v in (line.split(" = ") for line in done.stdout.strip().split("\n"))}
    assert figures["nf_dsb_db"] == pytest.approx(10.0, abs=1e-4)
    assert figures["nf_dsb_5mhz_db"] == pytest.approx(10.0, abs=1e-4)
    assert figures["nf_dsb_1mhz_db"] == pytest.approx(10 * math.log10(20), abs=1e-4)
    assert figures["f_rf_part_1mhz"] == pytest.approx(2.8, abs=1e-6)
    assert figures["f_if_part_5mhz"] == pytest.approx(7.2, abs=1e-6)
    assert figures["gain_implied_db"] == pytest.approx(20 * math.log10(2 / math.pi * 1000 * 8e-3 / 0.5), abs=1e-4)
    assert figures["x_ch_ms"] == pytest.approx(16.0) and figures["x_coil_ms"] == pytest.approx(32.0)
    assert figures["i_tail_ma"] == pytest.approx(1.2) and figures["vlin_mv"] == pytest.approx(37.5)


def test_linear_input_is_half_the_tail_over_the_channel_current():
    assert m.linear_input(1.0e-3, 12.5e-3) == pytest.approx(0.04, rel=1e-12)
    assert m.linear_input(1.0e-3, -12.5e-3j) == pytest.approx(0.04, rel=1e-12)
    assert m.linear_input(2.0e-3, 12.5e-3) == pytest.approx(2 * m.linear_input(1.0e-3, 12.5e-3))
    for i_tail, x_ch in ((0.0, 1e-2), (-1e-3, 1e-2), (1e-3, 0.0), (float("nan"), 1e-2)):
        with pytest.raises(m.MeasError):
            m.linear_input(i_tail, x_ch)


def test_nf_command_line_missing_or_garbled_file_fails(tmp_path):
    done = nf_command(noise_if=tmp_path / "absent.dat")
    assert done.returncode != 0 and "nf_dsb_db" not in done.stdout
    garbled = write(tmp_path, "z.dat", " frequency z_if z_if\n 1e6 1000 0\n 5e6 1OOO 0\n")
    done = nf_command(z_if=garbled)
    assert done.returncode != 0 and "nf_dsb_db" not in done.stdout
    no_channel = write(tmp_path, "ac.dat", (CASES / "nf_ac_rf.dat").read_text().replace("i_ch i_ch", "i_d i_d"))
    done = nf_command(ac_rf=no_channel)
    assert done.returncode != 0 and "nf_dsb_db" not in done.stdout
    no_tail = write(tmp_path, "ac_tail.dat", (CASES / "nf_ac_rf.dat").read_text().replace("i_tail i_tail", "i_x i_x"))
    done = nf_command(ac_rf=no_tail)
    assert done.returncode != 0 and "nf_dsb_db" not in done.stdout


def test_noise_factor_known_answer():
    assert m.noise_factor(math.sqrt(4 * m.K_BOLTZMANN * m.T0 * 50)) == pytest.approx(2.0)


def test_nf_rejects_missing_sideband_and_bad_values():
    with pytest.raises(m.MeasError):
        m.nf_dsb_db([(0.01, 1.0)], 1200.0, 0.0)
    with pytest.raises(m.MeasError):
        m.nf_dsb_db([(0.0, 1.0), (0.01, 1.0)], 1200.0, 0.0)
    with pytest.raises(m.MeasError):
        m.nf_dsb_db([(0.01, 1.0), (0.01, 1.0)], 1200.0, float("nan"))
    with pytest.raises(m.MeasError):
        m.noise_factor(-1.0)
