"""Ring oscillator laws."""

import numpy as np


class BandLaw:
    """Frequency of one band against tail current.

    ln f = c0 + c1 x + c2 x^2 with x = ln(I / scale), through three measured
    points, or a straight line in x through two. A current is clamped to
    between half the lowest and twice the highest measured.
    """

    def __init__(self, currents, frequencies):
        currents = np.asarray(currents, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if currents.ndim != 1 or currents.shape != frequencies.shape:
            raise ValueError("currents and frequencies must be 1-D and of equal length")
        if currents.size not in (2, 3):
            raise ValueError(f"need two or three points, have {currents.size}")
        if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(frequencies))):
            raise ValueError("a point is not finite")
        if np.any(currents <= 0) or np.any(frequencies <= 0):
            raise ValueError("currents and frequencies must be positive")
        if np.min(np.diff(np.sort(currents))) < 1e-3 * np.max(currents):
            raise ValueError("two points share a current")

        self.scale = float(np.exp(np.mean(np.log(currents))))
        x = np.log(currents / self.scale)
        coefficients = np.polyfit(x, np.log(frequencies), currents.size - 1)[::-1]
        self.coefficients = np.zeros(3)
        self.coefficients[:coefficients.size] = coefficients
        self.i_min = 0.5 * float(currents.min())
        self.i_max = 2.0 * float(currents.max())

    def frequency(self, current):
        current = np.clip(np.asarray(current, dtype=float), self.i_min, self.i_max)
        x = np.log(current / self.scale)
        c0, c1, c2 = self.coefficients
        return np.exp(c0 + c1 * x + c2 * x * x)

    def gain(self, current):
        """Relative gain d ln f / d ln I."""
        x = np.log(np.asarray(current, dtype=float) / self.scale)
        return self.coefficients[1] + 2 * self.coefficients[2] * x


def vi_for_frequency(vi, frequencies, target, low=0.3, high=0.9):
    """Vi that gives `target`, interpolating ln f linearly between measured points.

    The result is clamped to the range from `low` to `high`.
    """
    vi = np.asarray(vi, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vi.ndim != 1 or vi.shape != frequencies.shape or vi.size < 2:
        raise ValueError("need two or more points of equal length")
    if not (np.all(np.isfinite(vi)) and np.all(np.isfinite(frequencies))):
        raise ValueError("a point is not finite")
    if np.any(frequencies <= 0) or not target > 0:
        raise ValueError("frequencies must be positive")

    order = np.argsort(vi)
    vi, log_f = vi[order], np.log(frequencies[order])
    if np.any(np.diff(log_f) <= 0):
        raise ValueError("frequency must rise with Vi")

    # Extend the end segments
    position = np.log(target)
    if position < log_f[0]:
        pick = (0, 1)
    elif position > log_f[-1]:
        pick = (-2, -1)
    else:
        return float(np.clip(np.interp(position, log_f, vi), low, high))
    slope = (vi[pick[1]] - vi[pick[0]]) / (log_f[pick[1]] - log_f[pick[0]])
    return float(np.clip(vi[pick[0]] + slope * (position - log_f[pick[0]]), low, high))
