# ----------------------------------------------------------------------------
# test_noise_groups.py  tests of the noise grouping script
# ----------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_groups  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
PAIR = "inoise_total.m.xdut.xloop.xota.xminp.msky130_fd_pr__pfet_01v8_lvt"
BIAS = "inoise_total_r.xdut.xloop.xbias.xr1.x0.rbody"


def dump(lines):
    return "\n".join(f"{name} = {value:.6e}" for name, value in lines) + "\n"


def test_known_groups():
    grouped = noise_groups.summarise((CASES / "two_devices.txt").read_text())
    assert grouped["pair"] == pytest.approx(3e-6, rel=1e-6)
    assert grouped["bias"] == pytest.approx(4e-6, rel=1e-6)
    assert grouped["sinks"] == 0.0


def test_generators_are_not_counted_twice():
    devices = noise_groups.device_totals(noise_groups.parse(
        (CASES / "two_devices.txt").read_text()))
    assert sorted(devices) == sorted([PAIR[len("inoise_total."):],
                                      BIAS[len("inoise_total_"):]])


def test_groups_add_in_power_not_in_amplitude():
    text = dump([("inoise_total", 5e-6),
                 (PAIR, 3e-6),
                 (PAIR.replace("xminp", "xminn"), 4e-6)])
    grouped = noise_groups.summarise(text)
    assert grouped["pair"] == pytest.approx(5e-6, rel=1e-6)


def test_total_off_by_two_fails():
    text = dump([("inoise_total", 10e-6), (PAIR, 3e-6), (BIAS, 4e-6)])
    with pytest.raises(noise_groups.NoiseError, match="add to"):
        noise_groups.summarise(text)


def test_first_matching_group_wins_in_either_order():
    text = dump([("inoise_total", 5e-6), (PAIR, 3e-6), (BIAS, 4e-6)])
    forward = noise_groups.summarise(text, [("pair", r"xmin"), ("all", r".")])
    reverse = noise_groups.summarise(text, [("all", r"."), ("pair", r"xmin")])
    assert forward["pair"] == pytest.approx(3e-6) and forward["all"] == pytest.approx(4e-6)
    assert reverse["pair"] == 0.0 and reverse["all"] == pytest.approx(5e-6)


def test_device_in_no_group_fails():
    text = dump([("inoise_total", 1e-6), ("inoise_total_rstray", 1e-6)])
    with pytest.raises(noise_groups.NoiseError, match="no group"):
        noise_groups.summarise(text)


def test_missing_total_fails():
    with pytest.raises(noise_groups.NoiseError, match="no inoise_total"):
        noise_groups.summarise(dump([(PAIR, 3e-6)]))


@pytest.mark.parametrize("line", ["inoise_total = nan", "inoise_total = -1e-6",
                                  "inoise_total = 1e-6 1e-6", "garbage here",
                                  "inoise_total = abc"])
def test_garbled_input_fails(line):
    with pytest.raises(noise_groups.NoiseError):
        noise_groups.parse(line + "\n")


def test_command_line(tmp_path):
    (tmp_path / "noise_devices.txt").write_text((CASES / "two_devices.txt").read_text())
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_groups.py")],
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert math.isclose(float(lines["noise_pair_uvrms"]), 3.0, rel_tol=1e-4)
    assert math.isclose(float(lines["noise_bias_uvrms"]), 4.0, rel_tol=1e-4)


def test_command_line_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_groups.py")],
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
