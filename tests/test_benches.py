import importlib.util
import pathlib

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


count_table = load("count_table")
loop = load("loop")


def band_log(skip=None):
    lines = ["bands: 51 runs at typical, 2 at a time"]
    for band in range(16):
        if band != skip:
            lines.append(f"band {band:2d}: {4.0 - 0.1 * band:.4f} {4.5 - 0.1 * band:.4f} "
                         f"{5.0 - 0.1 * band:.4f} GHz")
    return "\n".join(lines)


def test_preset_frequencies_takes_middle_column():
    frequencies = count_table.preset_frequencies(band_log())
    assert frequencies[0] == pytest.approx(4.5e9)
    assert frequencies[15] == pytest.approx(3.0e9)


def test_preset_frequencies_missing_band_fails():
    with pytest.raises(ValueError):
        count_table.preset_frequencies(band_log(skip=7))


def test_preset_frequencies_garbled_fails():
    with pytest.raises(ValueError):
        count_table.preset_frequencies(band_log().replace("GHz", "MHz"))


def test_first_guess_band_is_nearest_in_both_orders():
    assert loop.first_guess_band([120, 110, 97, 80], 24) == 2
    assert loop.first_guess_band([80, 97, 110, 120], 24) == 1
    assert loop.first_guess_band([193, 166, 143, 126, 112], 28) == 4


def test_start_vi_offset_sign_and_size():
    # 3.0 GHz at the preset: +2 % needs 0.02 / 0.6 V more Vi, -2 % as much less
    count = 3.0e9 * loop.COUNT_WINDOW
    assert loop.start_vi(count, 3.0e9, 0.02) == pytest.approx(0.6 + 0.02 / 0.6)
    assert loop.start_vi(count, 3.0e9, -0.02) == pytest.approx(0.6 - 0.02 / 0.6)


def test_start_vi_stays_in_range():
    count = 2.0e9 * loop.COUNT_WINDOW
    assert loop.start_vi(count, 3.0e9, 0.02) == pytest.approx(0.88)


def test_analyse_reads_lock_and_start_errors():
    # Feedback 400 ps late at first, settling to 10 ps late
    period = 1 / loop.F_REF
    time_s = np.arange(-1e-9, 60 * period, 5e-12)
    ref = (np.mod(time_s, period) < period / 2) * 1.2
    errors = 390e-12 * np.exp(-np.arange(60) / 5) + 10e-12
    fb_edges = np.arange(60) * period + errors
    fb = np.zeros_like(time_s)
    for edge in fb_edges:
        fb[(time_s >= edge) & (time_s < edge + period / 2)] = 1.2
    clock = np.sin(2 * np.pi * loop.N_DIV * loop.F_REF * time_s)
    data = np.column_stack([time_s, ref, fb, clock, clock, clock])
    _, start_error, lock_error, _ = loop.analyse(data, 1.2)
    assert start_error == pytest.approx(400, abs=6)
    assert lock_error == pytest.approx(10.5, abs=6)
