"""Measurement library tests."""

import numpy as np
import pytest

from model import measure


F_REF = 125e6
F_RING = 3.0e9


def sine(f, duration, steps=50, phase=0.0):
    t = np.arange(int(duration * f * steps) + 1) / (f * steps)
    return t, np.sin(2 * np.pi * f * t + phase)


# wrdata files

def test_read_wrdata_two_vectors(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 0.000000e+00  1.000000e+00  0.000000e+00 -1.0e-01\n"
                    " 1.000000e-09  1.200000e+00  1.000000e-09 -2.5e-01\n")
    data = measure.read_wrdata(path)
    assert data.shape == (2, 4)
    assert data[1, 0] == pytest.approx(1e-9)
    assert data[1, 1] == pytest.approx(1.2)
    assert data[1, 3] == pytest.approx(-0.25)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n  \n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1\n1e-9 1.2x\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_ragged(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("0 1 0 2\n1e-9 1.2 1e-9\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


# Crossings

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_sine_edges():
    t, v = sine(1e9, 3e-9, steps=40)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert rises == pytest.approx([1e-9, 2e-9], abs=2e-12)
    assert falls == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=2e-12)


def test_crossings_bad_edge():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_crossings_unequal_lengths():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# Frequency

def test_frequency_sine():
    t, v = sine(F_RING, 10e-9, phase=0.3)
    assert measure.frequency(t, 0.3 + 0.15 * v) == pytest.approx(F_RING, rel=1e-4)


def test_frequency_after_start():
    t = np.linspace(0, 20e-9, 20001)
    v = np.where(t < 10e-9, np.sin(2 * np.pi * 1e9 * t),
                 np.sin(2 * np.pi * 2e9 * t))
    assert measure.frequency(t, v, start=10.1e-9) == pytest.approx(2e9, rel=1e-3)
    assert measure.frequency(t, v, start=0, level=0) < 1.6e9


def test_frequency_too_few_crossings():
    t, v = sine(1e9, 2.2e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, level=0)


# Band overlap

def test_overlap_known():
    low = [2.0, 2.4, 3.0]
    high = [2.8, 3.2, 4.0]
    # 0.4 of 0.8 between bands 0 and 1, 0.2 of 0.8 between bands 1 and 2
    assert measure.overlap_pct(low, high) == pytest.approx(25.0)


def test_overlap_either_order():
    low = [2.0, 2.6, 3.1]
    high = [3.0, 3.2, 4.1]
    expected = 100 * 0.1 / 0.6
    assert measure.overlap_pct(low, high) == pytest.approx(expected)
    assert measure.overlap_pct(low[::-1], high[::-1]) == pytest.approx(expected)
    assert measure.overlap_pct([3.1, 2.0, 2.6], [4.1, 3.0, 3.2]) == pytest.approx(expected)


def test_overlap_worst_either_side():
    assert measure.overlap_pct([1, 2, 4], [3, 5, 6]) == pytest.approx(50.0)
    assert measure.overlap_pct([1, 2, 3], [3, 4, 6]) == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    assert measure.overlap_pct([2.0, 3.2], [3.0, 4.2]) == pytest.approx(-20.0)


@pytest.mark.parametrize("low, high", [
    ([2.0, 3.0], [3.0]),
    ([2.0], [3.0]),
    ([2.0, 3.0], [3.0, 3.0]),
    ([2.0, 3.0], [3.0, 2.5]),
])
def test_overlap_bad_bands(low, high):
    with pytest.raises(ValueError):
        measure.overlap_pct(low, high)


# Phase error

def test_phase_error_sign():
    ref = np.arange(10) * 8e-9
    assert measure.phase_error_ps(ref, ref + 30e-12) == pytest.approx([-30] * 10, abs=1e-3)
    assert measure.phase_error_ps(ref + 30e-12, ref) == pytest.approx([30] * 10, abs=1e-3)


def test_phase_error_unpaired_edges():
    ref = np.arange(10) * 8e-9
    fb = np.concatenate((ref[:3] + 100e-12, ref[6:] - 3.5e-9, [ref[-1] + 5e-9]))
    errors = measure.phase_error_ps(ref, fb)
    assert errors == pytest.approx([-100] * 3 + [3500] * 4, abs=1e-3)


def test_phase_error_garbled():
    with pytest.raises(ValueError):
        measure.phase_error_ps([0, 8e-9, 4e-9], [0])
    with pytest.raises(ValueError):
        measure.phase_error_ps([0], [0])


def test_lock_error_last_cycles():
    ref = np.arange(40) * 8e-9
    error = np.where(np.arange(40) < 24, 400e-12, 0.0)
    error[30], error[35] = -20e-12, 12e-12
    assert measure.lock_error_ps(ref, ref + error) == pytest.approx(20, abs=1e-3)
    assert measure.lock_error_ps(ref, ref - error) == pytest.approx(20, abs=1e-3)
    assert measure.lock_error_ps(ref, ref + error, last=17) == pytest.approx(400, abs=1e-3)


def test_lock_error_too_few_pairs():
    ref = np.arange(20) * 8e-9
    with pytest.raises(ValueError):
        measure.lock_error_ps(ref, ref[:15] + 1e-12)


def test_start_error():
    ref = np.arange(10) * 8e-9
    fb = ref - np.linspace(300e-12, 0, 10)
    assert measure.start_error_ps(ref, fb) == pytest.approx(300, abs=1e-3)
    with pytest.raises(ValueError):
        measure.start_error_ps(ref, [])


# Reference spur

def modulated(phase_index, amplitude_index, duration=0.4e-6, steps=50):
    # Uneven steps, as the simulator takes them
    rng = np.random.default_rng(7)
    dt = rng.uniform(0.6, 1.4, int(duration * F_RING * steps)) / (F_RING * steps)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    w = 2 * np.pi * F_REF * t
    envelope = 1 + amplitude_index * np.cos(w)
    return t, 0.3 * envelope * np.cos(2 * np.pi * F_RING * t + phase_index * np.sin(w))


def test_spur_phase_modulation():
    t, v = modulated(0.02, 0.0)
    assert measure.spur_dbc(t, v, F_RING, F_REF) == pytest.approx(-40.0, abs=0.2)
    t, v = modulated(0.002, 0.0)
    assert measure.spur_dbc(t, v, F_RING, F_REF) == pytest.approx(-60.0, abs=0.5)


def test_spur_amplitude_only():
    t, v = modulated(0.0, 0.1)
    assert measure.spur_dbc(t, v, F_RING, F_REF) == pytest.approx(-26.02, abs=0.2)


def test_spur_larger_sideband_either_side():
    # AM and PM sidebands add on one side and cancel on the other
    expected = 20 * np.log10(0.015)
    t, v = modulated(0.01, 0.02)
    assert measure.spur_dbc(t, v, F_RING, F_REF) == pytest.approx(expected, abs=0.2)
    t, v = modulated(-0.01, 0.02)
    assert measure.spur_dbc(t, v, F_RING, F_REF) == pytest.approx(expected, abs=0.2)


def test_spur_clean_carrier():
    # Fine steps after each reference edge and coarse ones between, as in a
    # loop run, must not read as a spur
    times = [0.0]
    while times[-1] < 0.4e-6:
        fine = (times[-1] * F_REF) % 1 < 0.1
        times.append(times[-1] + 1 / (F_RING * (200 if fine else 40)))
    t = np.array(times)
    v = 0.3 * np.cos(2 * np.pi * F_RING * t)
    assert measure.spur_dbc(t, v, F_RING, F_REF) < -100


def test_spur_carrier_off_bin():
    f_carrier = F_RING + 1e6
    t = np.linspace(0, 0.4e-6, 200001)
    v = np.cos(2 * np.pi * f_carrier * t + 0.002 * np.sin(2 * np.pi * F_REF * t))
    assert measure.spur_dbc(t, v, f_carrier, F_REF) == pytest.approx(-60.0, abs=0.5)


def test_spur_short_record():
    t, v = sine(F_RING, 40e-9)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, F_RING, F_REF)


# Counter error

def test_count_error():
    assert measure.count_error(97, 3.0e9, 128e-9) == pytest.approx(1.0)
    assert measure.count_error(95, 3.0e9, 128e-9) == pytest.approx(-1.0)
    assert measure.count_error(96, 3.0e9, 128e-9, divide=2) == pytest.approx(-96.0)


def test_count_error_bad_window():
    with pytest.raises(ValueError):
        measure.count_error(96, 3.0e9, 0.0)


# Ring cycles per feedback period

def test_cycles_between_counts_each_period():
    clock = np.arange(0, 100) * 1.0
    fb = np.array([0.5, 24.5, 48.5, 71.5])
    assert list(measure.cycles_between(clock, fb)) == [24, 24, 23]


def test_cycles_between_edge_on_a_clock_edge_counts_once():
    clock = np.arange(0, 60) * 1.0
    fb = np.array([0.0, 24.0, 48.0])
    assert list(measure.cycles_between(clock, fb)) == [24, 24]


def test_cycles_between_short_clock_record_fails():
    with pytest.raises(ValueError):
        measure.cycles_between(np.arange(10, 40) * 1.0, np.array([5.0, 29.0]))
    with pytest.raises(ValueError):
        measure.cycles_between(np.arange(0, 40) * 1.0, np.array([5.0]))


# Correction after a phase step

def step_response(step, decay, cycles=20, at=9):
    errors = np.full(cycles, 3.0)
    k = np.arange(cycles - at)
    errors[at:] += step * decay ** k
    return errors


def test_step_correction_known():
    # 100 ps step, 0.8 left after each cycle: 0.8^9 = 13.4 % left after 9 cycles
    errors = step_response(100.0, 0.8)
    assert measure.step_correction_pct(errors, 9, 9) == pytest.approx(86.58, abs=0.05)


def test_step_correction_either_sign_of_step():
    assert measure.step_correction_pct(step_response(-100.0, 0.8), 9, 9) == pytest.approx(86.58, abs=0.05)


def test_step_correction_wrong_sign_is_negative():
    errors = step_response(100.0, 1.05)
    assert measure.step_correction_pct(errors, 9, 9) < 0


def test_step_correction_no_step_or_short_record_fails():
    with pytest.raises(ValueError):
        measure.step_correction_pct(np.full(20, 3.0), 9, 9)
    with pytest.raises(ValueError):
        measure.step_correction_pct(step_response(100.0, 0.8), 9, 12)
    with pytest.raises(ValueError):
        measure.step_correction_pct([1.0, np.nan, 100.0, 50.0], 2, 1)


def test_time_error_sine_modulation():
    period = 1 / 3e9
    k = np.arange(3000)
    edges = 1e-9 + k * period + 5e-12 * np.sin(2 * np.pi * 10e6 * k * period)
    assert measure.time_error_pp_ps(edges, period) == pytest.approx(10.0, abs=0.05)


def test_time_error_offset_is_zero_and_ramp_counts():
    period = 1 / 3e9
    edges = 2e-9 + np.arange(100) * period
    assert measure.time_error_pp_ps(edges + 40e-12, period) == pytest.approx(0.0, abs=1e-6)
    slow = 2e-9 + np.arange(100) * period * (1 + 1e-4)
    assert measure.time_error_pp_ps(slow, period) == pytest.approx(99 * period * 1e-4 * 1e12,
                                                                   rel=1e-6)


def test_time_error_missing_edge_fails():
    period = 1 / 3e9
    edges = np.delete(np.arange(50) * period, 20)
    with pytest.raises(ValueError):
        measure.time_error_pp_ps(edges, period)
    with pytest.raises(ValueError):
        measure.time_error_pp_ps(edges[:2], period)
    with pytest.raises(ValueError):
        measure.time_error_pp_ps([0.0, np.nan, 1e-9], period)


def test_paired_difference_isolates_the_modulation():
    period = 1 / 3e9
    k = np.arange(2000)
    drift = 1e-9 + k * period * (1 + 2e-4)
    rippled = drift + 4e-12 * np.sin(2 * np.pi * 10e6 * k * period)
    assert measure.paired_difference_pp_ps(rippled, drift, period) == pytest.approx(8.0,
                                                                                    abs=0.02)
    assert measure.paired_difference_pp_ps(drift, rippled, period) == pytest.approx(8.0,
                                                                                    abs=0.02)
    assert measure.time_error_pp_ps(rippled, period) > 100


def test_paired_difference_unpaired_edges_fail():
    period = 1 / 3e9
    edges = np.arange(40) * period
    with pytest.raises(ValueError):
        measure.paired_difference_pp_ps(edges, edges + 0.6 * period, period)
    with pytest.raises(ValueError):
        measure.paired_difference_pp_ps(edges, np.delete(edges, 10), period)
    with pytest.raises(ValueError):
        measure.paired_difference_pp_ps(edges[:2], edges, period)


# Zero of the net charge against phase error

def bent(errors, zero=-37.0, bend=-20.0):
    """Net charge 3 per ps below the bend and 6 per ps above it, zero at `zero`."""
    errors = np.asarray(errors, dtype=float)
    at_bend = 3.0 * (bend - zero)
    return np.where(errors <= bend, 3.0 * (errors - zero), at_bend + 6.0 * (errors - bend))


def test_charge_zero_known_answer_on_a_bent_curve():
    errors = np.arange(-70.0, 11.0, 10.0)
    zero, slope = measure.charge_zero(errors, bent(errors))
    assert zero == pytest.approx(-37.0, abs=0.01)
    assert slope == pytest.approx(3.0)
    # A line through -50 and 0 ps crosses the bend and reads 3.7 ps early
    line = -50 - bent(-50.0) * 50 / (bent(0.0) - bent(-50.0))
    assert abs(line - zero) > 3


def test_charge_zero_in_either_order_and_with_a_lead():
    errors = np.arange(-70.0, 11.0, 10.0)
    forward = measure.charge_zero(errors, bent(errors))
    backward = measure.charge_zero(errors[::-1], bent(errors)[::-1])
    assert forward == pytest.approx(backward)
    # A zero above the bend, where the slope is 6
    zero, slope = measure.charge_zero(errors, bent(errors, zero=-37.0, bend=-40.0) - 150.0)
    assert zero == pytest.approx(-13.5, abs=0.01) and slope == pytest.approx(6.0)


def test_charge_zero_at_a_sample():
    errors = np.array([-30.0, -20.0, -10.0])
    zero, slope = measure.charge_zero(errors, 2.0 * (errors + 20.0))
    assert zero == -20.0 and slope == pytest.approx(2.0)


@pytest.mark.parametrize("errors, charges", [
    ([-70, -60, -50], [-3, -2, -1]),              # no zero inside the samples
    ([-70, -60, -50, -40], [-1, 1, -1, 1]),       # three sign changes
    ([-70, -60, -50], [3, 0, -3]),                # falls with error: a swapped sign
    ([-70, -60], [-1.0, float("nan")]),           # garbled
    ([-70, -60, -50], [-1, 1]),                   # lengths differ
    ([-60, -60, -50], [-1, 1, 2]),                # one error twice
    ([-60], [0.0]),                               # one sample
])
def test_charge_zero_rejects_what_it_cannot_read(errors, charges):
    with pytest.raises(ValueError):
        measure.charge_zero(errors, charges)
