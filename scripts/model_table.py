#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_table.py  table of the model testbenches over the corners
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import sys

OVERLOAD = ["gain_before", "settle_s", "gain_final", "release_s", "vin_release_uv",
            "vos_release_mv", "release_ratio", "tau_s", "vos_end_expected_mv",
            "vos_end_mv", "vcm_end_v", "releases"]

# bench, log in the corner's folder, figures in the order printed
RUNS = [
    ("restore",          "restore/run.log",             ["gain_db", "vos_out_mv"]),
    ("startup",          "startup/run.log",             ["release_ms"]),
    ("overload pulse=0", "overload_pulse0/figures.log", OVERLOAD),
    ("overload pulse=1", "overload_pulse1/figures.log", OVERLOAD),
]

# figures that overload.py leaves out with a note, and the note that covers each
NOTED = {"settle_s": "settle_s", "gain_final": "settle_s", "tau_s": "tau_s",
         "vos_end_expected_mv": "vos_end_expected_mv"}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NOTE = re.compile(r"^(\w+):")


class TableError(Exception):
    pass


def read_figures(path):
    """Return ({name: value}, {noted names}) of one log."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    figures, notes = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            name, field = match.groups()
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path} line {number}: {name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: {name} is not finite")
            if name in figures:
                raise TableError(f"{path} line {number}: {name} printed twice")
            figures[name] = value
            continue
        match = NOTE.match(line)
        if match:
            notes.add(match.group(1))
    return figures, notes


def collect(folder, corners):
    """Return rows (bench, figure, [cell for each corner])."""
    if not corners:
        raise TableError("no corner named")
    cells = {}
    for corner in corners:
        for bench, log, names in RUNS:
            figures, notes = read_figures(pathlib.Path(folder) / corner / log)
            for name in names:
                if name in figures:
                    cells[bench, name, corner] = f"{figures[name]:.6g}"
                elif NOTED.get(name) in notes:
                    cells[bench, name, corner] = "none"
                else:
                    raise TableError(f"{corner}/{log}: no {name}")
    return [(bench, name, [cells[bench, name, corner] for corner in corners])
            for bench, _, names in RUNS for name in names]


def table(rows, corners):
    header = ["Bench", "Figure"] + list(corners)
    lines = [header] + [[bench, name] + values for bench, name, values in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = [" | ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in lines]
    text.insert(1, "-+-".join("-" * width for width in widths))
    return "\n".join(text)


def main(argv):
    if len(argv) < 3:
        print("usage: model_table.py FOLDER CORNER...", file=sys.stderr)
        return 1
    try:
        rows = collect(argv[1], argv[2:])
    except TableError as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    print(f"Model testbenches on each corner's parameters ({argv[1]})")
    print()
    print(table(rows, argv[2:]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
