#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  results table of the datasheet from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import fnmatch
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIGS = ["signoff/radsil.toml", "signoff/radsil_core.toml", "signoff/radsil_devices.toml"]
TITLES = {"radsil": "Channel", "radsil_core": "Drawn blocks", "radsil_devices": "Device figures"}
SECTION = 4

# names of the cells in the source column, in the order of [library] cells
CELL_NAMES = {"radsil_ota": "OTA", "radsil_cmfb": "CMFB", "radsil_capfb": "capacitor network",
              "radsil_pseudores": "pseudo-resistors", "radsil_bias": "bias"}
CHANNEL_NETLIST = "netlist/radsil.spice"
KIT_NEIGHBOURS = "extracted block, neighbours from kit devices"

STATUS = {"pass": "met", "fail": "missed"}
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout"}
NO_VALUE = "none"
NOT_RUN = "not run"

ITEM = re.compile(r"^(?P<value>\S+) (?P<unit>\S+) \((?P<limit>[^)]*)\) at (?P<where>[^;]+?)"
                  r"(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?$")
STRETCH = re.compile(r"^stretch row (?P<row>\w+), (?P<status>met|missed)(?: on the schematic)?: (?P<text>.*)$")
WHERE = re.compile(r"^(?P<corner>\w+)(?P<case>(?: \w+=\S+)*)(?: sample (?P<sample>\d+))?$")
SAME = 1e-6


class DatasheetError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def same(first, second):
    return abs(first - second) <= SAME * max(abs(first), abs(second), 1e-30)


# ============================================================================
# Configurations
# ============================================================================

def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root):
    """A configuration with its includes added in, as signoff adds them up."""
    config = included(path, root)
    config["name"] = read_toml(root / path).get("name", pathlib.Path(path).stem)
    return config


def included(path, root):
    data = read_toml(root / path)
    includes = data.pop("include", [])
    merged = {}
    for name in [includes] if isinstance(includes, str) else includes:
        add_config(merged, included(name, root))
    add_config(merged, data)
    return merged


def add_config(merged, data):
    for key, value in data.items():
        if isinstance(value, list) and all(isinstance(entry, dict) for entry in value):
            merged.setdefault(key, []).extend(value)
        elif isinstance(value, dict):
            merged.setdefault(key, {}).update(value)
        else:
            merged[key] = value


def project_cells(config):
    """Every cell of the configuration, and the ones that it takes from a layout."""
    library = config.get("library", {})
    listed = list(library.get("cells", []))
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    cells = listed + [name for name in entries if name not in listed]
    drawn = []
    for cell in cells:
        default = library.get("layout", "") if cell in listed else ""
        if entries.get(cell, {}).get("layout", default):
            drawn.append(cell)
    for cell in cells:
        if cell not in CELL_NAMES:
            raise DatasheetError(f"{config['name']}: cell {cell} has no name for the source column")
    return cells, drawn


# ============================================================================
# Cells that a bench holds
# ============================================================================

def spice_lines(path, deck=False):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    text = read_text(path).splitlines()
    # the first line of a deck is its title
    for line in text[1:] if deck else text:
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_cell(line):
    """The subcircuit that an x line instantiates, or None for another element."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise DatasheetError(f"instance {line.strip()!r} names no subcircuit")
    return names[-1].lower()


def netlist_cells(path, cells):
    """Project cells under each subcircuit of the hand-written channel."""
    children, current = {}, None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            children[current] = set()
        elif keyword == ".ends":
            current = None
        elif current and (cell := instance_cell(line)):
            children[current].add(cell)

    def under(name, seen=()):
        if name in seen:
            raise DatasheetError(f"{path}: {name} instantiates itself")
        found = set()
        for child in children[name]:
            if child in cells:
                found.add(child)
            elif child in children:
                found |= under(child, seen + (name,))
        return found

    return {name: under(name) for name in children}


def deck_cells(path, cells, channel):
    held = set()
    for line in spice_lines(path, deck=True):
        cell = instance_cell(line)
        if cell in cells:
            held.add(cell)
        elif cell in channel:
            held |= channel[cell]
    return held


def bench_cells(bench, cells, channel, root, name):
    if "command" in bench:
        listed = bench.get("cell", [])
        listed = [listed] if isinstance(listed, str) else listed
        if not listed:
            raise DatasheetError(f"{name}: command bench {bench['name']} lists no cell")
        held = set()
        for cell in listed:
            if cell in cells:
                held.add(cell)
            elif cell in channel:
                held |= channel[cell]
            else:
                raise DatasheetError(f"{name}: bench {bench['name']} holds {cell}, "
                                     "which is no cell of the configuration")
        return held, True
    if "deck" not in bench:
        raise DatasheetError(f"{name}: bench {bench['name']} has neither deck nor command")
    return deck_cells(root / bench["deck"], cells, channel), False


# ============================================================================
# Source of a figure
# ============================================================================

def and_list(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def channel_source(held, cells, drawn):
    extracted = [CELL_NAMES[cell] for cell in cells if cell in held and cell in drawn]
    schematic = [CELL_NAMES[cell] for cell in cells if cell in held and cell not in drawn]
    if not extracted:
        return "schematic"
    if len(extracted) > 1:
        text = f"extracted core ({', '.join(extracted)})"
    else:
        text = f"extracted {extracted[0]}"
    return text + (f", schematic {and_list(schematic)}" if schematic else "")


def source(config, bench, cells, drawn, channel, root):
    held, command = bench_cells(bench, cells, channel, root, config["name"])
    if command:
        return f"model against {channel_source(held, cells, drawn)}"
    if config.get("kind") == "analog" and held and held <= set(drawn):
        return KIT_NEIGHBOURS
    return channel_source(held, cells, drawn)


# ============================================================================
# Run folder
# ============================================================================

def read_report(path, name):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or report.get("name") != name:
        raise DatasheetError(f"{path}: not the report of {name}")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec section")
    if not isinstance(report.get("figures"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no figures or verdict")
    return report


def read_values(path, corners, rows):
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != CSV_HEADER:
        raise DatasheetError(f"{path}: no header {','.join(CSV_HEADER)}")
    values = {}
    for line in lines[1:]:
        text = ",".join(line)
        if len(line) != len(CSV_HEADER) or line[0] not in rows or line[4] not in NETLISTS:
            raise DatasheetError(f"{path}: line {text!r} not understood")
        where = WHERE.match(line[1])
        if not where or where.group("corner") not in corners:
            raise DatasheetError(f"{path}: line {text!r} is at no corner of the configuration")
        if line[3] != rows[line[0]].get("unit", line[3]):
            raise DatasheetError(f"{path}: line {text!r} is not in {rows[line[0]]['unit']}")
        values.setdefault(line[0], []).append({"where": line[1], "corner": where.group("corner"),
                                               "sample": where.group("sample"),
                                               "value": number(line[2], path)})
    return values


def read_pending(path, name):
    """Reasons of the pending spec rows of this configuration."""
    reasons = []
    for line in read_text(path).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]):
            reasons.append((parts[2], reason.strip()))
    return reasons


def pending_reason(reasons, row):
    for pattern, reason in reasons:
        if fnmatch.fnmatchcase(row, pattern):
            return reason
    return None


# ============================================================================
# Rows
# ============================================================================

def margin(value, row):
    """Distance to the nearer limit; the least is the worst."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(entries, row):
    return min(entries, key=lambda entry: margin(entry["value"], row))["value"] if entries else None


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def figure_text(value):
    return NOT_RUN if value is None else f"{value:.5g}"


def report_items(report, path):
    """Each row's status and text, the stretch rows' from the notes."""
    items = {}
    for item in report["checks"]["spec"]["items"]:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise DatasheetError(f"{path}: spec item {item!r} not understood")
        items[item["name"]] = item
    for note in report["checks"]["spec"].get("notes", []):
        if match := STRETCH.match(note):
            items[match.group("row")] = {"name": match.group("row"), "text": match.group("text"),
                                         "status": "pass" if match.group("status") == "met" else "fail"}
    return items


def read_row(row, item, entries, report, corners, path, reason):
    name = row["name"]
    line = {"row": name, "limit": limit_text(row), "unit": row.get("unit", NO_VALUE)}
    if reason is None and "pending" in item:
        reason = item["pending"]
    status = item["status"]
    if status not in STATUS:
        raise DatasheetError(f"{path}: row {name} has status {status!r}")
    match = ITEM.match(item["text"])

    if not match:
        if status == "pass":
            raise DatasheetError(f"{path}: row {name}: {item['text']!r} not understood")
        line.update({key: NO_VALUE for key in ["worst", "where", "mismatch", *corners]})
        line["status"] = "pending" if reason else "not measured"
        line["note"] = reason or item["text"]
        return line

    figure = report["figures"].get(f"spec.{name}")
    if not isinstance(figure, (int, float)) or not same(figure, number(match.group("value"), path)):
        raise DatasheetError(f"{path}: row {name}: figure {figure!r} is not the {match.group('value')} of its text")
    if match.group("unit") != row.get("unit", match.group("unit")):
        raise DatasheetError(f"{path}: row {name} is in {match.group('unit')}, not {row['unit']}")
    where = match.group("where")
    if not any(entry["where"] == where and same(entry["value"], figure) for entry in entries):
        raise DatasheetError(f"{path}: row {name}: values.csv has no {figure:g} at {where}")

    samples = [entry for entry in entries if entry["sample"]]
    for corner in corners:
        line[corner] = figure_text(worst([entry for entry in entries
                                          if entry["corner"] == corner and not entry["sample"]], row))
    line["mismatch"] = figure_text(worst(samples, row))
    if not same(worst(entries, row), figure):
        raise DatasheetError(f"{path}: row {name}: the worst of values.csv is not the report's {figure:g}")
    line["worst"], line["where"] = figure_text(figure), where
    line["status"] = STATUS[status] + (" (stretch)" if row.get("stretch") else "")
    if reason:
        line["status"] = f"{line['status']}, pending"
        line["note"] = reason
    return line


def read_configuration(path, root, runs, pending):
    config = read_config(path, root)
    name = config["name"]
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    rows = {row["name"]: row for row in config.get("spec", [])}
    for row in rows.values():
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
        if "statistic" in row:
            raise DatasheetError(f"{path}: row {row['name']} is judged by its {row['statistic']}")
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    cells, drawn = project_cells(config)
    channel = netlist_cells(root / CHANNEL_NETLIST, set(cells))

    report_path = runs / name / "report.json"
    report = read_report(report_path, name)
    items = report_items(report, report_path)
    values = read_values(runs / name / "spec" / "values.csv", corners, rows)
    reasons = read_pending(pending, name)

    lines = []
    for row in rows.values():
        if row["name"] not in items:
            raise DatasheetError(f"{report_path}: no row {row['name']}")
        reason = pending_reason(reasons, row["name"])
        line = read_row(row, items[row["name"]], values.get(row["name"], []), report,
                        corners, report_path, reason)
        bench = row["figure"].partition(".")[0]
        if bench in benches:
            line["source"] = source(config, benches[bench], cells, drawn, channel, root)
        elif line["status"] == "pending":
            line["source"] = "no bench yet"
        else:
            raise DatasheetError(f"{path}: row {row['name']} reads bench {bench}, which is not in it")
        lines.append(line)
    return {"name": name, "path": path, "verdict": report["verdict"], "corners": corners,
            "lines": lines, "folder": runs / name}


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


def wrap(text, width=78):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def render(configurations, runs, revision):
    parts = [*(".. " + line if index == 0 else "   " + line for index, line in enumerate(wrap(
        f"This file is generated by scripts/datasheet.py from the sign-off reports in {runs} "
        f"(revision {revision}) and is rewritten by each run of that script.", 75))), ""]
    for number, configuration in enumerate(configurations, 1):
        title = f"{SECTION}.{number} {TITLES.get(configuration['name'], configuration['name'])}"
        corners = configuration["corners"]
        header = ["Row", "Limit", "Unit", "Worst", "Where", *corners, "Mismatch", "Source", "Status"]
        lines = [[line["row"], line["limit"], line["unit"], line["worst"], line["where"],
                  *(line[corner] for corner in corners), line["mismatch"], line["source"], line["status"]]
                 for line in configuration["lines"]]
        parts += [title, "-" * len(title), ""]
        parts += wrap(f"The table gives every row of ``{configuration['path']}`` from the report of "
                      f"its sign-off run in ``{configuration['folder']}``, on revision {revision}, "
                      f"whose verdict was {configuration['verdict']}.")
        parts += ["", table(header, lines), ""]
        notes = [line for line in configuration["lines"] if "note" in line]
        if notes:
            parts += ["These rows have no value or are pending.", ""]
            for line in notes:
                parts += note_lines(line)
            parts += [""]
    return "\n".join(parts).rstrip() + "\n"


def note_lines(line):
    if line["status"] == "not measured":
        text = f"Row {line['row']} was not measured, and signoff says: {line['note']}."
    elif line["status"] == "pending":
        text = f"Row {line['row']} is pending and has no value ({line['note']})."
    else:
        text = f"Row {line['row']} is pending ({line['note']}), and its value is given above."
    lines = wrap(text, 76)
    return ["- " + lines[0]] + ["  " + line for line in lines[1:]]


def git_revision():
    try:
        run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=pathlib.Path(__file__).parent,
                             capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git rev-parse failed: {error}") from None
    return run.stdout.strip()


def main(argv):
    parser = argparse.ArgumentParser(description="write the datasheet's results table")
    parser.add_argument("--config", action="append", help="configuration, once for each (default: the three)")
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--out", default="doc/datasheet_results.rst")
    parser.add_argument("--root", default=".", help="project root that the configurations are relative to")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--revision", help="revision of the run (default: git rev-parse --short HEAD)")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root)
    try:
        revision = args.revision or git_revision()
        configurations = [read_configuration(path, root, pathlib.Path(args.runs), root / args.pending)
                          for path in args.config or CONFIGS]
        text = render(configurations, args.runs, revision)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
