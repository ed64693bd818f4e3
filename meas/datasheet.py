#!/usr/bin/env python3
#------------------------------------------------------------------------------
# datasheet.py   Datasheet and its curves from a sign-off run
#------------------------------------------------------------------------------
"""Writes doc/datasheet.md and its curves in doc/img from the folder of a sign-off run of
signoff/ilorcn.toml and the recorded sweeps. A missing or garbled input fails."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ilorcn_meas import MeasError, at, implied_gain_db, nf_dsb, noise_factor, read_wrdata  # noqa: E402
import ilorcn_twotone as twotone  # noqa: E402
import rcn_sweep  # noqa: E402
from ilorcn_twotone import NUMBER, dbm  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
F_LO = 5.495e9
IFS = [1e6, 2e6, 3e6, 4e6, 5e6]
GENERATOR = "meas/datasheet.py"


# ---- reading the run

def figures_of(folder):
    """Every 'name = number' line that a run printed (deck, post script or command)."""
    found = {}
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise MeasError(f"{folder}: no run.log, post.log or command.log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(rf"([a-z_0-9]+) = ({NUMBER})", line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def need(figures, name, where):
    if name not in figures:
        raise MeasError(f"{where}: no figure {name}")
    return figures[name]


def read_values(path):
    """Rows of spec/values.csv as {row: {corner: (value, unit, netlist)}}."""
    rows = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise MeasError(f"{path}: unexpected columns {reader.fieldnames}")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise MeasError(f"{path}: row {record['row']} at {record['where']} is not a number") from None
                rows.setdefault(record["row"], {})[record["where"]] = (value, record["unit"], record["netlist"])
    except OSError as error:
        raise MeasError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasError(f"{path}: no rows")
    return rows


def read_specs(paths):
    """[[spec]] entries of the configuration files, by name."""
    specs = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
    return specs


def read_pending(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def read_rcn(record, figure):
    """The run behind the RCN record and its figure, both written by meas/rcn_sweep.py from it."""
    run, _ = rcn_sweep.read_record(record)
    if rcn_sweep.figure_source(figure) != run:
        raise MeasError(f"{figure} is not from the run of {record} ({run})")
    return run


CORE_FIGURE = re.compile(r"^Figure 1\. ilorcn_core, ([0-9.]+) um x ([0-9.]+) um", re.M)
CORE_ROW = re.compile(r"^\| ilorcn_core \| ([0-9]+) \|", re.M)


def read_core_size(layout_notes):
    """(width, height, area) of the assembled core, in um and um2, from the layout notes."""
    try:
        text = Path(layout_notes).read_text()
    except OSError as error:
        raise MeasError(f"{layout_notes}: {error.strerror}") from None
    size, row = CORE_FIGURE.search(text), CORE_ROW.search(text)
    if not size or not row:
        raise MeasError(f"{layout_notes}: no size of ilorcn_core (Figure 1 and Table 2)")
    return float(size.group(1)), float(size.group(2)), int(row.group(1))


# ---- figures of the curves

def gain_nf_against_if(folder):
    """Implied conversion gain and DSB NF estimate at 1 to 5 MHz from the nf bench's files."""
    ac_rf = read_wrdata(folder / "nf_ac_rf.dat", ["frequency", "v_rfin", "i_ch"])
    noise_rf = read_wrdata(folder / "nf_noise_rf.dat", ["frequency", "inoise_spectrum"])
    noise_if = read_wrdata(folder / "nf_noise_if.dat", ["frequency", "onoise_spectrum"])
    z_if = read_wrdata(folder / "nf_z_if.dat", ["frequency", "z_if"])
    gains, nfs = [], []
    for f_if in IFS:
        sidebands = [(at(ac_rf, "frequency", f, "i_ch"),
                      float(noise_factor(at(noise_rf, "frequency", f, "inoise_spectrum").real)))
                     for f in (F_LO - f_if, F_LO + f_if)]
        z = at(z_if, "frequency", f_if, "z_if")
        factor, _, _ = nf_dsb(sidebands, z, float(at(noise_if, "frequency", f_if, "onoise_spectrum").real) ** 2)
        nfs.append(10 * math.log10(factor))
        upper = F_LO + f_if
        gains.append(implied_gain_db(at(ac_rf, "frequency", upper, "i_ch"), at(ac_rf, "frequency", upper, "v_rfin"), z))
    return gains, nfs


def two_tone_levels(folder):
    """(level dBm, fundamental dBm, IM3 dBm) of the macro's level runs at tt (make two-tone-macro),
    both outputs referred to the source EMF through the fundamental's gain at the lowest level,
    the small-signal gain at 10 MHz (doc/two-tone.md)."""
    runs = twotone.runs(twotone.bench_runs(folder / "macro" / "tt", "twotone_macro"), "tt")
    if len(runs) < 3:
        raise MeasError(f"{folder}: fewer than three level runs of twotone_macro at tt")
    rows = []
    for level, values in sorted(runs.items()):
        where = f"twotone_macro at {level:g} dBm"
        emf1, emf2, if1, im3 = need(values, "emf1_mv", where), need(values, "emf2_mv", where), \
            need(values, "if1_mv", where), need(values, "if_lo_uv", where)
        rows.append(((emf1 + emf2) / 2 * 1e-3, if1 * 1e-3, im3 * 1e-6))
    emf_low, if_low, _ = rows[0]
    per_emf = if_low / emf_low
    if not per_emf > 0:
        raise MeasError(f"{folder}: no fundamental at the lowest level")
    return [(dbm(emf), dbm(fund / per_emf), dbm(im3 / per_emf)) for emf, fund, im3 in rows]


# ---- plots

def _figure():
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    ax.grid(True, alpha=0.3)
    return fig, ax


def plot_s11(spec):
    fig, ax = _figure()
    for corner in CORNERS:
        data = read_wrdata(spec / "s11" / corner / "s11.dat", ["frequency", "s11db"])
        ax.plot(data["frequency"] / 1e9, data["s11db"], label=corner)
    ax.axhline(-8, color="k", lw=0.8, ls="--")
    ax.axvspan(5.4, 5.6, color="0.9")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S11 (dB)")
    ax.legend(fontsize=8)
    return fig


def plot_gain_nf(curves):
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4), dpi=100)
    for corner, (gains, nfs) in curves.items():
        left.plot([f / 1e6 for f in IFS], gains, "o-", ms=3, label=corner)
        right.plot([f / 1e6 for f in IFS], nfs, "o-", ms=3, label=corner)
    for ax, label in ((left, "conversion gain (dB)"), (right, "DSB NF estimate (dB)")):
        ax.grid(True, alpha=0.3)
        ax.set_xlabel("IF (MHz)")
        ax.set_ylabel(label)
    left.axhline(10, color="k", lw=0.8, ls="--")
    right.axhline(13, color="k", lw=0.8, ls="--")
    right.legend(fontsize=7)
    return fig


def plot_two_tone(points, transistor_iip3, model_iip3):
    fig, ax = _figure()
    level = np.array([p[0] for p in points])
    ax.plot(level, [p[1] for p in points], "o", color="C0", label="fundamental (transistors)")
    ax.plot(level, [p[2] for p in points], "s", color="C3", label="IM3 at 5 MHz (transistors)")
    span = np.linspace(level.min() - 5, max(transistor_iip3, model_iip3) + 3, 50)
    ax.plot(span, span, color="C0", lw=0.8)
    ax.plot(span, 3 * span - 2 * transistor_iip3, color="C3", lw=0.8, label=f"transistors: IIP3 {transistor_iip3:.1f} dBm")
    ax.plot(span, 3 * span - 2 * model_iip3, color="C2", lw=0.8, ls="--", label=f"model: IIP3 {model_iip3:.1f} dBm")
    ax.set_ylim(3 * level.min() - 2 * transistor_iip3 - 10, max(transistor_iip3, model_iip3) + 5)
    ax.set_xlabel("input power per tone (dBm)")
    ax.set_ylabel("referred to the input (dBm)")
    ax.legend(fontsize=7)
    return fig


def plot_wake(spec):
    fig, ax = _figure()
    for corner in CORNERS:
        data = read_wrdata(spec / "wakeup" / corner / "wakeup.dat",
                           ["time", "v(en)", "i_lna", "v_cm", "v(ready)", "i_lna_ref", "v_cm_ref"])
        t = data["time"] * 1e6
        line, = ax.plot(t, data["i_lna"] / data["i_lna_ref"][0], label=corner)
        ax.plot(t, data["v_cm"] / data["v_cm_ref"][0], color=line.get_color(), ls=":")
        if corner == "tt":
            ax.plot(t, data["v(ready)"] / data["v(ready)"].max() * 1.15, color="k", lw=0.8, label="READY (tt)")
    ax.axhspan(0.99, 1.01, color="0.85")
    ax.set_ylim(0, 1.3)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("over final value")
    ax.legend(fontsize=7, loc="lower right")
    return fig


def save(fig, out, name, source):
    fig.tight_layout()
    path = out / f"{name}.png"
    fig.savefig(path, metadata={"Software": GENERATOR, "Description": f"Generated by {GENERATOR} from {source}"})
    plt.close(fig)
    return path


# ---- the document

PINS = """| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| RFIN | in | RF input, 50 ohm, matched at 5.4 to 5.6 GHz, DC blocked inside |
| LOP, LON | in | LO, DC coupled to the quad's gates |
| IFP, IFN | out | differential IF, DC coupled, common mode I_tail*RL/2 |
| EN | in | 1 to receive, 0 for power-down (resets the sequencer and stops its clock) |
| CLK | in | sequencer clock, 20 MHz |
| FCN0..FCN3 | in | fast-charge count, static while EN is high |
| READY | out | 1 once the front-end is settled |"""

CONDITIONS = """| Item | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 105 C |
| LO | square, 20 ps edges, 0.6 V swing a side through 50 ohm (1.2 V peak-to-peak differential), common mode 0.30 V (0.20 to 0.40 V allowed, doc/lo-cm-sweep.md); 5.495 GHz in the benches |
| IF load | 10 kohm parallel 2 pF, differential |
| FCN | 6 to 15 at every corner (READY at least 0.28 us after the wake-up at ss_cold, doc/fcn-sweep.md), 7 in every bench |"""

SEQUENCE = """EN rises, and after the two-flop synchroniser PD falls and FC rises together. FC holds for
(FCN+1)*2 clocks, and READY rises 4 clocks after FC falls, so t_ready = 0.375 + 0.10*FCN us at
20 MHz with EN just after a CLK falling edge. EN low resets the sequencer at once (PD = 1, FC = 0,
READY = 0) and stops its clock at a kit AND gate."""

# rows of Table 3 in order, with the source of their figure
ROWS = [
    ("conversion_gain", "extracted core"), ("function", "extracted core"), ("s11", "extracted core"),
    ("noise_figure", "extracted core"), ("noise_figure_1mhz", "extracted core"), ("linear_input", "extracted core"), ("iip3", "model"),
    ("model_agreement", "model and extracted core"), ("active_current", "extracted core"),
    ("active_current_corners", "extracted core"),
    ("powerdown_current", "extracted core, sequencer as kit cells"), ("wakeup", "extracted core"),
    ("ready_time", "extracted core, sequencer RTL"), ("ready_after_wake", "extracted core, sequencer RTL"),
    ("lna_stability", "extracted core"), ("vr_loop_stability", "extracted core"),
    ("bias_startup", "extracted core"), ("bias_startup_branch", "extracted core"),
    ("if_common_mode", "extracted core"), ("if_offset_a", "extracted core, 30 mismatch samples"),
    ("if_offset_b", "extracted core, 30 mismatch samples"),
    ("seq_bench", "RTL (Icarus)"), ("seq_reset", "RTL (Icarus)"),
    ("seq_setup_slack", "routed layout (OpenROAD)"), ("seq_hold_slack", "routed layout (OpenROAD)"),
    ("seq_route", "routed layout (OpenROAD)"),
]


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f">= {spec['min']:g}{unit}"
    elif "max" in spec:
        text = f"<= {spec['max']:g}{unit}"
    else:
        return "reported"
    return text + " (stretch)" if spec.get("stretch") else text


def worst(spec, values):
    """(value, corner) of the worst corner against the row's limit."""
    items = [(value, corner) for corner, (value, _, _) in values.items()]
    if not items:
        raise MeasError(f"row {spec['name']}: no value")
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(items, key=lambda item: abs(item[0] - middle))
    if "min" in spec:
        return min(items)
    return max(items)


def met(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def fmt(value):
    return f"{value:.5g}" if abs(value) < 1e5 else f"{value:.0f}"


def table3(specs, values):
    lines = ["| Parameter | tt | Worst (corner) | Limit | From |", "|---|---|---|---|---|"]
    for name, source in ROWS:
        if name not in specs:
            raise MeasError(f"no [[spec]] named {name}")
        spec = specs[name]
        if name not in values:
            lines.append(f"| {spec['about']} | no figure | | {limit_text(spec)} | {source} |")
            continue
        row = values[name]
        value, corner = worst(spec, row)
        tt = fmt(row["tt"][0]) if "tt" in row else "-"
        mark = "" if met(spec, value) else ", missed"
        where = f" ({corner}{mark})" if len(row) > 1 or mark else ""
        lines.append(f"| {spec['about']} | {tt} | {fmt(value)}{where} | {limit_text(spec)} | {source} |")
    return "\n".join(lines)


def table_linearity(model):
    lines = ["| Corner | LNA IIP3 (dBm) | Mixer stage IIP3 (dBm) | Cascade, block equation (dBm) | Model IIP3 (dBm) | Model gain (dB) | Transistor gain (dB) |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        f = model[corner]
        lines.append(f"| {corner} | {f['lna_iip3_dbm']:.2f} | {f['mix_iip3_dbm']:.2f} | {f['blocks_iip3_dbm']:.2f} | "
                     f"{f['iip3_dbm']:.2f} | {f['gain_db']:.2f} | {f['tr_gain_db']:.2f} |")
    return "\n".join(lines)


LAYOUTS = ["ilorcn_core", "ilorcn_lna", "ilorcn_quad", "ilorcn_mixio", "ilorcn_bias_ref", "ilorcn_pwr",
           "ilorcn_seq"]


def layout_images(img, out):
    """Markdown image lines of the committed layout pictures; each must exist."""
    lines = []
    for cell in LAYOUTS:
        path = img / f"layout_{cell}.png"
        if not path.is_file():
            raise MeasError(f"{path}: no layout picture (make layout-png, make seq-flow-png)")
        lines.append(f"![{cell}]({path.relative_to(out.parent) if path.is_relative_to(out.parent) else path})")
    return "\n".join(lines)


def document(run_name, specs, values, model, pending, images, two_tone_iip3, rcn_run, layouts="",
             core=(0.0, 0.0, 0)):
    tt_model = model["tt"]
    open_rows = "\n".join(f"| {key} | {reason} |" for key, reason in pending) or "| none | |"
    return f"""<!-- Generated by {GENERATOR} (make datasheet) from {run_name}; edit the generator, not this file. -->
# ILO-RCN datasheet

ILO-RCN is a 5.5 GHz receiver front-end macro on IHP SG13G2 (sg13_lv MOS) for a duty-cycled
sensor radio. It contains an inductively degenerated LNA, a resonator coupling network (a
critically coupled transformer balun), a PMOS switching-quad mixer, a constant-gm bias with a
V/R-biased tail, power-down and fast-charge switches and a wake-up sequencer. The RF input is
50 ohm, the IF is differential from 1 to 5 MHz, and nothing is trimmed.

Every figure below comes from {run_name} (`signoff run signoff/ilorcn.toml`, five corners) or from
the recorded runs that it names. "Extracted core" means that the drawn analog core (every block but
the coils, with the wiring between the blocks) is simulated as its extracted layout (capacitance
only, doc/layout.md), with each MOS's fingers merged into one multi-finger instance, the form of
the kit's PCell (doc/layout.md, section 3), and the coils are lumped with Q = 10. "Model" means
the real-number model (model/ilorcn_model.sv) with parameters from block runs on the extracted
core at the same corner (doc/blocks/model.md).

## 1. Pins

Table 1 lists the pins of `.subckt ilorcn`.

{PINS}

## 2. Operating conditions

Table 2 gives the conditions under which the figures hold.

{CONDITIONS}

## 3. Electrical characteristics

Table 3 lists each row of the specification with its figure at tt and at its worst corner (tt
1.2 V 27 C, ss_cold and ss_hot 1.14 V at -40 and 105 C, ff_cold and ff_hot 1.26 V at -40 and
105 C). A row judged once (at tt, in mismatch samples or by the sequencer's flow at its own\nslow and fast corners) shows its one figure without a corner.

{table3(specs, values)}

The NF figures are estimates from .noise with the switches held in one state, because ngspice
has no periodic noise analysis. The 1 MHz NF row is the project's own, at the low end of the IF
band where the switches' flicker is largest, and signoff/ilorcn_cross.toml holds it to the same
13 dB at every crossing (doc/crossings.md). Rows marked stretch are printed and gate nothing: the
active current exceeds 2.0 mA at ff_hot, where the V/R tail follows the fast resistors and the
LNA's current rises, and is held to 2.0 mA at tt only, as the specification sets it.

## 4. Gain and noise against IF

![Gain and NF against IF]({images['gain_nf']})

Figure 1 shows the conversion gain that the noise bench's .ac implies and the DSB NF estimate
from 1 to 5 MHz IF at the five corners (nf bench, extracted core). The transient conversion gain
at 5 MHz is in Table 3.

## 5. Linearity

Table 4 lists the two-tone intercepts of the model bench at each corner (extracted core): the
LNA's from a two-tone at 5.49 and 5.51 GHz, the mixer stage's from test currents at LO+10 and
LO+15 MHz with the 5 MHz IM3 referred through the gain at 5 MHz, their cascade with the products
in phase, and the model's own figures measured on its output.

{table_linearity(model)}

![Two-tone]({images['two_tone']})

Figure 2 shows the fundamental and the 5 MHz IM3 of the whole macro referred to the input
against the input power per tone at tt, from the recorded two-tone runs of the whole macro at tt
(`make two-tone-macro`, char/ilorcn_twotone.toml, extracted core, tones at LO+10 and LO+15 MHz),
both referred through the small-signal gain of the fundamental, with the intercept of their fit
({two_tone_iip3:.1f} dBm) and that of
the model at tt ({tt_model['iip3_dbm']:.1f} dBm, extracted core).

## 6. Wake-up sequence

{SEQUENCE}

![Wake-up]({images['wake']})

Figure 3 shows the wake-up at the five corners with FCN = 7 (wakeup bench, extracted core):
LNA current (solid) and IF common mode (dotted) over their final values, and READY at tt. EN
rises at 0.126 us.

## 7. Input match

![S11]({images['s11']})

Figure 4 shows S11 at RFIN with the LO static from 5 to 6 GHz at the five corners (s11 bench,
extracted core). The band from 5.4 to 5.6 GHz is shaded and the limit is -8 dB.

## 8. Resonator coupling network

![RCN]({images['rcn']})

Figure 5 shows the current gain from the LNA's drain into the quad against the transformer's
coupling k with the LO static, beside the line 0.5*sqrt(R_LNA/R_MIX) and with the cell's k
marked. It is the figure of doc/rcn-sweep.md, from {rcn_run}.

## 9. Layout

{layouts}

Figure 6 shows the assembled analog core first, then its five drawn cells (layout/,
`make layout-png`), each with rulers that give its size in um, and the sequencer routed by the
kit's stock OpenROAD flow (`make seq-flow-png`, doc/blocks/seq.md), which stands beside the core.
The core holds every block but the coils in {core[0]:g} um x {core[1]:g} um ({core[2]} um2). Its RF
band runs along the bottom edge, where the coils
land: the LNA (S and the VSS landing of Ls, then D), the quad (SB, SA, the transformer's VDD) and
the tail cell (CT). The power switches sit over the LNA's gate and the bias beside them; RFIN and
IN (Lg) and the enables are on the left edge, the LO and IF pins on the right. doc/layout.md gives
the floorplan, the pins, the cells' areas and the extraction.

## 10. Open items

Table 5 lists the rows of signoff/pending, each with its reason.

| Key | Reason |
|---|---|
{open_rows}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/ilorcn"))
    parser.add_argument("--run-name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--twotone", type=Path, default=Path("build/twotone"))
    parser.add_argument("--rcn", type=Path, default=Path("doc/rcn-sweep.md"))
    parser.add_argument("--rcn-figure", type=Path, default=Path("doc/img/rcn.png"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--layout-notes", type=Path, default=Path("doc/layout.md"))
    parser.add_argument("--config", nargs="+", default=["signoff/ilorcn.limits.toml", "signoff/ilorcn.toml"])
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--img", type=Path, default=Path("doc/img"))
    parser.add_argument("--table", action="store_true", help="print the table of rows only (the README's)")
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    try:
        values = read_values(spec / "values.csv")
        specs = read_specs(args.config)
        if args.table:
            print(table3(specs, values))
            return 0
        model = {corner: figures_of(spec / "model" / corner) for corner in CORNERS}
        for corner, figures in model.items():
            for name in ("lna_iip3_dbm", "mix_iip3_dbm", "blocks_iip3_dbm", "iip3_dbm", "gain_db", "tr_gain_db"):
                need(figures, name, f"model at {corner}")
        curves = {corner: gain_nf_against_if(spec / "nf" / corner) for corner in CORNERS}
        points = two_tone_levels(args.twotone)
        fit = float(np.mean([(3 * p[0] - p[2]) / 2 for p in points]))
        rcn_run = read_rcn(args.rcn, args.rcn_figure)
        args.img.mkdir(parents=True, exist_ok=True)
        relative = lambda path: str(path.relative_to(args.out.parent)) if path.is_relative_to(args.out.parent) else str(path)  # noqa: E731
        images = {
            "gain_nf": relative(save(plot_gain_nf(curves), args.img, "gain_nf_if", spec / "nf")),
            "two_tone": relative(save(plot_two_tone(points, fit, model["tt"]["iip3_dbm"]), args.img, "two_tone",
                                      f"{args.twotone} and {spec / 'model'}")),
            "wake": relative(save(plot_wake(spec), args.img, "wakeup", spec / "wakeup")),
            "s11": relative(save(plot_s11(spec), args.img, "s11", spec / "s11")),
            "rcn": relative(args.rcn_figure),
        }
        layouts = layout_images(args.img, args.out)
        core = read_core_size(args.layout_notes)
        args.out.write_text(document(args.run_name, specs, values, model, read_pending(args.pending), images, fit,
                                     rcn_run, layouts, core))
    except (MeasError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} and {len(images) - 1} plots in {args.img}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
