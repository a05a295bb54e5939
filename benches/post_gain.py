#!/usr/bin/env python3
"""gain - closed-loop gain at 100 Hz from gain.txt: sine fit of chop-period means of output and input."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ccia import measure, waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="gain.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--out", default="vout", help="column of the differential output")
    parser.add_argument("--in", dest="inp", default="vin", help="column of the differential input")
    parser.add_argument("--t0", type=float, default=0.0, help="start of the first chop period, s")
    parser.add_argument("--period", type=float, default=10e-6, help="chop period, s")
    parser.add_argument("--start", type=float, default=1e-3, help="fit from, s")
    parser.add_argument("--freq", type=float, default=100.0, help="signal frequency, Hz")
    parser.add_argument("--min-span", type=float, default=3e-3, help="least fitted time, s")
    args = parser.parse_args(argv)
    try:
        w = waves.read_wrdata(waves.signoff_path(args.file), [args.out, args.inp], x="time")
        t, vout = measure.period_means(w["time"], w[args.out], args.period, args.t0)
        _, vin = measure.period_means(w["time"], w[args.inp], args.period, args.t0)
        fitted = t - args.period / 2 >= args.start * (1 - 1e-9)
        g = measure.fit_gain(t[fitted], vout[fitted], vin[fitted], args.freq,
                             args.min_span, width=args.period)
    except (OSError, ValueError) as err:
        print(f"post_gain: {err}", file=sys.stderr)
        return 1
    print(f"gain_db = {g.gain_db:.5f}")
    print(f"phase_deg = {g.phase_deg:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
