#------------------------------------------------------------------------------
# test_twotone.py   Tests of the two-tone measurement code
#------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import ilorcn_twotone as tt  # noqa: E402
from ilorcn_meas import MeasError  # noqa: E402

F1, F2 = 5.49e9, 5.51e9
F_LO = 5.495e9


# ---- synthetic waveforms

def cubic_lna(path, e1, e2, iip3_dbm, gain=0.01, length=100e-9, dt=5e-12):
    """An LNA whose drain current is gain*(x - k x^3) of the source EMF x, with k set by iip3_dbm."""
    k = 4 / (3 * tt.emf(iip3_dbm) ** 2)
    t = np.arange(int(round(length / dt)) + 1) * dt
    x = e1 * np.cos(2 * np.pi * F1 * t + 0.4) + e2 * np.cos(2 * np.pi * F2 * t - 1.0)
    write(path, t, {"v(rf)": x, "v(rfin)": x / 2, "id": gain * (x - k * x ** 3)})


def lna_levels(tmp_path, levels, iip3_dbm, gain=0.01, ratio=1.0):
    """Level runs of cubic_lna through the post, with the deck's short-circuit gain gn beside them."""
    runs = {}
    for p in levels:
        path = tmp_path / f"lna_{p}.dat"
        cubic_lna(path, tt.emf(p), tt.emf(p) * ratio, iip3_dbm, gain)
        runs[p] = dict(tt.point("lna", path, tones=(F1, F2)), gn1_ms=gain * 1e3, gn2_ms=gain * 1e3)
    return runs


def write(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


# ---- intercepts

def test_emf_of_minus_40_dbm():
    assert tt.emf(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert tt.dbm(tt.emf(-27.5)) == pytest.approx(-27.5, abs=1e-12)


def test_ip3_known_answer_both_products():
    # y = x - k x^3: IM3 at 2f1-f2 is (3/4) k x1^2 x2, at 2f2-f1 (3/4) k x1 x2^2
    a_ip3, x1, x2 = 0.5, 0.02, 0.005
    k = 4 / (3 * a_ip3 ** 2)
    assert tt.ip3(x1, x2, 0.75 * k * x1 ** 2 * x2, "lower") == pytest.approx(a_ip3, rel=1e-12)
    assert tt.ip3(x1, x2, 0.75 * k * x1 * x2 ** 2, "upper") == pytest.approx(a_ip3, rel=1e-12)
    # the tones swapped: each product then reads sqrt(x1/x2) = 2x off
    assert tt.ip3(x2, x1, 0.75 * k * x1 ** 2 * x2, "lower") == pytest.approx(a_ip3 / 2, rel=1e-12)


def test_cascade_of_equal_stages_is_3db_lower():
    a = tt.emf(-2.0)
    assert tt.dbm(tt.cascade(a, a)) == pytest.approx(-2.0 - 10 * math.log10(2), abs=1e-9)
    assert tt.dbm(tt.cascade(a, tt.emf(-20.0))) == pytest.approx(-20.0 - 10 * math.log10(1 + 10 ** -1.8), abs=1e-9)


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_lna_known_iip3_unequal_tones_both_orders(tmp_path, ratio):
    runs = lna_levels(tmp_path, [-35.0, -31.0, -27.0], iip3_dbm=3.0, ratio=ratio)
    f = runs[-27.0]
    assert f["emf1_mv"] == pytest.approx(tt.emf(-27.0) * 1e3, rel=1e-9)
    assert f["emf2_mv"] == pytest.approx(tt.emf(-27.0) * ratio * 1e3, rel=1e-9)
    assert f["gm_rfin_ms"] == pytest.approx(20.0, rel=0.01)
    stage = tt.stage_lna(runs)
    # the fundamentals are compressed by less than 0.3%, which moves the intercept by < 0.02 dB
    assert stage["iip3_lo"] == pytest.approx([3.0] * 3, abs=0.02)
    assert stage["iip3_hi"] == pytest.approx([3.0] * 3, abs=0.02)
    assert stage["iip3"] == pytest.approx(3.0, abs=0.02)
    assert stage["slopes"] == pytest.approx((1.0, 3.0, 3.0), abs=0.01)


def test_lna_catches_factor_of_two(tmp_path):
    runs = lna_levels(tmp_path, [-35.0, -27.0], iip3_dbm=3.0 - 20 * math.log10(2))
    assert tt.stage_lna(runs)["iip3"] == pytest.approx(3.0 - 6.0206, abs=0.02)
    # a short-circuit gain twice the drain current's refers the products 3 dB higher
    for f in runs.values():
        f["gn1_ms"] = f["gn2_ms"] = 20.0
    assert tt.stage_lna(runs)["iip3"] == pytest.approx(3.0 - 6.0206 + 3.0103, abs=0.02)


# ---- slopes

def test_slope_of_cubic_data_and_of_slope_2_data():
    levels = np.array([-35.0, -33, -31, -29, -27, -25])
    assert tt.slope(levels, 3 * levels - 40) == pytest.approx(3.0, abs=1e-12)
    s = tt.slope(levels, 2 * levels - 40)
    assert s == pytest.approx(2.0, abs=1e-12)
    assert not tt.slope_ok(s, 3)
    assert tt.slope_ok(3.09, 3) and not tt.slope_ok(3.11, 3) and not tt.slope_ok(2.89, 3)


def test_step_slopes_in_level_order():
    levels = np.array([-25.0, -35, -30])
    out = np.array([-30.0, -60, -44])
    assert list(tt.step_slopes(levels, out)) == pytest.approx([16 / 5, 14 / 5])


def test_slope_needs_two_levels():
    with pytest.raises(MeasError):
        tt.slope([-25.0, -25.0], [1.0, 2.0])


def stage_figures(levels, iip3_dbm, gain, slope3=3.0):
    """Macro-like figures: EMF tones in, IF out at gain, the 5 MHz product from a cubic intercept."""
    runs = {}
    for p in levels:
        x = tt.emf(p)
        im3_in = x ** 3 / tt.emf(iip3_dbm) ** 2 * 10 ** ((slope3 - 3) * (p + 30) / 20)
        runs[p] = {"emf1_mv": x * 1e3, "emf2_mv": x * 1e3, "if1_mv": gain * x * 1e3, "if2_mv": gain * x * 1e3,
                   "if_lo_uv": gain * im3_in * 1e6, "if_hi_uv": gain * im3_in * 1e6,
                   "sw_min_ua": 100.0 + p, "port_min_ua": 150.0 + p}
    return runs


def test_stage_known_intercept_and_slopes():
    stage = tt.stage_if(stage_figures([-35.0, -30, -25], -2.0, 3.0), "macro", 3.0)
    assert stage["iip3"] == pytest.approx(-2.0, abs=1e-9)
    assert stage["slopes"][0] == pytest.approx(1.0, abs=1e-9)
    assert stage["slopes"][1] == pytest.approx(3.0, abs=1e-9)
    assert stage["sw_min_ua"] == 75.0 and stage["top_dbm"] == -25.0
    # referred through twice the gain, the intercept reads 3 dB higher
    assert tt.stage_if(stage_figures([-35.0, -30, -25], -2.0, 3.0), "macro", 6.0)["iip3"] == pytest.approx(1.0103, abs=1e-3)


def test_stage_slope_2_fails_the_check():
    stage = tt.stage_if(stage_figures([-35.0, -30, -25], -2.0, 3.0, slope3=2.0), "macro", 3.0)
    assert stage["slopes"][1] == pytest.approx(2.0, abs=1e-9)
    assert not tt.slopes_hold(stage, "macro")
    assert tt.slopes_hold(tt.stage_if(stage_figures([-35.0, -30, -25], -2.0, 3.0), "macro", 3.0), "macro")


def lna_runs(levels, iip3_dbm, gain_s, upper_dbm=None):
    """LNA figures with the product at 2f1-f2 from iip3_dbm and that at 2f2-f1 from upper_dbm."""
    upper_dbm = iip3_dbm if upper_dbm is None else upper_dbm
    runs = {}
    for p in levels:
        x = tt.emf(p)
        im3_lo = gain_s * x ** 3 / tt.emf(iip3_dbm) ** 2
        im3_hi = gain_s * x ** 3 / tt.emf(upper_dbm) ** 2
        runs[p] = {"emf1_mv": x * 1e3, "emf2_mv": x * 1e3, "id1_ua": gain_s * x * 1e6, "id2_ua": gain_s * x * 1e6,
                   "id_lo_ua": im3_lo * 1e6, "id_hi_ua": im3_hi * 1e6, "gn1_ms": gain_s * 1e3, "gn2_ms": gain_s * 1e3}
    return runs


@pytest.mark.parametrize("lower_dbm,upper_dbm", [(3.0, -1.0), (-1.0, 3.0)])
def test_lna_takes_the_lower_of_unequal_products_both_orders(lower_dbm, upper_dbm):
    stage = tt.stage_lna(lna_runs([-35.0, -30.0, -25.0], lower_dbm, 0.015, upper_dbm))
    assert stage["iip3_lo"] == pytest.approx([lower_dbm] * 3, abs=1e-9)
    assert stage["iip3_hi"] == pytest.approx([upper_dbm] * 3, abs=1e-9)
    assert stage["iip3"] == pytest.approx(-1.0, abs=1e-9)


def mixer_runs(levels, iip3_dbm, gain_s, z_ohm):
    """The mixer stage driven by the LNA's current gain_s * EMF, intercept iip3_dbm referred to the source."""
    runs = {}
    for p in levels:
        i = gain_s * tt.emf(p)
        im3 = i ** 3 / (gain_s * tt.emf(iip3_dbm)) ** 2
        runs[p] = {"itest1_ua": i * 1e6, "itest2_ua": i * 1e6, "if1_mv": z_ohm * i * 1e3, "if2_mv": z_ohm * i * 1e3,
                   "if_lo_uv": z_ohm * im3 * 1e6, "if_hi_uv": z_ohm * im3 * 1e6, "gn_ms": gain_s * 1e3,
                   "sw_min_ua": 50.0, "port_min_ua": 80.0}
    return runs


@pytest.mark.parametrize("lna_dbm,mixer_dbm,sets", [(3.0, -6.0, "mixer"), (-6.0, 3.0, "LNA")])
def test_corner_cascade_and_the_stage_that_sets_it_both_orders(lna_dbm, mixer_dbm, sets):
    levels = [-35.0, -30, -25]
    gain_s, z_ohm, g_emf = 0.015, 150.0, 3.0
    gain = {"gain_emf_db": 20 * math.log10(g_emf), "if_mv": 10.0, "emf_mv": 10.0 / (z_ohm * gain_s), "gn_ms": gain_s * 1e3}
    assert tt.transimpedance(gain, "") == pytest.approx(z_ohm)
    result = tt.corner_table("tt", lna_runs(levels, lna_dbm, gain_s), mixer_runs(levels, mixer_dbm, gain_s, z_ohm),
                             stage_figures(levels, -2.0, g_emf), gain)
    assert result["lna"]["iip3"] == pytest.approx(lna_dbm, abs=1e-9)
    assert result["mixer"]["iip3"] == pytest.approx(mixer_dbm, abs=1e-9)
    assert result["macro"]["iip3"] == pytest.approx(-2.0, abs=1e-9)
    expected = tt.dbm(tt.cascade(tt.emf(lna_dbm), tt.emf(mixer_dbm)))
    assert result["cascade"] == pytest.approx(expected, abs=1e-9)
    assert result["sets"] == sets
    # 1/IIP3 of the stages stand 9 dB apart, so the one that sets the cascade carries 89% of it
    assert f"cascade is set by the {sets} (89% of 1/IIP3)" in tt.format_table(result)
    assert f"| {sets} | none |" in tt.summary_row(result)


def test_mixer_referred_through_the_short_circuit_gain():
    # the same test currents and products from an LNA of twice the gain: 6 dB less source for the intercept
    runs = mixer_runs([-30.0, -25.0], 0.0, 0.013, 100.0)
    for f in runs.values():
        f["gn_ms"] *= 2
    assert tt.stage_if(runs, "mixer", 100.0)["iip3"] == pytest.approx(-6.0206, abs=1e-3)


# ---- switch currents

def test_least_on_current_ignores_the_crossings():
    t = np.linspace(0, 4 / F_LO, 4001)
    lop = 0.3 - 0.3 * np.tanh(5 * np.sin(2 * np.pi * F_LO * t))
    lon = 0.6 - lop
    on_p = (lon - lop) >= tt.ON_SWING
    i2 = np.where(on_p, 400e-6, 1e-9)
    i5 = np.where(on_p, 300e-6, 1e-9)
    i3 = np.where(~on_p, 350e-6, 1e-9)
    i4 = np.where(~on_p, 380e-6, 1e-9)
    # a dip to 20 uA inside the on-phase of M4 counts, a zero at a crossing does not
    i4[np.nonzero(~on_p & ((lop - lon) >= tt.ON_SWING))[0][10]] = 20e-6
    assert tt.least_on_current(lop, lon, (i2, i5), (i3, i4)) == pytest.approx(20e-6)
    assert tt.least_on_current(lop, lon, (i5, i2), (i4, i3)) == pytest.approx(20e-6)
    assert tt.least_on_current(lon, lop, (i3, i4), (i2, i5)) == pytest.approx(20e-6)


def test_least_on_current_fails_without_switching():
    lop = np.full(10, 0.3)
    with pytest.raises(MeasError):
        tt.least_on_current(lop, lop, (lop,), (lop,))


# ---- inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="No such file"):
        tt.point("lna", tmp_path / "none.dat", tones=(F1, F2))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lna.dat"
    cubic_lna(path, 20e-3, 20e-3, iip3_dbm=3.0)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="not numeric"):
        tt.point("lna", path, tones=(F1, F2))


def test_file_without_a_column_fails(tmp_path):
    path = tmp_path / "lna.dat"
    t = np.arange(100) * 5e-12
    write(path, t, {"v(rf)": t, "v(rfin)": t})
    with pytest.raises(MeasError, match="no column id"):
        tt.point("lna", path, tones=(F1, F2))


def test_missing_level_run_and_figure_fail(tmp_path):
    for p in (-35.0, -25.0):
        run = tmp_path / "twotone_macro" / f"tt_prf_{p}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("emf1_mv = 1.0\n")
        (run / "post.log").write_text("if_lo_uv = nan\n")
    found = tt.runs(tmp_path / "twotone_macro", "tt", [-35.0, -25.0])
    assert set(found) == {-35.0, -25.0} and "if_lo_uv" not in found[-25.0]
    with pytest.raises(MeasError, match="-30"):
        tt.runs(tmp_path / "twotone_macro", "tt", [-35.0, -30.0, -25.0])
    with pytest.raises(MeasError, match="no emf2_mv"):
        tt.stage_if(found, "macro", 3.0)
    with pytest.raises(MeasError, match="no run.log"):
        tt.read_figures(tmp_path)


def test_command_line_fails_on_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "meas" / "ilorcn_twotone.py"), "point", "macro",
                          str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert run.returncode == 1
    assert "error:" in run.stderr and " = " not in run.stdout


def test_im2_table_compares_the_two_bins_and_fails_on_a_missing_sample(tmp_path, capsys):
    def run(folder, lo_uv, hi_uv):
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"if_lo_uv = {lo_uv}\nif_hi_uv = {hi_uv}\n")
    spec = "twotone_mixer/spec/twotone_mixer"
    run(tmp_path / "tt" / spec / "tt_prf_-25.0", 100.0, 100.0)
    run(tmp_path / "im2" / spec / "tt_prf_-25.0_sample_1", 200.0, 100.0)
    run(tmp_path / "im2" / spec / "tt_prf_-25.0_sample_2", 100.0, 200.0)
    args = ["im2", "--runs", str(tmp_path / "im2"), "--nominal", str(tmp_path / "tt"), "--level", "-25"]
    assert tt.main(args + ["--samples", "2"]) == 0
    out = capsys.readouterr().out
    assert "| 1 | 200.00 | 100.00 | +6.021 | +6.021 |" in out
    assert "| 2 | 100.00 | 200.00 | -6.021 | -6.021 |" in out
    assert tt.main(args + ["--samples", "3"]) == 1
