"""Writes the parallel MOS fingers of Magic's pa_cell netlist as one instance each, with m."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractionError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ExtractionError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """Name, nodes (d, g, s, b), model and parameters of one MOS line, or None for other lines."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.lower() in MOS_MODELS]
    if not models:
        return None
    if models[0] != 5 or not words[0].upper().startswith("X"):
        raise ExtractionError(f"a MOS line needs four nodes before its model: {line!r}")
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise ExtractionError(f"cannot read the parameter {word!r} in {line!r}")
        parameters[key.lower()] = text
    for key in GEOMETRY:
        if key not in parameters:
            raise ExtractionError(f"the MOS line has no {key}: {line!r}")
    return words[0], words[1:5], words[5].lower(), parameters


def merge(text):
    """The netlist with parallel fingers as one instance each, and the number of MOS lines before
    and after.

    Magic writes every finger as its own transistor, 689 of them in pa_cell, which made a 40 ns
    whole-amplifier transient ten times slower. Fingers that share nodes, model and every geometry
    parameter become one instance with m = their count, which ngspice simulates exactly as the
    separate fingers. Summing them into one wide device with ng fingers is not the same: the kit's
    PSP cards add their gate resistance rgo once per instance, so 128 fingers as one ng = 128
    device carry 35 ohm of gate resistance, and as 128 instances 0.3 ohm.
    Passive devices and parasitic capacitors are kept as they are.
    """
    kept, groups, order = [], {}, []
    fingers = 0
    for line in text.splitlines():
        parsed = parse_mos(line) if line.strip() and not line.startswith(("*", "+")) else None
        if parsed is None:
            kept.append(line)
            continue
        fingers += 1
        name, (drain, gate, source, bulk), model, parameters = parsed
        if source < drain:
            drain, source = source, drain
            parameters = dict(parameters, ad=parameters["as"], pd=parameters["ps"],
                              **{"as": parameters["ad"], "ps": parameters["pd"]})
        count = value(parameters.pop("m", "1"))
        if count != int(count) or count < 1:
            raise ExtractionError(f"{name} has m = {count:g}")
        geometry = tuple(value(parameters[key]) for key in GEOMETRY)
        others = tuple(sorted((k, v) for k, v in parameters.items() if k not in GEOMETRY))
        key = (model, drain, gate, source, bulk, geometry, others)
        if key not in groups:
            groups[key] = {"name": name, "parameters": parameters, "count": 0}
            order.append(key)
        groups[key]["count"] += int(count)
    if fingers == 0:
        raise ExtractionError("the netlist holds no MOS")

    devices = []
    for key in order:
        model, drain, gate, source, bulk, _, others = key
        group = groups[key]
        fields = [f"{k}={group['parameters'][k]}" for k in GEOMETRY] + [f"m={group['count']}"]
        fields += [f"{k}={v}" for k, v in others]
        devices.append(" ".join([group["name"], drain, gate, source, bulk, model] + fields))

    ends = [index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise ExtractionError("the netlist must hold exactly one subcircuit")
    merged = kept[:ends[0]] + devices + kept[ends[0]:]
    return "\n".join(merged) + "\n", fingers, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bamco.extraction", description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    text, fingers, devices = merge(args.source.read_text())
    args.target.write_text(f"* fingers grouped with m from {args.source.name} by `python3 -m bamco.extraction`\n"
                           + text)
    print(f"{fingers} MOS fingers written as {devices} instances with m")
    return 0


if __name__ == "__main__":
    sys.exit(main())
