#!/usr/bin/env python3
"""model - block runs that give the error model its parameters at one corner, and the model's chop
ripple against a transistor transient of the whole amplifier."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ccia import measure, waves  # noqa: E402

# the bench's own stimulus
F_CH = 100e3
R_SOURCE = 1e3
C_LOAD = 10e-12
F_GAIN = 100.0
F_FOLD = 1e3
F_DRIVER = 1e3
EDGE = 5e-9

# injection: a floating square between two strings of kit rppd segments, about 100 nA
# About 4 MOhm a side, because o1p and o1n are no ac ground. The model takes its current from the
# path alone, and 1 MOhm a side left the transistor run 9 % short of it.
INJECT_V = 0.84
INJECT_SEGMENTS = 80
INJECT_SEGMENT = "w=0.5u l=100u"

# ripple transient in chop periods: quiet window, injection from a quarter period into the next
# CLK-high half, then two windows that must agree
QUIET_FROM = 2
QUIET_PERIODS = 3
INJECT_AT = QUIET_FROM + QUIET_PERIODS
SETTLE_FROM = INJECT_AT + 2
WINDOW_PERIODS = 2
SETTLED = 0.02
RATIO_MIN = 20.0
INJECT_AGREE = 0.05

# chopper runs: periods skipped, then periods averaged; the running charge is read as the voltage of
# a 1 pF capacitor, where a 1e12 Ohm leak (1 s) gives the operating point a path to ground
CHOP_SKIP = 1
CHOP_PERIODS = 2
CHARGE_SCALE = 1e-12
CHARGE_METERS = ["vqip", "vqin", "vqfp", "vqfn", "vqna", "vqnb", "vqqa", "vqqb"]

# held noise: the fit takes the band around f_ch that the demodulator brings to baseband; below it
# the bias network's noise, integrated on the virtual nodes, rises as 1/f^2 and would pass for 1/f
NOISE_SWEEP = (10, 100.0, 1e6)
NOISE_BAND = (2e4, 2e5)

FIGURE = re.compile(r"^(\w+) = (\S+)[ \t]*$", re.M)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class BenchError(ValueError):
    pass


# environment

def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def switch(name, default):
    """A 0/1 parameter of the bench, from SIGNOFF_<NAME>."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}", str(default)).strip()
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name.upper()} = {value!r}: give 0 or 1") from None
    if number not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_{name.upper()} = {value!r}: give 0 or 1")
    return number == 1.0


def scale(name, default, largest):
    """A positive factor of the bench, from SIGNOFF_<NAME>."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}", str(default)).strip()
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name.upper()} = {value!r} is not a number") from None
    if not (math.isfinite(number) and 0 < number <= largest):
        raise BenchError(f"SIGNOFF_{name.upper()} = {value!r}: give a factor above 0, at most {largest}")
    return number


def supply():
    value = env("SIGNOFF_VDD")
    try:
        vdd = float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {value!r} is not a number") from None
    if not (math.isfinite(vdd) and 1.0 < vdd < 5.0):
        raise BenchError(f"SIGNOFF_VDD = {value!r} is not a supply of this macro")
    return vdd


# ngspice output

def figures(text, names, what):
    """The named 'name = number' lines of text, each printed exactly once and finite."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(value)
    values = {}
    for name in names:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise BenchError(f"{what}: {name} printed {len(printed)} times, expected once")
        if not NUMBER.match(printed[0]):
            raise BenchError(f"{what}: {name} reads {printed[0]!r}")
        value = float(printed[0])
        if not math.isfinite(value):
            raise BenchError(f"{what}: {name} is {value}")
        values[name] = value
    return values


def phasor(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def phasor_names(*names):
    return [f"{n}_{part}" for n in names for part in ("re", "im")]


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    start = time.monotonic()
    p = subprocess.run([os.environ.get("NGSPICE", "ngspice"), "-b", deck.name], cwd=folder,
                       capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"{name}: ngspice failed (exit {p.returncode}, see {log})")
    errors = [line for line in (p.stdout + p.stderr).splitlines()
              if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]} (see {log})")
    print(f"model: {name} {time.monotonic() - start:.1f} s", file=sys.stderr)
    return p.stdout


def instance_parameters(path, instance):
    """The name=value parameters of one instance line (with its + continuations) of a netlist."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise BenchError(f"{path}: cannot read ({err.strerror})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    matches = [line for line in lines if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(matches) != 1:
        raise BenchError(f"{path}: {len(matches)} instances named {instance}, expected one")
    params = {}
    for token in matches[0].split()[1:]:
        m = PARAMETER.match(token)
        if m:
            params[m.group(1)] = m.group(2)
    if not params:
        raise BenchError(f"{path}: {instance} has no parameters")
    return " ".join(f"{k}={v}" for k, v in params.items())


# block parameters from small-signal runs

def capacitances(omega, v_probe, v_g_in, v_drive_in, v_g_fb, v_drive_fb):
    """Cin, Cfb and Cp a side from three ac runs of the virtual nodes.

    v_probe: vgp - vgn for 1 A ac into vgp and out of vgn; the two others: vgp - vgn for an ac drive
    of the input side (ip - in) and of the feedback side (fn - fp), every other port at ac ground.
    """
    for what, v in (("probe", v_probe), ("input drive", v_drive_in), ("feedback drive", v_drive_fb)):
        if v == 0:
            raise BenchError(f"capacitances: the {what} reads zero")
    side = 2 / v_probe
    total = side.imag / omega
    cin = (side * v_g_in / v_drive_in).imag / omega
    cfb = (side * v_g_fb / v_drive_fb).imag / omega
    cp = total - cin - cfb
    for what, c in (("total", total), ("cin", cin), ("cfb", cfb), ("cp", cp)):
        if not (math.isfinite(c) and c > 0):
            raise BenchError(f"capacitances: {what} = {c:.4g} F, expected > 0")
    return cin, cfb, cp


def pair_gm(v_probe, i_short):
    """gm of one pair device: the short across o1p, o1n carries gm1 (vgp - vgn) / 2."""
    if v_probe == 0:
        raise BenchError("gm1: the probe reads zero")
    gm = abs(2 * i_short / v_probe)
    if not (math.isfinite(gm) and gm > 0):
        raise BenchError(f"gm1 = {gm:.4g} S")
    return gm


def fold_conductance(v_fold, i_short, current=1.0):
    """Pair drain and sink conductance at a fold node from 1 A ac into fa and out of fb.

    The cascode takes what the fold node's own conductance leaves, and the short across o1p and
    o1n carries it, with a sign set by the demodulator's phase.
    """
    if v_fold == 0:
        raise BenchError("g_fold: the fold node reads zero")
    residues = [current + sign * i_short for sign in (1, -1)]
    residue = min(residues, key=abs)
    if abs(residue) > 0.5 * current:
        raise BenchError(f"g_fold: the short carries {abs(i_short):.4g} of {current:g} A, "
                         "so the cascode does not take the fold-node current")
    g = (residue / v_fold).real
    if not (math.isfinite(g) and g > 0):
        raise BenchError(f"g_fold = {g:.4g} S, expected > 0")
    return g


def driver_gm(v_gate, i_out):
    """gm of one ota2 driver: output shorted to ac ground, the current out of the short at low frequency."""
    if v_gate == 0:
        raise BenchError("gm2: the gate reads zero")
    gm = -(i_out / v_gate).real
    if not (math.isfinite(gm) and gm > 0):
        raise BenchError(f"gm2 = {gm:.4g} S, expected > 0")
    return gm


def miller_branch(omega, v_gate, i_into_gate):
    """r_zero and cc from the branch impedance seen at o1 with the output at ac ground."""
    if i_into_gate == 0:
        raise BenchError("miller branch: no current")
    z = v_gate / i_into_gate
    r_zero, cc = z.real, -1 / (omega * z.imag) if z.imag != 0 else math.inf
    if not (math.isfinite(r_zero) and r_zero > 0 and math.isfinite(cc) and cc > 0):
        raise BenchError(f"miller branch: r_zero {r_zero:.4g} Ohm, cc {cc:.4g} F")
    return r_zero, cc


def forward_gain(fwd, fbk):
    """a_ol with the sign that makes beta a_ol the loop gain: fbk is vg over the output in this phase."""
    if fbk == 0 or fwd == 0:
        raise BenchError("a_ol: no signal through the loop")
    return -fwd if fbk.real > 0 else fwd


# chopper charge

def edge_windows(f_ch, first_edge, edges):
    """Bounds of the half period centred on each chop edge."""
    half = 0.5 / f_ch
    centres = first_edge + half * np.arange(edges)
    return np.concatenate([centres - half / 2, [centres[-1] + half / 2]])


def dead_times(t, p1, p2, level, f_ch, first_edge, edges):
    """(off, on) of each chop edge: the old phase falls through level, then the new one rises.

    The first edge is a rising CLK edge, where p2 hands over to p1.
    """
    bounds = edge_windows(f_ch, first_edge, edges)
    spans = []
    for k in range(edges):
        inside = (t >= bounds[k]) & (t <= bounds[k + 1])
        if np.count_nonzero(inside) < 8:
            raise BenchError(f"dead time: edge {k} has too few samples")
        old, new = (p2, p1) if k % 2 == 0 else (p1, p2)
        off = measure.last_fall(t[inside], old[inside], level)
        on = measure.first_crossing(t[inside], new[inside], level)
        if not on > off:
            raise BenchError(f"dead time: at edge {k} the new phase is on {(off - on) * 1e9:.2f} ns "
                             "before the old one is off")
        spans.append((off, on))
    return spans


def cumulative_charge(t, q, what):
    t, q = np.asarray(t, dtype=float), np.asarray(q, dtype=float)
    if not (t.ndim == 1 and t.shape == q.shape and t.size > 1):
        raise BenchError(f"{what}: records of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(q))):
        raise BenchError(f"{what}: not finite")
    if not np.all(np.diff(t) > 0):
        raise BenchError(f"{what}: time does not increase")
    return t, q


def charge_between(t, q_p, q_n, spans, what):
    """Mean over spans of the charge into the P side less that into the N side, and the P side's own.

    q_p and q_n are the running charges, so a spike counts as the simulator integrated it.
    """
    t, q_p = cumulative_charge(t, q_p, what)
    _, q_n = cumulative_charge(t, q_n, what)
    spans = np.asarray(spans, dtype=float)
    if spans.size == 0 or spans.min() < t[0] or spans.max() > t[-1]:
        raise BenchError(f"{what}: spans outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    into_p = np.interp(spans[:, 1], t, q_p) - np.interp(spans[:, 0], t, q_p)
    into_n = np.interp(spans[:, 1], t, q_n) - np.interp(spans[:, 0], t, q_n)
    return float(np.mean(into_p - into_n)), float(np.mean(into_p))


# injection

def square_pwl(period, start, stop, level, edge):
    """0 until start, then +level while CLK is high (the first half of each period), -level while low."""
    if not (0 < edge < period / 4 and 0 <= start < stop):
        raise BenchError("square: edge, start and stop out of order")
    half = period / 2
    index = math.floor(start / half + 1e-9)
    value = level if index % 2 == 0 else -level
    points = [(0.0, 0.0), (start, 0.0), (start + edge, value)]
    k = index + 1
    while k * half < stop:
        points += [(k * half, value), (k * half + edge, -value)]
        value = -value
        k += 1
    return points


def pwl_text(points):
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def injection_lines(v_source_points):
    lines = [f"vinj jp0 jn pwl({pwl_text(v_source_points)})",
             "vimeas jpe o1p 0"]
    for k in range(INJECT_SEGMENTS):
        right = "jpe" if k == INJECT_SEGMENTS - 1 else f"jp{k + 1}"
        lines.append(f"XRJP{k} jp{k} {right} vss rppd {INJECT_SEGMENT}")
    for k in range(INJECT_SEGMENTS):
        left = "o1n" if k == 0 else f"jn{k}"
        right = "jn" if k == INJECT_SEGMENTS - 1 else f"jn{k + 1}"
        lines.append(f"XRJN{k} {left} {right} vss rppd {INJECT_SEGMENT}")
    return "\n".join(lines)


def ripple_figures(t, v_out, f_ch):
    """Fundamental of the output before and after the injection starts; fails if unsettled or buried."""
    period = 1 / f_ch
    quiet = measure.fundamental(t, v_out, f_ch, QUIET_FROM * period, QUIET_PERIODS)
    early = measure.fundamental(t, v_out, f_ch, SETTLE_FROM * period, WINDOW_PERIODS)
    late = measure.fundamental(t, v_out, f_ch, (SETTLE_FROM + WINDOW_PERIODS) * period, WINDOW_PERIODS)
    if abs(late.amplitude / early.amplitude - 1) > SETTLED:
        raise BenchError(f"ripple still moves: {early.amplitude * 1e3:.4f} then "
                         f"{late.amplitude * 1e3:.4f} mV")
    if late.amplitude < RATIO_MIN * quiet.amplitude:
        raise BenchError(f"ripple with injection {late.amplitude * 1e3:.4f} mV is less than "
                         f"{RATIO_MIN:g} times that without, {quiet.amplitude * 1e3:.4f} mV")
    return late.amplitude, quiet.amplitude


def injection_fundamental(t, i, f_ch):
    start = (SETTLE_FROM + WINDOW_PERIODS) / f_ch
    fit = measure.fundamental(t, i, f_ch, start, WINDOW_PERIODS)
    if not fit.amplitude > 0:
        raise BenchError("injection: no current at the chop frequency")
    return fit.amplitude


# decks

LEAVES = """\
vt4 trim4 0 {{vdd}}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
Xiref trim4 trim3 trim2 trim1 trim0 imon bsnk1 bsnk2 bsrc1 bsrc2 bsrc3 hold holdi reg reg vdd vss iref
vb1 bsnk1 isnk1 0
vb2 bsnk2 isnk2 0
vb3 bsrc1 isrc1 0
vb4 bsrc2 isrc2 0
vb5 bsrc3 isrc3 0
Xclk clk p1 p1b p2 p2b d1 d1b d2 d2b vdd vss clkgen
Xcore inp inn xp xn o1p o1n isnk1 isnk2 isrc1 isrc2 vref1 hold holdi p1 p1b p2 p2b d1 d1b d2 d2b
+ vdd_tail cmfb1 cmfb1 vdd vss core
vtail vdd vdd_tail 0
Xota2 o1p o1n yp yn vref1 isrc3 cmfb2 cmfb2 vdd vss ota2
vimon imon 0 0
vmp yp xp dc 0 ac 0
vmn yn xn dc 0 ac 0

vcm bcm 0 {{vdd/2}}
vsig bp bcm dc 0 ac 0
Rbp bp inp {r_source:g}
Rbn bcm inn {r_source:g}
Cop xp 0 {c_load:g}
Con xn 0 {c_load:g}
"""

WHOLE = """\
model - whole amplifier, choppers held
.include {header}
.include {netlist}
.include {root}/benches/powerup.inc
{leaves}
vclk clks 0 0
Rclk clks clk 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 $&pustep $&puend 0
option keepopinfo

* loop gain and forward gain at {f_gain:g} Hz, differential injection at the outputs
alter @vmp[acmag] = 0.5
alter @vmn[acmag] = 0.5
alter @vmn[acphase] = 180
ac lin 1 {f_gain:g} {f_gain:g}
let h = op1.v(hold)
if h > 0.5
  echo "error: the power-up switch is closed at the operating point (hold $&h V)"
  quit 1
end
let vx = v(xp) - v(xn)
let vg = v(xcore.vgp) - v(xcore.vgn)
let tloop = -(v(yp) - v(yn)) / vx
let fwd = (v(yp) - v(yn)) / vg
let fbk = vg / vx
{print_phasors}

* operating point for the block runs
let i_snk1 = op1.i(vb1)
let i_snk2 = op1.i(vb2)
let i_src1 = op1.i(vb3)
let i_src2 = op1.i(vb4)
let i_src3 = op1.i(vb5)
let v_vref1 = op1.v(vref1)
let v_o1p = op1.v(o1p)
let v_o1n = op1.v(o1n)
let v_outp = op1.v(xp)
let v_outn = op1.v(xn)
let v_vg = op1.v(xcore.vgp)
let v_fa = op1.v(xcore.fa)
let v_fb = op1.v(xcore.fb)
let v_la = op1.v(xcore.la)
let v_lb = op1.v(xcore.lb)
{print_op}
alter @vmp[acmag] = 0
alter @vmn[acmag] = 0
{noise}
.endc
.end
"""

NOISE = """
* input-referred noise, choppers held
alter @vsig[acmag] = 1
noise v(xp,xn) vsig dec {per_decade} {f_lo:g} {f_hi:g}
let h2 = op2.v(hold)
if h2 > 0.5
  echo "error: the power-up switch is closed at the noise analysis's operating point (hold $&h2 V)"
  quit 1
end
* the spectra are the plot before the integrated noise
setplot previous
wrdata model_noise.txt inoise_spectrum
"""

WHOLE_PHASORS = ["tloop", "fwd", "fbk"]
WHOLE_OP = ["i_snk1", "i_snk2", "i_src1", "i_src2", "i_src3", "v_vref1", "v_o1p", "v_o1n",
            "v_outp", "v_outn", "v_vg", "v_fa", "v_fb", "v_la", "v_lb"]

CORE = """\
model - core alone, choppers held, virtual nodes tied to vcmi by the power-up switch
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
ib1 0 isnk1 dc {i_snk1:.9g}
ib2 0 isnk2 dc {i_snk2:.9g}
ib3 0 isrc1 dc {i_src1:.9g}
ib4 0 isrc2 dc {i_src2:.9g}
vr vref1 0 dc {v_vref1:.9g}
Xcore inp inn outp outn o1p o1n isnk1 isnk2 isrc1 isrc2 vref1 hold holdi p1 p1b p2 p2b d1 d1b d2 d2b
+ vdd_tail cmfb1 cmfb1 vdd vss core
vtail vdd vdd_tail 0
vshort o1p o1n 0
vh hold 0 {{vdd}}
vhi holdi 0 0

* phases held as with CLK low
vp1 p1 0 0
vp1b p1b 0 {vdd:g}
vp2 p2 0 {vdd:g}
vp2b p2b 0 0
vd1 d1 0 0
vd1b d1b 0 {vdd:g}
vd2 d2 0 {vdd:g}
vd2b d2b 0 0

vip inp 0 dc {v_cm:.9g} ac 0
vin inn 0 dc {v_cm:.9g} ac 0
vop outp 0 dc {v_outp:.9g} ac 0
von outn 0 dc {v_outn:.9g} ac 0
ipr xcore.vgn xcore.vgp dc 0 ac 0
ifo xcore.fb xcore.fa dc 0 ac 0

.control
set num_threads=1

* ota1's own offset in each demodulator phase: the chopped part flips, the rest stays
op
let isc_d2 = i(vshort)
print isc_d2
alter @vd1[dc] = {vdd:g}
alter @vd1b[dc] = 0
alter @vd2[dc] = 0
alter @vd2b[dc] = {vdd:g}
op
let isc_d1 = i(vshort)
print isc_d1
alter @vd1[dc] = 0
alter @vd1b[dc] = {vdd:g}
alter @vd2[dc] = {vdd:g}
alter @vd2b[dc] = 0

* virtual-node admittance and the pair's gm
alter @ipr[acmag] = 1
ac lin 1 {f_caps:g} {f_caps:g}
let probe = v(xcore.vgp) - v(xcore.vgn)
let short = i(vshort)
{print_probe}
alter @ipr[acmag] = 0

* input side
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
alter @vin[acphase] = 180
ac lin 1 {f_caps:g} {f_caps:g}
let g_in = v(xcore.vgp) - v(xcore.vgn)
let drive_in = v(xcore.ip) - v(xcore.in)
{print_in}
alter @vip[acmag] = 0
alter @vin[acmag] = 0

* feedback side
alter @vop[acmag] = 0.5
alter @von[acmag] = 0.5
alter @von[acphase] = 180
ac lin 1 {f_caps:g} {f_caps:g}
let g_fb = v(xcore.vgp) - v(xcore.vgn)
let drive_fb = v(xcore.fn) - v(xcore.fp)
{print_fb}
alter @vop[acmag] = 0
alter @von[acmag] = 0

* fold nodes
alter @ifo[acmag] = 1
ac lin 1 {f_fold:g} {f_fold:g}
let fold = v(xcore.fa)
let fold_short = i(vshort)
{print_fold}
.endc
.end
"""

CORE_PHASORS = ["probe", "short", "g_in", "drive_in", "g_fb", "drive_fb", "fold", "fold_short"]

OTA2 = """\
model - ota2 alone, outputs shorted to ac ground
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
ib 0 ibias dc {i_src3:.9g}
Xota2 o1p o1n outp outn vref1 ibias cmfb2 cmfb2 vdd vss ota2
vo1p o1p 0 dc {v_o1:.9g} ac 0.5
vo1n o1n 0 dc {v_o1:.9g} ac 0.5 180
vsp outp sp 0
vsn outn sn 0
Csp sp 0 1
Csn sn 0 1

.control
set num_threads=1
ac lin 1 {f_driver:g} {f_driver:g}
let gate = v(o1n)
let out = i(vsp)
{print_driver}
ac lin 1 {f_ch:g} {f_ch:g}
let miller_v = v(o1n)
let miller_i = -i(vo1n)
{print_miller}
.endc
.end
"""

OTA2_PHASORS = ["gate", "out", "miller_v", "miller_i"]

CHOPPERS = """\
model - input chopper, feedback chopper and demodulator, each on its own loads, one clock generator
.include {header}
.include {netlist}
.include {root}/cells/chopper.spice
.include {root}/cells/demod.spice
vdd vdd 0 {{vdd}}
vss vss 0 0
vclk clks 0 pulse(0 {{vdd}} {delay:g} {edge:g} {edge:g} {high:g} {period:g})
Rclk clks clk 1k
Xclk clk p1 p1b p2 p2b d1 d1b d2 d2b vdd vss clkgen

* input chopper: bridge on one side, Cin to the virtual node on the other
vcm bcm 0 {{vdd/2}}
Rbp bcm bp {r_source:g}
Rbn bcm bn {r_source:g}
vqip ap bp 0
vqin an bn 0
Xchin ap an ip in p1 p1b p2 p2b vdd vss chopper {chin}
Cip ip g1 {cin:.9g}
Cin in g1 {cin:.9g}
vg1 g1 0 {v_vg:.9g}

* feedback chopper: the output's 1/gm2 on one side, Cfb to the virtual node on the other
vout bout 0 {v_out:.9g}
Rop bout bop {r_out:.9g}
Ron bout bon {r_out:.9g}
vqfp fop bop 0
vqfn fon bon 0
Xchfb fop fon fp fn p1 p1b p2 p2b vdd vss chopper {chfb}
Cfp fp g2 {cfb:.9g}
Cfn fn g2 {cfb:.9g}
vg2 g2 0 {v_vg:.9g}

* demodulator: the cascode sources held at the fold and load nodes' operating voltages; the fold and
* load nodes have no other path, so whatever the edges inject there reaches the cascode side
vna na0 0 {v_fold:.9g}
vnb nb0 0 {v_fold:.9g}
vqa qa0 0 {v_load:.9g}
vqb qb0 0 {v_load:.9g}
vqna na na0 0
vqnb nb nb0 0
vqqa qa qa0 0
vqqb qb qb0 0
Xdemod fa fb na nb la lb qa qb d1 d1b d2 d2b vdd vss demod

{integrators}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(p2) {saved}
tran 5n {stop:g}
let in_p = v(qvqip)
let in_n = v(qvqin)
let fb_p = v(qvqfp)
let fb_n = v(qvqfn)
let demod_p = v(qvqnb) + v(qvqqb)
let demod_n = v(qvqna) + v(qvqqa)
wrdata model_choppers.txt p1 p2 in_p in_n fb_p fb_n demod_p demod_n
.endc
.end
"""

INJECT = """\
model - injection path alone, into the operating voltages of o1p and o1n
.include {header}
.include {netlist}
vss vss 0 0
vo1p o1p 0 {v_o1p:.9g}
vo1n o1n 0 {v_o1n:.9g}
{injection}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n {stop:g}
let inject = i(vimeas)
wrdata model_inject.txt inject
.endc
.end
"""

RIPPLE = """\
model - whole amplifier chopping, square current into o1p and out of o1n
.include {header}
.include {netlist}
.include {root}/benches/powerup.inc
{leaves}
vclk clks 0 pulse(0 {{vdd}} 0 {edge:g} {edge:g} {high:g} {period:g})
Rclk clks clk 1k
{injection}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 $&pustep $&puend 0
save v(xp) v(xn) v(hold) i(vimeas)
tran 50n {stop:g}
meas tran hold_max max v(hold) from=0 to={stop:g}
if hold_max > 0.5
  echo "error: the power-up switch closed during the run (hold $&hold_max V)"
  quit 1
end
let vout = v(xp) - v(xn)
let inject = i(vimeas)
wrdata model_ripple.txt vout inject
.endc
.end
"""


def integrator_lines(meters):
    """The running charge through each 0 V source, as the voltage of a capacitor it charges."""
    return "\n".join(f"F{m} 0 q{m} {m} 1\nC{m} q{m} 0 {CHARGE_SCALE:g}\nR{m} q{m} 0 1e12"
                      for m in meters)


def print_lines(names):
    return "\n".join(f"print {n}" for n in names)


def print_phasor_lines(names):
    lines = []
    for n in names:
        lines += [f"let {n}_re = real({n})", f"let {n}_im = imag({n})"]
    return "\n".join(lines) + "\n" + print_lines(phasor_names(*names))


def whole_deck(paths, noise):
    leaves = LEAVES.format(r_source=R_SOURCE, c_load=C_LOAD)
    noise_text = ""
    if noise:
        per_decade, f_lo, f_hi = NOISE_SWEEP
        noise_text = NOISE.format(per_decade=per_decade, f_lo=f_lo, f_hi=f_hi)
    return WHOLE.format(**paths, leaves=leaves, f_gain=F_GAIN,
                        print_phasors=print_phasor_lines(WHOLE_PHASORS),
                        print_op=print_lines(WHOLE_OP), noise=noise_text)


def read_noise(path):
    w = waves.read_wrdata(path, ["inoise_spectrum"], x="frequency", min_rows=4)
    f, density = w["frequency"], w["inoise_spectrum"]
    band = (f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])
    if np.count_nonzero(band) < 4:
        raise BenchError(f"{path}: {np.count_nonzero(band)} points between {NOISE_BAND[0]:g} "
                         f"and {NOISE_BAND[1]:g} Hz")
    return f[band], density[band]


# the bench

def measure_blocks(folder, paths, vdd, noise):
    whole = figures(run_deck(folder, "model_whole", whole_deck(paths, noise)),
                    phasor_names(*WHOLE_PHASORS) + WHOLE_OP, "model_whole")
    loop, fwd, fbk = (phasor(whole, n) for n in WHOLE_PHASORS)
    a_ol = forward_gain(fwd, fbk)

    core = figures(run_deck(folder, "model_core", CORE.format(
        **paths, **whole, vdd=vdd, v_cm=vdd / 2, f_caps=F_CH, f_fold=F_FOLD,
        print_probe=print_phasor_lines(["probe", "short"]),
        print_in=print_phasor_lines(["g_in", "drive_in"]),
        print_fb=print_phasor_lines(["g_fb", "drive_fb"]),
        print_fold=print_phasor_lines(["fold", "fold_short"]))),
        phasor_names(*CORE_PHASORS) + ["isc_d2", "isc_d1"], "model_core")
    p = {n: phasor(core, n) for n in CORE_PHASORS}
    omega = 2 * math.pi * F_CH
    cin, cfb, cp = capacitances(omega, p["probe"], p["g_in"], p["drive_in"], p["g_fb"], p["drive_fb"])
    gm1 = pair_gm(p["probe"], p["short"])
    g_fold = fold_conductance(p["fold"], p["fold_short"])

    ota2 = figures(run_deck(folder, "model_ota2", OTA2.format(
        **paths, i_src3=whole["i_src3"], v_o1=(whole["v_o1p"] + whole["v_o1n"]) / 2,
        f_driver=F_DRIVER, f_ch=F_CH, print_driver=print_phasor_lines(["gate", "out"]),
        print_miller=print_phasor_lines(["miller_v", "miller_i"]))),
        phasor_names(*OTA2_PHASORS), "model_ota2")
    q = {n: phasor(ota2, n) for n in OTA2_PHASORS}
    gm2 = driver_gm(q["gate"], q["out"])
    r_zero, cc = miller_branch(omega, q["miller_v"], q["miller_i"])

    period = 1 / F_CH
    run_deck(folder, "model_choppers", CHOPPERS.format(
        **paths, delay=period / 4, edge=EDGE, high=period / 2 - EDGE, period=period,
        r_source=R_SOURCE, cin=cin, cfb=cfb, v_vg=whole["v_vg"],
        v_out=(whole["v_outp"] + whole["v_outn"]) / 2, r_out=1 / gm2,
        v_fold=(whole["v_fa"] + whole["v_fb"]) / 2, v_load=(whole["v_la"] + whole["v_lb"]) / 2,
        chin=instance_parameters(ROOT / "cells/core.spice", "Xchin"),
        chfb=instance_parameters(ROOT / "cells/core.spice", "Xchfb"),
        integrators=integrator_lines(CHARGE_METERS), saved=" ".join(f"v(q{m})" for m in CHARGE_METERS),
        stop=(CHOP_SKIP + CHOP_PERIODS + 0.75) * period))
    names = ["p1", "p2"] + [f"{n}_{side}" for n in ("in", "fb", "demod") for side in "pn"]
    w = waves.read_wrdata(folder / "model_choppers.txt", names, x="time")
    t = w["time"]
    first = period / 4 + CHOP_SKIP * period
    edges = 2 * CHOP_PERIODS
    # what flows while both phases are off never reaches the signal path, so it is the offset's
    dead = dead_times(t, w["p1"], w["p2"], vdd / 2, F_CH, first, edges)
    charge = {}
    for n in ("in", "fb"):
        charge[n] = charge_between(t, w[f"{n}_p"] * CHARGE_SCALE, w[f"{n}_n"] * CHARGE_SCALE, dead, n)
    # after the demodulator the signal is at baseband: its whole edge counts
    bounds = edge_windows(F_CH, first, edges)
    charge["demod"] = charge_between(t, w["demod_p"] * CHARGE_SCALE, w["demod_n"] * CHARGE_SCALE,
                                     np.column_stack([bounds[:-1], bounds[1:]]), "demod")
    (dq_in, q_in), (dq_fb, q_fb), (dq_demod, q_demod) = (charge[n] for n in ("in", "fb", "demod"))

    vos1 = (core["isc_d2"] - core["isc_d1"]) / gm1
    v_unchopped = (core["isc_d2"] + core["isc_d1"]) / gm1

    values = {
        "corner": dict(f_ch=F_CH, cin=cin, cfb=cfb, cp=cp, gm1=gm1, g_fold=g_fold, gm2=gm2, cc=cc,
                       r_zero=r_zero, c_load=C_LOAD, r_source=R_SOURCE),
        "a_ol": a_ol, "loop": loop, "beta_ac": abs(fbk), "whole": whole,
        "dq_in": dq_in, "q_in": q_in, "dq_fb": dq_fb, "q_fb": q_fb, "dq_demod": dq_demod,
        "q_demod": q_demod, "vos1": vos1, "v_unchopped": v_unchopped,
        "dvth_cascode": v_unchopped * gm1 / g_fold,
    }
    if noise:
        values["noise"] = read_noise(folder / "model_noise.txt")
    return values


def measure_ripple(folder, paths, whole, inject=1.0):
    period = 1 / F_CH
    stop = (SETTLE_FROM + 2 * WINDOW_PERIODS) * period
    source = square_pwl(period, (INJECT_AT + 0.25) * period, stop, inject * INJECT_V, EDGE)
    injection = injection_lines(source)

    run_deck(folder, "model_inject", INJECT.format(**paths, v_o1p=whole["v_o1p"],
                                                   v_o1n=whole["v_o1n"], injection=injection,
                                                   stop=stop))
    w = waves.read_wrdata(folder / "model_inject.txt", ["inject"], x="time")
    i_block = injection_fundamental(w["time"], w["inject"], F_CH)

    leaves = LEAVES.format(r_source=R_SOURCE, c_load=C_LOAD)
    run_deck(folder, "model_ripple", RIPPLE.format(**paths, leaves=leaves, edge=EDGE,
                                                   high=period / 2 - EDGE, period=period,
                                                   injection=injection, stop=stop))
    w = waves.read_wrdata(folder / "model_ripple.txt", ["vout", "inject"], x="time")
    ripple, quiet = ripple_figures(w["time"], w["vout"], F_CH)
    i_tran = injection_fundamental(w["time"], w["inject"], F_CH)
    if abs(i_tran / i_block - 1) > INJECT_AGREE:
        raise BenchError(f"injection: {i_tran * 1e9:.3f} nA in the transient against "
                         f"{i_block * 1e9:.3f} nA alone")
    return {"i_block": i_block, "i_tran": i_tran, "ripple": ripple, "quiet": quiet}


def report(values, ripple, model):
    corner = model.corner_from_dict(values["corner"])
    c = values["corner"]
    lines = {
        "gain_db": f"{model.gain_db(corner, values['a_ol']):.4f}",
    }
    if ripple is not None:
        # a square of level i has a fundamental of 4 i / pi
        i_amp = math.pi * ripple["i_block"] / 4
        predicted = model.ripple_amplitude(corner, i_amp)
        lines.update({
            "ripple_err_pct": f"{100 * (predicted / ripple['ripple'] - 1):.3f}",
            "ripple_model_mv": f"{predicted * 1e3:.4f}",
            "ripple_tran_mv": f"{ripple['ripple'] * 1e3:.4f}",
            "ripple_quiet_mv": f"{ripple['quiet'] * 1e3:.5f}",
            "ripple_ratio": f"{ripple['ripple'] / ripple['quiet']:.1f}",
            "inject_na": f"{i_amp * 1e9:.4f}",
            "inject_check_pct": f"{100 * (ripple['i_tran'] / ripple['i_block'] - 1):.3f}",
        })
    beta = c["cfb"] / (c["cin"] + c["cfb"] + c["cp"])
    lines.update({
        "f_ch_khz": f"{c['f_ch'] * 1e-3:.6g}",
        "cin_pf": f"{c['cin'] * 1e12:.6g}",
        "cfb_ff": f"{c['cfb'] * 1e15:.6g}",
        "cp_pf": f"{c['cp'] * 1e12:.6g}",
        "gm1_us": f"{c['gm1'] * 1e6:.6g}",
        "g_fold_us": f"{c['g_fold'] * 1e6:.6g}",
        "gm2_us": f"{c['gm2'] * 1e6:.6g}",
        "cc_pf": f"{c['cc'] * 1e12:.6g}",
        "r_zero_kohm": f"{c['r_zero'] * 1e-3:.6g}",
        "c_load_pf": f"{c['c_load'] * 1e12:.6g}",
        "r_source_kohm": f"{c['r_source'] * 1e-3:.6g}",
        "a_ol_db": f"{20 * math.log10(abs(values['a_ol'])):.4f}",
        "a_ol_deg": f"{math.degrees(np.angle(values['a_ol'])):.3f}",
        "loop_db": f"{20 * math.log10(abs(values['loop'])):.4f}",
        "beta_ac_pct": f"{100 * (values['beta_ac'] / beta - 1):.3f}",
        "q_in_fc": f"{values['q_in'] * 1e15:.6g}",
        "dq_in_fc": f"{values['dq_in'] * 1e15:.6g}",
        "q_fb_fc": f"{values['q_fb'] * 1e15:.6g}",
        "dq_fb_fc": f"{values['dq_fb'] * 1e15:.6g}",
        "q_demod_fc": f"{values['q_demod'] * 1e15:.6g}",
        "dq_demod_fc": f"{values['dq_demod'] * 1e15:.6g}",
        "vos1_uv": f"{values['vos1'] * 1e6:.6g}",
        "v_unchopped_uv": f"{values['v_unchopped'] * 1e6:.6g}",
        "dvth_cascode_mv": f"{values['dvth_cascode'] * 1e3:.6g}",
    })
    terms = model.offset_terms(corner, values["dq_in"], values["dq_fb"], values["dq_demod"],
                               values["vos1"], 0.5, values["dvth_cascode"])
    lines["offset_model_uv"] = f"{model.offset_total(terms) * 1e6:.6g}"
    if "noise" in values:
        white, corner_hz = model.fit_noise(*values["noise"])
        lines.update({"noise_white_nv": f"{white * 1e9:.5g}", "noise_corner_hz": f"{corner_hz:.5g}"})
    for name, text in lines.items():
        if not math.isfinite(float(text)):
            raise BenchError(f"{name} is {text}")
    return lines


def main():
    try:
        folder = Path(env("SIGNOFF_DIR"))
        paths = {"header": env("SIGNOFF_HEADER"), "netlist": env("SIGNOFF_NETLIST"), "root": ROOT}
        vdd = supply()
        transient = switch("transient", 1)
        noise = switch("noise", 1)
        # inject = 2 doubles the injected current, a check that both ripples follow it
        inject = scale("inject", 1, 4)
        from ccia import model
        values = measure_blocks(folder, paths, vdd, noise)
        ripple = measure_ripple(folder, paths, values["whole"], inject) if transient else None
        lines = report(values, ripple, model)
    except (BenchError, OSError, ValueError, ImportError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    for name, text in lines.items():
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
