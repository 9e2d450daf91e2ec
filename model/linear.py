"""Linearised loop."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

DIRECTIONS = ("up", "down")


@dataclass
class LinearLoop:
    """Open-loop gain of the charge-pump loop at one operating point.

    L(s) = K S(s) / (N s) (Ii Gi / (s Ci) + Ip Gp Rp H(s) / (1 + s Rp Cp)) exp(-s T / 2)

    with K = d f / d I of the ring at DC (Hz/A), S its slow term (1 without one),
    Ii and Ip the pump currents, Gi and Gp the tuning transconductances (A/V), H
    the ring's response to the proportional current and T the reference period.
    """

    ring_gain: float      # Hz/A
    n: int
    ip: float
    ii: float
    gp: float
    gi: float
    rp: float
    cp: float
    ci: float
    f_ref: float = 125e6
    dynamics: object = None
    slow: object = None
    direction: str = "dc"

    def ring_factor(self, frequency):
        """Ring gain at `frequency` over its DC gain."""
        if self.slow is None:
            return 1.0
        return self.slow.factor(frequency) / self.slow.settled

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        lag = 1.0 if self.dynamics is None else self.dynamics.response(frequency)
        proportional = self.ip * self.gp * self.rp * lag / (1 + s * self.rp * self.cp)
        integral = self.ii * self.gi / (s * self.ci)
        delay = np.exp(-s / (2 * self.f_ref))
        ring = self.ring_gain * self.ring_factor(frequency)
        return ring / (self.n * s) * (integral + proportional) * delay

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    @property
    def ring_gain_high(self):
        """d f / d I above the slow term's pole (Hz/A)."""
        return self.ring_gain * (1.0 if self.slow is None else self.slow.lift)

    @property
    def beta(self):
        """f_c / f_ref in the proportional-only limit (per radian)."""
        return self.ring_gain_high * self.ip * self.gp * self.rp / (self.n * self.f_ref)

    @property
    def zero_hz(self):
        return self.ii * self.gi / (2 * np.pi * self.ci * self.ip * self.gp * self.rp)

    @property
    def ripple_pole_hz(self):
        return 1 / (2 * np.pi * self.rp * self.cp)

    def unity_gain_hz(self, low=1e3, high=1e9):
        """Open-loop unity-gain frequency, the lowest crossing of |L| = 1."""
        grid = np.geomspace(low, high, 400)
        magnitude = np.abs(self.open_loop(grid))
        below = np.flatnonzero(magnitude < 1)
        if magnitude[0] < 1 or below.size == 0:
            raise ValueError("the open-loop gain does not cross unity between "
                             f"{low:.3g} and {high:.3g} Hz")
        k = below[0]
        return brentq(lambda f: np.log(np.abs(self.open_loop(f))), grid[k - 1], grid[k],
                      xtol=1e-6, rtol=1e-12)

    def phase_margin_deg(self, low=1e3):
        """180 degrees plus the open-loop phase at crossover, followed up from low."""
        f_c = self.unity_gain_hz(low=low)

        # Unwrap from the two integrators' -180 degrees, so a loop past -180 reads negative
        grid = np.geomspace(low, f_c, 400)
        phase = np.unwrap(np.angle(self.open_loop(grid)))
        phase += 2 * np.pi * np.round((-np.pi - phase[0]) / (2 * np.pi))
        return 180.0 + np.degrees(phase[-1])

    def bandwidth_3db_hz(self, high=1e9):
        """Closed-loop -3 dB frequency, the last fall of |T| through 1/sqrt(2)."""
        f_c = self.unity_gain_hz()
        grid = np.geomspace(f_c / 100, high, 800)
        magnitude = np.abs(self.closed_loop(grid)) - 1 / np.sqrt(2)
        above = np.flatnonzero(magnitude > 0)
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ValueError("the closed loop does not fall through -3 dB")
        k = above[-1]
        return brentq(lambda f: np.abs(self.closed_loop(f)) - 1 / np.sqrt(2),
                      grid[k], grid[k + 1], xtol=1e-6, rtol=1e-12)


def linearise(params, band, n, vi, direction="dc"):
    """LinearLoop of the loop parameters at band, N and Vi, with Vp at vrefp.

    direction "dc" takes the mean of each pump's DC currents and the ring's
    settled slope. "up" (feedback late) and "down" (feedback early) take the
    charge per second of error that each pump delivers in pulses in that
    direction, and the ring's slow term; "mean" takes the mean of the two.
    """
    i_lock = params.tune.dc(vi)
    slow = params.slow
    law_gain = params.ring.gain(band, i_lock)
    pumps = (params.integral_pump, params.proportional_pump)
    outputs = (vi, params.filter.vrefp)
    if direction == "dc":
        (up_i, dn_i), (up_p, dn_p) = (pump.currents(out, i_lock)
                                       for pump, out in zip(pumps, outputs))
        ii, ip = 0.5 * (up_i + dn_i), 0.5 * (up_p + dn_p)
        settled = 1.0 if slow is None else slow.settled
        return LinearLoop(
            ring_gain=law_gain * settled, n=n, ip=ip, ii=ii, gp=params.tune.gp,
            gi=params.tune.gi(vi), rp=params.filter.rp, cp=params.filter.cp,
            ci=params.filter.ci, f_ref=params.f_ref, dynamics=params.dynamics,
            direction=direction)
    if direction not in (*DIRECTIONS, "mean"):
        raise ValueError(f"direction {direction!r} is not dc, up, down or mean")
    if slow is None:
        raise ValueError("the loop parameters have no ring slow term")

    # Pulse currents of each pump in the chosen direction
    currents = []
    for pump, out in zip(pumps, outputs):
        pump.check_gains()
        up, down = pump.currents(out, i_lock, vi)
        currents.append({"up": up, "down": down, "mean": 0.5 * (up + down)}[direction])
    ii, ip = currents
    return LinearLoop(
        ring_gain=law_gain * slow.settled, n=n, ip=ip, ii=ii, gp=params.tune.gp,
        gi=params.tune.gi(vi), rp=params.filter.rp, cp=params.filter.cp, ci=params.filter.ci,
        f_ref=params.f_ref, dynamics=params.dynamics, slow=slow, direction=direction)


def worse_directions(params, band, n, vi):
    """Pulse-gain loops with the feedback late and early, the higher-gain one first."""
    loops = [linearise(params, band, n, vi, direction) for direction in DIRECTIONS]
    return sorted(loops, key=lambda loop: loop.unity_gain_hz(), reverse=True)


def lock_vi(params, band, n, low=0.3, high=0.9):
    """Vi at which the band runs at N f_ref with Vp at vrefp, or None if out of range."""
    target = n * params.f_ref

    def error(vi):
        return params.ring.frequency(band, params.tune.dc(vi)) - target

    if error(low) > 0 or error(high) < 0:
        return None
    return brentq(error, low, high, xtol=1e-9)
