"""Area estimate of BAMCO's undrawn networks, from the inductance of each coil."""

import argparse
import math
import re
import sys

from bamco.combiner import CmimSize
from bamco.model import ROOT, read_params

MU0 = 4e-7 * math.pi
# modified Wheeler coefficients of a square spiral (Mohan et al., "Simple Accurate Expressions for
# Planar Spiral Inductances", table I)
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75
# TopMetal2 coils: 10 um lines at 2 um spacing, and a 20 um keep-out ring
WIDTH = 10e-6
SPACING = 2e-6
KEEP_OUT = 20e-6
PA_CELL_UM2 = 70808.0            # layout/pa_cell.py as drawn


def wheeler(side, turns, width=WIDTH, spacing=SPACING):
    inner = side - 2 * (turns * width + (turns - 1) * spacing)
    if inner <= 0:
        raise ValueError(f"{turns} turns do not fit in a {side * 1e6:.0f} um coil")
    average = (side + inner) / 2
    fill = (side - inner) / (side + inner)
    return WHEELER_K1 * MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill)


def coil_side(inductance, turns, width=WIDTH, spacing=SPACING):
    """Outer side of the square spiral that gives `inductance`, by bisection."""
    if not (math.isfinite(inductance) and inductance > 0):
        raise ValueError(f"inductance must be positive, got {inductance!r}")
    if int(turns) != turns or turns < 1:
        raise ValueError(f"turns must be a whole number of at least one, got {turns!r}")
    low = 2 * (turns * width + (turns - 1) * spacing) * 1.001
    high = 10e-3
    if wheeler(high, turns, width, spacing) < inductance:
        raise ValueError(f"{inductance * 1e9:.3g} nH needs a coil over 10 mm")
    for _ in range(100):
        middle = (low + high) / 2
        if wheeler(middle, turns, width, spacing) < inductance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def coil_area(inductance, turns):
    return (coil_side(inductance, turns) + 2 * KEEP_OUT) ** 2


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def circuit_params(name):
    values = {}
    for line in (ROOT / "circuits" / f"{name}.sp").read_text().splitlines():
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                key, _, value = item.partition("=")
                values[key] = spice_number(value)
    return values


def instances(name, model):
    """Parameter dictionaries of the instances of a model in one circuit file."""
    found = []
    for line in (ROOT / "circuits" / f"{name}.sp").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and model in words:
            found.append({key: value for key, _, value in (word.partition("=") for word in words) if value})
    return found


def cmim_area_um2(name):
    """Plate area of the cap_cmim devices of one circuit file, and how many there are."""
    caps = instances(name, "cap_cmim")
    total = sum(int(spice_number(cap.get("m", "1"))) * spice_number(cap["w"]) * spice_number(cap["l"]) * 1e12
                for cap in caps)
    return total, len(caps)


def estimate():
    """(item, count, inductance, turns, area of all of them in um2) rows."""
    values = {**circuit_params("pa_input_match"), **circuit_params("pa_interstage")}
    combiner = read_params(ROOT / "circuits" / "pa_combiner_values.sp")
    rows = []
    match = 2 * values["inm_l_half"] * (1 + values["inm_k"])
    rows.append(("input match coil", 1, match, 3, coil_area(match, 3)))
    interstage = 2 * values["ist_l_half"] * (1 + values["ist_k"])
    coils = len(instances("pa_interstage", "pa_shunt_inductor"))
    rows.append(("interstage coils", coils, interstage, 3, coils * coil_area(interstage, 3)))
    plates, count = cmim_area_um2("pa_interstage")
    rows.append(("interstage MIM capacitors", count, float("nan"), 0, plates * 1e-12))
    # the one-turn secondary is stacked under its primary in TopMetal1, so the primary sets the area
    primary = 2 * combiner["comb_lp_half"] * (1 + combiner["comb_k_half"])
    rows.append(("combiner transformers", 4, primary, 2, 4 * coil_area(primary, 2)))
    tune = CmimSize(combiner["comb_ctune_w"] * 1e6, combiner["comb_ctune_l"] * 1e6, int(combiner["comb_ctune_m"]))
    out = CmimSize(combiner["comb_cout_w"] * 1e6, combiner["comb_cout_l"] * 1e6, int(combiner["comb_cout_m"]))
    capacitors = 4 * tune.m * tune.w * tune.l + out.m * out.w * out.l
    rows.append(("combiner MIM capacitors", 5, float("nan"), 0, capacitors * 1e-12))
    return [(item, count, inductance, turns, area * 1e12) for item, count, inductance, turns, area in rows]


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m bamco.area", description=__doc__).parse_args(argv)
    rows = estimate()
    print("| Item | Count | Inductance (nH) | Turns | Area (um2) |")
    print("|---|---|---|---|---|")
    print(f"| pa_cell, drawn | 4 | | | {4 * PA_CELL_UM2:,.0f} |")
    for item, count, inductance, turns, area in rows:
        shown = f"{inductance * 1e9:.2f}" if math.isfinite(inductance) else ""
        print(f"| {item} | {count} | {shown} | {turns or ''} | {area:,.0f} |")
    total = 4 * PA_CELL_UM2 + sum(row[4] for row in rows)
    print(f"| total, before routing and pads | | | | {total:,.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
