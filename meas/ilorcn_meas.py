#!/usr/bin/env python3
#------------------------------------------------------------------------------
# ilorcn_meas.py   Gain, wake-up, stability and noise figures
#------------------------------------------------------------------------------
"""Figures of the ILO-RCN benches from their ngspice wrdata files, printed as `name = number`
lines. An input that cannot give a figure is an error, and no number is printed for it.
"""

import argparse
import math
import sys

import numpy as np
import skrf

K_BOLTZMANN = 1.380649e-23
T0          = 290.0  # K, noise-figure reference


class MeasError(Exception):
    """The input can't give the figure."""


# ---- wrdata files

def read_wrdata(path, names=None):
    """Columns of a wrdata file (one scale column, a header of vector names) as a dict of arrays.

    A complex vector has two columns under one name (real, imaginary) and comes back complex.
    Lines that start with '#' are skipped. ngspice writes none, but the test cases carry their
    origin in them."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasError(f"{path}: no data row")
    header = [name.lower() for name in lines[0]]
    if any(len(line) != len(header) for line in lines[1:]):
        raise MeasError(f"{path}: rows do not match the header's {len(header)} columns")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasError(f"{path}: a data row is not numeric") from None
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value is not finite")
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    for name in names or []:
        if name.lower() not in columns:
            raise MeasError(f"{path}: no column {name} (has {', '.join(columns)})")
    return columns


# ---- coherent DFT

def _uniform(time, rel=1e-3):
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasError("time is not strictly increasing")
    dt = float(np.median(step))
    if np.max(np.abs(step - dt)) > rel * dt:
        raise MeasError("time is not on a uniform grid (linearize the transient first)")
    return dt


def tone(time, value, freq, start, length):
    """Complex amplitude (peak) of the tone at freq over the window [start, start+length).

    The window must hold a whole number of periods of freq (coherent), and the samples a uniform grid."""
    cycles = freq * length
    if freq <= 0 or length <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasError(f"{freq:g} Hz does not fit a whole number of periods in {length:g} s")
    dt = _uniform(time)
    keep = (time >= start - dt * 1e-3) & (time < start + length - dt * 1e-3)
    count = int(np.count_nonzero(keep))
    if abs(count * dt - length) > 0.5 * dt:
        raise MeasError(f"the window [{start:g}, {start + length:g}) s is not covered by the data ({count} samples of {dt:g} s)")
    if freq * dt >= 0.5:
        raise MeasError(f"{freq:g} Hz is above the Nyquist frequency of a {dt:g} s grid")
    t, x = time[keep], value[keep]
    return 2.0 * np.mean(x * np.exp(-2j * np.pi * freq * (t - start)))


def gain_db(time, rf, ifp, ifn, f_rf, f_if, start, length):
    """Conversion gain in dB: the DFT bin of (ifp - ifn) at f_if over the bin of rf at f_rf."""
    rf_amp = abs(tone(time, rf, f_rf, start, length))
    if rf_amp == 0:
        raise MeasError(f"the RF voltage has no tone at {f_rf:g} Hz")
    if_amp = abs(tone(time, ifp - ifn, f_if, start, length))
    if if_amp == 0:
        raise MeasError(f"the IF has no tone at {f_if:g} Hz")
    return 20 * math.log10(if_amp / rf_amp)


# ---- wake-up

def last_settle(time, value, final, band=0.01):
    """The time after which value stays within band*|final| of final; None if it is outside at the end."""
    if final == 0:
        raise MeasError("the final value is zero, so a relative band means nothing")
    outside = np.abs(value - final) > band * abs(final)
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])

    # band edge, interpolated
    edge = final + math.copysign(band * abs(final), value[last] - final)
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    return float(t0 + (t1 - t0) * (edge - v0) / (v1 - v0)) if v1 != v0 else float(t1)


def rising_edge(time, value, level, after):
    """First time after `after` at which value rises through level; None if it never does."""
    keep = time >= after
    t, v = time[keep], value[keep]
    above = v > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) == 0:
        return None
    i = int(rises[0])
    return float(t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i]))


def wake(time, en, ilna, vcm, ready, final_ilna, final_vcm, vdd, band=0.01):
    """(t_wake, t_ready, settled) in seconds from EN's rising edge.

    t_wake is the later of the times after which LNA current and IF common mode stay within the
    band of their final values. Where either is outside at the end, t_wake is the window's end and
    settled is False. t_ready is READY's first rise through vdd/2 after EN, or the window's end if
    it never rises."""
    t_en = rising_edge(time, en, vdd / 2, time[0])
    if t_en is None:
        raise MeasError("EN never rises")
    after = time >= t_en
    settles = [last_settle(time[after], x[after], final, band) for x, final in ((ilna, final_ilna), (vcm, final_vcm))]
    settled = all(t is not None for t in settles)
    t_wake = max(t for t in settles if t is not None) if settled else float(time[-1])
    t_ready = rising_edge(time, ready, vdd / 2, t_en)
    if t_ready is None:
        t_ready = float(time[-1])
    elif np.any(ready[time > t_ready] < vdd / 2):
        raise MeasError("READY falls again after rising")
    return t_wake - t_en, t_ready - t_en, settled


def reference(i_ref, v_ref, drift=0.001):
    """Final values from the awake reference copy, taken at its operating point (the first sample).

    The values must hold over the whole window within drift (relative), or there is no steady
    state to settle to."""
    finals = []
    for name, x in (("LNA current", i_ref), ("IF common mode", v_ref)):
        if x[0] == 0 or np.max(np.abs(x / x[0] - 1)) > drift:
            raise MeasError(f"the reference copy's {name} moves by more than {drift:.1%} from its operating point")
        finals.append(float(x[0]))
    return tuple(finals)


# ---- two-port stability

def two_port(freq, s11, s12, s21, s22, z0=50.0):
    """A scikit-rf Network of the two-port (frequency in Hz)."""
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz"), s=s, z0=z0)


def mu_factor(network):
    """Edwards-Sinsky mu (source side) of a two-port Network: unconditionally stable where mu > 1."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


# ---- noise figure

def noise_factor(inoise, rs=50.0):
    """Noise factor of a path from its input-referred noise (V/sqrt(Hz)), the source resistance noiseless."""
    inoise = np.asarray(inoise, dtype=float)
    if np.any(~np.isfinite(inoise)) or np.any(inoise < 0):
        raise MeasError("input-referred noise is negative or not finite")
    return 1 + inoise ** 2 / (4 * K_BOLTZMANN * T0 * rs)


def nf_dsb(sidebands, z_if, n_if, rs=50.0):
    """DSB noise factor with the switches held in one state, as (F, F_RF part, F_IF part).

    sidebands   (h, f_rf) for LO-IF and LO+IF, with h the differential RF current that the
                switch channels deliver to the IF side per volt of source EMF (A/V) and f_rf
                the noise factor of the RF path up to the quad input (the source at T0)
    z_if        differential IF transimpedance (ohm), IF voltage per differential current
                into the IF nodes
    n_if        IF-band output noise (V^2/Hz) from .noise at the IF, the source noiseless

    An ideal commutating quad passes 2/pi of the channel current to the IF from each sideband.
    The source noise therefore reaches the IF output as the sum over both sidebands of
    (2/pi |z_if| |h|)^2 4 k T0 rs, the RF path scales each term by its f_rf, and the IF band
    adds n_if.
    F = (RF-band output noise + n_if) / (source output noise from both sidebands)."""
    if len(sidebands) != 2:
        raise MeasError("a DSB figure needs both sidebands")
    if not np.isfinite(abs(z_if)) or abs(z_if) == 0:
        raise MeasError(f"z_if is {z_if}")
    if not np.isfinite(n_if) or n_if < 0:
        raise MeasError(f"IF-band noise is {n_if}")
    weights = []
    for h, factor in sidebands:
        if not np.isfinite(abs(h)) or abs(h) == 0 or not np.isfinite(factor) or factor < 1:
            raise MeasError(f"sideband out of range: h {h}, F {factor}")
        weights.append((2 / math.pi * abs(z_if) * abs(h)) ** 2 * 4 * K_BOLTZMANN * T0 * rs)
    f_rf = sum(w * f for w, (_, f) in zip(weights, sidebands)) / sum(weights)
    f_if = n_if / sum(weights)
    return f_rf + f_if, f_rf, f_if


def nf_dsb_db(sidebands, z_if, n_if, rs=50.0):
    """DSB noise-figure estimate in dB (see nf_dsb)."""
    return 10 * math.log10(nf_dsb(sidebands, z_if, n_if, rs)[0])


def implied_gain_db(h, v_in, z_if):
    """Voltage conversion gain that the nf bench implies for one sideband: (2/pi) |z_if| |h| over
    the RF voltage at the matched input, both per volt of source EMF."""
    if not np.isfinite(abs(v_in)) or abs(v_in) == 0:
        raise MeasError(f"the input voltage is {v_in}")
    return 20 * math.log10(2 / math.pi * abs(z_if) * abs(h) / abs(v_in))


def linear_input(i_tail, x_ch):
    """Peak RF voltage at the matched input at which the switch channels' RF current equals half
    the tail current, I_tail/(2*|X_ch|): the quad's linear input."""
    if not i_tail > 0:
        raise MeasError(f"the tail current is {i_tail}")
    if not np.isfinite(abs(x_ch)) or abs(x_ch) == 0:
        raise MeasError(f"the channel current per input volt is {x_ch}")
    return i_tail / (2 * abs(x_ch))


def at(data, scale, freq, column):
    """The column's value at the scale point equal to freq (within 1 ppm)."""
    hits = np.nonzero(np.abs(data[scale].real - freq) <= 1e-6 * freq)[0]
    if len(hits) != 1:
        raise MeasError(f"no single point at {freq:g} Hz")
    return data[column][hits[0]]


# ---- command line

def _print(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="what", required=True)

    g = sub.add_parser("gain", help="coherent-window DFT gain")
    g.add_argument("file")
    g.add_argument("--rf", default="v(rfin)")
    g.add_argument("--ifp", default="v(ifp)")
    g.add_argument("--ifn", default="v(ifn)")
    g.add_argument("--start", type=float, required=True)
    g.add_argument("--length", type=float, required=True)
    g.add_argument("--tone", nargs=3, action="append", metavar=("NAME", "F_RF", "F_IF"), required=True,
                   help="figure name, RF and IF frequency; the least of several is printed as gain_min_db")

    w = sub.add_parser("wake", help="wake-up and READY times")
    w.add_argument("file", help="time, v(en), i_lna, v_cm, v(ready), and the awake reference copy's i_lna_ref, v_cm_ref")
    w.add_argument("--vdd", type=float, required=True)

    m = sub.add_parser("mu", help="least mu-factor of a two-port")
    m.add_argument("file")
    m.add_argument("--fmin", type=float, required=True)
    m.add_argument("--fmax", type=float, required=True)

    n = sub.add_parser("nf", help="DSB noise figure estimate")
    n.add_argument("--ac-rf", required=True, help="frequency, v_rfin, i_ch, i_coil, i_tail: input voltage, channel and coil currents per source volt, tail DC")
    n.add_argument("--noise-rf", required=True, help="frequency, inoise_spectrum: RF path to the quad input")
    n.add_argument("--noise-if", required=True, help="frequency, onoise_spectrum: IF output, the source noiseless")
    n.add_argument("--z-if", required=True, help="frequency, z_if: IF voltage per differential test ampere")
    n.add_argument("--lo", type=float, required=True)
    n.add_argument("--if", dest="ifs", type=float, action="append", required=True)
    n.add_argument("--main-if", type=float, required=True, help="the IF whose figure is also printed as nf_dsb_db")

    args = parser.parse_args(argv)

    try:
        if args.what == "gain":
            data = read_wrdata(args.file, ["time", args.rf, args.ifp, args.ifn])
            t = data["time"]
            figures = [(name, gain_db(t, data[args.rf.lower()], data[args.ifp.lower()], data[args.ifn.lower()],
                                      float(f_rf), float(f_if), args.start, args.length))
                       for name, f_rf, f_if in args.tone]
            for name, value in figures:
                _print(name, value)
            if len(figures) > 1:
                _print("gain_min_db", min(value for _, value in figures))
        elif args.what == "wake":
            data = read_wrdata(args.file, ["time", "v(en)", "i_lna", "v_cm", "v(ready)", "i_lna_ref", "v_cm_ref"])
            final_i, final_v = reference(data["i_lna_ref"], data["v_cm_ref"])
            t_wake, t_ready, settled = wake(data["time"], data["v(en)"], data["i_lna"], data["v_cm"], data["v(ready)"],
                                            final_i, final_v, args.vdd)
            _print("t_wake_us", t_wake * 1e6)
            _print("t_ready_us", t_ready * 1e6)
            _print("ready_margin_us", (t_ready - t_wake) * 1e6)
            _print("settled", 1 if settled else 0)
            _print("ilna_final_ma", final_i * 1e3)
            _print("vcm_final_mv", final_v * 1e3)
        elif args.what == "mu":
            data = read_wrdata(args.file, ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"])
            f = data["frequency"].real
            keep = (f >= args.fmin * (1 - 1e-9)) & (f <= args.fmax * (1 + 1e-9))
            if np.count_nonzero(keep) < 2:
                raise MeasError("fewer than two frequencies in the band")
            mu = mu_factor(two_port(f[keep], *(data[name][keep] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))))
            i = int(np.argmin(mu))
            _print("mu_min", float(mu[i]))
            _print("mu_min_freq_ghz", float(f[keep][i]) / 1e9)
        elif args.what == "nf":
            ac_rf = read_wrdata(args.ac_rf, ["frequency", "v_rfin", "i_ch", "i_coil", "i_tail"])
            noise_rf = read_wrdata(args.noise_rf, ["frequency", "inoise_spectrum"])
            noise_if = read_wrdata(args.noise_if, ["frequency", "onoise_spectrum"])
            z_if = read_wrdata(args.z_if, ["frequency", "z_if"])
            if not any(abs(f - args.main_if) <= 1e-6 * f for f in args.ifs):
                raise MeasError("--main-if is none of the --if frequencies")
            for f_if in args.ifs:
                sidebands = [(at(ac_rf, "frequency", f, "i_ch"),
                              float(noise_factor(at(noise_rf, "frequency", f, "inoise_spectrum").real)))
                             for f in (args.lo - f_if, args.lo + f_if)]
                z = at(z_if, "frequency", f_if, "z_if")
                factor, f_rf, f_if_part = nf_dsb(sidebands, z,
                                                 float(at(noise_if, "frequency", f_if, "onoise_spectrum").real) ** 2)
                value = 10 * math.log10(factor)
                label = f"{f_if / 1e6:g}mhz"
                _print(f"nf_dsb_{label}_db", value)
                _print(f"f_rf_part_{label}", f_rf)
                _print(f"f_if_part_{label}", f_if_part)
                if abs(f_if - args.main_if) <= 1e-6 * f_if:
                    upper = args.lo + f_if
                    v_in = at(ac_rf, "frequency", upper, "v_rfin")
                    _print("nf_dsb_db", value)
                    _print("gain_implied_db", implied_gain_db(at(ac_rf, "frequency", upper, "i_ch"), v_in, z))
                    _print("x_ch_ms", abs(at(ac_rf, "frequency", upper, "i_ch") / v_in) * 1e3)
                    _print("x_coil_ms", abs(at(ac_rf, "frequency", upper, "i_coil") / v_in) * 1e3)
                    i_tail = float(at(ac_rf, "frequency", upper, "i_tail").real)
                    _print("i_tail_ma", i_tail * 1e3)
                    _print("vlin_mv", linear_input(i_tail, at(ac_rf, "frequency", upper, "i_ch") / v_in) * 1e3)
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
