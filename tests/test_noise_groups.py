# ----------------------------------------------------------------------------
# test_noise_groups.py  tests of the noise grouping script
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_groups  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
PAIR = "inoise_total.m.xdut.xloop.xota.xminp.msky130_fd_pr__pfet_01v8_lvt"
BIAS = "inoise_total_r.xdut.xloop.xbias.xr1.x0.rbody"
SINK = "inoise_total.m.xdut.xloop.xota.xmsinkp1.msky130_fd_pr__nfet_01v8"
SCRIPT = ROOT / "scripts" / "noise_groups.py"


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


def run_script(tmp_path, case):
    (tmp_path / "noise_devices.txt").write_text((CASES / case).read_text())
    return subprocess.run([sys.executable, str(SCRIPT)],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_command_line(tmp_path):
    run = run_script(tmp_path, "three_devices.txt")
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert math.isclose(float(lines["noise_pair_uvrms"]), 3.0, rel_tol=1e-4)
    assert math.isclose(float(lines["noise_sinks_uvrms"]), 2.0, rel_tol=1e-4)
    assert math.isclose(float(lines["noise_bias_uvrms"]), 6.0, rel_tol=1e-4)
    assert float(lines["noise_tail_uvrms"]) == 0.0


def test_command_line_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT)],
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


# ============================================================================
# Groups that a row judges
# ============================================================================

# renumbered.txt is three_devices.txt with the names that extraction gives;
# two_devices.txt never held a sink.
@pytest.mark.parametrize("case", ["renumbered.txt", "two_devices.txt"])
def test_command_line_without_sinks_fails(tmp_path, case):
    run = run_script(tmp_path, case)
    assert run.returncode != 0
    assert "group sinks holds no device" in run.stderr
    assert run.stdout == ""


def test_renumbered_names_still_add_up():
    grouped = noise_groups.summarise((CASES / "renumbered.txt").read_text())
    assert grouped["sinks"] == 0.0
    assert grouped["ota_bias"] == pytest.approx(math.hypot(3e-6, 2e-6), rel=1e-6)


def test_required_group_empty_fails():
    with pytest.raises(noise_groups.NoiseError, match="group sinks holds no device"):
        noise_groups.summarise((CASES / "renumbered.txt").read_text(),
                               required=noise_groups.REQUIRED)


def test_required_group_with_a_silent_device_passes():
    text = dump([("inoise_total", 3e-6), (PAIR, 3e-6), (SINK, 0.0)])
    grouped = noise_groups.summarise(text, required=("sinks",))
    assert grouped["sinks"] == 0.0
    assert grouped["pair"] == pytest.approx(3e-6, rel=1e-6)


def test_required_group_that_is_not_a_group_fails():
    text = dump([("inoise_total", 3e-6), (PAIR, 3e-6)])
    with pytest.raises(noise_groups.NoiseError, match="not a group"):
        noise_groups.summarise(text, [("all", r".")], required=("sinks",))


def test_required_groups_are_the_rows_of_the_configuration():
    rows = []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        config = tomllib.loads(path.read_text())
        rows += [row["figure"] for row in config.get("spec", [])]
    judged = {match.group(1) for figure in rows
              if (match := re.fullmatch(r"noise\.noise_(\w+)_uvrms", figure))}
    assert judged == set(noise_groups.REQUIRED)


def test_probe_block_is_its_own_group_not_the_channels():
    probe = "inoise_total.m.xside.xme1pa.msky130_fd_pr__pfet_01v8_lvt"
    channel = "inoise_total.m.xdut.xloop.xpr.xme1pa.msky130_fd_pr__pfet_01v8_lvt"
    text = dump([("inoise_total", 5e-6), (probe, 3e-6), (channel, 4e-6)])
    grouped = noise_groups.summarise(text)
    assert grouped["probe"] == pytest.approx(3e-6, rel=1e-6)
    assert grouped["pseudores"] == pytest.approx(4e-6, rel=1e-6)
