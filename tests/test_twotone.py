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


# ---- the macro's fit window

LEVELS = [-37.0, -35, -33, -31, -29, -27, -25]


def macro_levels(levels, iip3_dbm, gain=2.5, switch=lambda p: 400.0, im3_slope=lambda p: 3.0):
    """Macro figures of a cubic of intercept iip3_dbm, the IM3 growing with slope im3_slope(p)
    between p and the next level up from the lowest, and the least on-switch current switch(p)."""
    runs, extra = {}, 0.0
    for i, p in enumerate(sorted(levels)):
        if i:
            extra += (im3_slope(sorted(levels)[i - 1]) - 3) * (p - sorted(levels)[i - 1])
        x = tt.emf(p)
        im3 = x ** 3 / tt.emf(iip3_dbm) ** 2 * 10 ** (extra / 20)
        runs[p] = {"emf1_mv": x * 1e3, "emf2_mv": x * 1e3, "if1_mv": gain * x * 1e3, "if2_mv": gain * x * 1e3,
                   "if_lo_uv": gain * im3 * 1e6, "if_hi_uv": 1.1 * gain * im3 * 1e6, "sw_min_ua": switch(p)}
    return runs


def test_window_known_cubic_moves_down_at_the_switch_cut_off():
    # the current falls 60 uA for each 2 dB and reaches 40 uA (under the 50 uA margin) at -27 dBm
    result = tt.macro_corner("ff_cold", macro_levels(LEVELS, -8.0, switch=lambda p: 400 - 30 * (p + 39)))
    assert list(result["levels"][result["window"]]) == [-37.0, -35, -33, -31, -29]
    assert result["iip3"] == pytest.approx(-8.0, abs=1e-9)
    assert result["iip3_20"] == pytest.approx(-8.0 - 10 * math.log10(1.1), abs=1e-9)
    assert result["slopes"] == pytest.approx((1.0, 3.0, 3.0), abs=1e-9)
    assert result["passed"]
    text = tt.format_window(result)
    assert "| -27 | 40.0 |" in text and "| -29 | 100.0 | 3.00 | -8.00 | yes |" in text and "| -27 | 40.0 | 3.00 | -8.00 | no |" in text


def test_window_moves_down_where_the_im3_slope_breaks():
    # above -31 dBm the product grows as a fifth power, and the per-level figures rise with it
    result = tt.macro_corner("tt", macro_levels(LEVELS, -10.0, im3_slope=lambda p: 5.0 if p >= -31 else 3.0))
    assert list(result["levels"][result["window"]]) == [-37.0, -35, -33, -31]
    assert result["iip3"] == pytest.approx(-10.0, abs=1e-9)
    # a product at the lowest level off the line (a floor) leaves that level out too
    floor = macro_levels(LEVELS, -10.0, im3_slope=lambda p: 1.5 if p == -37 else 3.0)
    assert list(tt.macro_corner("tt", floor)["levels"][tt.macro_corner("tt", floor)["window"]]) == [-35.0, -33, -31, -29, -27, -25]
    # 3.29 holds, 3.31 does not
    assert len(tt.fit_window([-30.0, -28], [0.0, 6.58], [100, 100])) == 2
    assert tt.fit_window([-30.0, -28], [0.0, 6.62], [100, 100]) == []


def test_window_product_twice_as_large_reads_3_db_lower():
    runs = macro_levels(LEVELS[:3], -8.0)
    for f in runs.values():
        f["if_lo_uv"] *= 2
    assert tt.macro_corner("tt", runs)["iip3"] == pytest.approx(-8.0 - 3.0103, abs=1e-3)


def test_window_fewer_than_two_levels_fails_the_corner():
    # the current is under the margin from -35 dBm on, which leaves -37 dBm alone
    result = tt.macro_corner("ss_hot", macro_levels(LEVELS, -5.0, switch=lambda p: 10.0 if p >= -35 else 300.0))
    assert result["window"] == [] and result["iip3"] is None and not result["passed"]
    assert "fewer than two levels" in tt.format_window(result)
    # a current exactly at the margin does not count as conducting
    assert tt.fit_window([-31.0, -29, -27], [0.0, 6, 12], [60, 50, 60]) == []


@pytest.mark.parametrize("first,second", [(-6.0, -13.0), (-13.0, -6.0)])
def test_worst_corner_and_verdict_both_orders(first, second):
    results = [tt.macro_corner("tt", macro_levels(LEVELS[:3], first)),
               tt.macro_corner("ff_cold", macro_levels(LEVELS[:3], second))]
    worst = tt.worst_corner(results)
    assert worst["corner"] == ("ff_cold" if second < first else "tt")
    assert worst["iip3"] == pytest.approx(-13.0, abs=1e-9)
    passed, line = tt.window_verdict(results)
    assert not passed and "worst corner " + worst["corner"] in line and "IIP3 -13.00 dBm" in line
    better = [tt.macro_corner(r["corner"], macro_levels(LEVELS[:3], -11.9 if r["iip3"] < -12 else -6.0)) for r in results]
    passed, line = tt.window_verdict(better)
    assert passed and "IIP3 -11.90 dBm" in line


def test_worst_corner_without_a_window_is_worst():
    results = [tt.macro_corner("tt", macro_levels(LEVELS[:3], -20.0)),
               tt.macro_corner("ss_cold", macro_levels(LEVELS[:3], -5.0, switch=lambda p: 0.0))]
    assert tt.worst_corner(results)["corner"] == "ss_cold"
    assert "no fit window" in tt.window_verdict(results)[1]


def write_macro_runs(root, corner, runs):
    for p, f in runs.items():
        folder = root / "twotone_macro" / "spec" / "twotone_macro" / f"{corner}_prf_{float(p)}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{k} = {v:.9g}\n" for k, v in f.items()))
    return f"{corner}={root}={','.join(f'{p:g}' for p in runs)}"


def test_window_command_line_passes_and_fails_on_a_missing_or_garbled_point(tmp_path, capsys):
    spec = write_macro_runs(tmp_path / "tt", "tt", macro_levels(LEVELS[:3], -6.0))
    assert tt.main(["window", "--corner", spec]) == 0
    out = capsys.readouterr().out
    assert "| tt | -37, -35, -33 | 400, 400, 400 | 1.00 | 3.00 | 3.00 | -6.00 | pass |" in out
    assert "macro: PASS at tt, worst corner tt (IIP3 -6.00 dBm)" in out
    # a level asked for and not run
    assert tt.main(["window", "--corner", spec.replace("-33", "-33,-31")]) == 1
    assert "no run at -31 dBm" in capsys.readouterr().err
    # a garbled figure
    log = tmp_path / "tt" / "twotone_macro" / "spec" / "twotone_macro" / "tt_prf_-35.0" / "command.log"
    log.write_text(log.read_text().replace("sw_min_ua = 400", "sw_min_ua = 4x00"))
    assert tt.main(["window", "--corner", spec]) == 1
    assert "no sw_min_ua" in capsys.readouterr().err
    # a corner under the limit fails the command after its table
    spec = write_macro_runs(tmp_path / "ff", "ff_cold", macro_levels(LEVELS[:3], -12.5))
    assert tt.main(["window", "--corner", spec]) == 1
    assert "macro: FAIL at ff_cold, worst corner ff_cold (IIP3 -12.50 dBm)" in capsys.readouterr().out


def test_probes_follow_the_netlist(tmp_path):
    schematic = "".join((ROOT / "cells" / f"ilorcn_{c}.spice").read_text() for c in ("quad", "lna", "core"))
    probes = tt.channel_probes(schematic, "macro")
    assert probes["i2"] == ["@n.xa.xcore.xq.xm2a.nsg13_lv_pmos[ids]", "@n.xa.xcore.xq.xm2b.nsg13_lv_pmos[ids]"]
    assert probes["i5"] == ["@n.xa.xcore.xq.xm5a.nsg13_lv_pmos[ids]", "@n.xa.xcore.xq.xm5b.nsg13_lv_pmos[ids]"]
    assert tt.channel_probes(schematic, "lna") == {"id": ["@n.xa.xcore.xlna.xm1.nsg13_lv_nmos[ids]"]}
    # extracted core: flat, merged devices, drain and source swapped, a shorted dummy
    extracted = (".subckt ilorcn_core VDD VSS SA SB LOP LON QIFP QIFN IFP IFN D S\n"
                 "X0 SB LON QIFP VDD sg13_lv_pmos w=0.000192 ng=24 l=0.3u\n"
                 "X1 SA LOP QIFP VDD sg13_lv_pmos w=0.000192 ng=24 l=0.3u\n"
                 "X3 SA LON QIFN VDD sg13_lv_pmos w=0.000192\n+ ng=24 l=0.3u\n"
                 "X6 QIFN LOP SB VDD sg13_lv_pmos w=0.000192 ng=24 l=0.3u\n"
                 "X7 IFN LOP SB VDD sg13_lv_pmos w=0.000192 ng=24 l=0.3u\n"
                 "X41 VDD VDD VDD VDD sg13_lv_pmos w=6.4e-05 ng=8 l=0.3u\n"
                 "X261 D g S VSS sg13_lv_nmos w=7.2e-05 ng=12 l=0.13u\n"
                 "X262 ibn vbn VSS VSS sg13_lv_nmos w=6e-06 ng=1 l=0.13u\n.ends ilorcn_core\n")
    probes = tt.channel_probes(extracted, "mixer")
    assert probes == {"i2": ["@n.xa.xcore.x1.nsg13_lv_pmos[ids]"], "i3": ["@n.xa.xcore.x3.nsg13_lv_pmos[ids]"],
                      "i4": ["@n.xa.xcore.x0.nsg13_lv_pmos[ids]"], "i5": ["@n.xa.xcore.x6.nsg13_lv_pmos[ids]"]}
    assert tt.channel_probes(extracted, "lna") == {"id": ["@n.xa.xcore.x261.nsg13_lv_nmos[ids]"]}
    with pytest.raises(MeasError, match="i5"):
        tt.channel_probes(extracted.replace("X6 QIFN LOP SB", "X6 QIFN LON SB"), "macro")
    with pytest.raises(MeasError, match="no subcircuit ilorcn_core"):
        tt.channel_probes(extracted.replace("ilorcn_core", "other"), "lna")


def test_deck_fills_the_marks_and_drops_the_parameters_given():
    deck = ("* bench\n.include ../../cells/ilorcn_analog.spice\n.param flo=5.495e9 prf=-30 df=5e6\n"
            f".save v(ifp)\n{tt.SAVE_MARK}\n.control\ntran 5p 1n\n{tt.LET_MARK}\n.endc\n.end\n")
    header = "* tt prf=-25.0\n.param vdd=1.2\n.param prf=-25.0\n"
    netlist = (ROOT / "cells" / "ilorcn_quad.spice").read_text()
    out = tt.build_deck(deck, header, netlist, "kit.spice", "/repo", "macro").splitlines()
    assert ".param flo=5.495e9 df=5e6" in out and ".param prf=-25.0" in out
    assert ".include /repo/cells/ilorcn_analog.spice" in out and ".include kit.spice" in out
    assert "let i3 = @n.xa.xcore.xq.xm3a.nsg13_lv_pmos[ids] + @n.xa.xcore.xq.xm3b.nsg13_lv_pmos[ids]" in out
    assert out.index(".save @n.xa.xcore.xq.xm2a.nsg13_lv_pmos[ids]") < out.index(".control")
    with pytest.raises(MeasError, match="exactly once"):
        tt.build_deck(deck.replace(tt.LET_MARK, ""), header, netlist, "kit.spice", "/repo", "macro")
