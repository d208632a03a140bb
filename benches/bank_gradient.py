#!/usr/bin/env python3
import os
import sys

import klayout.db as db

STACK = [  # bottom up, each layer touching the next
    ("li", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via", (68, 44)), ("met2", (69, 20)),
    ("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)), ("met4", (71, 20)), ("via4", (71, 44)),
    ("met5", (72, 20)),
]
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
UNITS = {"capm": (89, 44), "capm2": (97, 44)}
NETS = [f"c{side}{k}" for side in "pn" for k in range(8)]
PAIRS = [(f"cp{k}", f"cn{k}") for k in range(8)] + [
    (f"c{side}{k}", f"c{side}{(k + 1) % 8}") for side in "pn" for k in range(8)  # path 7 is followed by path 0
]
PER_PATH = 4  # capm units, and as many capm2
PPM_PER_UM = 10  # gradient of 1 %/mm


def fail(message):
    raise SystemExit(f"bank_gradient.py: {message}")


def centroid(polygons, dbu):
    """Area-weighted centroid in um, from each polygon's hull."""
    area = sx = sy = 0
    for polygon in polygons:
        points = list(polygon.each_point_hull())
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            sx += (a.x + b.x) * cross
            sy += (a.y + b.y) * cross
    return sx / (3 * area) * dbu, sy / (3 * area) * dbu


def extracted_units(path, name):
    """{net: [count, area in um2]} of the MIM units of cell `name` in the netlist that the sign-off simulates; a
    unit with both plates on vss is a dummy and is left out."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read the netlist {path}: {error.strerror}")
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return found
        elif inside and words and words[0][0] in "xX" and "cap_mim_m3_" in line:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                area = float(params["w"]) * float(params["l"])
            except (KeyError, ValueError):
                fail(f"a MIM unit without w and l in {path}: {line.strip()}")
            nets = {words[1], words[2]} - {"vss"}
            if len(nets) > 1:
                fail(f"a MIM unit between two path nets in {path}: {line.strip()}")
            if nets:
                entry = found.setdefault(nets.pop(), [0, 0.0])
                entry[0] += 1
                entry[1] += area
    fail(f"no subcircuit {name} in the netlist {path}")


def offset_ppm(a, b):
    return PPM_PER_UM * max(abs(a[0] - b[0]), abs(a[1] - b[1]))


def main(argv):
    path = os.path.abspath(argv[1] if len(argv) > 1 else "build/layout/navpf_bank.gds")
    name = argv[2] if len(argv) > 2 else "navpf_bank"
    netlist = os.environ.get("SIGNOFF_NETLIST") and os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    if os.environ.get("SIGNOFF_DIR"):
        os.chdir(os.environ["SIGNOFF_DIR"])

    # LAYOUT
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    top = layout.cell(name)
    if top is None:
        fail(f"no cell {name} in {path}")

    def region(spec):
        return db.Region(layout.begin_shapes(top, layout.layer(*spec)))

    units = {kind: region(spec) for kind, spec in UNITS.items()}
    for shapes in units.values():
        shapes.merged_semantics = False

    # CONNECTIVITY
    # via3 on capm and via4 on capm2 reach the cap's top plate, so they must not join the met3 or met4 beneath
    conductors = {layer: region(spec) for layer, spec in STACK}
    conductors["via3"] -= units["capm"]
    conductors["via4"] -= units["capm2"]
    l2n = db.LayoutToNetlist(name, layout.dbu)
    for layer, shapes in conductors.items():
        l2n.register(shapes, layer)
        l2n.connect(shapes)
    for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
        l2n.connect(conductors[lower], conductors[upper])
    labelled = set()
    for layer, spec in LABELS.items():
        texts = db.Texts(top.shapes(layout.layer(*spec)))
        labelled |= {text.string for text in texts.each()}
        l2n.register(texts, f"{layer}_label")
        l2n.connect(conductors[layer], texts)
    for net in NETS + ["vss"]:
        if net not in labelled:
            fail(f"no label {net} in {name}")
    l2n.extract_netlist()
    nets = list(l2n.netlist().circuit_by_name(name).each_net())
    for net in nets:
        if "," in net.name:
            fail(f"labels {' and '.join(sorted(net.name.split(',')))} are on one net")
    for missing in set(NETS + ["vss"]) - {net.name for net in nets}:
        fail(f"label {missing} is on no conductor, so net {missing} is missing")

    # UNITS BY THE NET OF THEIR MET4 PLATE
    owners = {}
    for net in nets:
        plate = l2n.shapes_of_net(net, conductors["met4"])
        if plate.is_empty():
            continue
        for kind, shapes in units.items():
            for unit in shapes.overlapping(plate).each():
                owners.setdefault((kind, unit), set()).add(net.name)
    placed = {net: {kind: [] for kind in UNITS} for net in NETS + ["vss"]}
    for kind, shapes in units.items():
        for unit in shapes.each():
            where = f"{kind} unit at {unit.bbox().center().to_dtype(layout.dbu)} um"
            owner = sorted(owners.get((kind, unit), {""}))
            if len(owner) > 1:
                fail(f"{where} is on nets {' and '.join(net or '(unlabelled)' for net in owner)}")
            if not owner[0]:
                fail(f"{where} has no labelled net")
            if owner[0] not in placed:
                fail(f"{where} is on {owner[0]}, neither a path net nor vss")
            placed[owner[0]][kind].append(unit)
    for net in NETS:
        counts = " and ".join(f"{len(found)} {kind}" for kind, found in placed[net].items())
        if any(len(found) != PER_PATH for found in placed[net].values()):
            fail(f"{net} has {counts} units, not {PER_PATH} of each")

    # CENTROIDS
    path_units = {net: [unit for found in placed[net].values() for unit in found] for net in NETS}

    # THE SAME UNITS IN THE EXTRACTED NETLIST (positions from the drawing, the circuit from the extraction)
    if netlist:
        extracted = extracted_units(netlist, name)
        for net in NETS:
            drawn = [len(path_units[net]), sum(unit.area() for unit in path_units[net]) * layout.dbu ** 2]
            count, area = extracted.get(net, [0, 0.0])
            if count != drawn[0] or abs(area - drawn[1]) > 1e-3 * drawn[1]:
                fail(f"{net}: the extraction has {count} units of {area:.1f} um2, the drawing {drawn[0]} of {drawn[1]:.1f}")
        if set(extracted) - set(NETS):
            fail(f"MIM units on {', '.join(sorted(set(extracted) - set(NETS)))} in the extraction")
    centres = {net: centroid(path_units[net], layout.dbu) for net in NETS}
    whole = centroid([unit for net in NETS for unit in path_units[net]], layout.dbu)
    error = max(offset_ppm(centres[net], whole) for net in NETS)
    pair = max(offset_ppm(centres[a], centres[b]) for a, b in PAIRS)

    for net in NETS:
        print(f"unit_count_{net} = {len(path_units[net])}")
    print(f"dummy_count = {sum(map(len, placed['vss'].values()))}")
    if netlist:
        print(f"extracted_unit_count = {sum(count for count, _ in extracted.values())}")
    print(f"gradient_error_ppm = {error:.3f}")
    print(f"gradient_pair_ppm = {pair:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
