"""Model bench measurement tests."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

_path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "model.py"
_spec = importlib.util.spec_from_file_location("model_bench", _path)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def square(time_s, frequency, phase=0.0):
    return np.sin(2 * np.pi * frequency * time_s + phase)


def test_segment_frequency():
    t = np.linspace(0, 4e-9, 40001)
    assert bench.segment_frequency(t, square(t, 2.5e9, 0.3), 1e-9, 2.2e-9) == pytest.approx(
        2.5e9, rel=1e-4)
    with pytest.raises(bench.SimulationError):
        bench.segment_frequency(t, square(t, 0.2e9), 1e-9, 2e-9)


def test_sweep_figures_split_by_band():
    t = np.arange(0, bench.SWEEP_START + 2 * bench.DWELL, 1e-12)
    f = np.where(t < bench.SWEEP_START + bench.DWELL, 3e9, 2e9)
    phase = 2 * np.pi * np.cumsum(f) * 1e-12
    current = np.where(t < bench.SWEEP_START + bench.DWELL, 400e-6, 390e-6)
    data = np.column_stack([t, np.sin(phase), current, np.full_like(t, 0.6)])
    figures = bench.sweep_figures(data, [5, 6])
    assert figures[5][0] == pytest.approx(3e9, rel=1e-3)
    assert figures[6][0] == pytest.approx(2e9, rel=1e-3)
    assert figures[6][1] == pytest.approx(390e-6)


def test_slow_bands_stay_longer():
    starts, ends = bench.segments([9, 10, 11])
    assert ends[0] == pytest.approx(bench.SWEEP_START + bench.DWELL)
    assert ends[2] - ends[1] == pytest.approx(bench.SLOW_DWELL)
    assert starts[1] == pytest.approx(ends[0])


def test_ring_response_lag_sign():
    # Frequency lags Vp by 30 degrees at 50 MHz
    t = np.arange(0, 25e-9, 1e-12)
    w = 2 * np.pi * 50e6
    vp = 0.02 * np.sin(w * t)
    lag = math.radians(30)
    f = 3e9 + 30e6 * np.sin(w * t - lag)
    phase = 2 * np.pi * np.cumsum(f) * 1e-12
    f_tones, v_tones = bench.ring_response(t, np.sin(phase), vp, (50e6, 100e6), 2e-9, 22e-9)
    assert -math.degrees(np.angle(f_tones[0] / v_tones[0])) == pytest.approx(30, abs=0.5)
    assert abs(f_tones[0]) / abs(v_tones[0]) == pytest.approx(30e6 / 0.02, rel=0.01)


def test_divider_latency():
    # Ring at 3 GHz, release at 3 ns, feedback 50 ps after the 25th and 49th ring edges
    t = np.arange(0, 25e-9, 1e-12)
    ring = square(t, 3e9)
    rises = np.arange(1, 80) / 3e9
    after = rises[rises > 3e-9]
    fb_times = after[[24, 48]] + 50e-12
    fb = np.zeros_like(t)
    for edge in fb_times:
        fb[(t >= edge) & (t < edge + 2e-9)] = 1.2
    cycles, delay, spacing = bench.divider_latency(t, ring, fb, 1.2, 3e-9)
    assert delay == pytest.approx(50e-12, abs=1.5e-12)
    assert spacing == 24
    assert cycles == pytest.approx(24 + (after[0] - 3e-9) * 3e9, abs=0.01)
    with pytest.raises(bench.SimulationError):
        bench.divider_latency(t, ring, np.zeros_like(t), 1.2, 3e-9)


def test_divider_ratio_with_edges_a_period_late():
    # Feedback edges one ring period after their ring edges, the second 1 ps later than the first
    t = np.arange(0, 25e-9, 0.25e-12)
    ring = square(t, 3e9)
    rises = np.arange(1, 80) / 3e9
    after = rises[rises > 3e-9]
    fb_times = after[[23, 47]] + 1 / 3e9 + np.array([-0.5e-12, 0.5e-12])
    fb = np.zeros_like(t)
    for edge in fb_times:
        fb[(t >= edge) & (t < edge + 2e-9)] = 1.2
    assert bench.divider_latency(t, ring, fb, 1.2, 3e-9)[2] == 24

    # A divider that drops a cycle gives 23
    fb = np.zeros_like(t)
    for edge in after[[24, 47]] + 50e-12:
        fb[(t >= edge) & (t < edge + 2e-9)] = 1.2
    assert bench.divider_latency(t, ring, fb, 1.2, 3e-9)[2] == 23


def test_window_between_orders():
    flags = [(20, False), (30, False), (40, False), (50, True), (60, True)]
    assert bench.window_between(flags) == pytest.approx(45e-12)
    assert bench.window_between(flags[::-1]) == pytest.approx(45e-12)
    with pytest.raises(bench.SimulationError):
        bench.window_between([(20, False), (30, False)])
    with pytest.raises(bench.SimulationError):
        bench.window_between([(20, True), (30, False)])


def test_fit_filter():
    f = np.geomspace(1e3, 1e9, 121)
    s = 2j * np.pi * f
    z_p = 9.6e3 / (1 + s * 9.6e3 * 0.52e-12)
    z_i = 1 / (s * 3.1e-12)
    data = np.column_stack([f, z_p.real, z_p.imag, z_i.real, z_i.imag])
    rp, cp, ci = bench.fit_filter(data)
    assert rp == pytest.approx(9.6e3, rel=1e-3)
    assert cp == pytest.approx(0.52e-12, rel=0.02)
    assert ci == pytest.approx(3.1e-12, rel=1e-3)


def test_dc_sweeps_split_and_fit():
    vp_points = bench.sweep_points(bench.VP_OFFSETS)
    vi_points = bench.sweep_points(bench.VI_SWEEP)
    offsets = np.linspace(bench.VP_OFFSETS[0], bench.VP_OFFSETS[1], vp_points)
    vi = np.linspace(bench.VI_SWEEP[0], bench.VI_SWEEP[1], vi_points)
    rows = []
    for pump in (0.0, 20e-6, -20e-6):
        tail = 400e-6 + 0.5e-3 * offsets
        rows.append(np.column_stack([offsets, tail, offsets / 10e3 - pump, np.zeros_like(offsets),
                                     np.full_like(offsets, 0.6)]))
        integral = pump / 2
        rows.append(np.column_stack([vi, 330e-6 + 0.2e-3 * vi, np.zeros_like(vi),
                                     -integral * np.ones_like(vi), np.full_like(vi, 0.6)]))
    data = np.vstack(rows)
    gp, rp, vrefp, proportional, integral, _ = bench.fit_dc(bench.split_dc(data))
    assert gp == pytest.approx(0.5e-3, rel=1e-6)
    assert rp == pytest.approx(10e3, rel=1e-6)
    assert proportional[1] == pytest.approx(np.full(vp_points, 20e-6))
    assert proportional[2] == pytest.approx(np.full(vp_points, 20e-6))
    assert integral[1] == pytest.approx(np.full(vi_points, 10e-6))
    with pytest.raises(bench.SimulationError):
        bench.split_dc(data[:-1])



def offset_run(charges_i, vp_steps, fb_shift=0.0, held=None):
    """Offset run columns: ref, fb, ammeter, Vp less vrefp, Vi.

    charges_i and vp_steps hold one value per Vi point and offset group.
    """
    plan = bench.offset_plan()
    t = np.arange(0, plan[-1][0] + bench.PFD_PERIOD, 2e-12)
    edges = np.array([at for at, _, _, _ in plan])
    offsets = np.array([offset for _, offset, _, _ in plan]) + fb_shift

    def clock(times):
        wave = np.zeros_like(t)
        for at in times:
            wave += np.clip((t - at) / 40e-12 + 0.5, 0, 1) - np.clip(
                (t - at - bench.PFD_PERIOD / 2) / 40e-12 + 0.5, 0, 1)
        return 1.2 * wave

    # Each cycle owns the time from half a period before its edge
    cycle = np.clip(np.searchsorted(edges - bench.PFD_PERIOD / 2, t) - 1, 0, len(plan) - 1)
    point = np.array([p for _, _, p, _ in plan])[cycle]
    group = np.array([g for _, _, _, g in plan])[cycle]

    # The ammeter takes a 100 ps pulse per cycle, opposite to the pumps' charge
    pulse = np.mod(t - edges[0] - 0.5e-9, bench.PFD_PERIOD) < 100e-12
    current = -np.asarray(charges_i)[point, group] / 100e-12 * pulse
    vp = np.where(t < edges[0] - 0.3e-9, 0.0, np.asarray(vp_steps)[point, group])
    vi = np.asarray(held if held else bench.OFFSET_VI)[point]
    return np.column_stack([t, clock(edges), clock(edges + offsets), current, vp, vi])


CHARGES_I = ((-0.2e-15, 1.0e-15, -1.6e-15), (-0.5e-15, 0.3e-15, -1.4e-15),
             (0.2e-15, 1.1e-15, -1.4e-15))
VP_STEPS = ((-1e-3, 3e-3, -4e-3), (-1e-3, 2e-3, -3e-3), (-1e-3, 3e-3, -5e-3))


def test_fit_offset_known_answer():
    rows = bench.fit_offset(offset_run(CHARGES_I, VP_STEPS), 1.2, 10e3)
    assert [row[0] for row in rows] == list(bench.OFFSET_VI)
    for (vi, offsets, charges_i, charges_p), want_i, want_vp in zip(rows, CHARGES_I, VP_STEPS):
        assert offsets == pytest.approx((0.0, bench.OFFSET_SIDE, -bench.OFFSET_SIDE),
                                        abs=0.5e-12)
        assert charges_i == pytest.approx(want_i, rel=0.02)
        assert charges_p == pytest.approx([v / 10e3 * bench.PFD_PERIOD for v in want_vp],
                                          rel=0.02)


def test_fit_offset_reads_the_pin_offset():
    zero = np.zeros((3, 3))
    rows = bench.fit_offset(offset_run(zero, zero, fb_shift=6e-12), 1.2, 10e3)
    assert [row[1][0] for row in rows] == pytest.approx([6e-12] * 3, abs=0.2e-12)


@pytest.mark.parametrize("change", ["columns", "edges", "late", "held", "rp"])
def test_fit_offset_rejects(change):
    zero = np.zeros((3, 3))
    data = offset_run(zero, zero)
    rp = 10e3
    if change == "columns":
        data = data[:, :5]
    elif change == "edges":
        data = data[data[:, 0] < bench.offset_plan()[-2][0]]
    elif change == "late":
        data = offset_run(zero, zero, fb_shift=2 * bench.OFFSET_TOLERANCE)
    elif change == "held":
        data = offset_run(zero, zero, held=(0.6, 0.35, 0.9))
    else:
        rp = 0.0
    with pytest.raises((bench.SimulationError, ValueError)):
        bench.fit_offset(data, 1.2, rp)


def test_offset_pumps_fit_two_lines_through_zero():
    # UP 12 uA and DN 8 uA in DC; pulses give 18 uA late and 20 uA early
    flat = bench.Pump((0.0, 1.2), (12e-6, 12e-6), (8e-6, 8e-6), (400e-6, 400e-6))
    tune = bench.Tune((400e-6,), 0.4e-3)
    side = 60e-12

    def row(vi, zero, on):
        # The point near zero on its own side's line, 2 ps off
        slope = 18e-6 if on > 0 else 20e-6
        offsets = (on, side, -side)
        charges = (zero + slope * on, zero + 18e-6 * side, zero - 20e-6 * side)
        return vi, offsets, charges, tuple(2 * q for q in charges)

    rows = [row(0.6, -0.2e-15, 2e-12), row(0.3, -0.5e-15, 2e-12), row(0.9, 0.2e-15, -2e-12)]
    proportional, integral = bench.offset_pumps(rows, flat, flat, 0.6, tune)
    assert integral.lock_vi == (0.3, 0.6, 0.9)
    assert integral.lock_charge == pytest.approx((-0.5e-15, -0.2e-15, 0.2e-15))
    assert proportional.lock_charge == pytest.approx((-1e-15, -0.4e-15, 0.4e-15))
    assert integral.up_gain == pytest.approx((1.5,) * 3)
    assert integral.down_gain == pytest.approx((2.5,) * 3)
    assert proportional.up_gain == pytest.approx((3.0,) * 3)
    with pytest.raises(ValueError):
        bench.offset_pumps([(0.6, (0.0, -side, side), (0, 0, 0), (0, 0, 0))], flat, flat,
                           0.6, tune)
