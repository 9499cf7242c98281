# ----------------------------------------------------------------------------
# test_model_defaults.py  committed model parameters against a fresh run
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_defaults.py"
COMMITTED = ROOT / "model" / "radsil_tt.params"


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


def edited(tmp_path, name, change, label="edited"):
    lines = []
    for line in COMMITTED.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == name:
            line = change(fields)
        lines.append(line)
    path = tmp_path / f"{name}_{label}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_file_agrees_with_itself():
    result = run(COMMITTED, COMMITTED)
    assert result.returncode == 0, result.stdout + result.stderr


def test_one_percent_is_within_tolerance(tmp_path):
    path = edited(tmp_path, "cf_p", lambda f: f"cf_p {float(f[1]) * 1.01:.9g}")
    assert run(COMMITTED, path).returncode == 0


def test_a_doubled_capacitor_is_found(tmp_path):
    path = edited(tmp_path, "cf_p", lambda f: f"cf_p {float(f[1]) * 2:.9g}")
    result = run(COMMITTED, path)
    assert result.returncode == 1
    assert "cf_p" in result.stdout


def test_offset_is_judged_in_volts(tmp_path):
    small = edited(tmp_path, "vos", lambda f: "vos 5e-5", "small")
    large = edited(tmp_path, "vos", lambda f: "vos -2e-4", "large")
    assert run(COMMITTED, small).returncode == 0
    assert run(COMMITTED, large).returncode == 1


def test_another_corner_fails(tmp_path):
    path = edited(tmp_path, "corner", lambda f: "corner slow_cold")
    result = run(COMMITTED, path)
    assert result.returncode == 1
    assert "slow_cold" in result.stderr


def test_missing_and_garbled_files_fail(tmp_path):
    assert run(COMMITTED, tmp_path / "absent.params").returncode == 1
    garbled = tmp_path / "garbled.params"
    garbled.write_text(COMMITTED.read_text().replace("cin_p", "cin_p 1 2", 1))
    assert run(COMMITTED, garbled).returncode == 1
