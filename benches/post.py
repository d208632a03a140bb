#!/usr/bin/env python3
"""Figures of the NAVPF whole-circuit benches, from what a deck wrote with wrdata into $SIGNOFF_DIR.

    post.py gain --freq 2e6 --start 17.5e-6 --stop 19.5e-6
        gain.txt: vin, vout (differential), i(vdda), i(vddd)  ->  gain_db, iact_ua
    post.py pd --start 1e-6 --stop 3e-6
        pd.txt: i(vdda), i(vddd)                              ->  ipd_ua
    post.py wake --freq 2e6 --en 12.2e-6 --stop 40e-6
        wake.txt: vin, vout, ready                            ->  t_wake_us, t_ready_us, ready_margin_us

Every figure is printed as 'name = value'. Anything it cannot measure stops it with a message and exit 1.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "meas"))
import navpf_meas as m  # noqa: E402


def folder():
    place = os.environ.get("SIGNOFF_DIR", ".")
    return place


def mean_current_ua(time, current, t0, t1):
    """Mean of a supply's current over [t0, t1], as drawn from the supply (ngspice's branch current is negative)."""
    grid = np.linspace(t0, t1, 20001)
    return -float(np.mean(np.interp(grid, time, current))) * 1e6


def gain(args):
    time, (vin, vout, ia, idd) = m.read_table(os.path.join(folder(), "gain.txt"), 4)
    t0, t1 = m.whole_window([args.freq], args.start, args.stop)
    g = m.gain_db(m.amplitude(time, vout, args.freq, t0, t1), m.amplitude(time, vin, args.freq, t0, t1))
    print(f"gain_db = {g:.4f}")
    print(f"iact_ua = {mean_current_ua(time, ia, t0, t1) + mean_current_ua(time, idd, t0, t1):.3f}")


def pd(args):
    time, (ia, idd) = m.read_table(os.path.join(folder(), "pd.txt"), 2)
    a, d = mean_current_ua(time, ia, args.start, args.stop), mean_current_ua(time, idd, args.start, args.stop)
    print(f"ipd_vdda_ua = {a:.5f}")
    print(f"ipd_vddd_ua = {d:.5f}")
    print(f"ipd_ua = {a + d:.5f}")


def wake(args):
    """Enable to output amplitude within 1% of its final value; the final value is the last two microseconds'."""
    time, (vin, vout, ready) = m.read_table(os.path.join(folder(), "wake.txt"), 3)
    period = 1.0 / args.freq
    final_t0, final_t1 = m.whole_window([args.freq], args.stop - 2e-6, args.stop)
    final = m.amplitude(time, vout, args.freq, final_t0, final_t1)
    ends, amps = m.envelope(time, vout, args.freq, args.en, args.stop)
    settled = m.settle_time(ends, amps, final, 0.01, args.en + period)
    high = np.nonzero((time > args.en) & (ready > 0.5 * ready.max()))[0]
    if ready.max() < 0.5 or high.size == 0:
        raise m.MeasureError("ready never rose after en")
    t_ready = float(time[high[0]])
    print(f"t_wake_us = {(settled - args.en) * 1e6:.3f}")
    print(f"t_ready_us = {(t_ready - args.en) * 1e6:.3f}")
    # Positive when ready rises only after the output stays within 1% (NAVPF design review, second round, case 1).
    print(f"ready_margin_us = {(t_ready - settled) * 1e6:.3f}")
    print(f"amp_final_mv = {final * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="NAVPF bench figures")
    parser.add_argument("what", choices=["gain", "pd", "wake"])
    parser.add_argument("--freq", type=float, default=2e6)
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--en", type=float)
    args = parser.parse_args(argv)
    try:
        {"gain": gain, "pd": pd, "wake": wake}[args.what](args)
    except m.MeasureError as error:
        print(f"post.py {args.what}: cannot measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
