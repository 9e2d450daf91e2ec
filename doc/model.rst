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
RingSlow       the ring's gain 15 to 25 ns after a tail step   two step runs at the lock Vi of
               and once its load bias has settled, over the    N = 24
               law's slope, and the time constant between
Tune           tail input current against Vi at Vp = vrefp     DC sweeps of Vi (cubic fit over
               (cubic), and Gp                                 0.25 to 0.95 V) and of Vp against
                                                               vrefp (Gp)
Pump           UP and DN current against output voltage,       DC sweeps of Vp and of Vi with UP
               with the bias current of each point, and        or DN held on, and the offset run
               the net charge and gain of pulses against Vi    at Vi = 0.3, 0.6 and 0.9 V and at
                                                               the lock Vi of N = 24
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
sources through ammeters, and drive the pump switches over the held PFD's outputs. The
modulation run also gives the divider's feedback edge at the PFD's pin, from 10 to 90 %
(the median over its edges after release). The PFD run holds ``culvr_control`` alone with
the ring tails off and drives ``fb`` through 1 kOhm from a linear ramp over that edge
divided by 0.8, so the source's 10 to 90 % time is the divider's; the ramp has the
divider's rise time, not its shape, and the 1 kOhm and the pin's load slow it further.
The reset delay is the time both pumps are on, and a window is the middle between the
largest clear and the smallest flagged offset at the pins. A window that does not bracket
is reported and left out, and the model then never sets that flag. No figure of the bench
depends on the flags.

The lock point is the band whose Vi at N = 24 (3.0 GHz) is nearest the preset, at that Vi
from the band's law. The offset run adds it to its Vi points unless it is within 10 mV of
one, and the ring step runs are taken there.

The ring's load bias vbl follows a tail-current step at once through the feed-forward
capacitor, and the rest of its move settles through the amplifier's 2 MOhm and 15 pF in
about 30 us. The ring's gain inside the loop is therefore not its settled slope. Two runs
at the lock point measure both, with the pumps off. The stepped run starts with Vi at the
lock Vi by ``.ic`` and moves it 40 mV at 5 ns with a 1 ns charge into Ci, so the tail
current moves by about 2 % through the real ring_tune. The held run starts at the stepped
Vi, so its load bias is settled. The settled gain is the difference of the two runs before
the step, over the difference of their tail input currents. The dynamic gain is the stepped
run's move from before the step to 15 to 25 ns after it, less the drift that the held run
shows between the same windows. ``RingSlow`` keeps both as ratios to the slope of the band's
law at the mean current, with a time constant of 30 us typed in from the schematic (XRF and
XCFF of ring_core), because a transistor run of that length is out of reach.

The step goes into Vi, because the slow term only matters far below the integral zero,
where the integral path carries the loop. A step of the proportional current settles to a
different slope: 3 uA into Vp read 6.25 MHz/uA within 25 ns and 8.15 MHz/uA settled at
typical (band 6, Vi 0.651 V), and 8.10 and 9.46 MHz/uA at slow (band 3, Vi 0.656 V), in
scratch runs of the model bench with that step in place of the Vi step.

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
band's law at an effective tail current, and the ring phase is its integral, taken by
Gauss-Legendre quadrature over pieces of at most 2 ns. A feedback edge leaves the divider
delay after the ring phase passes N + extra cycles from release and every N cycles after
that. Its time is found with ``brentq``. Pump currents are taken from the tables at the
start of each piece, and a piece with a pump on is at most 1 ns long.

With a ``RingSlow`` in the parameters, the loop carries the settled part of the tail
current, a low-pass copy with the slow term's time constant that starts equal to the tail
current of the loop's starting state. The effective current is the starting current, plus
``settled`` times the move of the settled part from it, plus ``dynamic`` times the rest of
the tail current. A step therefore moves the ring at the dynamic gain at once and at the
settled gain after many time constants. Inside a piece the settled part is a ramp at its
rate at the start of the piece, and at the end of the piece it is moved by the mean tail
current over the piece. Without a ``RingSlow`` the ring follows its law at the tail current
itself.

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

   L(s) = \frac{K S(s)}{N s}\left(\frac{I_i G_i}{s C_i}
          + \frac{I_p G_p R_p H(s)}{1 + s R_p C_p}\right) e^{-s T/2}

   S(s) = \frac{1 + s \tau k_d / k_s}{1 + s \tau}

K is the settled d f / d I (the band law's slope at the lock current times ``settled``,
k_s), S the slow term with the dynamic gain k_d above its pole at 1 / (2 pi tau), Gi the
slope of the tail current against Vi there, H the ring's response to Vp and T the
reference period. The integral path does not pass through the ripple pole or the ring's
lag, because Vi moves slowly.

Ii and Ip are the charge per second of phase error that each pump delivers in pulses, its
DC current times its pulse gain at the operating point's Vi from the offset run's tables. Both pumps see the same error, so the
loop is built twice: with the feedback late (both UP gains) and early (both DN gains).
``bw_max_mhz`` is the highest crossover of the higher-gain direction, ``bw_min_mhz`` the
lowest crossover of the lower-gain direction, and ``pm_min_deg`` the lowest margin of
either direction. The DC form, with the mean of each pump's UP and DN DC currents, the
settled slope and no slow term, is printed beside them as ``bw_dc_min_mhz``,
``bw_dc_max_mhz`` and ``pm_dc_min_deg`` for information. A pump without a gain table, or
with one that does not pair with its Vi points or holds a gain that is not positive, stops
the bench.

Bandwidth is the lowest frequency where |L| = 1, and phase margin is 180 degrees plus the
phase of L there. The closed-loop -3 dB frequency is printed for information. The bench
evaluates every N from 16 to 28 (even) in every band whose Vi range of 0.3 to 0.9 V
reaches N · 125 MHz, at the Vi where that band runs at N · 125 MHz with Vp at vrefp. The
jitter estimate at slow takes the mean of the two directions' pulse currents, because
noise moves the error both ways.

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
the DC form beside them, the lock point with the pulse gains and ring gains there, the fitted
parameters, and the CPU seconds of each part. At the slow corner it calls
``jitter_figures`` of ``benches/noise.py`` with the linearised loop at N = 24 and prints
``jitter_ps`` when that call succeeds. The fitted parameters are kept in ``params.pkl`` in
the run's folder for inspection.

Results
-------

Figures of the ``model`` bench in the clean-clone CI run of commit e29892b, on the
schematics with estimated wire loads. The ring lag is the ring's response to a tone on Vp,
through ring_tune's proportional path. CPU time is the bench's own count (ngspice and the
model).

=====================================  ==============  ==============  ==============  ==========
Figure                                 Typical         Slow            Fast            Limit
=====================================  ==============  ==============  ==============  ==========
Bandwidth, lowest (f_c)                5.33 MHz        4.54 MHz        5.65 MHz        3.5 MHz
Bandwidth, highest (f_c)               5.74 MHz        5.11 MHz        6.33 MHz        7.0 MHz
Phase margin, lowest                   58.4 deg        57.6 deg        59.1 deg        50 deg
Closed-loop -3 dB, highest             10.46 MHz       9.38 MHz        11.43 MHz
Relock, worst change of N              0.704 us        0.712 us        0.736 us        1.5 us
Counts, most for one change of N       1               1               1               3
Jitter at 3.0 GHz (estimate)           not run         7.79 ps         not run         10 ps
PFD reset delay (both pumps on)        179.2 ps        180.6 ps        161.9 ps
Ring lag at 50 MHz, from Vp            25.2 deg        33.7 deg        18.7 deg
CPU time                               1010 s          1604 s          1313 s
=====================================  ==============  ==============  ==============  ==========

That run took the bandwidth and phase margin from the pumps' DC currents and the law's
slope, before the pulse gains and the slow term were added.

Figures of the ``model`` bench on the pulse gains and the ring's slow term, from
``signoff sim`` of model at each corner on the netlists of the Gp change (Gp set by RGP, Ip
at 4.1 times the integral bias, Ci at 2.4 pF, offset run at a 10 ps step), on the
schematics with estimated wire loads. The pulse gains and ring gains are those at the lock
point of N = 24. CPU time is the bench's own count.

=====================================  ==============  ==============  ==============  ==========
Figure                                 Typical         Slow            Fast            Limit
=====================================  ==============  ==============  ==============  ==========
Lock point at N = 24 (band, Vi)        6, 0.642 V      3, 0.649 V      10, 0.667 V
Pulse gain, cp_int UP / DN             1.09 / 1.12     1.08 / 1.14     1.09 / 1.09
Pulse gain, cp_prop UP / DN            0.99 / 1.03     0.98 / 0.99     1.00 / 1.01
Ring gain within 25 ns of a Vi step    6.23 MHz/uA     8.03 MHz/uA     4.76 MHz/uA
Ring gain settled                      5.45 MHz/uA     6.30 MHz/uA     4.65 MHz/uA
Slope of the band's law                6.23 MHz/uA     8.01 MHz/uA     4.76 MHz/uA
Bandwidth, lowest (lower direction)    5.37 MHz        4.77 MHz        5.62 MHz        3.5 MHz
Bandwidth, highest (higher direction)  5.97 MHz        5.64 MHz        6.35 MHz        7.0 MHz
Phase margin, lowest                   53.7 deg        52.9 deg        53.9 deg        50 deg
Closed-loop -3 dB, highest             11.43 MHz       10.93 MHz       12.01 MHz
DC form: bandwidth, lowest             4.70 MHz        3.88 MHz        5.44 MHz
DC form: bandwidth, highest            5.07 MHz        4.27 MHz        6.00 MHz
DC form: phase margin, lowest          56.2 deg        56.4 deg        55.5 deg
Relock, worst change of N              0.608 us        0.760 us        0.632 us        1.5 us
Counts, most for one change of N       1               1               1               3
Jitter at 3.0 GHz (estimate)           not run         7.68 ps         not run         10 ps
CPU time                               830 s           1092 s          1073 s
=====================================  ==============  ==============  ==============  ==========

The pulse gains are within 1.0 to 1.14 at the lock point. Before the offset run stepped at
10 ps, its 40 ps step gave 0.72 to 1.67 and made the higher-gain direction cross up to 1.67
times as high as the other (clean-clone CI run of commit f782226, Design failures, "Model
against the whole deck at fast"). The ring step reads the same dynamic
gain as the slope of the band's law, within 0.4 %, because the law's points away from the
preset are read 14 to 45 ns after Vi has left it. The law is therefore the ring's map just
after a preset, and its frequency at the lock point is 0.35 to 0.77 % above that of the
ring settled at the same Vi (2.9992 against 2.9817 GHz at typical, an earlier run). With
the integral zero raised by the smaller Ci, relock at slow takes 0.760 us and one count,
under the 0.8 us stretch row at every corner.


Comparison with the transistor loop
-----------------------------------

The loop bench checks the model against its own lock run of the whole transistor loop at
N = 24 and prints ``model_error_pct``. The lock run starts 400 ps off with Vi 2 % fast,
settles for 75 reference cycles, holds 8 more, and then every reference edge from the next
on comes 100 ps late. ``benches/agreement.py`` builds the model for the band in use at the
bench's corner, runs it from the lock run's start through all 94 reference edges with the
same step, and compares the 19 edges from the edge 8 cycles before the last one on time.

The band's law is the one the loop bench fits from its own three ring runs. Every other
block is measured with the model bench's DC, AC, PFD, offset and modulation runs at that
band, in the run's ``agreement`` folder. The other bands are left empty, so a model run that leaves
the band stops with an error. The model starts where the transistor run starts:

- Vi at the lock run's start Vi, with the preset off, Vp at rest and the ring's slow term
  at rest there, as the lock run's operating point has them.
- The ring at the start frequency that the loop bench's loop-open run of the same deck
  measures. The model's ring is scaled by the ratio, because a 0.1 % error in the static
  Vi-to-frequency map moves the phase by 8 ps a cycle and would hide the loop's dynamics.
- The divider released one period before the first reference edge, with its first feedback
  edge placed to give the transistor run's first phase error (400 ps).

The model first started where the compared window begins, at the Vi and ring frequency of
the cycles before the step, with Vp at rest. On the repaired pumps the transistor loop is
still pulling in there (at slow its error falls 0.7 ps a cycle while the ring's slow term
moves), and a model started at rest lost that tail: 31.2 % at slow against 16.0 % from the
start (Design failures, "Model from the state before the step").

``step_reference_phase`` delays the reference from the same edge on. The figure is the RMS
of the difference between the two phase-error sequences (ref − fb at each reference edge),
in percent of the RMS of the transistor's sequence.

Pump charge in pulses
~~~~~~~~~~~~~~~~~~~~~

The pumps' DC currents do not give the charge that their pulses deliver. The switches
inject charge, the PFD's pulses are not square, and a pulse delivers more charge per
picosecond of phase error than the DC current. The resting phase error and the offset of
Vp in lock both follow from the net charge per locked cycle, so the offset run measures it
on transistors.

The run holds ``culvr_control`` with Vi at 0.6, 0.3 and 0.9 V in turn, and then at the
lock Vi, from a source through 1 kOhm, and Vp on its own filter. At each Vi the reference
and feedback pins are driven together for 6 cycles (20 at the first Vi, after the release
from the operating point), then with the feedback 60 ps late and 60 ps early for 4 cycles
each. The tail outputs go into a fitted ring
(``behavioural/culvr_clock_fit.spice``) with its divider held, so the run needs no GHz
time step. A transistor ring left unkicked leaves its balanced point within a few
nanoseconds. The run steps at 10 ps at most, with reltol 1e-4, and ends a quarter period
before the reference edge after its last planned one: at 40 ps the net charge at zero
error read 0.28 fC a cycle off at fast, and at 10 ps with the default reltol the run stopped
on a time step of 1e-23 s (Design failures, "Offset run stopped on a time step"). The feedback source ramps over the divider's edge from the modulation run, as
in the PFD run, because the PFD sets DN later on a slow edge than on a sharp one at the
same pin crossing: with the 170 ps ramp that the run used before, the repaired pumps read
cp_int's pulse gains at Vi = 0.6 V as 1.24 and 1.65 at typical, and with a 57 ps edge 1.01
and 0.81. The run has no divider, so the divider's switching on vdd12 and vss is not in it.
Over the last two cycles at each offset, the charge into Vi is what the holding source takes
up, and the charge into Vp is the mean of Vp less vrefp over Rp, against its value before
the first edge.

Two lines through the three charges of a Vi, meeting at zero offset, give the net charge
per cycle at zero error and the charge per second of error with the feedback late (UP
alone) and early (DN alone). The ``Pump`` class keeps them against Vi as ``lock_charge``
and as ``up_gain`` and ``down_gain`` over the DC currents. The loop multiplies each pump's
DC current by its gain at the loop's Vi, and at every PFD reset adds the charge that brings
a zero-error cycle to the measured net charge. A ``Pump`` built without these tables gives
its DC currents alone. The linearised loop takes the same gains at the
lock Vi of each band and N.

Given the loop run's Vi before the step, the comparison also adds it to the offset run's
points and takes the ring step runs there, against the loop bench's law of the band.

You can recompute the figure from a finished loop run without running the loop bench again:

.. code-block:: sh

   build/venv/bin/python benches/agreement.py build/signoff/culvr.sim.loop/spec/loop/typical

It reads the run's band, its Vi before the step and its start Vi and ring frequency (from
its command log), its ring runs and every phase error of its lock run, and simulates with
the run's ``header.spice`` and ``cells.spice``. ngspice also needs the init file that loads
the kit's compact models. signoff keeps it in the ``spice`` folder three levels above the
run, and you can set ``SPICE_USERINIT_DIR`` to another folder that holds a copy.

Results of the comparison
~~~~~~~~~~~~~~~~~~~~~~~~~

Figures of the loop bench in the clean-clone CI run of commit 651e599, on the whole
transistor loop, with the model run from the lock run's start. The phase error before the
step is the one at the ninth compared edge, and the one after it the last of the 19.

=========================================  ==============  ==============  ==============
Figure                                     Typical         Slow            Fast
=========================================  ==============  ==============  ==============
Model error (``model_error_pct``)          17.7 %          15.6 %          54.1 %
Phase error before the step, transistor    17.5 ps         33.6 ps         0.9 ps
Phase error before the step, model         11.0 ps         24.2 ps         -16.5 ps
Phase error at the last edge, transistor   3.2 ps          18.0 ps         -10.3 ps
Phase error at the last edge, model        3.2 ps          10.1 ps         -28.5 ps
=========================================  ==============  ==============  ==============

At fast the two sequences have nearly the same shape, and the difference is the 17 to
18 ps between their resting errors. The model's resting error follows from the net charge
that its offset run measures at zero error at the lock Vi, about -0.3 fC a cycle into Vi at
fast, where the pumps bench, which drives the PFD from the real end of the divider, puts the
zero of net charge within 10 ps of zero. The offset run has no divider, and its feedback pin
is driven from a ramp through 1 kOhm; which of these gives the difference is not found.

The clean-clone CI run of commit f782226, with the model started where the compared window
begins and the offset run on a 170 ps feedback ramp, read 19.7, 9.8 and 51.7 %.

Earlier results, on the two-run form of the loop bench (settling run with a fitted ring,
then a transistor run started in lock) and DC pump gains in the linearised loop, read
19.2, 23.3 and 13.5 % at typical, slow and fast, and before the offset run 156 % at typical.
