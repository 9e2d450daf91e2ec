import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import plot_bands  # noqa: E402


def log_text(bands=range(16)):
    lines = ["bands: 50 runs at typical, 1 at a time", "f_low_ghz = 1.3"]
    lines += [f"band {band:2d}: {6 - 0.3 * band:.4f} {6.2 - 0.3 * band:.4f} "
              f"{6.5 - 0.3 * band:.4f} GHz" for band in bands]
    return "\n".join(lines)


def test_read_bands_in_band_order():
    curves = plot_bands.read_bands(log_text(reversed(range(16))))
    assert curves[0] == pytest.approx([6.0, 6.2, 6.5])
    assert curves[15] == pytest.approx([1.5, 1.7, 2.0])


def test_read_bands_missing_band():
    with pytest.raises(ValueError):
        plot_bands.read_bands(log_text(range(15)))


def test_read_bands_garbled_line():
    with pytest.raises(ValueError):
        plot_bands.read_bands(log_text() + "\nband 3: 2.1 GHz")


def test_read_bands_repeated_band():
    with pytest.raises(ValueError):
        plot_bands.read_bands(log_text() + "\nband  3: 2.1 2.2 2.3 GHz")
