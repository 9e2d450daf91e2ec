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



def offset_run(charges_i, vp_steps, fb_shift=0.0, held=None, points=bench.OFFSET_VI):
    """Offset run columns: ref, fb, ammeter, Vp less vrefp, Vi.

    charges_i and vp_steps hold one value per Vi point and offset group.
    """
    plan = bench.offset_plan(points)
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


def step_run(f_before, f_after, i_before, i_after, vi=(0.65, 0.69), stop=None):
    """Step run columns: ring, tail current and Vi, with the step at STEP_AT."""
    stop = bench.STEP_LATE[1] if stop is None else stop
    t = np.arange(0, stop + 0.5e-12, 1e-12)
    after = t >= bench.STEP_AT
    f = np.where(after, f_after, f_before)
    phase = 2 * np.pi * np.cumsum(f) * 1e-12
    current = np.where(after, i_after, i_before)
    return np.column_stack([t, np.sin(phase), current, np.where(after, *vi[::-1]),
                            np.zeros_like(t)])


def test_step_figures_known_answer():
    figures = bench.step_figures(step_run(3.0e9, 3.06e9, 400e-6, 410e-6), 0.65, 0.69)
    assert figures[0] == pytest.approx((3.0e9, 400e-6), rel=1e-4)
    assert figures[1] == pytest.approx((3.06e9, 410e-6), rel=1e-4)


def test_step_runs_check_vi_against_the_step():
    stepped = step_run(3.0e9, 3.06e9, 400e-6, 410e-6, vi=(0.65, 0.65 + bench.STEP_VI))
    held = step_run(3.07e9, 3.07e9, 410e-6, 410e-6, vi=(0.65 + bench.STEP_VI,) * 2)
    runs = bench.step_runs(stepped, held, 0.65)
    assert runs[0][1] == pytest.approx((3.06e9, 410e-6), rel=1e-4)
    assert runs[1][0] == pytest.approx((3.07e9, 410e-6), rel=1e-4)
    with pytest.raises(bench.SimulationError):
        bench.step_runs(held, stepped, 0.65)


@pytest.mark.parametrize("change", ["columns", "short", "early", "late"])
def test_step_figures_reject(change):
    data = step_run(3.0e9, 3.06e9, 400e-6, 410e-6)
    vi = (0.65, 0.69)
    if change == "columns":
        data = data[:, :4]
    elif change == "short":
        data = step_run(3.0e9, 3.06e9, 400e-6, 410e-6, stop=bench.STEP_LATE[1] - 5e-9)
    elif change == "early":
        vi = (0.62, 0.69)
    else:
        vi = (0.65, 0.65)
    with pytest.raises(bench.SimulationError):
        bench.step_figures(data, *vi)


def test_step_decks(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    stepped = bench.step_deck(6, 0.65, held=False, ci=3e-12)
    held = bench.step_deck(6, 0.65, held=True)
    assert ".ic v(xcontrol.vi)=0.6500\n" in stepped
    assert f".ic v(xcontrol.vi)={0.65 + bench.STEP_VI:.4f}\n" in held
    assert "Istep" not in held
    # The two run at once in the loop bench's comparison, so each writes its own file
    assert "wrdata step.dat " in stepped and "wrdata step_held.dat " in held
    pulse = next(line for line in stepped.splitlines() if line.startswith("Istep"))
    assert pulse.startswith("Istep 0 xcontrol.vi PWL(")
    levels = [float(value) for value in pulse.split("PWL(")[1].rstrip(")").split()[1::2]]
    assert max(levels) * bench.STEP_CHARGE_TIME == pytest.approx(3e-12 * bench.STEP_VI,
                                                                 rel=1e-3)


def test_step_gains_known_answer():
    # Settled 6 MHz/uA; the stepped run moves 80 MHz for 10 uA, less the held run's 2 MHz drift
    stepped = ((3.00e9, 400e-6), (3.08e9, 410e-6))
    held = ((3.06e9, 410e-6), (3.062e9, 410e-6))
    settled, dynamic, current = bench.step_gains(stepped, held)
    assert settled == pytest.approx(6e12)
    assert dynamic == pytest.approx(7.8e12)
    assert current == pytest.approx(405e-6)

    # The dynamic gain below the settled one reads as such
    settled, dynamic, _ = bench.step_gains(((3.00e9, 400e-6), (3.04e9, 410e-6)),
                                           ((3.06e9, 410e-6), (3.06e9, 410e-6)))
    assert (settled, dynamic) == pytest.approx((6e12, 4e12))


@pytest.mark.parametrize("stepped, held", [
    (((3.00e9, 400e-6), (3.08e9, 400e-6)), ((3.06e9, 400e-6), (3.06e9, 400e-6))),
    (((3.00e9, 410e-6), (3.08e9, 400e-6)), ((3.06e9, 400e-6), (3.06e9, 400e-6))),
    (((3.00e9, 400e-6), (2.98e9, 410e-6)), ((3.06e9, 410e-6), (3.06e9, 410e-6))),
    (((3.00e9, 400e-6), (3.08e9, 410e-6)), ((2.96e9, 410e-6), (2.96e9, 410e-6))),
])
def test_step_gains_reject(stepped, held):
    with pytest.raises(bench.SimulationError):
        bench.step_gains(stepped, held)


def test_slow_term_is_taken_against_the_law():
    law = bench.BandLaw([300e-6, 500e-6], [2.25e9, 3.75e9])
    ring = bench.Ring([law] * 16)
    stepped = ((3.00e9, 400e-6), (3.08e9, 410e-6))
    held = ((3.06e9, 410e-6), (3.06e9, 410e-6))
    slow, (settled, dynamic, slope) = bench.slow_from(stepped, held, 6, ring)
    assert slope == pytest.approx(7.5e12, rel=1e-6)
    assert slow.settled == pytest.approx(6 / 7.5)
    assert slow.dynamic == pytest.approx(8 / 7.5)
    assert slow.tau == bench.RING_SLOW_TAU


class FakeLoop:
    def __init__(self, f_c, margin, direction):
        self.f_c, self.margin, self.direction = f_c, margin, direction

    def unity_gain_hz(self):
        return self.f_c

    def phase_margin_deg(self):
        return self.margin

    def bandwidth_3db_hz(self):
        return 2 * self.f_c


def point(n, band, high, low, dc):
    """A Point from (MHz, deg) pairs, the higher-gain direction first."""
    return bench.Point(n, band, 0.6, FakeLoop(dc[0] * 1e6, dc[1], "dc"),
                       FakeLoop(high[0] * 1e6, high[1], high[2]),
                       FakeLoop(low[0] * 1e6, low[1], low[2]), None)


@pytest.mark.parametrize("order", [1, -1])
def test_bandwidth_figures_take_the_worse_direction(order):
    points = [point(16, 3, (9.0, 44.0, "up"), (6.0, 52.0, "down"), (5.0, 58.0)),
              point(28, 9, (7.5, 47.0, "down"), (4.0, 41.0, "up"), (5.5, 57.0))][::order]
    figures, widest, narrowest = bench.bandwidth_figures(points)
    assert figures["bw_max_mhz"] == pytest.approx(9.0)
    assert figures["bw_min_mhz"] == pytest.approx(4.0)
    assert figures["pm_min_deg"] == pytest.approx(41.0)
    assert figures["bw_3db_max_mhz"] == pytest.approx(18.0)
    assert (widest.n, narrowest.n) == (16, 28)
    assert figures["bw_dc_min_mhz"] == pytest.approx(5.0)
    assert figures["bw_dc_max_mhz"] == pytest.approx(5.5)
    assert figures["pm_dc_min_deg"] == pytest.approx(57.0)


def test_offset_points_add_the_lock_vi():
    assert bench.offset_points(None) == bench.OFFSET_VI
    assert bench.offset_points(0.605) == bench.OFFSET_VI
    assert bench.offset_points(0.6512345) == (*bench.OFFSET_VI, 0.6512)
    plan = bench.offset_plan((*bench.OFFSET_VI, 0.65))
    first = bench.OFFSET_FIRST_CYCLES - bench.OFFSET_CYCLES[0]
    assert len(plan) == 4 * sum(bench.OFFSET_CYCLES) + first
    assert plan[-1][2] == 3
    # The first group runs longer, from the release after the operating point
    assert [entry[2:] for entry in plan[:bench.OFFSET_FIRST_CYCLES + 1]] == \
        [(0, 0)] * bench.OFFSET_FIRST_CYCLES + [(0, 1)]


def test_fit_offset_at_four_points():
    points = (*bench.OFFSET_VI, 0.65)
    charges = (*CHARGES_I, (-0.1e-15, 0.9e-15, -1.5e-15))
    steps = (*VP_STEPS, (-1e-3, 2e-3, -4e-3))
    rows = bench.fit_offset(offset_run(charges, steps, held=points, points=points), 1.2, 10e3,
                            points)
    assert [row[0] for row in rows] == list(points)
    assert rows[3][2] == pytest.approx(charges[3], rel=0.02)
    with pytest.raises(bench.SimulationError):
        bench.fit_offset(offset_run(charges, steps, held=points, points=points), 1.2, 10e3)


def test_lock_point_nearest_the_preset():
    # f = 7.5 GHz/mA of I, with I = 400 uA at 0.6 V and 0.2 mS
    tune = bench.Tune((400e-6 - 0.6 * 0.2e-3, 0.2e-3), 0.4e-3)
    laws = [bench.BandLaw([300e-6, 500e-6], [scale * 2.25e9, scale * 3.75e9])
            for scale in (0.9, 1.0, 1.05, 1.4)]
    ring = bench.Ring(laws)
    band, vi = bench.lock_point(ring, tune, [0, 1, 2, 3])
    assert band == 1
    assert vi == pytest.approx(0.6, abs=1e-6)
    band, vi = bench.lock_point(ring, tune, [0, 2])
    assert band == 2
    assert vi == pytest.approx(0.6 + (400e-6 / 1.05 - 400e-6) / 0.2e-3, abs=1e-6)
    with pytest.raises(bench.SimulationError):
        bench.lock_point(ring, tune, [3])


def test_offset_deck_holds_each_vi_in_turn(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    held = (*bench.OFFSET_VI, 0.65)
    deck = bench.offset_deck(60e-12, held)
    assert ".ic v(xcontrol.vi)=0.6\n" in deck
    force = next(line for line in deck.splitlines() if line.startswith("Vforce_i"))
    levels = [float(value) for value in force.split("PWL(")[1].rstrip(")").split()[1::2]]
    assert levels == [0.6, 0.6, 0.3, 0.3, 0.9, 0.9, 0.65]
    assert deck.count("{vdd12}") == bench.offset_deck(60e-12).count("{vdd12}") + 4 * 14


def test_offset_deck_ramps_over_the_divider_edge(monkeypatch):
    # A 10 to 90 % edge of 80 ps is a 100 ps linear ramp at the source
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.offset_deck(80e-12)
    source = next(line for line in deck.splitlines() if line.startswith("Vfb "))
    times = [float(value) for value in source.split("PWL(")[1].rstrip(")").split()[2::2]]
    assert times[1] - times[0] == pytest.approx(100e-12, abs=0.1e-12)
    assert "(80.0 ps from 10 to 90 %)" in deck
    for edge in (0, -50e-12, 2e-9):
        with pytest.raises(ValueError):
            bench.offset_deck(edge)


def test_offset_deck_steps_at_10_ps(monkeypatch):
    # At 40 ps the net charge at zero offset read 0.28 fC a cycle off at fast
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.offset_deck(60e-12)
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert float(tran.split()[-1]) == pytest.approx(10e-12)
    assert ".options reltol=0.0001\n" in deck
    # The run ends a quarter period before the reference edge after the last planned one
    last = bench.offset_plan()[-1][0]
    assert float(tran.split()[2]) == pytest.approx(last + 0.75 * bench.PFD_PERIOD, abs=1e-13)


def test_pfd_deck_ramps_the_feedback_over_the_divider_edge(monkeypatch):
    # The reference keeps its 50 ps ramp, and a 40 ps edge from 10 to 90 % is a 50 ps ramp
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    for edge, ramp in ((40e-12, 50e-12), (120e-12, 150e-12)):
        deck = bench.pfd_deck(edge)
        for name, expected in (("Vref ", 50e-12), ("Vfb ", ramp)):
            source = next(line for line in deck.splitlines() if line.startswith(name))
            times = [float(value) for value in source.split("PWL(")[1].rstrip(")").split()[2::2]]
            assert times[1] - times[0] == pytest.approx(expected, abs=0.1e-12)
    with pytest.raises(ValueError):
        bench.pfd_deck(0.0)


def ramp_edges(t, starts, rises, vdd=1.2):
    """Feedback wave with linear rising edges of the given 0 to 100 % times, 2 ns high."""
    wave = np.zeros_like(t)
    for start, rise in zip(starts, rises):
        up = (t >= start) & (t < start + rise)
        wave[up] = vdd * (t[up] - start) / rise
        wave[(t >= start + rise) & (t < start + 2e-9)] = vdd
    return wave


def test_feedback_edge_known_answer():
    # Ramps of 100 and 50 ps from 0 to 100 % rise from 10 to 90 % in 80 and 40 ps; the
    # median of three takes the middle one in either order
    t = np.arange(0, 20e-9, 0.5e-12)
    for rises in ((100e-12, 50e-12, 100e-12), (50e-12, 100e-12, 50e-12)):
        wave = ramp_edges(t, (4e-9, 9e-9, 14e-9), rises)
        expected = 0.8 * sorted(rises)[1]
        assert bench.feedback_edge(t, wave, 1.2, 3e-9) == pytest.approx(expected, abs=1e-12)

    # Edges before release are not counted
    wave = ramp_edges(t, (1e-9, 9e-9, 14e-9), (400e-12, 50e-12, 50e-12))
    assert bench.feedback_edge(t, wave, 1.2, 3e-9) == pytest.approx(40e-12, abs=1e-12)


def test_feedback_edge_rejects():
    t = np.arange(0, 20e-9, 0.5e-12)
    with pytest.raises(bench.SimulationError):
        bench.feedback_edge(t, np.zeros_like(t), 1.2, 3e-9)
    with pytest.raises(bench.SimulationError):
        bench.feedback_edge(t, ramp_edges(t, (4e-9,), (50e-12,)), 1.2, 3e-9)

    # A runt that turns back below 10 % before reaching 90 %
    wave = ramp_edges(t, (4e-9, 9e-9, 14e-9), (50e-12, 50e-12, 50e-12))
    wave[(t > 6.5e-9) & (t < 6.6e-9)] = 0.6
    with pytest.raises(bench.SimulationError):
        bench.feedback_edge(t, wave, 1.2, 3e-9)
