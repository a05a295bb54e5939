#!/usr/bin/env python3
"""rules - LU.b tie distance and wide-metal spacing margin of the drawn core, from its GDS."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ccia import rules  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the drawn layout, build/gds/core.gds")
    parser.add_argument("--top", default="core", help="top cell")
    parser.add_argument("--window", type=float, default=2.0, help="search past each required spacing, um")
    args = parser.parse_args(argv)
    try:
        tie = rules.lub(args.gds, args.top)
        space = rules.wide_space(args.gds, args.top, args.window)
    except (rules.RulesError, OSError, RuntimeError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"lub_max_um = {tie.distance_um:.3f}")
    print(f"lub farthest N+ point at x {tie.x_um:.3f} um, y {tie.y_um:.3f} um")
    print(f"wide_space_margin_um = {space.margin_um:.3f}")
    if space.found:
        rule = space.rule
        print(f"wide_space least margin on {rule.layer_name}, gap {space.gap_um:.3f} um "
              f"at x {space.x_um:.3f} um, y {space.y_um:.3f} um ({rule.name}: {rule.space_um:g} um "
              f"beside lines wider than {rule.width_um:g} um over runs above {rule.run_um:g} um)")
    else:
        print(f"wide_space no wide-metal pair within {args.window:g} um of its spacing, "
              f"so the margin is at least {space.margin_um:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
