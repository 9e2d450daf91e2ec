"""Linearised loop tests."""

import math

import numpy as np
import pytest

from model.blocks import RingDynamics
from model.linear import LinearLoop, linearise, lock_vi
from model.loop import LoopParams


def second_order(**changes):
    """Type-II loop with no ripple pole, no ring lag and a negligible sampling delay."""
    values = dict(ring_gain=3e9 / 400e-6, n=24, ip=20e-6, ii=10e-6, gp=0.5e-3, gi=0.2e-3,
                  rp=10e3, cp=0.0, ci=3e-12, f_ref=1e15)
    values.update(changes)
    return LinearLoop(**values)


def closed_forms(loop):
    w_p = loop.ring_gain * loop.ip * loop.gp * loop.rp / loop.n
    w_z = loop.ii * loop.gi / (loop.ci * loop.ip * loop.gp * loop.rp)
    w_c = math.sqrt((w_p ** 2 + math.sqrt(w_p ** 4 + 4 * w_p ** 2 * w_z ** 2)) / 2)
    margin = math.degrees(math.atan(w_c / w_z))
    w_n = math.sqrt(w_p * w_z)
    zeta = w_p / (2 * w_n)
    a = 1 + 2 * zeta ** 2
    w_3db = w_n * math.sqrt(a + math.sqrt(a * a + 1))
    return w_c / (2 * math.pi), margin, w_3db / (2 * math.pi)


def test_second_order_crossover_margin_and_3db():
    loop = second_order()
    f_c, margin, f_3db = closed_forms(loop)
    assert 1e6 < f_c < 20e6
    assert loop.unity_gain_hz() == pytest.approx(f_c, rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.01)
    assert loop.bandwidth_3db_hz() == pytest.approx(f_3db, rel=1e-5)


def test_second_order_tracks_its_gain():
    f_c, margin, _ = closed_forms(second_order())
    doubled = second_order(ip=40e-6, ii=20e-6)
    assert doubled.unity_gain_hz() == pytest.approx(closed_forms(doubled)[0], rel=1e-6)
    assert doubled.unity_gain_hz() > 1.8 * f_c
    assert doubled.phase_margin_deg() > margin


def test_sampling_delay_and_ripple_pole_take_phase():
    loop = second_order()
    f_c = loop.unity_gain_hz()
    delayed = second_order(f_ref=125e6)
    expected = 360 * delayed.unity_gain_hz() / (2 * 125e6)
    assert loop.phase_margin_deg() - delayed.phase_margin_deg() == pytest.approx(expected, rel=0.02)

    # The pole is in the proportional path alone
    rippled = second_order(cp=0.5e-12)
    w_c = 2 * math.pi * rippled.unity_gain_hz()
    w_z = 2 * math.pi * rippled.zero_hz
    ratio = w_c * 10e3 * 0.5e-12
    paths = complex(1 / (1 + ratio ** 2), -ratio / (1 + ratio ** 2) - w_z / w_c)
    margin = 90 + math.degrees(math.atan2(paths.imag, paths.real))
    assert rippled.phase_margin_deg() == pytest.approx(margin, abs=0.01)
    assert rippled.ripple_pole_hz == pytest.approx(1 / (2 * math.pi * 5e-9))


def test_margin_past_minus_180_reads_negative():
    loop = second_order()
    _, margin, _ = closed_forms(loop)
    slow = second_order(f_ref=8e6)
    expected = margin - 360 * slow.unity_gain_hz() / (2 * 8e6)
    assert expected < -20
    assert slow.phase_margin_deg() == pytest.approx(expected, abs=0.5)


def test_ring_lag_takes_phase():
    lag = RingDynamics.from_response(50e6, 34.0)
    assert -math.degrees(np.angle(lag.response(50e6))) == pytest.approx(34.0, abs=1e-9)
    loop = second_order()
    lagged = second_order(dynamics=lag)
    assert lagged.phase_margin_deg() < loop.phase_margin_deg() - 2


def test_dynamics_fit_with_gain():
    true = RingDynamics(tau=3e-9, direct=0.3)
    response = true.response(50e6)
    fit = RingDynamics.from_response(50e6, -math.degrees(np.angle(response)), abs(response))
    assert fit.tau == pytest.approx(3e-9, rel=1e-9)
    assert fit.direct == pytest.approx(0.3, abs=1e-9)
    with pytest.raises(ValueError):
        RingDynamics.from_response(50e6, -10.0)


def test_pole_and_delay_from_two_lags():
    true = RingDynamics(tau=2e-9, delay=1.5e-9)
    lags = [-math.degrees(np.angle(true.response(f))) for f in (50e6, 100e6)]
    fit = RingDynamics.from_two_lags((50e6, 100e6), lags)
    assert fit.tau == pytest.approx(2e-9, rel=1e-6)
    assert fit.delay == pytest.approx(1.5e-9, rel=1e-6)
    assert fit.lag_time == pytest.approx(3.5e-9, rel=1e-6)
    with pytest.raises(ValueError):
        RingDynamics.from_two_lags((50e6, 100e6), (40.0, 30.0))


def test_unity_gain_out_of_range_raises():
    with pytest.raises(ValueError):
        second_order(ip=1e-15, ii=1e-15).unity_gain_hz()


def test_typical_loop_is_near_its_design():
    params = LoopParams.typical()
    vi = lock_vi(params, 6, 24)
    assert 0.62 < vi < 0.68
    loop = linearise(params, 6, 24, vi)
    assert loop.beta == pytest.approx(0.19, rel=0.03)
    assert 3.5e6 < loop.unity_gain_hz() < 6e6
    assert 50 < loop.phase_margin_deg() < 70
    assert lock_vi(params, 0, 16) is None
