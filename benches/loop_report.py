#!/usr/bin/env python3
"""Behavioural loop report."""

import os
import sys

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

F_REF = 125e6
N = 24
LOCK_LIMIT_PS = 50

# Loop values
I_LOCK = 3e-3
IP, RP, CP = 20e-6, 10e3, 0.5e-12
II, CI = 10e-6, 3e-12
GP, GI = 3.75e-3, 1.8e-3
VREFP = 0.6


def open_loop(omega, scale=1.0):
    """Open-loop gain of the averaged loop, with the half-cycle PFD delay."""
    s = 1j * omega
    transimpedance = IP * GP * RP / (1 + s * RP * CP) + II * GI / (s * CI)
    return scale * F_REF * transimpedance / (I_LOCK * s) * np.exp(-s / (2 * F_REF))


def crossover(scale=1.0):
    omega = brentq(lambda w: abs(open_loop(w, scale)) - 1, 2 * np.pi * 1e5, 2 * np.pi * 1e8)
    margin = 180 + np.degrees(np.angle(open_loop(omega, scale)))
    return omega / (2 * np.pi), margin


def linear_errors(times, error0, vi0, vp0, scale=1.0):
    """Phase error (ref - fb) of the averaged linear loop, in s."""
    def derivative(_, state):
        error, vi, vp = state
        current = -IP * error * F_REF
        return [scale * (GI * vi + GP * vp) / I_LOCK,
                -II * error * F_REF / CI,
                (current - vp / RP) / CP]

    solution = solve_ivp(derivative, (times[0], times[-1]), [error0, vi0, vp0],
                         t_eval=times, method="LSODA", rtol=1e-8, atol=[1e-15, 1e-9, 1e-9])
    return solution.y[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "loop.txt")
    print(f"reading {path}", file=sys.stderr)
    data = measure.read_wrdata(path)
    t = data[:, 0]
    ref, fb, clock, vi, vp = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]

    # Find the edges and phase errors
    ref_edges = measure.crossings(t, ref, 0.5 * ref.max())
    fb_edges = measure.crossings(t, fb, 0.5 * fb.max())
    errors_ps = measure.phase_error_ps(ref_edges, fb_edges)
    print(f"{errors_ps.size} paired edges", file=sys.stderr)
    print(f"lock_error_ps = {measure.lock_error_ps(ref_edges, fb_edges):.2f}")
    print(f"start_error_ps = {measure.start_error_ps(ref_edges, fb_edges):.1f}")

    # Measure the spur on the locked half
    tail = t >= 0.5 * t[-1]
    print("measuring the spur", file=sys.stderr)
    print(f"spur_dbc = {measure.spur_dbc(t[tail], clock[tail], N * F_REF, F_REF):.1f}")
    print(f"f_lock_ghz = {measure.frequency(t, clock, level=0.0, start=0.5 * t[-1]) / 1e9:.5f}")

    # Time the settling
    paired = np.array([r for r in ref_edges
                       if np.min(np.abs(fb_edges - r)) < 0.5 / F_REF])
    outside = np.flatnonzero(np.abs(errors_ps) >= LOCK_LIMIT_PS)
    settled = paired[outside[-1] + 1] if outside.size else paired[0]
    print(f"settle_ns = {1e9 * (settled - paired[0]):.0f}")

    # Fit the averaged linear loop
    # Vi is taken against its final value, because the lock current sits
    # wherever the ring's own gain puts it.
    print("fitting the linear loop", file=sys.stderr)
    start = paired[0]
    vi0 = np.interp(start, t, vi) - vi[-1]
    vp0 = np.interp(start, t, vp) - VREFP
    measured = 1e-12 * errors_ps

    def misfit(scale):
        model = linear_errors(paired, measured[0], vi0, vp0, scale)
        return np.sqrt(np.mean((model - measured) ** 2))

    fit = minimize_scalar(misfit, bounds=(0.3, 3.0), method="bounded",
                          options={"xatol": 1e-3})
    rms = np.sqrt(np.mean(measured ** 2))
    design_fc, design_margin = crossover()
    fitted_fc, fitted_margin = crossover(fit.x)
    print(f"design_fc_mhz = {design_fc / 1e6:.2f}")
    print(f"design_pm_deg = {design_margin:.1f}")
    print(f"linear_error_pct = {100 * misfit(1.0) / rms:.1f}")
    print(f"fitted_fc_mhz = {fitted_fc / 1e6:.2f}")
    print(f"fitted_pm_deg = {fitted_margin:.1f}")
    print(f"fitted_error_pct = {100 * fit.fun / rms:.1f}")


if __name__ == "__main__":
    main()
