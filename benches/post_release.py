#!/usr/bin/env python3
"""release - the largest virtual-node mean while the bridge signal arrives, and the charge that stays on
the virtual nodes once it has reached the pins."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ccia import measure, waves  # noqa: E402

COLUMNS = ["vdd", "vgd", "holdi", "vin"]
# holdi has fallen through this fraction of the supply
RELEASED = 0.1
# the fit starts once the chop-period means of the signal at the pins stay within this fraction of
# their final value
ARRIVED = 1e-3
# the signal counts as reaching the pins once the last chop period holds this fraction of the bridge's
# own, which the 1 kOhm sources and the chopped Cin (about 260 kOhm differential) divide by 1 %
ARRIVING = 0.95
# the largest mean counts only where the record runs this many chop periods past the signal's arrival,
# about three of the loop's time constants
SETTLING = 5


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--t0", type=float, default=0.0, help="start of the first chop period, s")
    parser.add_argument("--period", type=float, default=10e-6, help="chop period, s")
    parser.add_argument("--fit-periods", type=int, default=12, help="periods in the fit")
    parser.add_argument("--signal", type=float, default=10e-3, help="differential bridge signal, V")
    parser.add_argument("--flat", type=float, default=5e-6, help="spread of drifting means taken as settled, V")
    args = parser.parse_args(argv)
    try:
        w = waves.read_wrdata(waves.signoff_path("release.txt"), COLUMNS, x="time")
        t = w["time"]
        rail = w["vdd"][-1]
        t_fall = measure.last_fall(t, w["holdi"], RELEASED * rail)
        centres, means = measure.period_means(t, w["vin"], args.period, args.t0)
        if abs(means[-1]) < ARRIVING * args.signal:
            print(f"post_release: no peak and no fit, the last chop period holds {means[-1] * 1e3:.3f} mV "
                  f"of the {args.signal * 1e3:.3f} mV bridge signal at the pins", file=sys.stderr)
            return 0
        t_start = t_fall + measure.settle_time(centres, means, t_fall, means[-1], ARRIVED) - args.period / 2
        vg_centres, vg_means = measure.period_means(t, w["vgd"], args.period, args.t0)
        after = vg_centres - args.period / 2 >= t_fall
        if vg_centres[-1] + args.period / 2 < t_start + SETTLING * args.period:
            # the rows' own records end before this; a row on the peak then fails as not measured
            print(f"post_release: no peak and no fit, the record ends at {t[-1] * 1e6:.1f} us, before the "
                  f"bridge signal has arrived and {SETTLING} chop periods more ({t_start * 1e6:.1f} us)",
                  file=sys.stderr)
            return 0
        print(f"release_peak_mv = {float(np.max(np.abs(vg_means[after]))) * 1e3:.4f}")
        first = args.t0 + math.ceil((t_start - args.t0) / args.period - 1e-9) * args.period
        t_end = first + args.fit_periods * args.period
        if t[-1] < t_end - 1e-9 * args.period:
            # the row's runs end two chop periods after holdi, too soon for the fit, which needs a longer tstop
            print(f"post_release: no fit, the record ends at {t[-1] * 1e6:.1f} us and {args.fit_periods} "
                  f"periods after the signal has arrived need {t_end * 1e6:.1f} us", file=sys.stderr)
            return 0
        fit = measure.decay_after(t, w["vgd"], args.period, args.t0, t_start, args.fit_periods, args.flat)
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
