import os
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "implant_enclosure.py")
BANK = os.path.join(HERE, "..", "build", "layout", "navpf_bank.gds")  # drawn by `make layout`, which `make test` runs
LAYER = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}  # the kit's numbers, not the script's
X0, Y0 = 100.0, 200.0  # away from 0, so a location read with a wrong sign or unit cannot pass


def write(path, shapes, cell="navpf_bank"):
    """shapes: (layer, left, bottom, right, top) in um, relative to (X0, Y0)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, left, bottom, right, top_edge in shapes:
        top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(X0 + left, Y0 + bottom, X0 + right, Y0 + top_edge))
    layout.write(str(path))
    return path


def run(path, cell="navpf_bank"):
    done = subprocess.run([sys.executable, SCRIPT, str(path), cell], capture_output=True, text=True)
    lines = done.stdout.splitlines()
    errors = [line for line in lines if ": implant encloses" in line]
    counts = [int(line.split("=")[1]) for line in lines if line.startswith("implant_enclosure_errors=")]
    return done.returncode, errors, counts, done.stderr


def errors_of(tmp_path, shapes):
    """[(rule, x, y)] in um, x and y relative to (X0, Y0)."""
    code, errors, counts, stderr = run(write(tmp_path / "case.gds", shapes))
    assert code == 0 and counts == [len(errors)], stderr
    out = []
    for line in errors:
        rule, at = line.split(": implant encloses by less than 0.125 um at ")
        x, y = (float(v) for v in at.strip("()").split(", "))
        out.append((rule, round(x - X0, 3), round(y - Y0, 3)))
    return out


def near(found, expected):
    """The same rules in the same order, each place within 2 nm (an edge's centre is rounded to the grid)."""
    return len(found) == len(expected) and all(
        a[0] == b[0] and abs(a[1] - b[1]) <= 0.002 and abs(a[2] - b[2]) <= 0.002 for a, b in zip(found, expected))


def tap_in(left, bottom, right, top):
    """A 1.0 x 0.41 um tap with psdm out to the given distances on each side."""
    return [("tap", 0, 0, 1.0, 0.41), ("psdm", -left, -bottom, 1.0 + right, 0.41 + top)]


def test_enclosure_of_0_125_passes_and_0_124_fails_on_each_side(tmp_path):
    assert errors_of(tmp_path, tap_in(0.125, 0.125, 0.125, 0.125)) == []
    sides = {"left": (0, 0.205), "bottom": (0.5, 0), "right": (1.0, 0.205), "top": (0.5, 0.41)}
    for k, (side, (x, y)) in enumerate(sides.items()):
        margins = [0.125] * 4
        margins[k] = 0.124
        assert near(errors_of(tmp_path, tap_in(*margins)), [("psd.5b", x, y)]), side


def test_tap_edge_along_the_implant_edge_fails(tmp_path):
    # a side tap that sticks out past the strip's end with its end on the side psdm's edge
    strip = [("tap", 0, 0, 5.0, 0.41), ("psdm", -0.125, -0.125, 5.125, 0.535)]
    side = [("tap", -0.205, 0.205, 0.205, 5.0), ("psdm", -0.33, 0.205, 0.33, 5.125)]
    assert near(errors_of(tmp_path, strip + side), [("psd.5b", -0.1025, 0.205)])
    # the same corner with the side tap and its psdm run out to the strip's outer edges, as the ring's corners are drawn
    side = [("tap", -0.205, 0, 0.205, 5.0), ("psdm", -0.33, -0.125, 0.33, 5.125)]
    assert errors_of(tmp_path, strip + side) == []


def test_diffusion_and_nsdm_are_read_as_their_own_rules(tmp_path):
    diff = [("diff", 0, 0, 2.0, 1.0), ("nsdm", -0.125, -0.125, 2.125, 1.0 + 0.1)]
    assert near(errors_of(tmp_path, diff), [("nsd.5a", 1.0, 1.0)])
    diff = [("diff", 0, 0, 2.0, 1.0), ("psdm", -0.125 + 0.05, -0.125, 2.125, 1.125)]
    assert near(errors_of(tmp_path, diff), [("psd.5a", 0, 0.5)])
    tap = [("tap", 0, 0, 2.0, 1.0), ("nsdm", -0.125, -0.125, 2.125, 1.125)]
    assert errors_of(tmp_path, tap) == []


def test_butting_edge_is_exempt_and_only_it(tmp_path):
    # n+ diffusion butting a p+ tap at x = 2: the implants change over on the butting edge
    butted = [("diff", 0, 0, 2.0, 1.0), ("nsdm", -0.125, -0.125, 2.0, 1.125),
              ("tap", 2.0, 0, 3.0, 1.0), ("psdm", 2.0, -0.125, 3.125, 1.125)]
    assert errors_of(tmp_path, butted) == []
    # the same diffusion with the tap moved 0.5 um away: its right edge is no longer a butting edge
    apart = [("diff", 0, 0, 2.0, 1.0), ("nsdm", -0.125, -0.125, 2.0, 1.125),
             ("tap", 2.5, 0, 3.5, 1.0), ("psdm", 2.5 - 0.125, -0.125, 3.625, 1.125)]
    assert near(errors_of(tmp_path, apart), [("nsd.5a", 2.0, 0.5)])


def test_fails_on_missing_or_broken_input(tmp_path):
    good = write(tmp_path / "good.gds", tap_in(0.125, 0.125, 0.125, 0.125))
    (tmp_path / "garbled.gds").write_text("not a stream\n" * 20)
    (tmp_path / "cut.gds").write_bytes(good.read_bytes()[:good.stat().st_size // 2])
    cases = [
        ("cannot read", tmp_path / "absent.gds", "navpf_bank"),
        ("cannot read", tmp_path / "garbled.gds", "navpf_bank"),
        ("cannot read", tmp_path / "cut.gds", "navpf_bank"),
        ("no cell other", good, "other"),
        ("no diffusion or tap", write(tmp_path / "metal.gds", [("nsdm", 0, 0, 1, 1)]), "navpf_bank"),
    ]
    for words, path, cell in cases:
        code, errors, counts, stderr = run(path, cell)
        assert code == 1 and not errors and not counts, words
        assert len(stderr.splitlines()) == 1 and words in stderr, (words, stderr)


def test_drawn_bank_meets_the_implant_enclosure():
    code, errors, counts, stderr = run(BANK)
    assert code == 0, stderr
    assert counts == [0], errors
