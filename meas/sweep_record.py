#!/usr/bin/env python3
#------------------------------------------------------------------------------
# sweep_record.py   FCN and LO common-mode records from their sweeps
#------------------------------------------------------------------------------
"""Writes doc/fcn-sweep.md or doc/lo-cm-sweep.md from the tables that mk/sweep_table.sh printed
(make fcn-sweep, make lo-cm-sweep). A missing run line, point or figure fails."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ilorcn_meas import MeasError  # noqa: E402
from rcn_sweep import _number, wrap  # noqa: E402

GENERATOR = "meas/sweep_record.py"


# ---- tables

def read_tables(path):
    """[{run, param, rows}] of the blocks in a sweep's table, each under its run line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasError(f"{path}: {error.strerror}") from None
    blocks = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words:
            continue
        if words[0] == "run":
            if len(words) != 8 or words[2::2] != ["commit", "date", "netlist"]:
                raise MeasError(f"{where}: a run line is 'run CORNER commit C date D netlist N'")
            blocks.append({"run": dict(zip(["corner", "commit", "date", "netlist"], words[1::2])),
                           "param": None, "columns": None, "rows": {}})
        elif words[0] == "corner":
            if not blocks or blocks[-1]["columns"] is not None:
                raise MeasError(f"{where}: a header without its run line")
            blocks[-1]["param"], blocks[-1]["columns"] = words[1], words[2:]
        else:
            block = blocks[-1] if blocks else None
            if block is None or block["columns"] is None:
                raise MeasError(f"{where}: a row before its header")
            if words[0] != block["run"]["corner"] or len(words) != len(block["columns"]) + 2:
                raise MeasError(f"{where}: the row does not match its header")
            values = [_number(word, where) for word in words[1:]]
            block["rows"][values[0]] = dict(zip(block["columns"], values[1:]))
    if not blocks:
        raise MeasError(f"{path}: no table")
    for block in blocks:
        if not block["rows"]:
            raise MeasError(f"{path}: no row at {block['run']['corner']}")
    for key in ("commit", "netlist"):
        if len({block["run"][key] for block in blocks}) != 1:
            raise MeasError(f"{path}: the tables differ in {key}")
    return blocks


def merge(blocks, param):
    """{corner: {point: {figure: value}}}; every corner must have the same points."""
    merged = {}
    for block in blocks:
        if block["param"] != param:
            raise MeasError(f"a table of {block['param']} where {param} was expected")
        corner = merged.setdefault(block["run"]["corner"], {})
        for point, values in block["rows"].items():
            for name, value in values.items():
                if name in corner.setdefault(point, {}):
                    raise MeasError(f"{name} twice at {param} = {point:g}")
                corner[point][name] = value
    points = [sorted(corner) for corner in merged.values()]
    if any(p != points[0] for p in points):
        raise MeasError(f"the corners were not run at the same points of {param}")
    return merged


def run_name(blocks, bench):
    run = blocks[0]["run"]
    corners = list(dict.fromkeys(block["run"]["corner"] for block in blocks))
    dates = sorted({block["run"]["date"] for block in blocks})
    when = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    return (f"the {bench} runs of commit {run['commit']} on {when} at {' and '.join(corners)}, "
            f"{run['netlist']}")


def need(values, name, where):
    if name not in values:
        raise MeasError(f"no {name} at {where}")
    return values[name]


# ---- project values

def spec_bound(config, name, key):
    try:
        specs = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasError(f"{config}: {error}") from None
    for spec in specs:
        if spec["name"] == name and key in spec:
            return float(spec[key])
    raise MeasError(f"{config}: no {key} of row {name}")


def deck_default(deck, param):
    match = re.search(rf"(?m)^\.param\s+{param}\s*=\s*([-+0-9.eE]+)", Path(deck).read_text())
    if not match:
        raise MeasError(f"{deck}: no .param {param}")
    return float(match.group(1))


# ---- readings

def positive_from(points, margins):
    """Least point from which every margin is positive, or None."""
    least = None
    for point, margin in sorted(zip(points, margins), reverse=True):
        if margin <= 0:
            break
        least = point
    return least


def within_up_to(merged, name, low, high):
    """Largest point up to which every corner's figure lies in [low, high], or None."""
    points = sorted(next(iter(merged.values())))
    last = None
    for point in points:
        if all(low <= need(corner[point], name, f"{point:g}") <= high for corner in merged.values()):
            last = point
        else:
            break
    return last


def sweep(blocks, key, what):
    """(merged points, run name, corners, points) of a sweep's table blocks."""
    merged = merge(blocks, key)
    corners = list(merged)
    return merged, run_name(blocks, what), corners, sorted(merged[corners[0]])


def point_table(merged, corners, points, point_column, columns):
    """Markdown table of a sweep: one row a point, for each corner the columns (figure, heading
    with {} for the corner, format)."""
    title, point_format, where_format = point_column
    header = f"| {title} | " + " | ".join(heading.format(c) for c in corners for _, heading, _ in columns) + " |"
    rule = "|---|" + "---|" * (len(columns) * len(corners))
    rows = []
    for point in points:
        cells = []
        for corner in corners:
            where = f"{corner}, {where_format.format(point)}"
            cells += [format(need(merged[corner][point], name, where), spec) for name, _, spec in columns]
        rows.append(f"| {point_format.format(point)} | " + " | ".join(cells) + " |")
    return "\n".join([header, rule] + rows)


def fcn_document(blocks, ready_max, fcn_default):
    merged, name, corners, points = sweep(blocks, "fcn", "wakeup")
    table = point_table(merged, corners, points, ("FCN", "{:g}", "FCN = {:g}"),
                        [("t_wake_us", "t_wake {} (us)", ".3f"), ("t_ready_us", "t_ready {} (us)", ".3f"),
                         ("ready_margin_us", "margin {} (us)", "+.3f")])
    readings = []
    if len(points) > 1:
        fits = [np.polyfit(points, [merged[c][p]["t_ready_us"] for p in points], 1) for c in corners]
        slope, offset = fits[0]
        if all(abs(f[0] - slope) < 1e-3 and abs(f[1] - offset) < 1e-3 for f in fits):
            readings.append(f"READY follows t_ready = {offset:.3f} + {slope:.3f}*FCN us at every corner.")
        else:
            readings.append("READY does not follow one line in FCN at every corner.")
    latest = max((merged[c][p]["t_ready_us"], c, p) for c in corners for p in points)
    readings.append(f"The latest READY is {latest[0]:.3f} us (FCN = {latest[2]:g}, {latest[1]}), against the "
                    f"{ready_max:g} us of the ready_time row.")
    for corner in corners:
        least = positive_from(points, [merged[corner][p]["ready_margin_us"] for p in points])
        if least is None:
            readings.append(f"At {corner} the margin is not positive at the largest FCN swept.")
        elif least == points[0]:
            readings.append(f"At {corner} the margin is positive at every FCN swept.")
        else:
            readings.append(f"At {corner} the margin is positive from FCN = {least:g} on.")
    if fcn_default in points:
        margins = " and ".join(f"{merged[c][fcn_default]['ready_margin_us']:+.3f} us at {c}" for c in corners)
        readings.append(f"The benches use FCN = {fcn_default:g}, with a margin of {margins}.")
    return wrap(f"""<!-- Generated by {GENERATOR} (make fcn-sweep) from {name}; edit the generator, not this file. -->
# Fast-charge count FCN: wake-up and READY against FCN

`make fcn-sweep` (mk/sweeps.mk) runs `signoff sim signoff/ilorcn.toml wakeup --corner C --at
fcn=...` at each corner C and leaves its table in build/sweeps/fcn_sweep.txt. The bench
(benches/wakeup.sp) runs the whole macro (ilorcn) with the sequencer in d_cosim, CLK at 20 MHz
and EN just after a CLK falling edge, the longest synchronisation with the clock gate. The
figures come from `meas/ilorcn_meas.py wake`. t_wake runs from EN to the last entry of the LNA
current and the IF common mode into 1% of their final values, t_ready from EN to READY, and the
margin is t_ready - t_wake. The figures below are from {name}.

Table 1 lists the wake-up against FCN.

{table}

{' '.join(readings)}
""")


def locm_document(blocks, vcm_min, vcm_max, locm_default):
    merged, name, corners, points = sweep(blocks, "locm", "conv and offset")
    table = point_table(merged, corners, points, ("LO CM (V)", "{:.2f}", "LO CM = {:g} V"),
                        [("gain_db", "gain {} (dB)", ".2f"), ("vcm_mv", "IF CM, LO running, {} (mV)", ".1f"),
                         ("vcm_dc_mv", "IF CM, LO at DC level, {} (mV)", ".1f")])
    readings = []
    for corner in corners:
        gains = [merged[corner][p]["gain_db"] for p in points]
        running = [merged[corner][p]["vcm_mv"] for p in points]
        readings.append(f"At {corner} the gain lies between {min(gains):.2f} and {max(gains):.2f} dB and the IF "
                        f"common mode with the LO running between {min(running):.1f} and {max(running):.1f} mV.")
    lowest = min((merged[c][p]["vcm_dc_mv"], c, p) for c in corners for p in points)
    readings.append(f"With the LO at its DC level the IF common mode is lowest at {lowest[1]} and "
                    f"LO CM = {lowest[2]:.2f} V ({lowest[0]:.1f} mV).")
    up_to = within_up_to(merged, "vcm_dc_mv", vcm_min, vcm_max)
    bounds = f"the if_common_mode row ({vcm_min:g} to {vcm_max:g} mV)"
    if up_to is None:
        readings.append(f"It leaves {bounds} already at the lowest LO CM swept.")
    elif up_to == points[-1]:
        readings.append(f"It stays within {bounds} at every point swept.")
    else:
        readings.append(f"It stays within {bounds} at every corner up to LO CM = {up_to:.2f} V.")
    if locm_default not in points:
        readings.append(f"The benches' LO CM of {locm_default:.2f} V was not swept.")
    return wrap(f"""<!-- Generated by {GENERATOR} (make lo-cm-sweep) from {name}; edit the generator, not this file. -->
# LO common mode: conversion gain and IF common mode against the LO common mode

`make lo-cm-sweep` (mk/sweeps.mk) runs, at each corner, `signoff sim signoff/ilorcn.toml conv
--at locm=...` (conversion gain at 5 MHz IF and the IF common mode with the LO running, 0.3 V a
side around the common mode) and `signoff sim signoff/ilorcn.toml offset --samples 0 --at
locm=...` (the IF common mode with the LO at its DC level, both gates at the common mode, which
is the wake-up state and the hardest for the tail). Its table is left in
build/sweeps/lo_cm_sweep.txt. The figures below are from {name}.

Table 1 lists the figures against the LO common mode.

{table}

{' '.join(readings)}
""")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["fcn", "locm"])
    parser.add_argument("table", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--config", type=Path, default=Path("signoff/ilorcn.toml"))
    args = parser.parse_args(argv)
    try:
        blocks = read_tables(args.table)
        if args.kind == "fcn":
            text = fcn_document(blocks, spec_bound(args.config, "ready_time", "max"),
                                deck_default("benches/wakeup.sp", "fcn"))
        else:
            text = locm_document(blocks, spec_bound(args.config, "if_common_mode", "min"),
                                 spec_bound(args.config, "if_common_mode", "max"),
                                 deck_default("benches/conv.sp", "locm"))
        args.out.write_text(text)
    except (MeasError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
