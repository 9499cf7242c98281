# ----------------------------------------------------------------------------
# test_model_params.py  tests of the model parameter extraction and its bench
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_params  # noqa: E402

SCRIPT = ROOT / "scripts" / "model_params.py"


def approx(expected, rel=1e-9, abs=0.0):
    # pytest's default absolute tolerance of 1e-12 would pass any capacitance
    return pytest.approx(expected, rel=rel, abs=abs)

# Known answers. The halves differ everywhere, and half p has a feedback
# capacitor of two units.
CAPFB = {"cin_p": 40e-12, "cin_n": 39e-12, "cf_p": 0.8e-12, "cf_n": 0.4e-12,
         "cx_p": 0.05e-15, "cx_n": 0.07e-15}
OTA_CAPS = {"c_held_p": 12.6e-12, "c_held_n": 12.7e-12, "cr_p": 0.8e-15, "cr_n": 0.6e-15,
            "cx_ota_p": 0.2e-15, "cx_ota_n": 0.3e-15}
OTA_OPEN = {"a100_mag": 20000.0, "a100_deg": -20.0, "c_in_ol_p": 25e-12, "c_in_ol_n": 26e-12,
            "outp_max": 1.7, "outp_min": 0.2, "outn_max": 1.6, "outn_min": 0.15}
OFFSET = {"vin_diff": 1e-3, "out_cm": 0.7}
PSEUDORES = {"r_restore_p": 1.5e7, "r_restore_n": 2.5e7, "v_live": 1.4, "t_hold": 0.023}
SW, FC = 3e-16, 200.0
LEVELS = [0.1, 0.3, 0.5, 0.7, 0.9, 1.2, 1.7]
POINTS = [round(0.02 * k, 2) for k in range(91)]


def current_p(vout, vs):
    return 1e-15 * (vs - vout) + 1e-16 * vout


def current_n(vout, vs):
    return -2e-15 * (vs - vout) + 3e-17


def figures_text(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def noise_text(sw=SW, fc=FC):
    frequency = np.logspace(math.log10(0.5), 3, 67)
    density = np.sqrt(sw * (1 + fc / frequency))
    lines = [" frequency inoise_spectrum onoise_spectrum"]
    lines += [f" {f:.10e} {v:.10e} {v * 2e4:.10e}" for f, v in zip(frequency, density)]
    return "\n".join(lines) + "\n"


def table_text(levels=LEVELS, points=POINTS):
    header = " v-sweep vout_v vs_v i_p i_n"
    lines = []
    for level in levels:
        lines.append(header)
        lines += [f" {vs:.10e} {level:.10e} {vs:.10e} {current_p(level, vs):.10e} "
                  f"{current_n(level, vs):.10e}" for vs in points]
    return "\n".join(lines) + "\n"


def write_case(folder, **changes):
    files = {
        "capfb.txt": figures_text(CAPFB),
        "ota_caps.txt": figures_text(OTA_CAPS),
        "ota_open.txt": figures_text(OTA_OPEN),
        "ota_offset.txt": figures_text(OFFSET),
        "pseudores.txt": figures_text(PSEUDORES),
        "ota_noise.txt": noise_text(),
        "pseudores_iv.txt": table_text(),
    }
    files.update(changes)
    for name, text in files.items():
        if text is not None:
            (folder / name).write_text(text)
    return folder


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          env={"SIGNOFF_CORNER": "tt", "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


# ============================================================================
# Known answers
# ============================================================================

def test_capacitances_of_each_half(tmp_path):
    params, _ = model_params.derive(write_case(tmp_path))
    assert params["cin_p"] == approx(40e-12, rel=1e-9)
    assert params["cin_n"] == approx(39e-12, rel=1e-9)
    assert params["cf_p"] == approx(0.8e-12, rel=1e-9)
    assert params["cf_n"] == approx(0.4e-12, rel=1e-9)
    assert params["cr_p"] == approx(0.8e-15, rel=1e-9)
    assert params["cr_n"] == approx(0.6e-15, rel=1e-9)
    assert params["cx_p"] == approx(0.25e-15, rel=1e-9)
    assert params["cx_n"] == approx(0.37e-15, rel=1e-9)
    assert params["cp_p"] == approx(12.6e-12 - 1.0e-15, rel=1e-9)
    assert params["cp_n"] == approx(12.7e-12 - 0.9e-15, rel=1e-9)
    assert params["c_in_ol_p"] == approx(25e-12, rel=1e-9)
    assert params["c_in_ol_n"] == approx(26e-12, rel=1e-9)
    assert params["r_restore_p"] == approx(1.5e7, rel=1e-9)
    assert params["r_restore_n"] == approx(2.5e7, rel=1e-9)


def test_single_pole_from_magnitude_and_phase(tmp_path):
    params, _ = model_params.derive(write_case(tmp_path))
    fp = 100 / math.tan(math.radians(20))
    assert params["fp"] == approx(fp, rel=1e-9)
    assert params["a0"] == approx(20000 * math.hypot(1, 100 / fp), rel=1e-9)
    gain = params["a0"] / (1 + 1j * 100 / params["fp"])
    assert abs(gain) == approx(20000, rel=1e-9)
    assert math.degrees(np.angle(gain)) == approx(-20, abs=1e-9)


@pytest.mark.parametrize("degrees", [20.0, -95.0, 0.0])
def test_phase_of_no_single_pole_fails(degrees):
    with pytest.raises(model_params.ParamsError, match="one pole"):
        model_params.single_pole(20000, degrees)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_keeps_its_sign(tmp_path, sign):
    offset = dict(OFFSET, vin_diff=sign * 1e-3)
    params, _ = model_params.derive(write_case(tmp_path, **{"ota_offset.txt": figures_text(offset)}))
    assert params["vos"] == approx(sign * 1e-3 * (1 + 1 / params["a0"]), rel=1e-9)


def test_clipping_levels_by_output(tmp_path):
    params, _ = model_params.derive(write_case(tmp_path))
    assert (params["outp_max"], params["outp_min"]) == (1.7, 0.2)
    assert (params["outn_max"], params["outn_min"]) == (1.6, 0.15)


@pytest.mark.parametrize("sw, fc", [(SW, FC), (2 * SW, FC), (SW, 2 * FC)])
def test_noise_fit(tmp_path, sw, fc):
    case = write_case(tmp_path, **{"ota_noise.txt": noise_text(sw, fc)})
    params, _ = model_params.derive(case)
    assert params["sw"] == approx(sw, rel=1e-6)
    assert params["fc"] == approx(fc, rel=1e-6)


def test_noise_fit_uses_only_its_band():
    frequency = np.logspace(-2, 5, 141)
    density = SW * (1 + FC / frequency)
    outside = (frequency < 0.5) | (frequency > 1000)
    density[outside] *= 10
    white, corner = model_params.noise_fit(frequency, density)
    assert white == approx(SW, rel=1e-6)
    assert corner == approx(FC, rel=1e-6)


def test_loop_gain_of_each_half():
    params = {"a100_mag": 20000.0,
              "cin_p": 40e-12, "cf_p": 0.4e-12, "cx_p": 0.0, "c_in_ol_p": 25e-12,
              "cin_n": 40e-12, "cf_n": 0.8e-12, "cx_n": 0.0, "c_in_ol_n": 25e-12}
    p = 20000 * 0.4 / 65.4
    n = 20000 * 0.8 / 65.8
    assert model_params.loop_gain_db(params) == approx(20 * math.log10((p + n) / 2),
                                                              abs=1e-9)


# ============================================================================
# Parameter file
# ============================================================================

def test_parameter_file_and_its_tables(tmp_path):
    run = run_script(write_case(tmp_path))
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "radsil.params").read_text()
    assert text.startswith("# Radsil model parameters at tt, written by scripts/model_params.py\n")

    scalars, corner = model_params.read_params(tmp_path / "radsil.params")
    assert corner == "tt"
    assert scalars["cf_p"] == approx(0.8e-12, rel=1e-8)

    for half, current in (("p", current_p), ("n", current_n)):
        rows = [line.split()[1:] for line in text.splitlines() if line.startswith(f"iv_{half} ")]
        table = np.array(rows, dtype=float)
        assert len(table) == len(LEVELS) * len(POINTS)
        assert list(np.unique(table[:, 0])) == LEVELS
        assert list(np.unique(table[:, 1])) == approx(POINTS)
        assert np.all(np.diff(table[:, 0]) >= 0)
        for vout, vs, value in table:
            assert value == approx(current(vout, vs), rel=1e-5, abs=1e-25)

    line = next(line for line in text.splitlines() if line.startswith("iv_p 0.3 0.5 "))
    assert float(line.split()[3]) == approx(current_p(0.3, 0.5), rel=1e-5)
    assert float(line.split()[3]) != approx(current_p(0.5, 0.3), rel=0.5)


def test_table_out_of_order_is_sorted(tmp_path):
    shuffled = table_text(levels=list(reversed(LEVELS)), points=list(reversed(POINTS)))
    params, tables = model_params.derive(write_case(tmp_path, **{"pseudores_iv.txt": shuffled}))
    levels, points, grid = tables["p"]
    assert list(levels) == LEVELS
    assert grid[1, 25] == approx(current_p(LEVELS[1], POINTS[25]), rel=1e-9)


# ============================================================================
# Inputs that must fail
# ============================================================================

def failing(tmp_path, **changes):
    run = run_script(write_case(tmp_path, **changes))
    assert run.returncode != 0
    assert not (tmp_path / "radsil.params").exists()
    assert run.stdout == ""
    return run.stderr


@pytest.mark.parametrize("name", ["capfb.txt", "ota_caps.txt", "ota_open.txt", "ota_offset.txt",
                                  "pseudores.txt", "ota_noise.txt", "pseudores_iv.txt"])
def test_missing_file_fails(tmp_path, name):
    assert "No such file" in failing(tmp_path, **{name: None})


@pytest.mark.parametrize("name", ["capfb.txt", "ota_noise.txt", "pseudores_iv.txt"])
def test_empty_file_fails(tmp_path, name):
    assert "empty" in failing(tmp_path, **{name: ""})


@pytest.mark.parametrize("text, message", [
    (figures_text(CAPFB) + "garbage here\n", "not understood"),
    (figures_text(CAPFB) + "cin_p = 1e-12\n", "twice"),
    (figures_text(CAPFB).replace("cf_n = 4.0000000000e-13", "cf_n = nan"), "not finite"),
    (figures_text({k: v for k, v in CAPFB.items() if k != "cx_n"}), "no cx_n"),
    (figures_text(CAPFB).replace("4.0000000000e-11", "4.0e-11,2.0e-12"), "not a number"),
])
def test_garbled_figures_fail(tmp_path, text, message):
    assert message in failing(tmp_path, **{"capfb.txt": text})


def test_nan_in_a_record_fails(tmp_path):
    lines = noise_text().splitlines()
    lines[5] = " 1.0000000000e+00 nan 1.0000000000e-03"
    assert "not finite" in failing(tmp_path, **{"ota_noise.txt": "\n".join(lines) + "\n"})


@pytest.mark.parametrize("name, value", [("cf_n", 0.0), ("cin_p", -40e-12)])
def test_non_positive_capacitance_fails(tmp_path, name, value):
    capfb = dict(CAPFB, **{name: value})
    assert f"{name} is" in failing(tmp_path, **{"capfb.txt": figures_text(capfb)})


def test_held_capacitance_below_its_couplings_fails(tmp_path):
    caps = dict(OTA_CAPS, c_held_n=0.5e-15)
    assert "cp_n is" in failing(tmp_path, **{"ota_caps.txt": figures_text(caps)})


def test_incomplete_table_fails(tmp_path):
    lines = table_text().splitlines()
    del lines[40]
    assert "points, not" in failing(tmp_path, **{"pseudores_iv.txt": "\n".join(lines) + "\n"})


def test_table_with_a_point_given_twice_fails(tmp_path):
    text = table_text().replace(" 4.0000000000e-01 3.0000000000e-01 4.0000000000e-01 ",
                                " 4.0000000000e-01 3.0000000000e-01 3.8000000000e-01 ", 1)
    assert "full grid" in failing(tmp_path, **{"pseudores_iv.txt": text})


@pytest.mark.parametrize("levels, points, message", [
    (LEVELS[:5], POINTS, "fewer than 6"),
    (LEVELS, POINTS[:80], "not 0.0 V to 1.8 V"),
    (LEVELS, POINTS[::2], "more than 20 mV"),
    ([0.3, 0.5, 0.7, 0.9, 1.2, 1.7], POINTS, "inside the clipping levels"),
])
def test_short_table_fails(tmp_path, levels, points, message):
    assert message in failing(tmp_path, **{"pseudores_iv.txt": table_text(levels, points)})


def test_noise_with_few_points_fails(tmp_path):
    text = "\n".join(noise_text().splitlines()[:6]) + "\n"
    assert "points" in failing(tmp_path, **{"ota_noise.txt": text})


def test_corner_must_be_named(tmp_path):
    write_case(tmp_path)
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                         env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_CORNER" in run.stderr


def test_parameter_file_with_an_unknown_name_fails(tmp_path):
    assert run_script(write_case(tmp_path)).returncode == 0
    path = tmp_path / "radsil.params"
    path.write_text(path.read_text() + "cq_p 1e-12\n")
    with pytest.raises(model_params.ParamsError, match="not understood"):
        model_params.read_params(path)


# ============================================================================
# Bench
# ============================================================================

@pytest.mark.parametrize("low, high", [(0.1505, 1.7987), (0.2, 1.55), (0.31, 1.97)])
def test_table_levels_span_the_clipping_levels(low, high):
    levels = model_bench.vout_levels(low, high)
    assert levels[0] <= low and levels[-1] >= high
    assert levels[0] > low - 0.001 and levels[-1] < high + 0.001
    assert 0.7 in levels
    assert len(levels) >= 6
    assert levels == sorted(set(levels))
    assert min(np.diff(levels)) > 0.02


def test_table_levels_without_vocm_inside_fail():
    with pytest.raises(model_bench.BenchError, match="VOCM"):
        model_bench.vout_levels(0.75, 1.7)


def kit_files(folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* stand-in\n")
    return {"SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice")}


def test_decks_are_filled_in(tmp_path):
    tokens = kit_files(tmp_path)
    for deck in sorted(model_bench.DECKS.glob("*.sp")):
        extra = ({"MODEL_VOUT_LEVELS": "0.2 0.7 1.6", "MODEL_TABLE": "part.txt"}
                 if deck.stem == "pseudores_iv" else {})
        text = model_bench.prepare(deck.stem, tmp_path, dict(tokens, **extra)).read_text()
        includes = re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE)
        assert includes[:2] == [tokens["SIGNOFF_HEADER"], tokens["SIGNOFF_NETLIST"]], deck.name
        assert all(pathlib.Path(path).is_absolute() for path in includes)
        assert re.search(r"^\.option gmin=1e-18 num_threads=1", text, re.MULTILINE), deck.name
        assert "set num_threads=1" in text
        assert deck.stem in model_bench.OUTPUTS or deck.stem == "pseudores_iv"


def test_deck_with_a_token_left_fails(tmp_path):
    tokens = kit_files(tmp_path)
    with pytest.raises(model_bench.BenchError, match="MODEL_VOUT_LEVELS"):
        model_bench.prepare("pseudores_iv", tmp_path, tokens)


def test_log_scan():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\n")
    assert model_bench.log_errors(log) == []
    assert model_bench.log_errors(log + "Note: Transient op started\n") == ["Note: Transient op started"]
    assert len(model_bench.log_errors(log + "Error: no such vector i_p\n")) == 1
    assert len(model_bench.log_errors("meas dc v_live failed!\n")) == 1


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "MODEL", tmp_path / "radsil.sv")
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.model_gain(str(tmp_path), str(tmp_path / "radsil.params"))


def test_bench_outside_signoff_fails():
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                         env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
    assert run.stdout == ""
