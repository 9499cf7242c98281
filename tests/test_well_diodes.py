# ----------------------------------------------------------------------------
# test_well_diodes.py  the n-well diodes written from a flat extraction
# ----------------------------------------------------------------------------
"""scripts/well_diodes.py on a small extraction in Magic's format whose wells
are known, and on broken ones."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wells"
sys.path.insert(0, str(ROOT / "scripts"))
import well_diodes  # noqa: E402

MODEL = """* a model file written for the tests
.model other d
+ is = 1
.model sky130_fd_pr__model__parasitic__diode_ps2nw d
+ level = 3.0 ; a comment
+ js = 4.21e-018
.model after d
"""


def test_areas_and_edges_in_um():
    wells = well_diodes.read_wells((CASES / "block_ext.txt").read_text())
    assert sorted(wells) == ["fx", "m1p", "vdd"]
    assert wells["m1p"] == pytest.approx((113.97, 54.3), rel=1e-4)
    assert wells["fx"] == pytest.approx((4.0, 8.0))


def test_ports_with_their_plus_lines():
    assert well_diodes.read_ports((CASES / "block.spice").read_text()) == ["sp", "sn", "vdd", "vss"]


def test_a_diode_on_each_inner_well_only(tmp_path):
    (tmp_path / "model.spice").write_text(MODEL)
    out = tmp_path / "wells.spice"
    status = well_diodes.main([str(CASES / "block_ext.txt"), str(CASES / "block.spice"), str(out),
                               "--model", str(tmp_path / "model.spice"), "--prefix", "x.y."])
    assert status == 0
    text = out.read_text()
    diodes = [line.split() for line in text.splitlines() if line.startswith("dwell_")]
    assert diodes == [
        ["dwell_fx", "0", "x.y.fx", well_diodes.MODEL, "area=4", "pj=8"],
        ["dwell_m1p", "0", "x.y.m1p", well_diodes.MODEL, "area=114", "pj=54.3"],
    ]
    assert "* vdd: a port" in text
    assert ".model sky130_fd_pr__model__parasitic__diode_ps2nw d\n+ level = 3.0\n+ js = 4.21e-018\n" in text
    assert "other" not in text and "after" not in text


def run_broken(tmp_path, ext):
    (tmp_path / "block_ext.txt").write_text(ext)
    (tmp_path / "model.spice").write_text(MODEL)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "well_diodes.py"),
                           str(tmp_path / "block_ext.txt"), str(CASES / "block.spice"),
                           str(tmp_path / "out.spice"), "--model", str(tmp_path / "model.spice"),
                           "--prefix", "x."], capture_output=True, text=True)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace('"fx"', '"w_10_20#"'), "without a label"),
    (lambda t: t.replace("950000", "960000"), "no n-well class"),
    (lambda t: t + 'merge "fx" "m1p"\n', "merge"),
    (lambda t: t.replace(" 10860", ""), "fields"),
    (lambda t: t.replace("scale 1000 1 500000\n", ""), "before scale"),
    (lambda t: "\n".join(l for l in t.splitlines() if l.startswith("node") is False
                         or '"sp"' in l) + "\n", "no well outside"),
])
def test_broken_extractions_fail(tmp_path, change, message):
    run = run_broken(tmp_path, change((CASES / "block_ext.txt").read_text()))
    assert run.returncode == 1
    assert message in run.stderr
    assert not (tmp_path / "out.spice").exists()


def test_a_model_file_without_the_card_fails(tmp_path):
    (tmp_path / "model.spice").write_text(".model other d\n")
    status = well_diodes.main([str(CASES / "block_ext.txt"), str(CASES / "block.spice"),
                               str(tmp_path / "out.spice"), "--model",
                               str(tmp_path / "model.spice"), "--prefix", "x."])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()
