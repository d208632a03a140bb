"""Tests of the project's measurement code (meas/navpf_meas.py): known answers tight enough to catch a factor
of 2, a swapped edge or sign; unequal values in both orders where it picks a worst; garbled input that must fail."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import navpf_meas as m  # noqa: E402


def uneven_time(stop, points, seed_name="uneven-grid"):
    """A non-uniform, increasing time grid like ngspice's (seeded by a readable name)."""
    rng = np.random.default_rng(sum(map(ord, seed_name)))
    steps = rng.uniform(0.2, 1.8, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time / time[-1] * stop


def test_tone_amplitude_and_phase_known():
    time = uneven_time(4e-6, 40000)
    value = 0.6 + 0.05 * np.cos(2 * np.pi * 2e6 * time - 0.3) + 0.01 * np.cos(2 * np.pi * 6e6 * time)
    t0, t1 = m.whole_window([2e6, 6e6], 1e-6, 4e-6)
    assert math.isclose(t1 - t0, 3e-6, rel_tol=1e-9)
    found = m.tone(time, value, 2e6, t0, t1)
    assert abs(abs(found) - 0.05) < 5e-5          # a factor of 2 (peak against peak-to-peak) fails
    assert abs(np.angle(found) - (-0.3)) < 2e-3   # sign of the phase
    assert abs(m.amplitude(time, value, 6e6, t0, t1) - 0.01) < 2e-5


def test_tone_refuses_partial_period_and_outside_window():
    time = np.linspace(0, 2e-6, 2001)
    value = np.sin(2 * np.pi * 2e6 * time)
    with pytest.raises(m.MeasureError):
        m.tone(time, value, 2e6, 0.0, 0.75e-6)      # 1.5 periods
    with pytest.raises(m.MeasureError):
        m.tone(time, value, 2e6, 1.5e-6, 2.5e-6)    # past the record


def test_whole_window_common_period_and_too_short():
    t0, t1 = m.whole_window([1.95e6, 2.05e6, 1.5e6, 2.5e6], 0.0, 45e-6)
    assert math.isclose(t1 - t0, 40e-6, rel_tol=1e-9)   # gcd 50 kHz: two periods of 20 us fit in 45 us
    assert t1 == 45e-6
    with pytest.raises(m.MeasureError):
        m.whole_window([1.95e6, 2.05e6], 0.0, 15e-6)


def test_gain_and_rejection_signs():
    assert math.isclose(m.gain_db(0.2, 0.1), 20 * math.log10(2), rel_tol=1e-12)
    assert m.gain_db(0.05, 0.1) < 0
    assert math.isclose(m.rejection_db(0.0, -52.0), 52.0)
    with pytest.raises(m.MeasureError):
        m.gain_db(0.0, 0.1)


def test_rej500_takes_the_worse_side_in_both_orders():
    assert m.rej500_db(0.0, -18.0, -20.0) == 18.0
    assert m.rej500_db(0.0, -20.0, -18.0) == 18.0
    assert m.rej500_db(1.0, -14.0, -20.0) == 15.0


def test_half_bandwidth_first_order_known():
    # A first-order side with b = 50 kHz: at d = 50 kHz it is 3.0103 dB down.
    b = 50e3
    drop = 10 * math.log10(1 + (50e3 / b) ** 2)
    assert math.isclose(m.half_bandwidth(0.0, -drop, 50e3), b, rel_tol=1e-9)
    # A narrower side (40 kHz) gives a larger drop at the same offset, and a smaller answer.
    drop40 = 10 * math.log10(1 + (50e3 / 40e3) ** 2)
    assert math.isclose(m.half_bandwidth(0.0, -drop40, 50e3), 40e3, rel_tol=1e-9)
    assert math.isclose(m.bandwidth(0.0, -drop, -drop40, 50e3), 90e3, rel_tol=1e-9)
    assert math.isclose(m.bandwidth(0.0, -drop40, -drop, 50e3), 90e3, rel_tol=1e-9)


def test_half_bandwidth_refuses_tones_far_from_3db():
    with pytest.raises(m.MeasureError):
        m.half_bandwidth(0.0, +0.1, 50e3)    # not below the centre
    with pytest.raises(m.MeasureError):
        m.half_bandwidth(0.0, -18.0, 500e3)  # far tone: a fit there corrupts the bandwidth


def test_settle_time_known_and_unsettled():
    time = np.linspace(0, 10e-6, 1001)
    env = 1.0 + 0.2 * np.exp(-time / 1e-6)  # within 1% once 0.2 e^(-t/tau) <= 0.01: t = tau ln 20
    found = m.settle_time(time, env, 1.0, 0.01, 0.0)
    assert abs(found - 1e-6 * math.log(20)) < 2e-8
    rising = 1.0 - 0.2 * np.exp(-time / 1e-6)  # approach from below: the same time
    assert abs(m.settle_time(time, rising, 1.0, 0.01, 0.0) - found) < 2e-8
    with pytest.raises(m.MeasureError):
        m.settle_time(time, 1.0 + 0.2 * np.exp(-time / 20e-6), 1.0, 0.01, 0.0)


def test_envelope_follows_a_step():
    time = np.linspace(0, 4e-6, 40001)
    amp = np.where(time < 2e-6, 0.1, 0.2)
    value = amp * np.sin(2 * np.pi * 2e6 * time)
    ends, amps = m.envelope(time, value, 2e6, 0.0, 4e-6)
    assert len(ends) == 8
    assert abs(amps[0] - 0.1) < 1e-3 and abs(amps[-1] - 0.2) < 1e-3


def test_read_table_good_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, (a, b) = m.read_table(good, 2)
    assert list(time) == [0, 1e-9] and list(b) == [2, 2.5]
    for name, text in (("short.txt", "0 1 0\n"), ("nan.txt", "0 nan 0 1\n"), ("word.txt", "0 x 0 1\n"), ("empty.txt", "")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_table(path, 2)
    with pytest.raises(m.MeasureError):
        m.read_table(tmp_path / "missing.txt", 2)
    back = tmp_path / "back.txt"
    back.write_text("0 1 0 1\n0 1 0 1\n")
    with pytest.raises(m.MeasureError):
        m.read_table(back, 2)
