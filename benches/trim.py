#!/usr/bin/env python3
"""trim - production trim of the reference at 27 C: IMON at two codes, the procedure's code, IMON there."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ccia import trim  # noqa: E402

IMON_PIN_V = 1.0
FIGURE = re.compile(r"^imon_a = (\S+)\s*$", re.M)
EARLY = re.compile(r"^imon_early = (\S+)\s*$", re.M)
# largest change of IMON between the two windows, relative
SETTLED = 1e-3
# largest time step; another value reruns a die that ngspice stopped
TSTEP = re.compile(r"^\d+(\.\d+)?n$")

DECK = """\
trim code {code}
.include {header}
.include {netlist}
vdd vdd 0 pwl(0 0 20u {{vdd}})
vss vss 0 0
* trim pins: static levels
{bits}
xref trim4 trim3 trim2 trim1 trim0 imon isnk1 isnk2 isrc1 isrc2 isrc3 hold holdi reg_o reg_o vdd vss iref
* tester holds imon; the current sourced into the pin enters vmon's + node
vmon imon 0 {pin_v}
* bias loads: diode-connected devices on each sink and source
xl1 isnk1 isnk1 vdd vdd sg13_hv_pmos w=2u l=4u
xl2 isnk2 isnk2 vdd vdd sg13_hv_pmos w=2u l=4u
xl3 isrc1 isrc1 vss vss sg13_hv_nmos w=2u l=4u
xl4 isrc2 isrc2 vss vss sg13_hv_nmos w=2u l=4u
xl5 isrc3 isrc3 vss vss sg13_hv_nmos w=2u l=4u
.control
* a power-up, not an operating point: at some dies Newton, gmin and source stepping and the
* transient operating point all stop at the PTAT core's gate, where a supply ramp starts it
* IMON is settled by 150 us but for a 0.02 % step when the hold timer runs out, at most 300 us
tran {tstep} 350u uic
meas tran imon_early avg i(vmon) from=250u to=300u
meas tran imon_a avg i(vmon) from=300u to=350u
echo "imon_early = $&imon_early"
echo "imon_a = $&imon_a"
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def bits(code):
    return "\n".join(f"vt{b} trim{b} {'vdd' if code >> b & 1 else '0'} 0" for b in range(4, -1, -1))


def tstep():
    value = os.environ.get("SIGNOFF_TSTEP", "50n")
    if not TSTEP.match(value):
        raise BenchError(f"SIGNOFF_TSTEP = {value!r}: give nanoseconds, as 50n")
    return value


def imon_at(code, folder, header, netlist):
    """IMON in A at one code, at the end of a supply ramp."""
    deck = folder / f"trim_code{code:02d}.sp"
    deck.write_text(DECK.format(code=code, header=header, netlist=netlist, bits=bits(code),
                                tstep=tstep(), pin_v=IMON_PIN_V))
    log = folder / f"trim_code{code:02d}.log"
    p = subprocess.run([os.environ.get("NGSPICE", "ngspice"), "-b", deck.name], cwd=folder,
                       capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"ngspice failed at code {code} (exit {p.returncode}, see {log})")
    errors = [line for line in p.stderr.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice at code {code}: {errors[0]} (see {log})")
    found, early = FIGURE.findall(p.stdout), EARLY.findall(p.stdout)
    if len(found) != 1 or len(early) != 1:
        raise BenchError(f"no imon at code {code} in {log}")
    try:
        imon, imon_early = float(found[0]), float(early[0])
    except ValueError:
        raise BenchError(f"imon at code {code} reads {found[0]!r} in {log}") from None
    if not (math.isfinite(imon) and math.isfinite(imon_early)):
        raise BenchError(f"imon at code {code} is {imon} in {log}")
    if abs(imon - imon_early) > SETTLED * abs(imon):
        raise BenchError(f"imon at code {code} still moves: {imon_early:.6g} then {imon:.6g} A (see {log})")
    print(f"trim: code {code}: imon {imon * 1e6:.4f} uA", file=sys.stderr)
    return imon


def main():
    try:
        folder = Path(env("SIGNOFF_DIR"))
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        if temp != 27:
            print(f"trim: the procedure is for 27 C, running at {temp:g} C", file=sys.stderr)
        i_a = imon_at(trim.CODE_A, folder, header, netlist)
        i_b = imon_at(trim.CODE_B, folder, header, netlist)
        result = trim.trim(trim.CODE_A, i_a, trim.CODE_B, i_b)
        if not result.in_range:
            print(f"trim: target {trim.TARGET_A * 1e6:g} uA outside the reachable range, "
                  f"code clamped to {result.code}", file=sys.stderr)
        imon = imon_at(result.code, folder, header, netlist)
    except (BenchError, OSError, ValueError) as err:
        print(f"trim: {err}", file=sys.stderr)
        return 1
    print(f"iref_err_pct = {100 * (imon / trim.TARGET_A - 1):.4f}")
    print(f"trim_code = {result.code}")
    print(f"imon_ua = {imon * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
