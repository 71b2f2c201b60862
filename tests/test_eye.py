# ------------------------------------------------------------------------------
# test_eye.py  Eye measurement checks on synthetic waveforms
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

import eye  # noqa: E402

UI          = 800e-12
DATA_START  = 4e-9
BIT_COUNT   = 280
LATENCY     = 1.3e-9
SWING       = 0.2
EDGE        = 100e-12
PAT_EDGE    = 20e-12
AGC_LEVEL   = 0.9
STEP        = UI / eye.PHASE_STEPS


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=bool)


def no_shift(index, rising):
    return 0.0


def corners(levels, start, edge, before, shift=no_shift, ui=UI):
    times, values = [0.0], [before]
    previous = before
    for index, level in enumerate(levels):
        if level != previous:
            centre = start + index * ui + shift(index, level > previous)
            times += [centre - edge / 2, centre + edge / 2]
            values += [previous, level]
        previous = level
    return np.array(times), np.array(values)


def make_eye(levels=None, latency=LATENCY, shift=no_shift, agc=None,
             bit_count=BIT_COUNT, pattern=True, ui=UI, seed=0x7F):
    sent = prbs7(bit_count, seed)
    if levels is None:
        levels = np.where(sent, SWING, -SWING)
    end = DATA_START + bit_count * ui

    pat_levels = np.where(sent, 1.0, 0.0) if pattern else np.full(bit_count, 0.5)
    pat_t, pat_v = corners(pat_levels, DATA_START, PAT_EDGE, 0.5, ui=ui)
    out_t, out_v = corners(levels, DATA_START + latency, EDGE, 0.0, shift, ui)
    if agc is None:
        agc = [(0.0, AGC_LEVEL)]
    agc_t = np.array([DATA_START + offset for offset, _ in agc])
    agc_v = np.array([value for _, value in agc])

    # Variable step like the simulator, with every corner on the grid so that
    # linear interpolation reproduces the waveforms exactly.
    rng = np.random.default_rng(7)
    time = np.concatenate([pat_t, out_t, agc_t, np.arange(0.0, end, 25e-12),
                           rng.uniform(0.0, end, 4000), [end]])
    time = np.unique(time[(time >= 0.0) & (time <= end)])
    return {
        "time": time,
        "vdiff": np.interp(time, out_t, out_v),
        "vagc": np.interp(time, agc_t, agc_v),
        "pat": np.interp(time, pat_t, pat_v),
    }


def sent_levels():
    return np.where(prbs7(BIT_COUNT), SWING, -SWING)


def window_bits():
    start = DATA_START + (BIT_COUNT - eye.WINDOW_BITS - 0.5) * UI
    first = int(np.ceil((start - DATA_START - LATENCY) / UI - 0.5))
    return np.arange(first, first + eye.WINDOW_BITS)


def write_table(path, table, columns=eye.COLUMNS):
    lines = [" " + "".join(f"{name:<16}" for name in columns)]
    for row in zip(*(table[name] for name in columns)):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / "eye.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


# ------------------------------------------------------------------------------
# Pattern source
# ------------------------------------------------------------------------------
def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.count_nonzero(bits[:127]) == 64
    assert all(not np.array_equal(bits[:127], bits[shift:shift + 127])
               for shift in range(1, 127))


# ------------------------------------------------------------------------------
# Clean eye
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("latency", [0.0, LATENCY, 1.6e-9, 4.9e-9])
def test_clean_eye(latency):
    result = eye.measure(make_eye(latency=latency))
    assert result.height_mv == pytest.approx(2 * SWING * 1e3, abs=0.5)
    assert result.width_ui == pytest.approx(1.0, abs=0.002)
    assert result.pwd_ui == pytest.approx(0.0, abs=0.002)
    assert result.bit_errors == 0
    assert result.agc_overshoot_pct == 0.0
    assert result.delay == pytest.approx(latency, abs=STEP)


@pytest.mark.parametrize("seed", [0x7F, 0x40])
def test_data_start_on_either_first_bit(seed):
    assert prbs7(1, seed)[0] == (seed == 0x40)
    result = eye.measure(make_eye(seed=seed))
    assert result.data_start == pytest.approx(DATA_START, abs=1e-12)
    assert result.delay == pytest.approx(LATENCY, abs=STEP)
    assert result.bit_errors == 0


def test_width_from_alternating_jitter():
    jitter = 40e-12

    def alternate(index, rising):
        return jitter if index % 2 == 0 else -jitter

    result = eye.measure(make_eye(shift=alternate))
    assert result.width_ui == pytest.approx(1.0 - 2 * jitter / UI, abs=0.002)
    assert result.bit_errors == 0


def test_width_wraps_around_the_ui():
    # Crossings sit on whole UIs from the data start, so their phases straddle
    # the 0 / 1 UI seam.
    jitter = 40e-12

    def alternate(index, rising):
        return jitter if index % 2 == 0 else -jitter

    result = eye.measure(make_eye(latency=2 * UI, shift=alternate))
    assert result.width_ui == pytest.approx(1.0 - 2 * jitter / UI, abs=0.002)


# ------------------------------------------------------------------------------
# Pulse width distortion
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("widen", [80e-12, -80e-12])
def test_pwd_symmetric(widen):
    def spread(index, rising):
        return -widen / 2 if rising else widen / 2

    result = eye.measure(make_eye(shift=spread))
    assert result.pwd_ui == pytest.approx(abs(widen) / UI, abs=0.002)
    assert result.width_ui == pytest.approx(1.0 - abs(widen) / UI, abs=0.002)
    assert result.height_mv == pytest.approx(2 * SWING * 1e3, abs=0.5)
    assert result.bit_errors == 0


def test_pwd_late_falling_edges():
    late = 60e-12

    def falling_late(index, rising):
        return 0.0 if rising else late

    result = eye.measure(make_eye(shift=falling_late))
    assert result.pwd_ui == pytest.approx(late / UI, abs=0.002)
    assert result.width_ui == pytest.approx(1.0 - late / UI, abs=0.002)


def test_pwd_rising_edges_late_beyond_half_a_ui():
    late = 0.6 * UI

    def rising_late(index, rising):
        return late if rising else 0.0

    result = eye.measure(make_eye(shift=rising_late))
    assert result.pwd_ui == pytest.approx(0.6, abs=0.002)
    assert result.width_ui == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("shift", [0.7 * UI, -0.65 * UI])
def test_one_edge_beyond_half_a_ui_keeps_its_transition(shift):
    # One edge far from its boundary must count at its full distance, not
    # folded into the next UI.
    levels = sent_levels()
    window = window_bits()
    target = next(index for index in window[100:]
                  if levels[index] != levels[index - 1]
                  and levels[index] == levels[index + 1])

    def one_edge(index, rising):
        return shift if index == target else 0.0

    result = eye.measure(make_eye(levels=levels, shift=one_edge))
    assert result.width_ui == pytest.approx(1.0 - abs(shift) / UI, abs=0.002)


# ------------------------------------------------------------------------------
# Bit errors and polarity
# ------------------------------------------------------------------------------
def test_injected_bit_errors():
    levels = sent_levels()
    window = window_bits()
    flipped = [window[20], window[101], window[230]]
    for index in flipped + [window[0] - 10]:
        levels[index] = -levels[index]

    result = eye.measure(make_eye(levels=levels))
    assert result.bit_errors == len(flipped)
    assert result.height_mv < 0


def test_inverted_polarity_is_not_fitted():
    result = eye.measure(make_eye(levels=-sent_levels()))
    assert result.bit_errors > 100
    assert result.height_mv < 0


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ones_order", [(0.15, 0.18), (0.18, 0.15)])
@pytest.mark.parametrize("zeros_order", [(-0.12, -0.16), (-0.16, -0.12)])
def test_height_takes_least_one_and_greatest_zero(ones_order, zeros_order):
    levels = sent_levels()
    window = window_bits()
    ones = [index for index in window[5:-5] if levels[index] > 0]
    zeros = [index for index in window[5:-5] if levels[index] < 0]
    levels[ones[3]], levels[ones[90]] = ones_order
    levels[zeros[4]], levels[zeros[80]] = zeros_order

    result = eye.measure(make_eye(levels=levels))
    assert result.height_mv == pytest.approx((0.15 - (-0.12)) * 1e3, abs=0.5)
    assert result.bit_errors == 0


@pytest.mark.parametrize("errors, heights, expected", [
    ([0, 0, 0], [0.3, 0.1, 0.2], 0),
    ([0, 0, 0], [0.2, 0.1, 0.3], 2),
    ([1, 0, 0], [0.9, 0.1, 0.2], 2),
    ([0, 0, 1], [0.2, 0.1, 0.9], 0),
    ([0, 0, 0, 0, 0], [0.1, 0.3, 0.3, 0.3, 0.2], 2),
    ([0, 0, 0, 0, 0, 0], [0.3, 0.1, 0.3, 0.3, 0.3, 0.1], 3),
])
def test_pick_best_prefers_fewer_errors_then_height(errors, heights, expected):
    assert eye.pick_best(np.array(errors), np.array(heights)) == expected


# ------------------------------------------------------------------------------
# AGC overshoot
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("agc, expected", [
    ([(-3e-9, 1.0), (-2e-9, 0.3), (-1e-9, 1.0), (0.0, 1.0), (20e-9, 0.52),
      (40e-9, 0.6), (60e-9, 0.6)], 20.0),
    ([(0.0, 0.6), (20e-9, 1.06), (40e-9, 1.0), (60e-9, 1.0)], 15.0),
    ([(-4e-9, 0.2), (0.0, 0.6), (20e-9, 1.06), (40e-9, 1.0)], 15.0),
    ([(0.0, 1.0), (20e-9, 0.7), (40e-9, 0.6)], 0.0),
    ([(0.0, 0.6), (40e-9, 0.9)], 0.0),
    ([(0.0, 0.8), (20e-9, 0.9), (40e-9, 0.8005)], 0.0),
])
def test_agc_overshoot(agc, expected):
    result = eye.measure(make_eye(agc=agc))
    assert result.agc_overshoot_pct == pytest.approx(expected, abs=0.05)


def test_agc_final_value_is_a_mean():
    end = DATA_START + BIT_COUNT * UI
    span = end - DATA_START
    agc = [(0.0, 0.6), (20e-9, 1.1), (40e-9, 1.0), (span - 20e-9, 1.0),
           (span, 1.02)]
    result = eye.measure(make_eye(agc=agc))
    assert result.agc_overshoot_pct == pytest.approx((1.1 - 1.01) / 0.41 * 100,
                                                     abs=0.1)


# ------------------------------------------------------------------------------
# Command line and file format
# ------------------------------------------------------------------------------
def test_cli_prints_exactly_the_figures(tmp_path):
    path = write_table(tmp_path / "eye.dat", make_eye())
    done = run_script(str(path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["height_mv", "width_ui", "pwd_ui", "bit_errors",
                     "agc_overshoot_pct"]
    values = dict(line.split(" = ") for line in lines)
    assert float(values["height_mv"]) == pytest.approx(400.0, abs=0.5)
    assert int(values["bit_errors"]) == 0


def test_columns_are_matched_by_name(tmp_path):
    table = make_eye(agc=[(0.0, 0.6), (20e-9, 1.06), (40e-9, 1.0)])
    table["extra"] = np.full_like(table["time"], -1.0)
    path = write_table(tmp_path / "eye.dat", table,
                       ("time", "pat", "extra", "vagc", "vdiff"))
    result = eye.measure(eye.read_table(path))
    assert result.height_mv == pytest.approx(400.0, abs=0.5)
    assert result.bit_errors == 0
    assert result.agc_overshoot_pct == pytest.approx(15.0, abs=0.05)


def test_ui_option(tmp_path):
    fast = 400e-12
    path = write_table(tmp_path / "eye.dat",
                       make_eye(ui=fast, bit_count=300, latency=0.7e-9))
    done = run_script(str(path), "--ui", str(fast))
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["height_mv"]) == pytest.approx(400.0, abs=0.5)
    assert int(values["bit_errors"]) == 0
    assert float(values["width_ui"]) == pytest.approx(1.0, abs=0.002)


def test_window_bits_option(tmp_path):
    # one flipped bit 265 bits before the end lies outside the default window
    levels = sent_levels()
    levels[BIT_COUNT - 265] = -levels[BIT_COUNT - 265]
    path = write_table(tmp_path / "eye.dat", make_eye(levels=levels))
    counts = {}
    for bits in ("254", "270"):
        done = run_script(str(path), "--window-bits", bits)
        assert done.returncode == 0, done.stderr
        values = dict(line.split(" = ") for line in done.stdout.splitlines())
        counts[bits] = int(values["bit_errors"])
    assert counts == {"254": 0, "270": 1}


@pytest.mark.parametrize("bits", ["1", "0", "-5", "many"])
def test_bad_window_bits_fail(tmp_path, bits):
    path = write_table(tmp_path / "eye.dat", make_eye())
    done = run_script(str(path), "--window-bits", bits)
    assert done.returncode != 0
    assert done.stdout == ""


def garble(path, row, text):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[1] = text
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


FAILURES = {
    "missing file": None,
    "missing column": lambda path: write_table(
        path, make_eye(), ("time", "vdiff", "pat")),
    "garbled number": lambda path: garble(
        write_table(path, make_eye()), 500, "1.2.3e-1"),
    "word in a row": lambda path: garble(
        write_table(path, make_eye()), 2, "abc"),
    "not a number": lambda path: garble(
        write_table(path, make_eye()), 2, "nan"),
    "time runs backwards": lambda path: garble(
        write_table(path, make_eye(), ("vdiff", "time", "vagc", "pat")),
        900, "1e-12"),
    "short row": lambda path: path.write_text(
        " time vdiff vagc pat\n 0 0 0 0.5\n 1e-12 0 0\n"),
    "header only": lambda path: path.write_text(" time vdiff vagc pat\n"),
    "empty file": lambda path: path.write_text(""),
    "run too short": lambda path: write_table(path, make_eye(bit_count=258)),
    "pattern never starts": lambda path: write_table(
        path, make_eye(pattern=False)),
}


@pytest.mark.parametrize("case", sorted(FAILURES))
def test_bad_input_fails(tmp_path, case):
    path = tmp_path / "eye.dat"
    if FAILURES[case] is not None:
        FAILURES[case](path)
    done = run_script(str(path))
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("eye.py:")
    assert not re.search(r"^\s*error", done.stderr, re.IGNORECASE | re.MULTILINE)

    if FAILURES[case] is not None:
        with pytest.raises(eye.MeasureFailure):
            eye.measure(eye.read_table(path))


# ------------------------------------------------------------------------------
# Eye plot
# ------------------------------------------------------------------------------
def test_eye_plot_writes_png(tmp_path):
    data = write_table(tmp_path / "eye.dat", make_eye())
    image = tmp_path / "eye.png"
    done = subprocess.run([sys.executable, str(SCRIPTS / "eye_plot.py"),
                           str(data), str(image)],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert done.returncode == 0, done.stderr
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
