#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# synthetic_params.py  synthetic parameter files for the model tests
# ----------------------------------------------------------------------------
"""Writes synthetic_tt.params and synthetic_cf2.params beside this script.

Neither file comes from a simulation. The scalars are the typical figures of
the channel, with equal halves, and each element follows
I = I0 sinh((VS - VOUT) / V0), 5e13 ohm at 0 V and about 2.7 nA at 0.6 V.
The second file has CF of half p doubled.
"""

import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent

# element law
R_ZERO = 5e13
V0     = 0.038
I0     = V0 / R_ZERO

# element grid (V): 20 mV about the operating point, so that VS = VOUT falls
# on grid points and the interpolated element is odd about it, 100 mV outside
FINE        = [round(0.3 + 0.02 * index, 4) for index in range(41)]
VOUT_POINTS = [0.0, 0.1, 0.2] + FINE + [round(1.2 + 0.1 * index, 4) for index in range(7)]
VS_POINTS   = [-0.2, -0.1, 0.0, 0.1, 0.2] + FINE + [round(1.2 + 0.1 * index, 4) for index in range(9)]

A100_MAG = 23786.0
A100_DEG = -18.2

SCALARS = [
    ("cin_p",       40e-12),
    ("cin_n",       40e-12),
    ("cf_p",        0.4e-12),
    ("cf_n",        0.4e-12),
    ("cx_p",        0.1e-15),
    ("cx_n",        0.1e-15),
    ("cp_p",        12.66e-12),
    ("cp_n",        12.66e-12),
    ("cr_p",        0.6e-15),
    ("cr_n",        0.6e-15),
    ("c_in_ol_p",   25.9e-12),
    ("c_in_ol_n",   25.9e-12),
    ("a100_mag",    A100_MAG),
    ("a100_deg",    A100_DEG),
    ("a0",          A100_MAG / math.cos(math.radians(-A100_DEG))),
    ("fp",          100.0 / math.tan(math.radians(-A100_DEG))),
    ("vos",         50e-6),
    ("outp_max",    1.62),
    ("outp_min",    0.18),
    ("outn_max",    1.62),
    ("outn_min",    0.18),
    ("sw",          1.9e-15),
    ("fc",          30.0),
    ("r_restore_p", 1.7e7),
    ("r_restore_n", 1.7e7),
    ("t_hold",      23.1e-3),
    ("v_live",      1.38),
]


def current(vout, vs):
    return I0 * math.sinh((vs - vout) / V0)


def write(path, title, changes):
    values = dict(SCALARS)
    values.update(changes)
    lines = [f"# {title}",
             f"# written by tests/cases/model/{pathlib.Path(__file__).name}; not from a simulation",
             "",
             "corner synthetic_tt"]
    lines += [f"{name:<12} {values[name]:.6g}" for name, _ in SCALARS]
    for table in ("iv_p", "iv_n"):
        lines.append("")
        lines += [f"{table} {vout:.4f} {vs:.4f} {current(vout, vs):.6e}"
                  for vout in VOUT_POINTS for vs in VS_POINTS]
    path.write_text("\n".join(lines) + "\n")


def main():
    write(HERE / "synthetic_tt.params", "synthetic tt parameters of the Radsil model", {})
    write(HERE / "synthetic_cf2.params",
          "synthetic tt parameters of the Radsil model with CF of half p doubled",
          {"cf_p": 0.8e-12})


if __name__ == "__main__":
    main()
