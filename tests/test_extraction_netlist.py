"""The netlist that the benches simulate against Magic's own, one finger an instance."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bamco import measure
from bamco.extraction import merge
from bamco.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "pa_cell.spice"
DECK = ROOT / "tests" / "cases" / "merge_cell.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def as_ng(text):
    """The m instances written as one wide device with ng fingers, as the benches once ran them."""
    lines = []
    for line in text.splitlines():
        count = re.search(r" m=(\d+)", line)
        if "sg13_" not in line or not count:
            lines.append(line)
            continue
        fingers = int(count.group(1))
        line = line.replace(count.group(0), f" ng={fingers}")
        for key in ("w", "ad", "as", "pd", "ps"):
            line = re.sub(rf" {key}=([0-9.]+)([pu])",
                          lambda match: f" {key}={float(match.group(1)) * fingers:.6g}{match.group(2)}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, name, netlist):
    """AC gain (dB) and the drains' fundamental over the last 4 ns of the transient (V)."""
    (folder / f"{name}.spice").write_text(netlist)
    models = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    deck = DECK.read_text()
    for key, value in {"MODELS": models, "NETLIST": folder / f"{name}.spice", "ROOT": ROOT,
                       "RAW": folder / f"{name}.raw"}.items():
        deck = deck.replace(f"@{key}@", str(value))
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text((models.parent / ".spiceinit").read_text())
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True,
                         text=True, timeout=900)
    found = re.search(r"^ac_gain_db = (\S+)", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    plot = read_raw(folder / f"{name}.raw")[0]
    drains = plot["v(outp)"] - plot["v(outn)"]
    return float(found.group(1)), abs(measure.fourier(plot["time"], drains, 2.2e9, 8))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; `make extracted` writes it"
    folder = tmp_path_factory.mktemp("merge")
    text = EXTRACTED.read_text()
    merged = merge(text)[0]
    return {"extracted": simulate(folder, "extracted", text),
            "merged": simulate(folder, "merged", merged),
            "ng": simulate(folder, "ng", as_ng(merged))}


def test_merged_netlist_holds_the_ac_gain(runs):
    assert runs["merged"][0] == pytest.approx(runs["extracted"][0], abs=0.02)


def test_merged_netlist_holds_the_compressed_swing(runs):
    swing, reference = runs["merged"][1], runs["extracted"][1]
    assert reference > 1.0
    assert 20 * abs(np.log10(swing / reference)) < 0.02


def test_fingers_as_one_wide_device_do_not(runs):
    # the checks above must be able to tell: the ng form puts rgo on each cascode gate once
    assert abs(runs["ng"][0] - runs["extracted"][0]) > 0.2
    assert 20 * abs(np.log10(runs["ng"][1] / runs["extracted"][1])) > 1.0
