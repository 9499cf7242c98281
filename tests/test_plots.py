# ----------------------------------------------------------------------------
# test_plots.py  tests of the datasheet's curves
# ----------------------------------------------------------------------------
"""tests/cases/datasheet/record.txt is a made-up record of 0.3 s in the format
of the model's ten-second record: restore on for the first 20 ms and from
200 ms to 210 ms, a 200 mV differential step at 100 ms."""

import importlib.util
import pathlib
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "scripts" / "plots.py"
CORNERS = ["tt", "slow_cold", "fast_hot"]


def load_module():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plot(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def write_runs(tmp_path, bench, name, header, rows):
    """One run folder a corner, as three single-corner signoff sim runs leave them."""
    runs = []
    for offset, corner in enumerate(CORNERS):
        folder = tmp_path / corner / "spec" / bench / corner
        folder.mkdir(parents=True)
        lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row[:1] + [row[1] + offset])
                                      for row in rows]
        (folder / name).write_text("\n".join(lines) + "\n")
        runs.append(tmp_path / corner)
    return runs


def ac_rows():
    return [[frequency, 40.0 - 10 * np.log10(1 + (frequency / 1e4) ** 2)] for frequency in np.logspace(-3, 6, 40)]


# ============================================================================
# Record of the model
# ============================================================================

def test_record_png(tmp_path):
    out = tmp_path / "record.png"
    result = plot("record", CASE / "record.txt", "--out", out)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (800, 500)
    assert out.stat().st_size < 100_000


def test_restore_spans_of_the_record():
    module = load_module()
    record = module.read_columns(CASE / "record.txt", module.RECORD_COLUMNS)
    spans = module.restore_spans(record["time"], record["restore"])
    assert np.array(spans) == pytest.approx(np.array([(0.0, 0.02), (0.2, 0.21)]))


def test_restore_span_to_the_end():
    module = load_module()
    time = np.arange(6) * 1e-3
    spans = module.restore_spans(time, np.array([0, 0, 0, 0, 1, 1]))
    assert np.array(spans) == pytest.approx(np.array([(4e-3, 5e-3)]))
    assert module.restore_spans(time, np.zeros(6)) == []


@pytest.mark.parametrize("old, new", [("0.001 1 0.8 0.7 0.7 1.8 1", "0.001 1 0.8 0.7 0.7 1.8 0.5"),
                                      ("0.001 1 0.8 0.7 0.7 1.8 1", "0.001 1 0.8 0.7 1.8 1"),
                                      ("0.001 1 0.8 0.7 0.7 1.8 1", "0.001 1 0.8 nan 0.7 1.8 1"),
                                      ("0.001 1 0.8 0.7 0.7 1.8 1", "0.001 1 0.8 O.7 0.7 1.8 1"),
                                      ("time elp eln outp outn en restore", "time elp eln outp outn restore en")])
def test_garbled_record_fails(tmp_path, old, new):
    record = tmp_path / "record.txt"
    text = (CASE / "record.txt").read_text()
    assert old in text
    record.write_text(text.replace(old, new, 1))
    out = tmp_path / "record.png"
    result = plot("record", record, "--out", out)
    assert result.returncode == 1
    assert "record.txt" in result.stderr
    assert not out.exists()


def test_missing_record_fails(tmp_path):
    out = tmp_path / "record.png"
    result = plot("record", tmp_path / "record.txt", "--out", out)
    assert result.returncode == 1 and "No such file" in result.stderr
    assert not out.exists()


# ============================================================================
# Curves of the benches
# ============================================================================

def test_gain_png_from_single_corner_runs(tmp_path):
    runs = write_runs(tmp_path, "ac", "ac_curve.txt", ["frequency", "gain"], ac_rows())
    out = tmp_path / "gain.png"
    result = plot("gain", *runs, "--out", out)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (800, 500)
    assert out.stat().st_size < 100_000


def test_noise_png_from_one_run(tmp_path):
    rows = [[frequency, 30e-9 * np.sqrt(1 + 100 / frequency)] for frequency in np.arange(1.0, 501.0)]
    runs = write_runs(tmp_path, "noise", "noise_curve.txt", ["frequency", "inoise_spectrum"], rows)
    run = tmp_path / "whole"
    for corner, folder in zip(CORNERS, runs):
        shutil.copytree(folder / "spec", run / "spec", dirs_exist_ok=True)
    out = tmp_path / "noise.png"
    result = plot("noise", run, "--out", out)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (800, 500)


def test_missing_corner_fails(tmp_path):
    runs = write_runs(tmp_path, "ac", "ac_curve.txt", ["frequency", "gain"], ac_rows())
    (runs[2] / "spec" / "ac" / "fast_hot" / "ac_curve.txt").unlink()
    out = tmp_path / "gain.png"
    result = plot("gain", *runs, "--out", out)
    assert result.returncode == 1 and "fast_hot" in result.stderr
    assert not out.exists()


def test_corner_in_two_runs_fails(tmp_path):
    runs = write_runs(tmp_path, "ac", "ac_curve.txt", ["frequency", "gain"], ac_rows())
    shutil.copytree(runs[0] / "spec", runs[1] / "spec", dirs_exist_ok=True)
    result = plot("gain", *runs, "--out", tmp_path / "gain.png")
    assert result.returncode == 1 and "2 run folders" in result.stderr


def test_wrong_columns_fail(tmp_path):
    runs = write_runs(tmp_path, "ac", "ac_curve.txt", ["frequency", "vdb"], ac_rows())
    result = plot("gain", *runs, "--out", tmp_path / "gain.png")
    assert result.returncode == 1 and "does not name the columns frequency gain" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    result = plot("restore", tmp_path / "nothing", "--out", tmp_path / "restore.png")
    assert result.returncode == 1 and "no such run folder" in result.stderr
