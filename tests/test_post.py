"""Tests of the benches' figure scripts (benches/post.py, and the code choice of benches/trim.py) on records with
known answers, and on garbled or missing records, which must fail."""

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post.py")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load("trim", os.path.join(HERE, "..", "benches", "trim.py"))


def write(path, columns, time):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {col[k]:.12e}" for col in columns) + "\n")


def run_post(folder, *args):
    done = subprocess.run([sys.executable, POST, *args], capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {key: float(value) for key, value in figures.items()}, done.stderr


def test_gain_and_current_known(tmp_path):
    time = np.linspace(0, 4e-6, 8001)
    vin = 0.1 * np.sin(2 * np.pi * 2e6 * time)
    vout = 0.05 * np.sin(2 * np.pi * 2e6 * time + 1.0)          # -6.02 dB
    ia = np.full_like(time, -300e-6)                              # 300 uA drawn from vdda
    idd = np.full_like(time, -20e-6)
    write(tmp_path / "gain.txt", [vin, vout, ia, idd], time)
    code, figures, _ = run_post(tmp_path, "gain", "--freq", "2e6", "--start", "1e-6", "--stop", "4e-6")
    assert code == 0
    assert abs(figures["gain_db"] - 20 * math.log10(0.5)) < 0.01
    assert abs(figures["iact_ua"] - 320.0) < 0.01


def test_gain_fails_on_garbled_and_missing(tmp_path):
    (tmp_path / "gain.txt").write_text("0 1 0 2 0 3\n")
    assert run_post(tmp_path, "gain", "--start", "0", "--stop", "1e-6")[0] == 1
    os.remove(tmp_path / "gain.txt")
    assert run_post(tmp_path, "gain", "--start", "0", "--stop", "1e-6")[0] == 1


def test_pd_sums_both_supplies(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    write(tmp_path / "pd.txt", [np.full_like(time, -0.4e-6), np.full_like(time, -0.1e-6)], time)
    code, figures, _ = run_post(tmp_path, "pd", "--start", "1e-6", "--stop", "3e-6")
    assert code == 0 and abs(figures["ipd_ua"] - 0.5) < 1e-6


def wake_record(tmp_path, ready_at):
    """An output whose amplitude approaches 0.1 V as 1 - 0.3 exp(-(t - 1 us)/2 us) after en at 1 us:
    within 1% from 1 us + 2 us ln(30) = 7.80 us on, ready rising at ready_at."""
    time = np.linspace(0, 30e-6, 120001)
    amp = np.where(time < 1e-6, 0.0, 0.1 * (1 - 0.3 * np.exp(-(time - 1e-6) / 2e-6)))
    vout = amp * np.sin(2 * np.pi * 2e6 * time)
    vin = 0.1 * np.sin(2 * np.pi * 2e6 * time)
    ready = np.where(time >= ready_at, 1.8, 0.0)
    write(tmp_path / "wake.txt", [vin, vout, ready], time)


def test_wake_known_settling_and_ready_margin_sign(tmp_path):
    wake_record(tmp_path, 12e-6)
    code, late, _ = run_post(tmp_path, "wake", "--en", "1e-6", "--stop", "30e-6")
    assert code == 0
    assert abs(late["t_wake_us"] - 2 * math.log(30)) < 0.3        # period resolution 0.5 us
    assert abs(late["t_ready_us"] - 11.0) < 0.01
    assert late["ready_margin_us"] > 0
    wake_record(tmp_path, 4e-6)                                   # ready before the output has settled
    code, early, _ = run_post(tmp_path, "wake", "--en", "1e-6", "--stop", "30e-6")
    assert code == 0 and early["ready_margin_us"] < 0


def test_wake_fails_when_ready_never_rises(tmp_path):
    wake_record(tmp_path, 99e-6)
    assert run_post(tmp_path, "wake", "--en", "1e-6", "--stop", "30e-6")[0] == 1


def block_figures(a_plus_gain=1.0):
    """Block figures with a known best code: gm_minus 60 uS, every tap node 0.1 pF against 50 pF."""
    gm = {"gm_minus_us": 60.0, "cin_tap0_ff": 85.0, "cin_tap1_ff": 85.0, "cin_tap2_ff": 85.0}
    for code in range(64):
        gm[f"gm_plus_code{code}_us"] = 60.0 * a_plus_gain * (1 + 0.002 * (code - 32))
        gm[f"gm_zero_code{code}_us"] = 60.0 * math.sqrt(2) * (1 + 0.0015 * (code - 32))
    bank = {"c_path_pf": 50.0, "ct_bank_gmp_pf": 0.0, "ct_bank_gm0_pf": 0.0, "ct_bank_gmm_pf": 0.0, "ron_in_ohm": 100.0}
    rin = {f"r_code{code}_ohm": 1000.0 * (7 + 0.2 * code) for code in range(32)}
    return {"gm": gm, "bank": bank, "rin": rin, "phasegen": {"pw_min_ns": 62.5}}


def test_trim_codes_known_answer():
    codes = trim.choose(block_figures())
    a = 0.1e-12 / 50.1e-12                      # 85 fF of gates + 15 fF of wire, against 50 pF
    assert all(abs(x - a) < 1e-9 for x in codes["a"])
    # Gm+ must equal gm- (1-a)^2: 1 + 0.002 (k - 32) = (1 - a)^2  ->  k = 32 - 2a/0.002 ~ 30
    assert codes["wto"] == round(32 + ((1 - a) ** 2 - 1) / 0.002)
    # Gm0 must equal sqrt2 gm- (1-a): k = 32 - a/0.0015 ~ 31
    assert codes["wtc"] == round(32 + ((1 - a) - 1) / 0.0015)
    # BW = (1/pi) [ (1/8)/(R 50 pF) + 3a/500 ns ] = 100 kHz  ->  R = 9,520 ohm with the 100 ohm source and switch
    r_needed = (1 / 8) / (50e-12 * (math.pi * 100e3 - 3 * a / 500e-9)) - 200
    assert codes["bwt"] == round((r_needed / 1000 - 7) / 0.2)


def test_trim_codes_follow_a_weaker_outer_tap():
    low = trim.choose(block_figures(a_plus_gain=0.98))["wto"]
    high = trim.choose(block_figures(a_plus_gain=1.02))["wto"]
    assert low > high                           # a weaker Gm+ takes a higher code, a stronger one a lower


def test_trim_refuses_missing_figures():
    figures = block_figures()
    del figures["gm"]["gm_plus_code17_us"]
    with pytest.raises(trim.TrimError):
        trim.choose(figures)
