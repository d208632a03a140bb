#!/usr/bin/env python3
import sys

import klayout.db as db

from navpf_bank import LAYERS  # the layout script's own layer table; this folder is on the path when run

# nsd.5a / psd.5a and nsd.5b / psd.5b of SkyWater's periphery rules: an implant encloses the diffusion or tap under it
# by 0.125 um, except along a butting edge, where diffusion meets tap and the implants change over. The kit's KLayout
# manufacturing deck has no such rule and Magic reads the implant into its device types, so signoff's DRC does not
# hold it; this script does. Usage: implant_enclosure.py GDS CELL. Prints each shortfall, the number of diffusion
# and tap regions read, then the count of shortfalls.
CHECKED = ("diff", "tap", "nsdm", "psdm")
ENCLOSURE_UM = 0.125
RULES = {("nsdm", "diff"): "nsd.5a", ("psdm", "diff"): "psd.5a", ("nsdm", "tap"): "nsd.5b", ("psdm", "tap"): "psd.5b"}


def fail(message):
    raise SystemExit(f"implant_enclosure.py: {message}")


def regions(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError for a missing, garbled or cut stream
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    if not layout.has_cell(name):
        fail(f"no cell {name} in {path}")
    cell = layout.cell(name)
    found = {}
    for key in CHECKED:
        index = layout.find_layer(*LAYERS[key])
        found[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return found, layout.dbu


def shortfalls(found, dbu):
    """(rule, x, y) in um for each inner edge of diffusion or tap that its implant encloses by less than 0.125 um,
    measured with euclidean corners; an inner edge that lies along a butting edge is not counted."""
    distance = round(ENCLOSURE_UM / dbu)
    butting = found["diff"].edges() & found["tap"].edges()
    out = []
    for (implant, inner), rule in RULES.items():
        under = found[inner] & found[implant]
        for pair in found[implant].enclosing_check(under, distance, False, db.Metrics.Euclidian).each():
            edge = pair.second
            if (db.Edges([edge]) - butting).is_empty():
                continue
            centre = edge.bbox().center()
            out.append((rule, centre.x * dbu, centre.y * dbu))
    return sorted(out)


def main():
    if len(sys.argv) != 3:
        fail("usage: implant_enclosure.py GDS CELL")
    found, dbu = regions(sys.argv[1], sys.argv[2])
    if found["diff"].is_empty() and found["tap"].is_empty():
        fail(f"no diffusion or tap in cell {sys.argv[2]}")
    errors = shortfalls(found, dbu)
    for rule, x, y in errors:
        print(f"{rule}: implant encloses by less than {ENCLOSURE_UM} um at ({x:.3f}, {y:.3f})")
    print(f"checked={found['diff'].count()} diff, {found['tap'].count()} tap")
    print(f"implant_enclosure_errors={len(errors)}")


if __name__ == "__main__":
    main()
