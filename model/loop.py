"""Edge-by-edge loop."""

import heapq
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model.blocks import Divider, Filter, Pfd, Preset, Pump, Ring, RingDynamics, RingSlow, Tune
from model.ring import BandLaw

# Gauss-Legendre nodes for the ring phase over one piece
# Every term of the tail current is a ramp or an exponential with a time constant of 2 ns
# or more, so 16 nodes over pieces of at most 2 ns hold the phase to well under 1e-6 cycles.
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(16)
_PIECE = 2e-9

# Pump currents are taken at the start of a piece of at most this length
_PUMP_PIECE = 1e-9


@dataclass
class LoopParams:
    ring: Ring
    dynamics: RingDynamics
    tune: Tune
    proportional_pump: Pump
    integral_pump: Pump
    filter: Filter
    pfd: Pfd
    divider: Divider
    preset: Preset
    f_ref: float = 125e6
    supply: float = 1.2
    slow: RingSlow | None = None

    @classmethod
    def typical(cls) -> "LoopParams":
        """Typical-corner values, typed in from the model bench at typical on the schematic.

        The run is `signoff sim` of bench model (benches/model.py) at the typical corner,
        with the netlists of 18:20 UTC on 20 December 2026 (889 CPU s). Ring: every band at
        the preset Vi, bands 3 to 14 also at Vi = 0.3 and 0.9 V, tail input current 329.2,
        396.8 and 459.7 uA at the three points; bands 0 to 2 and 15 take the shape of
        their nearest measured band. Gp, the pump tables and Rp from its DC sweeps, Cp and
        Ci from its AC run, the reset delay and the lead window from its PFD run, the ring's
        lag at 50 MHz and the divider latency from its modulation run. The lag window did
        not bracket in that run, so it is the pfd_window bench's 46.3 ps. The preset time
        constant gives the bandgap_preset bench's 1.5 mV after 16 ns from 0.3 V.
        """
        currents = (329.2e-6, 396.8e-6, 459.7e-6)
        preset = (6.0898, 5.2665, 4.5885, 4.0464, 3.6088, 3.2457, 2.9451, 2.6931, 2.4933,
                  2.3038, 2.1438, 2.0025, 1.8846, 1.7714, 1.6754, 1.5858)
        low = {3: 3.4974, 4: 3.1185, 5: 2.8006, 6: 2.5391, 7: 2.3182, 8: 2.1561, 9: 1.9839,
               10: 1.8459, 11: 1.7213, 12: 1.6211, 13: 1.5228, 14: 1.4410}
        high = {3: 4.5207, 4: 4.0426, 5: 3.6431, 6: 3.3078, 7: 3.0275, 8: 2.7986, 9: 2.5908,
                10: 2.4115, 11: 2.2536, 12: 2.1207, 13: 1.9954, 14: 1.8851}

        # Bands outside the measured range take the shape of the nearest one
        laws = []
        for band in range(16):
            model = min(max(band, 3), 14)
            scale = preset[band] / preset[model]
            points = [1e9 * scale * f for f in (low[model], preset[model], high[model])]
            laws.append(BandLaw(currents, points))

        vi_points = (0.3, 0.6035, 0.9)
        tune_dc = np.polynomial.polynomial.polyfit(vi_points, currents, 2)
        tune = Tune(tuple(tune_dc), 441.5e-6)

        # Pump tables: cp_prop with Vi at the preset, cp_int with its own Vi
        vp = (0.087, 0.287, 0.587, 0.887, 0.987)
        proportional = Pump(vp, (24.371e-6, 23.964e-6, 23.117e-6, 21.715e-6, 20.652e-6),
                            (1.52e-6, 21.101e-6, 21.901e-6, 21.498e-6, 21.388e-6),
                            (tune.dc(0.6035),) * len(vp))
        vi = (0.2, 0.3, 0.6, 0.9, 1.0)
        integral = Pump(vi, (9.22e-6, 9.797e-6, 11.546e-6, 12.979e-6, 13.07e-6),
                        (7.531e-6, 8.918e-6, 10.929e-6, 12.531e-6, 12.857e-6),
                        tuple(tune.dc(v) for v in vi))

        return cls(
            ring=Ring(laws),
            dynamics=RingDynamics.from_response(50e6, 45.9),
            tune=tune,
            proportional_pump=proportional,
            integral_pump=integral,
            filter=Filter(rp=9.576e3, cp=0.541e-12, ci=3.075e-12, vrefp=0.5876),
            pfd=Pfd(reset_delay=537.1e-12, window_lead=54e-12, window_lag=46.3e-12),
            divider=Divider(extra_cycles=0.347, delay=174.2e-12),
            preset=Preset(voltage=0.6035, tau=16e-9 / math.log(300 / 1.5)),
        )


@dataclass
class CycleResult:
    ring_cycles: float
    fb_edges: int
    up_late: bool
    dn_late: bool
    phase_error_s: float
    frequency_hz: float


class _Piece:
    """Closed forms of Vi, Vp and the lagged proportional drive from one instant on."""

    def __init__(self, params, band, scale, vi, x, z, i_int, i_prop, preset, slow_state=None):
        self.params = params
        self.band = band
        self.scale = scale
        self.vi0, self.x0, self.z0 = vi, x, z
        self.i_int = i_int
        self.preset = preset
        f = params.filter
        self.tau_f = f.rp * f.cp
        self.x_end = i_prop * f.rp
        self.tau_r = params.dynamics.lag_time
        self.direct = params.dynamics.direct
        if preset:
            self.vi_end = params.preset.voltage + i_int * params.preset.tau / f.ci

        # Settled part of the tail current, a ramp toward the current at the start
        # Over a piece of at most one period the slow term moves by under 1e-3 of the
        # difference, so its second-order part is left out.
        self.slow = params.slow
        if self.slow is not None:
            self.i_ref, self.i_slow0 = slow_state
            self.slow_rate = (self.tune_current(0.0) - self.i_slow0) / self.slow.tau

    def vi(self, h):
        if self.preset:
            tau = self.params.preset.tau
            value = self.vi_end + (self.vi0 - self.vi_end) * np.exp(-h / tau)
        else:
            value = self.vi0 + self.i_int * h / self.params.filter.ci
        return np.clip(value, 0.0, self.params.supply)

    def x(self, h):
        return self.x_end + (self.x0 - self.x_end) * np.exp(-h / self.tau_f)

    def z(self, h):
        if self.tau_r == 0:
            return self.x(h)
        a, b = self.x_end, self.x0 - self.x_end
        tau_f, tau_r = self.tau_f, self.tau_r
        if abs(tau_f - tau_r) < 1e-6 * tau_f:
            return a + (self.z0 - a) * np.exp(-h / tau_r) + b * (h / tau_r) * np.exp(-h / tau_r)
        k = b * tau_f / (tau_f - tau_r)
        return a + k * np.exp(-h / tau_f) + (self.z0 - a - k) * np.exp(-h / tau_r)

    def tune_current(self, h):
        tune = self.params.tune
        drive = self.direct * self.x(h) + (1 - self.direct) * self.z(h)
        dc = np.polynomial.polynomial.polyval(self.vi(h), tune.dc_coefficients)
        return dc + tune.gp * drive

    def slow_current(self, h):
        return self.i_slow0 + self.slow_rate * h

    def current(self, h):
        """Tail current that gives the ring frequency through the band's law."""
        current = self.tune_current(h)
        if self.slow is None:
            return current
        settled = self.slow_current(h)
        return (self.i_ref + self.slow.settled * (settled - self.i_ref)
                + self.slow.dynamic * (current - settled))

    def frequency(self, h):
        if self.scale == 0:
            return np.zeros_like(np.asarray(h, dtype=float))
        return self.scale * self.params.ring.laws[self.band].frequency(self.current(h))

    def phase(self, h):
        """Ring cycles from the start of the piece to h."""
        if h <= 0 or self.scale == 0:
            return 0.0
        pieces = max(1, math.ceil(h / _PIECE))
        edges = np.linspace(0.0, h, pieces + 1)
        middle = 0.5 * (edges[1:] + edges[:-1])
        half = 0.5 * (edges[1:] - edges[:-1])
        nodes = (middle[:, None] + half[:, None] * _NODES[None, :]).ravel()
        values = self.frequency(nodes).reshape(pieces, -1)
        return float(np.sum(half * (values @ _WEIGHTS)))


class Loop:
    ring_scale: float = 1.0

    def __init__(self, params: LoopParams, band: int = 8, vi: float | None = None):
        self.params = params
        self.band = band
        self.vi = params.preset.voltage if vi is None else float(vi)
        self.x = 0.0
        self.z = 0.0
        self.phase = 0.0

        # The load bias starts settled, at the tail current of the starting state
        self.i_ref = self.i_slow = params.tune.dc(self.vi)
        self.time = 0.0
        self.period = 1 / params.f_ref
        self._pending_step = 0.0

        # Divider held, PFD reset
        self.running = False
        self.next_fb_phase = math.inf
        self.up = self.dn = False
        self.up_time = self.dn_time = 0.0
        self.events = []
        self._sequence = 0
        self.feedback_times = []

        # Controls of the period in progress
        self.loop_en = False
        self.preset_on = True
        self.n = 24

    @property
    def vp(self):
        return self.params.filter.vrefp + self.x

    def current(self):
        return self._piece().current(0.0)

    def frequency(self):
        return float(self._piece().frequency(0.0))

    def step_reference_phase(self, seconds: float) -> None:
        """Move every reference edge after the next one by `seconds` (later if positive)."""
        self._pending_step += seconds

    def reference_cycle(self, *, band: int, n: int, loop_en: bool, preset: bool,
                        div_hold: bool) -> CycleResult:
        t0 = self.time
        t1 = t0 + self.period + self._pending_step
        self._pending_step = 0.0
        self.band, self.n = band, n
        self.loop_en, self.preset_on = loop_en, preset
        self._flags = {"up": False, "dn": False}
        self._fb_count = 0
        self._errors = []
        start_phase = self.phase

        # Hold, or release on this edge
        releasing = False
        if div_hold:
            self.running = False
            self.up = self.dn = False
            self.events = []
        elif not self.running:
            self.running = True
            self.next_fb_phase = self.phase + self.params.divider.first_cycles(n)
            releasing = True
        if not div_hold and not releasing:
            self._reference_edge(t0)

        self._advance_to(t1)
        return CycleResult(
            ring_cycles=self.phase - start_phase,
            fb_edges=self._fb_count,
            up_late=self._flags["up"],
            dn_late=self._flags["dn"],
            phase_error_s=self._errors[-1] if self._errors else math.nan,
            frequency_hz=self.frequency(),
        )

    # Analog state between events

    def _piece(self):
        params = self.params
        i_dc = params.tune.dc(self.vi)
        i_int = i_prop = 0.0
        if self.loop_en and (self.up or self.dn):
            up_i, dn_i = params.integral_pump.currents(self.vi, i_dc, self.vi)
            up_p, dn_p = params.proportional_pump.currents(self.vp, i_dc, self.vi)
            i_int = up_i * self.up - dn_i * self.dn
            i_prop = up_p * self.up - dn_p * self.dn
        return _Piece(params, self.band, self.ring_scale, self.vi, self.x, self.z,
                      i_int, i_prop, self.preset_on, (self.i_ref, self.i_slow))

    def _pumping(self):
        return self.loop_en and (self.up or self.dn)

    def _move(self, piece, h):
        slow = self.params.slow
        if slow is not None and h > 0:
            nodes = 0.5 * h * (1 + _NODES)
            mean = float(0.5 * _WEIGHTS @ piece.tune_current(nodes))
            self.i_slow += (mean - self.i_slow) * -math.expm1(-h / slow.tau)
        self.phase += piece.phase(h)
        self.vi = float(piece.vi(h))
        self.x = float(piece.x(h))
        self.z = float(piece.z(h))
        self.time += h

    def _advance_to(self, t_end):
        while True:
            t_event = self.events[0][0] if self.events else math.inf
            t_next = min(t_event, t_end)
            if self._pumping():
                t_next = min(t_next, self.time + _PUMP_PIECE)
            piece = self._piece()
            h = t_next - self.time

            # Ring edge that clocks the next feedback edge
            if self.running and self.ring_scale > 0:
                needed = self.next_fb_phase - self.phase
                if piece.phase(h) >= needed:
                    h_edge = brentq(lambda s: piece.phase(s) - needed, 0.0, h,
                                    xtol=1e-17, rtol=1e-14)
                    self._move(piece, h_edge)
                    self.phase = self.next_fb_phase
                    self._push(self.time + self.params.divider.delay, "fb")
                    self.next_fb_phase += self.n
                    continue

            self._move(piece, h)
            self.time = t_next
            if self.time >= t_end and t_event >= t_end:
                self.time = t_end
                return
            while self.events and self.events[0][0] <= self.time:
                _, _, kind = heapq.heappop(self.events)
                self._handle(kind)

    def _push(self, time, kind):
        self._sequence += 1
        heapq.heappush(self.events, (time, self._sequence, kind))

    # PFD

    def _reference_edge(self, t):
        pfd = self.params.pfd
        if not self.up:
            self.up = True
            self.up_time = t
            if self.dn:
                self._compare()
        self._push(t + pfd.window_lag, "sample_up")

    def _feedback_edge(self, t):
        pfd = self.params.pfd
        self._fb_count += 1
        self.feedback_times.append(t)
        if not self.dn:
            self.dn = True
            self.dn_time = t
            if self.up:
                self._compare()
        self._push(t + pfd.window_lead, "sample_dn")

    def _compare(self):
        self._errors.append(self.dn_time - self.up_time)
        self._push(max(self.up_time, self.dn_time) + self.params.pfd.reset_delay, "reset")

    def _offset_charge(self):
        """Bring the charge of the overlap just ended to the pumps' measured net charge."""
        if not self.loop_en:
            return
        params = self.params
        i_dc = params.tune.dc(self.vi)
        overlap = params.pfd.reset_delay
        up_p, dn_p = params.proportional_pump.currents(self.vp, i_dc, self.vi)
        self.x += params.proportional_pump.offset_charge(self.vi, up_p, dn_p, overlap) / \
            params.filter.cp
        if not self.preset_on:
            up_i, dn_i = params.integral_pump.currents(self.vi, i_dc, self.vi)
            charge = params.integral_pump.offset_charge(self.vi, up_i, dn_i, overlap)
            self.vi = float(np.clip(self.vi + charge / params.filter.ci, 0.0, params.supply))

    def _handle(self, kind):
        if kind == "fb":
            self._feedback_edge(self.time)
        elif kind == "reset":
            self._offset_charge()
            self.up = self.dn = False
        elif kind == "sample_up":
            self._flags["up"] |= self.up and not self.dn
        elif kind == "sample_dn":
            self._flags["dn"] |= self.dn and not self.up
