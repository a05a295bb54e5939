#!/usr/bin/env python3
"""release - the charge that stays on the virtual nodes once the input short has opened."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ccia import measure, waves  # noqa: E402

COLUMNS = ["vdd", "vgd", "holdi", "short", "shortb"]
# the fit starts once both gates of the input short are within this fraction of their off rail
OPENED = 0.1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--t0", type=float, default=0.0, help="start of the first chop period, s")
    parser.add_argument("--period", type=float, default=10e-6, help="chop period, s")
    parser.add_argument("--fit-periods", type=int, default=12, help="periods in the fit")
    parser.add_argument("--flat", type=float, default=5e-6, help="spread of drifting means taken as settled, V")
    args = parser.parse_args(argv)
    try:
        w = waves.read_wrdata(waves.signoff_path("release.txt"), COLUMNS, x="time")
        t = w["time"]
        rail = w["vdd"][-1]
        # the row's runs end two chop periods after holdi, too soon for the fit, which needs a longer tstop
        if max(w["short"][-1], rail - w["shortb"][-1]) >= OPENED * rail:
            print(f"post_release: no fit, the input short is still opening at the record's end "
                  f"({t[-1] * 1e6:.1f} us)", file=sys.stderr)
            return 0
        t_open = max(measure.last_fall(t, w["short"], OPENED * rail),
                     measure.last_fall(t, rail - w["shortb"], OPENED * rail))
        print(f"short_ramp_us = {(t_open - measure.last_fall(t, w['holdi'], OPENED * rail)) * 1e6:.2f}")
        first = args.t0 + math.ceil((t_open - args.t0) / args.period) * args.period
        t_end = first + args.fit_periods * args.period
        if t[-1] < t_end - 1e-9 * args.period:
            print(f"post_release: no fit, the record ends at {t[-1] * 1e6:.1f} us and "
                  f"{args.fit_periods} periods after the opening need {t_end * 1e6:.1f} us", file=sys.stderr)
            return 0
        fit = measure.decay_after(t, w["vgd"], args.period, args.t0, t_open, args.fit_periods, args.flat)
    except measure.UndecidedFit as err:
        # a measured result: release_charge_mv is left out, so a row on it fails
        print(f"post_release: {err}", file=sys.stderr)
        return 0
    except (OSError, ValueError) as err:
        print(f"post_release: {err}", file=sys.stderr)
        return 1
    print(f"release_charge_mv = {abs(fit.b) * 1e3:.5f}")
    print(f"release_b_mv = {fit.b * 1e3:.5f}")
    print(f"release_r = {fit.r:.4f}")
    print(f"release_residual_mv = {fit.residual * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
