#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rwave.py  output baseline shift under a unipolar pulse train
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

from records import RecordError, mean, read

OUTP, OUTN, SRCP, SRCN = "v(outp)", "v(outn)", "v(srcp)", "v(srcn)"
COLUMNS = [OUTP, OUTN, SRCP, SRCN]

RESOLUTION = 1e-4
GAP_START  = 0.5
GAP_STOP   = 0.95
TOP_MARGIN = 0.005


def pulses(time, signal):
    """(start, stop) of each pulse through half its height above the first value."""
    height = np.max(signal) - signal[0]
    if height <= 0:
        raise RecordError("the input holds no pulse")
    high = signal - signal[0] > height / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    if len(rises) < 2 or len(falls) != len(rises) or np.any(falls <= rises):
        raise RecordError(f"the input holds {len(rises)} rises and {len(falls)} falls")
    return [(float(time[rise]), float(time[fall])) for rise, fall in zip(rises, falls)]


def baselines(data):
    """Return (figures, baselines after each pulse) of one record."""
    time = data["time"]
    out = data[OUTP] - data[OUTN]
    into = data[SRCP] - data[SRCN]
    train = pulses(time, into)
    period = float(np.median(np.diff([start for start, _ in train])))

    first = train[0][0]
    if first - GAP_START * period < time[0]:
        raise RecordError("the record starts too close to the first pulse")
    before_in = mean(time, into, first - GAP_START * period, first - 0.05 * period, RESOLUTION)
    before = mean(time, out, first - GAP_START * period, first - 0.05 * period, RESOLUTION)

    after = []
    heights_in = []
    heights_out = []
    previous = before
    for start, stop in train:
        top = (start + TOP_MARGIN, stop - TOP_MARGIN)
        if top[1] <= top[0]:
            raise RecordError(f"the pulse at {start:.3f} s is too short")
        heights_in.append(mean(time, into, *top, RESOLUTION) - before_in)
        heights_out.append(mean(time, out, *top, RESOLUTION) - previous)
        previous = mean(time, out, start + GAP_START * period, start + GAP_STOP * period,
                        RESOLUTION)
        after.append(previous)

    figures = {
        "pulses":             len(train),
        "pulse_in_mv":        float(np.median(heights_in)) * 1e3,
        "pulse_out_mv":       float(np.median(heights_out)) * 1e3,
        "baseline_before_mv": before * 1e3,
        "shift_mv":           (after[-1] - before) * 1e3,
    }
    return figures, [value * 1e3 for value in after]


def analyse(full, tenth):
    """Figures of the train and of its tenth, with the linear share taken out."""
    figures, after = baselines(full)
    small, small_after = baselines(tenth)
    if small["pulses"] != figures["pulses"]:
        raise RecordError(f"{figures['pulses']} pulses in the train, {small['pulses']} in its tenth")
    scale = figures["pulse_in_mv"] / small["pulse_in_mv"]
    for index, value in enumerate(after, 1):
        figures[f"baseline_{index}_mv"] = value
    for index, value in enumerate(small_after, 1):
        figures[f"baseline_tenth_{index}_mv"] = value
    figures["shift_tenth_mv"] = small["shift_mv"]
    figures["scale"] = scale
    figures["linear_mv"] = small["shift_mv"] * scale
    figures["nonlinear_mv"] = figures["shift_mv"] - figures["linear_mv"]
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    full = argv[1] if len(argv) > 2 else os.path.join(folder, "rwave.txt")
    tenth = argv[2] if len(argv) > 2 else os.path.join(folder, "rwave_tenth.txt")
    try:
        figures = analyse(read(full, COLUMNS), read(tenth, COLUMNS))
    except RecordError as error:
        print(f"rwave: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
