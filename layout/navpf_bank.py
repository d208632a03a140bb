import sys
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype)
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "capm": (89, 44), "met4": (71, 20), "via4": (71, 44), "capm2": (97, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# CAPACITOR ARRAY
UNIT = 46.28        # capm and capm2 side: 4.31 pF a unit, as the schematic's w and l
PLATE = 0.2         # met4 plate beyond capm2 (rule 0.14)
CHANNEL = 12.6      # between columns: eight met2 tracks between vss shields, the islands 1.34 um clear of capm
ROW_GAP = 3.2       # between rows: a met4 guard on vss, 1.34 um clear of capm2 on each side
GUARD = 0.4         # guard grid in every row gap and on the left of every channel: no two paths' plates face
PITCH_X = UNIT + CHANNEL
PITCH_Y = UNIT + ROW_GAP
DUMMY = 12.0        # dummy ring strips: every edge unit sees capm at the same spacing as inside
TRACK = 1.2         # met2 track pitch, a vss shield between tracks: adjacent paths coupled 20 fF without
TRACK_START = 2.3   # first track from the channel's left capm edge, its tab 0.4 um clear of the guard
VIA_PITCH = 5.0     # via3 and via4 grids on the plates
MARGIN = 5.5        # met3 sheet and met5 beyond the dummy ring: room for the met5-to-met3 stacks

# COLLECTOR (y from the top of the switch area)
LINE = 0.5          # collector lines on met3
LINE_PITCH = 0.9
LINE_BASE = 2.4     # lowest line; below it the pads where the drops reach the switch stubs
DUMMY_BOTTOM = 25.6  # bottom dummy row's capm: 2 um above the top line (unrelated met4 keeps 1.34 um from capm2)
SHEET_BOTTOM = LINE_BASE + 24 * LINE_PITCH   # the sheet shields the top line as the shields do the others


def path_nets():
    return [f"c{side}{k}" for k in range(8) for side in "pn"]


def placement():
    """Unit position (row, column) -> net. Each net holds one orbit of the quarter turn about the array's centre,
    so every net's centroid is the centre and a linear gradient in x or y cancels for every path and pair."""
    nets, where = path_nets(), {}
    for i in range(4):
        for j in range(4):
            net = nets[4 * i + j]              # quadrant row i: paths 2i and 2i+1, P beside N
            r, c = i, j
            for _ in range(4):
                where[(r, c)] = net
                r, c = c, 7 - r
    return where


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def grid(self, name, x1, y1, x2, y2, size, pitch, inset):
        """Square cuts of `size` on `pitch`, centred in the box, each at least `inset` inside it."""
        nx = int((x2 - x1 - 2 * inset - size) // pitch) + 1
        ny = int((y2 - y1 - 2 * inset - size) // pitch) + 1
        ox = x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2
        oy = y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(name, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def stacked_unit(d, x, y, w, h):
    """cap_mim_m3_1 (capm over the met3 sheet, via3 up to the met4 plate) under cap_mim_m3_2 (capm2 over that
    plate, via4 up to met5): the plate is the path node, vss on both sides."""
    d.box("capm", x, y, x + w, y + h)
    d.box("capm2", x, y, x + w, y + h)
    d.box("met4", x - PLATE, y - PLATE, x + w + PLATE, y + h + PLATE)
    d.grid("via3", x, y, x + w, y + h, 0.2, VIA_PITCH, 1.0)
    d.grid("via4", x, y, x + w, y + h, 0.8, VIA_PITCH, 1.0)


def draw_array(d, x0):
    """The 8 x 8 units, the dummy ring, the channels' islands and tracks, the met3 and met5 vss sheets.
    Returns the sheet's box and, per net, the list of (track x, track top y) that the collector must reach."""
    y0 = DUMMY_BOTTOM + DUMMY + ROW_GAP
    where = placement()
    sheet_holes = db.Region()
    tracks = {net: [] for net in path_nets()}

    # ACTIVE UNITS
    for (r, c), net in where.items():
        x, y = x0 + c * PITCH_X, y0 + r * PITCH_Y
        stacked_unit(d, x, y, UNIT, UNIT)
        # island in the channel to the left, on this row's track
        tx = x - CHANNEL + TRACK_START + TRACK * r
        yc = y + UNIT / 2
        d.box("met4", tx - 0.1, yc - 0.5, x, yc + 0.5)
        d.box("met3", tx - 0.1, yc - 0.5, tx + 0.4, yc + 0.5)
        d.box("via3", tx + 0.05, yc + 0.15, tx + 0.25, yc + 0.35)
        d.box("via2", tx + 0.05, yc - 0.35, tx + 0.25, yc - 0.15)
        sheet_holes.insert(db.DBox(tx - 0.5, yc - 0.9, tx + 0.8, yc + 0.9).to_itype(d.layout.dbu))
        tracks[net].append((tx, yc + 0.5))

    # DUMMY RING (plates tied to the met3 sheet by via3 outside capm, so both plates are vss)
    left, right = x0 - CHANNEL - DUMMY, x0 + 7 * PITCH_X + UNIT + CHANNEL
    bottom, top = DUMMY_BOTTOM, y0 + 7 * PITCH_Y + UNIT + ROW_GAP
    columns = [(left, DUMMY)] + [(x0 + c * PITCH_X, UNIT) for c in range(8)] + [(right, DUMMY)]
    rows = [(bottom, DUMMY)] + [(y0 + r * PITCH_Y, UNIT) for r in range(8)] + [(top, DUMMY)]
    for i, (x, w) in enumerate(columns):
        for j, (y, h) in enumerate(rows):
            if 0 < i < 9 and 0 < j < 9:
                continue
            stacked_unit(d, x, y, w, h)
            # tie the plate down on the side away from the array
            ox = -1 if i == 0 else (1 if i == 9 else 0)
            oy = -1 if j == 0 else (1 if j == 9 else 0)
            cx, cy = (x + w / 2, y + h / 2)
            vx = cx if ox == 0 else (x - 0.8 if ox < 0 else x + w + 0.6)
            vy = cy if oy == 0 else (y - 0.8 if oy < 0 else y + h + 0.6)
            if ox == 0:
                vx -= 0.1
            if oy == 0:
                vy -= 0.1
            d.box("via3", vx, vy, vx + 0.2, vy + 0.2)
            d.box("met4", min(vx - 0.1, x - PLATE), min(vy - 0.1, y - PLATE),
                  max(vx + 0.3, x + w + PLATE), max(vy + 0.3, y + h + PLATE))

    # GUARD GRID (vss), tied down to the sheet by via3 at every crossing
    gx = [x - CHANNEL + 1.4 for x, w in columns[1:]]
    gy = [y + h + 1.4 for y, h in rows[:-1]]
    for x in gx:
        d.box("met4", x, bottom + DUMMY + 1.4, x + GUARD, top - 1.4 + GUARD)
    for y in gy:
        d.box("met4", left - 1.4 - GUARD, y, right + DUMMY + 1.4 + GUARD, y + GUARD)
    for x in gx + [left - 1.4 - GUARD, right + DUMMY + 1.4]:
        for y in gy:
            d.box("via3", x + 0.1, y + 0.1, x + 0.3, y + 0.3)

    # SHIELDS (vss met2) on both sides of every track, tied up to the sheet in every row gap
    for x, w in columns[1:-1]:
        for j in range(9):
            sx = x - CHANNEL + TRACK_START - 0.6 + TRACK * j
            d.box("met2", sx, SHEET_BOTTOM + 0.3, sx + 0.3, top - ROW_GAP + 0.6)
            for y in gy[:-1]:
                d.box("via2", sx + 0.05, y + 0.1, sx + 0.25, y + 0.3)

    # VSS SHEETS
    sheet = db.DBox(left - MARGIN, SHEET_BOTTOM, right + DUMMY + MARGIN, top + DUMMY + MARGIN)
    d.region("met3", db.Region(sheet.to_itype(d.layout.dbu)) - sheet_holes)
    d.box("met5", sheet.left, bottom - 0.5, sheet.right, sheet.top)
    # met5 down to the met3 sheet: stacks on the left, right and top sides, 4 um clear of the dummies' capm2
    stacks = [(left - 4.0 - 1.4, y) for y in range(int(bottom + 10), int(top), 50)]
    stacks += [(right + DUMMY + 4.0, y) for y in range(int(bottom + 10), int(top), 50)]
    stacks += [(x, top + DUMMY + 4.0) for x in range(int(left + 10), int(right), 50)]
    for x, y in stacks:
        d.box("met4", x, y, x + 1.4, y + 1.4)
        d.box("via4", x + 0.3, y + 0.3, x + 1.1, y + 1.1)
        for i in range(2):
            for j in range(2):
                d.box("via3", x + 0.3 + 0.6 * i, y + 0.3 + 0.6 * j, x + 0.5 + 0.6 * i, y + 0.5 + 0.6 * j)
    return sheet, tracks


def draw_collector(d, sheet, tracks, stubs, rail):
    """Tracks down to one met3 line a net, vss shields between the paths' pairs, and met4 drops from each line to
    its switch stub; every line spans the array, so every path net carries the same collector length."""
    order = []
    for k in range(8):
        order += [f"cp{k}", f"cn{k}", "vss"]
    lines = {net: LINE_BASE + LINE_PITCH * (len(order) - 1 - n) for n, net in enumerate(order) if net != "vss"}
    shields = [LINE_BASE + LINE_PITCH * (len(order) - 1 - n) for n, net in enumerate(order) if net == "vss"]
    xs = [x for spots in tracks.values() for x, _ in spots] + [x for x, _ in stubs.values()]
    x1, x2 = min(xs) - 0.6, max(xs) + 0.9

    # SIGNAL LINES AND TRACKS
    for net, y in lines.items():
        d.box("met3", x1, y, x2, y + LINE)
        d.label("met3", net, x1 + 0.25, y + LINE / 2)
        for tx, ty in tracks[net]:
            d.box("met2", tx, y, tx + 0.3, ty)
            d.box("via2", tx + 0.05, y + 0.15, tx + 0.25, y + 0.35)

    # SHIELDS, COMB AND SHEET (vss)
    for y in shields:
        d.box("met3", sheet.left, y, sheet.right, y + LINE)
    d.box("met3", sheet.left, min(shields), sheet.left + 1.0, sheet.bottom + 0.1)
    d.box("met3", sheet.right - 1.0, min(shields), sheet.right, sheet.bottom + 0.1)
    d.label("met3", "vss", sheet.left + 0.5, sheet.top - 0.5)

    # DROPS to the switch stubs: via3 on the line, met4 down, via3 and via2 through a met3 pad onto the stub
    for net, (sx, width) in stubs.items():
        y = lines[net]
        d.box("via3", sx - 0.1, y + 0.15, sx + 0.1, y + 0.35)
        d.box("met4", sx - 0.2, 0.8, sx + 0.2, y + 0.45)
        d.box("met3", sx - 0.25, 0.8, sx + 0.25, 1.8)
        d.box("via3", sx - 0.1, 1.5, sx + 0.1, 1.7)
        d.box("via2", sx - 0.1, 0.9, sx + 0.1, 1.1)
        d.box("met2", sx - max(width, 0.3) / 2, -0.01, sx + max(width, 0.3) / 2, 1.2)

    # vss from the lowest shield down to the switch area's rail, clear of the pads
    pads = sorted(sx for sx, _ in stubs.values())
    for x in (rail.left + 0.5, rail.right - 2.5):
        assert all(abs(x + 1.0 - p) > 1.6 for p in pads), "a vss strap would short a drop's pad"
        d.box("met3", x, rail.top - 0.5, x + 2.0, min(shields) + LINE)


# SWITCH AREA (below y = 0)
COLUMN = 2.6         # column pitch of every row: the 4-finger input switch (2.0 um of diff) and its source jogs
FINGER = 0.43       # contact to contact: licon 0.17, 0.055 to the gate on each side, L 0.15
INPUT_W = 3.25      # 4 fingers of 3.25 um = the schematic's 13 um
READ_W = (0.6, 0.85, 0.6)   # Gm+, Gm0, Gm- reads (17:12 like their gate loads)
EQ_W = 1.0
RESET_W = 1.0
PHASE_TRACK = 0.46        # met1 track pitch, 0.26 wide: room for mcon and via enclosures
SPINE = 0.5         # met2 vertical pitch, 0.32 wide
RAIL = 2.4          # vss rail on met3 along the top edge
PATH_WIDTH = 0.4    # path columns on met2, stub to the last read row


def draw_switches(cell):
    """Every MOSFET of the bank in rows of equal orientation, path order P0 N0 .. P7 N7 at one column pitch with a
    dummy at each end; the phase spines, tap lines and pins on the bottom edge, the path stubs at y = 0."""
    layout = cell.layout()

    def box(name, x1, y1, x2, y2):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(name, x, y):
        half = {"licon": 0.085, "mcon": 0.085, "via": 0.075, "via2": 0.1}[name]
        box(name, x - half, y - half, x + half, y + half)

    def label(name, text, x, y):
        cell.shapes(layout.layer(*LABEL[name])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def column(c):
        return c * COLUMN

    def contacts(y1, y2, pitch, size, margin):
        count = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        return [start + i * pitch for i in range(count)]

    def gate_contact(xg, yt):
        box("poly", xg - 0.135, yt + 0.2, xg + 0.135, yt + 0.53)
        cut("licon", xg, yt + 0.365)
        box("npc", xg - 0.185, yt + 0.18, xg + 0.185, yt + 0.55)

    def single(xd, yb, w):
        """One finger, source contact 0.43 left of the drain contact at xd, gate contact above the diff."""
        xs, xg, yt = xd - FINGER, xd - FINGER / 2, yb + w
        box("diff", xs - 0.145, yb, xd + 0.145, yt)
        box("poly", xg - 0.075, yb - 0.13, xg + 0.075, yt + 0.2)
        gate_contact(xg, yt)
        for x in (xs, xd):
            for y in contacts(yb, yt, 0.34, 0.17, 0.08):
                cut("licon", x, y)
            box("li", x - 0.085, yb, x + 0.085, yt)
        return xs, xg, yt

    def via_pad(x, y):
        cut("mcon", x, y)
        box("met1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)
        cut("via", x, y)

    def tap_strip(y, x1, x2):
        box("tap", x1, y - 0.205, x2, y + 0.205)
        box("psdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        box("li", x1, y - 0.165, x2, y + 0.165)
        box("met1", x1, y - 0.2, x2, y + 0.2)
        x = x1 + 0.25
        while x < x2 - 0.2:
            cut("licon", x, y)
            cut("mcon", x, y)
            x += 0.5

    def bundle(top):
        """Eight phase tracks between two vss guards; returns the centre of each and the bundle's bottom."""
        # guards 0.16 from the end tracks (0.2 between tracks), so p0 and p7 load like the inner six
        box("met1", ring_left, top - 0.4, track_right, top)
        centres = [top - 0.69 - k * PHASE_TRACK for k in range(8)]
        for y in centres:
            box("met1", track_left, y - 0.13, track_right, y + 0.13)
        guard = centres[-1] - 0.49
        box("met1", ring_left, guard - 0.2, track_right, guard + 0.2)
        return centres, guard - 0.2

    nets = path_nets()
    columns = range(-1, 17)                 # -1 and 16 are the dummies
    spines = [column(-1) - 2.0 - SPINE * k for k in range(8)]
    reset_x = column(17)                    # tap reset drain, right of the read rows' dummy
    gap_x = reset_x - FINGER / 2
    # every tap line between its partner and a vss shield, away from gap
    lines = ["vss", "gp0", "gn0", "vss", "gp1", "gn1", "vss", "gp2", "gn2", "vss", "eq"]
    verticals = [reset_x + 1.0 + SPINE * i for i in range(len(lines))]
    line_x = {net: x for net, x in zip(lines, verticals)}
    tap_end = line_x["gn2"] + 0.16
    bn_x = verticals[-1] + 1.2
    bp_x = bn_x + 1.1
    ring_left = spines[-1] - 0.16 - 0.54
    ring_right = bp_x + 0.4 + 0.5
    track_left, track_right = spines[-1] - 0.16, column(16) + 1.0
    rows = {}

    # VSS RAIL AND TOP TIE
    box("met3", ring_left - 0.33, -RAIL, ring_right + 0.33, 0.0)
    y = -1.2
    tap_strip(y, ring_left, ring_right)
    for x in [column(c) + COLUMN / 2 for c in columns] + [ring_left + 0.2, ring_right - 0.2]:
        cut("via", x, y)
        box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        cut("via2", x, y)
    ties = [y]

    # INPUT ROW: phase pk connects cpk to bp and cnk to bn; strips D S D S D, the path on D
    rows["input"], bottom = bundle(y - 0.4)
    bar = (bottom - 0.84, bottom - 0.2)     # drain bar, two vias onto the path column
    yt = bar[0] - 0.6
    yb = yt - INPUT_W
    source = (yb - 1.0, yb - 0.3)           # source bar, jogs to bp and bn on met3
    bp_y, bn_y = yb - 0.6, yb - 2.0     # 0.8 um apart: less bp-bn coupling
    box("met3", column(0) - 0.8, bp_y - 0.4, bp_x + 0.4, bp_y + 0.4)
    box("met3", column(0) - 0.8, bn_y - 0.4, bn_x + 0.4, bn_y + 0.4)
    for c in columns:
        xc = column(c)
        x0 = xc - 2 * FINGER
        box("diff", x0 - 0.145, yb, x0 + 4 * FINGER + 0.145, yt)
        for i in range(4):
            xg = x0 + (i + 0.5) * FINGER
            box("poly", xg - 0.075, yb - 0.13, xg + 0.075, yt + 0.2)
        box("poly", x0 + FINGER / 2 - 0.075, yt + 0.2, x0 + 3.5 * FINGER + 0.075, yt + 0.53)
        cut("licon", xc + FINGER, yt + 0.365)
        box("npc", xc + FINGER - 0.185, yt + 0.18, xc + FINGER + 0.185, yt + 0.55)
        box("li", xc + FINGER - 0.085, yt + 0.2, xc + FINGER + 0.085, rows["input"][0] + 0.13)
        for i in range(5):
            x = x0 + i * FINGER
            for yc in contacts(yb, yt, 0.34, 0.17, 0.08):
                cut("licon", x, yc)
            box("li", x - 0.085, yb + 0.1, x + 0.085, yt - 0.1)
            for yc in contacts(yb, yt, 0.36, 0.17, 0.2):
                cut("mcon", x, yc)
            if i % 2 == 0:
                box("met1", x - 0.115, yb + 0.1, x + 0.115, bar[0])
            else:
                box("met1", x - 0.115, source[1], x + 0.115, yt - 0.1)
        if c in (-1, 16):
            edge = ring_left if c == -1 else ring_right
            box("met1", edge, bar[0], x0 + 4 * FINGER + 0.115 if c == -1 else x0 - 0.115, bar[1])
            box("met1", edge, source[0], xc + 0.75 if c == -1 else xc - 0.75, source[1])
            cut("mcon", xc + FINGER, sum(bar) / 2)     # dummy: gate, drain and source on vss
            continue
        box("met1", x0 - 0.115, bar[0], x0 + 4 * FINGER + 0.115, bar[1])
        box("met1", xc - 0.75, source[0], xc + 0.75, source[1])
        cut("via", xc, sum(bar) / 2 - 0.165)
        cut("via", xc, sum(bar) / 2 + 0.165)
        cut("mcon", xc + FINGER, rows["input"][c // 2])
        to = bp_y if nets[c][1] == "p" else bn_y
        for x in (xc - 0.55, xc + 0.55):
            box("met2", x - 0.16, yb, x + 0.16, bn_y - 0.45)
            for yv in (source[1] - 0.15, source[0] + 0.15):
                cut("via", x, yv)
            cut("via2", x, to - 0.2)
            cut("via2", x, to + 0.2)
    box("nsdm", column(-1) - 1.14, yb - 0.13, column(16) + 1.14, yt + 0.13)
    box("lvtn", column(-1) - 1.2, yb - 0.2, column(16) + 1.2, yt + 0.2)
    y = yb - 1.4
    tap_strip(y, ring_left, ring_right)
    ties.append(y)

    # EQUALISER ROW: eq connects cpk to cnk, gate midway between the two columns
    eq_y = y - 0.53
    box("met1", column(-2) + COLUMN / 2 - 0.4, eq_y - 0.13, line_x["eq"] + 0.16, eq_y + 0.13)
    yt = eq_y - 0.43
    yb = yt - EQ_W
    ym = yb + EQ_W / 2
    for k in range(-1, 9):
        xm = column(2 * k) + COLUMN / 2
        xs, xg, _ = single(xm + FINGER / 2, yb, EQ_W)
        xd = xm + FINGER / 2
        if k in (-1, 8):
            box("li", xs - 0.085, yb - 0.6, xs + 0.085, yb)
            box("li", xd - 0.085, yb - 0.6, xd + 0.085, yb)
            box("li", xg - 0.085, yt + 0.2, xg + 0.085, y)      # dummy: all three to the tie strips
            continue
        box("li", xg - 0.085, yt + 0.2, xg + 0.085, eq_y + 0.13)
        cut("mcon", xg, eq_y)
        for x, xp in ((xs, column(2 * k)), (xd, column(2 * k + 1))):
            cut("mcon", x, ym)
            box("met1", x + (0.115 if xp < x else -0.115), ym - 0.18, xp + (-0.145 if xp < x else 0.145), ym + 0.18)
            cut("via", xp, ym)
    box("nsdm", column(-2) + COLUMN / 2 - 0.5, yb - 0.13, column(16) + COLUMN / 2 + 0.5, yt + 0.13)
    box("lvtn", column(-2) + COLUMN / 2 - 0.56, yb - 0.2, column(16) + COLUMN / 2 + 0.56, yt + 0.2)
    y = yb - 0.6
    tap_strip(y, ring_left, ring_right)
    ties.append(y)
    eq_top = eq_y + 0.13

    # READ ROWS: tap i reads path j on phase p(j+1+i), then the tap reset beyond the right dummy
    taps = {}
    for i, w in enumerate(READ_W):
        centres, bottom = bundle(y - 0.4)
        rows[f"read{i}"] = centres
        yt = bottom - 0.2
        yb = yt - w
        # gp and gn each between two vss guards 0.4 wide like the tie strip: same neighbours, and no long
        # gp-gn coupling, which would count twice in the differential tap capacitance
        gp_y, gn_y = yb - 1.08, yb - 2.14
        taps[f"gp{i}"], taps[f"gn{i}"] = gp_y, gn_y
        for guard_y in (yb - 0.55, yb - 1.61):
            box("met1", ring_left, guard_y - 0.2, tap_end, guard_y + 0.2)
        box("met1", column(0) - 0.8, gp_y - 0.13, tap_end, gp_y + 0.13)
        box("met1", column(0) - 0.8, gn_y - 0.13, tap_end, gn_y + 0.13)
        for c in columns:
            xs, xg, _ = single(column(c), yb, w)
            if c in (-1, 16):
                box("li", xs - 0.085, yb - 2.67, xs + 0.085, yb)
                box("li", column(c) - 0.085, yb - 2.67, column(c) + 0.085, yb)
                box("li", xg - 0.085, yt + 0.2, xg + 0.085, y)  # dummy: all three to the tie strips
                continue
            box("li", xg - 0.085, yt + 0.2, xg + 0.085, centres[0] + 0.13)
            cut("mcon", xg, centres[(c // 2 + 1 + i) % 8])
            box("li", xs - 0.085, gn_y - 0.13, xs + 0.085, yb)
            cut("mcon", xs, gp_y if nets[c][1] == "p" else gn_y)
            via_pad(column(c), yb + w / 2)
        xs, xg, reset_top = single(reset_x, yb, RESET_W)
        box("li", xs - 0.085, gn_y - 0.13, xs + 0.085, yb)
        box("li", reset_x - 0.085, gn_y - 0.13, reset_x + 0.085, yb)
        cut("mcon", xs, gp_y)
        cut("mcon", reset_x, gn_y)
        box("li", xg - 0.085, reset_top + 0.2, xg + 0.085, reset_top + 0.53)
        via_pad(xg, reset_top + 0.365)
        if i == 0:
            gap_top = reset_top + 0.545
        box("nsdm", column(-1) - 0.71, yb - 0.13, reset_x + 0.275, yb + RESET_W + 0.13)
        box("lvtn", column(-1) - 0.78, yb - 0.2, reset_x + 0.345, yb + RESET_W + 0.2)
        y = yb - 2.67
        tap_strip(y, ring_left, ring_right)
        ties.append(y)
    path_bottom = y       # past the last tap tracks: every tap row crosses all sixteen columns

    # SUBSTRATE RING SIDES
    bottom = y - 0.33
    for x in (ring_left, ring_right):
        # tap and psdm run out to the strips' outer edges, so psdm encloses the tap by 0.125 at the corners too
        box("tap", x - 0.205, ties[-1] - 0.205, x + 0.205, ties[0] + 0.205)
        box("psdm", x - 0.33, ties[-1] - 0.33, x + 0.33, ties[0] + 0.33)
        box("li", x - 0.165, ties[-1], x + 0.165, ties[0])
        box("met1", x - 0.2, ties[-1], x + 0.2, ties[0])
        for t1, t2 in zip(ties, ties[1:]):
            yc = t1 - 0.5
            while yc > t2 + 0.4:
                cut("licon", x, yc)
                cut("mcon", x, yc)
                yc -= 0.5

    # PHASE SPINES: equal length, bottom edge to the input row, one via on their own track of each row
    ports = {}
    for k, x in enumerate(spines):
        box("met2", x - 0.16, bottom, x + 0.16, rows["input"][0] + 0.13)
        for centres in rows.values():
            cut("via", x, centres[k])
        ports[f"p{k}"] = ("met2", x)

    # TAP, GAP AND EQ LINES: the six tap lines equal in length, so every tap node carries the same wire
    tap_top = taps["gp0"] + 0.13
    for net, x in zip(lines, verticals):
        if net == "eq":
            box("met2", x - 0.16, bottom, x + 0.16, eq_top)
            cut("via", x, eq_y)
            ports[net] = ("met2", x)
            continue
        box("met2", x - 0.16, bottom + (0.1 if net == "vss" else 0.0), x + 0.16, tap_top)
        if net == "vss":
            for y in ties[3:]:
                cut("via", x, y)
        else:
            cut("via", x, taps[net])
            ports[net] = ("met2", x)
    box("met2", gap_x - 0.15, bottom, gap_x + 0.15, gap_top)
    ports["gap"] = ("met2", gap_x)
    box("met3", bn_x - 0.4, bottom, bn_x + 0.4, bn_y + 0.4)
    box("met3", bp_x - 0.4, bottom, bp_x + 0.4, bp_y + 0.4)
    ports["bn"] = ("met3", bn_x)
    ports["bp"] = ("met3", bp_x)

    # PATH COLUMNS from the stubs at y = 0 down through every row
    stubs = {}
    for c, net in enumerate(nets):
        box("met2", column(c) - PATH_WIDTH / 2, path_bottom, column(c) + PATH_WIDTH / 2, 0.0)
        stubs[net] = (column(c), PATH_WIDTH)

    # PINS AND LABELS
    pins = {}
    for net, (metal, x) in ports.items():
        half = 0.4 if metal == "met3" else 0.15
        pin = db.DBox(x - half, bottom, x + half, bottom + 0.6)
        label(metal, net, pin.center().x, pin.center().y)
        pins[net] = (LAYERS[metal], pin)
    vss = db.DBox(ring_left - 0.33, -RAIL, ring_right + 0.33, 0.0)
    label("met3", "vss", vss.center().x, vss.center().y)
    area = db.DBox(ring_left - 0.33, bottom, ring_right + 0.33, 0.0)
    return {"stubs": stubs, "vss": vss, "ports": pins, "bbox": area}


# TOP LEVEL
def draw(path):
    d = Drawing("navpf_bank")
    switches = draw_switches(d.cell)
    centre = switches["bbox"].center().x
    x0 = centre - (7 * PITCH_X + UNIT) / 2
    sheet, tracks = draw_array(d, x0)
    draw_collector(d, sheet, tracks, switches["stubs"], switches["vss"])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(path))
    return d


def picture(gds, png):
    """A small PNG of the drawn bank for the README (generated by this script, committed)."""
    import klayout.lay as lay
    import os
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 640, 640)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/navpf_bank.gds")
    draw(out)
    if "--png" in sys.argv:
        picture(out, sys.argv[sys.argv.index("--png") + 1])
