# ----------------------------------------------------------------------------
# test_benches.py  the channel benches' measurements on stand-ins
# ----------------------------------------------------------------------------
"""Each bench runs unchanged on a behavioural stand-in whose figures are known.

The stand-ins replace netlist/radsil.spice in a scratch copy of the project,
so what is tested is the bench's own measurement: stimulus, probes and the
arithmetic of its .control block.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STANDINS = ROOT / "tests" / "cases" / "standins"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")

GAIN, FLOW, FHIGH, GCM, VOS = 100.0, 0.3, 20e3, 0.01, 5e-3


def simulate(deck):
    """Run a deck in batch mode and return every 'name = number' line, in order."""
    (deck.parent / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return [(m.group(1), float(m.group(2)))
            for m in map(FIGURE.match, run.stdout.splitlines()) if m]


def prepare(tmp_path, bench, standin, params):
    """Copy a bench beside a stand-in channel, with overrides after its .param lines."""
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "radsil.spice").write_text(standin)
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace("\n.end\n", f"\n{params}\n.end\n")
    deck = tmp_path / "benches" / f"{bench}.sp"
    deck.parent.mkdir(exist_ok=True)
    deck.write_text(f"{title}\n.param vdd=1.8\n{body}")
    return deck


def run_bench(tmp_path, bench, params=""):
    standin = (STANDINS / "channel.spice").read_text() + (STANDINS / "loop.spice").read_text()
    return dict(simulate(prepare(tmp_path, bench, standin, params)))


def bandpass(f):
    return GAIN * (f / FLOW) / math.hypot(1, f / FLOW) / math.hypot(1, f / FHIGH)


def test_ac(tmp_path):
    figures = run_bench(tmp_path, "ac")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(bandpass(100)), abs=0.01)
    assert figures["f_low_hz"] == pytest.approx(FLOW, rel=0.02)
    assert figures["f_high_hz"] == pytest.approx(FHIGH, rel=0.02)


def read_curve(path, columns):
    lines = path.read_text().splitlines()
    assert lines[0].split() == columns
    return np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])


def test_ac_writes_its_curve(tmp_path):
    run_bench(tmp_path, "ac")
    curve = read_curve(tmp_path / "benches" / "ac_curve.txt", ["frequency", "gain"])
    for frequency in (FLOW, 100, FHIGH, 1e5):
        expected = 20 * math.log10(bandpass(frequency))
        assert np.interp(math.log(frequency), np.log(curve[:, 0]), curve[:, 1]) == pytest.approx(expected, abs=0.05)


def test_ac_halved_gain(tmp_path):
    figures = run_bench(tmp_path, "ac", ".param gain=50")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(bandpass(100) / 2), abs=0.01)


def test_function(tmp_path):
    figures = run_bench(tmp_path, "function")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(bandpass(100)), abs=0.05)


def test_offset_both_signs(tmp_path):
    (tmp_path / "plus").mkdir()
    figures = run_bench(tmp_path / "plus", "offset")
    assert figures["vos_out_mv"] == pytest.approx(VOS * 1e3, rel=1e-3)
    assert figures["out_cm_v"] == pytest.approx(0.7, abs=1e-6)
    (tmp_path / "minus").mkdir()
    figures = run_bench(tmp_path / "minus", "offset", ".param vos=-12m")
    assert figures["vos_out_mv"] == pytest.approx(12.0, rel=1e-3)


def test_cmrr(tmp_path):
    figures = run_bench(tmp_path, "cmrr")
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(bandpass(50) / GCM), abs=0.05)
    assert figures["adm_db"] == pytest.approx(20 * math.log10(bandpass(50)), abs=0.05)


def test_cmrr_worse_common_mode(tmp_path):
    figures = run_bench(tmp_path, "cmrr", ".param gcm=0.1")
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(bandpass(50) / 0.1), abs=0.05)


def run_noise(tmp_path, params=""):
    standin = "".join((STANDINS / name).read_text() for name in ("channel.spice", "loop.spice", "probe.spice"))
    return dict(simulate(prepare(tmp_path, "noise", standin, ".param cin=40p\n" + params)))


def element_noise(rpr, cin, kelvin=300.15):
    # both halves' 4kT/RPR through CIN, integrated from 1 Hz to 500 Hz
    return math.sqrt(4 * 1.380649e-23 * kelvin * 2 / rpr * (1 - 1 / 500) / (4 * math.pi**2 * cin**2))


SOURCES = math.sqrt(4 * 1.380649e-23 * 300.15 * 20e3 * (500 - 1))


def test_noise_of_the_sources_and_elements(tmp_path):
    # the stand-in is noiseless but for the two 10 kohm electrodes
    figures = run_noise(tmp_path)
    assert figures["rpr_ohm"] == pytest.approx(1e12, rel=1e-3)
    assert figures["cin_pf"] == pytest.approx(40, rel=1e-3)
    assert figures["vn_kit_uvrms"] == pytest.approx(SOURCES * 1e6, rel=0.01)
    assert figures["vn_elements_uvrms"] == pytest.approx(element_noise(1e12, 40e-12) * 1e6, rel=0.01)
    assert figures["vn_in_uvrms"] == pytest.approx(math.hypot(SOURCES, element_noise(1e12, 40e-12)) * 1e6, rel=0.01)


def test_noise_elements_scale_with_rpr_and_cin(tmp_path):
    figures = run_noise(tmp_path, ".param rpr=4e12 cin=20p")
    assert figures["rpr_ohm"] == pytest.approx(4e12, rel=1e-3)
    assert figures["vn_elements_uvrms"] == pytest.approx(element_noise(4e12, 20e-12) * 1e6, rel=0.01)


def test_noise_writes_its_density(tmp_path):
    run_noise(tmp_path)
    curve = read_curve(tmp_path / "benches" / "noise_curve.txt", ["frequency", "inoise_spectrum"])
    frequency = curve[:, 0]
    sources = 4 * 1.380649e-23 * 300.15 * 20e3
    elements = 4 * 1.380649e-23 * 300.15 * 2e-12 / (2 * np.pi * frequency * 40e-12) ** 2
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(500)
    assert curve[:, 1] == pytest.approx(np.sqrt(sources + elements), rel=0.01)


def loop_margin(gain, pole1, pole2):
    f = np.logspace(0, 9, 200001)
    t = gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
    crossing = np.nonzero(np.abs(t) < 1)[0][0]
    return 180 + np.degrees(np.angle(t[crossing])), f[crossing]


@pytest.mark.parametrize("params", ["", ".param adm=300 acm=1000 pd2=50k pc2=500k"])
def test_stb_both_loops(tmp_path, params):
    values = {"adm": 1000, "pd1": 100, "pd2": 200e3, "acm": 300, "pc1": 1e3, "pc2": 2e6}
    for name, value in re.findall(r"(\w+)=([\w.]+)", params):
        values[name] = float(value.replace("k", "e3"))
    figures = run_bench(tmp_path, "stb", params)
    pm, ugf = loop_margin(values["adm"], values["pd1"], values["pd2"])
    cmfb_pm, cmfb_ugf = loop_margin(values["acm"], values["pc1"], values["pc2"])
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert figures["cmfb_pm_deg"] == pytest.approx(cmfb_pm, abs=0.5)
    assert figures["cmfb_ugf_hz"] == pytest.approx(cmfb_ugf, rel=0.02)


def test_ac_corner_outside_the_sweep_prints_no_figure(tmp_path):
    figures = run_bench(tmp_path, "ac", ".param fhigh=1e8")
    assert "f_high_hz" not in figures
    assert figures["f_low_hz"] == pytest.approx(FLOW, rel=0.02)


def test_stb_loop_below_unity_prints_no_margin(tmp_path):
    figures = run_bench(tmp_path, "stb", ".param adm=0.5")
    assert "pm_deg" not in figures
    assert "ugf_hz" not in figures


def test_supply(tmp_path):
    figures = run_bench(tmp_path, "supply", ".param rsupply=18k")
    assert figures["idd_ua"] == pytest.approx(1.8 / 18e3 * 1e6, rel=1e-3)
    assert figures["hold_clear_ms"] == pytest.approx(25.0, abs=0.05)


def test_supply_window_after_a_late_hold(tmp_path):
    figures = run_bench(tmp_path, "supply", ".param thold=41m")
    assert figures["hold_clear_ms"] == pytest.approx(4.0, abs=0.05)


def test_dip_hold_gain_and_offset(tmp_path):
    # case 1 dips from 35 ms to 35.12 ms; the stand-in re-arms at 35.05 ms
    figures = run_bench(tmp_path, "dip", ".param flow=50 vos=-7m trearm=35.05m thold=18.13m")
    gain = GAIN * 2 / math.sqrt(5) / math.hypot(1, 100 / FHIGH)
    assert figures["rearm_ms"] == pytest.approx(0.05, abs=0.02)
    assert figures["hold_ms"] == pytest.approx(18.06, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert figures["vos_out_mv"] == pytest.approx(7.0, abs=0.5)


def test_dip_case_two_is_longer(tmp_path):
    # case 2 holds the supply at 0 V for 1 ms, so its dip ends at 36.02 ms
    figures = run_bench(tmp_path, "dip", ".param dipcase=2 flow=50 trearm=36.52m thold=10m")
    assert figures["rearm_ms"] == pytest.approx(1.52, abs=0.05)
    assert figures["hold_ms"] == pytest.approx(10.5, abs=0.05)


def test_dip_without_a_new_hold_prints_no_hold(tmp_path):
    figures = run_bench(tmp_path, "dip", ".param flow=50")
    assert "hold_ms" not in figures
    assert "rearm_ms" not in figures


def test_detector_trips_both_ways(tmp_path):
    figures = run_bench(tmp_path, "detector", ".param vfall=1.3 vrise=1.42")
    assert figures["trip_v"] == pytest.approx(1.3, abs=0.003)
    assert figures["rise_v"] == pytest.approx(1.42, abs=0.003)
    assert figures["hysteresis_mv"] == pytest.approx(120, abs=5)


def test_detector_other_trips(tmp_path):
    figures = run_bench(tmp_path, "detector", ".param vfall=1.15 vrise=1.2")
    assert figures["trip_v"] == pytest.approx(1.15, abs=0.003)
    assert figures["hysteresis_mv"] == pytest.approx(50, abs=5)


def test_detector_without_a_trip_prints_none(tmp_path):
    figures = run_bench(tmp_path, "detector")
    assert "trip_v" not in figures


def test_ripple_without_restores(tmp_path):
    figures = run_bench(tmp_path, "ripple", ".param thold=10m vfall=1.4 vrise=1.45")
    assert figures["restores"] == 0
    assert figures["ripple_min"] == pytest.approx(1.775, abs=0.002)
    assert figures["droop_min"] == pytest.approx(1.7, abs=0.002)


def test_ripple_droop_restores_once(tmp_path):
    # the bench's droop takes the supply from 1.8 V to 1.7 V
    figures = run_bench(tmp_path, "ripple", ".param thold=10m vfall=1.72 vrise=1.75")
    assert figures["restores"] == 1


def test_ripple_counts_each_cycle(tmp_path):
    # ten cycles reach 1.775 V, under the trip, and the droop one more
    figures = run_bench(tmp_path, "ripple", ".param thold=10m vfall=1.78 vrise=1.78")
    assert figures["restores"] == 11


def test_restore_gain_and_offset(tmp_path):
    # a corner at 50 Hz lets the step die out before the last two periods
    figures = run_bench(tmp_path, "restore", ".param flow=50 vos=-7m")
    gain = GAIN * 2 / math.sqrt(5) / math.hypot(1, 100 / FHIGH)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert figures["vos_out_mv"] == pytest.approx(7.0, abs=0.5)


def test_restore_writes_its_record(tmp_path):
    run_bench(tmp_path, "restore", ".param flow=50 vos=-7m")
    columns = ["time", "v(srcp)", "v(srcn)", "v(en)", "v(outp)", "v(outn)"]
    record = read_curve(tmp_path / "benches" / "restore.txt", columns)
    time, inp, inn, enable, outp, outn = record.T
    before, after = time < 0.9e-3, (time > 1.1e-3) & (time < 39e-3)
    assert (inp - inn)[before] == pytest.approx(0.2, abs=1e-6)
    assert (inp - inn)[after] == pytest.approx(0.4, abs=1e-6)
    low = time[enable < 0.9]
    assert low[0] == pytest.approx(3e-3, abs=2e-5) and low[-1] == pytest.approx(3.01e-3, abs=2e-5)
    # the stand-in's offset is OUTP - OUTN = -7 mV, so the sign of each output
    # shows; the mean is over the last five periods of the sine
    last = (time > 53e-3) & (time <= 103e-3)
    assert np.mean((outp - outn)[last]) == pytest.approx(-7e-3, abs=0.5e-3)


def run_startup(tmp_path, params=""):
    standin = (STANDINS / "startup.spice").read_text()
    return dict(simulate(prepare(tmp_path, "startup", standin, params)))


def test_startup_common_mode_is_later(tmp_path):
    figures = run_startup(tmp_path)
    assert figures["settle_ramp_us"] == pytest.approx(10 + 50 * math.log(0.7 / 0.02), abs=5)
    assert figures["settle_en_us"] == pytest.approx(50 * math.log(0.2 / 0.02), abs=5)
    assert figures["settle_us"] == pytest.approx(figures["settle_ramp_us"], abs=1e-6)
    assert figures["icore_ua"] == pytest.approx(1.0, rel=1e-3)


def test_startup_release_inside_the_band(tmp_path):
    figures = run_startup(tmp_path)
    assert figures["release_cm_mv"] == pytest.approx(5.0, abs=0.2)
    assert figures["release_ms"] == pytest.approx(20.0, abs=0.01)


def test_startup_release_outside_the_band_sets_the_settling(tmp_path):
    figures = run_startup(tmp_path, ".param bump=30m trelease=25m")
    assert figures["release_cm_mv"] == pytest.approx(30.0, abs=0.5)
    late = 25e-3 + 50e-6 * math.log(30 / 20) - 1.05e-3
    assert figures["settle_en_us"] == pytest.approx(late * 1e6, abs=6)
    assert figures["settle_us"] == pytest.approx(figures["settle_en_us"], abs=1e-6)


def test_startup_core_is_later(tmp_path):
    figures = run_startup(tmp_path, ".param tcore=100u tcm=10u")
    assert figures["settle_ramp_us"] == pytest.approx(10 + 100 * math.log(10), abs=5)
    assert figures["settle_en_us"] == pytest.approx(100 * math.log(10), abs=5)
    assert figures["settle_us"] == pytest.approx(figures["settle_ramp_us"], abs=1e-6)


def run_block(tmp_path, bench, standin, params=""):
    deck = prepare(tmp_path, bench, "", params)
    # the kit's client diodes of the deck become resistors of the stand-in
    text = deck.read_text().replace("sky130_fd_pr__pfet_01v8 L=2 W=4", "pdiode")
    text = re.sub(r"\+ ad=1\.16.*\n", "", text)
    text = text.replace(".option", f".include {STANDINS / standin}\n"
                        ".subckt pdiode d g s b nf=1\nr1 d s 1meg noisy=0\n.ends\n.option", 1)
    deck.write_text(text)
    figures = {}
    for name, value in simulate(deck):
        figures.setdefault(name, []).append(value)
    return figures


def test_pseudores_both_halves_and_hold(tmp_path):
    figures = run_block(tmp_path, "pseudores", "pseudores.spice")
    assert sorted(figures["rpr_ohm"]) == pytest.approx([5e12, 1e13], rel=1e-3)
    assert sorted(figures["restore_ohm"]) == pytest.approx([2e7, 4e7], rel=1e-3)
    assert figures["hold_ms"] == pytest.approx([9.0], abs=0.05)
    assert figures["replica_na"] == pytest.approx([40.0], rel=1e-3)
    assert figures["out_load_ohm"] == pytest.approx([3e12], rel=1e-3)


def test_pseudores_longer_hold(tmp_path):
    figures = run_block(tmp_path, "pseudores", "pseudores.spice", ".param hold=21m rpr=3e11 rout=5e9")
    assert figures["hold_ms"] == pytest.approx([21.0], abs=0.05)
    assert min(figures["rpr_ohm"]) == pytest.approx(3e11, rel=1e-3)
    assert figures["out_load_ohm"] == pytest.approx([5e9], rel=1e-3)


PDK_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
PAIR_P = "xa.xm1.msky130_fd_pr__pfet_01v8_lvt"
PAIR_N = "xb.xm2.msky130_fd_pr__nfet_01v8"


def expected_margins(tmp_path, params):
    deck = tmp_path / "probe.sp"
    deck.write_text(f"""probe
.lib {PDK_LIB} tt
.include {STANDINS / 'headroom.spice'}
{params}
xdut elp eln outp outn vocm en vdd 0 radsil
vdd vdd 0 1.8
.control
op
let mp = (abs(@m.xdut.xloop.{PAIR_P}[vds]) - abs(@m.xdut.xloop.{PAIR_P}[vdsat])) * 1000
let mn = (abs(@m.xdut.xloop.{PAIR_N}[vds]) - abs(@m.xdut.xloop.{PAIR_N}[vdsat])) * 1000
print mp mn
.endc
.end
""")
    figures = dict(simulate(deck))
    return figures["mp"], figures["mn"]


def run_op(tmp_path, params):
    deck = prepare(tmp_path, "op", (STANDINS / "headroom.spice").read_text(), params)
    text = deck.read_text()
    lists = {"ota": PAIR_P, "cmfb": PAIR_N, "bias": PAIR_P, "pr": PAIR_N}
    for name, device in lists.items():
        text, count = re.subn(rf"^set {name} = \(.*\)$", f"set {name} = ( {device} )", text, flags=re.M)
        assert count == 1, f"op.sp has no device list {name}"
    deck.write_text(text.replace(".param vdd=1.8\n", f".param vdd=1.8\n.lib {PDK_LIB} tt\n", 1))
    return dict(simulate(deck))


@pytest.mark.parametrize("params", [".param vda=0.6 vdb=0.8", ".param vda=1.6 vdb=0.3",
                                    ".param vda=1.75 vdb=0.8"])
def test_op_picks_the_least_margin_in_either_order(tmp_path, params):
    (tmp_path / "expected").mkdir()
    margin_p, margin_n = expected_margins(tmp_path / "expected", params)
    (tmp_path / "bench").mkdir()
    figures = run_op(tmp_path / "bench", params)
    assert figures["margin_min_mv"] == pytest.approx(min(margin_p, margin_n), abs=0.01)
    assert abs(margin_p - margin_n) > 20


# ============================================================================
# Block benches
# ============================================================================

def run_blocks(tmp_path, bench, standin, params="", kit=False):
    deck = prepare(tmp_path, f"blocks/{bench}", "", params)
    head = f".include {STANDINS / standin}\n"
    if kit:
        head = f".lib {PDK_LIB} tt\n" + head
    deck.write_text(deck.read_text().replace(".option", head + ".option", 1))
    return dict(simulate(deck))


def loop_gain_db(gain, pole1, pole2, f):
    return 20 * math.log10(gain / abs((1 + 1j * f / pole1) * (1 + 1j * f / pole2)))


@pytest.mark.parametrize("params", ["", ".param adm=300 acm=1000 pd2=50k pc1=3 pc2=500k"])
def test_cmfb_both_loops(tmp_path, params):
    values = {"adm": 1000, "pd1": 100, "pd2": 200e3, "acm": 300, "pc1": 1e3, "pc2": 2e6}
    for name, value in re.findall(r"(\w+)=([\w.]+)", params):
        values[name] = float(value.replace("k", "e3"))
    figures = run_blocks(tmp_path, "cmfb", "loops.spice", params)
    pm, ugf = loop_margin(values["adm"], values["pd1"], values["pd2"])
    cmfb_pm, cmfb_ugf = loop_margin(values["acm"], values["pc1"], values["pc2"])
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert figures["cmfb_pm_deg"] == pytest.approx(cmfb_pm, abs=0.5)
    assert figures["cmfb_ugf_hz"] == pytest.approx(cmfb_ugf, rel=0.02)
    assert figures["loop_gain_db"] == pytest.approx(
        loop_gain_db(values["adm"], values["pd1"], values["pd2"], 100), abs=0.05)
    assert figures["cmfb_loop_gain_db"] == pytest.approx(
        loop_gain_db(values["acm"], values["pc1"], values["pc2"], 1), abs=0.05)


# The stand-in's gain is GM times RO and RLOAD in parallel, into the bench's
# 5 pF and 15 fF and the stand-in's CF of 0.4 pF.
@pytest.mark.parametrize("params, rload", [(".param vda=1.3", 1e9), (".param rload=1e16 vdb=0.15", 1e16)])
def test_ota_loaded_gain(tmp_path, params, rload):
    figures = run_blocks(tmp_path, "ota", "ota.spice", params, kit=True)
    gm, ro, load = 10e-6, 1e9, 5e-12 + 15e-15 + 0.4e-12
    gain = gm / (1 / ro + 1 / rload)
    pole = 1 / (2 * math.pi * load / (1 / ro + 1 / rload))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["ol_gain_100hz_db"] == pytest.approx(
        20 * math.log10(gain / abs(1 + 1j * 100 / pole)), abs=0.02)
    assert figures["ugf_hz"] == pytest.approx(gm / (2 * math.pi * load), rel=0.02)
    assert figures["idd_ua"] == pytest.approx(1.8 / 180e3 * 1e6, rel=1e-3)
    assert not any(name.startswith("margin_") for name in figures)


# ============================================================================
# Pulse, distortion and restore with a signal
# ============================================================================

# The stand-in starts from rest under the benches' power-up, so its filters
# are set to their settled state, its common-mode path is left out and its
# second hold is put beyond the runs.
SETTLED = ".param gcm=0 trearm=100\n.ic v(xdut.dif)=0.2 v(xdut.hpd)=0\n"

# the pulse's 1 ms edges and 39 ms top, squared and integrated
PULSE_SQUARE_S = 0.039 + 2 * 1e-3 / 3


def highpass_shift_mv(amp):
    """Mean output of the stand-in's high-pass 0.5 s to 0.95 s after the pulse starts."""
    tau = 1 / (2 * math.pi * FLOW)
    s = np.linspace(1.0, 1.041, 41001)
    x = np.interp(s, [1.0, 1.001, 1.040, 1.041], [0, amp, amp, 0])
    held = np.trapezoid(x * np.exp((s - 1.041) / tau), s) / tau
    mean = -held * tau / 0.45 * (math.exp(-(1.5 - 1.041) / tau) - math.exp(-(1.95 - 1.041) / tau))
    return GAIN * mean * 1e3


@pytest.mark.parametrize("rect", [3361.0, -3361.0])
def test_pulse_keeps_the_rectified_share_alone(tmp_path, rect):
    figures = run_bench(tmp_path, "pulse", SETTLED + f".param rect={rect}")
    full, tenth = rect * PULSE_SQUARE_S * 5e-3 ** 2 * 1e3, rect * PULSE_SQUARE_S * 0.5e-3 ** 2 * 1e3
    assert figures["shift_mv"] == pytest.approx(highpass_shift_mv(5e-3) + full, rel=0.01)
    assert figures["linear_mv"] == pytest.approx(10 * (highpass_shift_mv(0.5e-3) + tenth), rel=0.01)
    assert figures["nonlinear_mv"] == pytest.approx(abs(full - 10 * tenth), rel=0.01)
    assert figures["null_mv"] < 1e-3


def test_pulse_of_a_linear_channel_shows_no_shift(tmp_path):
    figures = run_bench(tmp_path, "pulse", SETTLED)
    assert figures["nonlinear_mv"] < 1e-3
    assert figures["pulse_out_mv"] == pytest.approx(500 * 0.97, rel=0.03)


def test_pulse_with_a_late_hold_is_void(tmp_path):
    figures = run_bench(tmp_path, "pulse", SETTLED + ".param trearm=1.2")
    assert figures["nonlinear_mv"] == 1e6


# the stand-in's first high-pass at 0.01 Hz leaves the 2.5 mV amplitude whole
THD_Y = 2.5e-3


@pytest.mark.parametrize("params, expected_pct", [
    (".param flow=0.01 a2=4", 4 * THD_Y / 2 * 100),
    (".param flow=0.01 a3=320", 320 * THD_Y ** 2 / 4 / (1 + 3 * 320 * THD_Y ** 2 / 4) * 100),
])
def test_thd_of_a_known_distortion(tmp_path, params, expected_pct):
    figures = run_bench(tmp_path, "thd", SETTLED + params)
    for frequency in ("1hz", "10hz"):
        assert figures[f"thd_{frequency}_pct"] == pytest.approx(expected_pct, rel=0.02)
        assert figures[f"out_{frequency}_mv"] == pytest.approx(GAIN * THD_Y * 1e3, rel=0.01)
        assert figures[f"null_{frequency}_pct"] < 1e-4
        assert figures[f"mid_{frequency}_pct"] < expected_pct / 20


def test_thd_of_a_linear_channel_is_at_the_floor(tmp_path):
    figures = run_bench(tmp_path, "thd", SETTLED + ".param flow=0.01")
    assert figures["thd_1hz_pct"] < 1e-3
    assert figures["thd_10hz_pct"] < 1e-3


@pytest.mark.parametrize("vos", [-7e-3, 3e-3])
def test_release_offset_over_whole_periods(tmp_path, vos):
    figures = run_bench(tmp_path, "release", SETTLED + f".param flow=0.01 vos={vos}")
    assert figures["vos_out_mv"] == pytest.approx(abs(vos) * 1e3, abs=0.02)
    assert figures["null_mv"] == pytest.approx(abs(vos) * 1e3, abs=0.02)


def test_release_hold_after_en(tmp_path):
    # EN rises at 0.61 s and the stand-in holds 5 ms from there, in the run
    # without the pulse too, which voids the figure
    figures = run_bench(tmp_path, "release", SETTLED + ".param flow=0.01 trearm=0.61 thold=5m")
    assert figures["hold_ms"] == pytest.approx(5.0, abs=0.2)
    assert figures["vos_out_mv"] == 1e6


def test_thd_with_a_hold_under_the_sine_is_void(tmp_path):
    # a second hold at 2 s falls in the 1 Hz run alone, which ends at 5.5 s
    figures = run_bench(tmp_path, "thd", SETTLED + ".param flow=0.01 a2=4 trearm=2")
    assert figures["thd_1hz_pct"] == 1e6
    assert figures["thd_10hz_pct"] == pytest.approx(0.5, rel=0.02)


def run_wells(tmp_path, wells):
    """The wells bench on the stand-in, with a wells include written here."""
    standin = (STANDINS / "channel.spice").read_text() + (STANDINS / "loop.spice").read_text()
    deck = prepare(tmp_path, "wells", standin, "")
    if wells is not None:
        (tmp_path / "build" / "wells").mkdir(parents=True)
        (tmp_path / "build" / "wells" / "radsil_pseudores.spice").write_text(wells)
    return deck


def test_wells_gain_and_offset(tmp_path):
    # a diode on a node of the stand-in's hierarchy, which loads nothing
    deck = run_wells(tmp_path, ".model dw d is=1e-15\n"
                               "dwell_m1p 0 xdut.xloop.xpr.m1p dw area=114 pj=54.3\n")
    figures = dict(simulate(deck))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(bandpass(100)), abs=0.01)
    assert figures["vos_out_mv"] == pytest.approx(VOS * 1e3, rel=1e-3)


def test_wells_without_its_include_gives_no_figure(tmp_path):
    deck = run_wells(tmp_path, None)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                         capture_output=True, text=True, timeout=300)
    assert "gain_db" not in run.stdout
