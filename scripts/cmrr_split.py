#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cmrr_split.py  CMRR statistics of each mismatch split
# ----------------------------------------------------------------------------

import csv
import math
import statistics
import sys

ROW = "cmrr"

CASES = [
    ("tt",       "full mismatch"),
    ("tt_caps",  "capacitors alone"),
    ("tt_fets",  "transistor thresholds alone"),
    ("tt_kit",   "every coefficient restated"),
    ("tt_small", "every coefficient at 1/100"),
]
FULL, SAME_AS_FULL, SPLITS = "tt", ["tt_kit"], ["tt_caps", "tt_fets"]

SAME = 1e-6
DIFFERENT = 1e-3


class SplitError(Exception):
    pass


def load(path):
    """Return {corner: {sample: cmrr_db}} from a signoff values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SplitError(f"{path}: {error.strerror}")
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise SplitError(f"{path}: no row, where and value columns")

    values = {}
    for number, row in enumerate(rows, 2):
        if row["row"] != ROW:
            continue
        where = (row["where"] or "").split()
        if len(where) != 3 or where[1] != "sample" or not where[2].isdigit():
            raise SplitError(f"{path}: line {number} names no sample: {row['where']!r}")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise SplitError(f"{path}: line {number} has no number: {row['value']!r}")
        if not math.isfinite(value):
            raise SplitError(f"{path}: line {number} is not finite")
        values.setdefault(where[0], {})[int(where[2])] = value
    return values


def summarise(values):
    """Return the table rows and the check lines; fail if a check fails."""
    missing = [corner for corner, _ in CASES if corner not in values]
    if missing:
        raise SplitError(f"no samples at {', '.join(missing)}")
    samples = sorted(values[FULL])
    if len(samples) < 2:
        raise SplitError(f"{len(samples)} sample at {FULL}")
    for corner, _ in CASES:
        if sorted(values[corner]) != samples:
            raise SplitError(f"{corner} has other samples than {FULL}")

    table = []
    for corner, label in CASES:
        series = [values[corner][sample] for sample in samples]
        table.append((label, corner, len(series), min(series),
                      statistics.median(series), statistics.stdev(series)))

    checks = []
    failed = []
    full = values[FULL]
    for corner in SAME_AS_FULL:
        worst = max(abs(values[corner][sample] - full[sample]) for sample in samples)
        line = f"{corner} equals {FULL} in every sample: largest difference {worst:.2e} dB"
        (checks if worst <= SAME else failed).append(line)
    for corner in SPLITS:
        least = min(abs(values[corner][sample] - full[sample]) for sample in samples)
        line = f"{corner} differs from {FULL} in every sample: least difference {least:.3g} dB"
        (checks if least >= DIFFERENT else failed).append(line)
    if failed:
        raise SplitError("; ".join(failed))
    return table, checks


def main(argv):
    if len(argv) != 2:
        print("usage: cmrr_split.py VALUES_CSV", file=sys.stderr)
        return 2
    try:
        table, checks = summarise(load(argv[1]))
    except SplitError as error:
        print(f"cmrr_split: {error}", file=sys.stderr)
        return 1

    print(f"{'mismatch':<30} {'corner':<9} {'samples':>7} {'worst_db':>9} "
          f"{'median_db':>9} {'sigma_db':>8}")
    for label, corner, count, worst, median, sigma in table:
        print(f"{label:<30} {corner:<9} {count:>7} {worst:>9.2f} {median:>9.2f} {sigma:>8.2f}")
    print()
    for line in checks:
        print(f"check: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
