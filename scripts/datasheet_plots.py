#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py  Datasheet curves from the typical-corner runs
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye       # noqa: E402
import eye_plot  # noqa: E402

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class PlotFailure(ValueError):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)", text.lower())
    if not match:
        raise PlotFailure(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def printed_figure(log, name):
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as exc:
        raise PlotFailure(f"cannot read {log}: {exc.strerror}") from None
    values = []
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise PlotFailure(f"{log}: {name} is not numeric: {match.group(2)}") from None
    if len(values) != 1:
        raise PlotFailure(f"{log}: {name} printed {len(values)} times, expected once")
    if not np.isfinite(values[0]):
        raise PlotFailure(f"{log}: {name} is not finite")
    return values[0]


def sweep(bench_dir, parameter, name):
    """(parameter value, figure) for every run folder tt_PARAMETER_VALUE."""
    prefix = f"tt_{parameter}_"
    points = []
    for folder in sorted(Path(bench_dir).glob(prefix + "*")):
        points.append((spice_number(folder.name[len(prefix):]),
                       printed_figure(folder / "run.log", name)))
    if len(points) < 3:
        raise PlotFailure(f"{bench_dir}: {len(points)} runs of {parameter}, too few for a curve")
    points.sort()
    return np.array(points)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def axes_for(title, size=(7, 4)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=size, dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    return plt, figure, axes


def save(plt, figure, image):
    figure.tight_layout()
    figure.savefig(image)
    plt.close(figure)


def transimpedance(runs, image):
    points = sweep(Path(runs) / "tia_ac/spec/tia_ac", "idc", "zt_20m_dbohm")
    current = points[:, 0]
    zt_ohm = 10 ** (points[:, 1] / 20)
    plt, figure, axes = axes_for("Transimpedance to vo at 20 MHz with the gain control, tt")
    axes.semilogx(np.maximum(current, 5e-6) * 1e6, zt_ohm / 1e3, "o-", color="tab:blue")
    axes.set_xlabel("input current setting the gain control (uA; dark plotted at 5 uA)")
    axes.set_ylabel("transimpedance (kohm)")
    save(plt, figure, image)


def signal_detect(runs, image):
    table = eye.read_table(Path(runs) / "sd_ramp/spec/sd_ramp/tt/sd_ramp.dat",
                           ("time", "amp", "sd_raw", "sig_avg", "ref_rect"))
    rising = table["time"] <= table["time"][np.argmax(table["amp"])]
    plt, figure, axes = axes_for("SignalDetect on a slow ramp of PRBS7 light, tt")
    second = axes.twinx()
    for part, style, label in ((rising, "-", "rising"), (~rising, "--", "falling")):
        axes.plot(table["amp"][part], (table["sig_avg"] - table["ref_rect"])[part] * 1e3,
                  style, color="tab:blue", linewidth=0.8, label=f"filter minus threshold, {label}")
        second.plot(table["amp"][part], table["sd_raw"][part], style, color="tab:red", linewidth=0.8)
    axes.axhline(0.0, color="grey", linewidth=0.6)
    axes.set_xlabel("input (uA pp)")
    axes.set_ylabel("filter minus threshold (mV)")
    second.set_ylabel("sd_raw (V)", color="tab:red")
    axes.legend(fontsize=8, loc="upper left")
    save(plt, figure, image)


def wakeup(runs, image):
    table = eye.read_table(Path(runs) / "wakeup/spec/wakeup/tt/wakeup.dat",
                           ("time", "en", "fast", "bias", "offset"))
    shown = table["time"] <= 4e-6
    time_us = table["time"][shown] * 1e6
    plt, figure, axes = axes_for("", size=(7, 5))
    axes.remove()
    figure.suptitle("Wake-up from power-down, dark, tt", fontsize=10)
    top = figure.add_subplot(3, 1, 1)
    middle = figure.add_subplot(3, 1, 2, sharex=top)
    bottom = figure.add_subplot(3, 1, 3, sharex=top)
    top.plot(time_us, table["en"][shown], label="en")
    top.plot(time_us, table["fast"][shown], label="fast")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="right")
    final = table["bias"][-1]
    middle.plot(time_us, table["bias"][shown] / final * 100, color="tab:green")
    middle.set_ylabel("bias ref (% of final)")
    middle.set_ylim(0, 120)
    bottom.plot(time_us, (table["offset"][shown] - table["offset"][-1]) * 1e3, color="tab:purple")
    bottom.axhline(5, color="grey", linewidth=0.6, linestyle="--")
    bottom.axhline(-5, color="grey", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("offset error (mV)")
    bottom.set_xlabel("time (us; pd falls at 0.2 us)")
    for part in (top, middle, bottom):
        part.grid(True, linewidth=0.3)
    save(plt, figure, image)


def eyes(runs, doc):
    for level, name in (("14u", "14 uA"), ("1.4m", "1.4 mA")):
        path = Path(runs) / f"eye/spec/eye/tt_ipp_{level}/eye.dat"
        table = eye.read_table(path)
        result = eye.measure(table)
        image = Path(doc) / f"datasheet_eye_{level.replace('.', '')}.png"
        eye_plot.draw(table, result, f"Far-end eye at {name} PRBS7, tt", image)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from run folders")
    parser.add_argument("runs", help="folder holding the eye, tia_ac, sd_ramp and wakeup runs")
    parser.add_argument("doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    try:
        eyes(args.runs, doc)
        transimpedance(args.runs, doc / "datasheet_zt.png")
        signal_detect(args.runs, doc / "datasheet_sd.png")
        wakeup(args.runs, doc / "datasheet_wakeup.png")
    except (PlotFailure, eye.MeasureFailure) as exc:
        print(f"datasheet_plots.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
