"""Datasheet plots from the tt runs of the last `signoff run signoff/bamco.toml`."""

import argparse
import subprocess
from pathlib import Path

import numpy as np

from bamco import measure, post
from bamco.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "bamco" / "spec"
PLOTS = ROOT / "doc" / "plots"


def source_note():
    """The run that the plots come from, named by the commit that is checked out."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise RuntimeError("can't name the run: git rev-parse failed")
    return f"extracted pa_cell, tt, signoff run at {commit}"


def raw(bench, name):
    path = RUNS / bench / "tt" / name
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run signoff first")
    return read_raw(path)


def compression(pyplot, note):
    plots = raw("compress", "compress.raw")
    pin, pout, _, efficiency = post.drive_levels(plots)
    figure, left = pyplot.subplots(figsize=(5, 3.4))
    left.plot(pin, pout, "o-", label="output power")
    left.plot(pin, pout - pin, "s-", label="gain")
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("dBm, dB")
    right = left.twinx()
    right.plot(pin, efficiency, "^--", color="tab:green", label="drain efficiency")
    right.set_ylabel("drain efficiency (%)")
    left.legend(loc="upper left", fontsize=8)
    right.legend(loc="lower right", fontsize=8)
    left.set_title(f"All segments on, 2.2 GHz, drive swept\n({note})", fontsize=9)
    left.grid(True, alpha=0.3)
    return figure


def gain(pyplot, note):
    plots = raw("smallsig", "smallsig.raw")
    figure, axes = pyplot.subplots(figsize=(5, 3.4))
    for state in range(1, 5):
        freq, _, _, s21, _ = post.s_parameters(plots[2 * state - 2], plots[2 * state - 1])
        axes.semilogx(freq / 1e9, 20 * np.log10(np.abs(s21)), label=f"{state} on")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_ylim(-30, 20)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(f"Small-signal gain per state\n({note})", fontsize=9)
    return figure


def states(pyplot, note):
    plot = raw("states", "states.raw")[0]
    time = plot["time"]
    drive = post.source_tone(plot)[1]
    levels = post.dwell_levels(plot)
    envelope = post.output_envelope(plot)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5, 5), sharex=True)
    upper.plot(envelope[0] * 1e9, envelope[1], lw=0.8, label="2-period envelope")
    for index, level in enumerate(levels):
        end = (index + 1) * post.DWELL
        start = end - post.STATE_PERIODS / post.F0
        upper.plot([start * 1e9, end * 1e9], [level, level], color="black", lw=2,
                   label="reading" if index == 0 else None)
        if index:
            settled, _ = post.step_timing(plot, envelope, index, level)
            edge = index * post.DWELL
            upper.plot((edge + settled) * 1e9, level, "v", color="tab:red", ms=4,
                       label="within 0.5 dB" if index == 1 else None)
    upper.set_ylabel("output (dBm)")
    upper.legend(fontsize=7, loc="upper left")
    upper.set_title(f"States 1, 2, 3, 4, 3, 2, 1 at {drive:+.0f} dBm drive\n({note})", fontsize=9)
    for cell in range(1, 5):
        vcas = measure.moving_average(time, plot[f"v(xdut.xcell{cell}.vcas)"], post.VCAS_SPAN)
        lower.plot(time * 1e9, vcas, lw=0.8, label=f"cell {cell}")
    lower.set_ylim(1.0, None)
    lower.set_ylabel("vcas, 2-period mean (V)")
    lower.set_xlabel("time (ns)")
    lower.legend(fontsize=7, ncol=4, loc="lower center")
    for axes in (upper, lower):
        for index in range(1, len(post.STATE_SEQUENCE)):
            axes.axvline(index * post.DWELL * 1e9, color="grey", lw=0.5)
        axes.grid(True, alpha=0.3)
    return figure


FIGURES = {"compression_tt": compression, "gain_tt": gain, "states_tt": states}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    PLOTS.mkdir(parents=True, exist_ok=True)
    note = source_note()
    for name, draw in FIGURES.items():
        figure = draw(pyplot, note)
        figure.tight_layout()
        figure.savefig(PLOTS / f"{name}.png", dpi=90)
        pyplot.close(figure)


if __name__ == "__main__":
    main()
