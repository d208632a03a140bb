"""NAVPF measurements: tone amplitudes by DFT over whole periods, gains, rejections and bandwidth.

Product code: the benches' post scripts and the trim command compute their figures with these functions.
Every function refuses what it cannot measure (too short a record, a window that is not a whole number of
periods, a tone that is not there, a garbled file): a measurement never falls back to a guess.

Conventions (NAVPF specification, section 4; NAVPF architecture plan, section 7):
- A tone's amplitude is the magnitude of (2/T) * integral of v(t) exp(-j 2 pi f t) dt over a window T that
  holds a whole number of periods of every tone in the record, after settling.
- Harmonic rejection is the gain at 2 MHz over the gain at 6 or 10 MHz, each from its own one-tone run.
- Selectivity (rej500) is the passband gain over the measured gain 500 kHz away, the worse side, taken
  directly from the measured gains, never from a fitted curve.
- Bandwidth is found from tones close to the 3 dB points only: a first-order fit per side.
"""

import math

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be measured from the record."""


def read_table(path, columns):
    """Read ngspice `wrdata` output: rows of (x, y) pairs, one pair per saved vector.

    Returns (time, [vector, ...]) with `columns` vectors. A missing file, a short row or a value that is
    not a number is an error."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    try:
        data = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found rows of another length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def whole_window(freqs, start, stop, base=None):
    """The longest window [t0, t0 + T] ending at `stop`, starting at or after `start`, with T a whole number of
    periods of the common base period of `freqs` (their greatest common divisor, or `base` if given)."""
    if base is None:
        base = _common_frequency(freqs)
    period = 1.0 / base
    count = math.floor((stop - start) / period * (1 + 1e-12))
    if count < 1:
        raise MeasureError(f"the record from {start:.4g} s to {stop:.4g} s holds no whole period of {base:.6g} Hz")
    return stop - count * period, stop


def _common_frequency(freqs, resolution=1.0):
    """The greatest common divisor of the tone frequencies, on a 1 Hz grid."""
    ints = [round(f / resolution) for f in freqs]
    if any(i <= 0 for i in ints) or any(abs(i * resolution - f) > 1e-6 * f for i, f in zip(ints, freqs)):
        raise MeasureError(f"tone frequencies {freqs} are not whole multiples of {resolution} Hz")
    return math.gcd(*ints) * resolution


def tone(time, value, freq, t0, t1, points_per_period=64):
    """Complex amplitude of the tone at `freq` in value(t) over [t0, t1], which must hold whole periods of it.

    The record is interpolated onto a uniform grid (ngspice's steps are not uniform) and summed as a
    rectangle-rule DFT, exact for a periodic signal sampled uniformly over whole periods."""
    if freq <= 0:
        raise MeasureError("a tone needs a positive frequency")
    periods = (t1 - t0) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.6f} periods of {freq:.6g} Hz, not a whole number")
    if t0 < time[0] - 1e-15 or t1 > time[-1] + 1e-15:
        raise MeasureError(f"the window {t0:.4g}..{t1:.4g} s lies outside the record {time[0]:.4g}..{time[-1]:.4g} s")
    count = int(round(periods)) * points_per_period
    grid = t0 + (t1 - t0) * np.arange(count) / count
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def amplitude(time, value, freq, t0, t1, points_per_period=64):
    return abs(tone(time, value, freq, t0, t1, points_per_period))


def gain_db(out_amplitude, in_amplitude):
    if not (out_amplitude > 0 and in_amplitude > 0):
        raise MeasureError(f"a gain needs two positive amplitudes, not {out_amplitude!r} and {in_amplitude!r}")
    return 20.0 * math.log10(out_amplitude / in_amplitude)


def rejection_db(passband_gain_db, other_gain_db):
    """How far a gain lies below the passband gain, in dB (positive when it is lower)."""
    return passband_gain_db - other_gain_db


def rej500_db(g_center_db, g_low_db, g_high_db):
    """Selectivity 500 kHz either side: the passband gain over each side's measured gain, the worse side."""
    return min(rejection_db(g_center_db, g_low_db), rejection_db(g_center_db, g_high_db))


def half_bandwidth(g_center_db, g_offset_db, offset_hz):
    """One side's 3 dB half-bandwidth from a first-order fit through the centre and one tone near the 3 dB point:
    |H(f0 + d)|^2 = |H(f0)|^2 / (1 + (d / b)^2)  ->  b = d / sqrt(10^(drop/10) - 1)."""
    drop = g_center_db - g_offset_db
    if drop <= 0:
        raise MeasureError(f"the tone {offset_hz:g} Hz off centre is not below the centre ({drop:+.3f} dB)")
    if not 0.5 <= drop <= 9.0:
        raise MeasureError(f"the tone {offset_hz:g} Hz off centre is {drop:.2f} dB down: too far from the 3 dB point for a fit")
    return abs(offset_hz) / math.sqrt(10 ** (drop / 10.0) - 1.0)


def bandwidth(g_center_db, g_low_db, g_high_db, offset_hz):
    """Full 3 dB bandwidth: the sum of the two sides' half-bandwidths, each from its own first-order fit."""
    return half_bandwidth(g_center_db, g_low_db, offset_hz) + half_bandwidth(g_center_db, g_high_db, offset_hz)


def settle_time(time, envelope, final, tolerance, start):
    """The first time from which `envelope` stays within tolerance * final of `final` to the end of the record.

    `envelope` holds one amplitude per time (e.g. per carrier period, at the period's centre). The time is
    interpolated linearly between the last point outside the band and the next one. If it never leaves the band
    after `start`, the answer is `start`; if it is outside the band at the last point, there is no answer."""
    if final <= 0:
        raise MeasureError("a settling time needs a positive final value")
    time, envelope = np.asarray(time), np.asarray(envelope)
    keep = time >= start
    time, envelope = time[keep], envelope[keep]
    if time.size < 2:
        raise MeasureError("too few points after the start to find a settling time")
    outside = np.abs(envelope - final) > tolerance * final
    if outside[-1]:
        raise MeasureError("the envelope is outside the band at the end of the record: not settled")
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    e0, e1 = abs(envelope[last] - final), abs(envelope[last + 1] - final)
    edge = tolerance * final
    share = (e0 - edge) / (e0 - e1) if e0 != e1 else 1.0
    return float(time[last] + share * (time[last + 1] - time[last]))


def envelope(time, value, freq, t0, t1):
    """Amplitude of the tone at `freq` over each whole period from t0 to t1: (period centre times, amplitudes)."""
    period = 1.0 / freq
    count = int(math.floor((t1 - t0) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period in the envelope's window")
    ends, amps = [], []
    for k in range(count):
        a, b = t0 + k * period, t0 + (k + 1) * period
        ends.append(0.5 * (a + b))
        amps.append(amplitude(time, value, freq, a, b))
    return np.array(ends), np.array(amps)
