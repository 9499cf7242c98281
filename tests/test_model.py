# ----------------------------------------------------------------------------
# test_model.py  the real-number model against its own equations
# ----------------------------------------------------------------------------
"""The model runs in Icarus on the synthetic parameter files of tests/cases/model.

Analytic figures come from the small-signal form of the model's equations,
with each element as the conductance of its table at the operating point.
"""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
TT = CASES / "synthetic_tt.params"
CF2 = CASES / "synthetic_cf2.params"
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "scripts"))

import model_table  # noqa: E402
import synthetic_params  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
PROBE_STEPS = {"probe": 1e-6, "probe10": 1e-5, "probe100": 1e-4}


# ============================================================================
# Equations
# ============================================================================

def scalars(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0] != "corner":
            values[words[0]] = float(words[1])
    return values


def table_conductance():
    """Slope of the interpolated synthetic element at VS = VOUT (S)."""
    step = synthetic_params.FINE[1] - synthetic_params.FINE[0]
    femto = 1e-15
    return femto * math.asinh(synthetic_params.current(0.0, step) / femto) / step


def closed_loop(values, frequency, conductance):
    """(OUTP - OUTN) / (ELP - ELN) of the linear model at one frequency."""
    s = 2j * math.pi * frequency
    g = conductance
    cfr_p, cfr_n = values["cf_p"] + values["cr_p"], values["cf_n"] + values["cr_n"]
    ct_p = values["cin_p"] + cfr_p + values["cx_p"] + values["cp_p"]
    ct_n = values["cin_n"] + cfr_n + values["cx_n"] + values["cp_n"]
    tau = 1 / (2 * math.pi * values["fp"])
    # unknowns vsp, vsn, u with ELP = +1/2, ELN = -1/2, OUTP = u/2, OUTN = -u/2
    matrix = np.array([
        [s * ct_p + g, 0, s * (cfr_p - values["cx_p"]) / 2 + g / 2],
        [0, s * ct_n + g, -s * (cfr_n - values["cx_n"]) / 2 - g / 2],
        [-values["a0"], values["a0"], 1 + s * tau]], dtype=complex)
    drive = np.array([s * values["cin_p"] / 2, -s * values["cin_n"] / 2, 0], dtype=complex)
    return np.linalg.solve(matrix, drive)[2]


def lower_corner(values, conductance):
    """Frequency at which the gain is 3 dB below its 100 Hz value."""
    target = abs(closed_loop(values, 100.0, conductance)) / math.sqrt(2)
    low, high = 1e-6, 100.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(closed_loop(values, middle, conductance)) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ============================================================================
# Simulation
# ============================================================================

@pytest.fixture(scope="session")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    sources = [str(ROOT / "model" / "radsil.sv")]
    commands = [["-o", "gain.vvp", *sources, str(ROOT / "model" / "radsil_gain_tb.sv")]]
    for name, step in PROBE_STEPS.items():
        commands.append(["-P", f"radsil_probe_tb.DT={step}", "-o", f"{name}.vvp", *sources,
                         str(CASES / "radsil_probe_tb.sv")])
    for arguments in commands:
        result = subprocess.run(["iverilog", "-g2012", *arguments], cwd=folder,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


def simulate(build, name, *plusargs, cwd=None):
    return subprocess.run(["vvp", "-n", str(build / f"{name}.vvp"), *plusargs],
                          cwd=cwd or build, capture_output=True, text=True, timeout=120)


def probe(build, tmp_path, name="probe10", params=TT, **options):
    """Run the probe testbench and return its record as {column: array}."""
    record = tmp_path / f"{name}_{len(list(tmp_path.iterdir()))}.txt"
    plusargs = [f"+radsil_params={params}", f"+out={record}"]
    plusargs += [f"+{key}={value}" for key, value in options.items()]
    result = simulate(build, name, *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    names = record.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(record, skiprows=1, ndmin=2)
    return {column: data[:, index] for index, column in enumerate(names)}


def gain_figure(build, params):
    result = simulate(build, "gain", f"+radsil_params={params}")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    match = FIGURE.match(lines[0])
    assert match and match.group(1) == "gain_db", lines[0]
    return float(match.group(2))


def density(values, step, length):
    """One-sided power spectral density by Welch, Hann windows, half overlap."""
    window = np.hanning(length)
    starts = range(0, len(values) - length + 1, length // 2)
    spectra = [np.abs(np.fft.rfft(window * (values[start:start + length]
                                            - np.mean(values[start:start + length])))) ** 2
               for start in starts]
    frequency = np.fft.rfftfreq(length, step)
    return frequency, 2 * step * np.mean(spectra, axis=0) / np.sum(window ** 2)


# ============================================================================
# Gain and corner
# ============================================================================

def test_gain_at_100hz_is_that_of_the_equations(build):
    expected = 20 * math.log10(abs(closed_loop(scalars(TT), 100.0, table_conductance())))
    assert gain_figure(build, TT) == pytest.approx(expected, abs=0.02)


def test_gain_with_cf_of_half_p_doubled(build):
    expected = 20 * math.log10(abs(closed_loop(scalars(CF2), 100.0, table_conductance())))
    measured = gain_figure(build, CF2)
    assert measured == pytest.approx(expected, abs=0.02)
    assert measured < 37.0


def test_lower_corner_from_the_decay_after_a_small_step(build, tmp_path):
    # A 0.1 mV step keeps each element within 5 mV of its operating point.
    # The output then decays with tau = 1 / (2 pi f_low), about 20 s, so tau
    # is read from the height of the step over its initial slope.
    record = probe(build, tmp_path, radsil_noise=0, stop=0.3, step=1e-4, step_at=0.04, every=10)
    time, out = record["time"], record["outp"] - record["outn"]
    before = (time > 0.03) & (time < 0.04)
    after = (time > 0.06) & (time <= 0.3)
    assert np.ptp(out[before]) < 1e-9
    slope, intercept = np.polyfit(time[after] - 0.04, out[after], 1)
    height = intercept - np.mean(out[before])
    assert height == pytest.approx(100 * 1e-4, rel=0.01)
    measured = 1 / (2 * math.pi * (-height / slope))
    assert measured == pytest.approx(lower_corner(scalars(TT), table_conductance()), rel=0.10)


# ============================================================================
# Clipping, hold and supply
# ============================================================================

def test_outputs_never_pass_the_clipping_levels_after_a_200mv_step(build, tmp_path):
    values = scalars(TT)
    record = probe(build, tmp_path, radsil_noise=0, stop=0.12, sine_vpp=1e-3, step=0.2,
                   step_at=0.04, en_low_at=0.06, en_low_for=0.01)
    assert np.all(record["outp"] <= values["outp_max"]) and np.all(record["outp"] >= values["outp_min"])
    assert np.all(record["outn"] <= values["outn_max"]) and np.all(record["outn"] >= values["outn_min"])
    stepped = (record["time"] >= 0.04) & (record["time"] < 0.041)
    assert np.any(record["clipped"][stepped] == 1)
    assert np.max(record["outp"][stepped]) == values["outp_max"]
    assert np.min(record["outn"][stepped]) == values["outn_min"]


def test_hold_released_after_en_and_again_after_a_supply_dip(build, tmp_path):
    t_hold, step = scalars(TT)["t_hold"], PROBE_STEPS["probe"]
    record = probe(build, tmp_path, "probe", radsil_noise=0, stop=0.056, en_from=2e-3,
                   dip_at=0.030, dip_for=100e-6, dip_to=1.0)
    time, restore = record["time"], record["restore"]
    falls = time[1:][(restore[:-1] == 1) & (restore[1:] == 0)]
    rises = time[1:][(restore[:-1] == 0) & (restore[1:] == 1)]
    assert len(falls) == 2 and len(rises) == 1
    assert falls[0] == pytest.approx(2e-3 + t_hold, abs=2 * step)
    assert rises[0] == pytest.approx(0.030, abs=2 * step)
    assert falls[1] == pytest.approx(0.030 + 100e-6 + t_hold, abs=2 * step)
    assert np.all(record["on"][(time > 0.030 + step) & (time < 0.0301 - step)] == 0)


# ============================================================================
# Noise
# ============================================================================

def test_white_noise_density(build, tmp_path):
    values, step = scalars(TT), PROBE_STEPS["probe10"]
    record = probe(build, tmp_path, radsil_seed=3, stop=0.2)
    frequency, spectrum = density(record["vnoise"], step, 2000)
    band = (frequency >= 5e3) & (frequency <= 40e3)
    assert np.mean(spectrum[band]) == pytest.approx(values["sw"], rel=0.15)


def test_flicker_noise_falls_as_one_over_f(build, tmp_path):
    # The bank alone, in octaves from 2 Hz to 32 Hz. Over 30 seeds, runs of
    # 6 s gave slopes of -1.07 with a spread of 0.12 and levels within 18% of
    # sw fc / f, so the bounds are about three spreads wide.
    values, step = scalars(TT), PROBE_STEPS["probe100"]
    record = probe(build, tmp_path, "probe100", radsil_seed=5, stop=6.0)
    frequency, spectrum = density(record["flicker"], step, 10000)
    edges = [2, 4, 8, 16, 32]
    centres, ratios, levels = [], [], []
    for low, high in zip(edges[:-1], edges[1:]):
        band = (frequency >= low) & (frequency < high)
        centres.append(math.sqrt(low * high))
        levels.append(np.mean(spectrum[band]))
        ratios.append(levels[-1] / np.mean(values["sw"] * values["fc"] / frequency[band]))
    slope, _ = np.polyfit(np.log10(centres), np.log10(levels), 1)
    assert slope == pytest.approx(-1.0, abs=0.35)
    assert math.exp(np.mean(np.log(ratios))) == pytest.approx(1.0, abs=0.3)


def test_same_seed_gives_the_same_record(build, tmp_path):
    records = []
    for seed in (7, 7, 8):
        record = tmp_path / f"seed_{len(records)}.txt"
        result = simulate(build, "probe10", f"+radsil_params={TT}", f"+radsil_seed={seed}",
                          "+stop=0.03", f"+out={record}")
        assert result.returncode == 0, result.stderr
        records.append(record.read_text())
    assert records[0] == records[1]
    assert records[0] != records[2]


# ============================================================================
# Step of 10 us
# ============================================================================

def test_stable_at_10us_through_a_step_a_restore_and_the_hold(build, tmp_path):
    values, step = scalars(TT), PROBE_STEPS["probe10"]
    record = probe(build, tmp_path, radsil_noise=0, stop=0.1, sine_vpp=1e-3, step=0.2,
                   step_at=0.005, en_low_at=0.008, en_low_for=10e-6)
    time, out = record["time"], record["outp"] - record["outn"]
    assert np.all(np.isfinite(out))

    # a sine, a level and a drift, with nothing else left over
    def fit(start, stop):
        window = (time > start) & (time <= stop)
        angle = 2 * math.pi * 100 * time[window]
        basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle), time[window]])
        weights, *_ = np.linalg.lstsq(basis, out[window], rcond=None)
        residual = out[window] - basis @ weights
        return math.hypot(weights[0], weights[1]), np.max(np.abs(residual))

    amplitude, residual = fit(0.013, 0.008 + values["t_hold"] - step)
    assert residual < 0.01 * amplitude + 1e-6
    amplitude, residual = fit(0.04, 0.1)
    assert residual < 1e-3 * amplitude
    expected = abs(closed_loop(values, 100.0, table_conductance())) * 0.5e-3
    assert 20 * math.log10(amplitude / expected) == pytest.approx(0.0, abs=0.02)


# ============================================================================
# Parameter files that must fail
# ============================================================================

def edited(tmp_path, change):
    path = tmp_path / "edited.params"
    path.write_text(change(TT.read_text()))
    return path


CASES_THAT_FAIL = {
    "missing file":   (lambda text: None, "cannot open"),
    "missing name":   (lambda text: re.sub(r"\nfc .*\n", "\n", text), "gives no fc"),
    "unknown name":   (lambda text: text.replace("\nfc ", "\nfc 30\nflicker_corner "), "unknown name"),
    "garbled number": (lambda text: text.replace("\ncf_n         4e-13", "\ncf_n         4e-13x"),
                       "is not a number"),
    "short table line": (lambda text: text.replace("iv_n 0.0000 -0.2000", "iv_n 0.0000", 1),
                         "needs VOUT VS I"),
    "table out of order": (lambda text: text.replace("iv_p 0.0000 -0.1000", "iv_p 0.0000 -0.3000", 1),
                           "VS not ascending"),
}


@pytest.mark.parametrize("case", list(CASES_THAT_FAIL))
def test_bad_parameter_file_ends_the_run(build, tmp_path, case):
    change, message = CASES_THAT_FAIL[case]
    params = tmp_path / "none.params" if change("") is None else edited(tmp_path, change)
    result = simulate(build, "probe10", f"+radsil_params={params}", "+stop=1e-4",
                      f"+out={tmp_path / 'probe.txt'}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


# ============================================================================
# Table of the comparison
# ============================================================================

def write_corner(folder, corner, gain, overload_lines=None):
    base = folder / corner
    for name, text in [
            ("restore/run.log", f"gain_db = {gain}\nvos_out_mv = 0.05\n- stray line\n"),
            ("startup/run.log", "release_ms = 24.15\n"),
            ("overload_pulse0/figures.log", overload_lines or OVERLOAD_LINES),
            ("overload_pulse1/figures.log", OVERLOAD_LINES)]:
        (base / name).parent.mkdir(parents=True, exist_ok=True)
        (base / name).write_text(text)


OVERLOAD_LINES = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(model_table.OVERLOAD)) + "\n"


@pytest.mark.parametrize("corners", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_table_keeps_each_corner_in_its_column(tmp_path, corners):
    write_corner(tmp_path, "tt", 39.9)
    write_corner(tmp_path, "slow_cold", 38.7)
    rows = model_table.collect(tmp_path, list(corners))
    gain = [values for bench, name, values in rows if (bench, name) == ("restore", "gain_db")][0]
    assert gain == ["39.9" if corner == "tt" else "38.7" for corner in corners]
    assert len(rows) == 3 + 2 * len(model_table.OVERLOAD)


def test_table_shows_a_figure_left_out_with_a_note(tmp_path):
    lines = "\n".join(line for line in OVERLOAD_LINES.splitlines()
                      if not line.startswith(("settle_s", "gain_final")))
    write_corner(tmp_path, "tt", 39.9, lines + "\nsettle_s: not settled, reason\n")
    rows = dict(((bench, name), values) for bench, name, values in model_table.collect(tmp_path, ["tt"]))
    assert rows["overload pulse=0", "settle_s"] == ["none"]
    assert rows["overload pulse=0", "gain_final"] == ["none"]


@pytest.mark.parametrize("damage", ["missing log", "missing figure", "garbled figure"])
def test_table_fails_on_a_bad_log(tmp_path, damage):
    write_corner(tmp_path, "tt", 39.9)
    log = tmp_path / "tt" / "restore" / "run.log"
    if damage == "missing log":
        log.unlink()
    elif damage == "missing figure":
        log.write_text("gain_db = 39.9\n")
    else:
        log.write_text("gain_db = 39.9x\nvos_out_mv = 0.05\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_table.py"), str(tmp_path), "tt"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "model_table:" in result.stderr
