Loop model
==========

The loop model in ``model/`` is a Python package (numpy and scipy) that steps the loop from
one reference or feedback edge to the next. It holds one class per block, and the ``model``
bench fills every class from short transistor runs at its corner before it runs the loop.
The same loop object is driven by the logic bench, which runs the SystemVerilog against it,
and by the model bench, which also linearises it for bandwidth and phase margin.

Blocks
------

The classes are in ``model/blocks.py`` and are gathered in ``LoopParams``
(``model/loop.py``). The ring and its tuning are described in terms of the tail input
current, the sum of ``itail_i`` and ``itail_p`` as ring_tune delivers it to ring_core.

=============  ==============================================  ===================================
Class          Holds                                           Measured by the model bench
=============  ==============================================  ===================================
Ring           one ``BandLaw`` per band, f against tail        every band at the preset Vi, and
               input current                                   the bands near 2 to 3.5 GHz with
                                                               Vi moved to about 0.3 and 0.9 V
RingDynamics   the response of the ring frequency to Vp:       50 and 100 MHz currents into Vp,
               a pole and a delay                              ring frequency against Vp
Tune           tail input current against Vi at Vp = vrefp     DC sweeps of Vi (cubic fit over
               (cubic), and Gp                                 0.25 to 0.95 V) and of Vp against
                                                               vrefp (Gp)
Pump           UP and DN current against output voltage,       DC sweeps of Vp and of Vi with UP
               with the bias current of each point             or DN held on
Filter         Rp, Cp, Ci and vrefp                            an AC run into Vp and Vi
Pfd            reset delay, lock window for a lead and a lag   one run of 16 edge pairs
Divider        ring cycles from release to the ring edge of    the modulation run, which
               the first feedback edge, and the delay from     releases the divider at 3 ns
               that edge
Preset         vpreset and the time constant of the preset     vpreset from the band runs; the
                                                               time constant is typed in from
                                                               the bandgap_preset bench
=============  ==============================================  ===================================

Every run holds ``culvr_control`` and ``culvr_clock`` from ``cells/culvr_core.spice``, with
0 V ammeters between them on the tail inputs, so ring_tune, the bandgap and the LDO are the
real ones. Band runs step the band code every 1.5 ns (2.2 ns from band 10 on) in one
transient and measure each band after the first 0.45 ns. For the runs away from the preset,
the preset is released at 0.1 ns and a 1 ns current pulse moves Vi, because an operating
point with Vi held at 0.3 V by ``.ic`` does not converge at the slow corner. The band steps
start 14 ns later, because the tail current follows Vi with a time constant of about 5 ns
at the slow corner. The law of a band uses the current and frequency measured together, so
it does not depend on where Vi lands. The DC sweeps hold Vi, and Vp against vrefp, with voltage
sources through ammeters, and drive the pump switches over the held PFD's outputs. The PFD
run holds ``culvr_control`` alone with the ring tails off and drives ``fb`` through 1 kOhm.
The reset delay is the time both pumps are on, and a window is the middle between the
largest clear and the smallest flagged offset at the pins. A window that does not bracket
is reported and left out, and the model then never sets that flag. No figure of the bench
depends on the flags.

The pumps take their current from a copy of the ring's DC tail current, so a pump's
current is scaled by the tail current at the loop's Vi over the tail current of its sweep
point. For cp_int the sweep moves Vi itself, so the scale is one.

``LoopParams.typical()`` gives typed-in typical values for benches that need a loop without
running the measurements (the logic bench). Its docstring names the runs they came from.

Stepping the loop
-----------------

``Loop.reference_cycle`` runs one reference period with the controls that the logic drives
from its starting edge (band, N, ``loop_en``, ``preset``, ``div_hold``). Inside the period
the loop moves from event to event: reference and feedback edges, the PFD reset one reset
delay after both flops are set, and the two lock-window samples. Between events the pump
currents are constant, so Vi is a ramp (an exponential toward vpreset while ``preset`` is
high), Vp less vrefp is an exponential toward Ip·Rp with time constant Rp·Cp, and the
lagged proportional drive follows Vp through one pole whose time constant is the sum of
the fitted pole and delay (the same group delay at low frequency). The ring frequency is the
band's law at the resulting tail current, and the ring phase is its integral, taken by
Gauss-Legendre quadrature over pieces of at most 2 ns. A feedback edge leaves the divider
delay after the ring phase passes N + extra cycles from release and every N cycles after
that. Its time is found with ``brentq``. Pump currents are taken from the tables at the
start of each piece, and a piece with a pump on is at most 1 ns long.

``div_hold`` resets the PFD and clears every edge in flight. When it falls, the divider
restarts on that period's reference edge, and that edge does not set UP, so the first
comparison is the next reference edge against the first feedback edge. ``up_late`` is set
when UP alone is high one lag window after a reference edge, and ``dn_late`` when DN alone
is high one lead window after a feedback edge. ``phase_error_s`` is the feedback edge
time less the reference edge time of the last comparison that completed in the period (NaN
if none did). ``step_reference_phase`` moves every reference edge after the next one, so
its effect shows in the second period after the call. Setting ``ring_scale`` scales every
band (0 is a dead ring).

Bandwidth and phase margin
--------------------------

``model/linear.py`` builds the open-loop gain at a band, N and Vi:

.. math::

   L(s) = \frac{K}{N s}\left(\frac{I_i G_i}{s C_i}
          + \frac{I_p G_p R_p H(s)}{1 + s R_p C_p}\right) e^{-s T/2}

K is d f / d I of the band's law at the lock current, Gi the slope of the tail current
against Vi there, Ip and Ii the means of UP and DN at the lock voltages, H the ring's
response to Vp and T the reference period. The integral path does not pass through the
ripple pole or the ring's lag, because Vi moves slowly. Bandwidth is the lowest frequency
where |L| = 1, and phase margin is 180 degrees plus the phase of L there. The closed-loop
-3 dB frequency is printed for information. The bench evaluates every N from 16 to 28
(even) in every band whose Vi range of 0.3 to 0.9 V reaches N · 125 MHz, at the Vi where
that band runs at N · 125 MHz with Vp at vrefp.

Relock
------

``model/search.py`` holds the band search with the logic's rules (see Band calibration)
and the relock run. The bench first runs the start-up sweep on the loop object at the
corner: one count of ring/4 over 16 reference cycles in every band at the preset Vi. For
each N it then searches and locks, and from that locked state it writes every other N.
Relock time runs from the write of N to the start of the first of 100 consecutive periods
in which the phase error is under 50 ps and the period's ring cycles are within 100 ppm of
N. It includes 16 ns to open and preset, 144 ns for each count and 8 ns to close. The
bench prints the worst time and the largest number of counts over every ordered pair of N.

Running the bench
-----------------

Run it at one corner through signoff:

.. code-block:: sh

   signoff sim signoff/culvr.toml model --corner slow

It prints the rows' figures (``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg``, ``relock_us``),
the fitted parameters, and the CPU seconds of each part. At the slow corner it calls
``jitter_figures`` of ``benches/noise.py`` with the linearised loop at N = 24 and prints
``jitter_ps`` when that call succeeds. The fitted parameters are kept in ``params.pkl`` in
the run's folder for inspection.

Results
-------

Figures of ``signoff sim`` runs of bench ``model`` through a private copy of
``signoff/culvr.toml``, on the schematics as committed with estimated wire loads (the
repaired bias, pumps, regulator and dividers, and the proportional pump's bias copy raised
1.3 times). CPU time is the bench's own count (ngspice and the model), on a machine shared
with other runs.

=====================================  ==============  ==============  ==============  ==========
Figure                                 Typical         Slow            Fast            Limit
=====================================  ==============  ==============  ==============  ==========
Bandwidth, lowest (f_c)                5.09 MHz        3.80 MHz        not run         3.5 MHz
Bandwidth, highest (f_c)               5.32 MHz        4.25 MHz        not run         7.0 MHz
Phase margin, lowest                   56.7 deg        57.2 deg        not run         50 deg
Closed-loop -3 dB, highest             10.04 MHz       7.69 MHz        not run
Relock, worst change of N              0.976 us        not met         not run         1.5 us
Counts, most for one change of N       1               1               not run         3
Jitter at 3.0 GHz (estimate)           not run         15.15 ps        not run         10 ps
Static phase error in lock             not printed     -58 to -63 ps   not run
PFD reset delay (both pumps on)        537 ps          764 ps          not run
Ring lag at 50 MHz                     48 deg          60 deg          not run
CPU time                               1089 s          1641 s          not run
=====================================  ==============  ==============  ==============  ==========

At the slow corner every lock settles with the feedback 58 to 63 ps ahead of the
reference, so no change of N meets the 50 ps limit. The offset is the PFD's reset delay
times the integral pump's remaining UP/DN mismatch. The relock row stays open until the
reset delay comes down toward the planned 150 ps. The fast corner's first run stopped at the
DC sweep of Vi from 0.2 V, and the bench now sweeps Vi over 0.3 to 0.9 V, where that sweep
converges at the fast corner. A full fast run of the bench as it stands was not finished
when this table was written.
