# ------------------------------------------------------------------------------
# test_merge_fingers.py  Finger merging of extracted netlists
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "merge_fingers")
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")


def run(name, tmp_path):
    out = tmp_path / "out.spice"
    proc = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name), str(out)],
                          capture_output=True, text=True)
    return proc, out


def devices(path):
    found = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            found[fields[0]] = (fields[1:5], params)
    return found


def test_fingers_merge_with_areas_swapped(tmp_path):
    proc, out = run("fingers.spice", tmp_path)
    assert proc.returncode == 0, proc.stderr
    dev = devices(out)
    nets, p = dev["X0"]
    assert nets == ["d", "g", "s", "vss"]
    assert float(p["w"]) == pytest.approx(25)
    assert int(p["nf"]) == 3
    # X1 is drawn source to drain, so its ad belongs to X0's source
    assert float(p["ad"]) == pytest.approx(1 + 4 + 5)
    assert float(p["as"]) == pytest.approx(2 + 3 + 6)
    assert float(p["pd"]) == pytest.approx(10 + 40 + 50)
    assert float(p["ps"]) == pytest.approx(20 + 30 + 60)
    assert "X1" not in dev and "X2" not in dev


def test_other_length_and_gate_stay_apart(tmp_path):
    proc, out = run("fingers.spice", tmp_path)
    dev = devices(out)
    assert float(dev["X3"][1]["l"]) == pytest.approx(0.3)
    assert float(dev["X3"][1]["w"]) == pytest.approx(10)
    assert dev["X4"][0] == ["d", "s", "s", "vss"]
    assert float(dev["X4"][1]["w"]) == pytest.approx(10)


def test_other_lines_pass_unchanged(tmp_path):
    proc, out = run("fingers.spice", tmp_path)
    text = out.read_text()
    assert "X5 d s vss sky130_fd_pr__res_high_po_0p35 l=19.125" in text
    assert "Cw0 d g 1.5e-15" in text
    assert text.count(".ends cell") == 1


@pytest.mark.parametrize("case", ["no_width.spice", "continued.spice", "unended.spice", "missing.spice"])
def test_garbled_input_fails(case, tmp_path):
    proc, out = run(case, tmp_path)
    assert proc.returncode != 0
    assert "merge_fingers" in proc.stderr
