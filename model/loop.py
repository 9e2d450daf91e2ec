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
        on the netlists of commit fa99e8e built on 23 December 2026 (cpu_s = 783). Every
        value is the bench's own fit, read from the params.pkl it writes beside its decks
        and rounded to five significant digits, six for the ring's sweeps because the
        three-point laws follow their rounding. Ring: every band at the preset Vi (0.60314 V),
        bands 3 to 14 also at Vi = 0.3 and 0.9 V, each with its own tail input current;
        bands 0 to 2 and 15 take the shape of their nearest measured band. Gp, vrefp and
        both pumps' DC tables from its DC sweeps, with the tail current against Vi fitted as
        a cubic. Rp, Cp and Ci from its AC run, the reset delay and both lock windows from
        its PFD run, and the ring's lags at 50 and 100 MHz and the divider latency from its
        modulation run. The net charge at zero error and the pulse gains on each side come
        from its offset run at Vi = 0.3, 0.6, 0.6421 (the lock at N = 24 in band 6) and
        0.9 V, and the ring's gain 15 to 25 ns after a tail step and once settled, over the
        slope of the band's law, from its step runs at that lock. The preset time constant
        gives the bandgap_preset bench's 1.5 mV after 16 ns from 0.3 V.
        """
        # Ring sweeps: frequency (GHz) at the preset, 0.3 V and 0.9 V, and tail input
        # current (uA) at 0.3 V, the preset and 0.9 V
        preset = (5.98169, 5.19363, 4.54034, 4.01643, 3.58989, 3.23798, 2.94455, 2.69594,
                  2.50408, 2.31142, 2.15264, 2.01216, 1.89412, 1.78273, 1.68595, 1.59762)
        currents = {3: (337.256, 398.795, 460.235), 4: (335.793, 398.807, 460.829),
                    5: (334.857, 398.790, 461.055), 6: (334.148, 398.797, 461.164),
                    7: (333.582, 398.782, 461.186), 8: (333.188, 398.829, 461.183),
                    9: (332.841, 398.796, 461.089), 10: (332.537, 398.793, 460.989),
                    11: (332.282, 398.789, 460.820), 12: (332.128, 398.791, 460.669),
                    13: (332.006, 398.788, 460.496), 14: (331.932, 398.793, 460.348)}
        low = {3: 3.50482, 4: 3.12321, 5: 2.80007, 6: 2.53648, 7: 2.31533, 8: 2.15258,
               9: 1.98065, 10: 1.84117, 11: 1.71695, 12: 1.61761, 13: 1.51928, 14: 1.43582}
        high = {3: 4.50727, 4: 4.04903, 5: 3.65950, 6: 3.33138, 7: 3.05613, 8: 2.83534,
                9: 2.62138, 10: 2.44246, 11: 2.28429, 12: 2.14833, 13: 2.02392, 14: 1.91484}

        # Bands outside the measured range take the shape of the nearest one
        laws = []
        for band in range(16):
            model = min(max(band, 3), 14)
            scale = preset[band] / preset[model]
            points = [1e9 * scale * f for f in (low[model], preset[model], high[model])]
            laws.append(BandLaw([1e-6 * i for i in currents[model]], points))

        # Tail input current against Vi at Vp = vrefp, DC
        vi = tuple(0.3 + 0.05 * k for k in range(13))
        tail = (330.74, 341.77, 352.94, 364.19, 375.48, 386.79, 398.08, 409.33, 420.49,
                431.52, 442.27, 452.54, 462.11)
        tune_dc = np.polynomial.polynomial.polyfit(vi, [1e-6 * i for i in tail], 3)
        tune = Tune(tuple(tune_dc), 260.42e-6)

        # Pump tables (uA): cp_prop against Vp with Vi at 0.6 V, cp_int against its own Vi
        vrefp = 0.61918
        vp = tuple(vrefp + 0.05 * k for k in range(-8, 11))
        prop_up = (54.057, 53.871, 53.678, 53.477, 53.268, 53.048, 52.817, 52.573, 52.312,
                   52.029, 51.716, 51.360, 50.940, 50.432, 49.792, 48.848, 46.562, 39.632,
                   26.260)
        prop_down = (44.338, 45.443, 46.182, 46.713, 47.041, 47.187, 47.203, 47.147, 47.060,
                     46.959, 46.854, 46.748, 46.642, 46.538, 46.435, 46.333, 46.234, 46.136,
                     46.041)
        int_up = (9.9941, 10.297, 10.600, 10.901, 11.199, 11.494, 11.782, 12.061, 12.330,
                  12.584, 12.820, 13.030, 13.200)
        int_down = (8.6434, 8.9132, 9.1863, 9.4618, 9.7380, 10.014, 10.288, 10.560, 10.831,
                    11.098, 11.360, 11.612, 11.848)

        # Net charge (fC) at zero error and pulse over DC current, late and early
        lock_vi = (0.3, 0.6, 0.6421, 0.9)
        proportional = Pump(vp, tuple(1e-6 * i for i in prop_up),
                            tuple(1e-6 * i for i in prop_down), (tune.dc(0.6),) * len(vp),
                            lock_vi=lock_vi,
                            lock_charge=tuple(1e-15 * q for q in (0.58480, 0.96849, 0.91962,
                                                                  1.4586)),
                            up_gain=(1.0208, 0.96713, 0.99012, 0.88037),
                            down_gain=(1.0852, 1.0645, 1.0300, 1.0940))
        integral = Pump(vi, tuple(1e-6 * i for i in int_up), tuple(1e-6 * i for i in int_down),
                        tuple(tune.dc(v) for v in vi),
                        lock_vi=lock_vi,
                        lock_charge=tuple(1e-15 * q for q in (0.097556, 0.14395, 0.11370,
                                                              -0.046361)),
                        up_gain=(1.0806, 1.0244, 1.0877, 0.91413),
                        down_gain=(1.0777, 1.1679, 1.1200, 0.96708))

        return cls(
            ring=Ring(laws),
            dynamics=RingDynamics.from_two_lags((50e6, 100e6), (34.094, 60.106)),
            tune=tune,
            proportional_pump=proportional,
            integral_pump=integral,
            filter=Filter(rp=9.5752e3, cp=0.54351e-12, ci=2.4746e-12, vrefp=vrefp),
            pfd=Pfd(reset_delay=226.04e-12, window_lead=53.180e-12, window_lag=26.724e-12),
            divider=Divider(extra_cycles=-1.6360, delay=227.44e-12),
            preset=Preset(voltage=0.60314, tau=16e-9 / math.log(300 / 1.5)),
            supply=1.2,
            slow=RingSlow(dynamic=1.0003, settled=0.87487, tau=30e-6),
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
