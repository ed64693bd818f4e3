#------------------------------------------------------------------------------
# test_model_meas.py   Tests of the model bench's measurement code
#------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import ilorcn_model as model  # noqa: E402
import ilorcn_twotone as tt  # noqa: E402
from ilorcn_meas import K_BOLTZMANN, T0, MeasError  # noqa: E402

F1, F2 = 5.49e9, 5.51e9
F_LO = 5.495e9


def write(path, scale, columns):
    names = [scale[0]] + list(columns)
    rows = np.column_stack([scale[1]] + [np.asarray(v) for v in columns.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def write_complex(path, freq, columns):
    """An .ac wrdata file: each complex vector as two columns under one name."""
    names, values = ["frequency"], [freq]
    for name, value in columns.items():
        names += [name, name]
        values += [np.real(value), np.imag(value)]
    rows = np.column_stack(values)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


# ---- LNA stage

def lna_files(tmp_path, g_n, h_in, inoise, a_lna, e1, e2):
    """A transconductor whose Norton current is g_n*(x - k x^3), k set by the intercept a_lna."""
    k = 4 / (3 * a_lna ** 2)
    freq = np.array([5.49e9, 5.50e9, 5.51e9])
    write_complex(tmp_path / "ac.dat", freq, {"i_n": g_n * np.exp(0.3j) * np.ones(3), "v_rfin": h_in * np.ones(3)})
    write(tmp_path / "noise.dat", ("frequency", freq), {"inoise_spectrum": inoise * np.ones(3)})
    dt, length = 5e-12, 100e-9
    t = np.arange(int(round(length / dt)) + 1) * dt
    x = e1 * np.cos(2 * np.pi * F1 * t + 0.4) + e2 * np.cos(2 * np.pi * F2 * t - 1.0)
    write(tmp_path / "tran.dat", ("time", t), {"v(rf)": x, "v(rfin)": h_in * x, "i_n": g_n * (x - k * x ** 3)})
    return tmp_path / "ac.dat", tmp_path / "noise.dat", tmp_path / "tran.dat"


def lna_products_files(tmp_path, g_n, a_lower, a_upper, e1, e2):
    """An LNA whose product at 2f1-f2 sets the intercept a_lower and that at 2f2-f1 a_upper, as a
    transconductor with memory gives them."""
    freq = np.array([5.49e9, 5.50e9, 5.51e9])
    write_complex(tmp_path / "ac.dat", freq, {"i_n": g_n * np.ones(3), "v_rfin": 0.5 * np.ones(3)})
    write(tmp_path / "noise.dat", ("frequency", freq), {"inoise_spectrum": 1e-10 * np.ones(3)})
    dt, length = 5e-12, 100e-9
    t = np.arange(int(round(length / dt)) + 1) * dt
    x = e1 * np.cos(2 * np.pi * F1 * t) + e2 * np.cos(2 * np.pi * F2 * t)
    lower = e1 * e1 * e2 / a_lower ** 2 * np.cos(2 * np.pi * (2 * F1 - F2) * t + 0.7)
    upper = e1 * e2 * e2 / a_upper ** 2 * np.cos(2 * np.pi * (2 * F2 - F1) * t - 0.2)
    write(tmp_path / "tran.dat", ("time", t), {"v(rf)": x, "v(rfin)": 0.5 * x, "i_n": g_n * (x + lower + upper)})
    return tmp_path / "ac.dat", tmp_path / "noise.dat", tmp_path / "tran.dat"


def lna_of(files):
    ac, noise, tran = files
    return model.lna_stage(model.read_wrdata(ac), model.read_wrdata(noise), model.read_wrdata(tran), (F1, F2))


def test_lna_stage_known_answers(tmp_path):
    # inoise of sqrt(4 k T0 Rs) gives F = 2; the cubic's intercept comes back from either product
    inoise = math.sqrt(4 * K_BOLTZMANN * T0 * 50)
    lna = lna_of(lna_files(tmp_path, 7.5e-3, 0.52, inoise, 0.4, tt.emf(-30), tt.emf(-30)))
    assert lna["g_n_s"] == pytest.approx(7.5e-3, rel=1e-9)
    assert lna["f_lna"] == pytest.approx(2.0, rel=1e-9)
    assert lna["a_lna_v"] == pytest.approx(0.4, rel=0.01)


def test_lna_stage_takes_the_lower_intercept_in_both_orders(tmp_path):
    # unequal tones: the products differ by the ratio of the tones, and the worse one is kept
    for e1, e2 in ((tt.emf(-28), tt.emf(-32)), (tt.emf(-32), tt.emf(-28))):
        lna = lna_of(lna_files(tmp_path, 7.5e-3, 0.5, 1e-10, 0.4, e1, e2))
        assert lna["a_lna_v"] == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("a_lower,a_upper", [(0.25, 0.5), (0.5, 0.25)])
def test_lna_stage_takes_the_lower_of_unequal_products_both_orders(tmp_path, a_lower, a_upper):
    lna = lna_of(lna_products_files(tmp_path, 7.5e-3, a_lower, a_upper, tt.emf(-30), tt.emf(-34)))
    assert lna["a_lna_v"] == pytest.approx(0.25, rel=1e-3)


def test_lna_command_fails_on_missing_or_garbled_input(tmp_path):
    ac, noise, tran = lna_files(tmp_path, 7.5e-3, 0.5, 1e-10, 0.4, 0.01, 0.01)
    args = ["lna", "--ac", str(ac), "--noise", str(noise), "--tones", str(F1), str(F2), "--tran"]
    assert model.main(args + [str(tran)]) == 0
    lines = tran.read_text().splitlines()
    (tmp_path / "short.dat").write_text("time v(rf) v(rfin)\n" + "\n".join(" ".join(l.split()[:3]) for l in lines[1:]) + "\n")
    assert model.main(args + [str(tmp_path / "short.dat")]) == 1
    (tmp_path / "garbled.dat").write_text(lines[0] + "\n" + lines[1].replace("e", "x") + "\n")
    assert model.main(args + [str(tmp_path / "garbled.dat")]) == 1
    assert model.main(args + [str(tmp_path / "none.dat")]) == 1


# ---- mixer stage

def mixer_file(path, i_amp, z0, fp, a_mix, dt=5e-12, length=200e-9):
    """A mixer stage whose IF is z(f) times (i - k i^3) of the envelope, k set by a_mix: the
    two-tone products are built from their amplitudes (the 5 MHz one for a memoryless cubic)."""
    df = 1 / length
    t = np.arange(int(round(length / dt)) + 1) * dt
    z = lambda f: z0 / math.sqrt(1 + (f / fp) ** 2)  # noqa: E731
    itest = i_amp * np.cos(2 * np.pi * (F_LO + 2 * df) * t) + i_amp * np.cos(2 * np.pi * (F_LO + 3 * df) * t)
    im3 = i_amp ** 3 / a_mix ** 2
    vif = (z(2 * df) * i_amp * np.cos(2 * np.pi * 2 * df * t) + z(3 * df) * i_amp * np.cos(2 * np.pi * 3 * df * t)
           + z(df) * im3 * np.cos(2 * np.pi * df * t) + z(4 * df) * im3 * np.cos(2 * np.pi * 4 * df * t))
    write(path, ("time", t), {"itest": itest, "v(ifp)": vif / 2, "v(ifn)": -vif / 2})
    return z


def test_mixer_stage_known_answers(tmp_path):
    g_n, h_in, a_mix = 7.5e-3, 0.5, 2e-3
    z = mixer_file(tmp_path / "mix.dat", 50e-6, 4000.0, 40e6, a_mix)
    gain_db = 20 * math.log10(g_n * z(5e6) / h_in)
    mixer = model.mixer_stage(model.read_wrdata(tmp_path / "mix.dat"), F_LO, g_n, h_in, gain_db)
    assert mixer["z_mix10_ohm"] == pytest.approx(z(10e6), rel=1e-3)
    assert mixer["z_mix15_ohm"] == pytest.approx(z(15e6), rel=1e-3)
    assert mixer["z_mix5_ohm"] == pytest.approx(z(5e6), rel=1e-9)
    assert mixer["a_mix_a"] == pytest.approx(a_mix, rel=1e-3)
    # the 20 MHz product is referred through the transimpedance at 15 MHz, not its own at 20 MHz
    assert mixer["a_mix_high_a"] == pytest.approx(a_mix * math.sqrt(z(15e6) / z(20e6)), rel=1e-3)
    assert mixer["if_df_mhz"] == pytest.approx(5.0, rel=1e-3)


def test_mixer_stage_refers_through_the_gain_at_5_mhz(tmp_path):
    # a gain 6 dB high halves the referred product's transimpedance: the intercept grows by sqrt(2)
    g_n, h_in = 7.5e-3, 0.5
    z = mixer_file(tmp_path / "mix.dat", 50e-6, 4000.0, 40e6, 2e-3)
    gain_db = 20 * math.log10(g_n * z(5e6) / h_in)
    high = model.mixer_stage(model.read_wrdata(tmp_path / "mix.dat"), F_LO, g_n, h_in, gain_db + 20 * math.log10(2))
    assert high["a_mix_a"] == pytest.approx(2e-3 * math.sqrt(2), rel=1e-3)


def test_mixer_noise_friis_and_its_sign():
    g_n = 7.5e-3
    s = model.mixer_noise(10.0, 2.0, g_n)
    assert s == pytest.approx(8 * 4 * K_BOLTZMANN * T0 * 50 * g_n ** 2, rel=1e-12)
    with pytest.raises(MeasError):
        model.mixer_noise(2.0, 3.0, g_n)


def test_input_division_of_the_gain_run(tmp_path):
    dt, length = 5e-12, 200e-9
    t = 100e-9 + np.arange(int(round(length / dt)) + 1) * dt
    e = tt.emf(-40)
    write(tmp_path / "conv.dat", ("time", t), {"v(rfin)": 0.48 * e * np.sin(2 * np.pi * 5.5e9 * t)})
    h = model.input_division(model.read_wrdata(tmp_path / "conv.dat"), e, 100e-9, 200e-9)
    assert h == pytest.approx(0.48, rel=1e-6)


# ---- figure files and agreement

def test_read_figures_needs_each_once(tmp_path):
    path = tmp_path / "f.txt"
    path.write_text("gain_db = 14.5\nnoise text\nnf_db = 9.9\n")
    assert model.read_figures(path, ["gain_db", "nf_db"]) == {"gain_db": 14.5, "nf_db": 9.9}
    with pytest.raises(MeasError):
        model.read_figures(path, ["iip3_dbm"])
    path.write_text("gain_db = 14.5\ngain_db = 14.6\n")
    with pytest.raises(MeasError):
        model.read_figures(path, ["gain_db"])
    with pytest.raises(MeasError):
        model.read_figures(tmp_path / "none.txt", ["gain_db"])


def test_gain_error_is_absolute_in_both_orders():
    assert model.gain_error(14.0, 15.5) == pytest.approx(1.5)
    assert model.gain_error(15.5, 14.0) == pytest.approx(1.5)


def test_params_file_names_and_units():
    lna = {"g_n_s": 7.5e-3, "f_lna": 2.0, "a_lna_v": 0.4, "lna_emf_mv": 20.0}
    mixer = {"z_mix10_ohm": 3900.0, "z_mix15_ohm": 3800.0, "a_mix_a": 2e-3}
    rows = dict(model.params(lna, 0.5, mixer, 10.0, 0.7, 0.9, 1))
    assert list(rows) == ["g_n_s", "h_in", "a_lna_v", "z_mix10_ohm", "z_mix15_ohm", "a_mix_a", "f_lna",
                          "s_mix_a2hz", "temp_c", "t_wake_s", "t_ready_s", "seed"]
    assert rows["t_wake_s"] == pytest.approx(0.7e-6)
    assert rows["t_ready_s"] == pytest.approx(0.9e-6)
    assert rows["temp_c"] + 273.15 == pytest.approx(T0)


def test_agree_prints_the_gain_error_and_needs_every_figure(tmp_path, capsys):
    blocks = tmp_path / "blocks.txt"
    blocks.write_text("".join(f"{name} = {14.0 if name == 'tr_gain_db' else 1.0}\n" for name in model.BLOCK_FIGURES))
    run = tmp_path / "model_run.log"
    run.write_text("".join(f"{name} = {15.5 if name == 'gain_db' else 2.0}\n" for name in model.MODEL_FIGURES))
    assert model.main(["agree", "--blocks", str(blocks), "--model", str(run)]) == 0
    assert "gain_err_db = 1.5\n" in capsys.readouterr().out
    run.write_text("".join(f"{name} = 2.0\n" for name in model.MODEL_FIGURES if name != "iip3_dbm"))
    assert model.main(["agree", "--blocks", str(blocks), "--model", str(run)]) == 1
