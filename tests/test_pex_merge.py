#------------------------------------------------------------------------------
# test_pex_merge.py   Tests of the finger merge of extracted netlists
#------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import pex_merge  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "pex_fingers.spice")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "pex_merge.py")


def instances(lines):
    out = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            params = dict(f.split("=", 1) for f in fields[6:] if "=" in f)
            out[fields[0]] = (fields[1:6], params)
    return out


def merged_case():
    with open(CASE) as handle:
        return instances(pex_merge.merge(handle.read().splitlines()))


def test_fingers_merge_with_areas_per_net():
    cells = merged_case()
    (nets, params) = cells["X0"]
    assert nets == ["D", "G", "S", "VSS", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(6e-6)
    assert params["ng"] == "3"
    # drain D: 0.38 + 0.5 (X1's source is D) + 0.38; source S: 0.68 + 0.3 + 0.68
    assert float(params["ad"]) == pytest.approx(1.26e-12)
    assert float(params["as"]) == pytest.approx(1.66e-12)
    assert float(params["pd"]) == pytest.approx(7.76e-6)
    assert float(params["ps"]) == pytest.approx(11.36e-6)
    assert params["pre_layout"] == "0"
    assert "X1" not in cells and "X2" not in cells


def test_other_width_stays_apart():
    cells = merged_case()
    assert cells["X3"][1]["ng"] == "1"
    assert float(cells["X3"][1]["w"]) == pytest.approx(1e-6)


def test_shorted_dummy_areas_not_counted_twice():
    (nets, params) = merged_case()["X4"]
    assert params["ng"] == "2"
    total = float(params["ad"]) + float(params["as"])
    assert total == pytest.approx(1.0e-12)
    assert float(params["ad"]) == pytest.approx(float(params["as"]))


def test_other_lines_kept():
    with open(CASE) as handle:
        lines = pex_merge.merge(handle.read().splitlines())
    assert "X6 D VDD VSS rppd w=0.5u l=2u" in lines
    assert "Cw0 D G 4.0e-17" in lines and "Cw1 G S 2.9e-16" in lines
    assert lines[-1] == ".ends cell"


def test_garbled_and_multi_finger_input_fails():
    with pytest.raises(pex_merge.MergeError):
        pex_merge.merge(["X0 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2x l=0.13u"])
    with pytest.raises(pex_merge.MergeError):
        pex_merge.merge(["X0 D G S VSS sg13_lv_nmos pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u"])
    with pytest.raises(pex_merge.MergeError):
        pex_merge.merge(["X0 D G S VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.13u ng=2"])
    with pytest.raises(pex_merge.MergeError):
        pex_merge.merge(["X0 D G S sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.13u"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_floating_island_folded_by_star_mesh():
    lines = [".subckt cell A B C",
             "Cw0 A n1 2e-15", "Cw1 n1 B 2e-15",
             "Cw2 A n2 1e-15", "Cw3 B n2 2e-15", "Cw4 C n2 3e-15",
             "Cw5 A B 1e-16",
             "Rfloat0 n1 0 1e15", "Rfloat1 n2 0 1e15", ".ends cell"]
    caps = {}
    out = pex_merge.eliminate_floating(lines)
    for line in out:
        fields = line.split()
        if fields[0].startswith("Cw"):
            caps[tuple(sorted(fields[1:3]))] = float(fields[3])
    assert not any("n1" in k or "n2" in k for k in caps)
    # n1: 2f in series with 2f gives 1f; n2: Ci*Cj/6f
    assert caps[("A", "B")] == pytest.approx(0.1e-15 + 1e-15 + 1e-15 * 2e-15 / 6e-15)
    assert caps[("A", "C")] == pytest.approx(1e-15 * 3e-15 / 6e-15)
    assert caps[("B", "C")] == pytest.approx(2e-15 * 3e-15 / 6e-15)
    assert out[-1] == ".ends cell" and not any(l.startswith("Rfloat") for l in out)


def test_tied_net_reached_by_a_device_is_kept():
    lines = [".subckt cell A", "Cw0 A sub 1e-15", "Rsub sub 0 1m",
             "Rfloat0 sub 0 1e15", ".ends cell"]
    out = pex_merge.eliminate_floating(lines)
    assert "Cw0 A sub 1e-15" in out and "Rfloat0 sub 0 1e15" in out


def test_port_reached_only_by_capacitors_is_kept():
    lines = [".subckt cell A Q", "+ P", "Cw0 A P 1e-15", "Cw1 P n1 2e-15", "Cw2 n1 A 2e-15", "Cw3 A Q 3e-15",
             "Rfloat0 P 0 1e15", "Rfloat1 n1 0 1e15", "Rfloat2 Q 0 1e15", ".ends cell"]
    out = pex_merge.eliminate_floating(lines)
    caps = {tuple(sorted(l.split()[1:3])): float(l.split()[3]) for l in out if l.startswith("Cw")}
    # n1 folds into the ports: 1f from A to P and the 2f-2f series
    assert caps == {("A", "P"): pytest.approx(2e-15), ("A", "Q"): pytest.approx(3e-15)}
    assert "Rfloat0 P 0 1e15" in out and "Rfloat2 Q 0 1e15" in out
    assert not any(l.startswith("Rfloat1") for l in out)


def test_island_without_ends_or_garbled_fails():
    with pytest.raises(pex_merge.MergeError):
        pex_merge.eliminate_floating([".subckt cell A", "Cw0 A n1 1e-15", "Rfloat0 n1 0 1e15"])
    with pytest.raises(pex_merge.MergeError):
        pex_merge.eliminate_floating([".subckt cell A", "Cw0 A n1", ".ends cell"])
    with pytest.raises(pex_merge.MergeError):
        pex_merge.eliminate_floating(["Cw0 A n1 1e-15", "Rfloat0 n1 0 1e15", ".ends cell"])


def test_shorted_devices_and_small_capacitors_dropped():
    lines = [".subckt cell A B", "X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u",
             "X1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.3u", "X2 VSS VSS VSS rppd w=1u l=2u",
             "X3 A VSS VSS rppd w=1u l=2u",
             "Cw0 A B 4.9e-17", "Cw1 A VSS 5.1e-17", "Cw2 B VSS 2e-15", ".ends cell"]
    out = pex_merge.drop_idle(lines)
    assert out == [".subckt cell A B", "X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u",
                   "X3 A VSS VSS rppd w=1u l=2u", "Cw1 A VSS 5.1e-17", "Cw2 B VSS 2e-15",
                   ".ends cell"]


def test_drop_idle_garbled_fails():
    with pytest.raises(pex_merge.MergeError):
        pex_merge.drop_idle(["Cw0 A B"])
    with pytest.raises(pex_merge.MergeError):
        pex_merge.drop_idle(["Cw0 A B 1x"])
    with pytest.raises(pex_merge.MergeError):
        pex_merge.drop_idle(["X0 w=1u"])
