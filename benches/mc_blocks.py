#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

CODES = 64
SEED_OFFSET = 1000   # the bank deck's own draw: seeds 1001.. never meet the samples' 1..30
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.M | re.I)
NOMINAL = [".temp 27", ".param vdd=1.8", ".param vddd=1.8"]   # the trim procedure's block conditions


class CoverageError(Exception):
    pass


def run_deck(name, deck, folder, header):
    """Write one block deck (header, 27 C and 1.8 V, the sample's netlist, the deck less its own cells) and run it.
    Returns the printed figures; a failed run or a failed measure raises."""
    text = [f"* NAVPF weight trim coverage: {name}", header, *NOMINAL, f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            *trim.inline(deck), ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = trim.ERROR.search(log)
    if done.returncode != 0 or bad:
        raise CoverageError(f"{name}: ngspice failed ({bad[0] if bad else 'exit ' + str(done.returncode)}); "
                            f"see {folder / name}.log")
    try:
        return trim.values(log, name)
    except trim.TrimError as error:
        raise CoverageError(str(error)) from error


def reseed(header, offset):
    """The header with its mismatch seed moved by offset, so that a second deck of the sample draws afresh."""
    found = SEED.findall(header)
    if len(found) != 1:
        raise CoverageError(f"the header holds {len(found)} seed lines, not one")
    return SEED.sub(f".option seed={int(found[0]) + offset}", header)


def need(table, key):
    if key not in table or not math.isfinite(table[key]):
        raise CoverageError(f"no figure {key}")
    return table[key]


def fit(table, kind, factor, target):
    """The nearest code as the trim procedure picks it, and the fractional code at which the tap meets its target:
    the nearest code moved by the remaining error over the mean step (first to last code), so that a target beyond
    either end lands outside 0..63."""
    weights = [need(table, f"gm_{kind}_code{k}_us") * factor for k in range(CODES)]
    step = (weights[-1] - weights[0]) / (CODES - 1)
    if not step > 0:
        raise CoverageError(f"the {kind} trim does not rise from code 0 to code {CODES - 1}")
    code = min(range(CODES), key=lambda k: abs(weights[k] - target))
    return code, code + (target - weights[code]) / step, weights[code] / target


def coverage(gm, bank):
    """The codes that the sample needs and their distance to the nearer end of the range, in codes."""
    try:
        a, share = trim.tap_shares(bank, gm)
    except trim.TrimError as error:
        raise CoverageError(str(error)) from error
    target_minus = need(gm, "gm_minus_us") * share[2]
    wto, wto_x, ratio_plus = fit(gm, "plus", share[0], target_minus)
    wtc, wtc_x, ratio_zero = fit(gm, "zero", share[1], math.sqrt(2) * target_minus)
    margins = {"wto": min(wto_x, CODES - 1 - wto_x), "wtc": min(wtc_x, CODES - 1 - wtc_x)}
    return {"a": a, "wto": wto, "wtc": wtc, "wto_x": wto_x, "wtc_x": wtc_x,
            "wto_margin": margins["wto"], "wtc_margin": margins["wtc"], "margin": min(margins.values()),
            "ratio_plus": ratio_plus, "ratio_zero": ratio_zero,
            "need_plus_pct": (target_minus / (need(gm, "gm_plus_code32_us") * share[0]) - 1) * 100,
            "need_zero_pct": (math.sqrt(2) * target_minus / (need(gm, "gm_zero_code32_us") * share[1]) - 1) * 100}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        gm = run_deck("gm_mc", ROOT / "benches" / "blocks" / "gm_mc.sp", folder, header)
        bank = run_deck("bank_mc", ROOT / "benches" / "blocks" / "bank_mc.sp", folder, reseed(header, SEED_OFFSET))
        result = coverage(gm, bank)
    except (CoverageError, trim.TrimError, OSError, KeyError) as error:
        print(f"trim_mc: {error}", file=sys.stderr)
        return 1
    for key in ("gm_plus_us", "gm_zero_us", "gm_minus_us", "ratio_zero_minus", "ratio_plus_minus"):
        print(f"{key} = {gm[key]:.6g}")
    for k in range(3):
        print(f"a_tap{k}_pct = {result['a'][k] * 100:.4f}")
    print(f"need_plus_pct = {result['need_plus_pct']:.4f}")
    print(f"need_zero_pct = {result['need_zero_pct']:.4f}")
    print(f"wto_code = {result['wto']}")
    print(f"wtc_code = {result['wtc']}")
    print(f"wto_fit_code = {result['wto_x']:.3f}")
    print(f"wtc_fit_code = {result['wtc_x']:.3f}")
    print(f"tap_plus_ratio = {result['ratio_plus']:.5f}")
    print(f"tap_zero_ratio = {result['ratio_zero']:.5f}")
    print(f"wto_margin_codes = {result['wto_margin']:.3f}")
    print(f"wtc_margin_codes = {result['wtc_margin']:.3f}")
    print(f"weight_margin_codes = {result['margin']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
