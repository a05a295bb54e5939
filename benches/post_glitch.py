#!/usr/bin/env python3
"""glitch - largest peak-to-peak of either fold node of ota1 in a window of whole chop periods."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ccia import measure, waves  # noqa: E402

NODES = ["fa", "fb"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="glitch.txt", help="wrdata file: time fa fb")
    parser.add_argument("--start", type=float, default=30e-6, help="window start, s")
    parser.add_argument("--stop", type=float, default=60e-6, help="window end, s")
    args = parser.parse_args(argv)
    try:
        w = waves.read_wrdata(waves.signoff_path(args.record), NODES, x="time")
        pp = {n: measure.peak_to_peak(w["time"], w[n], args.start, args.stop) for n in NODES}
        name, worst = measure.worst_max(pp)
    except (OSError, ValueError) as err:
        print(f"post_glitch: {err}", file=sys.stderr)
        return 1
    for n in NODES:
        print(f"{n}_pp_mv = {pp[n] * 1e3:.3f}")
    print(f"fold_glitch_mv = {worst * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
