#!/usr/bin/env python3
"""stab - phase margin, crossover and gain margin of each loop at its last falling 0 dB crossing."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ccia import measure, waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loops", nargs="*", default=["loop", "cmfb1", "cmfb2", "ref"],
                        help="loop names: reads stab_NAME.txt (frequency NAME_re NAME_im)")
    parser.add_argument("--reference", metavar="LOOP=REF",
                        help="also read stab_REF.txt and print bw_drift_pct, the change of LOOP's "
                             "crossover against REF's")
    parser.add_argument("--reference-param", metavar="NAME",
                        help="take the reference only where the deck's parameter NAME, which "
                             "signoff hands over as SIGNOFF_NAME, is not 0 (absent means 0)")
    parser.add_argument("--loop-param", metavar="LOOP=NAME", action="append", default=[],
                        help="read LOOP only where the deck's parameter NAME (SIGNOFF_NAME) is not "
                             "0; absent means 1, the deck's default")
    args = parser.parse_args(argv)
    if args.reference and args.reference_param:
        value = os.environ.get(f"SIGNOFF_{args.reference_param.upper()}", "0")
        try:
            wanted = float(value) != 0
        except ValueError:
            print(f"post_stab: SIGNOFF_{args.reference_param.upper()} = {value!r} is not a number",
                  file=sys.stderr)
            return 1
        if not wanted:
            args.reference = None
    failed = 0
    crossover = {}
    loops = list(args.loops)
    for pair in args.loop_param:
        loop, _, param = pair.partition("=")
        if loop not in loops or not param:
            print(f"post_stab: --loop-param {pair!r}: write LOOP=NAME with LOOP one of {loops}",
                  file=sys.stderr)
            return 1
        value = os.environ.get(f"SIGNOFF_{param.upper()}", "1")
        try:
            wanted = float(value) != 0
        except ValueError:
            print(f"post_stab: SIGNOFF_{param.upper()} = {value!r} is not a number", file=sys.stderr)
            return 1
        if not wanted:
            loops.remove(loop)
    if not loops:
        print("post_stab: every loop is left out", file=sys.stderr)
        return 1
    if args.reference:
        loop, _, ref = args.reference.partition("=")
        if not loop or not ref:
            print(f"post_stab: --reference {args.reference!r}: write LOOP=REF", file=sys.stderr)
            return 1
        loops += [ref]
    for name in loops:
        re, im = f"{name}_re", f"{name}_im"
        try:
            w = waves.read_wrdata(waves.signoff_path(f"stab_{name}.txt"), [re, im], x="frequency")
            m = measure.loop_margin(w["frequency"], w[re], w[im])
        except (OSError, ValueError) as err:
            print(f"post_stab: {name}: {err}", file=sys.stderr)
            failed += 1
            continue
        crossover[name] = m.fc_hz
        print(f"pm_{name}_deg = {m.pm_deg:.3f}")
        print(f"fc_{name}_hz = {m.fc_hz:.6g}")
        if m.gm_db is not None:
            print(f"gm_{name}_db = {m.gm_db:.3f}")
        else:
            print(f"post_stab: {name}: phase never reaches -180 deg above the crossover",
                  file=sys.stderr)
    if args.reference:
        if loop in crossover and ref in crossover:
            print(f"bw_drift_pct = {measure.drift_pct(crossover[loop], crossover[ref]):.3f}")
        else:
            print(f"post_stab: no bw_drift_pct: {loop} or {ref} has no crossover", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
