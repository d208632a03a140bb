import cmath
import math
import os

import numpy as np
import pytest

from test_post import load

HERE = os.path.dirname(os.path.abspath(__file__))
IDEAL = os.path.join(HERE, "cases", "model_ideal.txt")

model_run = load("model_run", os.path.join(HERE, "..", "benches", "model_run.py"))
meas = load("navpf_meas", os.path.join(HERE, "..", "meas", "navpf_meas.py"))

SLOT = 62.5e-9           # one phase
PERIOD = 8 * SLOT        # the carrier's period
CARRIER = 2e6
MID = {"wtc": 32, "wto": 32, "bwt": 0}   # R = 1.2 kOhm, as with the assist: settled within 6 us
T_EN = 0.2e-6


def ideal():
    values = {}
    with open(IDEAL) as handle:
        for line in handle:
            name, value = line.split()
            values[name] = float(value)
    return values


def closed_form(values, codes, freq=CARRIER):
    """The settled response vout/vin at the carrier, a complex number.

    At the carrier each path sees the same stretch of the input every period, so in steady state it holds one
    value. A path starts its window of width w = T/8 - t_rise at rho V, after the three reads have each left it
    (1 - a_j), and must end it at V:
        V = A exp(j omega s) G,  G = (exp(j omega w) - exp(-w/tau)) / ((1 + j omega tau) (1 - rho exp(-w/tau)))
    with tau = R C and s the window's start. In the slot that starts with line k the taps hold paths k-1, k-2 and
    k-3 after one, two and three shares, so the current is A G W exp(j omega s_k) with
        W = sum_j gm_j prod_{i<=j} (1 - a_i) exp(-j (j+1) pi/4).
    The current is a staircase of eight such steps a period, each of length L = T/8 - t_rise + t_gap (zero from the
    tap reset to the next line). Its fundamental is (8/T) (1 - exp(-j omega L)) / (j omega) times the step, the
    image terms cancelling over the eight steps, and the summing amplifier adds Zt / (1 + j f / f_pole):
        H = G W (8/T) (1 - exp(-j omega L)) / (j omega) Zt / (1 + j f / f_pole).
    With Ct = 0 and L = T/8 the staircase factor is the familiar (8/pi) sin(pi/8)."""
    omega = 2 * math.pi * freq
    c = values["c_p0"]
    tau = (values["r_source"] + values[f"rin_{codes['bwt']}"] + values["ron"]) * c
    width = SLOT - values["t_rise"]
    step = SLOT - values["t_rise"] + values["t_gap"]
    shares, keep = [], 1.0
    for j in range(3):
        keep *= 1 - values[f"ct_{j}"] / (c + values[f"ct_{j}"])
        shares.append(keep)
    gm = [values[f"gm_plus_{codes['wto']}"], values[f"gm_zero_{codes['wtc']}"], values["gm_minus"]]
    decay = math.exp(-width / tau)
    g = (cmath.exp(1j * omega * width) - decay) / ((1 + 1j * omega * tau) * (1 - shares[2] * decay))
    w = sum(gm[j] * shares[j] * cmath.exp(-1j * (j + 1) * math.pi / 4) for j in range(3))
    staircase = (8 / PERIOD) * (1 - cmath.exp(-1j * omega * step)) / (1j * omega)
    return g * w * staircase * values["zt"] / (1 + 1j * freq / values["f_pole"])


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model_run.compile(path)
    return path


def response(folder, values, name, codes=MID, stop=10e-6):
    """The model's settled vout/vin at the carrier over the last 2 us, and its change from the 2 us before."""
    params = model_run.write_file(folder / f"{name}.params", values)
    record = model_run.run(folder, params, codes, [(CARRIER, 0.1, 0.0)], T_EN, stop, name)
    time, (vin, vout, _) = meas.read_table(record, 3)
    found = []
    for t0, t1 in meas.windows(stop - 2e-6, stop):
        found.append(meas.tone(time, vout, CARRIER, t0, t1) / meas.tone(time, vin, CARRIER, t0, t1))
    return found[1], found[1] / found[0]


def db(value):
    return 20 * math.log10(abs(value))


def degrees(value):
    return math.degrees(cmath.phase(value))


# SETTLED RESPONSE

def test_ideal_gain_and_phase(folder):
    values = ideal()
    found, drift = response(folder, values, "ideal")
    expected = closed_form(values, MID)
    assert abs(db(drift)) < 1e-3
    assert db(found) == pytest.approx(db(expected), abs=0.01)
    assert degrees(found / expected) == pytest.approx(0.0, abs=0.2)


def unequal():
    """Ct of 1, 2 and 3 pF against 36 pF and Gm+ twice Gm-."""
    values = ideal()
    values.update(ct_0=1e-12, ct_1=2e-12, ct_2=3e-12)
    values.update({f"gm_plus_{k}": 2 * values[f"gm_plus_{k}"] for k in range(64)})
    return values


def test_shares_and_unequal_taps(folder):
    # a read order, share or tap swapped moves the gain by tenths of a dB or the phase by degrees
    values = unequal()
    found, _ = response(folder, values, "shares")
    expected = closed_form(values, MID)
    assert abs(db(expected) - db(closed_form(ideal(), MID))) > 0.3
    assert db(found) == pytest.approx(db(expected), abs=0.01)
    assert degrees(found / expected) == pytest.approx(0.0, abs=0.2)


def test_swapped_taps_move_the_phase(folder):
    values = unequal()
    swapped = dict(values)
    swapped.update({f"gm_plus_{k}": values["gm_minus"] for k in range(64)})
    swapped["gm_minus"] = values[f"gm_plus_{MID['wto']}"]
    before, _ = response(folder, values, "unswapped")
    after, _ = response(folder, swapped, "swapped")
    expected = closed_form(swapped, MID) / closed_form(values, MID)
    assert abs(degrees(expected)) > 20
    assert degrees(after / before) == pytest.approx(degrees(expected), abs=0.3)
    assert db(after / before) == pytest.approx(db(expected), abs=0.01)


def test_record_and_tones(folder):
    # two tones, one from a delay: zero before it, then a sin(2 pi f (t - d)) as ngspice's SIN source
    params = model_run.write_file(folder / "record.params", ideal())
    record = model_run.run(folder, params, MID, [(2e6, 0.1, 0.0), (3e6, 0.04, 0.5e-6)], T_EN, 1e-6, "record")
    time, (vin, vout, ready) = meas.read_table(record, 3)
    assert time.size == 1025 and time[-1] == pytest.approx(1e-6, abs=1e-15)
    assert np.allclose(np.diff(time), model_run.STEP, rtol=1e-9)
    expected = 0.1 * np.sin(2 * np.pi * 2e6 * time) + np.where(
        time >= 0.5e-6, 0.04 * np.sin(2 * np.pi * 3e6 * (time - 0.5e-6)), 0.0)
    assert np.max(np.abs(vin - expected)) < 1e-8
    # the summing amplifier is off until the sequencer raises bias_en and cmfb_en, about 26 clocks after en
    assert np.all(vout[time < T_EN + 1.5e-6] == 0.0) and np.all(ready == 0)


# BANDWIDTH

def bandwidth(folder, values, name):
    codes = {"wtc": 32, "wto": 32, "bwt": 9}
    params = model_run.write_file(folder / f"{name}.params", values)
    record = model_run.run(folder, params, codes, [(CARRIER, 0.1, 5.5e-6)], T_EN, 11e-6, name)
    time, (_, vout, _) = meas.read_table(record, 3)
    return meas.step_fit(time, vout, CARRIER, [], 5.5e-6, 6e-6, 11e-6)["bw_hz"]


def test_bandwidth_and_half_capacitance(folder):
    # with Ct = 0 a path keeps exp(-w / RC) of its state a period, so BW = (w / T) / (pi R C) = w / (pi N T_phase R C)
    values = ideal()
    r = values["r_source"] + values["rin_9"] + values["ron"]
    predicted = (SLOT - values["t_rise"]) / PERIOD / (math.pi * r * values["c_p0"])
    full = bandwidth(folder, values, "band")
    values.update({f"c_{side}{k}": values[f"c_{side}{k}"] / 2 for side in "pn" for k in range(8)})
    half = bandwidth(folder, values, "band_half")
    assert full == pytest.approx(predicted, rel=0.02)
    assert half / full == pytest.approx(2.0, rel=0.02)


# PARAMETER FILE

def broken(folder, name, edit):
    lines = open(IDEAL).read().splitlines()
    path = folder / f"{name}.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(model_run.ModelError, match="failed"):
        model_run.run(folder, path, MID, [(CARRIER, 0.1, 0.0)], T_EN, 1e-6, name)
    log = (folder / name / f"{name}.log").read_text()
    assert "navpf_model:" in log
    return log


def test_short_file_fails(folder):
    assert "ends before gap_w" in broken(folder, "short", lambda lines: lines[:-1])


def test_misnamed_value_fails(folder):
    log = broken(folder, "misnamed", lambda lines: [line.replace("ct_1 ", "ct_x ") for line in lines])
    assert "expected ct_1" in log


def test_value_that_is_not_a_number_fails(folder):
    assert "zt has no number" in broken(folder, "garbled", lambda lines: [
        "zt abc" if line.startswith("zt ") else line for line in lines])


def test_value_out_of_range_fails(folder):
    assert "zt is not finite" in broken(folder, "infinite", lambda lines: [
        "zt 1e999" if line.startswith("zt ") else line for line in lines])


def test_reset_past_the_rise_fails(folder):
    assert "must end before the next line rises" in broken(folder, "late_gap", lambda lines: [
        "t_gap 3e-9" if line.startswith("t_gap ") else line for line in lines])


def test_extra_line_fails(folder):
    assert "goes on after gap_w" in broken(folder, "extra", lambda lines: lines + ["spare 1"])


def test_missing_file_fails(folder):
    with pytest.raises(model_run.ModelError, match="failed"):
        model_run.run(folder, folder / "absent.params", MID, [], T_EN, 1e-6, "absent")


# PARAMETERS FROM THE BLOCK DECKS

def blocks(per_side=False):
    bank = {"c_path_pf": 36.0, "ron_in_ohm": 84.0, "ct_bank_gmp_pf": 0.024, "ct_bank_gm0_pf": 0.0255,
            "ct_bank_gmm_pf": 0.0239}
    if per_side:
        bank.update({f"c_path{k}{side}_pf": 36.0 + 0.01 * k + (0.001 if side == "n" else 0) for k in range(8) for side in "pn"})
    gm = {"gm_minus_us": 75.0, "cin_tap0_ff": 33.7, "cin_tap1_ff": 47.0, "cin_tap2_ff": 31.5}
    gm.update({f"gm_plus_code{k}_us": 70.0 + 0.1 * k for k in range(64)})
    gm.update({f"gm_zero_code{k}_us": 100.0 + 0.15 * k for k in range(64)})
    rin = {"r_assist_ohm": 2060.0, **{f"r_code{k}_ohm": 7000.0 + 250.0 * k for k in range(32)}}
    tia = {"zt_ohm": 5300.0, "pole_mhz": 23.0}
    phasegen = {"pw_min_ns": 58.75, "gap_w_ns": 1.15, "gap_margin_before_ns": 0.9, "gap_margin_after_ns": 0.6}
    return {"rin": rin, "bank": bank, "gm": gm, "tia": tia, "phasegen": phasegen}


def test_parameters_from_blocks(tmp_path):
    found = model_run.params(blocks())
    assert set(found) == set(model_run.NAMES) and len(model_run.NAMES) == 188
    assert found["r_source"] == 100.0 and found["ron"] == 84.0 and found["r_assist"] == 2060.0
    assert found["rin_31"] == pytest.approx(7000.0 + 250.0 * 31)
    assert found["c_p3"] == found["c_n7"] == pytest.approx(36e-12)
    # the whole tap node: the bank's share, the transconductor's input and 15 fF of wire
    assert found["ct_0"] == pytest.approx(24e-15 + 33.7e-15 + 15e-15, rel=1e-9)
    assert found["ct_1"] == pytest.approx(25.5e-15 + 47.0e-15 + 15e-15, rel=1e-9)
    assert found["ct_2"] == pytest.approx(23.9e-15 + 31.5e-15 + 15e-15, rel=1e-9)
    assert found["gm_plus_10"] == pytest.approx(71e-6) and found["gm_zero_10"] == pytest.approx(101.5e-6)
    assert found["gm_minus"] == pytest.approx(75e-6)
    assert found["zt"] == 5300.0 and found["f_pole"] == pytest.approx(23e6)
    # the gap's 1.15 ns sit in the other 2.6 ns of the non-overlap at 0.9 : 0.6, so 1.56 ns before it and 1.04 after
    assert found["t_rise"] == pytest.approx(3.75e-9)
    assert found["t_gap"] == pytest.approx(1.56e-9)
    assert found["gap_w"] == pytest.approx(1.15e-9)
    text = model_run.write_params(tmp_path / "params.txt", blocks()).read_text().split()
    assert text[0::2] == model_run.NAMES


def test_path_capacitors_per_side(tmp_path):
    found = model_run.params(blocks(per_side=True))
    assert found["c_p3"] == pytest.approx(36.03e-12)
    assert found["c_n3"] == pytest.approx(36.031e-12)
    assert found["c_n0"] > found["c_p0"]


@pytest.mark.parametrize("block, key", [("tia", "zt_ohm"), ("phasegen", "gap_margin_after_ns"), ("rin", "r_code17_ohm"),
                                        ("gm", "gm_zero_code63_us"), ("gm", "cin_tap2_ff"), ("bank", "ron_in_ohm")])
def test_missing_figure_fails(block, key):
    figures = blocks()
    del figures[block][key]
    with pytest.raises(model_run.ModelError, match=key):
        model_run.params(figures)


def test_non_finite_parameter_fails(tmp_path):
    values = ideal()
    values["zt"] = float("nan")
    with pytest.raises(model_run.ModelError, match="zt"):
        model_run.write_file(tmp_path / "nan.params", values)
