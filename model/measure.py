"""Waveform measurements."""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal.windows import blackmanharris


def read_wrdata(path):
    """Return the columns of an ngspice wrdata file as a 2-D array.

    wrdata writes a time column ahead of every vector, so two vectors
    come back as t, v1, t, v2.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric data") from None
        if len(rows[-1]) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(rows[-1])} columns, "
                             f"expected {len(rows[0])}")

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return data


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    if edge == "rise":
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def frequency(t, v, level=None, start=None):
    """Mean frequency over whole periods between rising crossings, in Hz."""
    t, v = _waveform(t, v)
    if start is not None:
        keep = t >= start
        t, v = t[keep], v[keep]
        if t.size < 2:
            raise ValueError(f"no waveform after start = {start}")
    if level is None:
        level = 0.5 * (v.min() + v.max())

    rises = crossings(t, v, level, "rise")
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising crossings, need at least 3")
    return (rises.size - 1) / (rises[-1] - rises[0])


def overlap_pct(low, high):
    """Smallest overlap of neighbouring bands, in % of the narrower width.

    A gap between neighbours gives a negative value.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape:
        raise ValueError("low and high must be 1-D arrays of equal length")
    if low.size < 2:
        raise ValueError("need at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("band edge is not finite")
    if np.any(high <= low):
        raise ValueError("every band needs high > low")

    # Sort by centre
    order = np.argsort(0.5 * (low + high))
    low, high = low[order], high[order]

    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    width = high - low
    narrower = np.minimum(width[:-1], width[1:])
    return float(np.min(100.0 * overlap / narrower))


def phase_error_ps(ref_edges, fb_edges):
    """Phase error (ref - fb) in ps at each reference edge with a partner.

    A feedback edge pairs with a reference edge when it lies within half a
    reference period of it, the period being the median edge spacing.
    """
    ref = _edges(ref_edges, "ref_edges")
    fb = _edges(fb_edges, "fb_edges")
    if ref.size < 2:
        raise ValueError("need at least two reference edges")
    half = 0.5 * np.median(np.diff(ref))
    if fb.size == 0:
        return np.array([])

    # Pick the nearest feedback edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref),
                       fb[before], fb[after])
    error = ref - nearest
    return 1e12 * error[np.abs(error) < half]


def lock_error_ps(ref_edges, fb_edges, last=16):
    """Largest phase error magnitude over the last paired cycles, in ps."""
    errors = phase_error_ps(ref_edges, fb_edges)
    if last < 1:
        raise ValueError("last must be at least 1")
    if errors.size < last:
        raise ValueError(f"{errors.size} paired edges, need {last}")
    return float(np.max(np.abs(errors[-last:])))


def start_error_ps(ref_edges, fb_edges):
    """Phase error magnitude at the first paired edge, in ps."""
    errors = phase_error_ps(ref_edges, fb_edges)
    if errors.size == 0:
        raise ValueError("no reference edge has a feedback edge")
    return float(abs(errors[0]))


def spur_dbc(t, v, f_carrier, f_offset):
    """Larger sideband at f_carrier +- f_offset against the carrier, in dBc.

    The tail of the record holding a whole number of offset periods is
    resampled uniformly and windowed (Blackman-Harris) before the FFT.
    """
    t, v = _waveform(t, v)
    if not (f_offset > 0 and f_carrier > f_offset):
        raise ValueError("need f_carrier > f_offset > 0")

    # Take a whole number of offset periods
    periods = int(np.floor((t[-1] - t[0]) * f_offset * (1 + 1e-9)))
    if periods < 8:
        raise ValueError(f"record holds {periods} offset periods, need 8")
    length = periods / f_offset

    # Resample with a spline
    # Linear interpolation over the simulator's uneven steps leaves an
    # error that repeats every reference cycle, which reads as a spur.
    keep = np.concatenate(([True], np.diff(t) > 0))
    spline = CubicSpline(t[keep], v[keep])
    per_period = 16 * int(np.ceil((f_carrier + f_offset) / f_offset))
    count = periods * per_period
    grid = t[-1] - length + np.arange(count) * (length / count)
    samples = spline(np.clip(grid, t[0], t[-1]))

    # Window and transform
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * blackmanharris(count, sym=False)))

    # Search each tone within two bins
    def peak(f):
        centre = int(round(f * length))
        return spectrum[max(centre - 2, 0):centre + 3].max()

    carrier = peak(f_carrier)
    if carrier <= 0:
        raise ValueError("no carrier in the record")
    sideband = max(peak(f_carrier - f_offset), peak(f_carrier + f_offset))
    return float(20 * np.log10(max(sideband, 1e-300) / carrier))


def count_error(count, f_ring, window_s, divide=4):
    """Counter reading less the expected ring cycles / divide, in counts."""
    if not (window_s > 0 and divide > 0 and np.isfinite(f_ring)
            and np.isfinite(count)):
        raise ValueError("need finite inputs, window_s > 0 and divide > 0")
    return count - f_ring * window_s / divide


def cycles_between(clock_rises, fb_edges):
    """Clock rising edges within each feedback period (fb[k], fb[k+1]]."""
    clock = _edges(clock_rises, "clock_rises")
    fb = _edges(fb_edges, "fb_edges")
    if fb.size < 2:
        raise ValueError("need at least two feedback edges")
    if clock.size == 0 or clock[0] > fb[0] or clock[-1] < fb[-1]:
        raise ValueError("the clock record does not span the feedback edges")
    counts = np.searchsorted(clock, fb, side="right")
    return np.diff(counts)


def step_correction_pct(errors_ps, step_index, cycles):
    """Share of a phase step removed `cycles` reference cycles after it, in %.

    errors_ps holds the phase error at each reference edge, and the step
    first shows at errors_ps[step_index]. The edge before it is the baseline.
    A loop that corrects with the wrong sign gives a negative value.
    """
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors_ps must be a 1-D array of finite values")
    if step_index < 1 or cycles < 1 or step_index + cycles >= errors.size:
        raise ValueError(f"need edges {step_index - 1} to {step_index + cycles}, "
                         f"have {errors.size}")
    step = errors[step_index] - errors[step_index - 1]
    if abs(step) < 1.0:
        raise ValueError(f"no phase step at edge {step_index} ({step:.2f} ps)")
    remaining = errors[step_index + cycles] - errors[step_index - 1]
    return float(100.0 * (1.0 - remaining / step))


def time_error_pp_ps(edges, period):
    """Peak-to-peak time error of successive clock edges against an ideal grid, in ps.

    The grid has the given period and the phase that fits the edges best, so a
    constant phase offset reads zero and a frequency error reads as a ramp.
    """
    edges = _edges(edges, "edges")
    if not period > 0:
        raise ValueError("period must be positive")
    if edges.size < 3:
        raise ValueError("need at least three edges")
    cycles = np.rint((edges - edges[0]) / period)
    if np.any(np.abs(np.diff(cycles) - 1) > 0):
        raise ValueError("edges are not one period apart; an edge is missing or extra")
    error = edges - cycles * period
    return float(1e12 * (error.max() - error.min()))


def paired_difference_pp_ps(edges, reference_edges, period):
    """Peak-to-peak of the edge-by-edge time difference between two runs, in ps.

    Each edge is paired with the nearest edge of the other run, and every pair
    must lie within half a period, so a missing edge fails.
    """
    edges = _edges(edges, "edges")
    reference_edges = _edges(reference_edges, "reference_edges")
    if not period > 0:
        raise ValueError("period must be positive")
    if edges.size < 3 or reference_edges.size < 3:
        raise ValueError("need at least three edges in each run")
    after = np.clip(np.searchsorted(reference_edges, edges), 0, reference_edges.size - 1)
    before = np.clip(after - 1, 0, reference_edges.size - 1)
    nearest = np.where(np.abs(reference_edges[before] - edges)
                       < np.abs(reference_edges[after] - edges),
                       reference_edges[before], reference_edges[after])
    difference = edges - nearest
    if np.any(np.abs(difference) >= period / 2) or np.unique(nearest).size != nearest.size:
        raise ValueError("the runs' edges do not pair one to one within half a period")
    return float(1e12 * (difference.max() - difference.min()))


def charge_zero(errors, charges, tolerance=1e-3):
    """Phase error at which the net charge per cycle crosses zero, and the slope there.

    errors and charges are paired samples in any order. Between neighbouring errors
    the curve is taken as straight, and the zero is found by halving the bracket of
    its one sign change down to `tolerance` (in the unit of errors), so no line is
    drawn across a bend of the curve outside that bracket. The charge must rise with
    error across the bracket and change sign once; a sample exactly at zero is the
    zero. Returns the error and the bracket's slope (charge per unit of error).
    """
    e = np.asarray(errors, dtype=float)
    q = np.asarray(charges, dtype=float)
    if e.ndim != 1 or e.shape != q.shape:
        raise ValueError("errors and charges must be 1-D and of one length")
    if e.size < 2:
        raise ValueError("need at least two samples")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
        raise ValueError("non-finite sample")
    order = np.argsort(e)
    e, q = e[order], q[order]
    if np.any(np.diff(e) <= 0):
        raise ValueError("two samples share one error")
    sign = np.sign(q)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    zeros = np.flatnonzero(sign == 0)
    if changes.size + zeros.size != 1:
        raise ValueError(f"the net charge changes sign {changes.size + zeros.size} times "
                         "over the samples, not once")
    if zeros.size:
        k = int(zeros[0])
        low, high = max(k - 1, 0), min(k + 1, e.size - 1)
        slope = (q[high] - q[low]) / (e[high] - e[low])
        if not slope > 0:
            raise ValueError("the net charge does not rise with error at its zero")
        return float(e[k]), float(slope)
    k = int(changes[0])
    low, high = e[k], e[k + 1]
    slope = (q[k + 1] - q[k]) / (high - low)
    if not slope > 0:
        raise ValueError("the net charge falls with error at its zero")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if np.interp(middle, e, q) < 0:
            low = middle
        else:
            high = middle
    return float(0.5 * (low + high)), float(slope)
