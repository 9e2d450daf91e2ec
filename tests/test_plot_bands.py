import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import plot_bands  # noqa: E402


def log_text(bands=range(16)):
    lines = ["bands at typical: 32 band windows, 2 presets and 2 supply runs, 2 at a time",
             "f_low_ghz = 1.3"]
    lines += [f"band {band:2d} at 0.300 V {6 - 0.3 * band:.4f} GHz  "
              f"0.900 V {6.5 - 0.3 * band:.4f} GHz" for band in bands]
    return "\n".join(lines)


def test_read_bands_in_band_order():
    vi, curves = plot_bands.read_bands(log_text(reversed(range(16))))
    assert vi == pytest.approx([0.3, 0.9])
    assert curves[0] == pytest.approx([6.0, 6.5])
    assert curves[15] == pytest.approx([1.5, 2.0])


def test_read_bands_missing_band():
    with pytest.raises(ValueError):
        plot_bands.read_bands(log_text(range(15)))


def test_read_bands_garbled_line():
    with pytest.raises(ValueError):
        plot_bands.read_bands(log_text() + "\nband 3: 2.1 GHz")


def test_read_bands_repeated_band():
    with pytest.raises(ValueError):
        plot_bands.read_bands(log_text() + "\nband  3 at 0.300 V 2.1 GHz  0.900 V 2.3 GHz")


def test_read_bands_other_vi_or_one_point():
    text = log_text(range(15))
    with pytest.raises(ValueError):
        plot_bands.read_bands(text + "\nband 15 at 0.300 V 1.5 GHz  0.600 V 2.0 GHz")
    with pytest.raises(ValueError):
        plot_bands.read_bands(text + "\nband 15 at 0.300 V 1.5 GHz")


