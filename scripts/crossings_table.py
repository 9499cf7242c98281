#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py  datasheet of the benches at the crossings
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

# benches that a crossing may run, as the run's command names them
NAMES = {"ota": "the OTA block bench", "cmfb": "the CMFB block bench", "bias": "the bias block bench",
         "pseudores": "the pseudo-resistor bench", "function": "the whole-channel function bench",
         "op": "the headroom bench", "dip": "the supply-dip bench"}
BENCHES = list(NAMES)

# bench figures that no row judges
PRINTED = [("cmfb", "cmfb_pm_deg", "deg"),
           ("cmfb", "pm_deg", "deg")]

STATUS = {"met on the schematic": "met",
          "missed on the schematic": "missed",
          "not measured": "not measured"}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
RUN_KEYS = ["command", "date", "revision", "seconds"]
PASSIVES = {None: "typical", "low": "low", "high": "high"}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
PAIR = re.compile(r"^\w+=\S+$")
MORE = re.compile(r" and \d+ more$")
CELL = re.compile(r"(?<!\\)\|")
LOG_ERROR = re.compile(r"error|abort|fatal|singular|too small|no convergence", re.I)
LOG_LINES = 4


class CrossingsError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CrossingsError(f"{where}: {text!r} is not a number") from None


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise CrossingsError(f"{path}: {error.strerror}") from None


# ============================================================================
# Configuration
# ============================================================================

def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None


def config_rows(path, root):
    """Rows of a configuration and of everything it includes, included first."""
    data = read_toml(path)
    includes = data.get("include", [])
    rows = []
    for name in [includes] if isinstance(includes, str) else includes:
        rows += config_rows(root / name, root)
    return rows + data.get("spec", [])


def read_config(path, root):
    data = read_toml(path)
    corners = data.get("corner", [])
    if not corners:
        raise CrossingsError(f"{path}: no [[corner]] of its own")
    for corner in corners:
        if not {"name", "process", "vdd", "temp"} <= corner.keys():
            raise CrossingsError(f"{path}: corner {corner.get('name')!r} lacks process, vdd or temp")
        if corner.get("res") != corner.get("cap") or corner.get("res") not in PASSIVES:
            raise CrossingsError(f"{path}: corner {corner['name']} has res and cap unlike")
    rows = [row for row in config_rows(path, root)
            if row.get("figure", "").partition(".")[0] in BENCHES]
    return corners, rows


# ============================================================================
# Run folders
# ============================================================================

def read_run(path):
    run = {}
    for line in read_text(path).splitlines():
        key, equals, value = line.partition(" = ")
        if not equals or key not in RUN_KEYS or not value.strip():
            raise CrossingsError(f"{path}: line {line!r} not understood")
        run[key] = value.strip()
    if missing := [key for key in RUN_KEYS if key not in run]:
        raise CrossingsError(f"{path}: no {', '.join(missing)}")
    number(run["seconds"], path)
    return run


def read_table(path, corner):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    cells = [[cell.strip().replace("\\|", "|") for cell in CELL.split(line.strip())[1:-1]]
             for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) != set("-"):
        raise CrossingsError(f"{path}: not a table of signoff's rows")
    entries = []
    for line, row in zip(lines[2:], cells[2:]):
        if len(row) != len(TABLE_HEADER) or row[7].removesuffix(" (stretch)") not in STATUS:
            raise CrossingsError(f"{path}: line {line!r} not understood")
        entry = dict(zip(["label", "limit", "worst", "unit", "where", "least", "greatest"], row))
        entry["status"] = STATUS[row[7].removesuffix(" (stretch)")]
        entry["case"] = ""
        if entry["status"] != "not measured":
            where, _, case = entry["where"].partition(" ")
            if where != corner:
                raise CrossingsError(f"{path}: a row at {entry['where']!r}, not at {corner}")
            entry["case"] = case
            for key in ("worst", "least", "greatest"):
                number(entry[key], path)
        entries.append(entry)
    return entries


def read_values(path, corner):
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != CSV_HEADER:
        raise CrossingsError(f"{path}: no header {','.join(CSV_HEADER)}")
    values = []
    for line in lines[1:]:
        if len(line) != len(CSV_HEADER) or line[1].partition(" ")[0] != corner:
            raise CrossingsError(f"{path}: line {','.join(line)!r} not understood")
        values.append((line[0], number(line[2], path)))
    return values


def read_printed(path, name):
    """The one value a bench printed under this name, or None."""
    found = [match.group(2) for match in map(FIGURE.match, read_text(path).splitlines())
             if match and match.group(1) == name]
    if len(found) > 1:
        raise CrossingsError(f"{path}: {name} printed {len(found)} times")
    return number(found[0], path) if found else None


def bench_summaries(text, corner):
    """signoff's one line about each bench, as a dict of bench to text."""
    summaries = {}
    for line in text.splitlines():
        bench, _, rest = line.partition(" ")
        label, colon, summary = rest.partition(": ")
        if bench in BENCHES and colon and label.split(" ")[0] == corner:
            summaries[bench] = summary
    return summaries


def row_causes(text):
    """signoff's reason for each row it could not measure."""
    causes = {}
    for line in text.splitlines():
        if match := re.match(r"^row (\S+), not measured: (.*)$", line):
            causes[match.group(1)] = match.group(2)
    return causes


def log_errors(path):
    if not path.is_file():
        return ["no log was written"]
    lines = [line.strip() for line in read_text(path).splitlines() if LOG_ERROR.search(line)]
    return lines[:LOG_LINES]


# ============================================================================
# One crossing
# ============================================================================

def match_rows(entries, rows, path):
    """Give each line of signoff's table the name of its row, in order."""
    unused = list(rows)
    for entry in entries:
        for row in unused:
            if row.get("about", row["name"]) == entry["label"]:
                entry["row"], entry["figure"] = row["name"], row["figure"]
                unused.remove(row)
                break
        else:
            raise CrossingsError(f"{path}: no row of the configuration reads {entry['label']!r}")


def check_values(entries, values, path):
    """values.csv must hold exactly the measured rows, with the table's worst among them."""
    measured = [entry["row"] for entry in entries if entry["status"] != "not measured"]
    if list(dict.fromkeys(name for name, _ in values)) != measured:
        raise CrossingsError(f"{path}: its rows are not those of table.md")
    for entry in entries:
        numbers = [value for name, value in values if name == entry["row"]]
        if numbers and f"{float(entry['worst']):.5g}" not in {f"{value:.5g}" for value in numbers}:
            raise CrossingsError(f"{path}: {entry['row']} has no value {entry['worst']}")


def limits(row):
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words)


def read_crossing(folder, corner, rows):
    name = corner["name"]
    status_text = read_text(folder / "exit_status").strip()
    if not re.fullmatch(r"\d+", status_text):
        raise CrossingsError(f"{folder / 'exit_status'}: {status_text!r} is not an exit status")
    crossing = {"corner": corner, "exit": int(status_text), "entries": [], "printed": [],
                "failures": [], "note": ""}
    log = read_text(folder / "sim.log")
    summaries, causes = bench_summaries(log, name), row_causes(log)

    # A run that failed may have left no table; its rows are then shown as not run.
    table, values = folder / "table.md", folder / "values.csv"
    if table.is_file() and values.is_file():
        crossing["entries"] = read_table(table, name)
        match_rows(crossing["entries"], rows, table)
        for entry in crossing["entries"]:
            entry["cause"] = causes.get(entry["row"], "")
        check_values(crossing["entries"], read_values(values, name), values)
    elif crossing["exit"] == 0:
        raise CrossingsError(f"{folder}: no table.md or values.csv after a run that passed")
    else:
        crossing["note"] = "signoff wrote no table"
        crossing["entries"] = [{"row": row["name"], "figure": row["figure"], "limit": limits(row),
                                "worst": "", "unit": row.get("unit", ""), "status": "not run"}
                               for row in rows if not row.get("samples")]

    # benches that printed no figures
    for bench in BENCHES:
        summary = summaries.get(bench)
        if summary is None and crossing["exit"] == 0:
            raise CrossingsError(f"{folder / 'sim.log'}: no line about bench {bench}")
        if summary is None or not all(PAIR.match(word) for word in MORE.sub("", summary).split(", ")):
            crossing["failures"].append({"bench": bench,
                                         "summary": summary or "signoff printed nothing about it",
                                         "log": log_errors(folder / bench / "run.log")})
    failed = {failure["bench"] for failure in crossing["failures"]}

    for bench, figure, unit in PRINTED:
        log = folder / bench / "run.log"
        if not log.is_file() and bench not in failed:
            raise CrossingsError(f"{log}: missing")
        value = read_printed(log, figure) if log.is_file() else None
        if value is None and bench not in failed:
            raise CrossingsError(f"{log}: {figure} not printed")
        status = "not printed" if value is None else "no row" if math.isfinite(value) else "not a number"
        crossing["printed"].append({"figure": f"{bench}.{figure}", "value": value, "unit": unit,
                                    "status": status})
    return crossing


def run_benches(run, path):
    """The benches that the run's command names, between the configuration and --corner."""
    words = run["command"].split()
    if "sim" not in words or "--corner" not in words:
        raise CrossingsError(f"{path}: command {run['command']!r} is not a signoff sim")
    benches = words[words.index("sim") + 2:words.index("--corner")]
    if not benches or not set(benches) <= set(NAMES):
        raise CrossingsError(f"{path}: command {run['command']!r} names no known bench")
    return benches


def read_crossings(config, runs, root):
    global BENCHES
    run = read_run(runs / "run.txt")
    BENCHES = run_benches(run, runs / "run.txt")
    corners, rows = read_config(config, root)
    names = [corner["name"] for corner in corners]
    extra = sorted(folder.name for folder in runs.iterdir() if folder.is_dir() and folder.name not in names)
    if extra:
        raise CrossingsError(f"{runs}: {', '.join(extra)} is not a corner of {config}")
    crossings = []
    for corner in corners:
        folder = runs / corner["name"]
        if not folder.is_dir():
            raise CrossingsError(f"{folder}: missing")
        crossings.append(read_crossing(folder, corner, rows))
    return run, crossings


# ============================================================================
# Document
# ============================================================================

def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in lines]
    return "\n".join(text + [rule])


def figure_text(value):
    return "" if value is None else f"{value:.5g}"


def misses(crossings):
    found = []
    for crossing in crossings:
        name = crossing["corner"]["name"]
        if crossing["note"]:
            found.append(f"At {name} {crossing['note']} (signoff sim exited {crossing['exit']}).")
        for entry in crossing["entries"]:
            if entry["status"] == "missed":
                found.append(f"Row {entry['row']} is missed at {name}: {entry['worst']} {entry['unit']} "
                             f"({entry['figure']}), where the limit is {entry['limit']}.")
            elif entry["status"] == "not measured":
                cause = f", and signoff says: {entry['cause']}" if entry.get("cause") else ""
                found.append(f"Row {entry['row']} was not measured at {name}{cause}.")
        for failure in crossing["failures"]:
            said = "".join(f" ``{line}``" for line in failure["log"]) or " nothing that names an error"
            found.append(f"Bench {failure['bench']} failed at {name}, and signoff says: "
                         f"{failure['summary']}. Its ngspice log says:{said}.")
        for printed in crossing["printed"]:
            if printed["status"] == "not a number":
                found.append(f"Bench figure {printed['figure']} is not a number at {name}.")
    return found


def render(run, crossings):
    corners = [crossing["corner"] for crossing in crossings]
    corner_lines = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     PASSIVES[corner.get("res")]] for corner in corners]
    result_lines = []
    for crossing in crossings:
        name = crossing["corner"]["name"]
        for entry in crossing["entries"]:
            worst = entry["worst"] or "none"
            if entry.get("case"):
                worst += f" at {entry['case']}"
            result_lines.append([name, entry["row"], entry["figure"], entry["limit"],
                                 worst, entry["unit"], entry["status"]])
        for printed in crossing["printed"]:
            result_lines.append([name, "none", printed["figure"], "none",
                                 figure_text(printed["value"]) or "none", printed["unit"], printed["status"]])
    found = misses(crossings)

    title = "Radsil at the crossings of the ranges"
    parts = [
        "=" * len(title), title, "=" * len(title), "",
        "This document is generated by ``scripts/crossings_table.py`` from the runs of",
        "``make crossings`` and is rewritten by each run of that target.", "",
        "1 Run", "=====", "",
        *wrap(f"{bench_list()} {'were' if len(BENCHES) > 1 else 'was'} run once at each crossing "
              "of section 2, on the transistor schematics and without mismatch. Each "
              "crossing is one run of the command below with NAME replaced by the crossing. "
              "These runs are not a sign-off and are not part of CI."), "",
        table(["Run", "Value"], [["command", f"``{run['command']}``"],
                                 ["date", run["date"]],
                                 ["revision", run["revision"]],
                                 ["duration", f"{run['seconds']} s for all crossings"]]), "",
        "2 Crossings", "===========", "",
        "Each crossing places a process and passive corner at an end of the supply",
        "range (1.62 V to 1.98 V) and of the temperature range (0 C to 70 C) where",
        "none of the sign-off corners tt, slow_cold and fast_hot places it. The",
        "passives column gives the corner of both the resistors and the capacitors.", "",
        table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"], corner_lines), "",
        "3 Results", "=========", "",
        "The table gives each row of the sign-off configuration that these benches",
        "carry, with its worst value at the crossing and the status that signoff gave",
        "it, with the case of its worst value where the row has cases of its own",
        "(a temperature or a supply dip). The CMFB bench's two phase margins carry no",
        "row and are given as the bench printed them. Rows with mismatch samples are",
        "left out. Note that function_typical is judged at each crossing, because",
        "``--corner`` takes the place of each row's own corners.", "",
        table(["Crossing", "Row", "Figure", "Limit", "Value", "Unit", "Status"], result_lines), "",
        "4 Misses and failures", "=====================", "",
    ]
    if found:
        parts += ["The following rows were missed or benches failed.", ""]
        parts += [f"- {line}" for line in found]
    else:
        parts += ["Every row was met and every bench printed its figures at every crossing."]
    return "\n".join(parts) + "\n"


def bench_list():
    names = [NAMES[bench] for bench in BENCHES]
    text = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return text[0].upper() + text[1:]


def wrap(text, width=78):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def main(argv):
    parser = argparse.ArgumentParser(description="write the crossings datasheet")
    parser.add_argument("--config", default="sweeps/crossings.toml")
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--root", default=".", help="folder that the configuration's includes are relative to")
    args = parser.parse_args(argv)
    try:
        run, crossings = read_crossings(pathlib.Path(args.config), pathlib.Path(args.runs),
                                        pathlib.Path(args.root))
        text = render(run, crossings)
    except CrossingsError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    for line in misses(crossings):
        print(f"crossings_table: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
