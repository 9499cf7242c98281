# ----------------------------------------------------------------------------
# test_overload.py  overload post script on waveforms with known answers
# ----------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import overload  # noqa: E402
from records import RecordError, read  # noqa: E402

HEADER = "time v(outp) v(outn) v(srcp) v(srcn) v(xdut.xloop.xpr.rst)"
STEP, END, DT = 1.0, 8.0, 1e-4
PEAK = 0.5e-3


def sine(time):
    return PEAK * np.sin(2 * np.pi * 100 * time)


def write(path, gain, dc=lambda time: 0 * time, holds=((0, 0.018),), step=STEP, end=END):
    """A record whose differential output is gain(t) times the sine plus dc(t)."""
    time = np.arange(0, end + DT / 2, DT)
    into = 0.2 + sine(time) + np.where(time >= step, 0.2, 0.0)
    out = gain(time) * sine(time) + dc(time)
    restore = np.zeros_like(time)
    for rise, fall in holds:
        restore[(time >= rise) & (time < fall)] = 1.8
    columns = [time, 0.7 + out / 2, 0.7 - out / 2, 0.9 + into / 2, 0.9 - into / 2, restore]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=HEADER, comments="")
    return path


def analyse(path):
    return overload.analyse(read(path, [overload.OUTP, overload.OUTN, overload.SRCP,
                                        overload.SRCN, overload.RESTORE]))


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "overload.py"), str(path)],
                          capture_output=True, text=True, timeout=120)


# ============================================================================
# Gain recovery
# ============================================================================

def test_gain_step_settles_at_its_known_time(tmp_path):
    gain = lambda t: np.where((t >= STEP) & (t < STEP + 1.5), 40.0, 100.0)
    figures, notes, _ = analyse(write(tmp_path / "r.txt", gain))
    assert figures["settle_s"] == pytest.approx(1.5, abs=0.01)
    assert figures["gain_before"] == pytest.approx(100, rel=1e-3)
    assert figures["gain_final"] == pytest.approx(100, rel=1e-3)


def test_exponential_recovery_settles_where_it_enters_the_band(tmp_path):
    # 0.5 exp(-x / 0.4) falls under 1% at 1.565 s; a 50 ms window averages a
    # little lower, so the first window wholly inside starts at 1.55 s
    gain = lambda t: np.where(t >= STEP, 100 * (1 - 0.5 * np.exp(-(t - STEP) / 0.4)), 100.0)
    figures, _, _ = analyse(write(tmp_path / "r.txt", gain))
    assert 1.5 <= figures["settle_s"] <= 1.6


def test_gain_that_keeps_rising_is_not_settled(tmp_path):
    gain = lambda t: np.where(t >= STEP, 50 + 50 * (t - STEP) / (END - STEP), 100.0)
    figures, notes, _ = analyse(write(tmp_path / "r.txt", gain))
    assert "settle_s" not in figures and "gain_final" not in figures
    assert any(note.startswith("settle_s: not settled") for note in notes)


def test_clipped_output_is_not_settled(tmp_path):
    gain = lambda t: np.where(t >= STEP, 0.0, 100.0)
    path = write(tmp_path / "r.txt", gain)
    figures, notes, _ = analyse(path)
    assert "settle_s" not in figures
    result = run(path)
    assert result.returncode == 0
    assert "settle_s: not settled" in result.stdout
    assert "settle_s =" not in result.stdout


def test_band_edge_is_one_percent_not_two(tmp_path):
    # 1.5% low until 2 s after the step: outside 1%, so that stretch counts
    gain = lambda t: np.where((t >= STEP + 0.3) & (t < STEP + 2.0), 98.5, 100.0)
    figures, _, _ = analyse(write(tmp_path / "r.txt", gain))
    assert figures["settle_s"] == pytest.approx(2.0, abs=0.01)


# ============================================================================
# Offset after a release
# ============================================================================

def decaying(release, tau, gain=100.0):
    held = -gain * sine(np.array(release))
    return lambda t: np.where(t >= release, held * np.exp(-(t - release) / tau), 0.0)


@pytest.mark.parametrize("release", [1.1283, 1.1233])
def test_offset_after_a_release_is_the_sampled_input_and_decays(tmp_path, release):
    tau = 3.0
    path = write(tmp_path / "r.txt", lambda t: 100.0 + 0 * t, decaying(release, tau),
                 holds=((0, 0.018), (1.1, release)))
    figures, notes, _ = analyse(path)
    sampled = sine(np.array(release))
    shrink = math.exp(-(overload.GATE_SETTLE + overload.WINDOW / 2) / tau)
    assert figures["releases"] == 2
    assert figures["release_s"] == pytest.approx(release, abs=2 * DT)
    assert figures["vin_release_uv"] == pytest.approx(sampled * 1e6, rel=0.02)
    assert figures["vos_release_mv"] == pytest.approx(-100 * sampled * shrink * 1e3, rel=0.01)
    assert figures["release_ratio"] == pytest.approx(-100 * shrink, rel=0.02)
    assert figures["tau_s"] == pytest.approx(tau, rel=0.01)
    assert figures["vos_end_expected_mv"] == pytest.approx(figures["vos_end_mv"], rel=0.01)
    assert figures["vcm_end_v"] == pytest.approx(0.7, abs=1e-6)


def test_release_before_the_step_gives_no_end_prediction(tmp_path):
    path = write(tmp_path / "r.txt", lambda t: 100.0 + 0 * t, decaying(0.018, 2.0))
    figures, notes, _ = analyse(path)
    assert figures["releases"] == 1
    assert figures["tau_s"] == pytest.approx(2.0, rel=0.02)
    assert "vos_end_expected_mv" not in figures
    assert any(note.startswith("vos_end_expected_mv") for note in notes)


def test_end_offset_keeps_its_sign(tmp_path):
    path = write(tmp_path / "r.txt", lambda t: 100.0 + 0 * t, lambda t: -0.012 + 0 * t)
    figures, _, _ = analyse(path)
    assert figures["vos_end_mv"] == pytest.approx(-12.0, rel=1e-6)


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.txt").returncode == 1


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "r.txt", lambda t: 100.0 + 0 * t)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.xloop.xpr.rst)", "v(other)")
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode == 1 and "no column" in result.stderr


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "r.txt", lambda t: 100.0 + 0 * t)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(path).returncode == 1


def test_truncated_line_fails(tmp_path):
    path = write(tmp_path / "r.txt", lambda t: 100.0 + 0 * t)
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    assert run(path).returncode == 1


def test_record_without_a_release_fails(tmp_path):
    path = write(tmp_path / "r.txt", lambda t: 100.0 + 0 * t, holds=())
    with pytest.raises(RecordError, match="restore line"):
        analyse(path)
    assert run(path).returncode == 1


def test_record_without_a_step_fails(tmp_path):
    path = write(tmp_path / "r.txt", lambda t: 100.0 + 0 * t, step=2 * END)
    with pytest.raises(RecordError, match="no step"):
        analyse(path)


def test_record_too_short_after_the_step_fails(tmp_path):
    path = write(tmp_path / "r.txt", lambda t: 100.0 + 0 * t, end=3.0)
    with pytest.raises(RecordError, match="ends"):
        analyse(path)
