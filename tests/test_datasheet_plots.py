# ------------------------------------------------------------------------------
# test_datasheet_plots.py  Run-folder reading of the datasheet curves
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots as plots  # noqa: E402


def write_run(base, folder, text):
    path = base / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    return path


# ------------------------------------------------------------------------------
# Numbers and figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("0", 0.0), ("0.0", 0.0), ("14u", 14e-6), ("1.4m", 1.4e-3), ("100u", 100e-6), ("2e-3", 2e-3),
])
def test_spice_number(text, value):
    assert plots.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_garbled():
    with pytest.raises(plots.PlotFailure):
        plots.spice_number("1.4mA")


def test_printed_figure(tmp_path):
    run = write_run(tmp_path, "tt_idc_1m",
                    "Circuit: tia_ac\nzt_1m_dbohm         =  4.08e+01\n"
                    "zt_20m_dbohm        =  4.139391e+01\n")
    assert plots.printed_figure(run / "run.log", "zt_20m_dbohm") == pytest.approx(41.39391)


@pytest.mark.parametrize("text", [
    "zt_20m_dbohm = nan\n",
    "zt_20m_dbohm = 4.1e+01\nzt_20m_dbohm = 4.2e+01\n",
    "zt_1m_dbohm = 4.1e+01\n",
    "zt_20m_dbohm = forty\n",
])
def test_printed_figure_refuses(tmp_path, text):
    run = write_run(tmp_path, "tt_idc_1m", text)
    with pytest.raises(plots.PlotFailure):
        plots.printed_figure(run / "run.log", "zt_20m_dbohm")


def test_printed_figure_missing_log(tmp_path):
    with pytest.raises(plots.PlotFailure):
        plots.printed_figure(tmp_path / "run.log", "zt_20m_dbohm")


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
def test_sweep_orders_by_current(tmp_path):
    # folder names sort as text (1.4m before 100u before 14u), values by current
    for folder, value in (("tt_idc_1.4m", 40.5), ("tt_idc_100u", 58.5), ("tt_idc_14u", 65.8),
                          ("tt_idc_0.0", 65.9)):
        write_run(tmp_path, folder, f"zt_20m_dbohm = {value}\n")
    points = plots.sweep(tmp_path, "idc", "zt_20m_dbohm")
    assert list(points[:, 0]) == pytest.approx([0.0, 14e-6, 100e-6, 1.4e-3])
    assert list(points[:, 1]) == pytest.approx([65.9, 65.8, 58.5, 40.5])


def test_sweep_too_few(tmp_path):
    write_run(tmp_path, "tt_idc_0.0", "zt_20m_dbohm = 65.9\n")
    write_run(tmp_path, "tt_idc_1m", "zt_20m_dbohm = 41.4\n")
    with pytest.raises(plots.PlotFailure):
        plots.sweep(tmp_path, "idc", "zt_20m_dbohm")
