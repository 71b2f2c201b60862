# ------------------------------------------------------------------------------
# test_prbs7_pwl.py  PRBS7 pattern source tests
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import prbs7_pwl  # noqa: E402


def test_period_is_maximal_and_balanced():
    bits = prbs7_pwl.prbs7()
    assert len(bits) == 127
    assert sum(bits) == 64
    runs, current = [], 1
    for previous, bit in zip(bits, bits[1:] + bits[:1]):
        if bit == previous:
            current += 1
        else:
            runs.append(current)
            current = 1
    assert max(runs) == 7


def test_register_polynomial():
    # x^7 + x^6 + 1 from all ones: seven ones, then the first zero
    bits = prbs7_pwl.prbs7()
    assert bits[:8] == [1, 1, 1, 1, 1, 1, 1, 0]
    for index in range(7, 127):
        assert bits[index] == bits[index - 7] ^ bits[index - 6]


def test_edges_centred_on_boundaries():
    bits = [1, 0, 0, 1]
    pairs = prbs7_pwl.points(bits, 1, ui=800e-12, edge=100e-12, start=10e-9)
    assert pairs[:3] == [(0.0, 0.5), (10e-9, 0.5), (10.05e-9, 1)]
    assert pairs[3] == pytest.approx((10.75e-9, 1))
    assert pairs[4] == pytest.approx((10.85e-9, 0))
    assert pairs[5] == pytest.approx((12.35e-9, 0))
    assert pairs[6] == pytest.approx((12.45e-9, 1))


def test_periods_repeat_the_pattern():
    bits = prbs7_pwl.prbs7()
    pairs = prbs7_pwl.points(bits, 2)
    times = [time for time, _ in pairs]
    levels = [level for _, level in pairs]
    centres = [prbs7_pwl.START + (index + 0.5) * prbs7_pwl.UI for index in range(254)]
    sampled = [round(float(numpy.interp(centre, times, levels))) for centre in centres]
    assert sampled == bits * 2


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        prbs7_pwl.prbs7(seed=0)


def test_bad_periods_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "prbs7_pwl.py"), str(tmp_path / "x.inc"), "--periods", "0"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.inc").exists()
