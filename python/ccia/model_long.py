"""Long output records, spectra and seeded offsets of the error model from the model bench's runs."""

import argparse
import cmath
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from ccia import model

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)[ \t]*$", re.M)
SAMPLE = re.compile(r"_sample_(\d+)(_|$)")

# printed name and scale to SI of each Corner field
CORNER_FIGURES = {
    "f_ch": ("f_ch_khz", 1e3),
    "cin": ("cin_pf", 1e-12),
    "cfb": ("cfb_ff", 1e-15),
    "cp": ("cp_pf", 1e-12),
    "gm1": ("gm1_us", 1e-6),
    "g_fold": ("g_fold_us", 1e-6),
    "gm2": ("gm2_us", 1e-6),
    "cc": ("cc_pf", 1e-12),
    "r_zero": ("r_zero_kohm", 1e3),
    "c_load": ("c_load_pf", 1e-12),
    "r_source": ("r_source_kohm", 1e3),
}
# die-to-die quantities from the mismatch samples
SPREADS = {
    "dq_in": ("dq_in_fc", 1e-15),
    "dq_fb": ("dq_fb_fc", 1e-15),
    "dq_demod": ("dq_demod_fc", 1e-15),
    "vos1": ("vos1_uv", 1e-6),
    "dvth_cascode": ("dvth_cascode_mv", 1e-3),
}
NOMINAL_EXTRA = ["a_ol_db", "a_ol_deg", "noise_white_nv", "noise_corner_hz"]

SECONDS = 1.0
RATE = 1e6
SEGMENT = 1 << 16
DIES = 2000
SEED = 1
DUTY = (0.499, 0.501)
MIN_SAMPLES = 3
BASEBAND = (10.0, 1e3)


class LongError(ValueError):
    pass


def read_figures(path, names):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise LongError(f"{path}: cannot read ({err.strerror})") from None
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(value)
    values = {}
    for name in names:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise LongError(f"{path}: {name} printed {len(printed)} times, expected once")
        try:
            value = float(printed[0])
        except ValueError:
            raise LongError(f"{path}: {name} reads {printed[0]!r}") from None
        if not math.isfinite(value):
            raise LongError(f"{path}: {name} is {value}")
        values[name] = value
    return values


def corner_of(folder_name):
    """Corner and sample number (None for the nominal die) of a run folder's name."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder_name == corner or folder_name.startswith(corner + "_"):
            m = SAMPLE.search(folder_name[len(corner):])
            return corner, int(m.group(1)) if m else None
    return None, None


def runs(top):
    """{(corner, sample): command.log} of the model bench's runs under top, sample None for nominal.

    A nominal run with parameters of its own (the gain row's) is left out.
    """
    found = {}
    for log in sorted(Path(top).glob("**/model/*/command.log")):
        corner, sample = corner_of(log.parent.name)
        if corner is None or (sample is None and log.parent.name != corner):
            continue
        if (corner, sample) in found:
            raise LongError(f"{log}: a second run of {corner} sample {sample}")
        found[(corner, sample)] = log
    return found


def nominal_corner(log):
    names = [name for name, _ in CORNER_FIGURES.values()] + NOMINAL_EXTRA
    v = read_figures(log, names)
    c = model.corner_from_dict({field: v[name] * scale for field, (name, scale) in CORNER_FIGURES.items()})
    a_ol = 10 ** (v["a_ol_db"] / 20) * cmath.exp(1j * math.radians(v["a_ol_deg"]))
    return c, a_ol, v["noise_white_nv"] * 1e-9, v["noise_corner_hz"]


def spreads(logs):
    if len(logs) < MIN_SAMPLES:
        raise LongError(f"{len(logs)} mismatch samples, need at least {MIN_SAMPLES}")
    rows = [read_figures(log, [name for name, _ in SPREADS.values()]) for log in logs]
    return {field: float(np.std([r[name] * scale for r in rows], ddof=1))
            for field, (name, scale) in SPREADS.items()}


def draw_dies(c, sigma, count, seed):
    """Residual offset of each die, and its terms, from independent normal draws of each spread."""
    rng = np.random.default_rng(seed)
    draws = {field: rng.normal(0.0, sigma[field], count) for field in SPREADS}
    duty = rng.uniform(*DUTY, count)
    offsets = np.empty(count)
    for k in range(count):
        terms = model.offset_terms(c, draws["dq_in"][k], draws["dq_fb"][k], draws["dq_demod"][k],
                                   draws["vos1"][k], duty[k], draws["dvth_cascode"][k])
        offsets[k] = model.offset_total(terms)
    return offsets, draws


def band_density(freq, density, band):
    inside = (freq >= band[0]) & (freq <= band[1])
    if not inside.any():
        raise LongError(f"spectrum: no bin between {band[0]:g} and {band[1]:g} Hz")
    return float(np.sqrt(np.mean(density[inside] ** 2)))


def corner_summary(corner, c, a_ol, white, corner_hz, sigma, out, seed):
    offsets, draws = draw_dies(c, sigma, DIES, seed)
    three_sigma = abs(offsets.mean()) + 3 * offsets.std(ddof=1)

    # the record's die is the first drawn: its offset, and ota1's offset demodulated into o1
    vos = float(offsets[0])
    i_ripple = c.gm1 * abs(draws["vos1"][0]) / 2
    record = model.output_record(c, a_ol, SECONDS, RATE, seed, white, corner_hz, vos, i_ripple)
    freq, density = model.spectrum(record, RATE, SEGMENT)
    gain = model.gain(c, a_ol)
    np.save(out / f"record_{corner}.npy", record)
    with open(out / f"spectrum_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_hz", "density_v_rthz", "input_nv_rthz"])
        for f, d in zip(freq, density):
            writer.writerow([f"{f:.6g}", f"{d:.6g}", f"{d / gain * 1e9:.6g}"])

    baseband = band_density(freq, density, BASEBAND) / gain
    predicted = float(model.noise_density(np.array([100.0]), white, corner_hz, c.f_ch)[0])
    return {
        "corner": corner,
        "gain_db": 20 * math.log10(gain),
        "white_nv": white * 1e9,
        "corner_hz": corner_hz,
        "chopped_nv": predicted * 1e9,
        "record_nv": baseband * 1e9,
        "offset_mean_uv": offsets.mean() * 1e6,
        "offset_sigma_uv": offsets.std(ddof=1) * 1e6,
        "offset_3sigma_uv": three_sigma * 1e6,
        "offset_max_uv": np.max(np.abs(offsets)) * 1e6,
        "record_offset_uv": vos * 1e6,
        "ripple_mv": model.ripple_amplitude(c, i_ripple) * 1e3,
    }


COLUMNS = [
    ("corner", "corner", "{}"),
    ("gain_db", "gain (dB)", "{:.3f}"),
    ("white_nv", "white (nV/rtHz)", "{:.2f}"),
    ("corner_hz", "1/f corner (Hz)", "{:.0f}"),
    ("chopped_nv", "chopped at 100 Hz (nV/rtHz)", "{:.2f}"),
    ("record_nv", "record 10 Hz-1 kHz (nV/rtHz)", "{:.2f}"),
    ("offset_sigma_uv", "offset sigma (uV)", "{:.3f}"),
    ("offset_3sigma_uv", "offset 3 sigma (uV)", "{:.3f}"),
    ("offset_max_uv", f"largest of {DIES} dies (uV)", "{:.3f}"),
    ("ripple_mv", "ripple of the record's die (mV)", "{:.4f}"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True,
                        help="signoff sim output of the model bench: the nominal run of each corner "
                             "in a folder named as the corner, and the mismatch samples")
    parser.add_argument("--out", required=True, help="folder for the records, spectra and summary")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        found = runs(args.runs)
        rows = []
        for k, corner in enumerate(CORNERS):
            if (corner, None) not in found:
                raise LongError(f"{args.runs}: no nominal run at {corner}")
            c, a_ol, white, corner_hz = nominal_corner(found[(corner, None)])
            sigma = spreads([log for (name, sample), log in sorted(found.items(), key=str)
                             if name == corner and sample is not None])
            rows.append(corner_summary(corner, c, a_ol, white, corner_hz, sigma, out, SEED + k))
    except (LongError, model.ModelError, OSError) as err:
        print(f"model_long: {err}", file=sys.stderr)
        return 1

    with open(out / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})
    print("| " + " | ".join(title for _, title, _ in COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    for row in rows:
        print("| " + " | ".join(fmt.format(row[key]) for key, _, fmt in COLUMNS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
