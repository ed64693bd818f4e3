#!/usr/bin/env python3
#------------------------------------------------------------------------------
# pex_merge.py   Extracted netlist with MOS fingers merged
#------------------------------------------------------------------------------
"""Merge the one-finger MOS instances of a Magic extraction into multi-finger devices.

The extraction (`signoff extract`) gives every finger of a multi-finger MOS its own instance.
Fingers that share model, gate, bulk, channel length, finger width and the pair of source and
drain nets are one device: they become one instance with w the sum, ng the count, and the
junction areas and perimeters summed per net (the kit's model takes given areas as the device's
totals). A floating island (a net other than a port that only wiring capacitors and the
extractor's Rfloat reach) is eliminated by the star-mesh transform, exact for capacitors: its
capacitors C_i to nets i become C_i*C_j/sum(C) between each pair. Last, a device whose terminals
are all on one net (a shorted dummy) carries nothing and is left out, and so is a wiring capacitor
under CMIN (0.05 fF): in the assembled core such capacitors are two thirds of the count and 0.4%
of the wiring, and they cost a quarter of a transient's time. Every other line is kept as it is.

    python3 layout/pex_merge.py IN.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
CMIN = 5e-17
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(Exception):
    """The netlist can't be merged."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_mos(line):
    """(name, d, g, s, b, model, params) of an instance line whose model is a kit MOS, else None."""
    fields = line.split()
    models = [i for i, f in enumerate(fields) if f in MOS_MODELS]
    if not models:
        return None
    if models[0] != 5:
        raise MergeError(f"MOS instance without four terminals: {line!r}")
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"garbled parameter {field!r} in {line!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + AREA_KEYS:
        if key not in params:
            raise MergeError(f"MOS instance without {key}: {line!r}")
    if value(params.get("ng", "1")) != 1 or "m" in params:
        raise MergeError(f"MOS instance is not one finger: {line!r}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(lines):
    """The netlist's lines with every group of equal fingers written as one instance."""
    groups = OrderedDict()
    out = []
    for line in lines:
        mos = parse_mos(line) if line.strip() and line.lstrip()[0] in "xX" else None
        if mos is None:
            out.append(line)
            continue
        name, d, g, s, b, model, params = mos
        others = tuple((k, v) for k, v in params.items() if k not in AREA_KEYS + ("w",))
        key = (model, g, b, frozenset((d, s)), value(params["w"]), others)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "fingers": 0, "area": {}}
            out.append(key)
        group = groups[key]
        group["fingers"] += 1
        for net, area, perimeter in ((d, "ad", "pd"), (s, "as", "ps")):
            totals = group["area"].setdefault(net, [0.0, 0.0])
            totals[0] += value(params[area])
            totals[1] += value(params[perimeter])

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        model, g, b, _, width, others = item
        group = groups[item]
        d, s, n = group["d"], group["s"], group["fingers"]
        if s == d:
            # shorted dummy: both junctions on one net, shared out evenly
            drain = source = [x / 2 for x in group["area"][d]]
        else:
            drain, source = group["area"][d], group["area"][s]
        extra = " ".join(f"{k}={v}" for k, v in others)
        text.append(f"{group['name']} {d} {g} {s} {b} {model} w={width * n:.6g} ng={n} "
                    f"ad={drain[0]:.6g} pd={drain[1]:.6g} as={source[0]:.6g} ps={source[1]:.6g} "
                    f"{extra}".rstrip())
    return text


def ports(lines):
    """The port nets of the netlist's one .subckt, its continuation lines included."""
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise MergeError("the netlist must hold one .subckt")
    fields = lines[starts[0]].split()[2:]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        fields += line[1:].split()
    return {f for f in fields if "=" not in f}


def eliminate_floating(lines):
    """Lines with every floating island of wiring capacitors folded into its neighbours."""
    caps, tied, body = {}, {}, []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("rfloat"):
            if len(fields) != 4 or fields[2] != "0":
                raise MergeError(f"garbled line {line!r}")
            tied[fields[1]] = line
        elif fields and fields[0].startswith("Cw"):
            if len(fields) != 4:
                raise MergeError(f"garbled line {line!r}")
            a, b = fields[1], fields[2]
            if a != b:
                key = tuple(sorted((a, b)))
                caps[key] = caps.get(key, 0.0) + value(fields[3])
        else:
            body.append(line)

    # an island is a net tied by Rfloat that no other element reaches
    # A port reached only by capacitors is still driven from outside the cell, so it is never folded.
    floating = set(tied) - ports(body)
    for line in body:
        fields = line.split()
        if fields and not fields[0].startswith((".", "*")):
            floating.difference_update(fields[1:])

    for node in sorted(floating):
        star = {}
        for key in [k for k in caps if node in k]:
            other = key[0] if key[1] == node else key[1]
            star[other] = caps.pop(key)
        total = sum(star.values())
        others = sorted(star)
        for i, a in enumerate(others):
            for b in others[i + 1:]:
                key = (a, b)
                caps[key] = caps.get(key, 0.0) + star[a] * star[b] / total

    ends = [i for i, line in enumerate(body) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MergeError("the netlist must hold one .ends")
    wiring = [f"Cw{i} {a} {b} {c:.6g}" for i, ((a, b), c) in enumerate(sorted(caps.items()))]
    kept = [line for net, line in tied.items() if net not in floating]
    return body[:ends[0]] + wiring + kept + body[ends[0]:]


def drop_idle(lines):
    """Lines without shorted devices and without wiring capacitors under CMIN."""
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("Cw"):
            if len(fields) != 4:
                raise MergeError(f"garbled line {line!r}")
            if value(fields[3]) < CMIN:
                continue
        elif fields and fields[0][0] in "xX":
            terminals = []
            for field in fields[1:]:
                if "=" in field:
                    break
                terminals.append(field)
            if len(terminals) < 2:
                raise MergeError(f"instance without terminals: {line!r}")
            if len(set(terminals[:-1])) == 1:
                continue
        out.append(line)
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: pex_merge.py IN.spice OUT.spice")
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(l.lower().startswith(".subckt") for l in lines):
            raise MergeError(f"{argv[1]}: no .subckt")
        merged = drop_idle(eliminate_floating(merge(lines)))
    except (OSError, MergeError) as error:
        raise SystemExit(f"pex_merge: {error}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: generated by layout/pex_merge.py from {argv[1]}\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv)
