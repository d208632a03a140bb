import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import navpf_meas as m  # noqa: E402

SLOT = 62.5e-9


def uneven_time(stop, points, seed_name="uneven-grid"):
    """A non-uniform, increasing time grid like ngspice's (seeded by a readable name)."""
    rng = np.random.default_rng(sum(map(ord, seed_name)))
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.2, 1.8, points))])
    return time / time[-1] * stop


def staircase(freq, periods, delay, edge):
    """Step k of each period holds cos(2 pi (k + 1/2) / 8) from k T/8 + delay on, with linear edges of `edge`
    centred on the step times. Fundamental: sinc(pi/8) sinc(pi f edge) cos(2 pi f (t - delay))."""
    period = 1.0 / freq
    time, value = [0.0], [math.cos(2 * math.pi * -0.5 / 8)]
    for p in range(periods):
        for k in range(8):
            at = p * period + k * period / 8 + delay
            time += [at - edge / 2, at + edge / 2]
            value += [math.cos(2 * math.pi * (k - 0.5) / 8), math.cos(2 * math.pi * (k + 0.5) / 8)]
    return np.array(time), np.array(value)


def test_staircase_fundamental_exact_where_a_64_point_grid_fails():
    f, delay, edge = 2e6, 3.3e-9, 1e-9
    time, value = staircase(f, 5, delay, edge)
    t0, t1 = 500e-9, 2000e-9
    expected = (math.sin(math.pi / 8) / (math.pi / 8) * math.sin(math.pi * f * edge) / (math.pi * f * edge)
                * np.exp(-2j * math.pi * f * delay))
    found = m.tone(time, value, f, t0, t1)
    assert abs(found - expected) < 1e-9                         # amplitude and phase (sign of the delay)
    grid = t0 + (t1 - t0) * np.arange(3 * 64) / (3 * 64)         # the former 64-point grid
    old = 2 * np.mean(np.interp(grid, time, value) * np.exp(-2j * np.pi * f * grid))
    assert abs(abs(old) / abs(expected) - 1) > 1e-4


def test_tone_amplitude_and_phase_on_an_uneven_grid():
    time = uneven_time(4e-6, 40000)
    value = 0.6 + 0.05 * np.cos(2 * np.pi * 2e6 * time - 0.3) + 0.01 * np.cos(2 * np.pi * 6e6 * time)
    t0, t1 = m.whole_window([2e6, 6e6], 1e-6, 4e-6)
    assert math.isclose(t1 - t0, 3e-6, rel_tol=1e-9)
    found = m.tone(time, value, 2e6, t0, t1)
    assert abs(found - 0.05 * np.exp(-0.3j)) < 1e-7
    assert abs(m.amplitude(time, value, 6e6, t0, t1) - 0.01) < 1e-7


def test_tones_fit_close_tones_over_part_of_their_common_period():
    time = uneven_time(28e-6, 200000, "band")
    freqs = [1.5e6, 1.9375e6, 2e6, 2.0625e6, 2.5e6]
    truth = {1.5e6: 0.002, 1.9375e6: 0.014, 2e6: 0.02 * np.exp(1j), 2.0625e6: 0.013j, 2.5e6: 0.003}
    value = 0.01 + sum(abs(a) * np.cos(2 * np.pi * f * time + np.angle(a)) for f, a in truth.items())
    found = m.tones(time, value, freqs, 20e-6, 28e-6)          # half of the 16 us common period
    assert all(abs(found[f] - truth[f]) < 1e-6 for f in freqs)
    whole = m.tones(time, value, [2e6], 20e-6, 21e-6)           # whole periods: the plain DFT
    assert abs(whole[2e6] - m.tone(time, value, 2e6, 20e-6, 21e-6)) < 1e-12
    with pytest.raises(m.MeasureError):
        m.tones(time, value, freqs, 27e-6, 28e-6)               # too short to tell 62.5 kHz apart


def test_tone_refuses_partial_period_and_outside_window():
    time = np.linspace(0, 2e-6, 2001)
    value = np.sin(2 * np.pi * 2e6 * time)
    with pytest.raises(m.MeasureError):
        m.tone(time, value, 2e6, 0.0, 0.75e-6)
    with pytest.raises(m.MeasureError):
        m.tone(time, value, 2e6, 1.5e-6, 2.5e-6)


def test_windows_and_whole_window():
    (a, b), (c, d) = m.windows(10e-6, 11e-6)
    assert np.allclose([a, b, c, d], [9e-6, 10e-6, 10e-6, 11e-6], rtol=1e-12, atol=0)
    t0, t1 = m.whole_window([1.95e6, 2.05e6, 1.5e6, 2.5e6], 0.0, 45e-6)
    assert math.isclose(t1 - t0, 40e-6, rel_tol=1e-9) and t1 == 45e-6
    with pytest.raises(m.MeasureError):
        m.whole_window([1.95e6, 2.05e6], 0.0, 15e-6)


def test_tone_gains_drift_sign():
    time = uneven_time(4e-6, 40000, "drift")
    vin = 0.1 * np.cos(2 * np.pi * 2e6 * time)
    vout = np.where(time < 3e-6, 0.05, 0.1) * np.cos(2 * np.pi * 2e6 * time)   # 6 dB more in the last window
    before, last = m.tone_gains(time, vin, vout, [2e6], 3e-6, 4e-6)
    assert abs(before[2e6] - 20 * math.log10(0.5)) < 1e-3 and abs(last[2e6]) < 1e-3


def test_mean_exact_on_a_ramp():
    time = np.array([0.0, 1e-6, 3e-6])
    assert math.isclose(m.mean(time, np.array([0.0, 1.0, 3.0]), 0.5e-6, 2e-6), 1.25, rel_tol=1e-12)
    assert math.isclose(m.mean(time, np.array([0.0, 1.0, 1.0]), 0.0, 2e-6), 0.75, rel_tol=1e-12)


def test_gain_rejection_and_worse_side():
    assert math.isclose(m.gain_db(0.2, 0.1), 20 * math.log10(2), rel_tol=1e-12)
    assert m.gain_db(0.05, 0.1) < 0
    assert math.isclose(m.rejection_db(0.0, -52.0), 52.0)
    assert m.rej500_db(0.0, -18.0, -20.0) == 18.0 and m.rej500_db(0.0, -20.0, -18.0) == 18.0
    with pytest.raises(m.MeasureError):
        m.gain_db(0.0, 0.1)


def test_half_bandwidth_first_order_known():
    drop50 = 10 * math.log10(2)
    drop40 = 10 * math.log10(1 + (50e3 / 40e3) ** 2)
    assert math.isclose(m.half_bandwidth(0.0, -drop50, 50e3), 50e3, rel_tol=1e-9)
    assert math.isclose(m.bandwidth(0.0, -drop50, -drop40, 50e3), 90e3, rel_tol=1e-9)
    assert math.isclose(m.bandwidth(0.0, -drop40, -drop50, 50e3), 90e3, rel_tol=1e-9)
    with pytest.raises(m.MeasureError):
        m.half_bandwidth(0.0, +0.1, 50e3)
    with pytest.raises(m.MeasureError):
        m.half_bandwidth(0.0, -18.0, 500e3)


def test_settle_time_known_and_unsettled():
    time = np.linspace(0, 10e-6, 1001)
    found = m.settle_time(time, 1.0 + 0.2 * np.exp(-time / 1e-6), 1.0, 0.01, 0.0)
    assert abs(found - 1e-6 * math.log(20)) < 2e-8
    assert abs(m.settle_time(time, 1.0 - 0.2 * np.exp(-time / 1e-6), 1.0, 0.01, 0.0) - found) < 2e-8
    with pytest.raises(m.MeasureError):
        m.settle_time(time, 1.0 + 0.2 * np.exp(-time / 20e-6), 1.0, 0.01, 0.0)


def test_envelope_follows_a_step():
    time = np.linspace(0, 4e-6, 40001)
    ends, amps = m.envelope(time, np.where(time < 2e-6, 0.1, 0.2) * np.sin(2 * np.pi * 2e6 * time), 2e6, 0.0, 4e-6)
    assert len(ends) == 8 and abs(amps[0] - 0.1) < 1e-3 and abs(amps[-1] - 0.2) < 1e-3


def test_read_table_good_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 2\n 1e-9 1.5 2.5\n")
    time, (a, b) = m.read_table(good, 2)
    assert list(time) == [0, 1e-9] and list(a) == [1, 1.5] and list(b) == [2, 2.5]
    for name, text in (("short", "0 1\n1 2\n"), ("pairs", "0 1 0 2\n1 1 1 2\n"), ("nan", "0 nan 1\n1 1 1\n"),
                       ("word", "0 x 1\n1 1 1\n"), ("empty", ""), ("back", "0 1 1\n0 1 1\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_table(tmp_path / name, 2)
    with pytest.raises(m.MeasureError):
        m.read_table(tmp_path / "missing.txt", 2)


def phase_record(order, enable_at=100e-9, first=2, high=50e-9, stretch=None, end=None):
    """phase_en rising at enable_at and the eight lines: order[i] (or None) rises in slot first + i after it,
    high for `high` seconds, 0.5 ns edges, 1.8 V; `stretch` = (i, extra) lengthens pulse i."""
    edge, top = 0.5e-9, 1.8
    end = end if end is not None else enable_at + (first + len(order)) * SLOT
    points = {0.0, end, enable_at, enable_at + edge}
    pulses = []
    for i, line in enumerate(order):
        if line is None:
            continue
        start = enable_at + (first + i) * SLOT
        stop = start + high + (stretch[1] if stretch and stretch[0] == i else 0)
        pulses.append((line, start, stop))
        points |= {start, start + edge, stop, stop + edge}
    time = np.array(sorted(points))
    enable = np.interp(time, [0, enable_at, enable_at + edge, 1], [0, 0, top, top])
    lines = [np.zeros_like(time) for _ in range(8)]
    for line, start, stop in pulses:
        lines[line] = lines[line] + np.interp(time, [0, start, start + edge, stop, stop + edge, 1], [0, 0, top, top, 0, 0])
    return time, enable, lines


def count(order, **options):
    time, enable, lines = phase_record(order, **options)
    return m.phase_errors(time, enable, lines, 0.9, SLOT)


def test_phase_errors_known_sequences():
    good = [k % 8 for k in range(20)]
    assert sum(count(good).values()) == 0
    slipped = good[:4] + good[5:]                      # p4 skipped, p5 in its slot
    assert count(slipped) == {"overlap": 0, "order": 1, "slot": 0, "idle": 0}
    swapped = good[:4] + [5, 4] + good[6:]
    assert count(swapped)["order"] == 3 and sum(count(swapped).values()) == 3
    assert count(good, stretch=(3, 20e-9)) == {"overlap": 1, "order": 0, "slot": 0, "idle": 0}
    missing = good[:4] + [None] + good[5:]
    assert count(missing) == {"overlap": 0, "order": 1, "slot": 1, "idle": 0}
    stopped = good[:10]
    assert count(stopped, end=100e-9 + 15.2 * SLOT)["slot"] == 3   # slots 12, 13 and 14 are empty
    assert count(good, first=5)["slot"] == 3                        # three slots late after phase_en


def test_phase_errors_idle_lines():
    time, enable, lines = phase_record([])
    assert sum(m.phase_errors(time, None, lines, 0.9, SLOT).values()) == 0
    time, enable, lines = phase_record([None, None, 6])
    assert m.phase_errors(time, None, lines, 0.9, SLOT)["idle"] == 1
    time, enable, lines = phase_record([0, 1, 2], enable_at=400e-9, first=-4)   # lines before phase_en
    assert m.phase_errors(time, enable, lines, 0.9, SLOT)["idle"] == 3


def test_phase_errors_refuse_garbled_input():
    time, enable, lines = phase_record([0, 1, 2, 3])
    with pytest.raises(m.MeasureError):
        m.phase_errors(time, enable, lines[:7], 0.9, SLOT)
    with pytest.raises(m.MeasureError):
        m.phase_errors(time, enable, lines[:7] + [lines[7][:-1]], 0.9, SLOT)
    bad = [line.copy() for line in lines]
    bad[2][3] = np.nan
    with pytest.raises(m.MeasureError):
        m.phase_errors(time, enable, bad, 0.9, SLOT)
    with pytest.raises(m.MeasureError):
        m.phase_errors(time, np.zeros_like(time), lines, 0.9, SLOT)   # phase_en never rose
    with pytest.raises(m.MeasureError):
        m.phase_errors(time, enable, lines, 0.9, 0.0)


STEP_AT = 5.5e-6
CARRIER = 2e6
SIDE_TONES = {1.5e6: 0.012 * np.exp(0.7j), 2.5e6: 0.007 * np.exp(-2.1j)}
STEP_CARRIER = 0.1 * np.exp(-1.1j)
BAND_FIT = (6e-6, 11e-6)


def cosine(time, freq, amplitude):
    return abs(amplitude) * np.cos(2 * np.pi * freq * time + np.angle(amplitude))


def step_record(tau, envelope="on", carrier=STEP_CARRIER, seed_name="step", points=12000):
    """The band run's output: steady tones at 1.5 and 2.5 MHz, and the 2 MHz carrier with its staircase content
    (-50 dBc at 6 and 10 MHz, a seventh and a ninth of it at 14 and 18 MHz), all scaled by an envelope that steps
    at STEP_AT with time constant tau: on, off, a 2% residue, or still (no step)."""
    time = uneven_time(11e-6, points, seed_name)
    decay = np.exp(-np.maximum(time - STEP_AT, 0) / tau)
    scale = {"on": np.where(time < STEP_AT, 0.0, 1 - decay), "off": decay, "residue": 1 - 0.02 * decay,
             "still": np.ones_like(time)}[envelope]
    harmonic = 10 ** (-50 / 20)
    value = 0.9 + sum(cosine(time, f, a) for f, a in SIDE_TONES.items())
    value += scale * (cosine(time, CARRIER, carrier)
                      + cosine(time, 3 * CARRIER, harmonic * carrier * np.exp(0.4j))
                      + cosine(time, 5 * CARRIER, harmonic * carrier * np.exp(-1.2j))
                      + cosine(time, 7 * CARRIER, carrier / 7 * np.exp(0.3j))
                      + cosine(time, 9 * CARRIER, carrier / 9 * np.exp(2.0j)))
    return time, value


def fit(record, window=BAND_FIT):
    return m.step_fit(*record, CARRIER, list(SIDE_TONES), STEP_AT, *window)


def test_step_fit_known_tau_amplitudes_and_phases():
    tau = 3.2e-6
    record = step_record(tau)
    found = fit(record)
    assert abs(found["tau"] / tau - 1) < 3e-3
    assert abs(found["bw_hz"] * math.pi * tau - 1) < 3e-3           # 1 / (pi tau), not 1 / (2 pi tau)
    for f, a in SIDE_TONES.items():
        assert abs(found["steady"][f] - a) < 3e-3 * abs(a)          # amplitude and phase (sign of the sine)
    assert abs(found["steady"][CARRIER] - STEP_CARRIER) < 3e-3 * abs(STEP_CARRIER)
    assert abs(found["transient"] + STEP_CARRIER) < 1e-2 * abs(STEP_CARRIER)
    assert found["rms_residual"] < 1e-4 * abs(STEP_CARRIER)        # the staircase's images fit the same form
    late = fit(record, (7.5e-6, 11e-6))                             # the transient extrapolates back to the step
    assert abs(late["tau"] / tau - 1) < 3e-3
    assert abs(late["transient"] + STEP_CARRIER) < 1e-2 * abs(STEP_CARRIER)


def test_step_fit_step_down():
    tau = 3.2e-6
    found = fit(step_record(tau, "off", seed_name="down"), (6.13e-6, 10.9e-6))   # no whole number of periods
    assert abs(found["tau"] / tau - 1) < 3e-3
    assert abs(found["steady"][CARRIER]) < 1e-3 * abs(STEP_CARRIER)
    assert abs(found["transient"] - STEP_CARRIER) < 1e-2 * abs(STEP_CARRIER)


def test_step_fit_follows_tau_across_the_band():
    for tau in (2.5e-6, 4.5e-6, 1 / (math.pi * 300e3), 1 / (math.pi * 40e3)):
        found = fit(step_record(tau, seed_name=f"tau {tau:.3g}"))
        assert abs(found["tau"] / tau - 1) < 3e-3, tau


def test_step_fit_exact_over_the_records_points():
    time, value = step_record(3.2e-6, points=2200)                   # about 5 ns apart
    middle = 0.5 * (time[:-1] + time[1:])
    finer = np.sort(np.concatenate([time, middle]))                   # the same piecewise-linear record
    coarse, fine = fit((time, value)), fit((finer, np.interp(finer, time, value)))
    assert abs(coarse["tau"] / fine["tau"] - 1) < 1e-5                # the least-squares solve's rounding
    assert abs(coarse["steady"][CARRIER] - fine["steady"][CARRIER]) < 1e-6 * abs(STEP_CARRIER)


def test_step_fit_refuses_a_residue_and_no_decay():
    with pytest.raises(m.MeasureError, match="too small"):
        fit(step_record(3.2e-6, "residue", seed_name="residue"))
    with pytest.raises(m.MeasureError, match="no decay"):
        fit(step_record(3.2e-6, "still", seed_name="still"))        # steady tones, carrier included
    with pytest.raises(m.MeasureError, match="no decay"):
        fit(step_record(3.2e-6, "still", carrier=0.0, seed_name="still"))
    with pytest.raises(m.MeasureError, match="edge"):
        fit(step_record(100e-6, seed_name="slow"))                  # far outside the range


def test_step_fit_refuses_garbled_input():
    time, value = step_record(3.2e-6, points=4000)
    for garble in (np.nan, np.inf):
        bad = value.copy()
        bad[1234] = garble
        with pytest.raises(m.MeasureError, match="nan or inf"):
            fit((time, bad))
    with pytest.raises(m.MeasureError, match="do not match"):
        fit((time, value[:-1]))
    with pytest.raises(m.MeasureError, match="outside the record"):
        fit((time, value), (6e-6, 12e-6))
    with pytest.raises(m.MeasureError, match="before the step"):
        fit((time, value), (5e-6, 11e-6))
    with pytest.raises(m.MeasureError, match="empty"):
        fit((time, value), (8e-6, 8e-6))
    for carrier, others in ((CARRIER, [1.5e6, CARRIER]), (-CARRIER, [1.5e6]), (CARRIER, [0.0]), (np.nan, [])):
        with pytest.raises(m.MeasureError, match="distinct positive"):
            m.step_fit(time, value, carrier, others, STEP_AT, *BAND_FIT)


def test_step_fit_takes_an_earlier_ringing_at_the_carrier_into_the_transient():
    tau = 3.2e-6
    time, value = step_record(tau, seed_name="ringing")
    ringing = 0.03 * np.exp(0.9j) * np.exp(STEP_AT / tau)              # 30 mV at the step, of another phase
    value = value + np.exp(-time / tau) * cosine(time, CARRIER, ringing)
    found = fit((time, value))
    assert abs(found["tau"] / tau - 1) < 3e-3
    assert abs(found["steady"][CARRIER] - STEP_CARRIER) < 3e-3 * abs(STEP_CARRIER)
    expected = -STEP_CARRIER + 0.03 * np.exp(0.9j)
    assert abs(found["transient"] - expected) < 1e-2 * abs(STEP_CARRIER)
