#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_groups.py  input-referred noise of each device group
# ----------------------------------------------------------------------------
"""Sum ngspice's integrated noise contributions into device groups.

Reads the 'print all' dump of a noise2 plot (lines 'inoise_total... = value')
and prints one line 'noise_GROUP_uvrms = value' a group.  Contributions add
in power.  Every device must fall in exactly one group, the groups must add
up to the total, and every group that a row judges must hold a device, or the
script fails.
"""

import math
import os
import re
import sys

# first match wins; patterns are searched in the device's instance path
GROUPS = [
    ("bench",     r"^r(src[pn]|en)$"),
    ("pair",      r"\.xota\.xmin[pn]\."),
    ("tail",      r"\.xota\.xmtail\."),
    ("sinks",     r"\.xota\.xmsink"),
    ("tops",      r"\.xota\.xm(top|cmc)[pn]\."),
    ("cascodes",  r"\.xota\.xm[np]casc[pn]\."),
    ("ota_bias",  r"\.xota\."),
    ("cmfb",      r"\.xcmfb\."),
    ("pseudores", r"\.xpr\."),
    ("bias",      r"\.xbias\."),
    ("probe",     r"^\w+\.xs(bias|ide|lota|lcmfb)\."),
]

# Groups that a row judges. Renumbered device names would leave such a group
# empty and print 0, which passes its row, so an empty one fails the script.
REQUIRED = ("sinks",)

LINE = re.compile(r"^\s*(inoise_total\S*)\s*=\s*(\S+)\s*$")
TOTAL = "inoise_total"
CLOSURE = 0.01


class NoiseError(Exception):
    pass


def parse(text):
    """Return {name: value} of every inoise_total line; fail on anything else."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"line {number} not understood: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"line {number} has no number: {line.strip()!r}")
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"line {number} is not a noise voltage: {value}")
        values[match.group(1)] = value
    if TOTAL not in values:
        raise NoiseError("no inoise_total line")
    return values


def device_totals(values):
    """Keep each device's own total, dropping its generators (NAME.id, NAME_thermal)."""
    names = [name for name in values if name != TOTAL]
    devices = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "._"
               for other in names):
            continue
        device = name[len(TOTAL) + 1:]
        devices[device] = values[name]
    return devices


def assign(devices, groups=GROUPS):
    """Return {group: [device, ...]}, each device in the first group it matches."""
    members = {label: [] for label, _ in groups}
    for device in devices:
        for label, pattern in groups:
            if re.search(pattern, device):
                members[label].append(device)
                break
        else:
            raise NoiseError(f"device {device} is in no group")
    return members


def combine(devices, members):
    return {label: math.sqrt(sum(devices[name] ** 2 for name in names))
            for label, names in members.items()}


def group(devices, groups=GROUPS):
    return combine(devices, assign(devices, groups))


def check_required(members, required):
    for label in required:
        if label not in members:
            raise NoiseError(f"group {label} is judged by a row but is not a group")
        if not members[label]:
            raise NoiseError(f"group {label} holds no device, so its row would read 0")


def summarise(text, groups=GROUPS, required=()):
    values = parse(text)
    devices = device_totals(values)
    members = assign(devices, groups)
    grouped = combine(devices, members)
    total = values[TOTAL]
    summed = math.sqrt(sum(v ** 2 for v in grouped.values()))
    if total <= 0 or abs(summed - total) > CLOSURE * total:
        raise NoiseError(f"groups add to {summed:.4g} V, total is {total:.4g} V")
    check_required(members, required)
    return grouped


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(
        os.environ.get("SIGNOFF_DIR", "."), "noise_devices.txt")
    try:
        with open(path) as handle:
            grouped = summarise(handle.read(), required=REQUIRED)
    except (OSError, NoiseError) as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1
    for label, value in grouped.items():
        print(f"noise_{label}_uvrms = {value * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
