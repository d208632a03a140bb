#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import navpf_meas as m  # noqa: E402

CELLS = ["navpf_rin", "navpf_bank", "navpf_gm_unit", "navpf_gm_trim", "navpf_tia", "navpf_bias", "navpf_phasegen"]
PERIOD = 500e-9          # carrier period, 2 MHz
BAND_OFFSET = 62.5e3     # the tones near the 3 dB points (+-50 kHz for 100 kHz)
TARGET_BW = 100e3
SOURCE_OHM = 100.0
TAP_WIRE = 15e-15     # the top level's estimated wire load on each tap net (spice/navpf.spice)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open", re.M)
# d_cosim's Icarus shim prints this, and goes on, where the analog solver backs up behind a time the logic has
# already reached (ngspice cannot roll the logic back).
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$", re.M)
COSIM_ALARM = re.compile(r"^.*(simulated event is in the past|output scheduled with impossible delay|Event queue overflow).*$", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class TrimError(Exception):
    pass


def inline(path, seen=()):
    """The deck's text with the project's .include files read in, less the listed cells (they come from
    $SIGNOFF_NETLIST), less any model library, and less the title line of the top file."""
    path = Path(path).resolve()
    lines = path.read_text().splitlines()
    if not seen:
        lines = lines[1:]
    out = []
    for line in lines:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            if not re.match(r"\s*\.end\s*$", line, re.I):
                out.append(line)
            continue
        other = (path.parent / os.path.expandvars(match[1])).resolve()
        if other.stem in CELLS and other.parent == ROOT / "spice" or other in seen:
            continue
        if not other.exists():
            raise TrimError(f"{path}: the include {match[1]} is missing")
        out += inline(other, (*seen, path))
    return out


def run_deck(name, body, folder, settings):
    """Write and run one ngspice deck (one thread); return its log text. A failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    text = [f"* NAVPF trim bench: {name}", Path(os.environ["SIGNOFF_HEADER"]).read_text(), *settings,
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *body, ".end", ""]
    deck.write_text("\n".join(text))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # a reversal is judged by cosim_reversals() once the run has ended; any other error line fails here
    bad = ERROR.search(REVERSAL.sub("", log))
    if done.returncode != 0 or bad:
        raise TrimError(f"{name}: ngspice failed ({bad[0] if bad else 'exit ' + str(done.returncode)}); see {folder / name}.log")
    return log


def values(log, name):
    found = {key.lower(): float(value) for key, value in VALUE.findall(log)}
    failed = re.findall(r"(?im)^\s*(\S+).*\bfailed!?\s*$", log)
    if failed:
        raise TrimError(f"{name}: measure failed: {failed[:3]}")
    return found


def need(table, key, name):
    if key not in table or not math.isfinite(table[key]):
        raise TrimError(f"{name} printed no {key}")
    return table[key]


def blocks(folder, jobs=None):
    """Step 1: the block decks at 27 C and 1.8 V with this corner's process, `jobs` at a time (all by default)."""
    nominal = [".temp 27", ".param vdd=1.8", ".param vddd=1.8"]
    decks = {name: ROOT / "benches" / "blocks" / f"{name}.sp" for name in ("rin", "bank", "gm", "phasegen")}
    with concurrent.futures.ThreadPoolExecutor(jobs or len(decks)) as pool:
        logs = dict(zip(decks, pool.map(lambda item: run_deck("block_" + item[0], inline(item[1]), folder / "blocks", nominal),
                                        decks.items())))
    return {name: values(log, name) for name, log in logs.items()}


def tap_shares(bank, gm):
    """The tap reset's factors: a_i = Ct_i / (C + Ct_i), with Ct_i the bank's tap capacitance, the transconductor's
    input and the top level's wire; returns (a, [(1-a0), (1-a0)(1-a1), (1-a0)(1-a1)(1-a2)])."""
    c = need(bank, "c_path_pf", "bank") * 1e-12
    ct_bank = [need(bank, f"ct_bank_{tap}_pf", "bank") * 1e-12 for tap in ("gmp", "gm0", "gmm")]
    cin = [need(gm, f"cin_tap{k}_ff", "gm") * 1e-15 for k in range(3)]
    a = [(cb + cg + TAP_WIRE) / (c + cb + cg + TAP_WIRE) for cb, cg in zip(ct_bank, cin)]
    return a, [1 - a[0], (1 - a[0]) * (1 - a[1]), (1 - a[0]) * (1 - a[1]) * (1 - a[2])]


def choose(block):
    """Step 2: the codes, from the block figures. The effective taps are gm+ (1-a0), gm0 (1-a0)(1-a1) and
    gm- (1-a0)(1-a1)(1-a2), a_i = Ct_i / (C + Ct_i); wto and wtc make them 1 : sqrt2 : 1, and bwt brings the
    predicted bandwidth nearest 100 kHz."""
    rin, bank, gm, pg = block["rin"], block["bank"], block["gm"], block["phasegen"]
    a, share = tap_shares(bank, gm)
    c = need(bank, "c_path_pf", "bank") * 1e-12
    gm_minus = need(gm, "gm_minus_us", "gm")
    target_minus = gm_minus * share[2]
    wto = min(range(64), key=lambda k: abs(need(gm, f"gm_plus_code{k}_us", "gm") * share[0] - target_minus))
    wtc = min(range(64), key=lambda k: abs(need(gm, f"gm_zero_code{k}_us", "gm") * share[1] - math.sqrt(2) * target_minus))
    width = need(pg, "pw_min_ns", "phasegen") * 1e-9
    ron = need(bank, "ron_in_ohm", "bank")

    # BW = (1/pi) [(w/T) / (R C) + (a0 + a1 + a2) / T]: the N-path pole, and the charge that the three reads take
    # each period (R = Rin + the 100 ohm source + the input switch, w the phase width, T the carrier period)
    def predicted(code):
        r = need(rin, f"r_code{code}_ohm", "rin") + SOURCE_OHM + ron
        return ((width / PERIOD) / (r * c) + sum(a) / PERIOD) / math.pi

    bwt = min(range(32), key=lambda k: abs(predicted(k) - TARGET_BW))
    ratio_plus = need(gm, f"gm_plus_code{wto}_us", "gm") * share[0] / target_minus
    ratio_zero = need(gm, f"gm_zero_code{wtc}_us", "gm") * share[1] / target_minus
    return {"wtc": wtc, "wto": wto, "bwt": bwt, "a": a, "bw_pred": predicted(bwt),
            "ratio_plus": ratio_plus, "ratio_zero": ratio_zero}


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
    """Step 3: one deck a run, at the corner's supply and temperature, in parallel up to one a core."""
    # one run a core at the most: runs that share a core cost more CPU each
    with concurrent.futures.ThreadPoolExecutor(max(1, min(len(names), len(os.sched_getaffinity(0))))) as pool:
        list(pool.map(lambda name: run_deck(name, deck_body(name, codes), folder / name, []), names))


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


def report(folder, names):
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
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="NAVPF production bench")
    parser.add_argument("--blocks-only", action="store_true", help="print the codes and stop before the whole circuit")
    parser.add_argument("--long", action="store_true", help="the step run beside the five-tone steady-state run")
    parser.add_argument("--jobs", type=int, default=None, help="block decks at a time")
    args = parser.parse_args(argv)
    names = LONG_RUNS if args.long else CI_RUNS
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        codes = choose(blocks(folder, args.jobs))
        print(f"wtc_code = {codes['wtc']}")
        print(f"wto_code = {codes['wto']}")
        print(f"bwt_code = {codes['bwt']}")
        print(f"a_tap0_pct = {codes['a'][0] * 100:.4f}")
        print(f"a_tap1_pct = {codes['a'][1] * 100:.4f}")
        print(f"a_tap2_pct = {codes['a'][2] * 100:.4f}")
        print(f"bw_pred_khz = {codes['bw_pred'] / 1e3:.3f}")
        print(f"tap_plus_ratio = {codes['ratio_plus']:.5f}")
        print(f"tap_zero_ratio = {codes['ratio_zero']:.5f}")
        sys.stdout.flush()
        if args.blocks_only:
            return 0
        whole_circuit(folder, codes, names)
        for name in names:
            deck = (folder / name / f"{name}.sp").read_text()
            log = (folder / name / f"{name}.log").read_text()
            print(f"cosim_reversals_{name} = {cosim_reversals(log, logic_edges(deck, STOP[name]))}")
        counts = {name: phase_count(folder, name) for name in names}
        for name, count in counts.items():
            print(f"phase_errors_{name} = {count}")
        print(f"phase_errors = {sum(counts.values())}")
        report(folder, names)
    except (TrimError, m.MeasureError, OSError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
