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
    if done.returncode != 0 or ERROR.search(log):
        bad = ERROR.search(log)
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


TONES = {
    # name: [(frequency, differential peak amplitude)]
    "f2": [(2e6, 0.1)],
    "f6": [(6e6, 0.1)],
    "f10": [(10e6, 0.1)],
    "band": [(1.5e6, 0.02), (2e6 - BAND_OFFSET, 0.02), (2.0e6, 0.02), (2e6 + BAND_OFFSET, 0.02), (2.5e6, 0.02)],
}
PHASES = "v(xdut.phase_en) " + " ".join(f"v(xdut.p{k})" for k in range(8))


def whole_circuit(folder, codes, windows):
    """Step 3: one deck per tone set, at the corner's supply and temperature, run in parallel."""
    fixture = inline(ROOT / "benches" / "include" / "fixture.sp", (Path("top"),))
    # the sequencer co-simulated: these runs measure no supply current
    fixture += inline(ROOT / "benches" / "include" / "seq_cosim.sp", (Path("top"),))

    def body(name):
        params = [f".param bwt={codes['bwt']} wtc={codes['wtc']} wto={codes['wto']}"]
        for k in range(5):
            f, amp = TONES[name][k] if k < len(TONES[name]) else (1e6, 0.0)
            params.append(f".param f{k + 1}={f:g} a{k + 1}={amp:g}")
        stop = windows[name][1]
        return [*fixture, *params, f".save v(inp) v(inn) v(outp) v(outn) {PHASES}", f".tran 5n {stop:g}", ".control",
                "run", "set wr_singlescale", f"wrdata {name}.txt v(inp)-v(inn) v(outp)-v(outn)", f"wrdata phases.txt {PHASES}",
                ".endc"]

    with concurrent.futures.ThreadPoolExecutor(len(TONES)) as pool:
        list(pool.map(lambda name: run_deck(name, body(name), folder / name, []), TONES))


def gains(folder, name, window):
    """Gains in dB at the run's tones over its last window, and over the window of equal length before it."""
    time, (vin, vout) = m.read_table(folder / name / f"{name}.txt", 2)
    start, stop = window
    if abs(time[-1] - stop) > 1e-9:
        raise m.MeasureError(f"{name}: the record ends at {time[-1]:.6g} s, not at {stop:.6g} s")
    before, last = m.tone_gains(time, vin, vout, [f for f, _ in TONES[name]], start, stop)
    return last, before


def phase_count(folder, name):
    vddd = os.environ.get("SIGNOFF_VDDD")
    if vddd is None:
        raise TrimError("SIGNOFF_VDDD is not set: no threshold for the phase lines")
    time, lines = m.read_table(folder / name / "phases.txt", 9)
    return sum(m.phase_errors(time, lines[0], lines[1:], 0.5 * float(vddd), PERIOD / 8).values())


def report(runs):
    """Step 4: the figures over each run's last window, with their drift against the window before it."""
    one = {name: (runs[name][0][f], runs[name][1][f]) for name, f in (("f2", 2e6), ("f6", 6e6), ("f10", 10e6))}
    for name, (now, then) in one.items():
        print(f"gain{name[1:]}_db = {now:.4f}")
        print(f"gain{name[1:]}_drift_db = {now - then:.4f}")
    for row, name in (("hr3", "f6"), ("hr5", "f10")):
        now, then = m.rejection_db(one["f2"][0], one[name][0]), m.rejection_db(one["f2"][1], one[name][1])
        print(f"{row}_db = {now:.3f}")
        print(f"{row}_drift_db = {now - then:.3f}")
    last, before = runs["band"]
    for tag, f in (("1500", 1.5e6), ("1938", 2e6 - BAND_OFFSET), ("2000", 2e6), ("2062", 2e6 + BAND_OFFSET), ("2500", 2.5e6)):
        print(f"band{tag}_db = {last[f]:.4f}")
        print(f"band{tag}_drift_db = {last[f] - before[f]:.4f}")
    figures = {}
    for when, g in (("", last), ("_before", before)):
        centre, low, high = g[2e6], g[2e6 - BAND_OFFSET], g[2e6 + BAND_OFFSET]
        figures["bw" + when] = m.bandwidth(centre, low, high, BAND_OFFSET) / 1e3
        figures["rej500" + when] = m.rej500_db(centre, g[1.5e6], g[2.5e6])
    print(f"bw_khz = {figures['bw']:.3f}")
    print(f"bw_drift_khz = {figures['bw'] - figures['bw_before']:.3f}")
    print(f"rej500_low_db = {m.rejection_db(last[2e6], last[1.5e6]):.3f}")
    print(f"rej500_high_db = {m.rejection_db(last[2e6], last[2.5e6]):.3f}")
    print(f"rej500_db = {figures['rej500']:.3f}")
    print(f"rej500_drift_db = {figures['rej500'] - figures['rej500_before']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="NAVPF trim bench")
    # en at 0.2 us, the assist ends near 6.4 us, then one 3.2 us time constant (doc/notes/bench-length.md)
    parser.add_argument("--start", type=float, default=10e-6, help="last window of the one-tone runs")
    parser.add_argument("--stop", type=float, default=11e-6)
    # the five-tone run: a fit of the five tones over each 8 us half of the 16 us common period
    parser.add_argument("--band-start", type=float, default=20e-6, help="last window of the five-tone run")
    parser.add_argument("--band-stop", type=float, default=28e-6)
    parser.add_argument("--blocks-only", action="store_true", help="print the codes and stop before the whole circuit")
    parser.add_argument("--jobs", type=int, default=None, help="block decks at a time")
    args = parser.parse_args(argv)
    windows = {"f2": (args.start, args.stop), "f6": (args.start, args.stop), "f10": (args.start, args.stop),
               "band": (args.band_start, args.band_stop)}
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
        whole_circuit(folder, codes, windows)
        counts = {name: phase_count(folder, name) for name in TONES}
        for name, count in counts.items():
            print(f"phase_errors_{name} = {count}")
        print(f"phase_errors = {sum(counts.values())}")
        report({name: gains(folder, name, windows[name]) for name in TONES})
    except (TrimError, m.MeasureError, OSError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
