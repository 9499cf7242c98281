# ----------------------------------------------------------------------------
# test_netlists.py  built netlists and bench decks keep the project's rules
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "xschem"

PORTS = {
    "radsil_ota":       "inp inn outp outn cmc ib vdd vss",
    "radsil_cmfb":      "outp outn vocm cmc ib vdd vss",
    "radsil_capfb":     "elp eln sp sn outp outn",
    "radsil_pseudores": "sp sn outp outn vocm ib en vdd vss",
    "radsil_bias":      "en ib_ota ib_cmfb ib_pr vdd vss",
}
DECKS = sorted((ROOT / "benches").rglob("*.sp"))


def instances(text):
    """Join continuation lines and return the instance lines."""
    joined = re.sub(r"\n\+", " ", text)
    return [line for line in joined.splitlines() if line[:1].upper() == "X"]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_ports_follow_the_block_table(cell):
    text = (BUILT / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    assert match, f"{cell} has no .subckt line"
    assert match.group(1).split() == PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_transistor_has_junction_areas(cell):
    for line in instances((BUILT / f"{cell}.spice").read_text()):
        if re.search(r"sky130_fd_pr__[np]fet", line):
            for key in ("ad=", "as=", "pd=", "ps="):
                assert key in line, f"{cell}: {line.split()[0]} has no {key}"


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_kit_copies_draw_their_own_mismatch(cell):
    for line in instances((BUILT / f"{cell}.spice").read_text()):
        copies = re.search(r"\bm=(\S+)", line)
        if copies and copies.group(1) != "1":
            assert f"mult={copies.group(1)}" in line, f"{cell}: {line.split()[0]}"


def test_channel_puts_no_m_on_its_own_cells():
    for line in instances((ROOT / "netlist" / "radsil.spice").read_text()):
        if re.search(r"\bradsil_\w+\s*$", line.split(" m=")[0]):
            assert not re.search(r"\bm\s*=", line), line


def test_the_channel_lists_every_block():
    text = (ROOT / "netlist" / "radsil.spice").read_text()
    for cell in PORTS:
        assert re.search(rf"^x\w+ .* {cell}\s*$", text, re.M), cell


def with_includes(deck):
    """The deck's text with the project files that it includes read in."""
    text = deck.read_text()
    for name in re.findall(r"^\.include\s+(\S+)", text, re.M):
        path = deck.parent / name
        if path.is_file() and path.suffix == ".spice" and ROOT / "benches" in path.resolve().parents:
            text += "\n" + path.read_text()
    return text


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_decks_set_gmin_and_one_thread(deck):
    text = with_includes(deck)
    gmin = re.search(r"^\.option.*\bgmin=(\S+)", text, re.M)
    assert gmin and float(gmin.group(1)) <= 1e-18
    assert re.search(r"^\.option.*\bnum_threads=1\b", text, re.M)
    assert re.search(r"^set num_threads=1$", text, re.M)
