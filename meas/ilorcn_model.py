#!/usr/bin/env python3
#------------------------------------------------------------------------------
# ilorcn_model.py   Block parameters of the model and its agreement
#------------------------------------------------------------------------------
"""Figures of the model bench (benches/model.sh).

    lna     the LNA stage: Norton gain, input division, noise factor and two-tone intercept
    params  the mixer stage from its two-tone run, then the model's parameter file
    agree   the block and model figures together, and the model's gain error

Every figure is printed as one line 'name = number'. A missing or garbled input fails."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ilorcn_meas import K_BOLTZMANN, T0, MeasError, at, noise_factor, read_wrdata, tone  # noqa: E402
from ilorcn_twotone import NUMBER, _amp, _window, cascade, dbm, emf, ip3  # noqa: E402

R_SOURCE = 50.0
F_GAIN = 5.500e9            # RF of the gain run and of the LNA's Norton gain, Hz
F_IF = 5e6                  # IF of the conversion gain, Hz


# ---- figure files

def read_figures(path, names):
    """The named figures of a 'name = number' file; each must appear exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([a-z_0-9]+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise MeasError(f"{path}: {name} appears twice")
        if not math.isfinite(value):
            raise MeasError(f"{path}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


# ---- LNA stage

def lna_stage(ac, noise, tran, tones):
    """Norton gain G_N (A per volt of EMF) at F_GAIN, the noise factor there, and the intercept as
    a source EMF (the lower of the two products)."""
    g_n = abs(at(ac, "frequency", F_GAIN, "i_n"))
    if g_n <= 0:
        raise MeasError("the LNA's Norton gain is zero")
    f_lna = float(noise_factor(at(noise, "frequency", F_GAIN, "inoise_spectrum").real, R_SOURCE))

    f1, f2 = tones
    t, start, length = _window(tran)
    emf1, emf2 = (_amp(t, tran["v(rf)"], f, start, length) for f in (f1, f2))
    g1, g2 = (abs(at(ac, "frequency", f, "i_n")) for f in (f1, f2))
    low = _amp(t, tran["i_n"], 2 * f1 - f2, start, length) / g1
    high = _amp(t, tran["i_n"], 2 * f2 - f1, start, length) / g2
    a_lna = min(ip3(emf1, emf2, low, "lower"), ip3(emf1, emf2, high, "upper"))
    return {"g_n_s": g_n, "f_lna": f_lna, "a_lna_v": a_lna,
            "lna_emf_mv": (emf1 + emf2) / 2 * 1e3}


# ---- input division

def input_division(conv, emf_v, start, length):
    """|V_RFIN / E| at F_GAIN in the gain run: the macro's own input, with D loaded by the mixer
    stage and the LO running (the LNA run's shorted drain changes the input through Cgd)."""
    t = conv["time"]
    return _amp(t, conv["v(rfin)"], F_GAIN, start, length) / emf_v


# ---- mixer stage

def mixer_stage(tran, lo, g_n, h_in, gain_rfin_db):
    """Transimpedances at the two tones' IFs, and the intercept in test amperes at D.

    The 5 MHz product is referred to D through the transimpedance at 5 MHz of the gain run
    (Z5 = gain * h_in / G_N), the 20 MHz product through that at f2's IF and printed beside it."""
    t, start, length = _window(tran)
    df = 1 / length
    vif = tran["v(ifp)"] - tran["v(ifn)"]
    i1, i2 = (_amp(t, tran["itest"], lo + k * df, start, length) for k in (2, 3))
    v1, v2 = (_amp(t, vif, k * df, start, length) for k in (2, 3))
    v_low, v_high = (_amp(t, vif, k * df, start, length) for k in (1, 4))
    z1, z2 = v1 / i1, v2 / i2
    z5 = 10 ** (gain_rfin_db / 20) * h_in / g_n
    a_mix = ip3(i1, i2, v_low / z5, "lower")
    a_mix_high = ip3(i1, i2, v_high / z2, "upper")
    return {"z_mix10_ohm": z1, "z_mix15_ohm": z2, "z_mix5_ohm": z5, "a_mix_a": a_mix,
            "a_mix_high_a": a_mix_high, "if_df_mhz": df / 1e6}


def mixer_noise(f_total, f_lna, g_n, rs=R_SOURCE):
    """Input-referred noise current PSD of the mixer stage at D (A^2/Hz), from Friis in the
    current domain: F = F_lna + S_mix / (4 k T0 Rs G_N^2)."""
    excess = f_total - f_lna
    if excess <= 0:
        raise MeasError(f"the macro's noise factor {f_total:.4g} is not above the LNA's {f_lna:.4g}")
    return excess * 4 * K_BOLTZMANN * T0 * rs * g_n ** 2


def params(lna, h_in, mixer, nf_db, t_wake_us, t_ready_us, seed):
    """The model's parameter file as (name, value) pairs, in SI units."""
    return [("g_n_s", lna["g_n_s"]), ("h_in", h_in), ("a_lna_v", lna["a_lna_v"]),
            ("z_mix10_ohm", mixer["z_mix10_ohm"]), ("z_mix15_ohm", mixer["z_mix15_ohm"]),
            ("a_mix_a", mixer["a_mix_a"]), ("f_lna", lna["f_lna"]),
            ("s_mix_a2hz", mixer_noise(10 ** (nf_db / 10), lna["f_lna"], lna["g_n_s"])),
            ("temp_c", T0 - 273.15), ("t_wake_s", t_wake_us * 1e-6), ("t_ready_s", t_ready_us * 1e-6),
            ("seed", seed)]


BLOCK_FIGURES = ["lna_gn_ms", "h_in", "lna_nf_db", "lna_iip3_dbm", "lna_tone_dbm", "mix_z5_ohm", "mix_z10_ohm",
                 "mix_z15_ohm", "mix_iip3_dbm", "mix_iip3_20mhz_dbm", "blocks_iip3_dbm", "tr_gain_db", "tr_nf_db",
                 "tr_t_wake_us", "tr_t_ready_us"]


def block_figures(lna, h_in, mixer, gain_db, nf_db, t_wake_us, t_ready_us):
    """Figures of the block runs, named apart from the model's own (BLOCK_FIGURES)."""
    g_n = lna["g_n_s"]
    a_mix_emf = mixer["a_mix_a"] / g_n
    values = [g_n * 1e3, h_in, 10 * math.log10(lna["f_lna"]), dbm(lna["a_lna_v"]), dbm(lna["lna_emf_mv"] * 1e-3),
              mixer["z_mix5_ohm"], mixer["z_mix10_ohm"], mixer["z_mix15_ohm"], dbm(a_mix_emf),
              dbm(mixer["a_mix_high_a"] / g_n), dbm(cascade(lna["a_lna_v"], a_mix_emf)), gain_db, nf_db,
              t_wake_us, t_ready_us]
    return list(zip(BLOCK_FIGURES, values))


# ---- the model against the transistors

MODEL_FIGURES = ["gain_db", "gain_eq_db", "iip3_dbm", "iip3_eq_dbm", "nf_db", "nf_sim_db", "t_wake_us", "t_wake_if_us",
                 "t_ready_us"]


def gain_error(model_gain_db, transistor_gain_db):
    return abs(model_gain_db - transistor_gain_db)


# ---- command line

def _print(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="what", required=True)
    s = sub.add_parser("lna")
    s.add_argument("--ac", required=True, help="frequency, i_n, v_rfin per volt of EMF")
    s.add_argument("--noise", required=True, help="frequency, inoise_spectrum of the Norton current")
    s.add_argument("--tran", required=True, help="time, v(rf), v(rfin), i_n over one coherent window")
    s.add_argument("--tones", nargs=2, type=float, required=True)
    p = sub.add_parser("params")
    p.add_argument("--lna", required=True, help="figures of 'lna'")
    p.add_argument("--mixer", required=True, help="time, itest, v(ifp), v(ifn) over one coherent window")
    p.add_argument("--gain", required=True, help="figures of the gain run (gain_db)")
    p.add_argument("--conv", required=True, help="the gain run's window: time, v(rfin), v(ifp), v(ifn)")
    p.add_argument("--emf-dbm", type=float, required=True, help="the gain run's tone, dBm available")
    p.add_argument("--start", type=float, default=100e-9, help="the gain run's window start, s")
    p.add_argument("--length", type=float, default=200e-9, help="the gain run's window length, s")
    p.add_argument("--nf", required=True, help="figures of the NF estimate (nf_dsb_db)")
    p.add_argument("--wake", required=True, help="figures of the wake-up run (t_wake_us, t_ready_us)")
    p.add_argument("--lo", type=float, required=True)
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--out", required=True, help="the model's parameter file")
    a = sub.add_parser("agree")
    a.add_argument("--blocks", required=True, help="figures of 'params'")
    a.add_argument("--model", required=True, help="the model run's log")
    args = parser.parse_args(argv)
    try:
        if args.what == "lna":
            figures = lna_stage(read_wrdata(args.ac, ["frequency", "i_n", "v_rfin"]),
                                read_wrdata(args.noise, ["frequency", "inoise_spectrum"]),
                                read_wrdata(args.tran, ["time", "v(rf)", "v(rfin)", "i_n"]), args.tones)
            for name, value in figures.items():
                _print(name, value)
        elif args.what == "params":
            lna = read_figures(args.lna, ["g_n_s", "f_lna", "a_lna_v", "lna_emf_mv"])
            h_in = input_division(read_wrdata(args.conv, ["time", "v(rfin)"]), emf(args.emf_dbm), args.start, args.length)
            gain = read_figures(args.gain, ["gain_db"])["gain_db"]
            nf = read_figures(args.nf, ["nf_dsb_db"])["nf_dsb_db"]
            wake = read_figures(args.wake, ["t_wake_us", "t_ready_us"])
            mixer = mixer_stage(read_wrdata(args.mixer, ["time", "itest", "v(ifp)", "v(ifn)"]),
                                args.lo, lna["g_n_s"], h_in, gain)
            rows = params(lna, h_in, mixer, nf, wake["t_wake_us"], wake["t_ready_us"], args.seed)
            lines = ["# written by meas/ilorcn_model.py params from the model bench's block runs"]
            lines += [f"{name} = {value:.9g}" for name, value in rows]
            Path(args.out).write_text("\n".join(lines) + "\n")
            for name, value in block_figures(lna, h_in, mixer, gain, nf, wake["t_wake_us"], wake["t_ready_us"]):
                _print(name, value)
        elif args.what == "agree":
            blocks = read_figures(args.blocks, BLOCK_FIGURES)
            model = read_figures(args.model, MODEL_FIGURES)
            for name, value in list(blocks.items()) + list(model.items()):
                _print(name, value)
            _print("gain_err_db", gain_error(model["gain_db"], blocks["tr_gain_db"]))
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
