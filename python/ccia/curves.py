"""Typical curves of the datasheet, drawn from the runs of `make curves` and of a whole sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from ccia import measure, trim, waves

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
WIDTH_IN, DPI = 8.0, 100
CORNERS = ("tt", "ss_cold", "ff_hot")
F_CHOP = 100e3

# model bench: the ripple is read over the record's last two chop periods, as the bench reads it
RIPPLE_FIGURES = ("ripple_model_mv", "ripple_tran_mv", "ripple_quiet_mv", "ripple_err_pct", "inject_na",
                  "inject_check_pct")
RIPPLE_PERIODS = 2
RIPPLE_AGREE = 0.005
RIPPLE_ERR_AGREE = 0.05
RIPPLE_BOUND = 0.2


class CurveError(ValueError):
    pass


# run logs

def figures(log):
    """Every "name = number" line of a run's log; a name printed twice or a garbled number is refused."""
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as err:
        raise CurveError(f"{log}: cannot read ({err.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CurveError(f"{log}: {name} reads {value!r}") from None
        if not math.isfinite(number):
            raise CurveError(f"{log}: {name} is {value}")
        if name in found:
            raise CurveError(f"{log}: {name} printed twice")
        found[name] = number
    return found


def figure(log, name):
    values = figures(log)
    if name not in values:
        raise CurveError(f"{log}: no {name}")
    return values[name]


def swept(folder, corner, parameter):
    """(value, run folder) of every run of a one-parameter sweep at a corner, by rising value."""
    folder = Path(folder)
    prefix = f"{corner}_{parameter}_"
    runs = []
    for path in folder.glob(prefix + "*"):
        try:
            runs.append((float(path.name[len(prefix):]), path))
        except ValueError:
            raise CurveError(f"{path}: not one sweep of {parameter}") from None
    if len(runs) < 2:
        raise CurveError(f"{folder}: {len(runs)} runs of {corner} swept over {parameter}, need two or more")
    values = [value for value, _ in runs]
    if len(set(values)) != len(values):
        raise CurveError(f"{folder}: {parameter} repeated")
    return sorted(runs)


def dies(folder, corner):
    """Run folders of the mismatch samples at a corner, by sample number."""
    folder = Path(folder)
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    runs = sorted((int(m.group(1)), p) for p in folder.iterdir() if (m := pattern.match(p.name)))
    if not runs:
        raise CurveError(f"{folder}: no mismatch samples at {corner}")
    numbers = [n for n, _ in runs]
    if numbers != list(range(1, len(runs) + 1)):
        raise CurveError(f"{folder}: samples at {corner} are {numbers}, not 1..{len(runs)}")
    return [p for _, p in runs]


def die_figures(folder, corner, name):
    """One figure of every die at a corner; a die without it is refused, never left out."""
    if not Path(folder).is_dir():
        raise CurveError(f"{folder}: no such run folder")
    return np.array([figure(run / "run.log", name) for run in dies(folder, corner)])


def three_sigma(values):
    """(mean - 3 sigma, mean + 3 sigma) over the dies, sigma with n - 1."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise CurveError(f"{values.size} dies or a non-finite value: no spread")
    mean, sigma = values.mean(), values.std(ddof=1)
    return mean - 3 * sigma, mean + 3 * sigma


def ripple_corner(folder):
    """One corner's run of the model bench: its OUTP - OUTN record and the ripple it printed.

    Over the record's last two chop periods, the fundamentals of vout and of the injected current
    must match the printed ripple_tran_mv and inject_na, and the printed error must follow from
    the two printed ripples.
    """
    folder = Path(folder)
    printed = figures(folder / "command.log")
    missing = [name for name in RIPPLE_FIGURES if name not in printed]
    if missing:
        raise CurveError(f"{folder}: no {' '.join(missing)}")
    for name in ("ripple_tran_mv", "ripple_model_mv", "inject_na"):
        if not printed[name] > 0:
            raise CurveError(f"{folder}: {name} is {printed[name]:g}, expected above zero")
    w = waves.read_wrdata(folder / "model_ripple.txt", ["vout", "inject"], x="time")
    t, vout = w["time"], w["vout"]

    window = t[-1] - RIPPLE_PERIODS / F_CHOP
    try:
        tran = measure.fundamental(t, vout, F_CHOP, window, RIPPLE_PERIODS).amplitude * 1e3
        inject = measure.fundamental(t, w["inject"], F_CHOP, window, RIPPLE_PERIODS).amplitude * 1e9
    except measure.MeasureError as err:
        raise CurveError(f"{folder}: {err}") from None
    if abs(tran / printed["ripple_tran_mv"] - 1) > RIPPLE_AGREE:
        raise CurveError(f"{folder}: the record's fundamental is {tran:.4f} mV, "
                         f"ripple_tran_mv {printed['ripple_tran_mv']:g} mV")

    # the bench prints the square's level from the path alone and the transient's deviation from it
    expected = 4 / math.pi * printed["inject_na"] * (1 + printed["inject_check_pct"] / 100)
    if abs(inject / expected - 1) > RIPPLE_AGREE:
        raise CurveError(f"{folder}: the record's injected fundamental is {inject:.3f} nA, "
                         f"{expected:.3f} nA from inject_na and inject_check_pct")
    error = 100 * (printed["ripple_model_mv"] / printed["ripple_tran_mv"] - 1)
    if abs(error - printed["ripple_err_pct"]) > RIPPLE_ERR_AGREE:
        raise CurveError(f"{folder}: ripple_err_pct {printed['ripple_err_pct']:g} against "
                         f"{error:.3f} % from the two ripples")
    return {"time": t, "vout": vout, "window": window, "tran_mv": tran,
            "model_mv": printed["ripple_model_mv"], "quiet_mv": printed["ripple_quiet_mv"],
            "error_pct": error, "inject_na": printed["inject_na"]}


def ripple_corners(folder):
    """ripple_corner of every corner's nominal run of the model bench; a missing corner is refused."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CurveError(f"{folder}: no such run folder")
    return {corner: ripple_corner(folder / corner) for corner in CORNERS}


# drawing

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _figure(rows=1, height=3.6):
    plt = _pyplot()
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height), sharex=True, squeeze=False)
    return fig, list(axes[:, 0])


def _save(fig, path, source):
    fig.text(0.01, 0.005, source, fontsize=7, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    _pyplot().close(fig)
    print(f"curves: {path} ({Path(path).stat().st_size // 1024} kB)")


def draw_gain(sweep, out, label):
    w = waves.read_wrdata(sweep, ["vn", "gain"], x="frequency")
    fig, (ax,) = _figure()
    ax.semilogx(w["frequency"], 20 * np.log10(w["gain"]), color="C0")
    ax.axhline(40, color="0.6", lw=0.8, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|OUTP - OUTN| / bridge (dB)")
    ax.set_title("closed-loop gain, CLK held")
    ax.grid(True, which="both", lw=0.3)
    _save(fig, out, f"{label}, sweep at tt: transfer of .noise, extracted core")


def draw_noise(sweep, out, band, label):
    from ccia import model

    w = waves.read_wrdata(sweep, ["vn", "gain"], x="frequency")
    f, vn = w["frequency"], w["vn"]
    inside = (f >= band[0]) & (f <= band[1])
    white, corner = model.fit_noise(f[inside], vn[inside])
    below = f <= F_CHOP / 2
    chopped = model.noise_density(f[below], white, corner, F_CHOP, chopped=True)
    fig, (ax,) = _figure()
    ax.loglog(f, vn * 1e9, color="C0", label="CLK held (.noise, extracted core)")
    ax.loglog(f[below], chopped * 1e9, color="C1",
              label=f"chopped (model, fit over {band[0] / 1e3:g} to {band[1] / 1e3:g} kHz: white "
                    f"{white * 1e9:.1f} nV/rtHz, corner {corner / 1e3:.3g} kHz)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title("input-referred noise density, 1 kOhm bridge included")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    _save(fig, out, f"{label}, sweep at tt: extracted core; chopped line from the model")


def draw_offset(run, out, label):
    groups = [(corner, run / "dc", corner, "vos_uv") for corner in CORNERS]
    groups.append(("ss_cold\n3.6 V", run / "dc", "ss_cold_cmpoints_0_vdd_3.6", "vos_uv"))
    groups.append(("tt duty\n49.9 %", run / "duty", "tt", "vos_d499_uv"))
    groups.append(("tt duty\n50.1 %", run / "duty", "tt", "vos_d501_uv"))
    fig, (ax,) = _figure(height=3.8)
    for k, (_, folder, corner, name) in enumerate(groups):
        values = die_figures(folder, corner, name)
        jitter = np.linspace(-0.15, 0.15, values.size)
        ax.plot(k + jitter, values, "o", ms=4, color="C0")
        low, high = three_sigma(values)
        ax.plot([k - 0.25, k + 0.25], [low, low], color="C3", lw=1.2)
        ax.plot([k - 0.25, k + 0.25], [high, high], color="C3", lw=1.2)
    for bound in (-25, 25):
        ax.axhline(bound, color="0.5", lw=0.8, ls="--")
    ax.set_xticks(range(len(groups)), [g[0] for g in groups], fontsize=8)
    ax.set_ylabel("input offset (uV)")
    ax.set_title("residual offset of each mismatch die (dots) and mean +- 3 sigma (bars)")
    ax.grid(True, axis="y", lw=0.3)
    _save(fig, out, f"{label}, dc and duty benches: extracted core")


def draw_temperature(ic_folder, imon_folder, out, label):
    ic_runs = swept(ic_folder, "tt", "temp")
    imon_runs = swept(imon_folder, "tt", "temp")
    t_ic = [t for t, _ in ic_runs]
    ic = [figure(p / "run.log", "gm_ut_id") for _, p in ic_runs]
    t_imon = [t for t, _ in imon_runs]
    imon = [figure(p / "run.log", "imon_ua") for _, p in imon_runs]
    fig, (top, bottom) = _figure(rows=2, height=4.8)
    top.plot(t_ic, ic, "o-", color="C0", ms=4)
    top.set_ylabel("gm UT / ID, input pair")
    top.grid(True, lw=0.3)
    bottom.plot(t_imon, imon, "o-", color="C1", ms=4)
    bottom.set_ylabel("IMON (uA), code 16")
    bottom.set_xlabel("temperature (C)")
    bottom.grid(True, lw=0.3)
    top.set_title("input pair's inversion level and reference current over temperature, tt")
    _save(fig, out, f"{label}, tt: ic bench (amplifier, extracted core) and imon (reference alone, schematic)")


def draw_trim(imon_folder, out, label):
    runs = swept(imon_folder, "tt", "code")
    codes = np.array([c for c, _ in runs])
    if list(codes) != list(range(trim.CODE_MIN, trim.CODE_MAX + 1)):
        raise CurveError(f"{imon_folder}: codes {list(codes)}, need every code")
    for code, path in runs:
        if figure(path / "run.log", "code_read") != code:
            raise CurveError(f"{path}: the trim pins read another code")
    imon = np.array([figure(p / "run.log", "imon_ua") for _, p in runs]) * 1e-6
    x16, a = trim.solve_die(trim.CODE_A, imon[trim.CODE_A], trim.CODE_B, imon[trim.CODE_B])
    law = np.array([trim.current(c, a, x16) for c in codes])
    fig, (ax,) = _figure()
    ax.plot(codes, imon * 1e6, "o", color="C0", ms=4, label="simulated")
    ax.plot(codes, law * 1e6, color="C1", lw=1,
            label=f"trim law from codes {trim.CODE_A} and {trim.CODE_B} (x16 = {x16:.3f})")
    ax.axhline(trim.TARGET_A * 1e6, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("trim code")
    ax.set_ylabel("IMON (uA)")
    ax.set_title("reference current against trim code, 27 C, tt")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    _save(fig, out, f"{label}, imon at tt: reference alone, schematic")


def draw_startup(run, out, label):
    folder = run / "startup" / "tt"
    plt = _pyplot()
    fig, axes = plt.subplots(2, 2, figsize=(WIDTH_IN, 4.8), sharex="col")
    for col, (name, title) in enumerate((("fast", "1 us ramp"), ("slow", "1 ms ramp"))):
        w = waves.read_wrdata(folder / f"startup_{name}.txt", ["vdd", "vout", "imon"], x="time")
        t = w["time"] * 1e6
        top, bottom = axes[0, col], axes[1, col]
        top.plot(t, w["vdd"], color="0.6", lw=0.8, label="VDD")
        top.plot(t, w["vout"], color="C0", lw=0.6, label="OUTP - OUTN")
        top.set_title(title, fontsize=9)
        bottom.plot(t, w["imon"] * 1e6, color="C1", lw=1)
        bottom.set_xlabel("time (us)")
        for ax in (top, bottom):
            ax.grid(True, lw=0.3)
    axes[0, 0].set_ylabel("V")
    axes[1, 0].set_ylabel("IMON (uA)")
    axes[0, 0].legend(fontsize=7, loc="center right")
    _save(fig, out, f"{label}, startup bench at tt: 10 mV bridge, chopping, extracted core")


def draw_ripple(folder, out, label):
    points = ripple_corners(folder)
    plt = _pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), height_ratios=(3, 2))
    for k, (corner, p) in enumerate(points.items()):
        top.plot(p["time"] * 1e6, p["vout"] * 1e3, color=f"C{k}", lw=0.6, label=corner)
    window = min(p["window"] for p in points.values())
    top.axvspan(window * 1e6, max(p["time"][-1] for p in points.values()) * 1e6, color="0.9", zorder=0)
    top.set_xlabel("time (us)")
    top.set_ylabel("OUTP - OUTN (mV)")
    top.set_title("whole amplifier chopping, before and after the square current into o1p starts "
                  "(shaded: window of the fundamental)", fontsize=9)
    top.grid(True, lw=0.3)
    top.legend(fontsize=7, loc="lower left")

    x = np.arange(len(points))
    tran = np.array([p["tran_mv"] for p in points.values()])
    modelled = np.array([p["model_mv"] for p in points.values()])
    bottom.bar(x - 0.18, tran, 0.34, color="C0", label="transistors")
    bottom.bar(x + 0.18, modelled, 0.34, color="C1", label="model")
    bottom.vlines(x + 0.18, (1 - RIPPLE_BOUND) * tran, (1 + RIPPLE_BOUND) * tran, color="0.3", lw=1.2,
                  label=f"transistors +- {100 * RIPPLE_BOUND:.0f} %")
    for k, p in enumerate(points.values()):
        bottom.text(k + 0.18, (1 + RIPPLE_BOUND) * p["tran_mv"], f" {p['error_pct']:+.1f} %",
                    fontsize=8, va="bottom", ha="center")
    ticks = [f"{corner}\n{p['inject_na']:.1f} nA square" for corner, p in points.items()]
    bottom.set_xticks(x, ticks, fontsize=8)
    bottom.set_xlim(-0.6, len(points) - 0.4)
    bottom.set_ylim(0, 1.45 * (1 + RIPPLE_BOUND) * tran.max())
    bottom.set_ylabel("100 kHz fundamental (mV)")
    bottom.grid(True, axis="y", lw=0.3)
    bottom.legend(fontsize=7, loc="upper left", ncol=3)
    _save(fig, out, f"{label}, model bench: transient of the whole amplifier (extracted core) "
                    "and the model's ripple")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ccia.curves", description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/ccia"),
                        help="a whole sign-off run of signoff/ccia.toml")
    parser.add_argument("--curves", type=Path, default=Path("build/curves"),
                        help="the output of `make curves`' own sweeps")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--band", type=float, nargs=2, default=(20e3, 200e3),
                        help="band of the held density that the model's noise fit uses, Hz")
    parser.add_argument("--run-label", help="name of the whole run in the curves (default: its folder)")
    parser.add_argument("--curves-label", default="make curves",
                        help="name of the sweeps' run in the curves")
    args = parser.parse_args(argv)
    run, curves, out = args.run / "spec", args.curves, args.out
    run_label, curves_label = args.run_label or str(args.run), args.curves_label
    sweep = curves / "sweep" / "spec" / "sweep" / "tt" / "sweep_noise.txt"
    imon = curves / "imon_temp" / "spec" / "imon"
    steps = [
        lambda: draw_gain(sweep, out / "gain.png", curves_label),
        lambda: draw_noise(sweep, out / "noise.png", args.band, curves_label),
        lambda: draw_offset(run, out / "offset.png", run_label),
        lambda: draw_temperature(curves / "ic" / "spec" / "ic", imon, out / "temperature.png", curves_label),
        lambda: draw_trim(curves / "imon_code" / "spec" / "imon", out / "trim_code.png", curves_label),
        lambda: draw_startup(run, out / "startup.png", run_label),
        lambda: draw_ripple(run / "model", out / "ripple.png", run_label),
    ]
    failed = 0
    for step in steps:
        try:
            step()
        except (CurveError, waves.WaveError, trim.TrimError, ValueError, OSError) as err:
            print(f"curves: {err}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
