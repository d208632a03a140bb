import concurrent.futures
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["navpf_rin", "navpf_bank", "navpf_gm_unit", "navpf_gm_trim", "navpf_tia", "navpf_bias", "navpf_phasegen"]
PERIOD = 500e-9          # carrier period, 2 MHz
TARGET_BW = 100e3
SOURCE_OHM = 100.0
TAP_WIRE = 15e-15        # the top level's estimated wire load on each tap net (spice/navpf.spice)
CODES = 64               # weight trim codes, 0..63
NOMINAL = [".temp 27", ".param vdd=1.8", ".param vddd=1.8"]   # the procedure's block conditions

# BLOCK DECKS
# The bank's deck is the one with a single static instance (C of each path side, Ct, Ron); the routing deck's
# transient is judged once, in the bank's own sign-off.
DECKS = {"rin": "rin.sp", "bank": "bank_taps.sp", "gm": "gm.sp", "tia": "tia.sp", "phasegen": "phasegen.sp"}

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.M | re.I)
UNITS = re.compile(r"^(x\w+)(\s+.*\s)navpf_gm_unit\s+units=(\d+)\s*$", re.M | re.I)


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


def separate_units(lines):
    """Each transconductor tap's units as separate instances, so that each draws its own mismatch (navpf_gm merges
    a tap's units into one instance with m on every device, which shares one draw)."""
    out = []
    for line in lines:
        match = UNITS.match(line)
        if not match:
            out.append(line)
            continue
        name, nodes, count = match[1], match[2], int(match[3])
        if count < 1:
            raise TrimError(f"{name}: units={count}")
        # the first keeps the tap's name, so that a deck's probes of a unit's nodes still find one
        out += [f"{name}{'_' + str(k) if k else ''}{nodes}navpf_gm_unit" for k in range(count)]
    return out


def reseed(header, offset):
    """The header with its mismatch seed moved by offset, so that a second deck of one sample draws afresh."""
    found = SEED.findall(header)
    if len(found) != 1:
        raise TrimError(f"the header holds {len(found)} seed lines, not one")
    return SEED.sub(f".option seed={int(found[0]) + offset}", header)


def run_deck(name, body, folder, settings, header=None, ignore=None, tail=()):
    """Write and run one ngspice deck (one thread); return its log text. A failed run raises. Lines that `ignore`
    matches are judged by the caller; `tail` follows the deck's own lines (a .param there wins over the deck's)."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if header is None else header
    text = [f"* NAVPF {name}", header, *settings,
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *body, *tail, ".end", ""]
    deck.write_text("\n".join(text))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR.search(ignore.sub("", log) if ignore else log)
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


def blocks(folder, names=tuple(DECKS), settings=NOMINAL, jobs=None, header=None, offsets=None, separate=()):
    """The block decks `names`, `jobs` at a time (all by default), under `settings` (27 C and 1.8 V by default; none
    for the corner's own supply and temperature). `offsets` moves a deck's mismatch seed; the decks in `separate`
    build each tap from separate units. Returns each deck's printed figures. The transconductors are read with
    their outputs at the summing amplifier's own operating point (vsum_v of its deck), so that deck runs first."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if header is None else header
    offsets = offsets or {}

    def run(name, tail=()):
        body = inline(ROOT / "benches" / "blocks" / DECKS[name])
        if name in separate:
            body = separate_units(body)
        deck_header = reseed(header, offsets[name]) if name in offsets else header
        return values(run_deck("block_" + name, body, folder, settings, deck_header, tail=tail), name)

    with concurrent.futures.ThreadPoolExecutor(jobs or len(names)) as pool:
        first = [name for name in names if name != "gm"] if "tia" in names else list(names)
        running = {name: pool.submit(run, name) for name in first}
        if "gm" in names and "tia" in names:
            vsum = need(running["tia"].result(), "vsum_v", "tia")
            running["gm"] = pool.submit(run, "gm", [f".param vsum={vsum:.6g}"])
        found = {name: running[name].result() for name in names}
    return found


def nominal_corner():
    """True where the corner's own supply and temperature are the procedure's (27 C, 1.8 V)."""
    try:
        return (float(os.environ["SIGNOFF_TEMP"]) == 27 and float(os.environ["SIGNOFF_VDD"]) == 1.8
                and float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"])) == 1.8)
    except (KeyError, ValueError) as error:
        raise TrimError(f"the corner's supply or temperature is not set: {error}") from None


# CODES

def tap_shares(bank, gm):
    """The tap reset's factors: a_i = Ct_i / (C + Ct_i), with Ct_i the bank's tap capacitance, the transconductor's
    input and the top level's wire; returns (a, [(1-a0), (1-a0)(1-a1), (1-a0)(1-a1)(1-a2)])."""
    c = need(bank, "c_path_pf", "bank") * 1e-12
    a = [ct / (c + ct) for ct in tap_capacitance(bank, gm)]
    return a, [1 - a[0], (1 - a[0]) * (1 - a[1]), (1 - a[0]) * (1 - a[1]) * (1 - a[2])]


def tap_capacitance(bank, gm):
    """Ct of Gm+, Gm0 and Gm- per side (F): the bank's share, the transconductor's input and the wire."""
    ct_bank = [need(bank, f"ct_bank_{tap}_pf", "bank") * 1e-12 for tap in ("gmp", "gm0", "gmm")]
    cin = [need(gm, f"cin_tap{k}_ff", "gm") * 1e-15 for k in range(3)]
    return [cb + cg + TAP_WIRE for cb, cg in zip(ct_bank, cin)]


def predicted_bw(rin, bank, pg, a, code):
    """BW = (1/pi) [(w/T) / (R C) + (a0 + a1 + a2) / T]: the N-path pole, and the charge that the three reads take
    each period (R = Rin + the 100 ohm source + the input switch, w the phase width, T the carrier period)."""
    c = need(bank, "c_path_pf", "bank") * 1e-12
    width = need(pg, "pw_min_ns", "phasegen") * 1e-9
    r = need(rin, f"r_code{code}_ohm", "rin") + SOURCE_OHM + need(bank, "ron_in_ohm", "bank")
    return ((width / PERIOD) / (r * c) + sum(a) / PERIOD) / math.pi


def choose(block):
    """The codes, from the block figures. The effective taps are gm+ (1-a0), gm0 (1-a0)(1-a1) and
    gm- (1-a0)(1-a1)(1-a2), a_i = Ct_i / (C + Ct_i); wto and wtc make them 1 : sqrt2 : 1, and bwt brings the
    predicted bandwidth nearest 100 kHz."""
    rin, bank, gm, pg = block["rin"], block["bank"], block["gm"], block["phasegen"]
    a, share = tap_shares(bank, gm)
    target_minus = need(gm, "gm_minus_us", "gm") * share[2]
    wto, _, ratio_plus = fit(gm, "plus", share[0], target_minus)
    wtc, _, ratio_zero = fit(gm, "zero", share[1], math.sqrt(2) * target_minus)
    bwt = min(range(32), key=lambda k: abs(predicted_bw(rin, bank, pg, a, k) - TARGET_BW))
    return {"wtc": wtc, "wto": wto, "bwt": bwt, "a": a, "bw_pred": predicted_bw(rin, bank, pg, a, bwt),
            "ratio_plus": ratio_plus, "ratio_zero": math.sqrt(2) * ratio_zero}


def fit(gm, kind, factor, target):
    """The nearest code as choose() picks it, and the fractional code at which the tap meets its target: the
    nearest code moved by the remaining error over the mean step (first to last code), so that a target beyond
    either end lands outside 0..63."""
    weights = [need(gm, f"gm_{kind}_code{k}_us", "gm") * factor for k in range(CODES)]
    step = (weights[-1] - weights[0]) / (CODES - 1)
    if not step > 0:
        raise TrimError(f"the {kind} trim does not rise from code 0 to code {CODES - 1}")
    code = min(range(CODES), key=lambda k: abs(weights[k] - target))
    return code, code + (target - weights[code]) / step, weights[code] / target


def coverage(gm, bank):
    """The weight codes that the taps need, and their distance to the nearer end of the range, in codes."""
    a, share = tap_shares(bank, gm)
    target_minus = need(gm, "gm_minus_us", "gm") * share[2]
    wto, wto_x, ratio_plus = fit(gm, "plus", share[0], target_minus)
    wtc, wtc_x, ratio_zero = fit(gm, "zero", share[1], math.sqrt(2) * target_minus)
    margins = {"wto": min(wto_x, CODES - 1 - wto_x), "wtc": min(wtc_x, CODES - 1 - wtc_x)}
    return {"a": a, "wto": wto, "wtc": wtc, "wto_x": wto_x, "wtc_x": wtc_x,
            "wto_margin": margins["wto"], "wtc_margin": margins["wtc"], "margin": min(margins.values()),
            "ratio_plus": ratio_plus, "ratio_zero": ratio_zero,
            "need_plus_pct": (target_minus / (need(gm, "gm_plus_code32_us", "gm") * share[0]) - 1) * 100,
            "need_zero_pct": (math.sqrt(2) * target_minus / (need(gm, "gm_zero_code32_us", "gm") * share[1]) - 1) * 100}
