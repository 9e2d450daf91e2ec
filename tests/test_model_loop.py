"""Edge-by-edge loop tests."""

import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model.blocks import Divider, Filter, Pfd, Preset, Pump, Ring, RingDynamics, RingSlow, Tune
from model.loop import Loop, LoopParams
from model.ring import BandLaw

F_REF = 125e6
N = 24
I_LOCK = 400e-6


def linear_params(gp=0.4e-3, ip=20e-6, ii=0.0, gi=0.0, preset_tau=3e-9, reset_delay=0.0):
    """A ring with f proportional to I that runs at N f_ref with Vi at 0.6 V and Vp at vrefp."""
    law = BandLaw([0.5 * I_LOCK, 1.5 * I_LOCK], [0.5 * N * F_REF, 1.5 * N * F_REF])
    return LoopParams(
        ring=Ring([law] * 16),
        dynamics=RingDynamics(),
        tune=Tune((I_LOCK - 0.6 * gi, gi), gp),
        proportional_pump=Pump.flat(ip, I_LOCK),
        integral_pump=Pump.flat(ii, I_LOCK),
        filter=Filter(rp=10e3, cp=0.1e-15, ci=3e-12, vrefp=0.6),
        pfd=Pfd(reset_delay=reset_delay, window_lead=45e-12, window_lag=45e-12),
        divider=Divider(extra_cycles=0.0, delay=0.0),
        preset=Preset(voltage=0.6, tau=preset_tau),
    )


def released(params, **state):
    loop = Loop(params, **state)
    loop.reference_cycle(band=8, n=N, loop_en=False, preset=False, div_hold=True)
    return loop


def closed(loop, cycles):
    return [loop.reference_cycle(band=8, n=N, loop_en=True, preset=False, div_hold=False)
            for _ in range(cycles)]


def test_locked_loop_stays_put():
    loop = released(linear_params())
    results = closed(loop, 6)
    assert results[0].fb_edges == 0
    for result in results[1:]:
        assert result.fb_edges == 1
        assert abs(result.phase_error_s) < 1e-15
        assert result.ring_cycles == pytest.approx(N, abs=1e-9)
        assert not (result.up_late or result.dn_late)


def test_phase_step_decays_geometrically():
    # Each DN pulse moves the next edge back by Gp Rp Ip / I of its width
    params = linear_params()
    share = 0.4e-3 * 10e3 * 20e-6 / I_LOCK
    loop = released(params)
    closed(loop, 3)
    loop.step_reference_phase(200e-12)
    errors = [r.phase_error_s for r in closed(loop, 12)][1:]
    expected = [-200e-12 * (1 - share) ** k for k in range(11)]
    assert errors == pytest.approx(expected, rel=1e-3)

    # Below 50 ps from the seventh comparison on
    first = next(k for k, e in enumerate(errors) if abs(e) < 50e-12)
    assert first == math.ceil(math.log(50 / 200) / math.log(1 - share)) == 7


def test_late_feedback_is_pulled_in():
    # The UP pulse speeds the ring before the late edge arrives
    loop = released(linear_params())
    closed(loop, 3)
    loop.step_reference_phase(-200e-12)
    errors = [r.phase_error_s for r in closed(loop, 8)][1:]
    assert errors[0] == pytest.approx(200e-12 / 1.2, rel=2e-3)
    assert 0 < errors[-1] < 0.5 * errors[0]


def test_window_flags():
    loop = released(linear_params(gp=0.0))
    closed(loop, 2)
    loop.step_reference_phase(-60e-12)
    late = closed(loop, 2)[-1]
    assert late.up_late and not late.dn_late
    assert late.phase_error_s == pytest.approx(60e-12, rel=1e-6)
    loop.step_reference_phase(120e-12)
    early = closed(loop, 2)[-1]
    assert early.dn_late and not early.up_late
    assert early.phase_error_s == pytest.approx(-60e-12, rel=1e-6)
    loop.step_reference_phase(-30e-12)
    inside = closed(loop, 2)[-1]
    assert not (inside.up_late or inside.dn_late)


def test_feedback_edges_follow_an_exponential_ramp():
    # Vi relaxes from 0.5 V to the preset, so f = f_lock (1 + k exp(-t / tau))
    tau = 100e-9
    gi = 0.2e-3
    params = linear_params(gi=gi, preset_tau=tau)
    loop = Loop(params, vi=0.5)
    k = gi * (0.5 - 0.6) / I_LOCK
    f_lock = N * F_REF

    def cycles(t):
        return f_lock * (t + k * tau * (1 - math.exp(-t / tau)))

    runs = [loop.reference_cycle(band=8, n=N, loop_en=False, preset=True, div_hold=False)
            for _ in range(8)]
    expected = [brentq(lambda t: cycles(t) - N * j, 0, 1e-6, xtol=1e-18) for j in range(1, 8)]
    assert loop.feedback_times == pytest.approx(expected, abs=0.05e-12)
    assert sum(r.ring_cycles for r in runs) == pytest.approx(cycles(8 / F_REF), abs=1e-6)
    assert expected[-1] - expected[0] > 6 / F_REF


def test_divider_latency_and_delay():
    params = linear_params()
    params.divider = Divider(extra_cycles=1.5, delay=100e-12)
    loop = released(params)
    for _ in range(3):
        loop.reference_cycle(band=8, n=N, loop_en=False, preset=False, div_hold=False)
    first = (N + 1.5) / (N * F_REF) + 100e-12
    assert loop.feedback_times[0] == pytest.approx(8e-9 + first, abs=1e-15)
    assert loop.feedback_times[1] - loop.feedback_times[0] == pytest.approx(1 / F_REF, abs=1e-15)


def test_hold_stops_edges_and_dead_ring_counts_nothing():
    loop = released(linear_params())
    results = closed(loop, 3)
    held = loop.reference_cycle(band=8, n=N, loop_en=True, preset=False, div_hold=True)
    assert held.fb_edges == 0 and math.isnan(held.phase_error_s)
    assert held.ring_cycles == pytest.approx(N, abs=1e-6)
    loop.ring_scale = 0.0
    dead = loop.reference_cycle(band=8, n=N, loop_en=False, preset=True, div_hold=True)
    assert dead.ring_cycles == 0 and dead.frequency_hz == 0
    assert results[-1].fb_edges == 1


def test_ring_scale_and_band():
    params = LoopParams.typical()
    loop = Loop(params, band=6)
    held = dict(n=N, loop_en=False, preset=True, div_hold=True)
    fast = loop.reference_cycle(band=5, **held).ring_cycles
    slow = loop.reference_cycle(band=6, **held).ring_cycles
    assert fast > slow
    loop.ring_scale = 0.92
    assert loop.reference_cycle(band=6, **held).ring_cycles == pytest.approx(0.92 * slow, rel=1e-9)


def test_typical_loop_locks_at_24():
    params = LoopParams.typical()
    loop = Loop(params, band=6)
    loop.reference_cycle(band=6, n=N, loop_en=False, preset=True, div_hold=True)
    results = [loop.reference_cycle(band=6, n=N, loop_en=True, preset=False, div_hold=False)
               for _ in range(150)]
    # The divider's first edge after release comes 1.6 ring cycles before N
    assert results[1].phase_error_s < -150e-12
    assert np.mean([r.ring_cycles for r in results[-16:]]) == pytest.approx(N, abs=1e-3)

    # The integral pump's net charge at zero error is positive, so the feedback leads until
    # the DN pulse cancels it
    pump = params.integral_pump
    charge = np.interp(loop.vi, pump.lock_vi, pump.lock_charge)
    _, down = pump.currents(loop.vi, params.tune.dc(loop.vi), loop.vi)
    offset = -charge / down
    assert offset == pytest.approx(-9.68e-12, abs=0.1e-12)
    assert [r.phase_error_s for r in results[-16:]] == pytest.approx([offset] * 16, abs=1.5e-12)


def test_params_must_be_whole():
    with pytest.raises(TypeError):
        LoopParams(ring=None)


def with_lock_charge(pump, charge):
    return dataclasses.replace(pump, lock_vi=(0.3, 0.9), lock_charge=(charge, charge))


def resting_error(params, cycles):
    loop = released(params)
    return closed(loop, cycles)[-1].phase_error_s


def test_integral_lock_charge_sets_the_resting_error():
    # A DN-ward charge of 0.5 fC a cycle is balanced by UP alone for 50 ps, so feedback lags
    params = linear_params(ii=10e-6, gi=0.2e-3, reset_delay=100e-12)
    assert abs(resting_error(params, 300)) < 0.1e-12
    params.integral_pump = with_lock_charge(params.integral_pump, -0.5e-15)
    assert resting_error(params, 300) == pytest.approx(50e-12, abs=1e-12)
    params.integral_pump = with_lock_charge(params.integral_pump, 0.3e-15)
    assert resting_error(params, 300) == pytest.approx(-30e-12, abs=1e-12)


def test_proportional_lock_charge_sets_the_resting_error():
    # With no integral path Vp must average vrefp, so Ip e cancels the charge
    params = linear_params(reset_delay=100e-12)
    params.filter = dataclasses.replace(params.filter, cp=0.5e-12)
    params.proportional_pump = with_lock_charge(params.proportional_pump, 0.4e-15)
    assert resting_error(params, 200) == pytest.approx(-20e-12, abs=0.5e-12)


def test_lock_charge_replaces_the_overlap_charge():
    # Unequal DC currents over the overlap give no extra charge once the table is set
    pump = Pump((0.0, 1.2), (12e-6, 12e-6), (10e-6, 10e-6), (I_LOCK, I_LOCK))
    assert pump.offset_charge(0.6, 12e-6, 10e-6, 200e-12) == 0.0
    pump = with_lock_charge(pump, -0.1e-15)
    assert pump.offset_charge(0.6, 12e-6, 10e-6, 200e-12) == pytest.approx(-0.5e-15)
    assert pump.offset_charge(0.6, 10e-6, 12e-6, 200e-12) == pytest.approx(0.3e-15)
    with pytest.raises(ValueError):
        dataclasses.replace(pump, lock_charge=(1e-15,)).offset_charge(0.6, 0, 0, 0)


def test_pulse_gains_scale_the_loop_currents():
    pump = Pump((0.0, 1.2), (12e-6, 12e-6), (10e-6, 10e-6), (I_LOCK, I_LOCK))
    pump = dataclasses.replace(pump, lock_vi=(0.3, 0.9), lock_charge=(0.0, 0.0),
                               up_gain=(1.5, 2.5), down_gain=(2.0, 2.0))
    assert pump.currents(0.6, I_LOCK) == pytest.approx((12e-6, 10e-6))
    assert pump.currents(0.6, I_LOCK, vi=0.6) == pytest.approx((24e-6, 20e-6))
    with pytest.raises(ValueError):
        dataclasses.replace(pump, down_gain=(2.0,)).currents(0.6, I_LOCK, vi=0.6)


def test_up_gain_sets_the_resting_error():
    # UP pulses at twice the DC current balance -0.5 fC in 25 ps
    params = linear_params(ii=10e-6, gi=0.2e-3, reset_delay=100e-12)
    params.integral_pump = dataclasses.replace(
        with_lock_charge(params.integral_pump, -0.5e-15), up_gain=(2.0, 2.0),
        down_gain=(1.0, 1.0))
    assert resting_error(params, 300) == pytest.approx(25e-12, abs=1e-12)


def test_phase_step_decays_at_the_dynamic_ring_gain():
    # The ring follows the pulse at 1.5 times the law's slope, so each pulse removes 0.3
    share = 1.5 * 0.4e-3 * 10e3 * 20e-6 / I_LOCK
    params = dataclasses.replace(linear_params(), slow=RingSlow(dynamic=1.5, settled=1.0))
    loop = released(params)
    closed(loop, 3)
    loop.step_reference_phase(200e-12)
    errors = [r.phase_error_s for r in closed(loop, 12)][1:]
    expected = [-200e-12 * (1 - share) ** k for k in range(11)]
    # The settled part follows each pulse a little, by 0.05 ps over these cycles
    assert errors == pytest.approx(expected, rel=2e-3, abs=0.1e-12)


@pytest.mark.parametrize("step, gain", [(200e-12, 2.0), (-200e-12, 1.4)])
def test_phase_step_decays_at_the_pulse_gain_of_its_direction(step, gain):
    # DN pulses (feedback early) at twice and UP pulses at 1.4 times the DC current
    # Ip is 10 uA so that Vp stays within the pump's headroom during a pulse.
    pump = dataclasses.replace(Pump.flat(10e-6, I_LOCK), lock_vi=(0.3, 0.9),
                               up_gain=(1.4, 1.4), down_gain=(2.0, 2.0))
    params = dataclasses.replace(linear_params(gp=0.8e-3), proportional_pump=pump)
    share = gain * 0.8e-3 * 10e3 * 10e-6 / I_LOCK
    loop = released(params)
    closed(loop, 3)
    loop.step_reference_phase(step)
    errors = [r.phase_error_s for r in closed(loop, 8)][1:]
    if step > 0:
        expected = [-step * (1 - share) ** k for k in range(7)]
        assert errors == pytest.approx(expected, rel=2e-3)
    else:
        # A late edge is pulled in by the UP pulse before it arrives, which ends the pulse
        ratios = [errors[k + 1] / errors[k] for k in range(3, 6)]
        assert ratios == pytest.approx([1 / (1 + share)] * 3, rel=2e-3)


def test_slow_term_settles_to_the_law():
    # Vi moves 0.1 V at once; the ring takes 1.5 times the move and settles to the law's
    gi, tau, delta = 0.2e-3, 200e-9, -0.2e-3 * 0.1 / I_LOCK
    params = dataclasses.replace(linear_params(gi=gi),
                                 slow=RingSlow(dynamic=1.5, settled=1.0, tau=tau))
    loop = Loop(params, vi=0.6)
    loop.vi = 0.5
    f_lock = N * F_REF
    period = 1 / F_REF
    for k in (0, 1, 10, 300):
        while loop.time < k * period - 1e-15:
            loop.reference_cycle(band=8, n=N, loop_en=False, preset=False, div_hold=True)
        start = loop.time
        cycles = loop.reference_cycle(band=8, n=N, loop_en=False, preset=False,
                                      div_hold=True).ring_cycles
        lift = 0.5 * tau * (math.exp(-start / tau) - math.exp(-(start + period) / tau))
        assert cycles == pytest.approx(f_lock * (period * (1 + delta) + delta * lift), abs=2e-3)
    assert cycles == pytest.approx(N * (1 + delta), abs=2e-3)


def test_slow_term_left_out_leaves_the_law():
    params = linear_params(gi=0.2e-3)
    loop = Loop(params, vi=0.6)
    loop.vi = 0.5
    cycles = loop.reference_cycle(band=8, n=N, loop_en=False, preset=False,
                                  div_hold=True).ring_cycles
    assert cycles == pytest.approx(N * (1 - 0.2e-3 * 0.1 / I_LOCK), abs=1e-6)
