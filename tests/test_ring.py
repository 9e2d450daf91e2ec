"""Ring law tests."""

import numpy as np
import pytest

from model.ring import BandLaw, vi_for_frequency


def test_band_law_recovers_power_law():
    currents = np.array([300e-6, 400e-6, 520e-6])
    law = BandLaw(currents, 3.0e9 * (currents / 400e-6) ** 0.8)
    assert law.frequency(350e-6) == pytest.approx(3.0e9 * (350 / 400) ** 0.8, rel=1e-9)
    assert law.gain(400e-6) == pytest.approx(0.8, abs=1e-9)


def test_band_law_passes_through_points_in_any_order():
    currents = [520e-6, 300e-6, 400e-6]
    frequencies = [3.4e9, 2.5e9, 3.0e9]
    law = BandLaw(currents, frequencies)
    assert law.frequency(currents) == pytest.approx(frequencies, rel=1e-9)


def test_band_law_falling_frequency_gives_negative_gain():
    law = BandLaw([300e-6, 500e-6], [3.0e9, 2.0e9])
    assert law.gain(400e-6) < 0


def test_band_law_clamps_far_currents():
    law = BandLaw([300e-6, 400e-6, 500e-6], [2.6e9, 3.0e9, 3.4e9])
    assert law.frequency(10.0) == pytest.approx(law.frequency(1e-3))
    assert law.frequency(0.0) == pytest.approx(law.frequency(150e-6))


@pytest.mark.parametrize("currents, frequencies", [
    ([400e-6], [3e9]),
    ([300e-6, 400e-6, 500e-6, 600e-6], [2e9, 3e9, 4e9, 5e9]),
    ([300e-6, -400e-6], [2e9, 3e9]),
    ([300e-6, 400e-6], [2e9, np.nan]),
    ([400e-6, 400e-6], [2e9, 3e9]),
    ([300e-6, 400e-6], [2e9]),
])
def test_band_law_bad_points(currents, frequencies):
    with pytest.raises(ValueError):
        BandLaw(currents, frequencies)


def test_vi_for_frequency_interpolates_in_log():
    vi = [0.3, 0.6, 0.9]
    frequencies = [2.5e9, 3.0e9, 3.6e9]
    target = np.sqrt(3.0e9 * 3.6e9)
    assert vi_for_frequency(vi, frequencies, target) == pytest.approx(0.75)
    assert vi_for_frequency(vi[::-1], frequencies[::-1], target) == pytest.approx(0.75)
    assert vi_for_frequency(vi, frequencies, 3.0e9) == pytest.approx(0.6)


def test_vi_for_frequency_extends_and_clamps():
    vi = [0.3, 0.6, 0.9]
    frequencies = [2.5e9, 3.0e9, 3.6e9]
    below = vi_for_frequency(vi, frequencies, 2.4e9, low=0.0)
    assert below == pytest.approx(0.3 - 0.3 * np.log(2.5 / 2.4) / np.log(3.0 / 2.5))
    assert vi_for_frequency(vi, frequencies, 2.4e9) == pytest.approx(0.3)
    assert vi_for_frequency(vi, frequencies, 9e9) == pytest.approx(0.9)


@pytest.mark.parametrize("vi, frequencies, target", [
    ([0.3, 0.9], [3.0e9, 2.5e9], 2.8e9),
    ([0.3], [3.0e9], 3.0e9),
    ([0.3, 0.9], [3.0e9, np.inf], 3.0e9),
    ([0.3, 0.9], [2.0e9, 3.0e9], -1.0),
])
def test_vi_for_frequency_bad_input(vi, frequencies, target):
    with pytest.raises(ValueError):
        vi_for_frequency(vi, frequencies, target)
