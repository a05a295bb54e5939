"""Production trim of the ccia reference: IMON at two codes at 27 C, then the code nearest the target.

The reference follows its design curve
    I(code) = A x (x - 2),   x = x16 (N0 - 16 + code) / N0,
with A (scale, process) and x16 (ratio errors) unknown per die. Two measurements give x16 from
their ratio (closed form: the ratio is a linear fraction of x16), then A.
"""

import argparse
import math
import sys
from typing import NamedTuple

N0 = 160
CODE_MIN = 0
CODE_MAX = 31
CODE_NOMINAL = 16
CODE_A = 8
CODE_B = 24
TARGET_A = 10.0e-6
X16_NOMINAL = 3.24
X16_MAX = 10.0                               # 3x nominal: no die of this design
X16_MIN = 2 * N0 / (N0 - 16 + CODE_MIN)      # x > 2 at code 0: a positive current at every code
# a reading outside these is not IMON in amperes (a record in uA, or a decimal comma)
IMON_LEAST = 1e-6
IMON_MOST = 100e-6


class TrimError(ValueError):
    pass


class Trim(NamedTuple):
    code: int
    in_range: bool
    x16: float
    a: float
    predicted_a: float


def x_of(code, x16):
    return x16 * (N0 - 16 + code) / N0


def current(code, a, x16):
    x = x_of(code, x16)
    return a * x * (x - 2)


def _number(value, what):
    if value is None or (isinstance(value, str) and not value.strip()):
        raise TrimError(f"{what}: missing")
    if isinstance(value, bool):
        raise TrimError(f"{what}: not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{what}: not finite: {value!r}")
    return number


def _code(value, what):
    number = _number(value, what)
    if number != int(number) or not CODE_MIN <= number <= CODE_MAX:
        raise TrimError(f"{what}: {value!r} is not a code {CODE_MIN}..{CODE_MAX}")
    return int(number)


def solve_die(code_a, imon_a, code_b, imon_b):
    """(x16, A) of the die from IMON at two codes."""
    code_a, code_b = _code(code_a, "code a"), _code(code_b, "code b")
    imon_a, imon_b = _number(imon_a, "imon a"), _number(imon_b, "imon b")
    if code_a == code_b:
        raise TrimError(f"both measurements at code {code_a}: need two codes")
    if code_a > code_b:
        (code_a, imon_a), (code_b, imon_b) = (code_b, imon_b), (code_a, imon_a)
    for code, imon in ((code_a, imon_a), (code_b, imon_b)):
        if imon <= 0:
            raise TrimError(f"imon at code {code} is {imon:.4g} A: must be > 0 (sourced)")
    if imon_b <= imon_a:
        raise TrimError(f"non-monotonic: imon {imon_b:.4g} A at code {code_b} is not above "
                        f"{imon_a:.4g} A at code {code_a}")
    # r = I_b / I_a = k_b (k_b x16 - 2) / (k_a (k_a x16 - 2)),  k = (N0 - 16 + code) / N0
    r = imon_b / imon_a
    k_a, k_b = x_of(code_a, 1.0), x_of(code_b, 1.0)
    denominator = r * k_a ** 2 - k_b ** 2
    x16 = 2 * (r * k_a - k_b) / denominator if denominator > 0 else math.inf
    if not X16_MIN < x16 < X16_MAX:
        raise TrimError(f"ratio {r:.5f} of imon at codes {code_b} and {code_a} is outside the "
                        f"design curve (x16 = {x16:.4g}, allowed {X16_MIN:.4g}..{X16_MAX:.4g})")
    for code, imon in ((code_a, imon_a), (code_b, imon_b)):
        if not IMON_LEAST <= imon <= IMON_MOST:
            raise TrimError(f"imon at code {code} is {imon:.4g} A: outside {IMON_LEAST:g}..{IMON_MOST:g} A, "
                            f"not a reading of this reference in amperes")
    a = imon_a / (x_of(code_a, x16) * (x_of(code_a, x16) - 2))
    return x16, a


def best_code(a, x16, target=TARGET_A):
    """Code whose predicted current is nearest the target, and whether the target is reachable."""
    codes = range(CODE_MIN, CODE_MAX + 1)
    code = min(codes, key=lambda c: abs(current(c, a, x16) - target))
    in_range = current(CODE_MIN, a, x16) <= target <= current(CODE_MAX, a, x16)
    return code, in_range


def trim(code_a, imon_a, code_b, imon_b, target=TARGET_A):
    target = _number(target, "target")
    if target <= 0:
        raise TrimError(f"target {target} must be > 0")
    x16, a = solve_die(code_a, imon_a, code_b, imon_b)
    code, in_range = best_code(a, x16, target)
    return Trim(code, in_range, x16, a, current(code, a, x16))


VALUE_OPTIONS = ("--code-a", "--imon-a", "--code-b", "--imon-b", "--target")


def _joined(argv):
    """Each value option joined to the token after it, so that argparse keeps a negative reading
    in exponent form (-8.2e-6) as its value instead of taking it for an option."""
    out, i = [], 0
    while i < len(argv):
        token = argv[i]
        if token in VALUE_OPTIONS and i + 1 < len(argv) and not argv[i + 1].startswith("--"):
            out.append(f"{token}={argv[i + 1]}")
            i += 2
        else:
            out.append(token)
            i += 1
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ccia.trim",
        description=f"production trim: code nearest {TARGET_A * 1e6:g} uA from IMON at two codes "
                    f"(exit 3: target outside the reachable range, clamped code printed)")
    parser.add_argument("--code-a", default=str(CODE_A))
    parser.add_argument("--imon-a", required=True, help="IMON at code a, in A")
    parser.add_argument("--code-b", default=str(CODE_B))
    parser.add_argument("--imon-b", required=True, help="IMON at code b, in A")
    parser.add_argument("--target", default=str(TARGET_A), help="target current, in A")
    args = parser.parse_args(_joined(sys.argv[1:] if argv is None else list(argv)))
    try:
        result = trim(args.code_a, args.imon_a, args.code_b, args.imon_b, args.target)
    except TrimError as err:
        print(f"trim: {err}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"x16 = {result.x16:.5f}, A = {result.a:.5g} A, predicted {result.predicted_a * 1e6:.4f} uA",
          file=sys.stderr)
    if not result.in_range:
        print(f"trim: target {float(args.target) * 1e6:g} uA outside the reachable range "
              f"{current(CODE_MIN, result.a, result.x16) * 1e6:.3f}..."
              f"{current(CODE_MAX, result.a, result.x16) * 1e6:.3f} uA: code clamped",
              file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
