#!/usr/bin/env python3
"""startup - settling of the chop-period mean of the output, IMON at the end, the virtual nodes after
the power-up switch opens and the charge that stays on them, fast and slow ramps."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ccia import measure, waves  # noqa: E402

COLUMNS = ["vdd", "vout", "vin", "imon", "hold", "vgd", "holdi", "vpins"]
# the release ends when holdi, which opens the input short and the output clamps, has fallen to this
# fraction of the supply, so no window holds the moment the bridge signal reaches Cin
RELEASED = 0.1
# The fit starts once the chop-period means of the signal at the pins stay within ARRIVED of their
# final value and the supply is within SETTLED of its own, because until then the bridge signal is
# still arriving and the means follow the switch or the supply, not a decay. On the slow ramp hold
# falls before the supply has settled.
ARRIVED = 1e-3
SETTLED = 1e-3


def imon_end(w, period, t0):
    """imon over the last whole chop period."""
    _, imon = measure.period_means(w["time"], w["imon"], period, t0)
    return imon[-1]


def settle(w, period, t0, n_final, tol, lo_db, hi_db):
    """From vdd at 90 % of its final value until the output mean stays within tol of its final."""
    t = w["time"]
    t90 = measure.first_crossing(t, w["vdd"], 0.9 * w["vdd"][-1])
    tm, vout = measure.period_means(t, w["vout"], period, t0, min_periods=n_final + 1)
    _, vin = measure.period_means(t, w["vin"], period, t0, min_periods=n_final + 1)
    final = np.mean(vout[-n_final:])
    measure.check_final(final, np.mean(vin[-n_final:]), lo_db, hi_db)
    return measure.settle_time(tm, vout, t90, final, tol)


def release(w, period, t0):
    """End of the release, and the chop-period means of the virtual-node differential after it."""
    t = w["time"]
    t_fall = measure.last_fall(t, w["holdi"], RELEASED * w["vdd"][-1])
    centres, means = measure.period_means(t, w["vgd"], period, t0)
    after = centres - period / 2 >= t_fall
    if not after.any():
        raise ValueError(f"no whole chop period after the release at {t_fall * 1e6:.1f} us")
    return t_fall, centres[after], means[after]


def arrived(w, period, t0, t_fall):
    """Start of the first chop period after which the signal at the pins stays within ARRIVED of its final value."""
    centres, means = measure.period_means(w["time"], w["vpins"], period, t0)
    settled = measure.settle_time(centres, means, t_fall, means[-1], ARRIVED)
    return t_fall + settled - period / 2


def supplied(w):
    """The supply within SETTLED of its final value."""
    return measure.first_crossing(w["time"], w["vdd"], (1 - SETTLED) * w["vdd"][-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramps", nargs="+", default=["fast", "slow"],
                        help="ramp names: reads startup_NAME.txt (time vdd vout vin imon hold vgd holdi)")
    parser.add_argument("--t0", type=float, default=0.0, help="start of the first chop period, s")
    parser.add_argument("--period", type=float, default=10e-6, help="chop period, s")
    parser.add_argument("--final-periods", type=int, default=5, help="periods in the final value")
    parser.add_argument("--tol", type=float, default=0.01, help="relative settling band")
    parser.add_argument("--gain-min", type=float, default=39.5, help="least final/input, dB")
    parser.add_argument("--gain-max", type=float, default=40.5, help="largest final/input, dB")
    parser.add_argument("--vg-bound", type=float, default=1e-3, help="virtual-node band after release, V")
    parser.add_argument("--fit-periods", type=int, default=12, help="periods in the fit of the charge that stays")
    parser.add_argument("--flat", type=float, default=5e-6,
                        help="spread of drifting means taken as settled in the fit, V")
    args = parser.parse_args(argv)
    imon, settle_s, vg, peak, vg_settle, fits = {}, {}, {}, {}, {}, {}
    failed, unsettled = [], []
    for name in args.ramps:
        try:
            w = waves.read_wrdata(waves.signoff_path(f"startup_{name}.txt"), COLUMNS, x="time")
            imon[name] = imon_end(w, args.period, args.t0)
            t_fall, centres, means = release(w, args.period, args.t0)
            vg[name] = abs(means[0])
            peak[name] = float(np.max(np.abs(means)))
            try:
                vg_settle[name] = measure.settle_below(centres, means, t_fall, args.vg_bound)
            except measure.NeverSettles as err:
                unsettled.append(f"{name} ramp, virtual nodes: {err}")
            try:
                t_start = max(arrived(w, args.period, args.t0, t_fall), supplied(w))
                fits[name] = measure.decay_after(w["time"], w["vgd"], args.period, args.t0, t_start,
                                                 args.fit_periods, args.flat)
            except (measure.NeverSettles, measure.UndecidedFit) as err:
                unsettled.append(f"{name} ramp, charge that stays: {err}")
            settle_s[name] = settle(w, args.period, args.t0, args.final_periods,
                                    args.tol, args.gain_min, args.gain_max)
        except measure.NeverSettles as err:
            # a measured result, not a broken record: settle_us is left out, so its row fails
            unsettled.append(f"{name} ramp: {err}")
        except (OSError, ValueError) as err:
            failed.append(f"{name} ramp: {err}")
    if len(imon) == len(args.ramps):
        print(f"iref_min_ua = {measure.worst_min(imon)[1] * 1e6:.4f}")
    if len(settle_s) == len(args.ramps):
        print(f"settle_us = {measure.worst_max(settle_s)[1] * 1e6:.3f}")
    if len(vg) == len(args.ramps):
        print(f"release_vg_mv = {measure.worst_max(vg)[1] * 1e3:.4f}")
    if len(peak) == len(args.ramps):
        print(f"release_peak_mv = {measure.worst_max(peak)[1] * 1e3:.4f}")
    if len(vg_settle) == len(args.ramps):
        print(f"release_settle_us = {measure.worst_max(vg_settle)[1] * 1e6:.3f}")
    if len(fits) == len(args.ramps):
        worst, level = measure.worst_max({name: abs(fit.b) for name, fit in fits.items()})
        print(f"release_charge_mv = {level * 1e3:.5f}")
        print(f"release_r = {fits[worst].r:.4f}")
    for name in args.ramps:
        if name in imon:
            print(f"imon_{name}_ua = {imon[name] * 1e6:.4f}")
        if name in settle_s:
            print(f"settle_{name}_us = {settle_s[name] * 1e6:.3f}")
        if name in fits:
            fit = fits[name]
            print(f"release_b_{name}_mv = {fit.b * 1e3:.5f}")
            print(f"release_r_{name} = {fit.r:.4f}")
            print(f"release_residual_{name}_mv = {fit.residual * 1e3:.5f}")
    for reason in unsettled + failed:
        print(f"post_startup: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
