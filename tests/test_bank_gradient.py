import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "bank_gradient.py")
NETS = [f"c{side}{k}" for side in "pn" for k in range(8)]
PITCH = 50.0
ORIGIN = (1000.0, 2000.0)  # far from 0, so a swapped sign cannot pass
RING = [(i, j) for i in range(-1, 9) for j in (-1, 8)] + [(i, j) for i in (-1, 8) for j in range(8)]


def common_centroid():
    """Net n takes quadrant cell (n % 4, n // 4) of the 8 x 8 grid, mirrored into all four quadrants."""
    return {net: [(n % 4, n // 4), (7 - n % 4, n // 4), (n % 4, 7 - n // 4), (7 - n % 4, 7 - n // 4)]
            for n, net in enumerate(NETS)}


def swap(placement, a, b):
    """Exchanges the first stack (lower-left quadrant) of nets a and b."""
    placement[a][0], placement[b][0] = placement[b][0], placement[a][0]
    return placement


def write_bank(path, placement, unlabelled=(), untied=(), grown=(), stray=()):
    """Each stack: vss met3 plate, capm with via3, met4 plate, capm2 with via4 under one vss met5 sheet;
    the met4 plate reaches via3 and a labelled met3 island to its right. untied stacks lack that via3,
    grown stacks have a capm2 4 um wider to the right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("navpf_bank")

    def draw(spec, left, bottom, right, top_edge):
        top.shapes(layout.layer(*spec)).insert(db.DBox(left, bottom, right, top_edge))

    def label(text, x, y):
        top.shapes(layout.layer(70, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    stacks = [(net, spot) for net, spots in placement.items() for spot in spots] + [("vss", spot) for spot in RING]
    for net, (i, j) in stacks:
        x, y = ORIGIN[0] + i * PITCH, ORIGIN[1] + j * PITCH
        draw((70, 20), x - 12, y - 12, x + 12, y + 12)
        label("vss", x - 11, y - 11)
        for cap, via, right in (((89, 44), (70, 44), 10), ((97, 44), (71, 44), 14 if (net, (i, j)) in grown else 10)):
            draw(cap, x - 10, y - 10, x + right, y + 10)
            draw(via, x - 2, y - 2, x + 2, y + 2)
        draw((71, 20), x - 11, y - 11, x + 20, y + 11)
        draw((70, 20), x + 14, y - 3, x + 20, y + 3)
        if (net, (i, j)) not in untied:
            draw((70, 44), x + 15, y - 2, x + 19, y + 2)
        if net not in unlabelled:
            label(net, x + 17, y)

    # met5 sheet tied down to a vss label left of the ring
    draw((72, 20), ORIGIN[0] - 2 * PITCH, ORIGIN[1] - 2 * PITCH, ORIGIN[0] + 9 * PITCH, ORIGIN[1] + 9 * PITCH)
    x, y = ORIGIN[0] - 1.6 * PITCH, ORIGIN[1]
    for spec, half in (((71, 20), 4), ((71, 44), 2), ((70, 20), 4), ((70, 44), 2)):
        draw(spec, x - half, y - half, x + half, y + half)
    label("vss", x, y)
    for text, x, y in stray:
        label(text, x, y)
    layout.write(str(path))
    return path


def run(folder, *args, netlist=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"} | {"SIGNOFF_DIR": str(folder)}
    if netlist:
        env["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True, env=env)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {key: float(value) for key, value in figures.items()}, done.stderr


def figures_of(tmp_path, placement, **options):
    code, figures, stderr = run(tmp_path, write_bank(tmp_path / "bank.gds", placement, **options), "navpf_bank")
    assert code == 0, stderr
    return figures


def test_common_centroid_is_flat_and_counts_units(tmp_path):
    figures = figures_of(tmp_path, common_centroid())
    assert all(figures[f"unit_count_{net}"] == 8 for net in NETS)
    assert figures["dummy_count"] == 2 * len(RING)
    assert figures["gradient_error_ppm"] == 0
    assert figures["gradient_pair_ppm"] == 0


def test_swapped_stacks_give_known_offsets(tmp_path):
    # cp0 (0,0) and cn0 (0,2) exchange a stack: their y centroids move by +-PITCH / 2 = 25 um, or 250 ppm each
    figures = figures_of(tmp_path, swap(common_centroid(), "cp0", "cn0"))
    assert abs(figures["gradient_error_ppm"] - 250) < 1e-3
    assert abs(figures["gradient_pair_ppm"] - 500) < 1e-3      # cp0 against cn0
    # cp1 (1,0) and cp2 (2,0): +-PITCH / 4 in x, so the figure rises from 0
    figures = figures_of(tmp_path, swap(common_centroid(), "cp1", "cp2"))
    assert abs(figures["gradient_error_ppm"] - 125) < 1e-3
    assert abs(figures["gradient_pair_ppm"] - 250) < 1e-3      # adjacent paths 1 and 2


def test_centroid_weighs_unit_area(tmp_path):
    # cp0's capm2 at (0,0) grows from 400 to 480 um2, which pulls more in y than in x: cp0 is at
    # 560000 / 3280 um from the origin in y, all 16 at 8960000 / 51280 and the other nets at 175
    figures = figures_of(tmp_path, common_centroid(), grown=[("cp0", (0, 0))])
    assert abs(figures["gradient_error_ppm"] - 10 * (8960000 / 51280 - 560000 / 3280)) < 1e-3
    assert abs(figures["gradient_pair_ppm"] - 10 * (175 - 560000 / 3280)) < 1e-3


@pytest.mark.parametrize("small, large", [(("cp0", "cp1"), ("cp3", "cn7")), (("cn6", "cn7"), ("cp0", "cn4"))])
def test_worst_net_is_found_in_either_order(tmp_path, small, large):
    # small: a swap by one column, 125 ppm in x; large: by three rows, 375 ppm in y
    figures = figures_of(tmp_path, swap(swap(common_centroid(), *small), *large))
    assert abs(figures["gradient_error_ppm"] - 375) < 1e-3
    assert abs(figures["gradient_pair_ppm"] - 375) < 1e-3


def test_fails_on_missing_or_broken_layout(tmp_path):
    placement = common_centroid()
    cn3 = ORIGIN[0] + placement["cn3"][0][0] * PITCH + 17, ORIGIN[1] + placement["cn3"][0][1] * PITCH
    extra, fewer = common_centroid(), common_centroid()
    extra["cp0"].append((0, 10))
    fewer["cp1"].pop()
    good = write_bank(tmp_path / "good.gds", placement)
    (tmp_path / "garbled.gds").write_text("not a stream\n" * 20)
    (tmp_path / "cut.gds").write_bytes(good.read_bytes()[:good.stat().st_size // 2])
    cases = [
        ("no layout", tmp_path / "absent.gds", "navpf_bank"),
        ("no cell", good, "other"),
        ("cannot read", tmp_path / "garbled.gds", "navpf_bank"),
        ("cannot read", tmp_path / "cut.gds", "navpf_bank"),
        ("no label cn3", write_bank(tmp_path / "unlabelled.gds", placement, unlabelled=["cn3"]), "navpf_bank"),
        ("net cn3 is missing", write_bank(tmp_path / "floating.gds", placement, unlabelled=["cn3"],
                                          stray=[("cn3", ORIGIN[0] - 300, ORIGIN[1])]), "navpf_bank"),
        ("labels cn3 and vss", write_bank(tmp_path / "short.gds", placement, stray=[("vss", *cn3)]), "navpf_bank"),
        ("no labelled net", write_bank(tmp_path / "untied.gds", placement, untied=[("cp5", placement["cp5"][2])]),
         "navpf_bank"),
        ("3 capm", write_bank(tmp_path / "fewer.gds", fewer), "navpf_bank"),
        ("5 capm", write_bank(tmp_path / "extra.gds", extra), "navpf_bank"),
    ]
    for words, path, cell in cases:
        code, figures, stderr = run(tmp_path, path, cell)
        assert code == 1 and not figures, words
        assert len(stderr.splitlines()) == 1 and words in stderr, (words, stderr)


def write_netlist(path, moved=None, name="navpf_bank"):
    """The synthetic bank as an extraction would list it: per path net 4 cap_mim_m3_1 and 4 cap_mim_m3_2 of
    20 x 20 um, and dummies with both plates on vss; `moved` puts one of cp0's units on another net."""
    lines = [f".subckt {name} " + " ".join(NETS) + " vss"]
    for net in NETS:
        for unit in range(4):
            lines.append(f"X{net}a{unit} {net} vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20")
            owner = moved if (net, unit) == ("cp0", 0) and moved else net
            lines.append(f"X{net}b{unit} vss {owner} sky130_fd_pr__cap_mim_m3_2 l=20 w=20")
    lines += ["Xdummy vss vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20", ".ends", ""]
    path.write_text("\n".join(lines))
    return path


def test_units_agree_with_the_extraction(tmp_path):
    gds = write_bank(tmp_path / "bank.gds", common_centroid())
    code, figures, stderr = run(tmp_path, gds, "navpf_bank", netlist=write_netlist(tmp_path / "good.spice"))
    assert code == 0, stderr
    assert figures["extracted_unit_count"] == 128 and figures["gradient_error_ppm"] == 0
    cases = [
        ("cp0: the extraction has 7 units", write_netlist(tmp_path / "moved.spice", moved="cp1")),
        ("no subcircuit navpf_bank", write_netlist(tmp_path / "other.spice", name="other")),
        ("cannot read the netlist", tmp_path / "absent.spice"),
    ]
    for words, netlist in cases:
        code, figures, stderr = run(tmp_path, gds, "navpf_bank", netlist=netlist)
        assert code == 1 and not figures, words
        assert words in stderr, (words, stderr)
