#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402
import navpf_meas as m  # noqa: E402
import production  # noqa: E402

PERIOD = production.PERIOD
BAND_OFFSET = 62.5e3     # the tones near the 3 dB points (+-50 kHz for 100 kHz)
# d_cosim's Icarus shim prints this, and goes on, where the analog solver backs up behind a time the logic has
# already reached (ngspice cannot roll the logic back).
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$", re.M)
COSIM_ALARM = re.compile(r"^.*(simulated event is in the past|output scheduled with impossible delay|Event queue overflow).*$", re.M)
TrimError = production.TrimError
inline = production.inline
choose = production.choose


# One run a set of tones: (frequency, differential peak amplitude, start time); the last window and the window of equal
# length before it. The wake run is benches/wake.sp at the chosen codes.
CARRIER_STEP = 5.5e-6    # band run: the carrier starts 0.2 us after the assist ends, at phase 0
TONES = {
    "f6": [(6e6, 0.1, 0.0)],
    "f10": [(10e6, 0.1, 0.0)],
    "band": [(1.5e6, 0.05, 0.0), (2.5e6, 0.05, 0.0), (2e6, 0.1, CARRIER_STEP)],
    # make long: the five tones in steady state, near the 3 dB points and 500 kHz off
    "band5": [(1.5e6, 0.02, 0.0), (2e6 - BAND_OFFSET, 0.02, 0.0), (2e6, 0.02, 0.0), (2e6 + BAND_OFFSET, 0.02, 0.0),
              (2.5e6, 0.02, 0.0)],
}
STOP = {"wake": 28e-6, "f6": 11e-6, "f10": 11e-6, "band": 11e-6, "band5": 44e-6}
WINDOW = {"f6": (10e-6, 11e-6), "f10": (10e-6, 11e-6), "band5": (36e-6, 44e-6)}
WAKE_EN = 2e-6           # en rises after 2 us of power-down (benches/wake.sp)
FIXTURE_EN = 0.2e-6      # en in the other runs (benches/include/fixture.sp)
FINAL = 2e-6             # the wake run's final amplitude: its last 2 us
BAND_FIT = (6e-6, 11e-6)          # the step's fit, from one carrier period after the step
BAND_FIT_LATE = (7.5e-6, 11e-6)   # the same fit started 1.5 us later: a second, faster component would move it
CI_RUNS = ("wake", "f6", "f10", "band")
LONG_RUNS = ("band", "band5")
PHASES = "v(xdut.phase_en) " + " ".join(f"v(xdut.p{k})" for k in range(8))


def deck_body(name, codes):
    codes_line = f".param bwt={codes['bwt']} wtc={codes['wtc']} wto={codes['wto']}"
    if name == "wake":
        return [*inline(ROOT / "benches" / "wake.sp"), codes_line]
    fixture = inline(ROOT / "benches" / "include" / "fixture.sp", (Path("top"),))
    # the sequencer co-simulated: these runs measure no supply current
    fixture += inline(ROOT / "benches" / "include" / "seq_cosim.sp", (Path("top"),))
    params = [codes_line]
    for k in range(5):
        f, amp, delay = TONES[name][k] if k < len(TONES[name]) else (1e6, 0.0, 0.0)
        params.append(f".param f{k + 1}={f:g} a{k + 1}={amp:g} d{k + 1}={delay:g}")
    return [*fixture, *params, f".save v(inp) v(inn) v(outp) v(outn) {PHASES}", f".tran 5n {STOP[name]:g}", ".control",
            "run", "set wr_singlescale", f"wrdata {name}.txt v(inp)-v(inn) v(outp)-v(outn)", f"wrdata phases.txt {PHASES}",
            ".endc"]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not match:
        raise TrimError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def deck_params(deck):
    """The deck's .param values as text, the last of each name winning as in ngspice."""
    params = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", deck):
        params.update((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
    return params


def logic_edges(deck, stop):
    """Spans (start, end) in which the co-simulated sequencer's inputs may cross their threshold: clk16 at half its
    edges (a span of no length), from the deck's clock source, and en's 1 ns ramps, from the deck's last t_en, t_off
    and t_on."""
    params = deck_params(deck)

    def value(token):
        name = re.fullmatch(r"\{(\w+)\}", token)
        if name and name[1].lower() not in params:
            raise TrimError(f"the deck sets no {name[1]}")
        return number(params[name[1].lower()] if name else token)

    clock = re.search(r"(?im)^vclk\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)", deck)
    if not clock:
        raise TrimError("the deck has no clock source vclk to judge a co-simulation reversal by")
    delay, rise, fall, width, period = (value(clock[k]) for k in range(1, 6))
    edges = []
    start = delay
    while start < stop:
        edges += [(start + rise / 2,) * 2, (start + rise + width + fall / 2,) * 2]
        start += period
    for key in ("t_en", "t_off", "t_on"):
        if key not in params:
            raise TrimError(f"the deck sets no {key}")
        edges.append((number(params[key]), number(params[key]) + 1e-9))
    return sorted(edges)


def cosim_reversals(log, edges, lag=50e-12, tick=0.5e-12, longest=1e-9):
    """The co-simulation's time reversals in a finished run's log. Each message gives the time that the logic had
    reached and the earlier one that the analog solver went back to; d_cosim brings an output that falls inside an
    analog step out this way, and keeps it. An input edge inside the span, though, would reach the logic late, so a
    reversal fails the run if one of the `edges` spans (which reach the logic up to `lag` late, at the first time
    point after the crossing) overlaps the time from `lag` before its span to its end, or if it is longer than
    `longest`. d_cosim's own
    alarms for an input replayed in the past, an output given an impossible delay or a full input queue fail it too.
    Returns the number of reversals."""
    alarm = COSIM_ALARM.search(log)
    if alarm:
        raise TrimError(f"co-simulation alarm: {alarm[0].strip()!r}")
    lines = [line for line in log.splitlines() if "time reversal" in line]
    for line in lines:
        match = REVERSAL.match(line)
        if not match:
            raise TrimError(f"unparsed co-simulation message: {line.strip()!r}")
        ahead, back = float(match[1]), float(match[2])
        if not back < ahead or ahead - back > longest:
            raise TrimError(f"co-simulation time reversal from {ahead:.6g} to {back:.6g} s: longer than {longest:g} s or not backwards")
        near = [start for start, end in edges if back - lag <= end and start <= ahead + tick]
        if near:
            raise TrimError(f"co-simulation time reversal from {ahead:.10g} to {back:.10g} s over an input edge from {near[0]:.10g} s")
    return len(lines)


def whole_circuit(folder, codes, names):
    """Step 3: one deck a run, at the corner's supply and temperature, up to three at once."""
    # one run a core at the most, and three at once: runs that share a core cost more CPU each, and CI runs two
    # corners side by side on 8 cores; the wake run starts first and lasts about as long as two of the others
    with concurrent.futures.ThreadPoolExecutor(max(1, min(len(names), 3, len(os.sched_getaffinity(0))))) as pool:
        list(pool.map(lambda name: production.run_deck(name, deck_body(name, codes), folder / name, [], ignore=REVERSAL),
                       names))


def gains(folder, name, window):
    """Gains in dB at the run's tones over its last window, and over the window of equal length before it."""
    time, (vin, vout) = m.read_table(folder / name / f"{name}.txt", 2)
    start, stop = window
    if abs(time[-1] - stop) > 1e-9:
        raise m.MeasureError(f"{name}: the record ends at {time[-1]:.6g} s, not at {stop:.6g} s")
    before, last = m.tone_gains(time, vin, vout, [f for f, _, _ in TONES[name]], start, stop)
    return last, before


def phase_count(folder, name):
    vddd = os.environ.get("SIGNOFF_VDDD")
    if vddd is None:
        raise TrimError("SIGNOFF_VDDD is not set: no threshold for the phase lines")
    time, lines = m.read_table(folder / name / "phases.txt", 9)
    return sum(m.phase_errors(time, lines[0], lines[1:], 0.5 * float(vddd), PERIOD / 8).values())


def wake_figures(folder, freq=2e6, en=WAKE_EN, stop=STOP["wake"], final=FINAL):
    """The wake run: enable to the output's amplitude staying within 1% of its final value, ready against that,
    and the final amplitude, gain and carrier harmonics over the last `final` seconds, each with its drift against
    the window before it."""
    time, (vin, vout, ready) = m.read_table(folder / "wake" / "wake.txt", 3)
    if abs(time[-1] - stop) > 1e-9:
        raise m.MeasureError(f"wake: the record ends at {time[-1]:.6g} s, not at {stop:.6g} s")
    t0, t1 = m.whole_window([freq], stop - final, stop)
    (before, last), (out_before, out_last) = (
        [abs(m.tones(time, v, [freq], a, b)[freq]) for a, b in m.windows(t0, t1)] for v in (vin, vout))
    ends, amps = m.envelope(time, vout, freq, en, stop)
    settled = m.settle_time(ends, amps, out_last, 0.01, en + 1.0 / freq)
    after = time > en
    rising = m.rises(time[after], ready[after], 0.5 * max(ready.max(), 1e-9))
    if ready.max() < 0.5 or not rising:
        raise m.MeasureError("ready never rose after en")
    harmonics = m.tones(time, vout, [freq, 3 * freq, 5 * freq], t0, t1)
    return {"t_wake_us": (settled - en) * 1e6,
            "t_ready_us": (rising[0] - en) * 1e6,
            # positive when ready rises only after the output stays within 1%
            "ready_margin_us": (rising[0] - settled) * 1e6,
            "amp_final_mv": out_last * 1e3,
            "amp_final_drift_pct": (out_last - out_before) / out_last * 100,
            "gain_db": m.gain_db(out_last, last),
            "gain_drift_db": m.gain_db(out_last, last) - m.gain_db(out_before, before),
            "hd3_dbc": m.gain_db(abs(harmonics[3 * freq]), abs(harmonics[freq])),
            "hd5_dbc": m.gain_db(abs(harmonics[5 * freq]), abs(harmonics[freq]))}


def band_figures(folder, fit=BAND_FIT, late=BAND_FIT_LATE):
    """The band run: the bandwidth from the time constant of the carrier's envelope after its step, and the gains at
    1.5 and 2.5 MHz, each from the step fit over `fit` and, as its drift, the change with the fit over `late`."""
    time, (vin, vout) = m.read_table(folder / "band" / "band.txt", 2)
    if abs(time[-1] - STOP["band"]) > 1e-9:
        raise m.MeasureError(f"band: the record ends at {time[-1]:.6g} s, not at {STOP['band']:.6g} s")
    sides = [f for f, _, delay in TONES["band"] if delay == 0]
    carrier = next(f for f, _, delay in TONES["band"] if delay > 0)
    # input amplitudes over the fit's last 2 us (whole periods of every tone)
    t0, t1 = m.whole_window([*sides, carrier], fit[0], fit[1])
    inputs = m.tones(time, vin, [*sides, carrier], t0, t1)
    found = []
    for window in (fit, late):
        step = m.step_fit(time, vout, carrier, sides, CARRIER_STEP, *window)
        band_gains = {f: m.gain_db(abs(step["steady"][f]), abs(inputs[f])) for f in (*sides, carrier)}
        found.append((step["bw_hz"] / 1e3, band_gains))
    (bw, now), (bw_late, later) = found
    return {"bw_khz": bw, "bw_drift_khz": bw_late - bw, "gains": now, "gains_late": later}


def figures_of(folder, names):
    """Step 4: every figure of the runs made, with its drift."""
    figures = {}
    if "wake" in names:
        figures.update(wake_figures(folder))
    ones = {name: gains(folder, name, WINDOW[name]) for name in ("f6", "f10") if name in names}
    for name, (last, before) in ones.items():
        f = TONES[name][0][0]
        figures[f"gain{name[1:]}_db"] = last[f]
        figures[f"gain{name[1:]}_drift_db"] = last[f] - before[f]
    for row, name in (("hr3", "f6"), ("hr5", "f10")):
        if name in ones and "wake" in names:
            figures[f"{row}_db"] = m.rejection_db(figures["gain_db"], figures[f"gain{name[1:]}_db"])
            figures[f"{row}_drift_db"] = figures["gain_drift_db"] - figures[f"gain{name[1:]}_drift_db"]
    if "band" in names:
        band = band_figures(folder)
        figures["bw_khz"], figures["bw_drift_khz"] = band["bw_khz"], band["bw_drift_khz"]
        for f, g in band["gains"].items():
            figures[f"band{f / 1e3:.0f}_db"] = g
        if "wake" in names:
            passband, now, later = figures["gain_db"], band["gains"], band["gains_late"]
            figures["rej500_low_db"] = m.rejection_db(passband, now[1.5e6])
            figures["rej500_high_db"] = m.rejection_db(passband, now[2.5e6])
            figures["rej500_db"] = m.rej500_db(passband, now[1.5e6], now[2.5e6])
            figures["rej500_drift_db"] = m.rej500_db(passband, later[1.5e6], later[2.5e6]) - figures["rej500_db"]
    if "band5" in names:
        last, before = gains(folder, "band5", WINDOW["band5"])
        steady, steady_before = (m.bandwidth(g[2e6], g[2e6 - BAND_OFFSET], g[2e6 + BAND_OFFSET], BAND_OFFSET) / 1e3
                                 for g in (last, before))
        figures["bw_steady_khz"], figures["bw_steady_drift_khz"] = steady, steady - steady_before
        if "band" in names:
            figures["bw_agree_pct"] = (figures["bw_khz"] / steady - 1) * 100
    return figures


def report(folder, names, prefix=""):
    figures = figures_of(folder, names)
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.4f}")
    return figures


def model_figures(folder, block, codes, names=CI_RUNS):
    """The real-number model at the chosen codes, with its parameters from the block figures `block`: the same runs
    as the whole circuit's (stimulus, timing, records), read by the same code."""
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.txt"
    model_run.write_params(params, block)
    model_run.compile(folder)
    for name in names:
        t_en = WAKE_EN if name == "wake" else FIXTURE_EN
        record = model_run.run(folder, params, codes, TONES.get(name, [(2e6, 0.1, 0.0)]), t_en, STOP[name], name)
        time, (vin, vout, ready) = m.read_table(record, 3)
        (folder / name).mkdir(exist_ok=True)
        columns = [vin, vout, ready] if name == "wake" else [vin, vout]
        np.savetxt(folder / name / f"{name}.txt", np.column_stack([time, *columns]), fmt="%.12e")
    return figures_of(folder, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="NAVPF production bench")
    parser.add_argument("--blocks-only", action="store_true", help="print the codes and stop before the whole circuit")
    parser.add_argument("--long", action="store_true", help="the step run beside the five-tone steady-state run")
    parser.add_argument("--jobs", type=int, default=2, help="block decks at a time")
    args = parser.parse_args(argv)
    names = LONG_RUNS if args.long else CI_RUNS
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        block = production.blocks(folder / "blocks", jobs=args.jobs)
        codes = choose(block)
        print(f"wtc_code = {codes['wtc']}")
        print(f"wto_code = {codes['wto']}")
        print(f"bwt_code = {codes['bwt']}")
        for k in range(3):
            print(f"a_tap{k}_pct = {codes['a'][k] * 100:.4f}")
        print(f"bw_pred_khz = {codes['bw_pred'] / 1e3:.3f}")
        print(f"tap_plus_ratio = {codes['ratio_plus']:.5f}")
        print(f"tap_zero_ratio = {codes['ratio_zero']:.5f}")
        sys.stdout.flush()
        if args.blocks_only:
            return 0

        # the model's parameters: the block decks at the corner's own supply and temperature (the first stage's
        # conditions at tt)
        corner = block if production.nominal_corner() else production.blocks(folder / "blocks_corner", jobs=args.jobs,
                                                                             settings=[])
        whole_circuit(folder, codes, names)
        for name in names:
            deck = (folder / name / f"{name}.sp").read_text()
            log = (folder / name / f"{name}.log").read_text()
            print(f"cosim_reversals_{name} = {cosim_reversals(log, logic_edges(deck, STOP[name]))}")
        counts = {name: phase_count(folder, name) for name in names}
        for name, count in counts.items():
            print(f"phase_errors_{name} = {count}")
        print(f"phase_errors = {sum(counts.values())}")
        found = report(folder, names)
        if args.long:
            return 0

        # AGREEMENT
        # dgain_db is a magnitude (the row bounds it from above); the signed difference is printed beside it
        model = model_figures(folder / "model", corner, codes)
        for key in ("gain_db", "t_wake_us", "bw_khz", "hr3_db", "hr5_db", "rej500_db", "gain_drift_db"):
            print(f"model_{key} = {model[key]:.4f}")
        print(f"gain_model_minus_tr_db = {model['gain_db'] - found['gain_db']:.4f}")
        print(f"dgain_db = {abs(model['gain_db'] - found['gain_db']):.4f}")
    except (TrimError, m.MeasureError, model_run.ModelError, OSError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
