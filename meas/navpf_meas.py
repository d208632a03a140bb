import math

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be measured from the record."""


# RECORDS

def read_table(path, columns):
    """Read ngspice `wrdata` output written with wr_singlescale: time, then one column per vector.

    Returns (time, [vector, ...]). A missing file, a row of another length, a value that is not a number or a
    time that does not increase is an error."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    if any(len(line) != columns + 1 for line in lines):
        raise MeasureError(f"{path}: expected rows of {columns + 1} numbers (time and {columns} vectors)")
    try:
        data = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    time = data[:, 0]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, k + 1] for k in range(columns)]


# WINDOWS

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
    ints = [round(f / resolution) for f in freqs]
    if any(i <= 0 for i in ints) or any(abs(i * resolution - f) > 1e-6 * f for i, f in zip(ints, freqs)):
        raise MeasureError(f"tone frequencies {freqs} are not whole multiples of {resolution} Hz")
    return math.gcd(*ints) * resolution


def windows(start, stop, count=2):
    """`count` adjacent windows of length stop - start, the last one [start, stop], oldest first."""
    length = stop - start
    if not length > 0:
        raise MeasureError(f"an empty window {start:.4g}..{stop:.4g} s")
    return [(start - k * length, stop - k * length) for k in reversed(range(count))]


# TONES

def _segment_weights(theta):
    """For one segment of a piecewise-linear record, the integrals over u in [0, 1] of (1 - u) exp(-j theta u)
    and of u exp(-j theta u): the weights of its start and end values."""
    theta = np.asarray(theta, dtype=float)
    k = -1j * theta
    small = np.abs(theta) < 0.05
    safe = np.where(small, 1.0, k)
    total = np.where(small, 0, (np.exp(safe) - 1) / safe)
    end = np.where(small, 0, (np.exp(safe) * (safe - 1) + 1) / safe ** 2)
    # Short segments (theta of a few mrad in a simulator's record) by series: the closed forms cancel there.
    term = np.ones_like(k)
    series_total, series_end = np.zeros_like(k), np.zeros_like(k)
    for n in range(9):
        series_total += term / (n + 1)
        series_end += term / (n + 2)
        term = term * k / (n + 1)
    total = np.where(small, series_total, total)
    end = np.where(small, series_end, end)
    return total - end, end


def _clip(time, value, t0, t1):
    if t0 < time[0] - 1e-15 or t1 > time[-1] + 1e-15:
        raise MeasureError(f"the window {t0:.4g}..{t1:.4g} s lies outside the record {time[0]:.4g}..{time[-1]:.4g} s")
    if not t1 > t0:
        raise MeasureError(f"an empty window {t0:.4g}..{t1:.4g} s")
    inside = (time > t0) & (time < t1)
    t = np.concatenate([[t0], time[inside], [t1]])
    v = np.concatenate([[np.interp(t0, time, value)], value[inside], [np.interp(t1, time, value)]])
    return t, v


def _project(t, v, omega):
    """Integral of v(t) exp(-j omega t) over the record's own points, v linear between them (exact)."""
    h = np.diff(t)
    first, last = _segment_weights(omega * h)
    return np.sum(h * np.exp(-1j * omega * t[:-1]) * (v[:-1] * first + v[1:] * last))


def tone(time, value, freq, t0, t1):
    """Complex amplitude A exp(j phi) of A cos(2 pi freq t + phi) in value(t) over [t0, t1], a whole number of
    periods: (2 / T) times the exact integral of the piecewise-linear record times exp(-j 2 pi freq t)."""
    if freq <= 0:
        raise MeasureError("a tone needs a positive frequency")
    periods = (t1 - t0) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.6f} periods of {freq:.6g} Hz, not a whole number")
    t, v = _clip(np.asarray(time, dtype=float), np.asarray(value, dtype=float), t0, t1)
    return 2.0 * _project(t, v, 2 * np.pi * freq) / (t1 - t0)


def amplitude(time, value, freq, t0, t1):
    return abs(tone(time, value, freq, t0, t1))


def tones(time, value, freqs, t0, t1):
    """Complex amplitudes of the tones at `freqs` over [t0, t1], which need not hold whole periods of them: a
    least-squares fit of a constant and a cosine and sine per tone, with every integral exact over the record's
    points. Over whole periods of every tone it gives what `tone` gives. Returns {freq: complex amplitude}."""
    freqs = [float(f) for f in freqs]
    if not freqs or min(freqs) <= 0 or len(set(freqs)) != len(freqs):
        raise MeasureError(f"tones need distinct positive frequencies, not {freqs}")
    t, v = _clip(np.asarray(time, dtype=float), np.asarray(value, dtype=float), t0, t1)
    tau, width = t - t0, t1 - t0
    omegas = [2 * np.pi * f for f in freqs]

    def span(c):
        return width if c == 0 else (np.exp(1j * c * width) - 1) / (1j * c)

    # basis: 1, cos(w tau), sin(w tau) per tone; each entry is (kind, w)
    basis = [("one", 0.0)] + [(kind, w) for w in omegas for kind in ("cos", "sin")]
    gram = np.empty((len(basis), len(basis)))
    for i, (kind_a, a) in enumerate(basis):
        for j, (kind_b, b) in enumerate(basis):
            if kind_a == "one" or kind_b == "one":
                kind, w = (kind_b, b) if kind_a == "one" else (kind_a, a)
                s = span(w)
                gram[i, j] = width if kind == "one" else (s.real if kind == "cos" else s.imag)
                continue
            diff, total = span(a - b), span(a + b)
            if kind_a == kind_b == "cos":
                gram[i, j] = 0.5 * (diff.real + total.real)
            elif kind_a == kind_b == "sin":
                gram[i, j] = 0.5 * (diff.real - total.real)
            elif kind_a == "cos":
                gram[i, j] = 0.5 * (total.imag - diff.imag)
            else:
                gram[i, j] = 0.5 * (total.imag + diff.imag)
    scale = np.sqrt(np.diag(gram))
    normal = gram / np.outer(scale, scale)
    if np.linalg.cond(normal) > 100:
        raise MeasureError(f"the window {t0:.4g}..{t1:.4g} s is too short to separate the tones {freqs}")
    rhs = [np.trapezoid(v, tau)]
    for w in omegas:
        p = _project(tau, v, w)
        rhs += [p.real, -p.imag]
    x = np.linalg.solve(gram, np.array(rhs))
    return {f: (x[1 + 2 * k] - 1j * x[2 + 2 * k]) * np.exp(-1j * w * t0) for k, (f, w) in enumerate(zip(freqs, omegas))}


# FIGURES

def mean(time, value, t0, t1):
    """Mean of value(t) over [t0, t1], exact for the piecewise-linear record."""
    t, v = _clip(np.asarray(time, dtype=float), np.asarray(value, dtype=float), t0, t1)
    return float(np.trapezoid(v, t) / (t1 - t0))


def gain_db(out_amplitude, in_amplitude):
    if not (out_amplitude > 0 and in_amplitude > 0):
        raise MeasureError(f"a gain needs two positive amplitudes, not {out_amplitude!r} and {in_amplitude!r}")
    return 20.0 * math.log10(out_amplitude / in_amplitude)


def tone_gains(time, vin, vout, freqs, start, stop, count=2):
    """Gain in dB at each of `freqs` over `count` adjacent windows ending with [start, stop], oldest first."""
    found = []
    for t0, t1 in windows(start, stop, count):
        a_in, a_out = tones(time, vin, freqs, t0, t1), tones(time, vout, freqs, t0, t1)
        found.append({f: gain_db(abs(a_out[f]), abs(a_in[f])) for f in freqs})
    return found


def rejection_db(passband_gain_db, other_gain_db):
    """How far a gain lies below the passband gain, in dB (positive when it is lower)."""
    return passband_gain_db - other_gain_db


def rej500_db(g_center_db, g_low_db, g_high_db):
    """Selectivity 500 kHz either side: the passband gain over each side's measured gain, the worse side."""
    return min(rejection_db(g_center_db, g_low_db), rejection_db(g_center_db, g_high_db))


def half_bandwidth(g_center_db, g_offset_db, offset_hz):
    """One side's 3 dB half-bandwidth from a first-order fit through the centre and one tone near the 3 dB point:
    |H(f0 + d)|^2 = |H(f0)|^2 / (1 + (d / b)^2), so b = d / sqrt(10^(drop/10) - 1)."""
    drop = g_center_db - g_offset_db
    if drop <= 0:
        raise MeasureError(f"the tone {offset_hz:g} Hz off centre is not below the centre ({drop:+.3f} dB)")
    if not 0.5 <= drop <= 9.0:
        raise MeasureError(f"the tone {offset_hz:g} Hz off centre is {drop:.2f} dB down: too far from the 3 dB point for a fit")
    return abs(offset_hz) / math.sqrt(10 ** (drop / 10.0) - 1.0)


def bandwidth(g_center_db, g_low_db, g_high_db, offset_hz):
    """Full 3 dB bandwidth: the sum of the two sides' half-bandwidths, each from its own first-order fit."""
    return half_bandwidth(g_center_db, g_low_db, offset_hz) + half_bandwidth(g_center_db, g_high_db, offset_hz)


# SETTLING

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


# BANDWIDTH FROM A STEP

def step_fit(time, value, carrier, others, t_step, t0, t1, shortest=0.25e-6, longest=25e-6):
    """The bandwidth from the time constant of the carrier's envelope after a step at t_step, read over [t0, t1].

    The carrier's complex amplitude is taken over a window of one common period of every tone (`tone`, exact over
    the record's points), slid from t0 to t1 one carrier period at a time. A steady tone adds a constant to it, and
    anything at a harmonic of the carrier whose envelope decays as exp(-(t - t_step) / tau) adds a term in
    exp(-(s - t_step) / tau) of the window's start s; the staircase's images and the side tones' own transients,
    which ring at the carrier, are of that kind. So c(s) = S + B exp(-(s - t_step) / tau), linear for each
    tau, and tau is the one of least residual from `shortest` to `longest` (a log grid, then golden section).
    The side tones' steady amplitudes come from the same form at the same tau.

    Returns {"tau", "bw_hz": 1 / (pi tau), "steady": {freq: complex amplitude, the carrier included, as from
    `tone`}, "transient": the carrier's decaying amplitude at t_step, "rms_residual"}. Refused besides bad input:
    a transient under half the steady carrier (too small a step), or a best tau at either end of the range."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the step record holds nan or inf, or its values do not match its time")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the step record's time does not increase")
    freqs = [float(carrier)] + [float(f) for f in others]
    if not (np.all(np.isfinite(freqs)) and min(freqs) > 0 and len(set(freqs)) == len(freqs)):
        raise MeasureError(f"a step fit needs distinct positive frequencies, not carrier {carrier!r} and {others!r}")
    if not (np.all(np.isfinite([t_step, t0, t1, shortest, longest])) and 0 < shortest < longest):
        raise MeasureError(f"bad times: step {t_step!r}, window {t0!r}..{t1!r}, tau range {shortest!r}..{longest!r}")
    if t0 < t_step:
        raise MeasureError(f"the window starts at {t0:.4g} s, before the step at {t_step:.4g} s")
    _clip(time, value, t0, t1)
    width = 1.0 / _common_frequency(freqs)
    # slide by whole carrier periods: a decaying harmonic's phase then repeats from one window to the next
    hop = 1.0 / freqs[0]
    starts = t0 + hop * np.arange(math.floor((t1 - t0 - width) / hop * (1 + 1e-12)) + 1)
    if starts.size < 4:
        raise MeasureError(f"the window {t0:.4g}..{t1:.4g} s holds too few slides of a {width:.4g} s window")
    found = np.array([[tone(time, value, f, s, s + width) for s in starts] for f in freqs])
    carrier_found = found[0]

    def solve(tau):
        basis = np.column_stack([np.ones(starts.size), np.exp(-(starts - t_step) / tau)])
        coef = np.linalg.lstsq(basis, carrier_found, rcond=None)[0]
        return coef, float(np.sum(np.abs(basis @ coef - carrier_found) ** 2))

    def misfit(log_tau):
        return solve(math.exp(log_tau))[1]

    level = mean(time, value, t0, t1)
    power = mean(time, (value - level) ** 2, t0, t1)
    if not np.mean(np.abs(carrier_found - carrier_found.mean()) ** 2) > 1e-8 * power:
        raise MeasureError("no decay to fit: the carrier's amplitude does not move over the window")
    grid = np.linspace(math.log(shortest), math.log(longest), 61)
    errors = [misfit(x) for x in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = misfit(a), misfit(b)
    while high - low > 1e-7:
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = misfit(a)
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = misfit(b)
    tau = math.exp(0.5 * (low + high))
    (steady, decay), residual = solve(tau)

    # B is the decaying envelope over a window: T times its mean, plus the conjugate's share at twice the carrier,
    # B = T f1 + conj(T) f2, solved for T
    omega = 2 * np.pi * freqs[0]
    f1 = tau / width * -math.expm1(-width / tau)
    f2 = np.exp(-2j * omega * t0) * -math.expm1(-width / tau) / (width * (1 / tau + 2j * omega))
    system = np.array([[f1 + f2.real, f2.imag], [f2.imag, f1 - f2.real]])
    transient = complex(*np.linalg.solve(system, [decay.real, decay.imag]))
    if not abs(transient) >= 0.5 * abs(steady):
        raise MeasureError(f"the step is too small to fit: its transient {abs(transient):.3g} is under half the "
                           f"steady carrier {abs(steady):.3g} (a residue, not a defined step)")
    if best in (0, grid.size - 1):
        raise MeasureError(f"the best tau lies at the edge of {shortest:.3g}..{longest:.3g} s: no decay to fit, "
                           "or one far outside the range")

    # side tones: a decaying harmonic of the carrier turns by -2 pi f hop from one window to the next
    amplitudes = {freqs[0]: steady}
    for f, row in zip(freqs[1:], found[1:]):
        basis = np.column_stack([np.ones(starts.size), np.exp(-(starts - t_step) / tau - 2j * np.pi * f * starts)])
        amplitudes[f] = np.linalg.lstsq(basis, row, rcond=None)[0][0]
    return {"tau": tau, "bw_hz": 1.0 / (math.pi * tau), "steady": amplitudes, "transient": transient,
            "rms_residual": math.sqrt(residual / starts.size)}


# PHASE ORDER

def rises(time, value, threshold):
    """Times at which value crosses the threshold upwards (a line high at the first point rises there)."""
    high = value > threshold
    index = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    v0, v1 = value[index - 1], value[index]
    t = time[index - 1] + (threshold - v0) / (v1 - v0) * (time[index] - time[index - 1])
    return ([float(time[0])] if high[0] else []) + list(t)


def phase_errors(time, enable, lines, threshold, slot, latency=2):
    """Phase-order violations in the eight phase lines, by kind (their sum is the figure):
      overlap  two lines or more above the threshold at once (once per episode)
      order    a rise, while enabled, of a line that is not the successor of the line that rose before it
      slot     a gclk slot with no rise (from the previous rise, or `latency` slots after enable rises, to the
               next rise or the end), or a rise less than half a slot after the previous one
      idle     a rise of any line while enable is low (with enable None it is low throughout)."""
    time = np.asarray(time, dtype=float)
    lines = [np.asarray(line, dtype=float) for line in lines]
    if len(lines) != 8:
        raise MeasureError(f"expected the eight phase lines, found {len(lines)}")
    if enable is not None:
        enable = np.asarray(enable, dtype=float)
    for vector in lines + ([enable] if enable is not None else []):
        if vector.shape != time.shape or not np.all(np.isfinite(vector)):
            raise MeasureError("a phase line does not match the time axis, or holds nan")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the phase record's time does not increase")
    if not (threshold > 0 and slot > 0 and latency >= 1):
        raise MeasureError(f"bad threshold {threshold!r}, slot {slot!r} or latency {latency!r}")

    counts = {"overlap": 0, "order": 0, "slot": 0, "idle": 0}
    high = np.array([line > threshold for line in lines])
    many = high.sum(axis=0) >= 2
    counts["overlap"] = int(many[0]) + int(np.sum(many[1:] & ~many[:-1]))

    # enabled stretches: [rise of enable, fall of enable or end of record]
    if enable is None:
        stretches = []
    else:
        starts = rises(time, enable, threshold)
        ends = [t for t in rises(time, -enable, -threshold) if t > time[0]]
        stretches = [(t, min([e for e in ends if e > t], default=float(time[-1]))) for t in starts]
        if not stretches:
            raise MeasureError("phase_en never rose")
    events = sorted((t, k) for k, line in enumerate(lines) for t in rises(time, line, threshold))
    counts["idle"] = sum(1 for t, _ in events if not any(a <= t <= b for a, b in stretches))

    for a, b in stretches:
        mine = [(t, k) for t, k in events if a <= t <= b]
        previous_time, previous_line = a + (latency - 1) * slot, None
        for t, k in mine:
            steps = round((t - previous_time) / slot)
            counts["slot"] += max(0, steps - 1) + (1 if steps < 1 and previous_line is not None else 0)
            if previous_line is not None and k != (previous_line + 1) % 8:
                counts["order"] += 1
            previous_time, previous_line = t, k
        counts["slot"] += max(0, math.floor((b - previous_time) / slot - 0.5))
    return counts
