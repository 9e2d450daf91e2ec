Design review
=============

Before design work the plan was read against the specification, and concrete cases were
worked through it. A second set of cases came from a later reading of the
plan. The table keeps each finding that held, with its fix and the test or run that covers
it. A row covered by a pending item names that item of ``signoff/pending``.

The first loop that locked on transistors was read again in the same way, and its findings
(L-1 to L-14) are in the second table. The loop as it stood once the logic, the model and
the three corners had landed was read a third time, and its findings (S-1 to S-5) are in the
third table as they are closed. The loop with the feed-forward swing control was read a
fourth time, and its findings (T-1 to T-4) are in the fourth table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Supply ripple passes an LDO in dropout into a ring whose lv nMOS tails follow vring
       (Kvdd near 1 GHz/V), giving 33 to 160 ps pk-pk against 10 ps.
     - blocker
     - npn13G2 tails with emitter degeneration, load replica referred to vring,
       Kvdd at most 100 MHz/V, LDO output capacitor of at least 300 pF and a vdd18 to vring
       transfer of at most -11 dB at 10 MHz at 1.69 V.
     - ``kvdd_mhz_per_v`` of the bands bench, ``ldo_psrr`` bench at the slow corner, then
       the ``ripple`` row (pending)
   * - DR-2
     - The band search bounces between neighbours on a count read to plus or minus one and
       can end in cal_fail.
     - major
     - Accept within the larger of half the larger neighbouring step and 2 counts, stop on a
       bracket, and rewrite the table entry with every count.
     - Logic bench cases ``count_read_error`` and ``every_change_of_n``; ``relock`` row of
       the model bench
   * - DR-3
     - End bands are rejected, jumps leave the bank and a dead ring divides by zero.
     - major
     - Clamp jumps, accept an end band within 10 % of 4N, end in cal_fail without dividing,
       and size the bank for band 0 at 4.6 GHz or more (slow) and band 15 at 2.0 GHz or less
       (fast).
     - Preset frequencies of bands 0 and 15 in the bands bench; logic bench cases
       ``end_band_fastest``, ``end_band_slowest``, ``end_band_out_of_reach`` and ``dead_ring``
   * - DR-4
     - The start-up sweep counts while the filtered bias is still rising, and a resistive
       vpreset leaves Vi short during the count.
     - major
     - ``fast_start`` shorts the bias filter, the sweep waits ten time constants, the table
       is refreshed at every count, and vpreset is buffered to settle Ci within 5 mV in
       16 ns.
     - ``cp_int_preset`` and ``bandgap_start`` benches; logic bench case ``cold_start``
       (the sweep starts at least 2000 cycles after ``fast_start`` falls)
   * - DR-5
     - The PFD keeps clocking UP during a search, so loop close starts with a full-cycle
       pulse and a cycle slip.
     - major
     - Both PFD flops are held reset by ``hold`` and released with the divider.
     - ``pfd_hold`` bench (first pulse under 1 ns)
   * - DR-6
     - The lock detector samples DN with the reference and cannot see a leading feedback
       edge.
     - major
     - DN is sampled by the feedback through a copy of the same delay cells, window at most
       50 ps, and lock needs exactly 32 feedback edges in 32 cycles.
     - ``pfd_window`` bench at slow and fast; logic bench cases ``forced_band`` and
       ``phase_jump_relock``
   * - DR-7
     - The proportional path passes through the load replica loop, which costs phase margin
       below 50 MHz of replica bandwidth.
     - major
     - Replica bandwidth of at least 50 MHz or the proportional current fed forward.
     - ``ring_mod`` bench (dynamic against DC gain) and its ``replica_lag`` row, both
       pending, and the ``phase_margin`` row (pending)
   * - DR-8
     - With Ip fixed, the bandwidth moves by x1.44 with Vi inside a band.
     - major
     - Ip and Ii are copies of the ring's DC tail current.
     - ``cp_currents`` bench with ring_tune's bias; ``bandwidth_low`` and
       ``bandwidth_high`` rows (pending)
   * - DR-9
     - The band targets leave no room for extraction and corner spread.
     - major
     - Unit/fixed capacitance near 0.2, band 0 at 4.6 GHz or more (slow) and band 15 at
       2.0 GHz or less (fast) in the schematic, re-centred after layout.
     - ``range_low``, ``range_high``, ``overlap`` rows of the bands bench
   * - DR-10
     - The longest runs overrun the 30-minute CI aim.
     - major
     - Short windows from ``.ic``, a loop bench that characterises only N = 24, timed runs,
       and the two-run form where the loop deck exceeds 30 minutes.
     - CPU time of each bench in the README. The first whole transistor loop deck took 54 CPU
       minutes at typical, so CI first ran the two-run form. On the feed-forward ring the
       ``loop`` bench judges the lock on the whole deck at every corner (S-4), 24.2 and 22.2
       CPU minutes at typical and slow and 31.2 at fast with the bench's ring runs (pending
       ``loop_fast_whole_deck_time``)
   * - DR-11
     - Relock settling is set by the integral zero, lowest at the slow corner.
     - minor
     - Settling budget of 0.75 us and at most three counts for every change of N.
     - ``relock`` row (pending)
   * - DR-12
     - Bandwidth was undefined.
     - minor
     - Bandwidth is the open-loop unity-gain frequency.
     - ``test_second_order_crossover_margin_and_3db`` and the model bench
   * - DR-13
     - The Rp and Gp noise term was low in the jitter budget.
     - minor
     - Budget carries 4.5 ps for it.
     - ``jitter`` row (pending)
   * - DR-14
     - The power sum was light.
     - minor
     - Budget reads 25.6 mW.
     - ``power`` row (pending)
   * - R2-1
     - The bank's inner plates have no DC path. At -40 C, vring rising from 0 V couples
       about 1.1 V onto them, so a band gate at 1.2 V leaves the switch off.
     - major
     - A weak pull-down on every inner plate.
     - ``bank_after_ramp`` row of the ``ring_ramp`` bench (codes switch after a ramp of
       vring from 0 V)
   * - R2-2
     - Refreshing one table entry after the ring has drifted makes a table step negative,
       so a healthy ring is judged dead.
     - major
     - Judge a dead ring from raw counts, and take steps from an unmodified copy of the
       start-up sweep.
     - Logic bench cases ``stale_table``, ``dead_ring`` and ``ring_stops_mid_search``
   * - R2-3
     - vrefp tunes the ring at about 3.75 GHz/V through Vp, and is in neither the ripple nor
       the jitter budget.
     - major
     - ring_tune takes vp against vrefp with a matched differential input.
     - ``ring_tune`` schematic; ``ripple`` and ``jitter`` rows (pending)
   * - R2-4
     - The lock window has no lower bound and can fall below the static offset allowed.
     - major
     - Both window edges measured at every corner against offset plus peak jitter.
     - ``window_lead`` and ``window_lag`` rows of the ``pfd_window`` bench (40 to 50 ps,
       pending: the window follows gate delay)
   * - R2-5
     - The counter is specified at 1.3 GHz while band 0 can reach 1.77 GHz after the
       divide-by-4 with fast passives and slow MOS.
     - major
     - Counter and divide-by-4 specified for band 0's highest frequency with slow MOS.
     - ``counter_speed`` row of the ``counter`` bench and ``count_band0`` row of the
       ``count`` bench

First loop review
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - At the slow corner the tail current carried 669, 516 and 374 pA/rtHz at 1, 5 and
       10 MHz, mostly flicker of the 10 uA ``ib_ring`` mirror multiplied about 126 times,
       about 19 ps of jitter on its own.
     - blocker
     - Two RC sections (115 kOhm rhigh, 15 pF cmim) after the last reference devices, the
       gate line's capacitor returned to vring, both shorted while ``fast_start`` is
       asserted; ``ib_ring`` raised to 50 uA; mirrors lengthened to 2 um and degenerated by
       0.1 V.
     - ``tail_noise`` bench (207, 178 and 172 pA/rtHz at slow); ``jitter`` row of the model
       bench, whose tail bias term reads 2.17 ps of 7.79 ps at slow (clean-clone CI run of
       commit e29892b)
   * - L-2
     - The tails moved 26 %/V of vring at 10 MHz at the slow corner, because the mirror
       gates did not follow vring.
     - major
     - The filter capacitor on the pMOS gate line is returned to vring, and the bandgap's
       ``ib_ring`` sink is a wide-swing cascode.
     - ``tail_noise`` bench, ``tail_vring_pct_per_v`` (7.9, 7.3 and 12.7 %/V at slow,
       typical and fast); ``ripple`` row
   * - L-3
     - ``bands``, ``count`` and ``ring_mod`` ran the ring from an ideal vring, vrefp and
       ``ib_ring``, and ``ldo_psrr`` loaded the regulator with an ideal-fed sink.
     - major
     - The ``*_loaded`` benches hold culvr_loop or culvr_core with the loop open and every
       real neighbour. They take three to four times the CPU time, so CI still runs the
       benches with the stand-ins (``review_l3`` in the pending list).
     - ``bands_loaded``, ``count_loaded``, ``ring_mod_loaded`` and ``ldo_psrr_loaded``,
       outside CI
   * - L-4
     - Kvdd was read in band 8 only.
     - major
     - ``bands_loaded`` reads it in the bands that serve 3.0 and 3.5 GHz nearest the preset
       Vi, with %/V printed.
     - ``bands_loaded`` (217 to 273 MHz/V at typical and slow on the netlists before the
       repairs, against 100); open as ``review_l4``
   * - L-5
     - DN of both pumps was 12 % low at Vi = 0.3 V at the slow corner.
     - major
     - Wide-swing cascode sinks (W/L = 8, L = 2 um) in both pumps.
     - ``cp_currents`` bench (DN within 2 % of UP from 0.3 to 0.9 V at every corner)
   * - L-6
     - ``div_hold`` held only div2 and the PFD, so the first feedback edge after release fell
       anywhere in the reference cycle.
     - major
     - ``hold`` forces both CML 2/3 cells and the CMOS cell into one state, and the
       converter rests at a known level with its input held.
     - ``divchain`` bench (first-edge spread at most 0.44 ps over three held states for every
       M at slow and fast); ``pfd_hold`` bench with the real chain in four held states
       (``pfd_first_pulse`` row, pending at slow and fast)
   * - L-7
     - The loop run took its band from a stored table and its start Vi from a design slope,
       and started 5.2 % fast instead of 2 %.
     - major
     - The loop bench finds its own band and fits its own tuning curve at its corner.
     - ``loop`` bench figures ``band``, ``start_freq_error_pct`` and ``law_error_pct``
   * - L-8
     - The loop gain was 12 to 14 % under the plan, and Gp followed MOS transconductance
       over the corners.
     - minor
     - The model takes the ring's gain from ring runs. Gp comes from an 80 um pair with
       3.6 kOhm of rppd, Rp's type, between its sources, which takes 54 to 65 % of
       vp - vrefp over the corners, and the proportional pump's bias copy is 4.1 times the
       integral one. The rest of Gp still follows the pair's transconductance
       (``review_l8`` in the pending list).
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` rows of the model bench
   * - L-9
     - Five lv nMOS in the bandgap had their drains on vdd18.
     - minor
     - hv nMOS cascodes on those drains.
     - ``bandgap_start`` bench, ``lv_drain_max_v`` (1.13 V at fast). The kit's own
       safe-operating check is off by default, and with it on, the PSP model reports every
       Newton iteration with no count and flags every hv device on vdd18 too, so the bench
       prints the largest lv drain voltage instead.
   * - L-10
     - The counter path's converter drew 0.2 mA from vdd18 in lock, with its inverters
       idling at their trip point.
     - minor
     - A tail switch, a header and footer on the first stage and input pulls on ``en``.
     - ``cml2cmos`` bench (0.3 uA or less on each supply with ``en`` low); per-block
       figures of the ``power`` bench
   * - L-11
     - Nothing started the chip from its supplies, the loop decks found no operating point
       at the fast corner, and the regulator's real load steps were not run.
     - major
     - ``powerup`` bench from 0 V supplies with the sequencer's timing, ``ldo_load`` bench
       with the light load and the real steps, regulator made stable at light load (300 uA
       divider, new compensation) and the sequencer's regulator wait raised to 768 cycles.
       The loop decks now start at every corner.
     - ``powerup`` and ``ldo_load`` benches; ``loop`` bench at the fast corner
   * - L-12
     - The schematics were written by a generator library.
     - major
     - The generators are removed, and ``cells/*.sch`` are edited by hand.
     - The project tree (no generator remains)
   * - L-13
     - The pump offset was measured at one Vi with ideal bias, and two mismatch samples did
       not converge.
     - minor
     - ``pumps`` bench sweeps Vi = 0.3, 0.6 and 0.9 V with the pumps biased from
       ring_tune's copies, and every sample starts from a solved state.
     - ``pump_offset`` row (pending: 12 to 56 ps against 25 ps)
   * - L-14
     - The CML cells' swallow at 3.5 GHz was never judged.
     - minor
     - A project row on the ratio for every M.
     - ``divider_ratio`` row of the ``divchain`` bench

Second loop review
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-1
     - The ring is tuned through the loads' gate bias vbl, and the replica amplifier that set
       vbl put 209, 70.5 and 32.9 nV/rtHz on it at 100 kHz, 1 MHz and 10 MHz (slow corner,
       3.0 GHz), so the jitter estimate read 15 to 20 ps against 10 ps.
     - blocker
     - The amplifier reaches vbl through a 5 kHz RC, and the tail currents are fed forward
       into vbl through one stage's worth of tail copies, an rsil from vring and a 15 pF
       coupling cmim, with a lead across the proportional copies' emitter resistors and
       loads at 0.26 um. A start-up transmission gate shorts the RC for about 2 us after
       the tails start. vbl and the tail lines are taken into the estimate by df/dV times their
       ``.noise`` density (Design failures, "Load bias noise through the replica
       amplifier").
     - ``jitter`` row of the ``model`` bench, 7.79 ps at slow with every source printed;
       ``replica_lag`` of ``ring_mod``, 7.18, 2.34 and 0.62 deg; ``ring_supply_gain`` of
       ``bands``; ``ripple`` row, 8.34 ps (clean-clone CI run of commit e29892b); ``bank_after_ramp``
       of ``ring_ramp`` for the start-up switch; ``ring_start`` (outside CI) for the start
       from ``ring_en``
   * - S-2
     - Bandwidth and phase margin were judged on the pumps' DC currents, while pulses deliver
       0.7 to 2.1 times that charge per ps of error, and at slow the charge bends at zero
       error.
     - major
     - The model bench measures each pump's charge per ps of error on both sides of zero at
       the lock Vi (offset run with the lock Vi as a fourth point), linearises the loop with
       the feedback late and early, and prints the rows in the worse direction with the DC
       form beside them. The PFD's flops now clear from the delayed both signal, after
       both_clear has ended UP and DN together, and the steering switches are half width;
       the offset and PFD runs drive the feedback over the divider's own edge, measured at
       the PFD's pin. The offset run steps at 10 ps: at 40 ps it biased the pulse gains
       and the net charge (Design failures, "Model against the whole deck at fast").
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` of the ``model`` bench,
       with ``pulse_gain_*`` printed: at the lock Vi 1.09/1.12 (cp_int UP/DN) and 0.99/1.03
       (cp_prop) at typical, 1.08/1.14 and 0.98/0.99 at slow, 1.09/1.09 and 1.00/1.01 at
       fast (``signoff sim`` of model at the three corners, netlists of the Gp change); model
       tests in
       ``tests/test_model_linear.py`` whose bandwidth follows a given pulse-gain table, and
       in ``tests/test_model_bench.py`` for the feedback-edge measurement
   * - S-3
     - The static offset exceeds the lock window at Vi = 0.3 V, so lock may never assert,
       and the pumps bench read it from a line through two errors across the bend of the
       net charge at zero error.
     - major
     - The pumps bench steps the reference over nine errors 10 ps apart at each Vi and takes
       the zero of the net charge by bisection (``benches/offset.py``), with the feedback
       from the real end of the divider (div23_cmos with its cmos2cml return). The PFD's
       outputs and the pump drivers swing fully on the shortest pulse, and the DN sink sits
       1.25 % under its mirror, which centres the zero of net charge over Vi. Its slope with
       Vi is not mended, so the slow corner still misses after four recorded attempts
       (Design failures, "Static offset over 25 ps at slow (open)"). The slope follows the
       dump line's offset from Vi: a rebuilt dump-line buffer met 25 ps at every corner but
       took the phase margin at typical to 49.9 deg and was not kept.
     - ``pump_offset`` row, met at typical: 2.96 to 20.34 ps over five samples (``signoff sim``
       of pumps on the netlists of the Gp change; 2.99 to 20.34 ps in the clean-clone
       CI run of commit 651e599); 4.84 to 9.79 ps at fast and 29.5 to over 39 ps at slow
       (``signoff sim`` of pumps, pending ``pump_offset_slow``); logic-bench case
       ``lock_at_largest_offset`` at 39.07 ps, a listed miss
   * - S-4
     - The slow corner's ``lock`` row rested on a settling run with a fitted ring, which read
       46.1 ps while the whole transistor deck settled to 64.4 ps.
     - major
     - The loop bench's lock run is the whole deck at every corner, with the reference step
       for the model comparison after it has settled, and the settling run is gone. The
       model runs from the lock run's own start through the same step. The lock run with
       the bench's ring runs takes 24.4 and 22.1 CPU minutes at typical and slow and 33.8 at
       fast, so at fast it is not shown to be within the 30 minutes for which the
       specification allows it (pending ``loop_fast_whole_deck_time``).
     - ``lock``, ``lock_typical`` and ``model_agreement`` of the ``loop`` bench at every
       corner: 16.4, 36.1 and 4.3 ps at typical, slow and fast, with the model's agreement
       8.4, 14.6 and 9.8 % (``signoff sim`` of loop at the three corners, netlists
       of the Gp change); ``make loop`` at the three corners, recorded in the README
   * - S-5
     - ``make lock`` printed nothing for about 23 minutes, reported ``model_agreement`` as
       met at typical while the README called the row not met, wrote the committed plot for
       any corner, and the plot did not label its limit lines, the error's sign or the
       reference step.
     - minor
     - ``make lock`` streams the bench's log while signoff runs (``benches/follow.py``),
       prints after the row lines the corners at which CI judges each loop row
       (``benches/row_corners.py``), writes the plot of a corner other than typical under
       ``build/``, and the plot labels the 50 ps lines, the sign of t_ref - t_fb and the
       100 ps step.
     - ``tests/test_plot_loop.py``; a run of ``make lock`` in a fresh clone of commit 5747a50
       with ``HOME`` empty, which showed the log from the first ring run, printed the rows of
       typical with ``model_agreement`` missed at 23.1 %, the corners of each loop row and the
       plot it wrote, and ended with make's error status because that row is missed

Third loop review
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-4
     - At the slow corner the whole transistor loop settled to a flat 64.4 ps, the feedback
       edge leading, outside the PFD's lock window, so lock would not assert.
     - blocker
     - The feedback edge took 212 ps and reached the PFD's flop 52 ps later than the
       reference's. The divider's feedback output now comes through a tapered chain of three
       inverters (83 ps edge at slow), the PFD's outputs swing fully (nand2_2 and inv_4 from
       each flop, ended together by both_clear, the flops cleared after it, reset RC 1.2 um)
       and the pump drivers are the _2 cells. The lock is judged on the whole deck (S-4).
     - ``lock`` of the ``loop`` bench at every corner: 16.4, 36.1 and 4.3 ps at typical,
       slow and fast (``signoff sim`` of loop, netlists of the Gp change, with Ci at 2.4 pF);
       at slow the error is still falling over the 16 cycles read, from 36.1 to 27.5 ps
   * - T-1
     - Bandwidth and phase margin were met on a loop gain that the transistors do not have:
       the pumps' DC currents and the ring's settled slope, while the ring follows a tail
       step 1.3 times faster than its settled slope at slow.
     - major
     - The model bench reads the ring's gain 15 to 25 ns after a 40 mV step of Vi against
       its settled gain at the lock point, carries the difference as a pole-zero pair at
       30 us in the linearised loop and the edge-by-edge model, and uses the pulse gains
       (S-2). Gp is set mostly by a resistor of Rp's type (review L8), Ip is 4.1 times the
       integral pump's bias, and Ci is 2.4 pF so that the pull-in ends within the lock
       run's window at slow.
     - ``bandwidth_high``, ``bandwidth_low``, ``phase_margin`` and ``model_agreement`` at
       every corner: 5.37 to 5.97, 4.77 to 5.64 and 5.62 to 6.35 MHz and at least 53.7,
       52.9 and 53.9 deg at typical, slow and fast, against 4.70 to 5.07, 3.88 to 4.27 and
       5.44 to 6.00 MHz in the DC form (``signoff sim`` of model at the three corners,
       netlists of the Gp change); model tests whose bandwidth follows a given dynamic ring
       gain
