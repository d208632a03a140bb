import math
import os
from pathlib import Path

import pytest

from test_post import load

HERE = os.path.dirname(os.path.abspath(__file__))


production = load("production", os.path.join(HERE, "..", "benches", "production.py"))

BANK = {"c_path_pf": 34.5, "ct_bank_gmp_pf": 0.014, "ct_bank_gm0_pf": 0.0154, "ct_bank_gmm_pf": 0.014}
CIN_FF = (33.4, 46.4, 31.2)


def expected_shares():
    """The tap reset's factors written out by hand, for the known answers."""
    c = 34.5e-12
    a0 = (0.014e-12 + 33.4e-15 + 15e-15) / (c + 0.014e-12 + 33.4e-15 + 15e-15)
    a1 = (0.0154e-12 + 46.4e-15 + 15e-15) / (c + 0.0154e-12 + 46.4e-15 + 15e-15)
    a2 = (0.014e-12 + 31.2e-15 + 15e-15) / (c + 0.014e-12 + 31.2e-15 + 15e-15)
    return (1 - a0), (1 - a0) * (1 - a1), (1 - a0) * (1 - a1) * (1 - a2)


def gm_table(plus_at, zero_at, plus_step=0.2, zero_step=0.3):
    """Linear trims whose targets fall at the fractional codes plus_at (wto) and zero_at (wtc)."""
    s0, s1, s2 = expected_shares()
    gm_minus = 67.0
    target = gm_minus * s2
    plus_start = target / s0 - plus_step * plus_at
    zero_start = math.sqrt(2) * target / s1 - zero_step * zero_at
    table = {"gm_minus_us": gm_minus, **{f"cin_tap{k}_ff": CIN_FF[k] for k in range(3)}}
    for k in range(64):
        table[f"gm_plus_code{k}_us"] = plus_start + plus_step * k
        table[f"gm_zero_code{k}_us"] = zero_start + zero_step * k
    return table


def test_codes_and_margins_known():
    result = production.coverage(gm_table(40.25, 10.6), BANK)
    assert (result["wto"], result["wtc"]) == (40, 11)
    assert abs(result["wto_x"] - 40.25) < 0.01          # a wrong sign of a moves it by about 0.7 code
    assert abs(result["wtc_x"] - 10.6) < 0.01
    assert abs(result["wto_margin"] - 22.75) < 0.01      # to the top end
    assert abs(result["wtc_margin"] - 10.6) < 0.01       # to the bottom end
    assert abs(result["margin"] - 10.6) < 0.01
    assert abs(result["ratio_plus"] - (1 - 0.05 / (67.0 * expected_shares()[2] / expected_shares()[0]))) < 1e-6


def test_worse_margin_picked_in_both_orders():
    wto_worse = production.coverage(gm_table(60.5, 30.0), BANK)
    assert abs(wto_worse["margin"] - 2.5) < 0.01
    assert abs(wto_worse["wtc_margin"] - 30.0) < 0.01
    wtc_worse = production.coverage(gm_table(30.0, 60.5), BANK)
    assert abs(wtc_worse["margin"] - 2.5) < 0.01
    assert abs(wtc_worse["wto_margin"] - 30.0) < 0.01


def test_target_beyond_either_end_is_negative():
    above = production.coverage(gm_table(66.0, 30.0), BANK)
    assert above["wto"] == 63
    assert abs(above["wto_margin"] + 3.0) < 0.01
    below = production.coverage(gm_table(30.0, -2.0), BANK)
    assert below["wtc"] == 0
    assert abs(below["margin"] + 2.0) < 0.01


def test_codes_match_the_trim_procedure():
    gm = gm_table(17.4, 44.8)
    rin = {f"r_code{k}_ohm": 10e3 + 100 * k for k in range(32)}
    block = {"rin": rin, "bank": {**BANK, "ron_in_ohm": 93.0}, "gm": gm, "phasegen": {"pw_min_ns": 58.8}}
    chosen = production.choose(block)
    result = production.coverage(gm, BANK)
    assert (result["wto"], result["wtc"]) == (chosen["wto"], chosen["wtc"])
    assert all(abs(x - y) < 1e-12 for x, y in zip(result["a"], chosen["a"]))


def test_missing_or_garbled_figures_fail():
    gm = gm_table(30.0, 30.0)
    del gm["gm_plus_code17_us"]
    with pytest.raises(production.TrimError):
        production.coverage(gm, BANK)
    gm = gm_table(30.0, 30.0)
    gm["gm_zero_code5_us"] = float("nan")
    with pytest.raises(production.TrimError):
        production.coverage(gm, BANK)
    with pytest.raises(production.TrimError):
        production.coverage(gm_table(30.0, 30.0), {k: v for k, v in BANK.items() if k != "c_path_pf"})


def test_falling_trim_fails():
    gm = gm_table(30.0, 30.0, plus_step=-0.2)
    with pytest.raises(production.TrimError):
        production.coverage(gm, BANK)


def test_reseed():
    header = "* tt sample 7\n.param MC_MM_SWITCH=1\n.option seed=7 \n.temp 27\n"
    assert ".option seed=1007\n" in production.reseed(header, 1000)
    assert "seed=7" not in production.reseed(header, 1000)
    with pytest.raises(production.TrimError):
        production.reseed("* no seed\n.temp 27\n", 1000)
    with pytest.raises(production.TrimError):
        production.reseed(header + ".option seed=9\n", 1000)


def test_failed_deck_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    broken = ["r1 a 0 1k", "v1 a 0 1", ".control", "op", "meas op nothing find v(nowhere)", 'echo "x_v = $&nothing"', ".endc"]
    with pytest.raises(production.TrimError):
        production.values(production.run_deck("broken", broken, tmp_path, [], "* header"), "broken")
    good = ["r1 a 0 1k", "v1 a 0 {vdd}", ".control", "op", "let x = v(a)", 'echo "x_v = $&x"', ".endc"]
    log = production.run_deck("good", good, tmp_path, production.NOMINAL, "* header")
    assert production.values(log, "good") == {"x_v": 1.8}


def test_separate_units():
    lines = ["* tap", "xuz gp1 gn1 iop ion vbp_gm vbn_gm vdda vss navpf_gm_unit units=3",
             "xtz gp1 gn1 iop ion w0 w1 w2 w3 w4 w5 vbp_gm vbn_gm vdda vss navpf_gm_trim"]
    out = production.separate_units(lines)
    assert out[0] == "* tap" and out[-1] == lines[-1]
    units = out[1:-1]
    assert [line.split()[0] for line in units] == ["xuz", "xuz_1", "xuz_2"]
    assert all(line.endswith(" navpf_gm_unit") and " gp1 gn1 iop ion " in line for line in units)
    with pytest.raises(production.TrimError):
        production.separate_units(["xum gp2 gn2 iop ion a b vdda vss navpf_gm_unit units=0"])


def test_units_of_the_product_netlist():
    text = (Path(HERE) / ".." / "spice" / "navpf_gm.spice").read_text().splitlines()
    names = [line.split()[0].rsplit("_", 1)[0] for line in production.separate_units(text) if line.endswith(" navpf_gm_unit")]
    assert {tap: names.count(tap) for tap in set(names)} == {"xup": 12, "xuz": 17, "xum": 12}


def test_gm_deck_reads_at_the_summing_amplifiers_voltage(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    decks = tmp_path / "benches" / "blocks"
    decks.mkdir(parents=True)
    (decks / "tia.sp").write_text("tia stand-in\nr1 a 0 1k\nv1 a 0 0.631\n.control\nop\nlet x = v(a)\n"
                                  "echo \"vsum_v = $&x\"\n.endc\n.end\n")
    (decks / "gm.sp").write_text("gm stand-in\n.param vsum=0.6\nvop iop 0 {vsum}\nr1 iop 0 1k\n.control\nop\n"
                                 "let x = v(iop)\necho \"vsum_seen_v = $&x\"\n.endc\n.end\n")
    monkeypatch.setattr(production, "ROOT", tmp_path)
    for jobs in (1, None):
        found = production.blocks(tmp_path / f"run{jobs}", names=("gm", "tia"), header="* header", jobs=jobs)
        assert found["gm"]["vsum_seen_v"] == pytest.approx(0.631, abs=1e-6)
    alone = production.blocks(tmp_path / "alone", names=("gm",), header="* header")
    assert alone["gm"]["vsum_seen_v"] == pytest.approx(0.6, abs=1e-6)
