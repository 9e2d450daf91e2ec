Corner crossings
================

CI judges every row at three corners, and each of them moves process, passives, supply and
temperature together: slow transistors with slow passives, low supply and 125 C, and fast
transistors with fast passives, high supply and -40 C. The specification's ranges allow
other combinations on a real die, so each block's shortest bench is also run once, outside
CI, at four crossings of those ranges. A crossing that stops a block or misses a row is
listed below with its cause, and the block is not counted as closed at its corners until it
is mended and the case kept as a row.

============================  =======  ========  ========  ============  =====
Corner                        MOS      res, cap  HBT       vdd18, vdd12  Temp
============================  =======  ========  ========  ============  =====
typical (CI)                  tt       typical   typical   1.80, 1.20 V  27 C
slow (CI)                     ss       wcs       wcs       1.71, 1.14 V  125 C
fast (CI)                     ff       bcs       bcs       1.89, 1.26 V  -40 C
slow_cold                     ss       wcs       wcs       1.71, 1.14 V  -40 C
fast_hot                      ff       bcs       bcs       1.71, 1.14 V  125 C
slow_fast_passives            ss       bcs       wcs       1.71, 1.14 V  125 C
fast_slow_passives            ff       wcs       bcs       1.89, 1.26 V  -40 C
============================  =======  ========  ========  ============  =====

Running the crossings
---------------------

``benches/crossings.toml`` includes ``signoff/culvr.toml`` and adds the four crossings as
corners, so its benches and rows are the same as CI's. It is kept out of ``signoff/``
because CI runs every configuration there in full, and with the crossings added every row
would be judged at seven corners. You can run every crossing with

.. code-block:: sh

   make crossings

which runs the benches of the tables below one after another, each with a single ngspice
thread, in about 90 CPU minutes (60 runs). What each run prints is written to
``build/crossings/BENCH.CORNER.txt``. A run of ``signoff sim`` empties its output folder,
so only the last crossing's decks and logs are left in ``build/signoff/culvr.sim.BENCH/``. To repeat one case, run the bench alone:

.. code-block:: sh

   signoff sim benches/crossings.toml cml2cmos --corner slow_cold

The target ends non-zero if any run failed, and goes on to the next run first, so one
broken block does not hide the others.

Benches
-------

Each block is run through the shortest bench that holds it. Note that the CML benches bias
``vbcml`` from an ideal current into a unit tail replica, not from the bandgap, so a bandgap
fault on ``vbcml`` shows only in ``bandgap_start``.

=======================================  ==============  =========================================
Block                                    Bench           Rows it reads
=======================================  ==============  =========================================
bandgap                                  bandgap_start   none
bandgap with cp_int (vpreset into Ci)    bandgap_preset  preset_from_low, preset_from_high
ldo                                      ldo_dc          none
ring_core, ring_tune                     ring_band       none
vco_buf, with its three loads            vco_buf         none
outbuf_cml                               outbuf          none
div2_cml                                 div2            none
div4_cml                                 div4            none
div23_cml                                div23_cml       none
cml2cmos                                 cml2cmos        none
cmos2cml, div23_cmos (whole chain)       divchain        divider_ratio
counter_tspc                             counter         counter_speed
pfd (with both pumps as loads)           pfd_window      window_lead, window_lag,
                                                         pfd_flags_follow
cp_prop, cp_int                          cp_currents     none
cp_int                                   cp_int_preset   none
=======================================  ==============  =========================================

Results
-------

Every figure is from a ``signoff sim`` run of the named bench with the four crossings added
to ``signoff/culvr.toml`` as in ``benches/crossings.toml``, on the schematic netlists with
estimated wire loads (the redesigned PFD included). The CI range is the
spread of the same bench at typical, slow and fast from the same netlists. A bench with no
row is judged against the block's own function, and the criterion is given in the second
column. A figure in bold misses its limit or criterion, and every other figure meets its
own or has none.

Rows and functional checks:

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit or criterion
     - CI range
     - slow_cold
     - fast_hot
     - slow_fast_passives
     - fast_slow_passives
   * - bandgap_preset, vi_err_from_low_mv
     - 5 (row preset_from_low)
     - 0.50 to 3.18
     - **35.0, miss**
     - 0.67
     - 2.31
     - 0.85
   * - bandgap_preset, vi_err_from_high_mv
     - 5 (row preset_from_high)
     - 0.66 to 2.35
     - **14.6, miss**
     - 0.75
     - 1.89
     - 0.83
   * - bandgap_start, unit_tail_ua
     - about 100 (a unit CML tail)
     - 88.1 to 116.6
     - **14.9, miss**
     - 112.5
     - 102.7
     - 98.6
   * - bandgap_start, vref_v
     - 1.2 V
     - 1.177 to 1.198
     - 1.213
     - 1.122
     - 1.179
     - 1.189
   * - bandgap_start, lv_drain_max_v
     - 1.6 (kit lv limit)
     - 0.938 to 1.133
     - 0.857
     - 1.066
     - 0.932
     - 1.136
   * - ldo_dc, vring_v (4 mA)
     - 1.5 V
     - 1.480 to 1.504
     - 1.522
     - 1.412
     - 1.483
     - 1.493
   * - ldo_dc, line_reg_mv_per_v
     - none
     - 137 to 261
     - 31
     - 513
     - 100
     - 319
   * - ring_band, f_ghz (one band, preset Vi)
     - runs
     - 1.940 to 3.299
     - 2.148
     - 2.822
     - 2.584
     - 2.464
   * - ring_band, tail_vce_min_v
     - 0.25 V
     - 0.376 to 0.541
     - 0.373
     - 0.564
     - 0.530
     - 0.384
   * - vco_buf, swing_mv_35 (3.5 GHz)
     - about 300 mV
     - 287 to 307
     - 329
     - 279
     - 261
     - 339
   * - vco_buf, div2_ratio_35 and _50
     - 0.5
     - 0.499 to 0.500
     - 0.499, 0.500
     - 0.499, 0.500
     - 0.499, 0.500
     - 0.499, 0.500
   * - outbuf, swing_mv
     - about 300 mV
     - 270 to 318
     - 319
     - 270
     - 269
     - 319
   * - div2, ratio at 2.0 to 6.0 GHz
     - 0.5
     - not run
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - div4, fmax_ghz
     - 0.25 at every input, 2 to 9 GHz
     - not run
     - 9
     - 9
     - 9
     - 9
   * - div23_cml, ratio_p0 and ratio_p1
     - 2 and 3
     - 2 and 3
     - 2 and 3
     - 2 and 3
     - 2 and 3
     - 2 and 3
   * - cml2cmos, output at 1.8 GHz
     - toggles, 10 to 90 %
     - toggles
     - **stuck high, miss**
     - toggles
     - **0 to 75 %, miss**
     - toggles
   * - cml2cmos, delay_ps
     - none
     - 199 to 356
     - none
     - 220
     - none
     - 205
   * - divchain, ratio_error_max
     - 0 (row divider_ratio)
     - not run
     - **7, miss**
     - **no value, miss**
     - 0
     - **5, miss**
   * - counter, f_max_ghz
     - 1.8 (row counter_speed)
     - not run
     - 1.8
     - 1.8
     - 1.8
     - 1.8
   * - pfd_window, window_lead_ps
     - 40 to 50 (row window_lead)
     - 43.75 to 48.75
     - **81.25, miss**
     - **23.75, miss**
     - **23.75, miss**
     - **71.25, miss**
   * - pfd_window, window_lag_ps
     - 40 to 50 (row window_lag)
     - 43.75 to 48.75
     - **81.25, miss**
     - **23.75, miss**
     - **23.75, miss**
     - **71.25, miss**
   * - pfd_window, flag_mistakes
     - 0 (row pfd_flags_follow)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cp_currents, up_dn_int_pct
     - none
     - 1.34 to 1.98
     - 1.40
     - 6.15
     - 2.23
     - 1.43
   * - cp_int_preset, preset_err_low_mv
     - 5 (as the preset rows)
     - 0.003 to 0.30
     - **28.1, miss**
     - 0.011
     - 0.036
     - 0.012

CPU seconds of each run (``signoff sim`` and ngspice together, one thread):

==============  =========  ========  ==================  ==================
Bench           slow_cold  fast_hot  slow_fast_passives  fast_slow_passives
==============  =========  ========  ==================  ==================
bandgap_start   15         14        13                  14
bandgap_preset  21         18        19                  20
ldo_dc          5          4         5                   6
ring_band       25         30        28                  32
vco_buf         13         11        13                  10
outbuf          2          2         3                   3
div2            28         38        48                  42
div4            151        131       189                 159
div23_cml       32         31        37                  28
cml2cmos        14         18        15                  15
divchain        549        494       552                 650
counter         294        253       268                 294
pfd_window      241        191       186                 154
cp_currents     6          4         5                   5
cp_int_preset   6          7         6                   6
==============  =========  ========  ==================  ==================

Misses
------

Five blocks stop working or miss a row at one or more crossings. None of them is mended
yet, so the corners do not count as closed.

vbcml collapses at slow_cold (bandgap)
   A unit CML tail carries 14.9 uA instead of about 100 uA. The replica node ``crep`` sits
   at 1.696 V, against the 1.71 V rail, while the follower XMV2 has its drain ``dv2`` at
   0.857 V and its source ``vbcml`` at 0.849 V. The hv nMOS XMKV2 above it, whose gate is
   on ``vdd18``, holds ``dv2`` a whole VGS below the rail, which is about 0.85 V for an ss
   device at -40 C. At -40 C the tails need ``vbcml`` near 1.05 V (the fast corner gives
   117 uA at 1.047 V), so every CML block (vco_buf, outbuf_cml, the CML dividers,
   cmos2cml and cml2cmos) would run at about a seventh of its current. The CML benches take ``vbcml`` from an
   ideal current into a replica, so only ``bandgap_start`` shows it.

cml2cmos stops toggling at slow_cold and slow_fast_passives
   At slow_cold the output stays at ``vdd12`` (1.13 to 1.15 V). The self-biased first
   inverters swing only 0.35 to 0.79 V, and the second inverters never overturn the
   cross-coupled keeper, whose nodes stay at 0.66 to 1.10 V and 0 to 0.34 V. At
   slow_fast_passives the rppd loads of the input pair are low while the bench's tail
   current is fixed, so the input swing falls to 0.29 V and the output reaches only
   0.86 V (75 % of ``vdd12``). The CI slow corner is already close, with a 136 ps rise
   and a 356 ps delay against 83 ps and 272 ps at typical. The feedback divider and the
   count path both pass through this block. In the divider chain, where div23_cml drives it
   directly instead of through the bench's 1 kOhm, the ratio is still right at
   slow_fast_passives, but not at slow_cold.

Vi preset too slow at slow_cold (cp_int)
   16 ns after the preset Vi is still 35.0 mV (from 0.3 V) and 14.6 mV (from 0.9 V) from
   ``vpreset`` through the real buffer, against the 5 mV of rows ``preset_from_low`` and
   ``preset_from_high``. With an ideal 100 Ohm source (``cp_int_preset``) the errors are
   28.1 and 17.6 mV, so the preset switch is the cause and not the buffer. The
   transmission gate XM10 and XM11 passes 0.6 V with 1.14 V on its gates, which leaves
   each device about 0.55 to 0.6 V of gate drive, near its threshold for ss at -40 C.

Divider ratio wrong at -40 C with wcs passives (divider chain)
   At slow_cold the chain is off by 1, 1 and 7 ring cycles at M = 9, 10 and 11, and at
   fast_slow_passives by 5 and 3 cycles at M = 10 and 14, against 0 in row
   ``divider_ratio``. Each of these values of M has a CML cell swallowing. The first
   feedback edge after the release from the power-up state also comes 2.7 to 5.1 ns later
   than after the two later releases, at slow_cold for every M but 14 and at
   fast_slow_passives for M = 10 and 14, and within 0.1 ps of them in every other complete
   run. The log does not show which cell is at fault. cml2cmos works
   on its own at fast_slow_passives, so the modulus loop (div23_cml and cmos2cml) is the
   more likely place. In two runs ngspice also stopped with a time step too small in the
   bench's ``vbcml`` replica transistor (XQbias) just after a release from hold: M = 13 at
   fast_hot and M = 9 at fast_slow_passives. signoff gives the row no value there, and at
   fast_hot every other M reads 0.

Lock window out of range at every crossing (pfd)
   The window reads 81.25 ps at slow_cold, 23.75 ps at fast_hot and slow_fast_passives and
   71.25 ps at fast_slow_passives, against 40 to 50 ps in rows ``window_lead`` and
   ``window_lag``. It is set by the rhigh resistors XR2 and XR3 (0.5 um by 1.9 um) into the
   gates of XM2 and XM4. At the CI corners the rhigh corner and its negative temperature
   coefficient work against each other, but at every crossing they add: wcs at -40 C raises
   the resistance twice over, and bcs at 125 C lowers it twice over. The flags are still
   right at 0, 20, 100 and 200 ps of error (no wrong flag in the 8-cycle sequence). A
   23.75 ps window is below the 25 ps offset limit, so a static offset near that limit would
   be flagged in every cycle and lock never declared, and an 81.25 ps window declares lock at
   an error above the 50 ps of the relock row.

Two departures have no row and leave the blocks working:

- At fast_hot ``vref`` is 1.122 V, 6.5 % low, so ``vring`` is 1.412 V and ``vrefp`` and
  ``vpreset`` are 0.563 V. The bandgap's output then moves 408 mV per volt of ``vdd18``
  (107 to 209 mV/V at the CI corners).
- At fast_hot the DN current of both pumps exceeds UP by 6.1 to 6.2 % (2.0 % or less at the CI
  corners). Row ``pump_offset`` was not run at the crossings.
