#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_params.py  parameter file of the Radsil model from the model benches
# ----------------------------------------------------------------------------
"""Read what the model benches wrote in a run folder and write radsil.params.

Usage: model_params.py [FOLDER]   (default $SIGNOFF_DIR; the corner is
$SIGNOFF_CORNER).  Every input must be complete and every figure finite and
of its sign, or the script fails without writing the file.
"""

import math
import os
import re
import sys

import numpy as np

FREQUENCY  = 100.0
NOISE_LOW  = 0.5
NOISE_HIGH = 1000.0
NOISE_MIN_POINTS = 10
VS_LOW     = 0.0
VS_HIGH    = 1.8
VS_STEP    = 0.02
MIN_LEVELS = 6
HALVES     = ("p", "n")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# what each bench writes, by file
CAPFB     = ("capfb.txt", ["cin_p", "cin_n", "cf_p", "cf_n", "cx_p", "cx_n"])
OTA_CAPS  = ("ota_caps.txt", ["c_held_p", "c_held_n", "cr_p", "cr_n", "cx_ota_p", "cx_ota_n"])
OTA_OPEN  = ("ota_open.txt", ["a100_mag", "a100_deg", "c_in_ol_p", "c_in_ol_n",
                              "outp_max", "outp_min", "outn_max", "outn_min"])
OFFSET    = ("ota_offset.txt", ["vin_diff", "out_cm"])
PSEUDORES = ("pseudores.txt", ["r_restore_p", "r_restore_n", "v_live", "t_hold"])
NOISE     = ("ota_noise.txt", ["frequency", "inoise_spectrum"])
TABLES    = ("pseudores_iv.txt", ["vout_v", "vs_v", "i_p", "i_n"])

# scalars of the parameter file, in its order
SCALARS = ["cin_p", "cin_n", "cf_p", "cf_n", "cx_p", "cx_n", "cp_p", "cp_n",
           "cr_p", "cr_n", "c_in_ol_p", "c_in_ol_n", "a100_mag", "a100_deg",
           "a0", "fp", "vos", "outp_max", "outp_min", "outn_max", "outn_min",
           "sw", "fc", "r_restore_p", "r_restore_n", "t_hold", "v_live"]


class ParamsError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_text(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParamsError(f"{path}: {error.strerror}")
    if not text.strip():
        raise ParamsError(f"{path}: empty")
    return text


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParamsError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ParamsError(f"{where}: {text} is not finite")
    return value


def read_figures(path, names):
    """Return {name: value} of a file of 'name = value' lines holding exactly names."""
    figures = {}
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            raise ParamsError(f"{path}: line {count} not understood: {line.strip()[:60]!r}")
        if match.group(1) in figures:
            raise ParamsError(f"{path}: {match.group(1)} given twice")
        figures[match.group(1)] = number(match.group(2), f"{path}: line {count}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ParamsError(f"{path}: no {', '.join(missing)}")
    return figures


def read_columns(path, names):
    """Return {name: array} of a wrdata file; a repeated header starts another block."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ParamsError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for count, fields in enumerate(lines[1:], 2):
        if fields == header:
            continue
        if len(fields) != len(header):
            raise ParamsError(f"{path}: line {count} has {len(fields)} fields, not {len(header)}")
        rows.append([number(field, f"{path}: line {count}") for field in fields])
    if not rows:
        raise ParamsError(f"{path}: no data lines")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in names}


# ============================================================================
# Derivations
# ============================================================================

def single_pole(magnitude, degrees, frequency=FREQUENCY):
    """DC gain and pole of a single-pole amplifier from its gain at one frequency."""
    if magnitude <= 0:
        raise ParamsError(f"OTA gain magnitude {magnitude:.4g} is not positive")
    if not -90 < degrees < 0:
        raise ParamsError(f"OTA phase {degrees:.4g} deg is not that of one pole")
    radians = math.radians(degrees)
    return magnitude / math.cos(radians), frequency / math.tan(-radians)


def noise_fit(frequency, density):
    """sw and fc of S(f) = sw (1 + fc / f), least squares of the relative error."""
    inside = (frequency >= NOISE_LOW * (1 - 1e-6)) & (frequency <= NOISE_HIGH * (1 + 1e-6))
    f, s = frequency[inside], density[inside]
    if len(f) < NOISE_MIN_POINTS:
        raise ParamsError(f"noise holds {len(f)} points from {NOISE_LOW} Hz to {NOISE_HIGH} Hz")
    if np.any(s <= 0):
        raise ParamsError("noise density is not positive")
    design = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(s), rcond=None)
    if white <= 0 or flicker <= 0:
        raise ParamsError(f"noise fit gives sw {white:.4g} and sw fc {flicker:.4g}")
    return float(white), float(flicker / white)


def element_tables(columns):
    """Return {half: (vout levels, vs points, currents[vout, vs])}, each a full grid."""
    vout, vs = columns["vout_v"], columns["vs_v"]
    levels = np.unique(vout)
    points = np.unique(vs)
    if len(levels) < MIN_LEVELS:
        raise ParamsError(f"element table has {len(levels)} output levels, fewer than {MIN_LEVELS}")
    if points[0] > VS_LOW + 1e-9 or points[-1] < VS_HIGH - 1e-9:
        raise ParamsError(f"element table runs from {points[0]:.4g} V to {points[-1]:.4g} V, "
                          f"not {VS_LOW} V to {VS_HIGH} V")
    if np.max(np.diff(points)) > VS_STEP + 1e-9:
        raise ParamsError(f"element table steps the summing node by more than {VS_STEP * 1e3:.0f} mV")
    if len(vout) != len(levels) * len(points):
        raise ParamsError(f"element table holds {len(vout)} points, not "
                          f"{len(levels)} x {len(points)}")
    tables = {}
    for half in HALVES:
        grid = np.full((len(levels), len(points)), np.nan)
        rows = np.searchsorted(levels, vout)
        cols = np.searchsorted(points, vs)
        grid[rows, cols] = columns[f"i_{half}"]
        if np.isnan(grid).any():
            raise ParamsError("element table is not a full grid")
        tables[half] = (levels, points, grid)
    return tables


def derive(folder):
    """Return (scalars, tables) from the files of one run folder."""
    def figures(source):
        name, names = source
        return read_figures(os.path.join(folder, name), names)

    network = figures(CAPFB)
    held = figures(OTA_CAPS)
    open_loop = figures(OTA_OPEN)
    offset = figures(OFFSET)
    element = figures(PSEUDORES)
    noise = read_columns(os.path.join(folder, NOISE[0]), NOISE[1])
    tables = element_tables(read_columns(os.path.join(folder, TABLES[0]), TABLES[1]))

    params = {}
    for half in HALVES:
        params[f"cin_{half}"] = network[f"cin_{half}"]
        params[f"cf_{half}"] = network[f"cf_{half}"]
        params[f"cr_{half}"] = held[f"cr_{half}"]
        params[f"cx_{half}"] = network[f"cx_{half}"] + held[f"cx_ota_{half}"]
        # The held-output run also counts the couplings to the outputs, which
        # the model carries as cr and cx, so they are taken out of cp.
        params[f"cp_{half}"] = held[f"c_held_{half}"] - held[f"cr_{half}"] - held[f"cx_ota_{half}"]
        params[f"c_in_ol_{half}"] = open_loop[f"c_in_ol_{half}"]
        params[f"r_restore_{half}"] = element[f"r_restore_{half}"]
    for name in ("cin", "cf", "cx", "cp", "cr", "c_in_ol"):
        for half in HALVES:
            if params[f"{name}_{half}"] <= 0:
                raise ParamsError(f"{name}_{half} is {params[f'{name}_{half}']:.4g} F, not positive")
    for half in HALVES:
        if params[f"r_restore_{half}"] <= 0:
            raise ParamsError(f"r_restore_{half} is not positive")

    params["a100_mag"] = open_loop["a100_mag"]
    params["a100_deg"] = open_loop["a100_deg"]
    params["a0"], params["fp"] = single_pole(open_loop["a100_mag"], open_loop["a100_deg"])

    # unity feedback: vsp - vsn = -u, and u = a0 (vsp - vsn - vos)
    params["vos"] = offset["vin_diff"] * (1 + 1 / params["a0"])

    for output in ("outp", "outn"):
        high, low = open_loop[f"{output}_max"], open_loop[f"{output}_min"]
        if not high > low:
            raise ParamsError(f"{output} clips at {low:.4g} V and {high:.4g} V")
        params[f"{output}_max"], params[f"{output}_min"] = high, low

    params["sw"], params["fc"] = noise_fit(noise["frequency"], noise["inoise_spectrum"] ** 2)

    for name in ("t_hold", "v_live"):
        if element[name] <= 0:
            raise ParamsError(f"{name} is {element[name]:.4g}, not positive")
        params[name] = element[name]

    lowest = min(params["outp_min"], params["outn_min"])
    highest = max(params["outp_max"], params["outn_max"])
    for half in HALVES:
        levels = tables[half][0]
        if levels[0] > lowest or levels[-1] < highest:
            raise ParamsError(f"element table runs from {levels[0]:.4g} V to {levels[-1]:.4g} V, "
                              f"inside the clipping levels {lowest:.4g} V to {highest:.4g} V")
    return params, tables


def loop_gain_db(params):
    """Mean over the halves of a100 CF / (CIN + CF + CX + C_IN_OL), in dB."""
    gains = [params["a100_mag"] * params[f"cf_{half}"]
             / (params[f"cin_{half}"] + params[f"cf_{half}"] + params[f"cx_{half}"]
                + params[f"c_in_ol_{half}"]) for half in HALVES]
    return 20 * math.log10(sum(gains) / len(gains))


# ============================================================================
# Parameter file
# ============================================================================

def format_params(params, tables, corner):
    lines = [f"# Radsil model parameters at {corner}, written by scripts/model_params.py",
             f"corner {corner}"]
    lines += [f"{name} {params[name]:.9g}" for name in SCALARS]
    for half in HALVES:
        levels, points, grid = tables[half]
        for row, level in enumerate(levels):
            lines += [f"iv_{half} {level:.6g} {point:.6g} {grid[row, col]:.6e}"
                      for col, point in enumerate(points)]
    return "\n".join(lines) + "\n"


def read_params(path):
    """Return the scalars of a parameter file, {name: float}, and its corner."""
    scalars = {}
    corner = None
    for count, line in enumerate(read_text(path).splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if fields[0] == "corner" and len(fields) == 2:
            corner = fields[1]
        elif fields[0] in ("iv_p", "iv_n") and len(fields) == 4:
            continue
        elif fields[0] in SCALARS and len(fields) == 2:
            scalars[fields[0]] = number(fields[1], f"{path}: line {count}")
        else:
            raise ParamsError(f"{path}: line {count} not understood: {text[:60]!r}")
    missing = [name for name in SCALARS if name not in scalars]
    if corner is None or missing:
        raise ParamsError(f"{path}: no {', '.join((['corner'] if corner is None else []) + missing)}")
    return scalars, corner


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        if not folder:
            raise ParamsError("no run folder: give one or set SIGNOFF_DIR")
        if not corner:
            raise ParamsError("SIGNOFF_CORNER is not set, so the file can't name its corner")
        params, tables = derive(folder)
        text = format_params(params, tables, corner)
        with open(os.path.join(folder, "radsil.params"), "w") as handle:
            handle.write(text)
    except (OSError, ParamsError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
