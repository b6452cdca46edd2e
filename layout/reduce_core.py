#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reduce_core.py  extracted core with fingers merged, weak couplings grounded
# ---------------------------------------------------------------------------
# Magic lists every finger of a drawn transistor as a device of its own, and
# thousands of couplings of a few attofarads between inner nets. Both slow
# each transient of the whole circuit several times over. Fingers that share
# all four nets, model and length are one transistor of ng fingers, as the
# schematic draws it: their widths, junction areas and perimeters add. A
# coupling below COUPLING is moved to ground at both of its nets, so every
# net keeps its capacitance. Every other line is copied as it is.
import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUNDS = ("0", "VSS")
COUPLING = 1e-15
SUM = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    """An extracted netlist that this script cannot read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def transistor(line):
    """(model, drain, gate, source, bulk, parameters) of a MOS line, or None."""
    words = line.split()
    if len(words) < 6 or words[0][:1].upper() != "X" or words[5] not in MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        name, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter {word!r} in {line!r}")
        parameters[name.lower()] = value(text)
    missing = [name for name in SUM + ("l",) if name not in parameters]
    if missing:
        raise NetlistError(f"{words[0]} has no {missing[0]}")
    return words[5], words[1], words[2], words[3], words[4], parameters


def capacitor(line):
    """(name, net, net, farads) of a capacitor line, or None."""
    words = line.split()
    if len(words) != 4 or words[0][:1].upper() != "C":
        return None
    return words[0], words[1], words[2], value(words[3])


def reduce(text, coupling=COUPLING):
    """The netlist text with each group of parallel fingers as one device and
    each coupling below `coupling` split into two capacitors to ground."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's netlist")
    groups = {}
    order = []
    out = []
    grounded = 0
    for line in lines:
        cap = capacitor(line)
        if cap and cap[1] not in GROUNDS and cap[2] not in GROUNDS and cap[3] < coupling:
            name, first, second, farads = cap
            out += [f"{name}a {first} VSS {farads:.6g}", f"{name}b {second} VSS {farads:.6g}"]
            grounded += 1
            continue
        device = transistor(line)
        if device is None:
            out.append(line)
            continue
        model, drain, gate, source, bulk, parameters = device
        # source and drain are interchangeable: key on the sorted pair
        swap = drain > source
        if swap:
            drain, source = source, drain
            parameters = dict(parameters, ad=parameters["as"], pd=parameters["ps"],
                              **{"as": parameters["ad"], "ps": parameters["pd"]})
        key = (model, drain, gate, source, bulk, round(parameters["l"] * 1e9))
        if key not in groups:
            groups[key] = {name: 0.0 for name in SUM} | {"l": parameters["l"], "ng": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        for name in SUM:
            group[name] += parameters[name]
        group["ng"] += 1
    if not groups:
        raise NetlistError("no sg13_lv MOS device found")
    merged = []
    for number, entry in enumerate(out):
        if isinstance(entry, str):
            merged.append(entry)
            continue
        model, drain, gate, source, bulk, _ = entry
        group = groups[entry]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in ("ad", "pd", "as", "ps", "w", "l"))
        merged.append(f"XM{len(merged)} {drain} {gate} {source} {bulk} {model} {sizes} ng={group['ng']} pre_layout=0")
    counts = {"fingers": sum(group["ng"] for group in groups.values()), "devices": len(groups),
              "grounded": grounded}
    return "\n".join(merged) + "\n", counts


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: reduce_core.py EXTRACTED REDUCED")
    source = Path(argv[1])
    if not source.is_file():
        raise NetlistError(f"{source} is missing")
    text, counts = reduce(source.read_text())
    Path(argv[2]).write_text(text)
    print(f"{source}: {counts['fingers']} MOS fingers merged into {counts['devices']} devices, "
          f"{counts['grounded']} couplings under {COUPLING:g} F grounded")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        print(f"reduce_core: {error}", file=sys.stderr)
        sys.exit(1)
