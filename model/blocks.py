"""Loop block models."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model.ring import BandLaw


@dataclass
class Ring:
    """Frequency of every band against the tail input current (itail_i + itail_p)."""

    laws: list

    def frequency(self, band, current):
        return float(self.laws[band].frequency(current))

    def gain(self, band, current):
        """d f / d I at `current` (Hz/A)."""
        law = self.laws[band]
        return float(law.gain(current) * law.frequency(current) / current)

    @classmethod
    def scaled(cls, currents, frequencies, preset_frequencies, preset_band):
        """Every band with the shape of one measured band, scaled to its own preset frequency."""
        reference = preset_frequencies[preset_band]
        laws = [BandLaw(currents, np.asarray(frequencies) * f / reference)
                for f in preset_frequencies]
        return cls(laws)


@dataclass
class RingDynamics:
    """Response of the ring frequency to the proportional tail current.

    H(s) = (1 + s a tau) / (1 + s tau): the share `direct` follows at once
    and the rest through one pole. tau = 0 is a ring without lag.
    """

    tau: float = 0.0
    direct: float = 0.0
    delay: float = 0.0

    @classmethod
    def from_response(cls, frequency, phase_deg, gain=None):
        """Fit to the phase lag (degrees, positive) and, if given, the relative gain at one frequency.

        Without a gain the fit is a single pole with no direct share.
        """
        if not 0 < phase_deg < 90:
            raise ValueError(f"phase lag {phase_deg} deg is outside 0 to 90")
        w = 2 * np.pi * frequency
        if gain is None:
            return cls(np.tan(np.radians(phase_deg)) / w, 0.0)

        # Match H (1 + j w tau) = 1 + j w a tau in its real and imaginary parts
        response = gain * np.exp(-1j * np.radians(phase_deg))
        wtau = (response.real - 1) / response.imag
        if not wtau > 0:
            raise ValueError(f"gain {gain} and lag {phase_deg} deg do not fit a lagging pole")
        direct = (response.imag + wtau * response.real) / wtau
        if not -1e-9 <= direct <= 1 + 1e-9:
            raise ValueError(f"gain {gain} and lag {phase_deg} deg give a direct share of {direct:.3f}")
        return cls(wtau / w, float(np.clip(direct, 0.0, 1.0)))

    @classmethod
    def from_two_lags(cls, frequencies, phases_deg):
        """Pole and delay that give the lags (degrees, positive) at two frequencies."""
        (f_1, f_2), (lag_1, lag_2) = frequencies, np.radians(phases_deg)
        if not (0 < lag_1 < lag_2 and f_1 < f_2):
            raise ValueError(f"lags {phases_deg} deg do not grow with frequency")

        # With a delay d and a pole tau, lag = w d + atan(w tau) at each frequency
        def mismatch(tau):
            delay = (lag_1 - np.arctan(2 * np.pi * f_1 * tau)) / (2 * np.pi * f_1)
            return 2 * np.pi * f_2 * delay + np.arctan(2 * np.pi * f_2 * tau) - lag_2

        pole_only = np.tan(lag_1) / (2 * np.pi * f_1)
        if mismatch(0.0) * mismatch(pole_only) > 0:
            raise ValueError(f"lags {phases_deg} deg fit no pole and delay")
        tau = brentq(mismatch, 0.0, pole_only, xtol=1e-15)
        delay = (lag_1 - np.arctan(2 * np.pi * f_1 * tau)) / (2 * np.pi * f_1)
        return cls(tau=float(tau), delay=float(max(delay, 0.0)))

    @property
    def lag_time(self):
        """Pole standing in for the pole and delay in the edge-by-edge loop (same group delay)."""
        return self.tau + self.delay

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (1 + s * self.direct * self.tau) / (1 + s * self.tau) * np.exp(-s * self.delay)


@dataclass
class RingSlow:
    """Ring gain within about 20 ns of a tail step and once the load bias has settled.

    Both are ratios to the slope of the band's law. The load bias vbl follows a tail
    step at once through the feed-forward capacitor and settles the rest of the way
    through the amplifier's 2 MOhm and 15 pF, so the gain is a pole-zero pair:
    settled + (dynamic - settled) s tau / (1 + s tau).
    """

    dynamic: float = 1.0
    settled: float = 1.0
    tau: float = 30e-6

    def __post_init__(self):
        for name in ("dynamic", "settled", "tau"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"ring slow term: {name} = {value!r}")

    @property
    def lift(self):
        """Gain above the pole over the gain at DC."""
        return self.dynamic / self.settled

    def factor(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.settled + (self.dynamic - self.settled) * s * self.tau / (1 + s * self.tau)


@dataclass
class Tune:
    """ring_tune: tail input current against Vi at Vp = vrefp, and Gp."""

    dc_coefficients: tuple   # polynomial in Vi, lowest order first (A, A/V, A/V^2)
    gp: float                # A/V of (vp - vrefp)

    def dc(self, vi):
        return float(np.polynomial.polynomial.polyval(vi, self.dc_coefficients))

    def gi(self, vi):
        return float(np.polynomial.polynomial.polyval(
            vi, np.polynomial.polynomial.polyder(self.dc_coefficients)))


@dataclass
class Pump:
    """UP and DN currents against output voltage, with the bias current at each point.

    The pumps take their current from a copy of the ring's DC tail current, so
    both scale with tune.dc(Vi) over the bias current of the sweep.

    The tables against Vi (lock_vi) come from pulsed runs on transistors.
    lock_charge is the net charge per cycle at zero phase error. up_gain and
    down_gain are the charge per second of phase error, with feedback late and
    early, over the DC current. The DC currents miss both, because the switches
    inject charge and the pulses are not square. Without the tables the pump gives
    its DC currents alone.
    """

    voltages: tuple
    up: tuple
    down: tuple
    bias_current: tuple
    lock_vi: tuple = ()
    lock_charge: tuple = ()
    up_gain: tuple = ()
    down_gain: tuple = ()

    def currents(self, v_out, i_dc, vi=None):
        """DC currents, or with Vi given the currents that pulses deliver."""
        scale = i_dc / np.interp(v_out, self.voltages, self.bias_current)
        up = np.interp(v_out, self.voltages, self.up) * scale
        down = np.interp(v_out, self.voltages, self.down) * scale
        if vi is not None and self.up_gain:
            self.check_gains()
            up *= np.interp(vi, self.lock_vi, self.up_gain)
            down *= np.interp(vi, self.lock_vi, self.down_gain)
        return float(up), float(down)

    def check_gains(self):
        """Raise unless both gain tables pair with lock_vi and hold positive numbers."""
        if not self.up_gain or not self.down_gain:
            raise ValueError("the pump has no pulse-gain table")
        if not all(math.isfinite(v) for v in self.lock_vi) or \
                list(self.lock_vi) != sorted(self.lock_vi):
            raise ValueError(f"pulse-gain Vi points {self.lock_vi} are not in order")
        for table in (self.up_gain, self.down_gain):
            if len(table) != len(self.lock_vi):
                raise ValueError(f"{len(table)} gains for {len(self.lock_vi)} Vi points")
            if not all(math.isfinite(g) and g > 0 for g in table):
                raise ValueError(f"pulse gains {table} are not all positive")

    def offset_charge(self, vi, up, down, overlap):
        """Charge to add at a reset so that a zero-error cycle gives lock_charge.

        up and down are the currents the model ran with over the overlap (s).
        """
        if not self.lock_charge:
            return 0.0
        if len(self.lock_charge) != len(self.lock_vi):
            raise ValueError(f"{len(self.lock_charge)} lock charges for "
                             f"{len(self.lock_vi)} Vi points")
        return float(np.interp(vi, self.lock_vi, self.lock_charge)) - (up - down) * overlap

    @classmethod
    def flat(cls, current, bias_current, supply=1.2):
        """A pump that gives `current` from 0.3 to 0.9 V and runs out of headroom at the rails."""
        voltages = (0.0, 0.15, 0.3, 0.9, 1.05, supply)
        up = tuple(current * k for k in (1, 1, 1, 1, 0.5, 0))
        down = tuple(current * k for k in (0, 0.5, 1, 1, 1, 1))
        return cls(voltages, up, down, (bias_current,) * len(voltages))


@dataclass
class Filter:
    rp: float
    cp: float
    ci: float
    vrefp: float = 0.6


@dataclass
class Pfd:
    reset_delay: float
    window_lead: float    # feedback early: dn_late beyond this
    window_lag: float     # feedback late: up_late beyond this


@dataclass
class Divider:
    """Feedback edge j (from 1) leaves `delay` after ring cycle n + extra_cycles + (j - 1) n since release."""

    extra_cycles: float
    delay: float = 0.0

    def first_cycles(self, n):
        return n + self.extra_cycles


@dataclass
class Preset:
    voltage: float = 0.6
    tau: float = 3e-9
