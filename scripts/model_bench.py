#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  model parameters, and the model against the channel
# ----------------------------------------------------------------------------

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402

DECKS   = ROOT / "benches" / "model"
MODEL   = ROOT / "model" / "radsil.sv"
GAIN_TB = ROOT / "model" / "radsil_gain_tb.sv"
WORKERS = 3
VOCM    = 0.7
TABLE_PARTS = 3

# what each deck must leave in the run folder
OUTPUTS = {
    "capfb":        ["capfb.txt"],
    "ota_caps":     ["ota_caps.txt"],
    "ota_open":     ["ota_open.txt", "ota_noise.txt"],
    "ota_offset":   ["ota_offset.txt"],
    "pseudores":    ["pseudores.txt"],
    "channel":      ["channel.txt"],
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"error|failed|transient op", re.IGNORECASE)

# A failed stepping method is followed by the next one; only the transient
# fallback, whose timers are left part charged, or an error voids the point.
STEPPING = re.compile(r"^Warning: (dynamic gmin|true gmin|source) stepping failed$",
                      re.IGNORECASE)
GAIN_LINE = re.compile(r"^gain_db = (\S+)$")


class BenchError(Exception):
    pass


# ============================================================================
# Decks
# ============================================================================

def prepare(name, folder, tokens, run=None):
    """Write a deck into the run folder with its tokens and include paths filled in."""
    source = DECKS / f"{name}.sp"
    text = source.read_text()
    for token, value in tokens.items():
        text = text.replace(token, value)
    left = re.findall(r"\b(?:SIGNOFF|MODEL)_[A-Z_]+\b", text)
    if left:
        raise BenchError(f"{source.name}: {', '.join(sorted(set(left)))} not filled in")

    def absolute(match):
        path = pathlib.Path(match.group(2))
        if not path.is_absolute():
            path = (source.parent / path).resolve()
        if not path.is_file():
            raise BenchError(f"{source.name}: no file {path}")
        return f"{match.group(1)}{path}"

    deck = pathlib.Path(folder) / f"{run or name}.sp"
    deck.write_text(INCLUDE.sub(absolute, text))
    return deck


def log_errors(text):
    """Lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines()
            if ERROR.search(line) and not STEPPING.match(line.strip())]


def simulate(name, folder, tokens, run=None, outputs=None):
    """Run one deck in ngspice; fail on an exit code, an error line or a missing output."""
    run = run or name
    outputs = outputs or OUTPUTS[name]
    deck = prepare(name, folder, tokens, run)
    for output in outputs:
        (pathlib.Path(folder) / output).unlink(missing_ok=True)
    log = pathlib.Path(folder) / f"{run}.log"
    with open(log, "w") as handle:
        ngspice = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                 stdout=handle, stderr=subprocess.STDOUT)
    if ngspice.returncode != 0:
        raise BenchError(f"{run}: ngspice exited with {ngspice.returncode} (see {log})")
    errors = log_errors(log.read_text())
    if errors:
        raise BenchError(f"{run}: ngspice reported {errors[0][:80]!r} (see {log})")
    for output in outputs:
        path = pathlib.Path(folder) / output
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"{run}: wrote no {output} (see {log})")


def vout_levels(low, high, vocm=VOCM):
    """Output levels of the element tables: the clipping levels rounded outwards to
    1 mV, every 0.05 V within 0.1 V of VOCM, every 0.1 V within 0.3 V, and every
    0.3 V beyond."""
    low = math.floor(low * 1000) / 1000
    high = math.ceil(high * 1000) / 1000
    if not low < vocm < high:
        raise BenchError(f"clipping levels {low} V and {high} V do not enclose VOCM")
    offsets = [0, 0.05, 0.1, 0.2, 0.3] + [0.3 * k for k in range(2, 8)]
    inner = sorted({round(vocm + sign * offset, 3) for offset in offsets for sign in (1, -1)})
    levels = [low] + [level for level in inner if low + 0.02 < level < high - 0.02] + [high]
    return levels


def run_decks(folder, header, netlist):
    tokens = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        first = {name: pool.submit(simulate, name, folder, tokens)
                 for name in ("ota_open", "pseudores", "channel")}
        first["ota_open"].result()
        clips = model_params.read_figures(os.path.join(folder, model_params.OTA_OPEN[0]),
                                          model_params.OTA_OPEN[1])
        levels = vout_levels(min(clips["outp_min"], clips["outn_min"]),
                             max(clips["outp_max"], clips["outn_max"]))

        # The tables are the longest run, so their levels are shared out
        # between parallel runs and joined afterwards.
        parts = []
        for part in range(TABLE_PARTS):
            run = f"pseudores_iv_{part + 1}"
            table_tokens = dict(tokens, MODEL_TABLE=f"{run}.txt", MODEL_VOUT_LEVELS=" ".join(
                f"{level:.3f}" for level in levels[part::TABLE_PARTS]))
            parts.append(pool.submit(simulate, "pseudores_iv", folder, table_tokens,
                                     run, [f"{run}.txt"]))
        rest = [pool.submit(simulate, name, folder, tokens)
                for name in ("ota_caps", "capfb", "ota_offset")]
        for future in list(first.values()) + parts + rest:
            future.result()

    with open(os.path.join(folder, model_params.TABLES[0]), "w") as table:
        for part in range(TABLE_PARTS):
            table.write(pathlib.Path(folder, f"pseudores_iv_{part + 1}.txt").read_text())


# ============================================================================
# Model
# ============================================================================

def model_gain(folder, params):
    """Compile and run the gain testbench; return its one gain_db figure."""
    for source in (MODEL, GAIN_TB):
        if not source.is_file():
            raise BenchError(f"{os.path.relpath(source, ROOT)} is missing, so the model gain can't be run")
    image = os.path.join(folder, "gain.vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", image, str(MODEL), str(GAIN_TB)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog exited with {compile_run.returncode}: "
                         f"{(compile_run.stdout + compile_run.stderr).strip()[-400:]}")
    run = subprocess.run(["vvp", "-n", image, f"+radsil_params={params}"], cwd=folder,
                         capture_output=True, text=True)
    pathlib.Path(folder, "gain_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} (see gain_tb.log)")
    values = [match.group(1) for match in map(GAIN_LINE.match, run.stdout.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"the gain testbench printed {len(values)} gain_db lines, not one")
    if re.search(r"fatal|error", run.stdout + run.stderr, re.IGNORECASE):
        raise BenchError("the gain testbench reported an error (see gain_tb.log)")
    return model_params.number(values[0], "gain testbench")


# ============================================================================
# Main
# ============================================================================

def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
        folder = os.environ["SIGNOFF_DIR"]
        pathlib.Path(folder, ".spiceinit").write_text(SPICEINIT)

        run_decks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

        extraction = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_params.py"),
                                     folder], capture_output=True, text=True)
        if extraction.returncode != 0:
            raise BenchError(extraction.stderr.strip() or "model_params.py failed")
        params_path = os.path.join(folder, "radsil.params")
        params, _ = model_params.read_params(params_path)
        channel = model_params.read_figures(os.path.join(folder, "channel.txt"),
                                            ["channel_gain_db", "channel_loop_gain_db"])

        loop_gain = model_params.loop_gain_db(params)
        figures = [
            ("channel_gain_db", channel["channel_gain_db"]),
            ("loop_gain_db", loop_gain),
            ("channel_loop_gain_db", channel["channel_loop_gain_db"]),
            ("loop_gain_error_db", abs(loop_gain - channel["channel_loop_gain_db"])),
            ("cin_p_pf", params["cin_p"] * 1e12),
            ("cf_p_pf", params["cf_p"] * 1e12),
            ("a100_db", 20 * math.log10(params["a100_mag"])),
            ("hold_ms", params["t_hold"] * 1e3),
            ("v_live_v", params["v_live"]),
        ]
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()

        gain = model_gain(folder, params_path)
        print(f"gain_db = {gain:.6g}")
        print(f"gain_error_db = {abs(gain - channel['channel_gain_db']):.6g}")
    except (OSError, BenchError, model_params.ParamsError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
