#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_defaults.py  committed model parameters against a fresh bench run
# ----------------------------------------------------------------------------

import sys

from model_params import ParamsError, read_params

RELATIVE = 0.02
ABSOLUTE = {"vos": 1e-4}


def differences(committed, fresh):
    """Scalars of two parameter files that differ by more than their tolerance."""
    old, old_corner = read_params(committed)
    new, new_corner = read_params(fresh)
    if old_corner != new_corner:
        raise ParamsError(f"{committed} is at {old_corner} and {fresh} at {new_corner}")
    found = []
    for name, value in new.items():
        allowed = ABSOLUTE.get(name, RELATIVE * max(abs(value), abs(old[name])))
        if abs(old[name] - value) > allowed:
            found.append((name, old[name], value))
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: model_defaults.py COMMITTED FRESH", file=sys.stderr)
        return 2
    try:
        found = differences(argv[1], argv[2])
    except (OSError, ParamsError) as error:
        print(f"model_defaults: {error}", file=sys.stderr)
        return 1
    for name, old, new in found:
        print(f"model_defaults: {name} is {old:.6g} in {argv[1]} and {new:.6g} in {argv[2]}")
    if found:
        print("model_defaults: run make model_params and commit the file")
        return 1
    print(f"model_defaults: {argv[1]} agrees with {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
