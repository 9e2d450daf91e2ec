CULVR datasheet
===============

CULVR is a clock generator for one accelerator tile on IHP SG13G2. It multiplies a
125 MHz reference by an even N from 16 to 28 and gives a differential CML clock from 2.0 to
3.5 GHz in 250 MHz steps. The loop is an integer-N, dual-path charge-pump PLL around a
four-stage HBT ring that tunes by tail current and runs on its own 1.5 V regulator. A
16-band capacitor bank is chosen by an estimation-based band search, so that a change of N,
search included, relocks in about a microsecond.

The IP is at schematic level. No block is drawn yet, so every transistor figure below is
from the schematics with estimated wire loads.

Features
--------

- Output 2.0 to 3.5 GHz, N = 16 to 28 (even), from a 125 MHz reference
- Dual-path loop: proportional pump into Cp and Rp, integral pump into Ci, each driving a
  tail-current input of the ring
- Ring on a 1.5 V LDO with an hv pMOS pass device, biased by an HBT bandgap
- Band search by counting the ring over 16 reference cycles against a table of expected
  counts, at most three jumps and four single steps
- Lock and loss-of-lock detection from the PFD's lock-window flags
- Control logic in synthesisable SystemVerilog, clocked by the reference

Pins
----

The pins below are those of ``culvr_core`` (``cells/culvr_core.spice``), the analog part.
Its controls come from ``culvr_logic`` (``rtl/``), whose ports and registers are in
``doc/logic.rst``.

============================  =========  =======================================================
Pin                           Direction  Function
============================  =========  =======================================================
vdd18                         supply     1.8 V for the regulator, bandgap and CML blocks
vdd12                         supply     1.2 V for the PFD, pumps, CMOS divider and counter
vss                           supply     ground
ref_in                        in         125 MHz reference, 1.2 V CMOS
clk_p, clk_n                  out        output clock, CML from vdd18
band0 to band3                in         bank code, 0 is the fastest band
m0 to m2                      in         M - 8, where N = 2M
div_hold                      in         divider chain and PFD held
loop_en                       in         both pumps on
preset                        in         Vi held at vpreset
bias_en                       in         bandgap on
fast_start                    in         bias filter resistors shorted during start-up
ldo_en, ring_en               in         regulator on, ring tail bias on
cnt_en, cnt_gate, cnt_clear   in         counter path on, counting window, counter clear
fb                            out        feedback clock to the logic, 1.2 V CMOS
up_late, dn_late              out        feedback lagged or led beyond the lock window
count0 to count7              out        ring cycles / 4 counted over the window
============================  =========  =======================================================

Operating conditions
--------------------

==========================  ===============================
Condition                   Range
==========================  ===============================
vdd18                       1.71 to 1.89 V
vdd12                       1.14 to 1.26 V
Junction temperature        -40 to 125 C
Reference                   125 MHz
==========================  ===============================

The corners used below are typical (tt, 1.8 and 1.2 V, 27 C), slow (ss, 1.71 and 1.14 V,
125 C, worst-case resistors, capacitors and HBTs) and fast (ff, 1.89 and 1.26 V, -40 C,
best-case passives and HBTs).

Characteristics
---------------

Every figure is from a run of the named bench of ``signoff/culvr.toml`` on the schematics
with estimated wire loads, at the corner of its column. "Model" figures come from the
edge-by-edge model, whose parameters the ``model`` bench measures on transistors at the
same corner, and every other figure from transistor simulation. The Run column gives the
run: CI is the clean-clone CI run of commit 651e599, which runs the offset's five samples
at typical only, and CI-1 the clean-clone CI run of commit e29892b, for rows whose circuits
did not change since (the worst figure of each such row is the same in the run of 651e599).
S is ``signoff sim`` of the loop, model, ring_mod, ring_ramp, ripple and power benches at the corners
shown, on the netlists with Gp set by RGP, Ip at 4.1 times the integral bias and Ci at
2.4 pF. The clean-clone CI run of commit 2a995da, on the same netlists, gave the same
figures for every row that it runs.
A blank cell was not run.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 12 4

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Bench
     - Run
   * - Lowest / highest frequency over every band
     - 1.37 / 6.62 GHz
     - 0.99 / 4.88 GHz
     - 1.87 / 8.56 GHz
     - 2.0 / 3.5 GHz
     - bands
     - CI-1
   * - Overlap of neighbouring bands
     - 37.9 %
     - 31.7 %
     - 43.7 %
     - 25 % or more
     - bands
     - CI-1
   * - Overlap, five mismatch samples
     - 36.0 to 37.8 %
     -
     -
     - 25 % or more
     - bands
     - CI-1
   * - Band 0 / band 15 at the preset Vi
     - 6.00 / 1.59 GHz
     - 4.44 / 1.13 GHz
     - 7.74 / 2.16 GHz
     -
     - bands
     - CI-1
   * - Ring supply gain on the ring's pin, bands serving 3.0 and 3.5 GHz
     - 15.9 MHz/V
     - 7.4 MHz/V
     - 29.9 MHz/V
     - 100 MHz/V
     - bands
     - CI-1
   * - Lag of the ring behind a 50 MHz proportional-current tone
     - 2.34 deg
     - 6.94 deg
     - 0.62 deg
     - 15 deg
     - ring_mod
     - CI-1, S at slow
   * - Bank ratio after vring rises from 0 V (7 ns time constant)
     - 3.92
     - 4.04
     - 3.67
     - 3.6 or more
     - ring_ramp
     - S
   * - Phase error at lock, whole loop at N = 24
     - 16.4 ps
     - 36.1 ps
     - 4.3 ps
     - 50 ps
     - loop
     - S
   * - Phase error at the start of the lock run
     - 400.2 ps
     - 400.1 ps
     - 400.1 ps
     - 250 ps or more
     - loop
     - S
   * - Reference spur at 3.0 GHz, lock run
     - -57.3 dBc
     - -56.2 dBc
     - -59.9 dBc
     - -35 dBc
     - loop
     - S
   * - Ring cycles per feedback period less 24, lock run
     - 0
     - 0
     - 0
     - 0
     - loop
     - S
   * - Share of a 100 ps reference step removed 9 cycles later
     - 113.8 %
     - 116.9 %
     - 113.6 %
     - 25 % or more
     - loop
     - S
   * - Model against transistors around the reference step (RMS)
     - 8.4 %
     - 14.6 %
     - 9.8 %
     - 20 %
     - loop and agreement.py
     - S
   * - Loop bandwidth on the pulse gains, lowest / highest over every N and band
     - 5.37 / 5.97 MHz
     - 4.77 / 5.64 MHz
     - 5.62 / 6.35 MHz
     - 3.5 to 7 MHz
     - model
     - S
   * - Loop bandwidth on DC currents and the settled ring slope (information)
     - 4.70 / 5.07 MHz
     - 3.88 / 4.27 MHz
     - 5.44 / 6.00 MHz
     -
     - model
     - S
   * - Phase margin on the pulse gains, lowest over every N and band
     - 53.7 deg
     - 52.9 deg
     - 53.9 deg
     - 50 deg
     - model
     - S
   * - Relock after any change of N, worst
     - 0.608 us
     - 0.760 us
     - 0.632 us
     - 1.5 us
     - model
     - S
   * - Integrated jitter, 10 kHz to 40 MHz, at 3.0 GHz (estimate)
     -
     - 7.98 ps
     -
     - 7.68 ps
     - model, estimate
     - S
   * - Time error added by 20 mV at 10 MHz on vdd18, peak to peak
     -
     - 6.03 ps
     -
     - 10 ps at slow
     - ripple
     - S
   * - Power at N = 28, both supplies
     - 24.60 mW
     -
     -
     - 30 mW
     - power
     - S
   * - Static phase offset, worst Vi, five mismatch samples; slow and fast from ``signoff sim``
       of pumps outside CI (scratch runs of commit b815fda's netlists), missed at slow
     - 2.96 to 20.34 ps
     - 29.5 to over 39 ps
     - 4.84 to 9.79 ps
     - 25 ps
     - pumps
     - S at typical
   * - Lock window, lag and lead
     - 48.75 ps
     - 43.75 ps
     - 43.75 ps
     - 40 to 50 ps
     - pfd_window
     - CI
   * - Wrong lock flags over the 8-cycle sequence
     - 0
     - 0
     - 0
     - 0
     - pfd_window
     - CI
   * - First UP pulse after hold is released, real chain, missed at typical and fast
     - 2.09 ns
     - 0.64 ns
     - 2.10 ns
     - 1 ns
     - pfd_hold
     - CI
   * - Count error of the calibration counter, mid band / band 0
     - 0.08 / 0.04
     - 0.00 / 0.39
     - 0.50 / 0.01
     - 1 count
     - count
     - CI-1
   * - Counter clock for an exact count
     - 1.8 GHz
     - 1.8 GHz
     - 1.8 GHz
     - 1.8 GHz or more
     - counter
     - CI-1
   * - Divider ratio error, every M
     - 0
     - 0
     - 0
     - 0
     - divchain
     - CI
   * - Vi 16 ns after preset, from 0.3 V / 0.9 V
     - 1.70 / 1.39 mV
     - 3.18 / 2.35 mV
     - 0.50 / 0.66 mV
     - 5 mV
     - bandgap_preset
     - CI-1
   * - vdd18 to vring at 10 MHz, 1.69 V, worst load
     -
     - -12.2 dB
     -
     - -11 dB at slow
     - ldo_psrr
     - CI-1

The figures that miss their limit are listed, with their reasons, in ``signoff/pending``.
Random jitter is an estimate, because ngspice devices are silent in transient. The ``model``
bench reads each source's noise from ``.noise`` runs at the lock point and the ring's own
noise through its impulse sensitivity, and shapes each by its transfer through the model's
linearised loop.

Power
-----

The ``power`` bench runs the whole loop deck at N = 28 in lock and reads its two supplies:
24.10 mW from vdd18 and 0.45 mW from vdd12 (``signoff sim`` of power at typical on commit
651e599's netlists). The split by block below is from the clean-clone CI run of commit
f782226, when the bench still ran the core one level deep with an ammeter on every supply
pin of every block; that deck now runs past the bench's time-out (Design failures, "Power
run past its time-out"). The PFD and pump changes since then are in blocks that draw
0.28 mW in all. The regulator's share includes the ring's supply current.

============================================  ==========  ==========
Block                                         vdd18 (mW)  vdd12 (mW)
============================================  ==========  ==========
ldo, with ring_core (6.86) and ring_tune      10.34
(1.13) on vring
outbuf_cml                                    3.59
div23_cml, second cell                        2.33
vco_buf                                       2.16
div23_cml, first cell                         2.16
div2_cml                                      2.16
bandgap                                       0.83
cml2cmos, feedback path                       0.35        0.10
cmos2cml                                      0.18        0.00
cp_prop                                                   0.11
pfd                                                       0.10
cp_int                                                    0.07
div23_cmos                                                0.06
div4_cml and the counter path (off in lock)   0.00        0.00
Total                                         24.09       0.45
============================================  ==========  ==========

The run of commit f782226 read 24.54 mW in all, and the run of the two supplies read the
same 24.54 mW in the clean-clone CI run of commit 651e599. With Gp set by RGP, Ip at 4.1
times the integral bias and Ci at 2.4 pF it reads 24.09 mW on vdd18 and 0.52 mW on vdd12,
24.60 mW in all, against 30 mW (``signoff sim`` of power at typical).
