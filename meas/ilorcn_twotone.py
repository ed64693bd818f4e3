#!/usr/bin/env python3
#------------------------------------------------------------------------------
# ilorcn_twotone.py   Two-tone IIP3, slope fits and switch currents
#------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ilorcn_meas import MeasError, read_wrdata, tone  # noqa: E402

R_SOURCE = 50.0
SLOPE_TOLERANCE = 0.1
WINDOW_TOLERANCE = 0.3  # IM3 step slopes inside the macro's fit window: 3 +- this
SWITCH_MARGIN_UA = 50.0  # least on-switch current that counts as conducting
MACRO_IIP3_MIN_DBM = -12.0
ON_SWING = 0.4          # V between the LO gates before a switch counts as on
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---- levels and intercepts

def dbm(emf, rs=R_SOURCE):
    """Available power in dBm of a tone of peak EMF emf (V) from rs."""
    if not np.isfinite(emf) or emf <= 0:
        raise MeasError(f"an EMF of {emf} V has no power")
    return 10 * math.log10(emf ** 2 / (8 * rs) / 1e-3)


def emf(power_dbm, rs=R_SOURCE):
    """Peak EMF (V) of a tone of available power power_dbm from rs."""
    return math.sqrt(8 * rs * 1e-3 * 10 ** (power_dbm / 10))


def ip3(x1, x2, im3_in, product):
    """Input amplitude at the third-order intercept.

    x1, x2: the input tones at f1 and f2; im3_in: the product referred to the input. The product
    at 2f1-f2 ("lower") grows as x1^2 x2, the one at 2f2-f1 ("upper") as x1 x2^2."""
    if product == "lower":
        cube = x1 * x1 * x2
    elif product == "upper":
        cube = x1 * x2 * x2
    else:
        raise MeasError(f"no product {product!r}")
    if not all(np.isfinite(v) and v > 0 for v in (x1, x2, im3_in)):
        raise MeasError(f"tones {x1}, {x2} and product {im3_in} must be positive")
    return math.sqrt(cube / im3_in)


def cascade(*amplitudes):
    """Intercept of stages in cascade, each referred to the same input: 1/A^2 = sum of 1/A_k^2
    (the products add in phase)."""
    if not amplitudes or not all(np.isfinite(a) and a > 0 for a in amplitudes):
        raise MeasError(f"intercepts {amplitudes} must be positive")
    return 1 / math.sqrt(sum(1 / a ** 2 for a in amplitudes))


def db(x):
    x = np.asarray(x, dtype=float)
    if np.any(~np.isfinite(x)) or np.any(x <= 0):
        raise MeasError("an amplitude is zero, negative or not finite")
    return 20 * np.log10(x)


def slope(levels_db, outputs_db):
    """Least-squares slope of an output against the input level, both in dB."""
    levels_db = np.asarray(levels_db, dtype=float)
    if len(levels_db) < 2 or np.ptp(levels_db) == 0:
        raise MeasError("a slope needs two different levels")
    return float(stats.linregress(levels_db, outputs_db).slope)


def slope_ok(value, expected):
    return abs(value - expected) <= SLOPE_TOLERANCE


def step_slopes(levels_db, outputs_db):
    """Slopes between neighbouring levels, in the order of the levels."""
    order = np.argsort(levels_db)
    return np.diff(np.asarray(outputs_db)[order]) / np.diff(np.asarray(levels_db)[order])


# ---- switch currents

def least_on_current(lop, lon, lop_switches, lon_switches, swing=ON_SWING):
    """Least current of a switch while it is on, over the samples given.

    A switch gated by LOP is on while LOP is at least swing below LON, and the other way round;
    the crossings, where the pair shares the current, are left out."""
    lop, lon = np.asarray(lop), np.asarray(lon)
    least = []
    for on, switches in (((lon - lop) >= swing, lop_switches), ((lop - lon) >= swing, lon_switches)):
        if not on.any():
            raise MeasError(f"the LO gates never differ by {swing} V")
        least += [float(np.min(np.asarray(current)[on])) for current in switches]
    return min(least)


# ---- decks on the netlist simulated

# the switches by their connections (gate, IF side, source side) and the input device
QUAD_SWITCHES = {"i2": ("lop", "ifp", "sa"), "i3": ("lon", "ifn", "sa"),
                 "i4": ("lon", "ifp", "sb"), "i5": ("lop", "ifn", "sb")}
CORE_PATH = "xa.xcore"
QUAD_PATH, LNA_PATH = CORE_PATH + ".xq", CORE_PATH + ".xlna"
SAVE_MARK, LET_MARK = "*+save channel currents", "*+let channel currents"


def subckt_devices(text, name):
    """Instances (name, nodes, model) of the MOS of subcircuit name in a SPICE netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices, inside, found = [], False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            if len(nodes) == 5 and nodes[-1] in ("sg13_lv_pmos", "sg13_lv_nmos"):
                devices.append((head, nodes[:4], nodes[-1]))
    if not found:
        raise MeasError(f"the netlist has no subcircuit {name}")
    return devices


def channel_probes(netlist, bench):
    """{vector: [device internals]} of the channel currents that a bench reads: the quad's four
    switches (each the sum of its devices, halves in the schematic, one merged device extracted),
    or the LNA's input device. Names follow the netlist, so the schematic and the extracted
    core give the same vectors. In the schematic the core holds the quad and the LNA as
    instances XQ and XLNA; the extracted core is flat, its switches' drains on the core's pins
    QIFP and QIFN and the LNA's gate on its inner net G."""
    flat = not re.search(r"^\.subckt\s+ilorcn_quad\b", netlist, re.M | re.I)
    if bench == "lna":
        cell, path = ("ilorcn_core", CORE_PATH) if flat else ("ilorcn_lna", LNA_PATH)
        found = [f"@n.{path}.{n}.n{model}[ids]" for n, (d, g, s, b), model in subckt_devices(netlist, cell)
                 if model == "sg13_lv_nmos" and g == "g" and {d, s} == {"d", "s"}]
        if len(found) != 1:
            raise MeasError(f"{len(found)} input devices (gate G, drain and source D and S) in {cell}")
        return {"id": found}
    cell, path = ("ilorcn_core", CORE_PATH) if flat else ("ilorcn_quad", QUAD_PATH)
    probes = {vector: [] for vector in QUAD_SWITCHES}
    for n, (d, g, s, b), model in subckt_devices(netlist, cell):
        for vector, (gate, if_side, source_side) in QUAD_SWITCHES.items():
            if flat:
                if_side = "q" + if_side
            if model == "sg13_lv_pmos" and g == gate and {d, s} == {if_side, source_side}:
                probes[vector].append(f"@n.{path}.{n}.n{model}[ids]")
    empty = [v for v, names in probes.items() if not names]
    if empty:
        raise MeasError(f"no switch of {cell} for {', '.join(empty)}")
    return probes


def build_deck(deck, header, netlist, kit, root, bench):
    """The run's deck: the corner's header, the cells, the kit cells, then the bench's deck with
    the channel-current marks filled in, its cells' includes rooted and the parameters that the
    header sets taken out of its own .param lines."""
    probes = channel_probes(netlist, bench)
    given = {m.group(1).lower() for m in re.finditer(r"^\.param\s+([a-z][a-z0-9_]*)\s*=", header, re.M | re.I)}
    out = []
    marks = {SAVE_MARK: 0, LET_MARK: 0}
    for line in deck.splitlines():
        if line.strip() == SAVE_MARK:
            marks[SAVE_MARK] += 1
            out += [f".save {name}" for names in probes.values() for name in names]
        elif line.strip() == LET_MARK:
            marks[LET_MARK] += 1
            out += [f"let {vector} = {' + '.join(names)}" for vector, names in probes.items()]
        elif line.lower().startswith(".param ") and given & {w.split("=")[0].lower() for w in line.split()[1:]}:
            kept = [w for w in line.split()[1:] if w.split("=")[0].lower() not in given]
            if kept:
                out.append(".param " + " ".join(kept))
        else:
            out.append(line.replace("../../cells/", f"{root}/cells/"))
    missing = [mark for mark, count in marks.items() if count != 1]
    if missing:
        raise MeasError(f"the deck must hold each of {', '.join(missing)} exactly once")
    return "\n".join([header.rstrip(), netlist.rstrip(), f".include {kit}"] + out) + "\n"


# ---- one run

def _window(data):
    t = data["time"]
    if len(t) < 3:
        raise MeasError("too few samples")
    return t, float(t[0]), float(t[-1] - t[0])


def _amp(t, x, freq, start, length):
    return abs(tone(t, x, freq, start, length))


def _switches(data, swing):
    on = least_on_current(data["v(lop)"], data["v(lon)"], (data["i2"], data["i5"]), (data["i3"], data["i4"]), swing)
    port = least_on_current(data["v(lop)"], data["v(lon)"], (data["iqp"], data["iqn"]), (data["iqp"], data["iqn"]), swing)
    return on, port


SWITCH_COLUMNS = ["v(lop)", "v(lon)", "iqp", "iqn", "i2", "i3", "i4", "i5"]


def point(kind, path, lo=None, tones=None, swing=ON_SWING):
    """Figures of one run as (name, value) pairs. The file holds exactly the coherent window."""
    if kind == "lna":
        data = read_wrdata(path, ["time", "v(rf)", "v(rfin)", "id"])
        t, start, length = _window(data)
        f1, f2 = tones
        src = [_amp(t, data["v(rf)"], f, start, length) for f in (f1, f2)]
        rfin = [_amp(t, data["v(rfin)"], f, start, length) for f in (f1, f2)]
        out = [_amp(t, data["id"], f, start, length) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)]
        return [("emf1_mv", src[0] * 1e3), ("emf2_mv", src[1] * 1e3),
                ("id1_ua", out[0] * 1e6), ("id2_ua", out[1] * 1e6),
                ("id_lo_ua", out[2] * 1e6), ("id_hi_ua", out[3] * 1e6),
                ("gm_rfin_ms", (out[0] / rfin[0] + out[1] / rfin[1]) / 2 * 1e3)]
    if kind == "gain":
        data = read_wrdata(path, ["time", "v(rf)", "v(rfin)", "v(ifp)", "v(ifn)"] + SWITCH_COLUMNS)
        t, start, length = _window(data)
        df = 1 / length
        src = _amp(t, data["v(rf)"], lo + df, start, length)
        rfin = _amp(t, data["v(rfin)"], lo + df, start, length)
        vif = _amp(t, data["v(ifp)"] - data["v(ifn)"], df, start, length)
        on, port = _switches(data, swing)
        return [("emf_mv", src * 1e3), ("if_mv", vif * 1e3),
                ("gain_db", float(db(vif / rfin))), ("gain_emf_db", float(db(vif / src))),
                ("sw_min_ua", on * 1e6), ("port_min_ua", port * 1e6), ("df_mhz", df / 1e6)]
    if kind in ("mixer", "macro"):
        source = "v(rf)" if kind == "macro" else "itest"
        data = read_wrdata(path, ["time", source, "v(ifp)", "v(ifn)"] + SWITCH_COLUMNS)
        t, start, length = _window(data)
        df = 1 / length
        vif = data["v(ifp)"] - data["v(ifn)"]
        inputs = [_amp(t, data[source], f, start, length) for f in (lo + 2 * df, lo + 3 * df)]
        if kind == "macro":
            figures = [("emf1_mv", inputs[0] * 1e3), ("emf2_mv", inputs[1] * 1e3)]
        else:
            figures = [("itest1_ua", inputs[0] * 1e6), ("itest2_ua", inputs[1] * 1e6)]
        figures += [("if1_mv", _amp(t, vif, 2 * df, start, length) * 1e3),
                    ("if2_mv", _amp(t, vif, 3 * df, start, length) * 1e3),
                    ("if_lo_uv", _amp(t, vif, df, start, length) * 1e6),
                    ("if_hi_uv", _amp(t, vif, 4 * df, start, length) * 1e6)]
        on, port = _switches(data, swing)
        return figures + [("sw_min_ua", on * 1e6), ("port_min_ua", port * 1e6), ("df_mhz", df / 1e6)]
    raise MeasError(f"no kind {kind!r}")


# ---- the runs of a sweep

def read_figures(folder):
    """The 'name = number' lines of a run folder's logs (the last value of each name)."""
    figures = {}
    logs = [Path(folder) / name for name in ("run.log", "command.log", "post.log")]
    if not logs[0].is_file() and not logs[1].is_file():
        raise MeasError(f"{folder}: no run.log or command.log")
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(rf"([a-z][a-z0-9_]*) = ({NUMBER})", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def runs(folder, corner, expected=None):
    """{level in dBm: figures} of the level runs of one corner under a bench's folder
    (point folders CORNER_prf_LEVEL, other parameters beside it). expected: the levels that must be there."""
    found = {}
    for sub in sorted(Path(folder).glob(f"{corner}_*")):
        match = re.fullmatch(rf"{re.escape(corner)}((?:_[a-z][a-z0-9]*_{NUMBER})+)", sub.name)
        if not match:
            continue
        values = dict(re.findall(rf"_([a-z][a-z0-9]*)_({NUMBER})", match.group(1)))
        if "prf" in values:
            found[float(values["prf"])] = read_figures(sub)
    if expected is not None:
        missing = sorted(set(expected) - set(found))
        if missing:
            raise MeasError(f"{folder}: no run at {', '.join(f'{p:g}' for p in missing)} dBm for {corner}")
    if len(found) < 1:
        raise MeasError(f"{folder}: no level runs for {corner}")
    return found


def need(figures, *names, where=""):
    missing = [n for n in names if n not in figures]
    if missing:
        raise MeasError(f"{where}: no {', '.join(missing)}")
    return [figures[n] for n in names]


def stage_lna(levels):
    """LNA: its drain current's products referred to the source through the short-circuit current
    at D per volt of EMF (gn1, gn2 at the tones), per level; slopes against the EMF in dB."""
    rows = []
    for p, f in sorted(levels.items()):
        e1, e2, i1, i2, ilo, ihi, gn1, gn2 = need(f, "emf1_mv", "emf2_mv", "id1_ua", "id2_ua", "id_lo_ua", "id_hi_ua",
                                                  "gn1_ms", "gn2_ms", where=f"LNA at {p:g} dBm")
        # uA over mS is mV of EMF
        lower = dbm(ip3(e1, e2, ilo / gn1, "lower") * 1e-3)
        upper = dbm(ip3(e1, e2, ihi / gn2, "upper") * 1e-3)
        rows.append((p, math.sqrt(e1 * e2), math.sqrt(i1 * i2), ilo, ihi, lower, upper))
    p, x, fund, ilo, ihi, lower, upper = (np.array(c) for c in zip(*rows))
    xdb = db(x)
    return {"levels": p, "iip3_lo": lower, "iip3_hi": upper,
            "iip3": min(float(np.mean(lower)), float(np.mean(upper))),
            "slopes": (slope(xdb, db(fund)), slope(xdb, db(ilo)), slope(xdb, db(ihi))),
            "steps": (step_slopes(xdb, db(fund)), step_slopes(xdb, db(ilo)), step_slopes(xdb, db(ihi)))}


def stage_if(levels, kind, gain):
    """Mixer stage or macro: the product at df referred to the input through the gain at its own
    frequency (gain run; None: through the gain at f1), the one at 4df through the gain at f2.
    Slopes only where there are two levels or more.

    Macro: the inputs are the source's EMFs and gain is the IF per volt of EMF. Mixer stage: the
    inputs are the test currents at D and gain is the IF per test ampere; each intercept is then
    referred to the source through the LNA's short-circuit current at D per volt of EMF (gn_ms)."""
    rows = []
    for p, f in sorted(levels.items()):
        where = f"{kind} at {p:g} dBm"
        if kind == "macro":
            x1, x2 = (v * 1e-3 for v in need(f, "emf1_mv", "emf2_mv", where=where))
            scale = 1.0
        else:
            x1, x2 = (v * 1e-6 for v in need(f, "itest1_ua", "itest2_ua", where=where))
            scale, = (v * 1e-3 for v in need(f, "gn_ms", where=where))
        y1, y2 = (v * 1e-3 for v in need(f, "if1_mv", "if2_mv", where=where))
        ylo, yhi = (v * 1e-6 for v in need(f, "if_lo_uv", "if_hi_uv", where=where))
        sw, port = need(f, "sw_min_ua", "port_min_ua", where=where)
        lower_fund = ip3(x1, x2, ylo / (y1 / x1), "lower")
        lower = lower_fund if gain is None else ip3(x1, x2, ylo / gain, "lower")
        upper = ip3(x1, x2, yhi / (y2 / x2), "upper")
        rows.append((p, math.sqrt(x1 * x2), math.sqrt(y1 * y2), ylo, yhi,
                     dbm(lower / scale), dbm(upper / scale), dbm(lower_fund / scale), sw, port))
    p, x, fund, ylo, yhi, lower, upper, lower_fund, sw, port = (np.array(c) for c in zip(*rows))
    xdb = db(x)
    top = int(np.argmax(p))
    stage = {"levels": p, "iip3_lo": lower, "iip3_hi": upper, "iip3_lo_fund": lower_fund,
             "iip3": float(np.mean(lower)), "iip3_20": float(np.mean(upper)),
             "product_20_5_db": float(np.mean(db(yhi) - db(ylo))),
             "sw_min_ua": float(sw[top]), "port_min_ua": float(port[top]), "top_dbm": float(p[top])}
    if len(p) > 1:
        stage["slopes"] = (slope(xdb, db(fund)), slope(xdb, db(ylo)), slope(xdb, db(yhi)))
        stage["steps"] = (step_slopes(xdb, db(fund)), step_slopes(xdb, db(ylo)), step_slopes(xdb, db(yhi)))
    return stage


def transimpedance(gain_figures, where):
    """IF at df per ampere injected at D at LO+df: the macro's IF over its short-circuit current."""
    vif, e, gn = need(gain_figures, "if_mv", "emf_mv", "gn_ms", where=where)
    return vif / (e * gn) * 1e3


def corner_table(corner, lna_runs, mixer_runs, macro_runs, gain_figures):
    """The figures of one corner: each stage, the cascade computed from the LNA and the mixer stage,
    and the macro measured."""
    where = f"gain run at {corner}"
    g_emf_db, = need(gain_figures, "gain_emf_db", where=where)
    lna = stage_lna(lna_runs)
    mixer = stage_if(mixer_runs, "mixer", transimpedance(gain_figures, where))
    macro = stage_if(macro_runs, "macro", 10 ** (g_emf_db / 20))
    a_lna, a_mix = emf(lna["iip3"]), emf(mixer["iip3"])
    computed = dbm(cascade(a_lna, a_mix))
    share_lna = (1 / a_lna ** 2) / (1 / a_lna ** 2 + 1 / a_mix ** 2)
    return {"corner": corner, "lna": lna, "mixer": mixer, "macro": macro, "cascade": computed,
            "share_lna": share_lna, "sets": "LNA" if share_lna >= 0.5 else "mixer"}


def slopes_hold(stage, kind):
    """The fundamental's slope is 1 and the slope of each product that sets the intercept is 3:
    both products for the LNA, the one at df (5 MHz) for the mixer stage and the macro."""
    fund, lower, upper = stage["slopes"]
    return slope_ok(fund, 1) and slope_ok(lower, 3) and (kind != "lna" or slope_ok(upper, 3))


def _range(values):
    return f"{np.min(values):.2f} to {np.max(values):.2f}"


def format_table(result):
    lna, mixer, macro = result["lna"], result["mixer"], result["macro"]
    yes = {True: "yes", False: "NO"}
    lines = [f"corner {result['corner']}: IIP3 in dBm of available power a tone from 50 ohm "
             f"(levels {', '.join(f'{p:g}' for p in macro['levels'])} dBm)",
             "| stage | IIP3, fit (dBm) | IIP3, per level (dBm) | slope fund | slope IM3 | slopes hold | "
             "IM3 step slopes | 20 MHz product: slope, IIP3 (dBm), against the 5 MHz one (dB) | "
             "least on-switch current at the top level, device / port (uA) |",
             "|---|---|---|---|---|---|---|---|---|"]
    fund, lower, upper = lna["slopes"]
    lines.append(f"| LNA, products at 5.47 and 5.53 GHz | {lna['iip3']:.2f} | "
                 f"{_range(np.concatenate([lna['iip3_lo'], lna['iip3_hi']]))} | {fund:.2f} | "
                 f"{lower:.2f} and {upper:.2f} | {yes[slopes_hold(lna, 'lna')]} | "
                 f"{_range(np.concatenate(lna['steps'][1:]))} | - | - |")
    for name, kind, stage in (("mixer stage, referred to RFIN", "mixer", mixer), ("macro, measured", "macro", macro)):
        fund, lower, upper = stage["slopes"]
        lines.append(f"| {name} | {stage['iip3']:.2f} | {_range(stage['iip3_lo'])} | {fund:.2f} | {lower:.2f} | "
                     f"{yes[slopes_hold(stage, kind)]} | {_range(stage['steps'][1]) if len(stage['steps'][1]) else '-'} | "
                     f"{upper:.2f}, {stage['iip3_20']:.2f}, {stage['product_20_5_db']:+.2f} | "
                     f"{stage['sw_min_ua']:.1f} / {stage['port_min_ua']:.1f} |")
    lines.append(f"| cascade, computed from the LNA and the mixer stage | {result['cascade']:.2f} | - | - | - | - | - | - | - |")
    lines.append(f"The cascade is set by the {result['sets']} ({100 * max(result['share_lna'], 1 - result['share_lna']):.0f}% "
                 f"of 1/IIP3); the macro measures {macro['iip3'] - result['cascade']:+.2f} dB against the cascade computed.")
    return "\n".join(lines)


def summary_row(result):
    lna, mixer, macro = result["lna"], result["mixer"], result["macro"]
    outside = [name for name, kind, stage in (("LNA", "lna", lna), ("mixer stage", "mixer", mixer), ("macro", "macro", macro))
               if not slopes_hold(stage, kind)]
    return (f"| {result['corner']} | {lna['iip3']:.2f} | {mixer['iip3']:.2f} | {result['cascade']:.2f} | "
            f"{macro['iip3']:.2f} | {result['sets']} | {', '.join(outside) or 'none'} | "
            f"{macro['sw_min_ua']:.1f} / {mixer['sw_min_ua']:.1f} | {mixer['iip3_20']:.2f} / {macro['iip3_20']:.2f} |")


SUMMARY_HEAD = ["| corner | LNA | mixer stage, referred to RFIN | cascade computed | macro measured | set by | "
                "slopes outside 0.1 | least on-switch current at the top level, macro / mixer stage (uA) | "
                "IIP3 from the 20 MHz product, mixer stage / macro |",
                "|---|---|---|---|---|---|---|---|---|"]


# ---- the macro's fit window

def fit_window(levels_db, im3_db, switch_ua, margin_ua=SWITCH_MARGIN_UA, tolerance=WINDOW_TOLERANCE):
    """Indices, in level order, of the levels fitted: no on-switch current at or under margin_ua
    at any of them or below them, and every IM3 step slope between neighbours within 3 +-
    tolerance. The highest such run of levels is taken, so the window moves down from the top
    where it must. Fewer than two levels give an empty window."""
    order = np.argsort(levels_db)
    switch = np.asarray(switch_ua, dtype=float)[order]
    steps = step_slopes(levels_db, im3_db)
    cut = np.nonzero(~(switch > margin_ua))[0]
    top = (int(cut[0]) if len(cut) else len(order)) - 1
    while top >= 1:
        bottom = top
        while bottom >= 1 and abs(steps[bottom - 1] - 3) <= tolerance:
            bottom -= 1
        if bottom < top:
            return [int(i) for i in order[bottom:top + 1]]
        top -= 1
    return []


def macro_corner(corner, levels, margin_ua=SWITCH_MARGIN_UA, limit_dbm=MACRO_IIP3_MIN_DBM):
    """The macro at one corner over its fit window. The 5 MHz product is referred to the source
    through the fundamental's own gain at f1, so no gain run is needed."""
    rows = []
    for p, f in sorted(levels.items()):
        where = f"macro at {corner}, {p:g} dBm"
        x1, x2 = (v * 1e-3 for v in need(f, "emf1_mv", "emf2_mv", where=where))
        y1, y2 = (v * 1e-3 for v in need(f, "if1_mv", "if2_mv", where=where))
        ylo, yhi = (v * 1e-6 for v in need(f, "if_lo_uv", "if_hi_uv", where=where))
        sw, = need(f, "sw_min_ua", where=where)
        if not np.isfinite(sw):
            raise MeasError(f"{where}: the least on-switch current is not finite")
        rows.append((p, math.sqrt(x1 * x2), math.sqrt(y1 * y2), ylo, yhi, sw,
                     dbm(ip3(x1, x2, ylo / (y1 / x1), "lower")), dbm(ip3(x1, x2, yhi / (y2 / x2), "upper"))))
    p, x, fund, ylo, yhi, sw, lower, upper = (np.array(c) for c in zip(*rows))
    xdb = db(x)
    window = fit_window(xdb, db(ylo), sw, margin_ua)
    result = {"corner": corner, "levels": p, "switch_ua": sw, "iip3_levels": lower,
              "steps": step_slopes(xdb, db(ylo)), "window": window, "margin_ua": margin_ua, "limit_dbm": limit_dbm}
    if len(window) >= 2:
        result.update(slopes=(slope(xdb[window], db(fund[window])), slope(xdb[window], db(ylo[window])),
                              slope(xdb[window], db(yhi[window]))),
                      iip3=float(np.mean(lower[window])), iip3_20=float(np.mean(upper[window])))
        result["passed"] = result["iip3"] >= limit_dbm
    else:
        result.update(slopes=None, iip3=None, iip3_20=None, passed=False)
    return result


def worst_corner(results):
    """The corner that sets the macro's figure: one without a window, else the lowest IIP3."""
    if not results:
        raise MeasError("no corner")
    empty = [r for r in results if r["iip3"] is None]
    return empty[0] if empty else min(results, key=lambda r: r["iip3"])


def _levels_text(values):
    return ", ".join(f"{v:g}" for v in values)


def format_window(result):
    verdict = {True: "PASS", False: "FAIL"}[result["passed"]]
    used = set(result["window"])
    lines = [f"corner {result['corner']}: levels run {_levels_text(result['levels'])} dBm a tone",
             "| level (dBm) | least on-switch current (uA) | IM3 step slope to the next level | IIP3 at the level (dBm) | in the fit |",
             "|---|---|---|---|---|"]
    for i in range(len(result["levels"])):
        step = f"{result['steps'][i]:.2f}" if i < len(result["steps"]) else "-"
        lines.append(f"| {result['levels'][i]:g} | {result['switch_ua'][i]:.1f} | {step} | "
                     f"{result['iip3_levels'][i]:.2f} | {'yes' if i in used else 'no'} |")
    if result["iip3"] is None:
        lines.append(f"fit: fewer than two levels hold; {verdict} against {result['limit_dbm']:g} dBm")
    else:
        fund, lower, upper = result["slopes"]
        lines.append(f"fit over {_levels_text(result['levels'][result['window']])} dBm: slopes fundamental {fund:.2f}, "
                     f"IM3 at 5 MHz {lower:.2f}, at 20 MHz {upper:.2f}; IIP3 {result['iip3']:.2f} dBm "
                     f"(20 MHz product {result['iip3_20']:.2f} dBm); {verdict} against {result['limit_dbm']:g} dBm")
    return "\n".join(lines)


WINDOW_HEAD = ["| corner | levels fitted (dBm) | least on-switch current at them (uA) | slope fundamental | "
               "slope IM3, 5 MHz | slope IM3, 20 MHz | IIP3 (dBm) | verdict |",
               "|---|---|---|---|---|---|---|---|"]


def window_row(result):
    verdict = {True: "pass", False: "FAIL"}[result["passed"]]
    if result["iip3"] is None:
        return f"| {result['corner']} | none | - | - | - | - | - | {verdict} |"
    w = result["window"]
    fund, lower, upper = result["slopes"]
    return (f"| {result['corner']} | {_levels_text(result['levels'][w])} | "
            f"{', '.join(f'{v:.0f}' for v in result['switch_ua'][w])} | {fund:.2f} | {lower:.2f} | {upper:.2f} | "
            f"{result['iip3']:.2f} | {verdict} |")


def window_verdict(results):
    worst = worst_corner(results)
    passed = all(r["passed"] for r in results)
    figure = "no fit window" if worst["iip3"] is None else f"IIP3 {worst['iip3']:.2f} dBm"
    return passed, (f"macro: {'PASS' if passed else 'FAIL'} at {', '.join(r['corner'] for r in results)}, "
                    f"worst corner {worst['corner']} ({figure}) against "
                    f"{worst['limit_dbm']:g} dBm; on-switch margin {worst['margin_ua']:g} uA, IM3 steps 3 +- {WINDOW_TOLERANCE:g}")


# ---- command line

def _print(name, value):
    print(f"{name} = {value:.6g}")


def _levels(text):
    try:
        return [float(v) for v in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of levels: {text}") from None


def _corner_spec(spec):
    """(corner, group folder, levels) of a --corner CORNER=GROUP=LEVELS argument."""
    try:
        corner, group, levels = spec.split("=")
    except ValueError:
        raise MeasError(f"--corner {spec}: expected CORNER=GROUP=LEVELS") from None
    return corner, group, _levels(levels)


def bench_runs(group, bench):
    """The point folders of one bench run by `make two-tone` into GROUP/BENCH."""
    return Path(group) / bench / "spec" / bench


def main(argv=None):
    parser = argparse.ArgumentParser(description="ILO-RCN two-tone measurements")
    sub = parser.add_subparsers(dest="what", required=True)
    pt = sub.add_parser("point", help="figures of one run (a bench's post script)")
    pt.add_argument("kind", choices=["lna", "mixer", "macro", "gain"])
    pt.add_argument("file")
    pt.add_argument("--lo", type=float, default=5.495e9)
    pt.add_argument("--tones", type=float, nargs=2, default=[5.49e9, 5.51e9], help="the LNA's two tones")
    pt.add_argument("--swing", type=float, default=ON_SWING)
    dk = sub.add_parser("deck", help="a bench's deck on the netlist that signoff supplies, to standard output")
    dk.add_argument("bench", choices=["lna", "mixer", "macro", "gain"])
    dk.add_argument("deck")
    dk.add_argument("--header", required=True)
    dk.add_argument("--netlist", required=True)
    dk.add_argument("--kit", required=True, help="the kit's standard-cell netlist")
    dk.add_argument("--root", required=True, help="the repository root")
    tb = sub.add_parser("table", help="per-corner tables from the runs of `make two-tone`")
    tb.add_argument("--corner", action="append", required=True, help="CORNER=GROUP=LEVELS, levels in dBm with commas")
    tb.add_argument("--gain", required=True, help="the gain run's group folder")
    wd = sub.add_parser("window", help="the macro's IIP3 over the fit window at each corner, and its verdict")
    wd.add_argument("--corner", action="append", required=True, help="CORNER=GROUP=LEVELS, levels in dBm with commas")
    wd.add_argument("--margin-ua", type=float, default=SWITCH_MARGIN_UA)
    wd.add_argument("--limit-dbm", type=float, default=MACRO_IIP3_MIN_DBM)
    ib = sub.add_parser("inband", help="the mixer stage at LO+2df/LO+3df against the 10/15 MHz method")
    ib.add_argument("--corner", default="tt")
    ib.add_argument("--inband", required=True, help="the group folder of the in-band runs")
    ib.add_argument("--runs", required=True, help="the group folder of the corner's 10/15 MHz runs")
    ib.add_argument("--gain", required=True)
    im = sub.add_parser("im2", help="the products at df and 4df over mismatch samples")
    im.add_argument("--runs", required=True, help="the group folder of the sample runs")
    im.add_argument("--nominal", required=True, help="the group folder of the level runs without mismatch")
    im.add_argument("--samples", type=int, required=True)
    im.add_argument("--corner", default="tt")
    im.add_argument("--level", type=float, required=True, help="the level of the samples (dBm)")
    args = parser.parse_args(argv)
    try:
        if args.what == "point":
            for name, value in point(args.kind, args.file, args.lo, args.tones, args.swing):
                _print(name, value)
        elif args.what == "deck":
            texts = []
            for path in (args.deck, args.header, args.netlist):
                try:
                    texts.append(Path(path).read_text())
                except OSError as error:
                    raise MeasError(f"{path}: {error.strerror}") from None
            sys.stdout.write(build_deck(*texts, args.kit, args.root, args.bench))
        elif args.what == "table":
            summary = []
            for spec in args.corner:
                corner, group, expected = _corner_spec(spec)
                stages = [runs(bench_runs(group, bench), corner, expected)
                          for bench in ("twotone_lna", "twotone_mixer", "twotone_macro")]
                result = corner_table(corner, *stages, read_figures(bench_runs(args.gain, "twotone_gain") / corner))
                print(format_table(result))
                print()
                summary.append(summary_row(result))
            print("Summary: IIP3 in dBm a tone")
            print("\n".join(SUMMARY_HEAD + summary))
        elif args.what == "window":
            results = []
            for spec in args.corner:
                corner, group, expected = _corner_spec(spec)
                found = runs(bench_runs(group, "twotone_macro"), corner, expected)
                found = {p: found[p] for p in expected}
                results.append(macro_corner(corner, found, args.margin_ua, args.limit_dbm))
                print(format_window(results[-1]))
                print()
            passed, line = window_verdict(results)
            print("Summary: the macro's IIP3 a tone over the fit window")
            print("\n".join(WINDOW_HEAD + [window_row(r) for r in results]))
            print(line)
            if not passed:
                return 1
        elif args.what == "inband":
            gain = read_figures(bench_runs(args.gain, "twotone_gain") / args.corner)
            method = stage_if(runs(bench_runs(args.runs, "twotone_mixer"), args.corner), "mixer",
                              transimpedance(gain, f"gain run at {args.corner}"))
            # in band the IF is flat, so the product is referred through the fundamental's gain
            inband = stage_if(runs(bench_runs(args.inband, "twotone_mixer"), args.corner), "mixer", None)
            print("| level (dBm) | 10/15 MHz, 5 MHz gain (dBm) | 10/15 MHz, 10 MHz gain (dBm) | 2/3 MHz in band (dBm) | "
                  "method minus in band (dB) |")
            print("|---|---|---|---|---|")
            for i, p in enumerate(inband["levels"]):
                j = np.nonzero(method["levels"] == p)[0]
                if len(j) != 1:
                    raise MeasError(f"no 10/15 MHz run at {p:g} dBm")
                a, b, c = method["iip3_lo"][j[0]], method["iip3_lo_fund"][j[0]], inband["iip3_lo_fund"][i]
                print(f"| {p:g} | {a:.2f} | {b:.2f} | {c:.2f} | {a - c:+.2f} |")
        elif args.what == "im2":
            nominal = runs(bench_runs(args.nominal, "twotone_mixer"), args.corner, [args.level])[args.level]
            rows = [("none", *need(nominal, "if_lo_uv", "if_hi_uv", where="the nominal run"))]
            folder = bench_runs(args.runs, "twotone_mixer")
            for n in range(1, args.samples + 1):
                subs = list(folder.glob(f"{args.corner}_*_sample_{n}"))
                if len(subs) != 1:
                    raise MeasError(f"{folder}: {len(subs)} folders for sample {n}")
                rows.append((str(n), *need(read_figures(subs[0]), "if_lo_uv", "if_hi_uv", where=subs[0].name)))
            # f2-f1 lands only in the 5 MHz bin, so a second-order product moves it against the 20 MHz one
            nominal_ratio = 20 * math.log10(rows[0][1] / rows[0][2])
            print("| mismatch sample | 5 MHz bin (uV) | 20 MHz bin (uV) | 5 MHz over 20 MHz (dB) | change from none (dB) |")
            print("|---|---|---|---|---|")
            for name, lo_bin, hi_bin in rows:
                ratio = 20 * math.log10(lo_bin / hi_bin)
                print(f"| {name} | {lo_bin:.2f} | {hi_bin:.2f} | {ratio:+.3f} | {ratio - nominal_ratio:+.3f} |")
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
