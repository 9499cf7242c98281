# ----------------------------------------------------------------------------
# test_crossings_table.py  tests of the crossings datasheet script
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
SCRIPT = ROOT / "scripts" / "crossings_table.py"


def restore_names(folder):
    """The cases keep their logs as NAME.log.txt; the runs name them NAME.log."""
    for path in folder.rglob("*.log.txt"):
        path.rename(path.with_suffix(""))


def prepare(tmp_path, overlay=None, clear=False):
    """A copy of the known runs, with one case's files laid over ff_hot."""
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "known", runs)
    if clear:
        shutil.rmtree(runs / "ff_hot")
    if overlay:
        shutil.copytree(CASES / overlay / "ff_hot", runs / "ff_hot", dirs_exist_ok=True)
    restore_names(runs)
    return runs


def run(tmp_path, runs):
    out = tmp_path / "crossings.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), "--config", str(CASES / "config.toml"),
                             "--root", str(CASES), "--runs", str(runs), "--out", str(out)],
                            capture_output=True, text=True)
    return result, out.read_text() if out.exists() else None


def line(doc, *cells):
    return re.search(r"^" + r"\s+".join(map(re.escape, cells)) + r"\s*$", doc, re.M)


# ============================================================================
# Known answer
# ============================================================================

def test_known_answer(tmp_path):
    result, doc = run(tmp_path, prepare(tmp_path))
    assert result.returncode == 0, result.stderr

    assert line(doc, "ss_cold", "ss", "1.62", "0", "high")
    assert line(doc, "ff_hot", "ff", "1.98", "70", "low")
    assert line(doc, "ss_cold", "ota_gain", "ota.dc_gain_db", "at least 75", "87.52", "dB", "met")
    assert line(doc, "ff_hot", "ota_gain", "ota.dc_gain_db", "at least 75", "88.076", "dB", "met")
    assert line(doc, "ss_cold", "rpr_low", "pseudores.rpr_ohm", "at least 1e+12", "1.9679e+13", "ohm", "met")
    assert line(doc, "ff_hot", "rpr_low", "pseudores.rpr_ohm", "at least 1e+12", "1.5326e+12", "ohm", "met")
    assert line(doc, "ss_cold", "none", "cmfb.cmfb_pm_deg", "none", "76.431", "deg", "no row")
    assert line(doc, "ss_cold", "none", "cmfb.pm_deg", "none", "96.237", "deg", "no row")
    assert line(doc, "ff_hot", "none", "cmfb.cmfb_pm_deg", "none", "73.972", "deg", "no row")
    assert "margin_min_mv" not in doc

    # rows of other benches and rows with samples stay out
    assert "noise" not in doc and "rpr_mismatch" not in doc
    for words in ("abc1234", "2025-01-31", "make crossings", "scripts/crossings_table.py",
                  "--corner NAME --samples 0 -j 3", "Every row was met"):
        assert words in doc


# ============================================================================
# Missing and garbled inputs
# ============================================================================

@pytest.mark.parametrize("path", ["run.txt", "ff_hot", "ff_hot/exit_status", "ff_hot/sim.log",
                                  "ff_hot/table.md", "ff_hot/values.csv", "ff_hot/cmfb/run.log",
                                  "ff_hot/cmfb/run.log"])
def test_missing_file_fails(tmp_path, path):
    runs = prepare(tmp_path)
    target = runs / path
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    result, doc = run(tmp_path, runs)
    assert result.returncode != 0
    assert path.split("/")[-1] in result.stderr
    assert doc is None


@pytest.mark.parametrize("source, path", [("values.csv", "ff_hot/values.csv"),
                                          ("table.md", "ff_hot/table.md"),
                                          ("run.log", "ff_hot/cmfb/run.log")])
def test_garbled_line_fails(tmp_path, source, path):
    runs = prepare(tmp_path)
    shutil.copy(CASES / "garbled" / (source + ".txt" if source.endswith(".log") else source), runs / path)
    result, doc = run(tmp_path, runs)
    assert result.returncode != 0
    assert path.split("/")[-1] in result.stderr
    assert doc is None


def test_folder_of_no_crossing_fails(tmp_path):
    runs = prepare(tmp_path)
    shutil.copytree(runs / "ff_hot", runs / "tt_warm")
    result, doc = run(tmp_path, runs)
    assert result.returncode != 0 and "tt_warm" in result.stderr
    assert doc is None


def test_values_that_disagree_with_the_table_fail(tmp_path):
    runs = prepare(tmp_path)
    values = runs / "ff_hot" / "values.csv"
    values.write_text(values.read_text().replace("88.076", "88.176"))
    result, doc = run(tmp_path, runs)
    assert result.returncode != 0 and "ota_gain" in result.stderr


# ============================================================================
# Misses and failures are recorded
# ============================================================================

def test_missed_row_shown_as_missed(tmp_path):
    result, doc = run(tmp_path, prepare(tmp_path, "missed"))
    assert result.returncode == 0, result.stderr
    assert line(doc, "ff_hot", "ota_gain", "ota.dc_gain_db", "at least 75", "70.5", "dB", "missed")
    assert line(doc, "ss_cold", "ota_gain", "ota.dc_gain_db", "at least 75", "87.52", "dB", "met")
    assert "- Row ota_gain is missed at ff_hot: 70.5 dB" in doc
    assert "Every row was met" not in doc


def test_failed_bench_recorded_with_its_log(tmp_path):
    result, doc = run(tmp_path, prepare(tmp_path, "failed"))
    assert result.returncode == 0, result.stderr
    assert line(doc, "ff_hot", "rpr_low", "pseudores.rpr_ohm", "at least 1e+12", "none", "ohm", "not measured")
    assert "Bench pseudores failed at ff_hot" in doc
    assert "``Error: Pclm = -1.2e-01 is not positive``" in doc
    assert "Row rpr_low was not measured at ff_hot, and signoff says: ngspice: Error: Pclm" in doc
    assert "Bench ota failed" not in doc


def test_run_without_table_recorded_as_not_run(tmp_path):
    result, doc = run(tmp_path, prepare(tmp_path, "notable", clear=True))
    assert result.returncode == 0, result.stderr
    for row, figure in (("function", "function.gain_db"), ("ota_gain", "ota.dc_gain_db"),
                        ("rpr_low", "pseudores.rpr_ohm")):
        assert re.search(rf"^ff_hot\s+{row}\s+{re.escape(figure)}\s.*\snot run\s*$", doc, re.M)
    assert line(doc, "ff_hot", "none", "cmfb.cmfb_pm_deg", "none", "none", "deg", "not printed")
    assert "At ff_hot signoff wrote no table (signoff sim exited 2)" in doc
    assert "rpr_mismatch" not in doc


def test_command_with_an_unknown_bench_fails(tmp_path):
    runs = prepare(tmp_path)
    text = (runs / "run.txt").read_text().replace(" function --corner", " function noisy --corner")
    (runs / "run.txt").write_text(text)
    result, doc = run(tmp_path, runs)
    assert result.returncode == 1
    assert "names no known bench" in result.stderr
    assert doc is None


def test_row_with_cases_shows_its_worst_case(tmp_path):
    runs = prepare(tmp_path)
    table = runs / "ff_hot" / "table.md"
    values = runs / "ff_hot" / "values.csv"
    table.write_text(table.read_text().replace("| ff_hot |", "| ff_hot temp=0 |", 1))
    lines = values.read_text().splitlines()
    lines[1] = lines[1].replace("ff_hot,", "ff_hot temp=0,", 1)
    values.write_text("\n".join(lines) + "\n")
    result, doc = run(tmp_path, runs)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^ff_hot\s+\S+\s+\S+\s+.*\s\S+ at temp=0\s", doc, re.M)
