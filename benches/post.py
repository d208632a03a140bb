#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "meas"))
import navpf_meas as m  # noqa: E402


def record(name, columns):
    return m.read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name), columns)


def current_ua(time, current, t0, t1):
    # ngspice's branch current of a supply is negative when drawn
    return -m.mean(time, current, t0, t1) * 1e6


def phase_figures(args, enabled=True):
    """phases.txt: phase_en and p0..p7 (only p0..p7 where enable is low throughout); prints phase_errors."""
    vddd = args.vddd if args.vddd is not None else os.environ.get("SIGNOFF_VDDD")
    if vddd is None:
        raise m.MeasureError("no digital supply for the phase lines' threshold: give --vddd or run under signoff")
    time, lines = record("phases.txt", 9 if enabled else 8)
    enable = lines.pop(0) if enabled else None
    counts = m.phase_errors(time, enable, lines, 0.5 * float(vddd), args.slot)
    print(f"phase_errors = {sum(counts.values())}")
    if any(counts.values()):
        print("phase errors by kind: " + ", ".join(f"{kind} {n}" for kind, n in counts.items()), file=sys.stderr)


def gain(args):
    """gain.txt: vin, vout (differential), i(vdda), i(vddd). The figure is read over [start, stop], its drift
    against the window of equal length before it; the output's 3rd and 5th harmonics over [start, stop] in dBc."""
    time, (vin, vout, ia, idd) = record("gain.txt", 4)
    t0, t1 = m.whole_window([args.freq], args.start, args.stop)
    before, last = m.tone_gains(time, vin, vout, [args.freq], t0, t1)
    print(f"gain_db = {last[args.freq]:.4f}")
    print(f"gain_drift_db = {last[args.freq] - before[args.freq]:.4f}")
    print(f"iact_ua = {current_ua(time, ia, t0, t1) + current_ua(time, idd, t0, t1):.3f}")

    # carrier harmonics at the output, same window
    found = m.tones(time, vout, [args.freq, 3 * args.freq, 5 * args.freq], t0, t1)
    for order in (3, 5):
        print(f"hd{order}_dbc = {m.gain_db(abs(found[order * args.freq]), abs(found[args.freq])):.3f}")
    phase_figures(args)


def pd(args):
    """pd.txt: i(vdda), i(vddd) over [start, stop]; the phase lines must stay low."""
    time, (ia, idd) = record("pd.txt", 2)
    a, d = current_ua(time, ia, args.start, args.stop), current_ua(time, idd, args.start, args.stop)
    print(f"ipd_vdda_ua = {a:.5f}")
    print(f"ipd_vddd_ua = {d:.5f}")
    print(f"ipd_ua = {a + d:.5f}")
    phase_figures(args, enabled=False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="NAVPF bench figures")
    parser.add_argument("what", choices=["gain", "pd"])
    parser.add_argument("--freq", type=float, default=2e6)
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--slot", type=float, default=62.5e-9, help="gclk period, one phase slot")
    parser.add_argument("--vddd", type=float, help="digital supply (default: SIGNOFF_VDDD)")
    args = parser.parse_args(argv)
    needed = ("start", "stop")
    missing = [name for name in needed if getattr(args, name) is None]
    if missing:
        parser.error(f"{args.what} needs --{' and --'.join(missing)}")
    try:
        {"gain": gain, "pd": pd}[args.what](args)
    except m.MeasureError as error:
        print(f"post.py {args.what}: cannot measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
