#------------------------------------------------------------------------------
# test_datasheet.py   Tests of the datasheet generator's readers and picks
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import datasheet as ds  # noqa: E402
import rcn_sweep  # noqa: E402
from ilorcn_meas import MeasError  # noqa: E402


# ---- values and worst corners

def test_values_csv_known_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nconversion_gain,tt,14.79,dB,schematic\n"
                    "conversion_gain,ff_hot,12.87,dB,schematic\n")
    rows = ds.read_values(path)
    assert rows["conversion_gain"]["ff_hot"] == (12.87, "dB", "schematic")
    assert rows["conversion_gain"]["tt"][0] == 14.79


def test_values_csv_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nconversion_gain,tt,x,dB,schematic\n")
    with pytest.raises(MeasError):
        ds.read_values(path)
    path.write_text("row,corner,value\nconversion_gain,tt,1\n")
    with pytest.raises(MeasError):
        ds.read_values(path)
    with pytest.raises(MeasError):
        ds.read_values(tmp_path / "none.csv")


def test_worst_corner_in_both_orders():
    low = {"name": "g", "min": 10}
    high = {"name": "n", "max": 13}
    window = {"name": "r", "min": 0.99, "max": 1.01}
    for first, second in ((("tt", 14.0), ("ff_hot", 12.0)), (("ff_hot", 12.0), ("tt", 14.0))):
        values = {corner: (value, "dB", "schematic") for corner, value in (first, second)}
        assert ds.worst(low, values) == (12.0, "ff_hot")
        assert ds.worst(high, values) == (14.0, "tt")
    values = {"tt": (1.0005, "", "s"), "ss_cold": (0.9930, "", "s"), "ff_hot": (1.0040, "", "s")}
    assert ds.worst(window, values) == (0.9930, "ss_cold")
    assert ds.met(low, 10.0) and not ds.met(low, 9.99)
    assert ds.met(window, 1.01) and not ds.met(window, 1.0101)


def test_limit_text():
    assert ds.limit_text({"min": -18, "unit": "dBm"}) == ">= -18 dBm"
    assert ds.limit_text({"max": 1.0, "unit": "dB"}) == "<= 1 dB"
    assert ds.limit_text({"min": 0.99, "max": 1.01}) == "0.99 to 1.01"


# ---- figure logs and recorded tables

def test_figures_of_a_run_folder(tmp_path):
    (tmp_path / "run.log").write_text("Note: x\ngain_db = 14.5\nvcm_mv = 275.07\n")
    (tmp_path / "post.log").write_text("nf_db = 1e1\nnot = a number\n")
    assert ds.figures_of(tmp_path) == {"gain_db": 14.5, "vcm_mv": 275.07, "nf_db": 10.0}
    with pytest.raises(MeasError):
        ds.figures_of(tmp_path / "none")


def test_rcn_figure_and_record_of_one_run(tmp_path):
    case = ROOT / "tests" / "cases" / "rcn_sweep"
    record, figure = tmp_path / "rcn-sweep.md", tmp_path / "rcn.png"
    args = [str(case / "tt"), "--cells", str(case / "cells"), "--out", str(record), "--img", str(figure)]
    assert rcn_sweep.main(args + ["--commit", "abc1234"]) == 0
    assert ds.read_rcn(record, figure).startswith("the rcn_sweep run of commit abc1234 on ")
    other = tmp_path / "other"
    other.mkdir()
    assert rcn_sweep.main(args[:-4] + ["--out", str(other / "rcn-sweep.md"), "--img", str(figure),
                                       "--commit", "def5678"]) == 0
    with pytest.raises(MeasError):
        ds.read_rcn(record, figure)
    record.write_text("# RCN k-sweep\n\n| k | ai |\n|---|---|\n| 0.20 | 0.722 |\n| 0.50 | 1.572 |\n| 0.90 | 1.1 |\n")
    with pytest.raises(MeasError):
        ds.read_rcn(record, figure)


def test_generator_fails_on_a_missing_run(tmp_path):
    assert ds.main(["--run", str(tmp_path / "none"), "--run-name", "no run", "--out", str(tmp_path / "d.md"),
                    "--img", str(tmp_path / "img")]) == 1
    assert not (tmp_path / "d.md").exists()


def test_layout_pictures_must_exist(tmp_path):
    img = tmp_path / "img"
    img.mkdir()
    out = tmp_path / "datasheet.md"
    for cell in ds.LAYOUTS[:-1]:
        (img / f"layout_{cell}.png").write_bytes(b"")
    with pytest.raises(MeasError):
        ds.layout_images(img, out)
    (img / f"layout_{ds.LAYOUTS[-1]}.png").write_bytes(b"")
    lines = ds.layout_images(img, out).splitlines()
    assert lines[0] == "![ilorcn_core](img/layout_ilorcn_core.png)" and len(lines) == len(ds.LAYOUTS)


# ---- two-tone levels of the macro

def _macro_runs(root, levels, iip3_dbm=-5.0, gain=3.0, drop=None):
    from ilorcn_twotone import emf
    intercept = emf(iip3_dbm)
    for level in levels:
        folder = root / "macro" / "tt" / "twotone_macro" / "spec" / "twotone_macro" / f"tt_prf_{level:.1f}"
        folder.mkdir(parents=True)
        x = emf(level)
        figures = {"emf1_mv": x * 1e3, "emf2_mv": x * 1e3, "if1_mv": gain * x * 1e3,
                   "if_lo_uv": gain * x ** 3 / intercept ** 2 * 1e6}
        figures.pop(drop, None)
        (folder / "command.log").write_text("".join(f"{k} = {v:.9g}\n" for k, v in figures.items()))


def test_two_tone_levels_known_cubic(tmp_path):
    _macro_runs(tmp_path, (-35, -31, -27), iip3_dbm=-5.0, gain=3.0)
    points = ds.two_tone_levels(tmp_path)
    assert [round(p[0], 6) for p in points] == [-35, -31, -27]
    for level, fundamental, im3 in points:
        assert fundamental == pytest.approx(level, abs=1e-6)
        assert (3 * level - im3) / 2 == pytest.approx(-5.0, abs=1e-6)


def test_two_tone_levels_refers_through_the_lowest_level(tmp_path):
    # A gain that falls by half at the top level must show as a 6 dB drop of the fundamental.
    root = tmp_path
    _macro_runs(root, (-35, -31), gain=3.0)
    _macro_runs(root, (-27,), gain=1.5)
    points = ds.two_tone_levels(root)
    assert points[-1][1] == pytest.approx(-27 - 20 * 0.30103, abs=1e-3)
    assert points[0][1] == pytest.approx(-35, abs=1e-6)


def test_two_tone_levels_missing_figure_or_levels_fail(tmp_path):
    _macro_runs(tmp_path / "a", (-35, -31, -27), drop="if_lo_uv")
    with pytest.raises(MeasError):
        ds.two_tone_levels(tmp_path / "a")
    _macro_runs(tmp_path / "b", (-35, -31))
    with pytest.raises(MeasError):
        ds.two_tone_levels(tmp_path / "b")
    with pytest.raises(MeasError):
        ds.two_tone_levels(tmp_path / "none")


def test_limit_text_marks_stretch_rows():
    assert ds.limit_text({"max": 2.0, "unit": "mA"}) == "<= 2 mA"
    assert ds.limit_text({"max": 2.0, "unit": "mA", "stretch": True}) == "<= 2 mA (stretch)"
    assert ds.limit_text({"min": 35, "unit": "mV", "stretch": True}) == ">= 35 mV (stretch)"
    assert ds.limit_text({"min": 224, "max": 336, "unit": "mV"}) == "224 to 336 mV"
    assert ds.limit_text({"stretch": True}) == "reported"


def test_core_size_from_the_layout_notes(tmp_path):
    notes = tmp_path / "layout.md"
    notes.write_text("Figure 1. ilorcn_core, 243.5 um x 134.0 um: the RF band\n\n"
                     "| Cell | Area (um2) |\n|---|---|\n| ilorcn_core | 32642 | 771.5 |\n| ilorcn_lna | 2518 |\n")
    assert ds.read_core_size(notes) == (243.5, 134.0, 32642)
    notes.write_text("Figure 1. ilorcn_core, 243.5 um x 134.0 um\n| ilorcn_lna | 2518 |\n")
    with pytest.raises(MeasError, match="no size"):
        ds.read_core_size(notes)
    with pytest.raises(MeasError):
        ds.read_core_size(tmp_path / "none.md")
