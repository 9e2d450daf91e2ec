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
