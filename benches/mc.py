#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402
import production  # noqa: E402
import trim  # noqa: E402

# SEEDS
# Each deck of a sample draws afresh: offsets above the samples' own seeds (1..30) keep the decks' draws apart.
SEED_OFFSETS = {"bank": 1000, "rin": 2000, "tia": 3000}
RAW_CODES = {"wtc": 32, "wto": 32}   # code 32 adds nothing: the taps as drawn
RUNS = ("wake", "f6", "f10")

# NOMINAL PHASES
# The phase generator's timing at tt, 27 C and 1.8 V (its block deck, trim_blocks run build/work/lead/blk_tt). Its
# mismatch deck needs tight tolerances and stays in make long: the worst recorded pattern (35 ps rising skew, 51 ps
# width spread) leaves hr3 and hr5 above 118 dB in the model's equations (NAVPF design review, fourth round, V4).
PHASE_NOMINAL = {"pw_min_ns": 58.761, "pw_max_ns": 58.7643, "nonov_min_ns": 3.4, "gap_w_ns": 1.15465,
                 "gap_margin_before_ns": 0.9588, "gap_margin_after_ns": 0.9206}


def sample(folder):
    """One mismatch sample: the block decks at 27 C and 1.8 V with each tap's units separate, the codes by the
    production procedure, the weight trim's margin, and the model at 2, 6 and 10 MHz after trim and at the raw
    codes."""
    # one deck at a time: signoff runs samples side by side, and a simulation that shares its core costs more CPU
    block = production.blocks(folder / "blocks", names=("rin", "bank", "gm", "tia"), jobs=1, offsets=SEED_OFFSETS,
                               separate={"gm"})
    block["phasegen"] = dict(PHASE_NOMINAL)
    codes = production.choose(block)
    cover = production.coverage(block["gm"], block["bank"])
    trimmed = trim.model_figures(folder / "model", block, codes, RUNS)
    raw = trim.model_figures(folder / "model_raw", block, {**codes, **RAW_CODES}, RUNS)
    return block, codes, cover, trimmed, raw


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        block, codes, cover, trimmed, raw = sample(folder)
    except (production.TrimError, model_run.ModelError, trim.m.MeasureError, OSError, KeyError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    gm = block["gm"]

    # TAPS AND TRIM
    for key in ("gm_plus_us", "gm_zero_us", "gm_minus_us", "step_max_zero_pct", "step_min_zero_pct",
                "step_max_plus_pct", "step_min_plus_pct"):
        print(f"{key} = {gm[key]:.6g}")
    for k in range(3):
        print(f"a_tap{k}_pct = {cover['a'][k] * 100:.4f}")
    print(f"c_path_spread_pct = {block['bank']['c_path_spread_pct']:.5f}")
    print(f"need_plus_pct = {cover['need_plus_pct']:.4f}")
    print(f"need_zero_pct = {cover['need_zero_pct']:.4f}")
    print(f"wtc_code = {codes['wtc']}")
    print(f"wto_code = {codes['wto']}")
    print(f"bwt_code = {codes['bwt']}")
    print(f"wto_fit_code = {cover['wto_x']:.3f}")
    print(f"wtc_fit_code = {cover['wtc_x']:.3f}")
    print(f"wto_margin_codes = {cover['wto_margin']:.3f}")
    print(f"wtc_margin_codes = {cover['wtc_margin']:.3f}")
    print(f"weight_margin_codes = {cover['margin']:.3f}")

    # MODEL
    print(f"gain_db = {trimmed['gain_db']:.4f}")
    print(f"hr3_db = {trimmed['hr3_db']:.3f}")
    print(f"hr5_db = {trimmed['hr5_db']:.3f}")
    print(f"hr3_drift_db = {trimmed['hr3_drift_db']:.3f}")
    print(f"hr5_drift_db = {trimmed['hr5_drift_db']:.3f}")
    print(f"hr3_raw_db = {raw['hr3_db']:.3f}")
    print(f"hr5_raw_db = {raw['hr5_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
