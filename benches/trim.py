#!/usr/bin/env python3
"""NAVPF trim bench: the production trim procedure, then the whole circuit one tone a run, in parallel.

A command bench (signoff runs it once per corner, in $SIGNOFF_DIR, with the corner's models in $SIGNOFF_HEADER
and the leaf blocks in $SIGNOFF_NETLIST). It follows the NAVPF architecture plan, section 6:

1. Block decks at 27 C and 1.8 V with the corner's process: benches/blocks/rin.sp (Rin per code),
   benches/blocks/bank.sp (C per path, the bank's tap capacitance, the input switch), benches/blocks/gm.sp (gm of
   each tap per code and the transconductors' input capacitance), benches/blocks/phasegen.sp (phase widths).
2. Codes: the effective taps are gm+ (1-a0), gm0 (1-a0)(1-a1), gm- (1-a0)(1-a1)(1-a2), with a_i = Ct_i/(C + Ct_i)
   (a read after a tap reset shares the path's charge with the tap node, design review R2); wto and wtc make them
   1 : sqrt2 : 1. bwt makes the predicted full bandwidth
       BW = (1/pi) [ (w/T) / (R C) + (a0 + a1 + a2)/T ]
   nearest 100 kHz (R7), with R = Rin(code) + 100 ohm source + input switch, w the phase width, T = 500 ns: the
   first term is the N-path pole, the second the charge that the three reads take each period.
3. The codes are held, and four whole-circuit decks run at the corner's supply and temperature: 2 MHz, 6 MHz and
   10 MHz one tone each (100 mV peak differential), and one with 1.5, 1.9375, 2.0, 2.0625 and 2.5 MHz at 20 mV each.
4. Figures (DFT over whole periods, from one time constant after the assist): hr3_db and hr5_db (gain at 2 MHz over
   the gain at 6 and 10 MHz, each from its own run), bw_khz (first-order fit per side from the tones at +-62.5 kHz,
   the ones near the 3 dB points), rej500_db (the measured 2 MHz gain over the measured 1.5 and 2.5 MHz gains, the
   worse side, with no fit: NAVPF design review, second round, case 2).

Any failed simulation or measurement stops the bench with exit 1: no figure is ever taken from an older run.
"""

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
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PERIOD = 500e-9          # carrier period, 2 MHz
T_MEAS = 10e-6           # en at 0.2 us, the assist ends near 6.4 us, then one 3.2 us time constant (doc/notes/bench-length.md)
T_MEAS_BAND = 12e-6      # the five-tone run: two microseconds more, as its 16 us window sees the tones near the band edges
BAND_OFFSET = 62.5e3     # the tones near the 3 dB points (+-50 kHz for 100 kHz): 62.5 kHz keeps the window at 16 us
TARGET_BW = 100e3
SOURCE_OHM = 100.0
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
            f'.include "{KIT_CELLS}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *body, ".end", ""]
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


def blocks(folder):
    """Step 1: the block decks at 27 C and 1.8 V with this corner's process."""
    nominal = [".temp 27", ".param vdd=1.8", ".param vddd=1.8"]
    decks = {name: ROOT / "benches" / "blocks" / f"{name}.sp" for name in ("rin", "bank", "gm", "phasegen")}
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        logs = dict(zip(decks, pool.map(lambda item: run_deck("block_" + item[0], inline(item[1]), folder / "blocks", nominal),
                                        decks.items())))
    return {name: values(log, name) for name, log in logs.items()}


def choose(block):
    """Step 2: the codes, from the block figures."""
    rin, bank, gm, pg = block["rin"], block["bank"], block["gm"], block["phasegen"]
    c = need(bank, "c_path_pf", "bank") * 1e-12
    ct_bank = [need(bank, f"ct_bank_{tap}_pf", "bank") * 1e-12 for tap in ("gmp", "gm0", "gmm")]
    cin = [need(gm, f"cin_tap{k}_ff", "gm") * 1e-15 for k in range(3)]
    wire = 15e-15   # the top level's estimated wire load on each tap net (spice/navpf.spice)
    a = [(cb + cg + wire) / (c + cb + cg + wire) for cb, cg in zip(ct_bank, cin)]
    share = [1 - a[0], (1 - a[0]) * (1 - a[1]), (1 - a[0]) * (1 - a[1]) * (1 - a[2])]
    gm_minus = need(gm, "gm_minus_us", "gm")
    target_minus = gm_minus * share[2]
    wto = min(range(64), key=lambda k: abs(need(gm, f"gm_plus_code{k}_us", "gm") * share[0] - target_minus))
    wtc = min(range(64), key=lambda k: abs(need(gm, f"gm_zero_code{k}_us", "gm") * share[1] - math.sqrt(2) * target_minus))
    width = need(pg, "pw_min_ns", "phasegen") * 1e-9
    ron = need(bank, "ron_in_ohm", "bank")

    def predicted(code):
        r = need(rin, f"r_code{code}_ohm", "rin") + SOURCE_OHM + ron
        return ((width / PERIOD) / (r * c) + sum(a) / PERIOD) / math.pi

    bwt = min(range(32), key=lambda k: abs(predicted(k) - TARGET_BW))
    ratio_plus = need(gm, f"gm_plus_code{wto}_us", "gm") * share[0] / target_minus
    ratio_zero = need(gm, f"gm_zero_code{wtc}_us", "gm") * share[1] / target_minus
    return {"wtc": wtc, "wto": wto, "bwt": bwt, "a": a, "bw_pred": predicted(bwt),
            "ratio_plus": ratio_plus, "ratio_zero": ratio_zero}


TONES = {
    # name: ([(frequency, differential peak amplitude)], window length)
    "f2": ([(2e6, 0.1)], 1e-6),
    "f6": ([(6e6, 0.1)], 1e-6),
    "f10": ([(10e6, 0.1)], 1e-6),
    "band": ([(1.5e6, 0.02), (2e6 - BAND_OFFSET, 0.02), (2.0e6, 0.02), (2e6 + BAND_OFFSET, 0.02), (2.5e6, 0.02)], 16e-6),
}
START = {"f2": T_MEAS, "f6": T_MEAS, "f10": T_MEAS, "band": T_MEAS_BAND}


def whole_circuit(folder, codes):
    """Step 3: one deck per tone set, at the corner's supply and temperature, run in parallel."""
    fixture = inline(ROOT / "benches" / "include" / "fixture.sp", (Path("top"),))

    def body(name):
        tones, window = TONES[name]
        params = [f".param bwt={codes['bwt']} wtc={codes['wtc']} wto={codes['wto']}"]
        for k in range(5):
            f, amp = tones[k] if k < len(tones) else (1e6, 0.0)
            params.append(f".param f{k + 1}={f:g} a{k + 1}={amp:g}")
        stop = START[name] + window
        return [*fixture, *params, ".save v(inp) v(inn) v(outp) v(outn)", f".tran 5n {stop:g}", ".control", "run",
                f"wrdata {name}.txt v(inp)-v(inn) v(outp)-v(outn)", ".endc"]

    with concurrent.futures.ThreadPoolExecutor(len(TONES)) as pool:
        list(pool.map(lambda name: run_deck(name, body(name), folder / name, []), TONES))


def gains(folder, name):
    tones, window = TONES[name]
    time, (vin, vout) = m.read_table(folder / name / f"{name}.txt", 2)
    freqs = [f for f, _ in tones]
    t0, t1 = m.whole_window(freqs, time[-1] - window * (1 + 1e-9), time[-1])
    return {f: m.gain_db(m.amplitude(time, vout, f, t0, t1), m.amplitude(time, vin, f, t0, t1)) for f in freqs}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        codes = choose(blocks(folder))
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
        whole_circuit(folder, codes)
        g2 = gains(folder, "f2")[2e6]
        g6 = gains(folder, "f6")[6e6]
        g10 = gains(folder, "f10")[10e6]
        band = gains(folder, "band")
        print(f"gain2_db = {g2:.4f}")
        print(f"gain6_db = {g6:.4f}")
        print(f"gain10_db = {g10:.4f}")
        print(f"hr3_db = {m.rejection_db(g2, g6):.3f}")
        print(f"hr5_db = {m.rejection_db(g2, g10):.3f}")
        centre = band[2.0e6]
        print(f"bw_khz = {m.bandwidth(centre, band[2e6 - BAND_OFFSET], band[2e6 + BAND_OFFSET], BAND_OFFSET) / 1e3:.3f}")
        print(f"rej500_low_db = {m.rejection_db(centre, band[1.5e6]):.3f}")
        print(f"rej500_high_db = {m.rejection_db(centre, band[2.5e6]):.3f}")
        print(f"rej500_db = {m.rej500_db(centre, band[1.5e6], band[2.5e6]):.3f}")
    except (TrimError, m.MeasureError, OSError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
