#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  curves of the datasheet from bench outputs
# ----------------------------------------------------------------------------
"""A RUN is a signoff run folder, whose spec/BENCH/CORNER/ holds what the bench
wrote. Single-corner runs each leave one corner, so several may be given, and
each corner must be found in exactly one of them.
"""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

# 800 x 500 pixels
SIZE = (8.0, 5.0)
DPI = 100

AC_COLUMNS = ["frequency", "gain"]
NOISE_COLUMNS = ["frequency", "inoise_spectrum"]
RESTORE_COLUMNS = ["time", "v(srcp)", "v(srcn)", "v(en)", "v(outp)", "v(outn)"]
RECORD_COLUMNS = ["time", "elp", "eln", "outp", "outn", "en", "restore"]
LEAST_LINES = 10


class PlotError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def read_columns(path, columns):
    """Return {name: array} of a file whose first line names exactly these columns."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split() != columns:
        raise PlotError(f"{path}: the first line does not name the columns {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, not {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numbers: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < LEAST_LINES:
        raise PlotError(f"{path}: {len(rows)} data lines")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path}: {columns[0]} runs backwards")
    return {name: data[:, index] for index, name in enumerate(columns)}


def corner_files(runs, bench, name):
    """The file NAME of each corner's run of BENCH, one run folder each."""
    files = {}
    for corner in CORNERS:
        found = [run / "spec" / bench / corner / name for run in runs]
        found = [path for path in found if path.is_file()]
        if not found:
            places = ", ".join(str(run / "spec" / bench / corner) for run in runs)
            raise PlotError(f"no {name} of {bench} at {corner} in {places}")
        if len(found) > 1:
            raise PlotError(f"{name} of {bench} at {corner} is in {len(found)} run folders")
        files[corner] = found[0]
    return files


# ============================================================================
# Curves
# ============================================================================

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, list(axes[:, 0])


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def plot_gain(runs, out):
    fig, (axis,) = figure()
    for corner, path in corner_files(runs, "ac", "ac_curve.txt").items():
        curve = read_columns(path, AC_COLUMNS)
        axis.semilogx(curve["frequency"], curve["gain"], color=COLOURS[corner], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain OUTP - OUTN over ELP - ELN (dB)")
    axis.set_ylim(-20, 45)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(fig, out)


def plot_noise(runs, out):
    fig, (axis,) = figure()
    for corner, path in corner_files(runs, "noise", "noise_curve.txt").items():
        curve = read_columns(path, NOISE_COLUMNS)
        axis.loglog(curve["frequency"], curve["inoise_spectrum"] * 1e9, color=COLOURS[corner], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(fig, out)


def plot_restore(runs, out):
    fig, (upper, lower) = figure(2)
    for corner, path in corner_files(runs, "restore", "restore.txt").items():
        record = read_columns(path, RESTORE_COLUMNS)
        time = record["time"] * 1e3
        if corner == CORNERS[0]:
            upper.plot(time, (record["v(srcp)"] - record["v(srcn)"]) * 1e3, color="black")
            low = time[record["v(en)"] < 0.5 * record["v(en)"].max()]
            if not low.size:
                raise PlotError(f"{path}: EN never falls")
            for axis in (upper, lower):
                axis.axvline(low[0], color="grey", linestyle=":")
            upper.annotate("EN low", (low[0], 0.5), xycoords=("data", "axes fraction"),
                           xytext=(4, 0), textcoords="offset points", color="grey")
        lower.plot(time, record["v(outp)"], color=COLOURS[corner], label=f"OUTP {corner}")
        lower.plot(time, record["v(outn)"], color=COLOURS[corner], linestyle="--", label=f"OUTN {corner}")
    upper.set_ylabel("ELP - ELN (mV)")
    lower.set_ylabel("Output (V)")
    lower.set_xlabel("Time (ms)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    lower.legend(ncol=3, fontsize="small", loc="upper center")
    save(fig, out)


def restore_spans(time, restore):
    """(start, stop) of each stretch of the record with the restore on."""
    on = np.concatenate(([0], (restore > 0.5).astype(int), [0]))
    changes = np.flatnonzero(np.diff(on))
    last = len(time) - 1
    return [(time[start], time[min(stop, last)]) for start, stop in zip(changes[0::2], changes[1::2])]


def plot_record(path, out):
    record = read_columns(path, RECORD_COLUMNS)
    if not np.all(np.isin(record["restore"], (0, 1))):
        raise PlotError(f"{path}: restore is not 0 or 1 in every line")
    time = record["time"]
    fig, (upper, lower) = figure(2)
    upper.plot(time, (record["elp"] - record["eln"]) * 1e3, color="black", linewidth=0.6)
    lower.plot(time, (record["outp"] - record["outn"]) * 1e3, color="tab:blue", linewidth=0.6)

    for start, stop in restore_spans(time, record["restore"]):
        for axis in (upper, lower):
            axis.axvspan(start, stop, color="orange", alpha=0.3, linewidth=0)
    upper.set_ylabel("ELP - ELN (mV)")
    lower.set_ylabel("OUTP - OUTN (mV)")
    lower.set_xlabel("Time (s)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    upper.set_title("restore shaded", loc="right", fontsize="small", color="darkorange")
    save(fig, out)


# ============================================================================
# Command line
# ============================================================================

def main(argv):
    parser = argparse.ArgumentParser(description="draw a curve of the datasheet")
    parser.add_argument("curve", choices=["gain", "noise", "restore", "record"],
                        help="ac_curve.txt, noise_curve.txt or restore.txt of each corner, or the model's record")
    parser.add_argument("inputs", nargs="+", type=pathlib.Path,
                        help="run folders, or the record file for 'record'")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        if args.curve == "record":
            if len(args.inputs) != 1:
                raise PlotError("record takes one record file")
            plot_record(args.inputs[0], args.out)
        else:
            for run in args.inputs:
                if not run.is_dir():
                    raise PlotError(f"{run}: no such run folder")
            {"gain": plot_gain, "noise": plot_noise, "restore": plot_restore}[args.curve](args.inputs, args.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
