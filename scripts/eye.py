#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# eye.py  Eye figures from the eye bench waveforms
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

UI_DEFAULT       = 800e-12
PRBS7_PERIOD     = 127
WINDOW_BITS      = 2 * PRBS7_PERIOD
MAX_LATENCY      = 5e-9
PHASE_STEPS      = 64
START_OFFSET     = 0.25
FINAL_SPAN       = 20e-9
AGC_IDLE_CHANGE  = 1e-3
HEIGHT_TIE       = 1e-6
COLUMNS          = ("time", "vdiff", "vagc", "pat")


class MeasureFailure(ValueError):
    pass


@dataclass
class EyeResult:
    height_mv: float
    width_ui: float
    pwd_ui: float
    bit_errors: int
    agc_overshoot_pct: float
    ui: float
    data_start: float
    delay: float
    crossing_phase: float
    window_start: float
    window_end: float
    samples: np.ndarray
    bits: np.ndarray


# ------------------------------------------------------------------------------
# Table reading
# ------------------------------------------------------------------------------
def read_table(path, columns=COLUMNS):
    try:
        with open(path, "r") as handle:
            lines = handle.readlines()
    except OSError as exc:
        raise MeasureFailure(f"cannot read {path}: {exc.strerror}") from None

    if not lines or not lines[0].split():
        raise MeasureFailure(f"{path} has no header line")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureFailure(f"{path} lacks column(s) {', '.join(missing)} "
                            f"(header: {' '.join(header)})")

    rows, numbers = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        numbers.append(number)
        if len(fields) != len(header):
            raise MeasureFailure(f"{path} line {number} has {len(fields)} "
                                f"fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureFailure(f"{path} line {number} is not numeric: "
                                f"{line.strip()[:60]}") from None

    if len(rows) < 2:
        raise MeasureFailure(f"{path} holds {len(rows)} data row(s), "
                            f"too few to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = numbers[int(np.argwhere(~np.isfinite(data))[0][0])]
        raise MeasureFailure(f"{path} line {bad} holds a non-finite value")

    table = {name: data[:, header.index(name)] for name in columns}
    if np.any(np.diff(table["time"]) < 0):
        bad = numbers[int(np.argmax(np.diff(table["time"]) < 0)) + 1]
        raise MeasureFailure(f"{path} line {bad}: time runs backwards")
    return table


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def find_data_start(time, pat):
    away = np.abs(pat - 0.5) > START_OFFSET
    if not np.any(away):
        raise MeasureFailure("pat never leaves 0.5, the pattern never starts")
    index = int(np.argmax(away))
    if index == 0:
        return float(time[0])

    level = 0.5 + START_OFFSET if pat[index] > 0.5 else 0.5 - START_OFFSET
    t_a, t_b = time[index - 1], time[index]
    p_a, p_b = pat[index - 1], pat[index]
    if p_b == p_a:
        return float(t_b)
    return float(t_a + (level - p_a) * (t_b - t_a) / (p_b - p_a))


def zero_crossings(time, value):
    positive = value > 0
    index = np.flatnonzero(positive[:-1] != positive[1:])
    t_a, t_b = time[index], time[index + 1]
    v_a, v_b = value[index], value[index + 1]
    crossing = t_a - v_a * (t_b - t_a) / (v_b - v_a)
    rising = positive[index + 1]
    return crossing, rising


def crossing_phase(crossings, ui, origin):
    if crossings.size == 0:
        raise MeasureFailure("vdiff has no zero crossing in the eye window")
    angle = 2.0 * math.pi * np.mod(crossings - origin, ui) / ui
    centre = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (centre / (2.0 * math.pi)) % 1.0 * ui


def nearest_index(times, target, reach):
    if times.size == 0:
        return None
    index = int(np.searchsorted(times, target))
    best = None
    for candidate in (index - 1, index):
        if 0 <= candidate < times.size:
            gap = abs(times[candidate] - target)
            if gap < reach and (best is None or gap < abs(times[best] - target)):
                best = candidate
    return best


def pair_edges(bits, samples, crossings, rising, ui, grid):
    # Crossings of one direction lie at least 2 UI apart, so each transition
    # takes the nearest crossing of its own direction within 1 UI of its grid
    # point, and an edge up to 1 UI late or early keeps its own transition.
    boundary = samples - ui / 2
    expected = grid + np.round((boundary - grid) / ui) * ui
    paired = np.full(bits.size, np.nan)
    taken = np.zeros(crossings.size, dtype=bool)
    for direction in (True, False):
        own = np.flatnonzero(rising == direction)
        times = crossings[own]
        for index in range(1, bits.size):
            if bits[index] == bits[index - 1] or bits[index] != direction:
                continue
            found = nearest_index(times, expected[index], ui)
            if found is not None and not taken[own[found]]:
                paired[index] = times[found]
                taken[own[found]] = True
    return expected, paired, taken


def eye_width(bits, samples, expected, paired, crossings, taken, ui):
    transition = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    if transition.size == 0:
        raise MeasureFailure("the eye window holds no transition")
    if np.isnan(paired[transition]).any():
        # a sent transition with no crossing of its own: the eye is shut
        return 0.0

    deviation = list(paired[transition] - expected[transition])

    # A crossing between the samples that no transition owns (a glitch or
    # ringing) counts against the nearest boundary.
    stray = crossings[~taken & (crossings > samples[0]) & (crossings < samples[-1])]
    for time in stray:
        deviation.append(time - expected[int(np.argmin(np.abs(expected - time)))])

    deviation = np.array(deviation)
    return max(1.0 - (deviation.max() - deviation.min()) / ui, 0.0)


def pulse_width_distortion(bits, paired, ui):
    errors = []
    index = 1
    while index < bits.size - 1:
        if bits[index] and not bits[index - 1]:
            end = index
            while end < bits.size and bits[end]:
                end += 1
            if end == bits.size:
                break
            if not (np.isnan(paired[index]) or np.isnan(paired[end])):
                errors.append((paired[end] - paired[index]) - (end - index) * ui)
            index = end
        index += 1

    # A run without both crossings already shows up as bit errors at its edges.
    if not errors:
        raise MeasureFailure("no '1' run in the eye window has both zero "
                            "crossings, pulse width cannot be measured")
    return abs(float(np.mean(errors))) / ui


def agc_overshoot(time, vagc, data_start):
    final_grid = np.linspace(time[-1] - FINAL_SPAN, time[-1], 2001)
    final = float(np.mean(np.interp(final_grid, time, vagc)))
    start = float(np.interp(data_start, time, vagc))
    change = final - start
    if abs(change) < AGC_IDLE_CHANGE:
        return 0.0

    after = np.append(vagc[time >= data_start], start)
    if change > 0:
        beyond = after.max() - final
    else:
        beyond = final - after.min()
    return max(float(beyond), 0.0) / abs(change) * 100.0


# ------------------------------------------------------------------------------
# Delay alignment and eye figures
# ------------------------------------------------------------------------------
def pick_best(errors, heights):
    fewest = errors.min()
    tallest = heights[errors == fewest].max()
    chosen = np.flatnonzero((errors == fewest) & (heights >= tallest - HEIGHT_TIE))

    # Flat eye tops tie over a range of phases, so take the middle of the
    # longest tied stretch rather than its first step.
    groups = np.split(chosen, np.flatnonzero(np.diff(chosen) != 1) + 1)
    longest = max(groups, key=len)
    return int(longest[(len(longest) - 1) // 2])


def measure(table, ui=UI_DEFAULT, window_bits=WINDOW_BITS):
    time, vdiff = table["time"], table["vdiff"]
    t_end = float(time[-1])
    data_start = find_data_start(time, table["pat"])

    step = ui / PHASE_STEPS
    steps = int(math.ceil((MAX_LATENCY + ui) / step))
    delays = (np.arange(steps + 1) * step) - ui / 2
    needed = (window_bits + 0.5) * ui + delays[-1]
    if t_end - data_start < needed:
        raise MeasureFailure(f"run too short: the eye window needs "
                            f"{needed * 1e9:.2f} ns after the data start, "
                            f"the run holds {(t_end - data_start) * 1e9:.2f} ns")

    # The window stops half a UI before the run does, so that the sent bit of
    # every sample lies inside the run even at the earliest phase.
    window_end = t_end - ui / 2
    window_start = window_end - window_bits * ui
    first = np.ceil((window_start - data_start - delays) / ui - 0.5 - 1e-9)
    index = first.astype(int)[:, None] + np.arange(window_bits)[None, :]
    centres = data_start + (np.arange(index.max() + 1) + 0.5) * ui
    sent = np.interp(centres, time, table["pat"]) > 0.5

    sample_times = data_start + (index + 0.5) * ui + delays[:, None]
    samples = np.interp(sample_times, time, vdiff)
    bits = sent[index]

    if not bits.any(axis=1).all() or bits.all(axis=1).any():
        raise MeasureFailure("the eye window holds only one bit value")
    errors = np.count_nonzero((samples > 0) != bits, axis=1)
    ones = np.where(bits, samples, np.inf).min(axis=1)
    zeros = np.where(bits, -np.inf, samples).max(axis=1)
    heights = ones - zeros

    best = pick_best(errors, heights)
    crossings, rising = zero_crossings(time, vdiff)
    inside = (crossings >= window_start) & (crossings <= window_end)
    phase = crossing_phase(crossings[inside], ui, data_start)
    expected, paired, taken = pair_edges(bits[best], sample_times[best],
                                         crossings, rising, ui,
                                         data_start + phase)
    width = eye_width(bits[best], sample_times[best], expected, paired,
                      crossings, taken, ui)

    return EyeResult(
        height_mv=float(heights[best]) * 1e3,
        width_ui=width,
        pwd_ui=pulse_width_distortion(bits[best], paired, ui),
        bit_errors=int(errors[best]),
        agc_overshoot_pct=agc_overshoot(time, table["vagc"], data_start),
        ui=ui,
        data_start=data_start,
        delay=float(delays[best]),
        crossing_phase=phase,
        window_start=window_start,
        window_end=window_end,
        samples=sample_times[best],
        bits=bits[best],
    )


def report_lines(result):
    return [
        f"height_mv = {result.height_mv:.3f}",
        f"width_ui = {result.width_ui:.4f}",
        f"pwd_ui = {result.pwd_ui:.4f}",
        f"bit_errors = {result.bit_errors:d}",
        f"agc_overshoot_pct = {result.agc_overshoot_pct:.3f}",
    ]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye figures from eye.dat")
    parser.add_argument("path")
    parser.add_argument("--ui", type=float, default=UI_DEFAULT)
    parser.add_argument("--window-bits", type=int, default=WINDOW_BITS)
    args = parser.parse_args(argv)

    try:
        if not args.ui > 0:
            raise MeasureFailure(f"--ui must be positive, got {args.ui}")
        if args.window_bits < 2:
            raise MeasureFailure(f"--window-bits must be 2 or more, got {args.window_bits}")
        result = measure(read_table(args.path), args.ui, args.window_bits)
    except MeasureFailure as exc:
        print(f"eye.py: {exc}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
