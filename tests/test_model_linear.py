"""Linearised loop tests."""

import dataclasses
import math

import numpy as np
import pytest

from model.blocks import Filter, Pump, Ring, RingDynamics, RingSlow, Tune
from model.linear import LinearLoop, linearise, lock_vi, worse_directions
from model.loop import LoopParams
from model.ring import BandLaw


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
    assert loop.beta == pytest.approx(0.23, rel=0.03)
    assert 3.5e6 < loop.unity_gain_hz() < 6e6
    assert 50 < loop.phase_margin_deg() < 70
    assert lock_vi(params, 0, 16) is None


def pulse_params(up_gain, down_gain, slow=RingSlow(dynamic=1.3, settled=1.0)):
    """Ring with f proportional to I, pumps of 20 and 10 uA DC, no ripple pole or ring lag.

    Each gain is (cp_int, cp_prop), the same at every Vi.
    """
    law = BandLaw([200e-6, 600e-6], [1.5e9, 4.5e9])
    params = LoopParams.typical()

    def pump(current, up, down):
        return dataclasses.replace(Pump.flat(current, 400e-6), lock_vi=(0.3, 0.9),
                                   lock_charge=(0.0, 0.0), up_gain=(up, up),
                                   down_gain=(down, down))

    return dataclasses.replace(
        params, ring=Ring([law] * 16), dynamics=None, slow=slow,
        tune=Tune((400e-6 - 0.6 * 0.2e-3, 0.2e-3), 0.5e-3),
        integral_pump=pump(10e-6, up_gain[0], down_gain[0]),
        proportional_pump=pump(20e-6, up_gain[1], down_gain[1]),
        filter=Filter(rp=10e3, cp=0.0, ci=3e-12, vrefp=0.6), f_ref=1e15)


def expected_crossover(ii, ip, ring_gain):
    return closed_forms(second_order(ring_gain=ring_gain, ii=ii, ip=ip))[0]


def test_bandwidth_follows_the_pulse_gains_and_the_dynamic_ring_gain():
    params = pulse_params((1.5, 1.2), (2.0, 1.8))
    law_gain = 3e9 / 400e-6
    high, low = worse_directions(params, 6, 24, 0.6)
    assert (high.direction, low.direction) == ("down", "up")
    assert high.unity_gain_hz() == pytest.approx(
        expected_crossover(20e-6, 36e-6, 1.3 * law_gain), rel=2e-3)
    assert low.unity_gain_hz() == pytest.approx(
        expected_crossover(15e-6, 24e-6, 1.3 * law_gain), rel=2e-3)

    # The DC form takes the DC currents and the settled slope
    dc = linearise(params, 6, 24, 0.6)
    assert dc.unity_gain_hz() == pytest.approx(expected_crossover(10e-6, 20e-6, law_gain),
                                               rel=1e-6)
    assert high.unity_gain_hz() > 2 * dc.unity_gain_hz()


def test_worse_direction_in_both_orders():
    up_first = worse_directions(pulse_params((2.0, 2.2), (1.1, 1.3)), 6, 24, 0.6)
    down_first = worse_directions(pulse_params((1.1, 1.3), (2.0, 2.2)), 6, 24, 0.6)
    assert [loop.direction for loop in up_first] == ["up", "down"]
    assert [loop.direction for loop in down_first] == ["down", "up"]
    for one, other in zip(up_first, down_first):
        assert one.unity_gain_hz() == pytest.approx(other.unity_gain_hz(), rel=1e-9)
    assert up_first[0].phase_margin_deg() != pytest.approx(up_first[1].phase_margin_deg(),
                                                           abs=0.1)


def test_ring_slow_term_is_a_pole_zero_pair():
    slow = RingSlow(dynamic=1.3, settled=0.9, tau=30e-6)
    assert slow.factor(0.0) == pytest.approx(0.9)
    assert abs(slow.factor(1e9)) == pytest.approx(1.3, rel=1e-6)
    pole = 1 / (2 * math.pi * 30e-6)
    assert slow.factor(pole) == pytest.approx(0.9 + 0.4j / (1 + 1j))
    assert slow.lift == pytest.approx(1.3 / 0.9)

    # Settled below the pole and dynamic above it, scaled by the law's slope
    params = pulse_params((1.0, 1.0), (1.0, 1.0), slow)
    loop = linearise(params, 6, 24, 0.6, "up")
    assert loop.ring_gain == pytest.approx(0.9 * 3e9 / 400e-6)
    assert loop.ring_gain_high == pytest.approx(1.3 * 3e9 / 400e-6)
    assert loop.unity_gain_hz() == pytest.approx(
        expected_crossover(10e-6, 20e-6, 1.3 * 3e9 / 400e-6), rel=2e-3)


@pytest.mark.parametrize("change", ["no table", "short", "nan", "negative", "order", "no slow",
                                    "direction"])
def test_pulse_form_rejects_a_bad_table(change):
    params = pulse_params((1.5, 1.5), (2.0, 2.0))
    pump = params.integral_pump
    direction = "up"
    if change == "no table":
        pump = dataclasses.replace(pump, up_gain=(), down_gain=())
    elif change == "short":
        pump = dataclasses.replace(pump, down_gain=(2.0,))
    elif change == "nan":
        pump = dataclasses.replace(pump, up_gain=(1.5, math.nan))
    elif change == "negative":
        pump = dataclasses.replace(pump, down_gain=(2.0, -2.0))
    elif change == "order":
        pump = dataclasses.replace(pump, lock_vi=(0.9, 0.3))
    elif change == "no slow":
        params = dataclasses.replace(params, slow=None)
    else:
        direction = "sideways"
    params = dataclasses.replace(params, integral_pump=pump)
    with pytest.raises(ValueError):
        linearise(params, 6, 24, 0.6, direction)


@pytest.mark.parametrize("values", [dict(dynamic=math.nan), dict(settled=0.0),
                                    dict(tau=-1e-6), dict(dynamic=None)])
def test_ring_slow_term_rejects_garbage(values):
    with pytest.raises(ValueError):
        RingSlow(**values)
