#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# well_diodes.py  the kit's n-well diode on every drawn well of a block
# ----------------------------------------------------------------------------
"""Write a SPICE include with one n-well to substrate diode per well net.

Magic's extraction of SKY130 gives each n-well its capacitance to the
substrate but no junction, so the well's reverse current is missing from the
extracted netlist. This script reads the flat extraction of a drawn block
(scripts/wells.tcl), sums the n-well area and edge of every net, and writes
the kit's sky130_fd_pr__model__parasitic__diode_ps2nw from the substrate to
each well on a net inside the block. A well on one of the block's ports
(its supplies, VOCM) draws its current from outside the block and gets no
diode here. The nodes are named through a bench's hierarchy (PREFIX + net),
so the include is added to a deck of the whole channel beside its netlist.

The diode's capacitance multipliers are set to zero: the extraction already
holds the well's capacitance, and the diode is there for its current alone.

Usage: well_diodes.py EXT SUBCKT OUT --model FILE --prefix P
"""

import argparse
import re
import sys

# In the ngspice() style of SKY130's Magic tech file the n-well is the third
# resistance class, with a sheet resistance of 950 kohm.
NWELL_CLASS = 2
NWELL_OHM = 950000
MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"
GENERATED = re.compile(r"[#/]|^[aw]_")


class ExtError(Exception):
    pass


def read_wells(text):
    """Return {net: (area_um2, edge_um)} for every net that holds n-well."""
    unit = None
    classes = None
    wells = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key == "scale":
            if len(fields) != 4:
                raise ExtError(f"line {number}: scale needs three numbers")
            unit = float(fields[3]) * 1e-8          # um per unit
        elif key == "resistclasses":
            classes = [int(f) for f in fields[1:]]
            if len(classes) <= NWELL_CLASS or classes[NWELL_CLASS] != NWELL_OHM:
                raise ExtError(f"line {number}: no n-well class of {NWELL_OHM} ohm "
                               f"in place {NWELL_CLASS + 1}")
        elif key == "merge":
            raise ExtError(f"line {number}: merge in a flat extraction")
        elif key == "node":
            if unit is None or classes is None:
                raise ExtError(f"line {number}: node before scale and resistclasses")
            if len(fields) != 7 + 2 * len(classes):
                raise ExtError(f"line {number}: node has {len(fields)} fields, "
                               f"not {7 + 2 * len(classes)}")
            name = fields[1].strip('"')
            area = int(fields[7 + 2 * NWELL_CLASS]) * unit * unit
            edge = int(fields[8 + 2 * NWELL_CLASS]) * unit
            if area > 0:
                if name in wells:
                    raise ExtError(f"line {number}: net {name} twice")
                wells[name] = (area, edge)
    if unit is None or classes is None:
        raise ExtError("no scale or resistclasses line")
    return wells


def read_ports(text):
    """Ports of the first .subckt line of a netlist, with its + lines."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [p for p in ports if "=" not in p]
            if not ports:
                raise ExtError("the .subckt line has no ports")
            return ports
    raise ExtError("no .subckt line")


def diodes(wells, ports, prefix, substrate):
    """Lines of the include: a diode on each well net inside the block."""
    kept = {net: ae for net, ae in sorted(wells.items()) if net not in ports}
    unnamed = [net for net in kept if GENERATED.search(net)]
    if unnamed:
        raise ExtError("wells without a label: " + ", ".join(unnamed))
    if not kept:
        raise ExtError("no well outside the supplies")
    lines = [f"* {net}: a port, area {area:.4g} edge {edge:.4g}, its current from outside"
             for net, (area, edge) in sorted(wells.items()) if net in ports]
    return lines + [f"dwell_{net} {substrate} {prefix}{net} {MODEL} area={area:.4g} pj={edge:.4g}"
                    for net, (area, edge) in kept.items()]


def model_card(text):
    """The .model card of the diode and its + lines, without comments."""
    card = []
    for line in text.splitlines():
        fields = line.split()
        if card:
            if not line.startswith("+"):
                break
            card.append(line.split(";")[0].rstrip())
        elif len(fields) >= 3 and fields[0].lower() == ".model" and fields[1] == MODEL:
            card.append(line.rstrip())
    if not card:
        raise ExtError(f"no .model {MODEL}")
    return card


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("ext")
    parser.add_argument("subckt", help="the block's netlist, for its ports")
    parser.add_argument("out")
    parser.add_argument("--model", required=True, help="the kit's ps2nw model file")
    parser.add_argument("--prefix", required=True, help="hierarchy of the block in the bench")
    parser.add_argument("--substrate", default="0")
    args = parser.parse_args(argv)
    try:
        with open(args.subckt) as handle:
            ports = set(read_ports(handle.read()))
        with open(args.ext) as handle:
            lines = diodes(read_wells(handle.read()), ports, args.prefix, args.substrate)
    except (OSError, ExtError) as error:
        print(f"well_diodes: {error}", file=sys.stderr)
        return 1
    try:
        with open(args.model) as handle:
            card = model_card(handle.read())
    except (OSError, ExtError) as error:
        print(f"well_diodes: {args.model}: {error}", file=sys.stderr)
        return 1
    header = [
        f"* Generated by scripts/well_diodes.py from {args.ext}; do not edit.",
        "* The kit's n-well to substrate diode on every drawn well inside the",
        "* block, with the well's area (um2) and edge (um); capacitance zero,",
        "* since the extraction holds it. Its model card is copied from",
        f"* {args.model}, since a deck's kit includes give way to the header's.",
        f".param {MODEL}__ajunction_mult=0 {MODEL}__pjunction_mult=0",
    ] + card
    with open(args.out, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
