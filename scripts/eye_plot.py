#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# eye_plot.py  Eye diagram picture from the eye bench waveforms
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402

POINTS_PER_UI = 128
SPAN_UI       = 2


def fold(table, result):
    ui = result.ui
    span = SPAN_UI * ui
    points = SPAN_UI * POINTS_PER_UI

    # Centre the traces on the eye opening, with crossings at 0.5 and 1.5 UI.
    start = result.data_start + result.crossing_phase - ui / 2
    start += np.ceil((result.window_start - start) / span) * span
    traces = int((result.window_end - start) // span)

    grid = start + np.arange(traces * points + 1) * (ui / POINTS_PER_UI)
    value = np.interp(grid, table["time"], table["vdiff"])
    rows = np.lib.stride_tricks.sliding_window_view(value, points + 1)[::points]
    phase = np.linspace(0.0, SPAN_UI, points + 1)
    sample = ((result.samples[0] - start) / ui) % 1.0
    return phase, rows, sample


def caption(result):
    return (f"height {result.height_mv:.1f} mV     "
            f"width {result.width_ui:.3f} UI     "
            f"PWD {result.pwd_ui:.3f} UI     "
            f"bit errors {result.bit_errors}     "
            f"AGC overshoot {result.agc_overshoot_pct:.1f} %")


def draw(table, result, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phase, rows, sample = fold(table, result)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=120)
    axes.plot(phase, rows.T * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axhline(0.0, color="grey", linewidth=0.6)
    for instant in (sample, sample + 1.0):
        axes.axvline(instant, color="tab:red", linewidth=0.8, linestyle="--")

    axes.set_xlim(0.0, SPAN_UI)
    axes.set_xlabel(f"time (UI = {result.ui * 1e12:.0f} ps)")
    axes.set_ylabel("vdiff (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.text(0.5, 0.02, caption(result), ha="center", fontsize=9)
    figure.subplots_adjust(bottom=0.17)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye diagram from eye.dat")
    parser.add_argument("path")
    parser.add_argument("image")
    parser.add_argument("--ui", type=float, default=eye.UI_DEFAULT)
    args = parser.parse_args(argv)

    try:
        if not args.ui > 0:
            raise eye.MeasureFailure(f"--ui must be positive, got {args.ui}")
        table = eye.read_table(args.path)
        result = eye.measure(table, args.ui)
    except eye.MeasureFailure as exc:
        print(f"eye_plot.py: {exc}", file=sys.stderr)
        return 1

    draw(table, result, Path(args.path).name, args.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
