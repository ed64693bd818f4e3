#------------------------------------------------------------------------------
# test_lu_check.py   Tests of the latch-up check LU.b (layout/lu_check.py)
#------------------------------------------------------------------------------
import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "lu_case.py")
CHECK = os.path.join(ROOT, "layout", "lu_check.py")

# a 30 um x 1 um NMOS active from x = 0, and a tie 1 um wide ending 1 um to its left or right
ACTIVE = "Activ:0,0,30,1"
TIE_LEFT = "Activ:-2,0,-1,1+pSD:-2.1,-0.1,-0.9,1.1"
TIE_RIGHT = "Activ:31,0,32,1+pSD:30.9,-0.1,32.1,1.1"
CASES = {
    # every point beyond x = 19 is over 20 um from the left tie's edge at x = -1
    "left": f"{ACTIVE}+{TIE_LEFT}",
    "right": f"{ACTIVE}+{TIE_RIGHT}",
    # the right tie in a well is no substrate tie, so the right end is far
    "well": f"{ACTIVE}+{TIE_LEFT}+{TIE_RIGHT}+NWell:30.5,-0.5,32.5,1.5",
    "both": f"{ACTIVE}+{TIE_LEFT}+{TIE_RIGHT}",
    "both_swapped": f"{ACTIVE}+{TIE_RIGHT}+{TIE_LEFT}",
    "pmos": f"{ACTIVE}+pSD:-0.1,-0.1,30.1,1.1+NWell:-1,-1,31,2",
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lu")
    spec = " ".join(f"{name}={shapes}" for name, shapes in CASES.items())
    subprocess.run(["klayout", "-zz", "-r", CASE, "-rd", f"dir={folder}", "-rd", f"cases={spec}"],
                   check=True)
    return folder


def check(*paths):
    gds = " ".join(map(str, paths))
    run = subprocess.run(["klayout", "-zz", "-r", CHECK, "-rd", f"gds={gds}"],
                         capture_output=True, text=True)
    return run.returncode, run.stdout


def report(out, name):
    """The lines that the check printed for the cell NAME."""
    lines = out.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f"{name}:"))
    end = start + 1
    while end < len(lines) and lines[end].startswith(" "):
        end += 1
    return "\n".join(lines[start:end])


def test_far_parts_are_found_and_one_miss_fails_the_run(cases):
    code, out = check(*(cases / f"{name}.gds" for name in ("left", "right", "well", "both")))
    assert code == 1
    assert report(out, "left") == (
        "left: LU.b missed, 1 part(s) of NMOS actives farther than 20 um from every "
        "substrate tie:\n  at (24.50, 0.50) um, 11.00 x 1.00 um")
    assert report(out, "right").endswith("\n  at (5.50, 0.50) um, 11.00 x 1.00 um")
    assert report(out, "well").endswith("\n  at (24.50, 0.50) um, 11.00 x 1.00 um")
    assert "LU.b met" in report(out, "both")


def test_ties_at_both_ends_in_either_order_and_pmos_alone_pass(cases):
    code, out = check(*(cases / f"{name}.gds" for name in ("both", "both_swapped", "pmos")))
    assert code == 0
    assert "LU.b met" in report(out, "both") and "LU.b met" in report(out, "both_swapped")
    assert "nothing to judge" in report(out, "pmos")


def test_missing_garbled_or_no_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    for gds in (tmp_path / "none.gds", garbled, ""):
        assert check(gds)[0] == 2, gds
