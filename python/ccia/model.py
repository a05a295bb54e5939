"""Error model of ccia: gain, chop ripple, residual offset and noise as equations of block parameters."""

import math
import numbers
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

ODD_HARMONICS = np.arange(1, 100, 2)
MIN_SAMPLES_PER_CHOP = 10
MIN_NOISE_POINTS = 4
FIT_PASSES = 4


class ModelError(ValueError):
    pass


class Corner(NamedTuple):
    f_ch: float
    cin: float
    cfb: float
    cp: float
    gm1: float
    g_fold: float
    gm2: float
    cc: float
    r_zero: float
    c_load: float
    r_source: float


# argument checks

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{what}: not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{what}: not finite: {value!r}")
    return value


def _positive(value, what):
    value = _number(value, what)
    if value <= 0:
        raise ModelError(f"{what}: must be > 0, got {value:g}")
    return value


def _not_negative(value, what):
    value = _number(value, what)
    if value < 0:
        raise ModelError(f"{what}: must be >= 0, got {value:g}")
    return value


def _complex(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise ModelError(f"{what}: not a number: {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ModelError(f"{what}: not finite: {value!r}")
    return value


def _array(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: not numbers") from None
    if values.ndim != 1:
        raise ModelError(f"{what}: expected one row of values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what}: not finite (NaN or inf)")
    return values


def _checked(c):
    if not isinstance(c, Corner):
        raise ModelError(f"corner: expected a Corner, got {type(c).__name__}")
    for name, value in zip(Corner._fields, c):
        _positive(value, name)
    return c


def corner_from_dict(values):
    """Corner from a mapping of every field name to a finite positive number, and nothing else."""
    if not isinstance(values, Mapping):
        raise ModelError(f"corner: expected a mapping, got {type(values).__name__}")
    missing = [name for name in Corner._fields if name not in values]
    unknown = sorted(str(key) for key in values if key not in Corner._fields)
    if missing:
        raise ModelError(f"corner: missing {', '.join(missing)}")
    if unknown:
        raise ModelError(f"corner: unknown {', '.join(unknown)}")
    return Corner(**{name: _positive(values[name], name) for name in Corner._fields})


# closed-loop gain

def _beta(c):
    return c.cfb / (c.cin + c.cfb + c.cp)


def loop_gain(c, a_ol):
    """beta a_ol, beta = cfb / (cin + cfb + cp); a_ol is ota1 and ota2's differential open-loop gain."""
    c = _checked(c)
    a_ol = _complex(a_ol, "a_ol")
    if a_ol == 0:
        raise ModelError("a_ol: zero, no loop")
    return _beta(c) * a_ol


def gain(c, a_ol):
    """|(cin / cfb) T / (1 + T)|, T = loop_gain(c, a_ol)."""
    t = loop_gain(c, a_ol)
    if 1 + t == 0:
        raise ModelError("loop gain of exactly -1")
    return abs((c.cin / c.cfb) * t / (1 + t))


def gain_db(c, a_ol):
    return 20 * math.log10(gain(c, a_ol))


# chop ripple

def _miller(c, w):
    """One side, output over current into o1.

    -(1 / (s cc)) (1 + s cc (r_zero - 1/gm2)) / (1 + s c_load / gm2)
    """
    s = 1j * np.asarray(w, dtype=float)
    zero = 1 + s * c.cc * (c.r_zero - 1 / c.gm2)
    pole = 1 + s * c.c_load / c.gm2
    return -zero / (s * c.cc * pole)


def ripple_amplitude(c, i_amp):
    """Peak of the f_ch fundamental of OUTP - OUTN for a +-i_amp square current into o1p, out of o1n.

    Ideal integrator: 4 i_amp / (pi^2 f_ch cc); the nulling zero and the load pole scale it by
    |1 + j w cc (r_zero - 1/gm2)| / |1 + j w c_load / gm2|, w = 2 pi f_ch.
    """
    c = _checked(c)
    i_amp = _not_negative(i_amp, "i_amp")

    # the square's fundamental is 4/pi of its level; o1p and o1n drive opposite outputs
    fundamental = 4 * i_amp / math.pi
    return 2 * fundamental * abs(_miller(c, 2 * math.pi * c.f_ch))


def _ripple_wave(c, i_amp, phase, rate):
    """OUTP - OUTN of the square current, band-limited to the odd harmonics below rate / 2."""
    harmonics = ODD_HARMONICS[ODD_HARMONICS * c.f_ch < rate / 2]
    if i_amp == 0 or harmonics.size == 0:
        return np.zeros_like(phase)

    # one period on a fine grid, then each sample read from it by its clock phase
    points = max(1024, 32 * int(harmonics[-1]))
    grid = np.arange(points) / points
    amplitude = -2 * _miller(c, 2 * math.pi * c.f_ch * harmonics) * 4 * i_amp / (math.pi * harmonics)
    table = np.imag(np.exp(2j * math.pi * np.outer(grid, harmonics)) @ amplitude)
    return np.interp(phase, grid, table, period=1.0)


# residual offset

def offset_terms(c, dq_in, dq_fb, dq_demod, vos1, duty, dvth_cascode):
    """Signed input-referred offset (V) of each mechanism for one die.

    dq_in, dq_fb, dq_demod: charge per chop edge into the P side less that into the N side (C);
    vos1: ota1's own input offset; duty: fraction of the period with CLK high;
    dvth_cascode: threshold of the P-side fold cascode less that of the N side.
    """
    c = _checked(c)
    dq_in = _number(dq_in, "dq_in")
    dq_fb = _number(dq_fb, "dq_fb")
    dq_demod = _number(dq_demod, "dq_demod")
    vos1 = _number(vos1, "vos1")
    duty = _number(duty, "duty")
    dvth_cascode = _number(dvth_cascode, "dvth_cascode")
    if not 0 < duty < 1:
        raise ModelError(f"duty: must lie between 0 and 1, got {duty:g}")

    # an error at ota1's input reaches the bridge through the divider of the virtual node
    to_input = (c.cin + c.cfb + c.cp) / c.cin
    return {
        # two edges a period, each into the bridge resistance
        "input_chopper": 2 * c.f_ch * dq_in * c.r_source,
        # into the output's 1/gm2, back through cfb / cin
        "feedback_chopper": 2 * c.f_ch * dq_fb * (c.cfb / c.cin) / c.gm2,
        # spikes at the fold nodes, a current at o1
        "demodulator": to_input * 2 * c.f_ch * dq_demod / c.gm1,
        # ota1's offset left by an unequal clock
        "duty": to_input * vos1 * (2 * duty - 1),
        # cascodes after the demodulator move the fold nodes
        "cascode": to_input * dvth_cascode * c.g_fold / c.gm1,
    }


def _terms(terms):
    if not isinstance(terms, Mapping) or not terms:
        raise ModelError("offset terms: expected a non-empty mapping")
    return [_number(value, f"offset term {name}") for name, value in terms.items()]


def offset_total(terms):
    return math.fsum(_terms(terms))


def offset_rss(terms):
    return math.sqrt(math.fsum(value * value for value in _terms(terms)))


# noise

def fit_noise(freq, density):
    """(white, corner) from S(f) = white^2 (1 + corner / f), least squares on the power.

    Each bin is weighted by the fitted power, so every bin counts by its relative error; a fit
    that asks for a negative corner is redone as white alone (corner 0).
    """
    freq = _array(freq, "noise frequencies")
    density = _array(density, "noise density")
    if freq.size != density.size:
        raise ModelError(f"noise fit: {density.size} densities against {freq.size} frequencies")
    if freq.size < MIN_NOISE_POINTS:
        raise ModelError(f"noise fit: {freq.size} points, need at least {MIN_NOISE_POINTS}")
    if np.any(freq <= 0) or np.any(density <= 0):
        raise ModelError("noise fit: frequencies and densities must be > 0")
    if not np.all(np.diff(freq) > 0):
        raise ModelError("noise fit: frequencies do not increase")

    # power = a + b / f, a = white^2, b = white^2 corner
    power = density ** 2
    basis = np.column_stack([np.ones_like(freq), 1 / freq])
    weight = 1 / power
    for _ in range(FIT_PASSES):
        (a, b), *_ = np.linalg.lstsq(basis * weight[:, None], power * weight, rcond=None)
        if b < 0:
            a, b = np.sum(weight ** 2 * power) / np.sum(weight ** 2), 0.0
        if not a > 0:
            raise ModelError("noise fit: no white floor in the density")
        weight = 1 / (a + b / freq)
    return math.sqrt(a), b / a


def noise_density(f, white, corner, f_ch, chopped=True):
    """Input-referred density (V/rtHz) at f.

    Held: white sqrt(1 + corner / f). Chopped: the demodulator multiplies ota1's noise by the
    clock, whose odd harmonic n carries 4 / (pi^2 n^2) of the power on each side, so the 1/f part
    is moved to n f_ch (n up to 99). Below f_ch this tends to
    white sqrt(1 + sum of (8 / (pi^2 n^2)) corner / (n f_ch)).
    """
    f = _array(np.atleast_1d(f), "noise frequencies")
    white = _not_negative(white, "white")
    corner = _not_negative(corner, "corner")
    f_ch = _positive(f_ch, "f_ch")
    if np.any(f <= 0):
        raise ModelError("noise density: frequencies must be > 0")

    if not chopped:
        return white * np.sqrt(1 + corner / f)

    n = ODD_HARMONICS[None, :]
    lines = n * f_ch
    with np.errstate(divide="ignore"):
        folded = (4 / (math.pi ** 2 * n ** 2)) * (1 / np.abs(lines - f[:, None]) + 1 / (lines + f[:, None]))
    density = white * np.sqrt(1 + corner * folded.sum(axis=1))
    if not np.all(np.isfinite(density)):
        raise ModelError("noise density: a frequency lies on an odd harmonic of f_ch")
    return density


# output records

def _seed(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
        raise ModelError(f"seed: expected a non-negative integer, got {value!r}")
    return int(value)


def _shaped_noise(rng, count, rate, white, corner):
    """Seeded noise of one-sided density white^2 (1 + corner / f), shaped in frequency."""
    # unit Gaussian samples have a one-sided density of 2 / rate
    spectrum = np.fft.rfft(rng.standard_normal(count))
    freq = np.fft.rfftfreq(count, 1 / rate)
    scale = np.zeros_like(freq)
    scale[1:] = np.sqrt(white ** 2 * (1 + corner / freq[1:]) * rate / 2)
    return np.fft.irfft(spectrum * scale, count)


def output_record(c, a_ol, seconds, rate, seed, white, corner, vos, i_ripple):
    """OUTP - OUTN sampled at rate from t = 0, where CLK rises.

    gain (vos + chopped input noise) plus the ripple of a +-i_ripple square current into o1p,
    positive while CLK is high. Only numpy.random.default_rng(seed) draws.
    """
    c = _checked(c)
    g = gain(c, a_ol)
    seconds = _positive(seconds, "seconds")
    rate = _positive(rate, "rate")
    seed = _seed(seed)
    white = _not_negative(white, "white")
    corner = _not_negative(corner, "corner")
    vos = _number(vos, "vos")
    i_ripple = _not_negative(i_ripple, "i_ripple")
    if rate < MIN_SAMPLES_PER_CHOP * c.f_ch:
        raise ModelError(f"rate: {rate:g} Hz is below {MIN_SAMPLES_PER_CHOP} f_ch")
    count = int(round(seconds * rate))
    if count < rate / c.f_ch:
        raise ModelError(f"seconds: {seconds:g} s is shorter than a chop period")

    rng = np.random.default_rng(seed)
    index = np.arange(count)
    noise = _shaped_noise(rng, count, rate, white, corner)

    # the small bias puts a sample that rounding left just short of an edge into the half it starts
    halves = np.floor(2 * index * c.f_ch / rate + 1e-9)
    clock = np.where(halves % 2 == 0, 1.0, -1.0)
    phase = (index * c.f_ch / rate) % 1.0

    return g * (vos + clock * noise) + _ripple_wave(c, i_ripple, phase, rate)


def spectrum(record, rate, segment):
    """One-sided density (V/rtHz) of record, Hann segments of `segment` samples overlapping by half.

    Each segment loses its mean first; the DC bin is left out, so freq starts at rate / segment.
    """
    record = _array(record, "record")
    rate = _positive(rate, "rate")
    if isinstance(segment, bool) or not isinstance(segment, numbers.Integral) or segment < 8:
        raise ModelError(f"segment: expected an integer of at least 8, got {segment!r}")
    segment = int(segment)
    if record.size < segment:
        raise ModelError(f"spectrum: {record.size} samples, shorter than a segment of {segment}")

    step = segment // 2
    starts = np.arange(0, record.size - segment + 1, step)
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(segment) / segment)
    pieces = record[starts[:, None] + np.arange(segment)[None, :]]
    pieces = pieces - pieces.mean(axis=1, keepdims=True)
    power = np.mean(np.abs(np.fft.rfft(pieces * window, axis=1)) ** 2, axis=0) / (rate * np.sum(window ** 2))

    # one-sided: every bin but DC and Nyquist holds its negative twin
    power[1:] *= 2
    if segment % 2 == 0:
        power[-1] /= 2
    freq = np.fft.rfftfreq(segment, 1 / rate)
    return freq[1:], np.sqrt(power[1:])
