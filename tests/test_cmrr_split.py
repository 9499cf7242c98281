# ----------------------------------------------------------------------------
# test_cmrr_split.py  CMRR split statistics and the split corners
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cmrr_split  # noqa: E402

FULL = [90.0, 100.0, 95.0, 110.0]
OTHERS = {"tt_caps": 20.0, "tt_fets": -3.0, "tt_small": 15.0}
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
GLOBALS = pathlib.Path(PDK_ROOT) / "sky130A/libs.tech/combined/continuous/models_global.spice"


def values_csv(path, full=FULL, shifts=OTHERS, kit_shift=0.0, order=1):
    lines = ["row,where,value,unit,netlist"]
    corners = {"tt": 0.0, "tt_kit": kit_shift, **shifts}
    for corner, shift in corners.items():
        for sample, value in list(enumerate(full, 1))[::order]:
            lines.append(f"cmrr,{corner} sample {sample},{value + shift},dB,schematic")
            lines.append(f"cmrr_stretch,{corner} sample {sample},{value + shift},dB,schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "cmrr_split.py"), str(path)],
                          capture_output=True, text=True, timeout=60)


# ============================================================================
# Statistics
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_worst_median_and_sigma_in_either_order(tmp_path, order):
    table, checks = cmrr_split.summarise(cmrr_split.load(values_csv(tmp_path / "v.csv",
                                                                   order=order)))
    rows = {corner: row for _, corner, *row in table}
    assert rows["tt"] == pytest.approx([4, 90.0, 97.5, statistics.stdev(FULL)])
    assert rows["tt_fets"][1] == pytest.approx(87.0)
    assert rows["tt_caps"][1:3] == pytest.approx([110.0, 117.5])
    assert len(checks) == 3


def test_script_prints_one_line_a_corner(tmp_path):
    result = run(values_csv(tmp_path / "v.csv"))
    assert result.returncode == 0, result.stderr
    caps = next(line for line in result.stdout.splitlines() if " tt_caps " in line)
    assert caps.split()[-3:] == ["110.00", "117.50", f"{statistics.stdev(FULL):.2f}"]


# ============================================================================
# Override checks and bad input
# ============================================================================

def test_restated_coefficients_that_move_a_sample_fail(tmp_path):
    result = run(values_csv(tmp_path / "v.csv", kit_shift=0.01))
    assert result.returncode == 1 and "tt_kit" in result.stderr


def test_split_that_leaves_a_sample_unchanged_fails(tmp_path):
    path = values_csv(tmp_path / "v.csv")
    text = path.read_text().replace("cmrr,tt_fets sample 3,92.0,", "cmrr,tt_fets sample 3,95.0,")
    path.write_text(text)
    result = run(path)
    assert result.returncode == 1 and "tt_fets" in result.stderr


def test_missing_corner_fails(tmp_path):
    path = values_csv(tmp_path / "v.csv", shifts={"tt_caps": 20.0, "tt_fets": -3.0})
    result = run(path)
    assert result.returncode == 1 and "tt_small" in result.stderr


def test_missing_sample_fails(tmp_path):
    path = values_csv(tmp_path / "v.csv")
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith("cmrr,tt_caps sample 2,")]
    path.write_text("\n".join(lines) + "\n")
    assert run(path).returncode == 1


def test_garbled_value_fails(tmp_path):
    path = values_csv(tmp_path / "v.csv")
    path.write_text(path.read_text().replace("cmrr,tt sample 2,100.0,", "cmrr,tt sample 2,abc,"))
    result = run(path)
    assert result.returncode == 1 and "no number" in result.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.csv").returncode == 1


# ============================================================================
# Split corners against the kit
# ============================================================================

def kit_coefficients():
    text = GLOBALS.read_text()
    found = dict(re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*(\S+)", text, re.M))
    assert found, f"no mismatch coefficient in {GLOBALS}"
    nominal = dict(re.findall(r"^\+\s*(sw_tox_\w+_nom)\s*=\s*(\S+)", text, re.M))
    values = {}
    for name, value in found.items():
        product = re.fullmatch(r"\{([0-9.eE+-]+)\*(\w+)\}", value)
        values[name] = (float(product.group(1)) * float(nominal[product.group(2)])
                        if product else float(value))
    return values


def split_corners():
    config = tomllib.loads((ROOT / "sweeps" / "cmrr_split.toml").read_text())
    return {corner["name"]: corner for corner in config["corner"]}


@pytest.mark.parametrize("name, keeps, scale", [
    ("tt_caps",  lambda name: name == "sw_mm_cmim", 1.0),
    ("tt_fets",  lambda name: name.startswith("sw_mm_vth0_"), 1.0),
    ("tt_kit",   lambda name: True, 1.0),
    ("tt_small", lambda name: True, 0.01),
])
def test_corner_sets_every_coefficient_of_the_kit(name, keeps, scale):
    kit = kit_coefficients()
    corner = split_corners()[name]
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("tt", 1.8, 27)
    assert sorted(corner["params"]) == sorted(kit)
    for coefficient, value in kit.items():
        expected = value * scale if keeps(coefficient) else 0.0
        assert corner["params"][coefficient] == pytest.approx(expected, rel=1e-4), coefficient
