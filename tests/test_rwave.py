# ----------------------------------------------------------------------------
# test_rwave.py  R-wave post script and deck on known waveforms
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import rwave  # noqa: E402
from records import RecordError, read  # noqa: E402

HEADER = "time v(outp) v(outn) v(srcp) v(srcn)"
DT = 1e-4
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def train(time, height, count=10):
    high = np.zeros_like(time)
    for index in range(count):
        high[(time >= 1 + index) & (time < 1.04 + index)] = height
    return high


def staircase(time, step_mv, count=10):
    """Baseline that falls by step_mv at the end of each pulse."""
    level = np.zeros_like(time)
    for index in range(count):
        level[time >= 1.04 + index] -= step_mv * 1e-3
    return level


def write(path, height, baseline, count=10, end=11.0):
    time = np.arange(0, end + DT / 2, DT)
    pulse = train(time, height, count)
    out = 95 * pulse + baseline(time)
    columns = [time, 0.7 + out / 2, 0.7 - out / 2, 1.0 + pulse / 2, 0.8 - pulse / 2]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=HEADER, comments="")
    return path


def analyse(full, tenth):
    return rwave.analyse(read(full, rwave.COLUMNS), read(tenth, rwave.COLUMNS))


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "rwave.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


# ============================================================================
# Known baselines
# ============================================================================

def test_linear_staircase_has_no_nonlinear_share(tmp_path):
    full = write(tmp_path / "full.txt", 2e-3, lambda t: staircase(t, 1.0))
    tenth = write(tmp_path / "tenth.txt", 0.2e-3, lambda t: staircase(t, 0.1))
    figures = analyse(full, tenth)
    assert figures["pulses"] == 10
    assert figures["pulse_in_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["pulse_out_mv"] == pytest.approx(190.0, rel=1e-3)
    assert figures["scale"] == pytest.approx(10.0, rel=1e-3)
    for index in range(1, 11):
        assert figures[f"baseline_{index}_mv"] == pytest.approx(-index, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert figures["linear_mv"] == pytest.approx(-10.0, rel=1e-3)
    assert figures["nonlinear_mv"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("extra", [-0.3, 0.3])
def test_nonlinear_share_keeps_its_size_and_sign(tmp_path, extra):
    full = write(tmp_path / "full.txt", 2e-3, lambda t: staircase(t, 1.0 + extra))
    tenth = write(tmp_path / "tenth.txt", 0.2e-3, lambda t: staircase(t, 0.1))
    figures = analyse(full, tenth)
    assert figures["shift_mv"] == pytest.approx(-10 * (1 + extra), abs=1e-6)
    assert figures["nonlinear_mv"] == pytest.approx(-10 * extra, abs=0.02)


def test_shift_is_counted_from_before_the_train(tmp_path):
    offset = lambda t: 0.004 + staircase(t, 0.5)
    full = write(tmp_path / "full.txt", 2e-3, offset)
    tenth = write(tmp_path / "tenth.txt", 0.2e-3, lambda t: staircase(t, 0.05))
    figures = analyse(full, tenth)
    assert figures["baseline_before_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(-5.0, abs=1e-6)


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missing_tenth_fails(tmp_path):
    full = write(tmp_path / "full.txt", 2e-3, lambda t: 0 * t)
    result = run(full, tmp_path / "none.txt")
    assert result.returncode == 1 and "rwave:" in result.stderr


def test_record_without_pulses_fails(tmp_path):
    full = write(tmp_path / "full.txt", 0.0, lambda t: 0 * t)
    tenth = write(tmp_path / "tenth.txt", 0.2e-3, lambda t: 0 * t)
    with pytest.raises(RecordError, match="no pulse"):
        analyse(full, tenth)
    assert run(full, tenth).returncode == 1


def test_unequal_trains_fail(tmp_path):
    full = write(tmp_path / "full.txt", 2e-3, lambda t: 0 * t)
    tenth = write(tmp_path / "tenth.txt", 0.2e-3, lambda t: 0 * t, count=9)
    with pytest.raises(RecordError, match="pulses"):
        analyse(full, tenth)


def test_record_ending_inside_the_last_gap_fails(tmp_path):
    full = write(tmp_path / "full.txt", 2e-3, lambda t: 0 * t, end=10.6)
    tenth = write(tmp_path / "tenth.txt", 0.2e-3, lambda t: 0 * t, end=10.6)
    with pytest.raises(RecordError, match="outside the record"):
        analyse(full, tenth)


# ============================================================================
# Deck on the linear stand-in
# ============================================================================

def test_deck_on_a_linear_channel_finds_no_nonlinear_share(tmp_path):
    (tmp_path / "benches" / "sweeps").mkdir(parents=True)
    (tmp_path / "netlist").mkdir()
    shutil.copy(ROOT / "benches" / "fixture.spice", tmp_path / "benches")
    standins = ROOT / "tests" / "cases" / "standins"
    (tmp_path / "netlist" / "radsil.spice").write_text(
        (standins / "channel.spice").read_text() + (standins / "loop.spice").read_text())
    title, body = (ROOT / "benches" / "sweeps" / "rwave.sp").read_text().split("\n", 1)
    deck = tmp_path / "benches" / "sweeps" / "rwave.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n{body}")
    (deck.parent / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    sim = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                         capture_output=True, text=True, timeout=300)
    assert sim.returncode == 0, sim.stdout[-2000:] + sim.stderr[-2000:]

    result = run(deck.parent / "rwave.txt", deck.parent / "rwave_tenth.txt")
    assert result.returncode == 0, result.stderr
    figures = {m.group(1): float(m.group(2))
               for m in map(FIGURE.match, result.stdout.splitlines()) if m}
    assert figures["pulses"] == 10
    assert figures["pulse_in_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["scale"] == pytest.approx(10.0, rel=0.01)
    # the stand-in's 5 mV offset stays in the baseline, not in the shift
    assert figures["baseline_before_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["shift_mv"] < -1
    assert figures["nonlinear_mv"] == pytest.approx(0.0, abs=0.01 * abs(figures["shift_mv"]))
