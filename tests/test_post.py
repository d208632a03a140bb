import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post.py")
sys.path.insert(0, HERE)
from test_meas import phase_record  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load("trim", os.path.join(HERE, "..", "benches", "trim.py"))


def write(path, columns, time):
    """A wrdata file with wr_singlescale: time, then one column per vector."""
    np.savetxt(path, np.column_stack([time, *columns]), fmt="%.12e")


def write_phases(folder, order=None, enabled=True, **options):
    time, enable, lines = phase_record([k % 8 for k in range(40)] if order is None else order, **options)
    write(os.path.join(folder, "phases.txt"), ([enable] if enabled else []) + lines, time)


def run_post(folder, *args, vddd="1.8"):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDDD"} | {"SIGNOFF_DIR": str(folder)}
    if vddd is not None:
        env["SIGNOFF_VDDD"] = vddd
    done = subprocess.run([sys.executable, POST, *args], capture_output=True, text=True, env=env)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {key: float(value) for key, value in figures.items()}, done.stderr


def gain_record(folder):
    """0.1 V in; out 0.05 V (-6.02 dB) until 1 us, then 0.1 V (0 dB); 300 + 20 uA drawn."""
    time = np.linspace(0, 2e-6, 8001)
    vin = 0.1 * np.sin(2 * np.pi * 2e6 * time)
    vout = np.where(time < 1e-6, 0.05, 0.1) * np.sin(2 * np.pi * 2e6 * time + 1.0)
    write(folder / "gain.txt", [vin, vout, np.full_like(time, -300e-6), np.full_like(time, -20e-6)], time)


def test_gain_drift_current_and_phases_known(tmp_path):
    gain_record(tmp_path)
    write_phases(tmp_path)
    code, figures, _ = run_post(tmp_path, "gain", "--freq", "2e6", "--start", "1e-6", "--stop", "2e-6")
    assert code == 0
    assert abs(figures["gain_db"]) < 1e-3
    assert abs(figures["gain_drift_db"] - 20 * math.log10(2)) < 2e-3      # later window minus earlier
    assert abs(figures["iact_ua"] - 320.0) < 1e-6
    assert figures["phase_errors"] == 0
    write_phases(tmp_path, [0, 1, 2, 4, 3, 5, 6, 7])                        # swapped: three order errors
    assert run_post(tmp_path, "gain", "--start", "1e-6", "--stop", "2e-6")[1]["phase_errors"] == 3


def test_gain_fails_on_garbled_or_missing_records(tmp_path):
    gain_record(tmp_path)
    assert run_post(tmp_path, "gain", "--start", "1e-6", "--stop", "2e-6")[0] == 1            # no phases.txt
    write_phases(tmp_path)
    assert run_post(tmp_path, "gain", "--start", "1e-6", "--stop", "2e-6", vddd=None)[0] == 1  # no threshold
    assert run_post(tmp_path, "gain", "--start", "1e-6", "--stop", "3e-6")[0] == 1            # past the record
    (tmp_path / "gain.txt").write_text("0 1 2 3\n")
    assert run_post(tmp_path, "gain", "--start", "0", "--stop", "1e-6")[0] == 1


def harmonic_record(folder, hd3_dbc, hd5_dbc, hd3_before_dbc=None):
    """0.1 V in and out at 2 MHz, with a 3rd and a 5th harmonic at the output; the 3rd at hd3_before_dbc until 1 us."""
    time = np.linspace(0, 2e-6, 20001)
    w = 2 * np.pi * 2e6
    third = 0.1 * 10 ** (np.where(time < 1e-6, hd3_dbc if hd3_before_dbc is None else hd3_before_dbc, hd3_dbc) / 20)
    vout = (0.1 * np.sin(w * time + 1.0) + third * np.sin(3 * w * time + 0.3)
            + 0.1 * 10 ** (hd5_dbc / 20) * np.sin(5 * w * time - 0.7))
    write(folder / "gain.txt", [0.1 * np.sin(w * time), vout, np.full_like(time, -300e-6), np.full_like(time, -20e-6)], time)
    write_phases(folder)


def test_gain_carrier_harmonics_known(tmp_path):
    for hd3, hd5 in ((-40.0, -46.0), (-46.0, -40.0)):                  # both orders: a swap of 3rd and 5th shows
        harmonic_record(tmp_path, hd3, hd5)
        code, figures, _ = run_post(tmp_path, "gain", "--freq", "2e6", "--start", "1e-6", "--stop", "2e-6")
        assert code == 0
        assert abs(figures["hd3_dbc"] - hd3) < 0.01 and abs(figures["hd5_dbc"] - hd5) < 0.01
    # twice the 3rd harmonic (+6 dB) before 1 us: only the gain's own window counts
    harmonic_record(tmp_path, -50.0, -60.0, hd3_before_dbc=-50.0 + 20 * math.log10(2))
    figures = run_post(tmp_path, "gain", "--freq", "2e6", "--start", "1e-6", "--stop", "2e-6")[1]
    assert abs(figures["hd3_dbc"] + 50.0) < 0.01 and abs(figures["hd5_dbc"] + 60.0) < 0.01


def test_gain_harmonics_fail_without_the_output_column(tmp_path):
    harmonic_record(tmp_path, -40.0, -46.0)
    time, columns = np.loadtxt(tmp_path / "gain.txt")[:, 0], np.loadtxt(tmp_path / "gain.txt")[:, 1:]
    write(tmp_path / "gain.txt", [columns[:, 0], columns[:, 2], columns[:, 3]], time)
    code, figures, _ = run_post(tmp_path, "gain", "--freq", "2e6", "--start", "1e-6", "--stop", "2e-6")
    assert code == 1 and "hd3_dbc" not in figures and "hd5_dbc" not in figures


def test_pd_sums_supplies_and_counts_any_phase(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    write(tmp_path / "pd.txt", [np.full_like(time, -0.4e-6), np.full_like(time, -0.1e-6)], time)
    write_phases(tmp_path, [], enabled=False, end=3e-6)
    code, figures, _ = run_post(tmp_path, "pd", "--start", "1e-6", "--stop", "3e-6")
    assert code == 0 and abs(figures["ipd_ua"] - 0.5) < 1e-9 and figures["phase_errors"] == 0
    write_phases(tmp_path, [None, 5], enabled=False, end=3e-6)
    assert run_post(tmp_path, "pd", "--start", "1e-6", "--stop", "3e-6")[1]["phase_errors"] == 1


def wake_record(folder, ready_at, stop=30e-6):
    """After en at 1 us the output's amplitude is 0.1 (1 - 0.3 exp(-(t - 1 us)/2 us)), within 1% from
    1 + 2 ln 30 = 7.80 us, with a 3rd harmonic at -50 dBc and a 5th at -60 dBc; 0.1 V in."""
    time = np.linspace(0, stop, int(stop / 1e-9) + 1)
    amp = np.where(time < 1e-6, 0.0, 0.1 * (1 - 0.3 * np.exp(-(time - 1e-6) / 2e-6)))
    ready = np.where(time >= ready_at, 1.8, 0.0)
    carrier = 2 * np.pi * 2e6 * time
    vout = amp * (np.sin(carrier) + 10 ** (-50 / 20) * np.sin(3 * carrier + 0.3) + 10 ** (-60 / 20) * np.sin(5 * carrier))
    (folder / "wake").mkdir(exist_ok=True)
    write(folder / "wake" / "wake.txt", [0.1 * np.sin(carrier), vout, ready], time)


def test_wake_settling_ready_margin_gain_and_final_drift(tmp_path):
    wake_record(tmp_path, 12e-6, stop=14e-6)
    late = trim.wake_figures(tmp_path, en=1e-6, stop=14e-6)
    assert abs(late["t_wake_us"] - 2 * math.log(30)) < 0.3        # period resolution 0.5 us
    assert abs(late["t_ready_us"] - 11.0) < 0.01 and late["ready_margin_us"] > 0
    # the final amplitude still rises: the mean amplitudes over [10, 12] and [12, 14] us
    before, final = (1 - 0.3 * (math.exp(-a / 2) - math.exp(-a / 2 - 1)) for a in (9, 11))
    assert abs(late["amp_final_mv"] - 100 * final) < 5e-3
    assert abs(late["amp_final_drift_pct"] - 100 * (final - before) / final) < 2e-3
    assert abs(late["gain_db"] - 20 * math.log10(final)) < 1e-3
    assert abs(late["gain_drift_db"] - 20 * math.log10(final / before)) < 1e-3
    assert abs(late["hd3_dbc"] + 50) < 0.01 and abs(late["hd5_dbc"] + 60) < 0.01
    wake_record(tmp_path, 4e-6)
    early = trim.wake_figures(tmp_path, en=1e-6, stop=30e-6)
    assert early["ready_margin_us"] < 0
    wake_record(tmp_path, 99e-6)
    with pytest.raises(trim.m.MeasureError):
        trim.wake_figures(tmp_path, en=1e-6, stop=30e-6)
    # a record cut short is refused
    wake_record(tmp_path, 12e-6, stop=14e-6)
    with pytest.raises(trim.m.MeasureError):
        trim.wake_figures(tmp_path, en=1e-6, stop=16e-6)


def test_trim_band5_gains_over_the_last_window_and_drift(tmp_path):
    time = np.linspace(0, 44e-6, 88001)
    tones = [f for f, _, _ in trim.TONES["band5"]]
    vin = sum(0.01 * np.cos(2 * np.pi * f * time) for f in tones)
    late = np.where(time < 36e-6, 0.5, 1.0)
    vout = sum(0.01 * g * late * np.cos(2 * np.pi * f * time + 0.2) for f, g in zip(tones, (0.1, 0.7, 1.0, 0.6, 0.12)))
    (tmp_path / "band5").mkdir()
    write(tmp_path / "band5" / "band5.txt", [vin, vout], time)
    last, before = trim.gains(tmp_path, "band5", (36e-6, 44e-6))
    assert abs(last[2e6]) < 1e-3 and abs(last[1.5e6] - 20 * math.log10(0.1)) < 1e-3
    assert abs(last[2.0625e6] - before[2.0625e6] - 20 * math.log10(2)) < 1e-2
    with pytest.raises(trim.m.MeasureError):
        trim.gains(tmp_path, "band5", (37e-6, 45e-6))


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
    # Gm+ must equal gm- (1-a)^2, so 1 + 0.002 (k - 32) = (1 - a)^2
    assert codes["wto"] == round(32 + ((1 - a) ** 2 - 1) / 0.002)
    # Gm0 must equal sqrt2 gm- (1-a)
    assert codes["wtc"] == round(32 + ((1 - a) - 1) / 0.0015)
    # BW = (1/pi) [(1/8)/(R 50 pF) + 3a/500 ns] = 100 kHz, with the 100 ohm source and switch in R
    r_needed = (1 / 8) / (50e-12 * (math.pi * 100e3 - 3 * a / 500e-9)) - 200
    assert codes["bwt"] == round((r_needed / 1000 - 7) / 0.2)


def test_trim_codes_follow_a_weaker_outer_tap():
    low = trim.choose(block_figures(a_plus_gain=0.98))["wto"]
    high = trim.choose(block_figures(a_plus_gain=1.02))["wto"]
    assert low > high


def test_trim_refuses_missing_figures():
    figures = block_figures()
    del figures["gm"]["gm_plus_code17_us"]
    with pytest.raises(trim.TrimError):
        trim.choose(figures)


def production_records(folder, low_db, high_db, tau=3.2e-6, g6_db=-70.0, g10_db=-75.0):
    """The production bench's four records: the wake run settles at 0 dB; one tone at 6 and 10 MHz; the band run
    with 1.5 and 2.5 MHz at low_db and high_db and the carrier switched on at the step, rising with tau."""
    wake_record(folder, 20e-6, stop=28e-6)
    write_phases(folder / "wake", [k % 8 for k in range(40)], enable_at=1.5e-6, end=28e-6)
    time = np.linspace(0, 11e-6, 22001)
    for name, f, g in (("f6", 6e6, g6_db), ("f10", 10e6, g10_db)):
        (folder / name).mkdir()
        vin = 0.1 * np.cos(2 * np.pi * f * time)
        write(folder / name / f"{name}.txt", [vin, 10 ** (g / 20) * vin], time)
    step = trim.CARRIER_STEP
    on = time >= step
    carrier = np.where(on, 0.1 * np.sin(2 * np.pi * 2e6 * (time - step)), 0.0)
    rise = np.where(on, 1 - np.exp(-(time - step) / tau), 0.0)
    sides = [(1.5e6, 0.05, low_db), (2.5e6, 0.05, high_db)]
    vin = carrier + sum(a * np.cos(2 * np.pi * f * time) for f, a, _ in sides)
    vout = rise * carrier + sum(a * 10 ** (g / 20) * np.cos(2 * np.pi * f * time + 0.4) for f, a, g in sides)
    (folder / "band").mkdir()
    write(folder / "band" / "band.txt", [vin, vout], time)


def printed(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("low_db, high_db", [(-18.0, -20.0), (-21.0, -17.5)])
def test_production_report_known_answer(tmp_path, capsys, low_db, high_db):
    production_records(tmp_path, low_db, high_db)
    trim.report(tmp_path, trim.CI_RUNS)
    figures = printed(capsys)
    gain = figures["gain_db"]                                     # the wake run's settled gain is the passband
    assert abs(figures["hr3_db"] - (gain + 70.0)) < 1e-3 and abs(figures["hr5_db"] - (gain + 75.0)) < 1e-3
    assert abs(figures["bw_khz"] - 1e-3 / (math.pi * 3.2e-6)) < 0.3 and abs(figures["bw_drift_khz"]) < 0.3
    assert abs(figures["rej500_low_db"] - (gain - low_db)) < 0.02
    assert abs(figures["rej500_high_db"] - (gain - high_db)) < 0.02
    assert figures["rej500_db"] == min(figures["rej500_low_db"], figures["rej500_high_db"])
    assert abs(figures["band2000_db"]) < 0.02


def test_production_report_follows_the_time_constant(tmp_path, capsys):
    production_records(tmp_path, -18.0, -20.0, tau=2.0e-6)
    trim.report(tmp_path, trim.CI_RUNS)
    assert abs(printed(capsys)["bw_khz"] - 1e-3 / (math.pi * 2.0e-6)) < 0.5


def test_production_report_fails_on_a_missing_run(tmp_path):
    production_records(tmp_path, -18.0, -20.0)
    (tmp_path / "f10" / "f10.txt").unlink()
    with pytest.raises(trim.m.MeasureError):
        trim.report(tmp_path, trim.CI_RUNS)


DECK = """* a production bench deck, cut to the lines that set the logic's inputs
.param clk_edge=1n clk_delay=20n clk_width=30.25n
vclk clk_s 0 pulse(0 {vddd} {clk_delay} {clk_edge} {clk_edge} {clk_width} 62.5n)
.param t_en=0.2u t_off=10 t_on=20 bwt=15 wtc=32 wto=32
.param clk_edge=20p clk_delay=20.49n clk_width=31.23n
.param t_en=2u
"""


def reversal(ahead, back):
    return f"Error: time reversal ({ahead:.10g}->{back:.10g}) in Icarus Shim VPI!"


def test_logic_edges_from_the_clock_and_the_last_params():
    edges = [start for start, _ in trim.logic_edges(DECK, 200e-9)]
    # clk16 crosses half its swing in the middle of each edge: rising at 20.5 ns, falling at 51.75 ns, with the
    # co-simulation's 20 ps edges as with the fixture's 1 ns ones
    assert edges[:4] == pytest.approx([20.5e-9, 51.75e-9, 83.0e-9, 114.25e-9], abs=1e-15)
    fixture_only = "\n".join(DECK.splitlines()[:4])
    assert [start for start, _ in trim.logic_edges(fixture_only, 200e-9)][:4] == pytest.approx([20.5e-9, 51.75e-9, 83.0e-9, 114.25e-9], abs=1e-15)
    # a clock edge of 20 ps taken as 1 ns would put the crossing 0.49 ns off
    assert trim.logic_edges(DECK.replace(".param clk_edge=20p", ".param clk_edge=1n"), 200e-9)[0][0] == pytest.approx(20.99e-9, abs=1e-15)
    # the wake deck's t_en overrides the fixture's, so en's edge is at 2 us, not 0.2 us
    assert 2e-6 in edges and 0.2e-6 not in edges
    with pytest.raises(trim.TrimError):
        trim.logic_edges(DECK.replace("vclk", "vclock"), 200e-9)
    with pytest.raises(trim.TrimError):
        trim.logic_edges(DECK.replace("{clk_width}", "{clk_high}"), 200e-9)
    with pytest.raises(trim.TrimError):
        trim.logic_edges(DECK.replace("t_en=2u", "t_en=2x").replace("t_en=0.2u", "t_en=0.2x"), 200e-9)


def test_cosim_reversal_clear_of_every_input_edge_is_counted():
    edges = trim.logic_edges(DECK, 6e-6)
    # rising clk16 at 5333.0 ns; the flops' outputs 0.3 ns later lie inside this span, which is how d_cosim brings
    # an output out within an analog step
    log = "ok\n" + reversal(5.333305e-06, 5.333278636e-06) + "\nok\n"
    assert trim.cosim_reversals(log, edges) == 1
    assert trim.cosim_reversals("no reversal\n", edges) == 0
    # a span that ends 1 ps before the next falling clk16 crossing (5364.25 ns)
    assert trim.cosim_reversals(reversal(5.364249e-06, 5.364240e-06), edges) == 1


def test_cosim_reversal_over_an_input_edge_fails():
    edges = trim.logic_edges(DECK, 6e-6)
    # over the rising clock edge, just after it (the crossing may have reached the logic up to 50 ps late), over the
    # falling edge, and over en's edge
    for ahead, back in ((5.3330100e-06, 5.3329900e-06), (5.3330400e-06, 5.3330300e-06),
                        (5.3642600e-06, 5.3642400e-06), (2.0000001e-06, 1.9999999e-06)):
        with pytest.raises(trim.TrimError):
            trim.cosim_reversals(reversal(ahead, back), edges)
    # the same span 60 ps after the rising edge passes, so the window is not wider than asked
    assert trim.cosim_reversals(reversal(5.3330760e-06, 5.3330600e-06), edges) == 1
    # en's 1 ns ramp from 2 us: a reversal in its middle, clear of both ends, fails; one 0.2 ns after it passes
    with pytest.raises(trim.TrimError):
        trim.cosim_reversals(reversal(2.0005e-06, 2.0004e-06), edges)
    assert trim.cosim_reversals(reversal(2.0013e-06, 2.0012e-06), edges) == 1


def test_cosim_alarms_fail():
    edges = trim.logic_edges(DECK, 6e-6)
    for alarm in ("Warning simulated event is in the past:", "WARNING: output scheduled with impossible delay (-1e-12) at 1e-06.",
                  "Error: Event queue overflow at 1.000000e-06."):
        with pytest.raises(trim.TrimError):
            trim.cosim_reversals("ok\n" + alarm + "\nok\n", edges)


def test_cosim_reversal_too_long_forward_or_garbled_fails():
    edges = trim.logic_edges(DECK, 6e-6)
    for text in (reversal(5.3345e-06, 5.3334e-06),          # 1.1 ns
                 reversal(5.333425631e-06, 5.333442e-06),    # forwards
                 "Error: time reversal (5.3e-06->) in Icarus Shim VPI!"):
        with pytest.raises(trim.TrimError):
            trim.cosim_reversals(text, edges)


def test_run_errors_other_than_a_reversal_still_fail():
    only = "x\n" + reversal(5.333442e-06, 5.333425631e-06) + "\n"
    assert trim.production.ERROR.search(trim.REVERSAL.sub("", only)) is None
    assert trim.production.ERROR.search(trim.REVERSAL.sub("", only + "Error: no such vector v(x)\n"))
    # a reversal message that does not read as one is not removed, so the run fails on it
    assert trim.production.ERROR.search(trim.REVERSAL.sub("", "Error: time reversal (5.3e-06->) in Icarus Shim VPI!\n"))
