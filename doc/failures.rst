Design failures
===============

Each note gives a failure met while designing, its cause and its fix. Figures are from the
schematic unless a note says otherwise.

Bias and regulator
------------------

vref at 0.255 V
   The bottom resistor of the VBE multiplier drew 70 uA against a 10 uA branch, so its
   transistor never turned on. Fixed with rhigh 150 kOhm and 27 kOhm and a 30 uA branch.

vrefp and vpreset 150 to 250 mV high, then 24 mV low at the slow corner
   Body effect on the pMOS pull-down of the diamond followers, then an open-loop level shift
   that moved with the corner. Fixed with wider level shifts and then a slow servo that sets
   the followers' common input so that vpreset equals its tap.

Ripple through the LDO pass device (DR-1)
   A 1 mm pass device at 0.19 V drop sits deep in triode (gds 19.5 mS at 6 mA, slow corner),
   so it passed ripple whatever its gate did: -7.1 dB at 10 MHz against -11 dB. Fixed with a
   5 mm pass device, 600 pF of cmim on vring, and a real second stage that holds the gate to
   vdd18. The transfer is now -13.3 dB at the slow corner (``ldo_psrr``).

LDO second stage
   A follower could not take the wider pass gate near vdd18, and a mirror with a 10 uA floor
   forced a 4 mA minimum pass current. Fixed with a mirror-and-diode stage at 1:100 without
   the floor, widened until it held 6 mA at the slow corner.

LDO phase margin
   42 degrees at the fast corner and 2 mA. Fixed by moving the compensation zero from 0.7 to
   0.36 MHz and lowering the first-stage gain (51.5 degrees or more at every corner).

Bandgap start-up sensed the wrong node
   The supply ramp could leave the core's base node near 0.5 V with ``en`` low, so the start-up
   read "running" and the core stayed off. Fixed by sensing a mirror of the core current.

ib_ring needed 4 us after fast_start was released
   The nMOS fast_start switch was nearly off at the slow corner and its charge injection
   disturbed the filter. Fixed with a parallel pMOS switch and a slow gate edge (0.12 us or
   less at every corner).

ib lines 12 % high
   A 25 mV offset in the V-to-I amplifier and channel-length modulation in short mirrors.
   Fixed with a wider, longer input pair and mirrors of L = 6 um.

vpreset settling error at the slow corner
   An early bench drove Ci through its own copy of the preset switch, four times smaller
   than cp_int's, and read 18 mV. The bench now instantiates cp_int.

Bias cascode starved the CML bias
   The first hv cascode on the lv nMOS that sees vdd18 in the vbcml branch (m = 2, then 10)
   left that device in triode, so vbcml fell 2 to 3 % and the CML tails 9 to 13 %. A wide
   cascode (m = 40) near threshold brings vbcml back within 0.5 %.

Degeneration starved the centre mirror
   0.1 V of source degeneration left the centre mirror of ring_tune 0.17 V under its cascode,
   and the tail fell 6 %. Doubling the cascode bias device's W/L lowered the cascode gate by
   80 mV and restored the current.

Tail-noise bench without an operating point
   With the tail-bias filter in place, the ``.noise`` bench fell back to a pseudo-transient
   with the ring oscillating and ran for minutes at slow and fast. The bench starts from
   ``.nodeset`` values at the typical bias point.

Regulator unstable with the ring off
   With the ring off the regulator's load is 10 to 20 uA, its output pole falls to about
   3 kHz, and the phase margin was -39 degrees at 12 uA. At ``ldo_en`` vring also overshot to
   vdd18. A 300 uA rppd divider, 49 pF of compensation and a 26 kOhm zero resistor give at
   least 44 degrees from 12 uA to 6 mA at every corner, at the cost of about 5 us of start-up,
   so the sequencer waits 768 reference cycles before ``ring_en``.

Regulator against the ``ring_en`` step (open)
   Switching the ring's full tail current on in about 50 ns pulled vring down by more than
   0.3 V, still 0.4 V low 450 ns later at the typical corner, because the regulator's first
   stage slews its 49 pF at about 0.2 V/us. This was run before the tail-bias filter was in
   ring_tune. The filter now brings the tails up over microseconds with ``fast_start``
   asserted, which slows the step that the regulator sees.

Ring and tuning
---------------

Wide lv pMOS outside the model
   An lv pMOS of 62 um with one finger drew 11 uA instead of 155 uA. Fixed with fingers of
   5 um or less.

Supply gain of ring_tune
   Channel-length modulation and drains returned to vring gave 13 %/V. Fixed with cascodes
   and matched diode loads on the dump sides, and later with a weak-inversion diode stack
   for the cascode bias, which had moved 7 mV per 100 mV of vring (now about 2.5 %/V).

Power-up ramp stopped on a time step
   With Gp set by RGP (80 um pair, 3.6 kOhm), the ring_ramp bench at slow stopped at 20 ns,
   the corner of its 20 ns linear ramp of the regulator's output, on a time step of 5e-24 s
   at a tail HBT of the ring (clean-clone CI run of commit bf72f8c); typical and fast ran.
   The corner moved to 19 and 21 ns stopped at 19 ns. With reltol 1e-4, or with the output
   rising from 0 V with a 7 ns time constant, the run went through, and the bank ratio read
   4.04 as before, but the start-time measure found no crossing: at 250 uA from time zero it
   had read the first time step of the uic start (3 ps), and at slow the settled integral
   tail line sits under 250 uA. The ramp is now the 7 ns exponential, and the start time is
   read at 100 uA after the first nanosecond (``signoff sim`` of ring_ramp at the three
   corners).

Ring supply gain of 680 MHz/V (DR-1)
   The replica amplifier's output nMOS had its drain on a node that follows vring, at
   L = 0.26 um, so the swing offset moved 11 mV per 100 mV of vring. Fixed with an npn copy
   of the amplifier tail as the sink, wider loads and a 2 um input pair. Kvdd is now 65.6,
   53.8 and 88.9 MHz/V at typical, slow and fast (``bands``).

Replica loop margin
   Once the offset was fixed the replica loop had 42 and 24 degrees at typical and fast.
   Fixed with a 2 um input pair and 600 fF of cmim from the load bias to vring.

Band span collapsed when hot
   Overlap was -18.6 % at the slow corner, with each band spanning only x1.14. Gi compressed
   above Vi = 0.8 V because the follower left the transconductor in triode. Wider followers
   and longer transconductor devices brought the overlap to 33 % at slow.

Proportional path lag (DR-7)
   The ring lagged a 50 MHz tail-current step by 34, 54 and 25 degrees at typical, slow and
   fast, against 15 degrees. ring_tune's proportional path gives about 19 degrees at slow
   and the ring the rest. The tail currents are now fed forward into the load bias (see
   the load bias noise note above).

Load bias noise through the replica amplifier (S-1)
   Every hertz of tuning passes through the loads' gate bias vbl (about -11 GHz/V at
   3.0 GHz), and the replica amplifier set vbl with a bandwidth of tens of MHz. At the slow
   corner, band 4 and Vi = 0.79 V, vbl carried 254, 86 and 43 nV/rtHz at 100 kHz, 1 MHz and
   10 MHz, mostly flicker of the replica load and the amplifier's pMOS (a ``.noise`` run of
   v(vbl) with the ring at its balanced operating point). Three ways were compared on the
   ring alone, with ring_tune and the bandgap, at the same band and Vi:

   * A passive replica (a diode-connected pMOS in series with an rppd, fed by one stage's
     worth of tail copies) puts no amplifier on vbl, but its swing follows the pMOS
     transconductance and not V_BE. Band 0 at the preset read 4.87, 7.83 and 11.8 GHz at
     slow, typical and fast, against 4.79, 6.25 and 8.12 GHz with the amplifier, and band 15
     stayed at 3.40 GHz at the fast corner, so no bank could cover 2.0 to 3.5 GHz at every
     corner. Its noise was not run.
   * A quiet amplifier (npn pair, resistor loads, a low-value divider with a bypass) was
     only estimated on paper. The replica's own tail copy alone gives about 7.7 nV/rtHz at
     vbl, and the pair, divider and replica gain take the sum to about 12 nV/rtHz, the whole
     allowance, while the amplifier must still follow 50 MHz.
   * A slow amplifier with the tail currents fed forward (tried, see below). The amplifier drives a
     node va that reaches vbl through 2 MOhm of rhigh, and 15 pF of cmim couples vbl to a
     node x that carries one stage's worth of tail copies from vring. Above about 5 kHz
     vbl follows x, so a tail step moves vbl at once, and below it the amplifier trims the
     swing.

   The first feed-forward build took va to vss through 36 kOhm, with a resistor as the
   amplifier's tail, and x from vring through an rppd. It had three faults, found on scratch
   runs and single runs of the noise, model and bands benches:

   * The ring's supply gain read 814 MHz/V at the slow corner (noise bench) and -617 MHz/V
     on a DC run against the original ring's +329 MHz/V, because the resistor tail moved the
     amplifier's current with vring and va's zero point was referred to vss, so the
     amplifier's gain of about 6 could not follow vring. va is now taken from vring through
     a pMOS diode at the loads' length and an rppd, and the amplifier's tail is a tail copy
     again. The supply gain then matched the original ring's at every corner (288, 253 and
     387 MHz/V on the same DC run at the first sizing, most of it ring_tune's), and the
     bands bench reads 7.3 MHz/V on the ring's own supply pin at slow.
   * The feed-forward gain over the DC gain read 0.93, 1.37 and 1.65 at slow, typical and
     fast, so the loop bandwidth at fast would have risen by 65 % (the model bench read
     18.9 MHz and 18 degrees at fast). The DC gain follows the loads' mobility, and an rppd
     does not. x now hangs from an rsil (TC1 3100 ppm/K) in series with a short rppd. With
     the final sizes the ratio reads 0.92, 0.78 and 0.65. A first sizing at 1.09, 0.96 and
     0.82 gave 7.42 MHz at fast in the model bench, over the 7 MHz limit, so the rsil was
     shortened by 12 %. The ring therefore tunes more slowly above about 5 kHz than its DC
     curve shows, by up to a third at fast.
   * With va referred to vring the amplifier's gain falls to about 2, so the replica does
     not hold its reference exactly: on the ring alone it settles 58 mV below it at slow
     (band 4, Vi = 0.79 V) and 8 mV above it at fast (band 8, Vi = 0.6 V). The first sizing of the pMOS diode and the
     rppd left the band span at slow at x1.24 and the overlap at 25.5 % (``bands``); a
     steeper zero point (a wider diode and twice the rppd) brings the span to x1.27 and the
     overlap to 31.8 % (29.8 % or more over five mismatch samples), with band 15 at
     Vi = 0.3 V at 1.89 GHz at fast on the ring alone.

   With the final form, the swing-control devices put about 7 nV/rtHz on vbl at 1 MHz
   (slow corner, band 4, Vi = 0.79 V), almost all of it the tail copies and their
   resistors, and each of the amplifier's devices 7 nV/rtHz or less from 100 kHz on. A first try
   with half the copies and 1 MOhm and 10 pF read 13.3 and 8.7 nV/rtHz at 1 and 10 MHz,
   with the replica load still 7.2 nV/rtHz at 1 MHz. The ring's own lag behind a 50 MHz
   proportional-current tone, read against the current at the itail_p input, fell from
   36.6 to 11.9 degrees at slow (7.6 and 7.8 at typical and fast). The copies and the new
   bias add 0.8 to 1.3 mA from vring at Vi = 0.9 V (slow to fast), so the ring and
   ring_tune draw up to 7.4 mA at the fast corner. A 10 mV step of the ring's supply moves
   vbl by the same step within 2 us at every corner, with no ringing (first sizing). These
   figures are from scratch runs of the schematic with ring_tune and the bandgap on an
   ideal 1.5 V vring, outside the benches.

   Outcome: the feed-forward ring (schematic of commit e759fb4) went through a clean-clone
   CI run. At slow and fast it met every row it feeds, with jitter at 7.85 ps at slow, but
   it lagged a 50 MHz tone by 17.59 degrees at slow (ring_mod), and at typical the model
   bench's small-signal deck found no operating point and the loop bench's transistor run
   stopped at 103 ns on a time step at the divide-by-2 master latch. The ring went back to
   its amplifier form for one commit, and the three attempts above (the first
   feed-forward build, the first sizing of the vring-referred zero point, and the final
   sizing) are recorded here. The ring then returned to the feed-forward form with three
   changes:

   * An AC run of the ring at slow (band 8, Vi = 0.6 V) put 13 degrees of the lag at x,
     whose 553 Ohm carries 0.26 pF of its own and about 0.7 pF of the loads' gates
     through the coupling capacitor. A 0.5 pF cmim across each proportional copy's
     emitter resistor gives a zero near 300 MHz, and ring_mod reads 7.11, 2.29 and
     0.66 degrees at slow, typical and fast.
   * The small-signal deck of the model bench takes the bench's option line, so that the
     other option sets are tried when no operating point is found, as in every other
     deck, and the loop bench runs the transistor run once more at three quarters of the
     step if it stops on a time step.
   * In the clean-clone CI run of commit 675d5d6 every row this ring feeds was met except
     the bank ratio after a ramp of vring from 0 V (ring_ramp), where the ring had not
     started properly by 130 ns at any corner (no ratio at typical and fast, 1.8 at slow). With every node starting at 0 V, the
     coupling capacitor holds no charge when vbl must sit 0.67 V below x, and it charges
     only through the 2 MOhm (30 us). An nMOS switch now shorts that resistor while a
     node st is high: st starts at vring through 3 pF, a 0.5 uA rhigh holds it there
     while the tails are off, and a small tail copy pulls it down in about 1 us once they
     run, so the amplifier sets the capacitor's charge at power-up and at each ring_en.
     An nMOS follower from itail_i holds st about 0.4 V up (0.47 to 0.64 V over the corners
     and Vi), so the copy never saturates and draws no base current from itail_i, and
     the switch's gate stays below its source. A first form, with 1 pF and the copy
     saturating, drew about 1 uA of base current from itail_i, and a diode clamp from st
     to vss in its place discharged st within 20 ns and opened the switch before the
     amplifier had settled. The switch is off in every bench that starts from an
     operating point. ring_ramp now reads the bank ratio from 430 ns, after the
     switch has let the amplifier settle the load bias, and reads 3.92, 4.04 and 3.68 at
     typical, slow and fast (``signoff sim`` of ring_ramp on the schematics of commit
     0f15350); the ring starts about 200 ns after the ramp at typical.
   * The nMOS switch's gate reaches vring at most, and at ``ring_en``, with the supply up
     and the tails off, the amplifier's output va and vbl sit near vring until the tails
     run, so the switch had little gate drive once va fell. With ``ring_en`` and
     ``fast_start`` driven as the sequencer drives them and an ideal 1.5 V vring (scratch
     runs on the netlist of commit 447270a, band 15), vbl stayed 0.44 V above va at slow
     and the ring did not swing by 2.8 us; typical and fast started by about 1 us. A pMOS
     half (MSP, 4/0.13 um), whose gate is st inverted by a long-channel inverter from vring
     (threshold 0.70 to 0.74 V, under 0.6 uA through it once st rests at 0.4 V), makes the
     switch a transmission gate. The ``ring_start`` bench (outside CI, ``signoff sim`` on
     the committed schematics) now has the ring swinging 100 mV 336, 359 and 272 ns after
     ``ring_en`` at typical, slow and fast, at 1.530, 1.210 and 1.840 GHz at 2.6 us, with
     vbl within 3.2 mV of va. At slow the frequency still rises 0.87 % from 2.0 to 2.6 us
     as ring_tune's filter settles. A ``ring_en`` without
     ``fast_start`` was not run again: the sequencer raises ``ring_en`` only in RING_FAST,
     with ``fast_start`` high.

   In that run the jitter estimate reads 7.79 ps at slow (model bench, figure of merit
   -140 dBc/Hz at 1 MHz), bandwidth 4.55 to 5.01 MHz at slow, phase margin 57.6 degrees
   or more, relock 0.704 to 0.736 us, overlap 31.8 to 43.7 %, supply gain 7.5, 16.0 and
   30.0 MHz/V, lock 46.0 ps at slow, ripple 8.04 ps and power 24.51 mW at typical.

Flicker of minimum-length loads
   Referred to its gate, a 15/0.13 um load in triode at the slow corner carries 151, 49 and
   18 nV/rtHz at 100 kHz, 1 MHz and 10 MHz, and each of the eight loads moves the ring by
   one eighth of vbl's gain. Through the design loop that is about 4.2 ps of jitter. The loads
   are now 30/0.26 um (80, 27 and 14 nV/rtHz, 2.49 ps at slow in the clean-clone CI run of
   commit 675d5d6). Their gate charge slowed
   band 0 at slow from 4.77 to 3.73 GHz, so the fixed padding per output was cut from
   4.5 by 4.5 um to 2 by 2 um of cmim, which brought band 0 back to 4.80 GHz at slow and
   band 15 to 2.13 GHz at fast (2.11 GHz before).

Power deck stalled by an option set
   In the clean-clone CI run of commit 0f15350 the power bench's transistor run at typical
   did not finish within the bench's 40 minutes. That run's deck had found its operating
   point with the first option line (Newton solve skipped, every node held by 1 TOhm), where
   the run of 675d5d6 had needed the first fallback. The same deck run alone took 399 s with
   the fallback line (gmin 1e-12, Newton solve first), and with the first line it had not
   finished after 21 minutes, when it was stopped. The power deck now tries the fallback
   line first and the others after it, and a ``signoff sim`` run of the power bench at
   typical on the committed schematics reads 24.51 mW in 10.5 CPU minutes.

Pump charge in pulses
   On a scratch bench with a 20 ps step (charge per cycle against phase error from -100 to
   +100 ps, real PFD, pumps biased from ring_tune), the pumps of the earlier PFD delivered
   1.0 to 2.3 times their DC current per ps of error. A later scratch bench (charge into Vi
   and Vp per cycle at -40 to +40 ps, 50 ps reference edges and a 145 ps feedback edge)
   read 0.06 to 2.8 over the corners and Vi. The zero-error pulses were triangles: at slow
   the DN switch gate peaked at 0.74 V and the UP gate fell only to 0.18 V, so added error
   turned a partial pulse into a full one. The attempts, all on scratch netlists:

   1. Full-swing drivers with dummy switches (an earlier attempt): within 10 % on the UP
      side at typical and fast, but 0.5 to 1.7 (UP) and 3.6 to 5.8 (DN) at slow.
   2. A PFD output of nand2_2 and inv_4 from the flops, with the reset taken from the
      delayed both-high signal, _2 pump drivers and the reset RC at 1.2 um: 1.09 to 1.19 at
      Vi = 0.6 V at slow and fast.
      The rest is charge that each steering switch leaves on the source and sink nodes
      (about 16 and 24 mV), which relaxes into the output over 250 to 400 ps.
   3. The same with the steering switches at half width: 0.93 to 1.15 at every corner and
      Vi on that bench with twelve cycles at each error. Bypass capacitors on the steering
      nodes (the pump current then follows Vp), pass-gate drivers (200 ps slower at slow)
      and a shorter reset RC did worse.

   Attempt 3 is now the design (PFD reset from both_late through a nor2, both_clear from an
   inv_2 ending UP and DN together through nand2_2 and inv_4, reset RC at 1.2 um, steering
   switches of 1 and 0.5 um). The model bench's offset run on it first read 0.87 to 1.65 at
   typical, because it still drove the feedback with a 170 ps ramp (next entry). With the
   divider's own edge, the model bench reads 0.69 to 1.10 at typical, 0.61 to 1.31 at slow
   and 0.82 to 1.32 at fast over its four Vi points, and 0.82 to 1.04, 0.78 to 1.23 and 0.95
   to 1.32 at its lock Vi (clean-clone CI run of commit 651e599), so the pulse charge is not
   within 10 % of the DC current at every corner, and the loop is judged on the gains as
   measured (Design failures, "Bandwidth on the transistors' gains"). The pumps' jitter term
   reads 2.07 ps at slow against their 2.0 ps budget. Those offset runs stepped at 40 ps,
   which biased the pulse gains (Design failures, "Model against the whole deck at fast");
   at 10 ps, on the Gp, Ip and Ci of this change, the model bench reads 0.98 to 1.14 at the
   lock Vi at every corner, and 0.77 to 1.16 over its four Vi points (``signoff sim`` of
   model at the three corners), so the pulse charge is within 10 % of the DC current at the
   lock Vi except cp_int's DN side at typical and slow (1.12 and 1.14).

Feedback ramp of the model's offset run
   The offset run drove the PFD's feedback pin through 1 kOhm from a 170 ps ramp, the edge
   of the divider before its output was tapered. On the repaired pumps it read cp_int's
   pulse gains at Vi = 0.6 V as 1.24 (UP) and 1.65 (DN) at typical; the same run with a
   57 ps edge read 1.01 and 0.81, and with twelve instead of six cycles at each error 0.99
   and 0.81 (scratch offset runs at typical), so the slow ramp, not settling, set the high
   gains. The model bench now reads
   the divider's 10 to 90 % edge at the PFD's pin in its modulation run (56.3, 81.9 and
   39.1 ps at typical, slow and fast) and ramps the offset and PFD runs' feedback over it.

First group of the offset run after its operating point
   At fast, six cycles on the reference at the first Vi after the release from the operating
   point read +0.03 fC a cycle into Vi, with pulse gains of 0.61 and 1.41, where twenty
   cycles read -0.25 fC and 1.08 and 1.06 (scratch offset runs at fast). At typical six and
   twelve cycles read the same. The first group now runs twenty cycles.

Lock at the largest pump offset (open)
   With the pumps' 47 ps offset and 6 ps rms of phase noise, 70.5 % of the cycles after the
   loop closes flag a lag beyond the 43.75 ps window, so the detector never sees the 32 clean
   cycles it needs and lock is never asserted (logic bench, listed miss
   ``lock_at_largest_offset``). Moved to the 53.27 ps that the pumps bench's zero of net
   charge gives (typical, sample 3), the case flags 94.6 % of the cycles (``signoff sim`` of
   logic at typical). At a 30 ps offset the same case locks after 47 cycles and
   holds for 10,000 cycles (a scratch run of that case alone). The fix is in the pump, whose
   switching charge sets the offset. On the pumps of commit b815fda the largest offset the
   pumps bench finds is 39.07 ps (slow, sample 5, Vi = 0.9 V; two slow samples have larger
   offsets outside the bench's sweep), and at that lag 21.6 % of the cycles are flagged, the
   longest clean run is 31 cycles against the 32 the detector needs, and lock never asserts
   (``signoff sim`` of logic at typical).

   With the rebuilt dump-line buffer, which was not kept (Design failures, "Static
   offset over 25 ps at slow (open)"), the largest offset was the feedback 24.79 ps early,
   and at that error the case locked 35 cycles after the loop closed and held
   (``signoff sim`` of logic at typical on that buffer).

Cascode bias deadlock
   The cascode bias needed the current that it enabled, so the ring stayed dead after a
   power-up ramp (found by ``ring_ramp``). Fixed with an uncascoded branch for the bias.

Vi range on a 1.5 V supply
   0.3 to 0.9 V fits neither a pMOS nor an nMOS pair. Fixed with pMOS followers ahead of
   nMOS pairs.

Operating point with .ic on the ring
   At the fast corner 29 of 50 band runs found no operating point. Fixed with a 200 uA,
   100 ps current kick on one ring node.

A .spiceinit written by a command bench
   It hid the one that the sign-off command supplies, so the OSDI models were not loaded.
   Command benches no longer write one.

Supply gain with the real neighbours (open)
   With the real bandgap, regulator and ring_tune, and vring moved at the regulator's divider
   tap, the ring moves 7 to 8 %/V of vring: 243 and 273 MHz/V at 3.0 and 3.5 GHz at typical,
   217 and 244 MHz/V at slow, against 100 (``bands_loaded``, on the netlists before the
   bias, pump and regulator repairs). The bench with an ideal vring and ``ib_ring`` read
   65.6 MHz/V in band 8.
   The tails' DC dependence on vring (8.5 %/V before the bias repair) would explain most of
   it, but a run with tail ammeters did not find its operating point, so the cause is not
   confirmed.

CML blocks and dividers
-----------------------

Latch clock level on 1.8 V
   An emitter follower drops the latch clock by a full VBE and saturates the tail. Fixed in
   div2_cml and div4_cml with a resistive level shift of 0.37 V bypassed by a cmim, and in
   div23_cml with a clock buffer whose load sets the clock high level near 1.33 V.

Gating inside the 2/3 latch
   A stacked gate would need three levels, which 1.8 V cannot hold. Fixed with single-level
   OR inputs against a half-swing reference.

Bias replica too weak
   A 100 uA vbcml replica feeding about 120 unit bases left the tails 20 % short. The benches
   use a replica of ten units, and the bandgap drives vbcml through an nMOS follower.

div2 restart too weak
   At the slow corner the output kept toggling while held. Fixed with a 20 um hv nMOS and
   600 Ohm.

div4 second stage swing
   300 uA into 750 Ohm gave 225 mV. Fixed with 1 kOhm loads.

Lock window follows gate delay
   The window was the difference of two matched gate chains, so it scaled with gate delay:
   46 to 49 ps at typical, 59 to 64 ps at slow and 34 to 36 ps at fast against 40 to 50 ps.
   Two attempts to set the increment with an rppd and cmim delay were worse (90 to 117 ps),
   because rppd and cmim move with the MOS corners in this kit (RC about x1.22 at slow and
   x0.80 at fast). The flags now come from an arbiter that races the reference through an
   rhigh resistor into an nMOS gate capacitor against the feedback through the same gates
   without it. The rhigh and gate-oxide corners pull against each other, and the window
   reads 48.75, 43.75 and 43.75 ps at typical, slow and fast.

Window flop never flagged
   The first PFD sampled UP and not DN, a pulse that starts after the setup time of the
   sampling flop. Fixed by sampling the flop output itself at the end of a replica reset
   pulse, with a dummy flop and buffer matching the replica's load to the real reset net.

Static offset of the pumps
   The DN output switch closed one gate after its dump switch opened, while UP did the
   opposite, which gave 25 to 76 ps of offset over five samples. Fixed by driving DN through
   an and2, so that both pumps close the output switch before opening the dump switch.

Charge sharing at the integral pump's dump node
   A dump node held at 0.6 V shares about 40 fF with Vi every cycle, which acts as a leak of
   about 1 ns of offset at Vi = 0.3 V. Fixed by dumping into a buffered copy of Vi.

DN short at Vi = 0.3 V (L-5)
   The DN sink mirror (4u/8u) ran out of headroom below about 0.35 V, so DN was 12 % low at
   0.3 V at the slow corner and the locked loop would sit 189 ps off. Both pumps now sink
   through a wide-swing cascode (W/L = 8, L = 2 um), and DN is within 2 % of UP from 0.3 to
   0.9 V at every corner.

Static offset over 25 ps at slow (open)
   With the currents matched, five mismatch samples at typical read 12.3 to 42.9 ps and the
   slow corner 55.9 ps at Vi = 0.9 V. The PFD then held both pumps on for 550 to 780 ps, so
   each percent of UP/DN mismatch cost 5 to 8 ps, and the sink devices run in weak inversion
   with about 2 % sigma. The bench read that offset from a line through the net charge at
   two errors, and later stepped the feedback over nine errors 10 ps apart and took the zero
   of the net charge by bisection (``benches/offset.py``): 35.8 to 53.3 ps at typical.

   The feedback in that bench came from a kit buffer with a fast edge. The bench now takes
   it from the real end of the divider (div23_cmos set to divide by 3, with its cmos2cml
   return and the wire loads of the core), and first measures the feedback edge, so that the
   reference steps from 40 ps early to 40 ps late at the pins. A run with cell 2 and
   cml2cmos in the bench took 6.8 CPU minutes a sample and stopped on a time step at a 20 ps
   largest step, so the bench clocks cell 3 from a kit buffer and keeps a 10 ps step. It
   takes about 5 CPU minutes a sample, against the 1 minute that the CI budget allows.

   The row is judged in CI at typical, where it is met. At slow it is still missed after
   four attempts (``signoff sim`` of pumps with five samples at each corner unless a step
   says otherwise):

   1. PFD outputs and pump drivers of the static-error repair (netlists of commit f782226):
      10.2 to 28.1 ps at typical, 17.0 to 33.9 ps at slow and 14.9 to 28.7 ps at fast,
      every miss at Vi = 0.9 V. This is the best slow figure of a design that was kept.
   2. PFD reset from its delayed both signal and half-width steering switches (the pulse
      repair), then the DN sink 1.25 % under its mirror (commit b815fda, kept for the pulse
      gains): 2.99 to 20.34 ps at typical and 4.84 to 9.79 ps at fast. At slow the zero at
      Vi = 0.9 V lies 29.5 to 39.1 ps late in three samples and outside the bench's sweep in
      two, and at 0.3 V the feedback leads by up to 36.9 ps. The trim centres the offset
      over Vi but leaves its slope with Vi. An integral pump bias raised 1.25 times, tried
      later for the slow pull-in, left no zero within the sweep in any slow sample and took
      typical to 26.67 ps (Design failures, "Pull-in tail at slow"), so it was not kept.
   3. Complementary steering switches (not kept). The four steering switches of cp_int were
      made transmission gates, a 0.5 um nMOS beside each pMOS switch and a 1 um pMOS beside
      each nMOS switch, equally strong at Vi = 0.3 and 0.9 V on 1.14 V, with the dump halves
      driven one inverter later so that each output half closes first. Without mismatch the
      zero of net charge read -87, -12.9 and +90 ps at slow, -69, -8.2 and +33.7 ps at
      typical and -56, -7.3 and +16.6 ps at fast at Vi = 0.3, 0.6 and 0.9 V, the end values
      from a line through the sweep because no zero lay within it (``signoff sim`` of pumps
      without samples). The pump that loses charge is the one whose switch is strong, so a
      stronger switch widens the UP/DN gap, and the slope was never set by the switches'
      gate drive.
   4. Dump-line buffer rebuilt (not kept). In a scratch run of cp_int alone at slow (Vi held
      by a source, 180 ps pulses) the dump line sat 12.7 mV above Vi at 0.3 V and 20.2 mV
      below it at 0.9 V, because the short input pairs of its buffer ran near triode at the
      ends of the Vi range. Each switching moves the source or sink node between the dump
      line and Vi, and that charge lands in Vi every cycle. With the dump line held at Vi
      the same run read +4.7, -4.6 and -18.0 ps at Vi = 0.3, 0.6 and 0.9 V instead of -15.1,
      -3.6 and +27.7 ps. The buffer was rebuilt from composite nMOS and pMOS inputs (a long
      lower device under a short upper one, so the lower pair sees equal drain voltages)
      with weak-inversion mirror loads, on the same two 10 uA tails. It held the dump line
      within +4 to -8 mV of Vi at the three corners, most of the rest at the crossover near
      0.6 V. Five samples read 6.86 to 24.79 ps at slow, 7.26 to 15.83 ps at typical and
      4.76 to 13.88 ps at fast, so fast was worse than its 9.79 ps before and slow met the
      row by only 0.21 ps. With the dump line held exactly at Vi the pump alone falls by 23
      to 28 ps from 0.3 to 0.9 V, and the old buffer's offset had partly cancelled that at
      typical and fast, so the remaining slope is in the pump. That buffer added 58 to 77 fF
      at Vi and settled a 20 mV step of Vi in 25 to 30 ns at slow, against about 10 ns
      before (scratch runs). With it the model bench's offset run read cp_int's pulse gains
      at the lock Vi as 1.35 (UP) and 0.82 (DN) where they had been 1.09 and 1.12, and the
      phase margin at typical fell to 49.9 deg against the row's 50 (``signoff sim`` of
      model at typical, commit 71fdd49), probably because the slower buffer lets each
      pulse's switching charge move the dump line (not run apart), so the buffer was
      reverted. A capacitor on the dump line, so that the buffer only has to follow Vi and
      the switching charge moves the line by well under a millivolt, is the next step.

First feedback edge after a held power-up state
   The AC-coupled converter in the chain re-biased a held input to its trip point, so at the
   slow corner a chain released from its power-up state gave its first edge 2.6 to 5.1 ns
   late and up to 6 wrong cycles. A 1.2 um nMOS in the converter's second stage makes a held
   input rest at a low output. A first fix through 200 kOhm bias resistors did not toggle at
   slow within the bench window.

First pulse after release with the real chain (open)
   Driven by the real chain, the first UP pulse after release is 1.09 ns at the slow corner,
   because the first feedback edge comes 0.26 ns after the reference and the PFD adds 0.76 ns
   of reset. At the fast corner, released from the power-up state, the first edge came 8 ring
   cycles late (2.13 ns), which ``divchain`` does not show for any M at fast. A reset state
   one ring cycle earlier in div2 or a shorter PFD reset path would serve the first.

Counter
-------

Count at a window edge
   When the gate edges fall on clock edges, a count one off is legitimate, so a speed test
   there cannot tell a miss from a right count. The test clock is delayed by a quarter period.

Benches
-------

Ratio from edge counts
   Counting edges over a window that is not a whole number of cycles read 0.483 for a divide
   by 2. The benches average whole output periods.

Divider ratio read as 23 in the model bench
   The model bench checked the divider by counting ring edges between the first two
   feedback edges. At fast the feedback edge fell about one ring period after its ring edge,
   so a window end sat on a ring edge and the count read 23, and a count from the spacing
   over the median period read 23 at slow, where the modulated ring runs off its mean. The
   window is now shifted so both ends fall midway between ring edges, and it reads 24 at
   both corners on the same runs.

Time step at 1.0 GHz in the divider chain
   A 20 ps step stopped with "timestep too small" at the bias replica. Fixed with 10 ps.

clk-to-out of the 2/3 cell
   For a divide by 3 it read 990 ps, because it was referred to a clock edge that does not
   move the output. It is referred to the last clock edge before the output edge.

Variables in ngspice control blocks
   Inside ``.control`` a name such as ``vdd12`` is the node vector, not the parameter, and
   vectors made after a ``tran`` belong to that run's plot. The decks compare against the
   last sample of the node and create vectors before the first ``tran``.

Closed loop
-----------

Static error of the whole deck at slow
   ``make loop`` at the slow corner settled to a flat 64.4 ps, the feedback edge leading, over
   the lock window of 43.75 to 48.75 ps. Short closed-loop probe runs of the whole deck at
   slow (band 3, 8 cycles) put about 52 ps of it at the PFD's input: the feedback edge took
   212 ps from 10 to 90 %, so its clock reached the flop 170.1 ps after the pin where the
   reference's took 118.2 ps. The divider's output stage hung straight on a latch node
   that already carried about 10 um of gate. The rest came from runt pump pulses at the lock
   point: the PFD's nor2_2 outputs (two pMOS in series into about 20 fF) peaked at 0.87 V on
   1.14 V, the UP switch gate fell only to 0.58 V and the DN gate rose to 0.6 to 0.8 V, so
   cp_int's switches never fully changed state, and 3 to 12 ps, depending on Vi, is
   cp_int's switching charge. The feedback output now comes through a tapered chain of
   three inverters (0.5/1, 1.5/3 and 3/6 um), which gives an 83 ps edge and 18.6 ps between
   the two input paths at slow. The PFD's outputs are a nand2_1 and an inv_4 from each flop,
   the pump drivers are the _2 cells, and the reset RC is 1.7 um of rhigh (290 ps of overlap
   at slow). The loop bench's lock run, which is now the whole deck, reads 18.0, 35.5 and
   13.8 ps at typical, slow and fast (clean-clone CI run of commit f782226). At slow it is
   still falling about 0.6 ps a cycle over the 16 cycles before the step.

Divider output stage of 4/8 um
   The first sizing of the feedback output stage, 4/8 um, stopped ``divchain`` at fast,
   M = 14, on a time step in the bench's bias HBT at 4.45 ns. The original stage ran clean,
   and so does 3/6 um, which is kept (``divchain`` at slow and fast, 0 cycles of error).

Start error set on another deck
   The loop bench placed the reference 400 ps after the first feedback edge of a ring run at
   6.67 ps, while its lock run steps at 10 ps. At fast the divider's first count after
   release came one ring cycle earlier in the lock run, so it started 695.5 ps off. The
   first edge is now taken from a loop-open run of the lock run's own deck at its own step,
   which is the same circuit up to that edge.

No operating point at the fast corner
   At -40 C the whole loop deck found no operating point while Vi and Vp were set by
   ``.ic``, and without it the first time step failed at a ring tail. The loop bench's ring
   runs met the same wall at the held div2 master tail, and Gear integration, 200 iterations
   a step, reltol 1e-4, a larger gmin, more gmin and source steps, a shunt conductance and the
   HBTs' self-heating switched off did not help. The control levels at 1.14 V instead of
   1.26 V, vdd18 at 1.71 V, or lv MOS at their typical corner each let the run start, so the
   deck sat at the edge of convergence rather than on one faulty device. The cause was the
   first time step, which ngspice takes from the print step: at a 1 ps print step (0.1 ps
   first step) the first time point does not converge, and at 10 ps it does. Every loop-bench
   deck now prints at 10 ps, and the largest step is unchanged.

Operating point after the repairs
   With the repaired bias, pumps and regulator, the operating point of some ring runs failed
   at random in the bandgap core or a ring mirror input, at typical in the loop bench and at
   fast in the bands, count and model benches, while the same deck at another band or Vi
   converged. The ring, loop and model decks now skip ngspice's plain Newton solve and hold
   every node to ground with 1 TOhm and a gmin of 1e-10 S (at most 1 pA at a node and 100 pA
   at a junction). In a later CI run these options in turn found no operating point for a
   typical ring run at band 6 and for the power deck, at the bandgap's HBT. With ngspice's
   default order (Newton first), a gmin of 1e-12 S found the ring run's operating point but
   not the power deck's, which needed the 1 TOhm shunt as well or a gmin of 1e-10 S. No one
   option set serves every deck, so the loop and model benches run a deck again with the next
   of three more sets while no operating point is found, and say so in their logs.

Rows of a failed attempt kept
   The model bench's DC deck appends each sweep to its data file. When its first option set
   failed after one sweep, the second attempt appended to the same file, and the bench read
   128 rows where 96 were due (model bench, typical corner). The data file is now removed
   before each new attempt, and a test appends rows from a failed attempt.

Settling run stops at 131 ns
   Since the bias, pump and regulator repairs, the loop bench's settling run at the typical
   and slow corners stopped at 131 ns, 16 reference cycles after loop close, with a time
   step of 2.5e-23 s. Every stop fell on a breakpoint of the reference source: moving the
   reference 1.7 ps or 100 ps moved the stop with it, and a PWL reference stopped on the
   falling edge before. Gear integration, trtol 1, abstol 1e-10, itl4 100, no shunt
   resistance, plain capacitors in place of the MIM filter capacitors, the ring_tune filter
   switches taken out, a better-scaled phase integrator in the behavioural ring, and the lock
   flags sampling the other flop did not move it, while the ring_tune from before the
   repairs did (a different trajectory). The settling run's reference is now a smooth
   function of time with 50 ps edges and no breakpoint, and the run at typical went past
   250 ns.

Pump bench on the bandgap
   With vrefp and vpreset from the bandgap instead of a source, two of five mismatch samples
   of the ``pumps`` bench found no operating point, stopping on a NaN in the bandgap's HBT.
   ``.ic``, ``.nodeset`` and several hold strengths on Vi failed at random. The bench now
   skips the first plain Newton solve (``.options noopiter``) and holds Vi only at the
   operating point, and every sample converges.

Ripple run drowned by its own start
   The first ripple bench started from Vi read off the fitted band law, 0.44 % fast at the
   slow corner, and the time error of the run without ripple swung 120 ps while the loop
   pulled in, so the difference of the two spreads read zero. The bench now corrects Vi from
   a first loop-open run and takes the peak-to-peak of the edge-by-edge difference of the two
   runs, in which the common start transient cancels.

Power probes broke the operating point
   ngspice's ``.probe p()`` on every block of the flattened core adds a 0 V source on every
   pin, and the operating point then failed even at the typical corner. The power bench now
   splits only the supply nets of each block through an ammeter.

Loop deck run time
   The loop deck holds about 490 devices. A 1 us run at a largest step of 6 ps (about
   167,000 time points) had not finished after 75 minutes, and a 0.7 us run at 10 ps took
   54 CPU minutes. A behavioural-ring run with the PFD and pumps on transistors also ran past
   90 minutes, because the time step falls at every PFD edge. Fixed by the two-run form of
   the loop bench, with the whole deck kept as ``make loop`` outside CI.

Cost of the settling run
   With the ring and dividers behavioural, culvr_control alone still takes about 0.9 CPU
   seconds per ns at a 20 ps largest step, and almost all of it is device evaluation (the
   PFD's kit flops and gates, the bandgap and ring_tune: about 2200 equations). A 50 ps step
   moved feedback edges by up to 10 ps and a 100 ps step by up to 50 ps against a 10 ps
   step, while 20 ps stayed within 1.5 ps. Tighter reltol or trtol with a long step took
   longer than the 20 ps step. The settling run keeps 20 ps and runs 0.6 us.

Running integrator at the operating point
   The fitted ring-and-divider block integrates its phase into a 1 F capacitor. The first
   settling deck found no operating point, because a non-zero integrator current has no DC
   solution. The integrator now runs only for time > 0 and while the divider is released.

Early feedback edge from the fitted divider
   The real chain gives its first edge 1.02 divided cycles after release at the typical
   corner, so the fitted block starts its phase at -1.02. Its free waveform then rose at
   -1, 0.02 cycles after release, an edge the chain never gives. The block now holds its
   output low until a quarter cycle before the first real edge.

Operating point of the transistor run at the slow corner
   The first transistor run started at a Vi corrected by 3.5 mV from the settled value, to
   cancel the 0.13 % that the fitted law was off, and found no operating point (gmin, source
   stepping and the transient operating point all failed), while the loop-open run at the
   settled Vi had found one. The transistor run now starts at the settled Vi itself, with
   no change from the loop-open run before its first reference edge, and the 0.13 % is left
   for the loop to correct.

Frequency error of a 10 ps step
   With a 10 ps largest step (33 steps a cycle) the transistor ring ran 0.26 % slower at
   typical and 0.20 % at slow than at 6.7 ps, so a run at 10 ps could not start in lock from
   a law fitted at 6.7 ps. Every run of the loop bench with the ring on transistors now takes
   50 steps a cycle. The whole deck of ``make loop`` keeps 10 ps, because it finds its own
   lock point.

Time step too small at the ring's kick
   A ring run at the typical corner stopped at 40 ps in the held div2 latch with a 5.7 ps
   largest step and the 20 ps edges of the kick current, and ran with a 6 ps step. The loop
   bench's kick now has 50 ps edges.

Model's DC deck without an operating point after the start-up gate
   In the clean-clone CI run of commit 324e8f6, the first with the ring's start-up
   transmission gate, the model bench's DC deck (the core with Vi and Vp forced) found no
   operating point at typical with any of its four option lines, with singular-matrix
   warnings spread over the ring, and the bench stopped; the same deck in the loop bench's
   comparison failed in the same way at typical. The other decks that hold the ring and
   ran before that CI run was stopped found their operating points. Scratch runs of both
   decks with the first option line and a nodeset of st at 0.45 V and its inverse at
   1.5 V (the gate's resting state) ran every sweep, as did the model's deck with the
   gate's three devices left out.
   The DC deck, in the model bench and in the loop bench's comparison, now tries that line
   last.

Operating points with the PFD reset from its delayed both signal
   With the PFD's flops cleared from both_late, the model bench's DC deck found no operating
   point at fast for the sweeps with a pump forced on, with any of its option lines, and
   the pump_sign deck found none at fast. Both now start the held PFD in its held state with
   a nodeset (reset_n, the flops' outputs and the delayed both signal); with the high levels
   at 1.2 V instead of the corner's 1.26 V the DC deck still failed one sweep (scratch runs of
   both decks at fast, this change).

Power run past its time-out
   In the clean-clone CI run of commit b815fda the power bench had not finished after its
   40 minutes. Its deck flattened the core one level, to put an ammeter on every supply pin
   of every block. With the PFD reset from its delayed both signal that deck took about four
   times as many time points from the loop's release on (4 ns in 112 CPU s, against 20 s
   with the earlier reset alone, and 21 s for the loop bench's own deck at the same N, step
   and release), with the same waveforms; its operating point option lines, a smaller or
   larger largest step, gear integration, a stronger reset gate and looser tolerances did not
   change that, and holding loop_en low did. The cause is not found. The power bench now runs
   the loop bench's own deck and reads the two supplies (24.54 mW at typical, 5.6 CPU
   minutes, ``signoff sim`` of power), so the bench no longer gives each block's share.

Step runs of the comparison on one file
   The loop bench's comparison runs its decks side by side in one folder, and the ring step
   run and its held twin both wrote ``step.dat``: in the slow run of this change the stepped
   run's file was renamed away by the held run, so which data each fit read depended on which
   run ended first. Each now writes its own file.

Ripple run stopped on a time step
   In the same run the ripple bench's run without ripple stopped on a time step at 103 ns
   of 131 ns at slow, in the ring's replica transistor. The two runs now go side by side at
   one step, and where either stops, both run again at three quarters of it, so that the
   step still cancels in their difference.

Model bench over its time-out at slow
   In the clean-clone CI run of commit b022eff the model bench at slow had not finished
   its noise estimate after its 45-minute time-out, where it had taken 34 CPU minutes
   before. Its block runs took 24 minutes and its noise runs had reached the seventh of
   16 ring bias points after 21 more. The count, ripple and bands benches ran two ngspice
   each beside it, so the machine held more runs than cores for most of that time. The
   ripple bench now makes its two runs one after the other, the model's DC deck starts
   with the option line that finds its operating point at typical (the four lines before
   it had failed there first), and the bench's time-out is 60 minutes. In the clean-clone CI
   run of commit e29892b the bench took 30.3 minutes at slow (1604 CPU seconds).

Ripple over its row at the smaller step
   In the clean-clone CI run of commit b022eff both ripple runs stopped at 102.9 ns at the
   6.67 ps step, in the ring's replica transistor, and both ran again at 5.00 ps. They
   read 11.18 ps of added time error against the 10 ps row (39.25 and 37.10 ps pk-pk
   without and with ripple), where the clean-clone runs of commits 675d5d6 and 0f15350
   read 8.04 and 8.14 ps at 6.67 ps with 26 ps pk-pk in the quiet run. The ring of
   0f15350 at 5.00 ps read 11.06 ps with 39.24 ps in the quiet run (``signoff sim`` of
   ripple at slow), so the step moved the figure and the ring's new switch did not. The
   pilots that place the reference ran at 6.67 ps, where the ring runs 0.08 % slower than
   at 5.00 ps, so the pair started off lock. The pumps' pulse gain differs on the two
   sides of zero error, so that start transient does not cancel in the difference. The
   pilots now run at the pair's step, and with both at 5.00 ps the quiet run swings
   24.24 ps and the figure reads 8.34 ps (``signoff sim`` of ripple at slow, pilots and
   pair forced to 5.00 ps in a scratch copy of the bench). The clean-clone CI run of commit
   e29892b, where the quiet run stopped again at 102.9 ns at 6.67 ps and the bench ran its
   pilots and both runs again at 5.00 ps, reads the same 8.34 ps. The bench now starts at
   5.00 ps, and in the clean-clone CI run of commit 5747a50 it read 8.34 ps again in 36.3
   CPU minutes, against 49.2 with the stopped run.

Loop model
----------

Model bench stops on the planted tenfold Rp (open)
   With Rp ten times too large the model bench finds no operating point for its ring sweep
   at the fast corner with any of its option sets, and with Rp ten times too small its
   modulation fit at slow reads a lag of -98.5 degrees and raises. A stop is no catch, so
   the fault has no entry yet. The fix belongs in the model bench (a further fallback and a
   fit that reports a lag outside 0 to 90 degrees), not in the circuit.

Model rested 62 ps off the transistor loop
   The model charged both pumps with their DC currents over the reset overlap, which put
   +0.17 fC into Vi and +0.46 fC into Vp per locked cycle at typical, where the transistors
   give -0.21 and -0.80 fC. Pulses also give 1.3 to 2.1 times the DC current per ps of
   phase error. So the model settled against the wrong Vp, its error rose to 62 ps before
   the step, and model_error_pct read 156 % (loop run at typical, ``benches/agreement.py``).
   An offset run on culvr_control now measures the net charge at zero error and the pulse
   gains at three Vi, and the loop model uses them. The figure reads 19.2, 23.3 and 13.5 %
   at typical, slow and fast.

Phase margin of an unstable loop
   The linearised loop took the phase margin as 180 degrees plus the wrapped angle of L at
   crossover, so a loop past -180 degrees read above 180 (343.6 degrees for the planted
   tenfold Rp at typical, where the margin is -16.4 degrees). The phase is now unwrapped
   from 1 kHz, where the two integrators give -180 degrees. Every band of the last model runs
   at the three corners read 55.8 to 58.7 degrees, a range in which the wrapped and the
   unwrapped phase agree, so those figures stand.

Bandwidth at the slow corner
   The first model run gave 3.03 to 3.31 MHz at the slow corner against 3.5 MHz, because Gp
   falls 30 % from typical to slow with the MOS transconductance that sets it. The
   proportional pump's bias copy in ring_tune was raised 1.3 times, which the model's
   linearised loop puts at 3.71 to 4.11 MHz at slow with the phase margin up from 53.7 to
   57.2 degrees (model on the slow corner's fitted parameters).

Static offset against the relock limit
   At the slow corner every lock in the model settled with the feedback 51 to 59 ps early,
   so relock never came under 50 ps. The cause was the 764 ps reset overlap of the PFD times
   the integral pump's 7 % UP excess. The pumps' DN now matches UP within 2 %, and the PFD's
   reset delay is still open.

Jitter estimate over the limit (open)
   With the tail bias filtered, the noise estimate at the slow corner is 15.15 ps with the
   model's fitted loop (11.75 ps with the design loop) against 10 ps. About four fifths of
   the ring's own term is flicker in the load-replica loop (its 0.13 um load, its 0.26 um
   amplifier devices and its rhigh divider), which sets all eight loads at once, and most of
   the rest comes from the minimum-length loads. The fix is a longer and wider replica load
   and amplifier, and longer loads where the band top allows, while keeping the replica
   loop's 50 MHz bandwidth.

Bandwidth on the transistors' gains
   The linearised loop took the pumps' DC currents and the ring's settled slope. The model
   bench now measures each pump's charge per ps of error on both sides of zero at the lock
   Vi, and the ring's gain 15 to 25 ns after a 40 mV step of Vi against its settled gain
   (6.24 against 5.45 MHz/uA at typical, 8.04 against 6.29 at slow, 4.76 against 4.64 at
   fast), and builds the loop with the feedback late and early. On those gains the highest
   crossover was 7.63, 7.19 and 9.55 MHz at typical, slow and fast, while the DC form of the
   same runs stayed at 4.08 to 6.19 MHz (model bench, clean-clone CI run of commit f782226).
   The attempts:

   1. The pulse repair (Design failures, "Pump charge in pulses") with the model's offset
      run still on a 170 ps feedback ramp: 5.43 to 8.43 MHz at typical and 4.26 to 5.05 MHz
      at slow (``signoff sim`` of model; fast found no operating point in its DC deck).
   2. The same with the offset run on the divider's own edge: 4.24 to 5.82 MHz at typical
      (57.8 degrees), 3.76 to 5.80 MHz at slow (55.1 degrees) and 4.83 to 7.59 MHz at fast
      (55.8 degrees), the DC form 4.69 to 5.04, 3.62 to 4.07 and 5.52 to 6.18 MHz
      (``signoff sim`` of model at the three corners, before the DN sink trim). With the
      trim and the offset run's longer first group, the clean-clone CI run of commit
      b815fda reads 4.23 to 5.86 MHz (57.7 degrees), 3.78 to 5.59 MHz (55.7 degrees) and
      5.92 to 7.20 MHz (56.9 degrees); fast's highest comes from the integral pump's DN
      pulse gain of 1.32 at the lock Vi.
   3. Lowering Ip, Rp or Gp by the 8 % that fast needs would put slow's lowest crossover
      under 3.5 MHz (estimate from the runs of attempt 2): the corner spread of the loop gain,
      2.0 from slow to fast, is the whole width of the 3.5 to 7 MHz window. Most of it is Gp
      (310 to 576 uS), which MOS transconductance still sets (review L8), so the fix is a Gp
      that does not follow the corner, not a smaller loop gain.
   4. Gp set by its resistor. The transconductor's pair of 20 um with 0.9 kOhm between its
      sources left 69 to 78 % of vp - vrefp across the pair's own gate-source voltages, so
      Gp followed the tail current and the temperature of weak inversion. The pair is now
      80 um wide and RGP 3.6 kOhm (14 squares of rppd, the type of Rp), which takes 54 to
      65 % of the swing over the corners (scratch DC runs of the model bench's deck), so
      Gp Rp spreads 1.22 from slow to fast instead of 1.39. Gp falls to 197, 260 and
      326 uS, and Ip is raised from 2.6 to 4.1 times the integral pump's bias. On the
      offset run of that time (40 ps steps, see "Model against the whole deck at fast") the
      model bench read 3.89 to 6.65, 4.19 to 5.71 and 5.86 to 6.58 MHz at typical, slow and
      fast (``signoff sim`` of model at the three corners). With Ci at 2.4 pF (see "Pull-in
      tail at slow") and the offset run at 10 ps, the pulse gains read 0.98 to 1.14 at the
      lock Vi and the model bench reads 5.37 to 5.97 MHz (53.7 degrees), 4.77 to 5.64 MHz
      (52.9 degrees) and 5.62 to 6.35 MHz (53.9 degrees), the DC form 4.70 to 5.07, 3.88 to
      4.27 and 5.44 to 6.00 MHz (``signoff sim`` of model at the three corners on this
      change).

Model from the state before the step
   With the pulse repair the loop at slow is slower, and over the 16 cycles before the step
   its error still falls 0.7 ps a cycle (41.2 to 28.3 ps), the tail of the pull-in that the
   ring's slow term keeps moving. The model, started where the compared window begins with
   Vp at rest, settled to 7 ps in those cycles and read 31.2 % at slow and 20.0 % at typical.
   The model now runs from the lock run's own start (its Vi, ring frequency and 400 ps error)
   through all 94 edges with the same step, and is compared over the same 19 edges: 16.0 and
   19.0 % at slow and typical on the same runs (``benches/agreement.py`` rerun on the loop
   bench's runs of this change).

Model against the whole deck at fast
   At fast the transistors rest at -0.5 ps before the step on the repaired pumps (loop
   bench at fast, this change), and the model rests at -19 ps and reads 56.0 % from the
   run's start (rerun of the comparison). In the clean-clone CI run of commit b815fda, with
   the DN sink trim, the transistors rest at +1 ps and the model at -16 ps, 54.1 %, while
   typical and slow read 17.7 and 15.6 %. The model takes its resting error from its offset
   run's net charge at the lock Vi, -0.32 fC a cycle into Vi there (-0.25 fC with twenty
   settled cycles), while the pumps bench, which drives the PFD from the real end of the
   divider, puts the zero of net charge within 10 ps of zero at fast in every sample. The
   offset run drives the feedback pin from a ramp through 1 kOhm, so its pin edge is slower
   than the divider's, and it has no divider switching on vdd12 and vss; which of these gives
   the difference is not found. A scratch form that held the lock Vi first, from the
   operating point, read 11.7 % at fast only because its first group was not settled (the
   entry above), and was not kept.

   The cause was the offset run's largest time step of 40 ps. Rerun from the comparison's
   own deck at fast (Vi held at the lock Vi of 0.536 V), the net charge at zero error read
   -0.281, -0.091, -0.004 and +0.011 fC a cycle at 40, 20, 10 and 5 ps, and the same deck
   with the feedback through 50 Ohm instead of 1 kOhm read -0.165 fC at 40 ps (scratch
   reruns of the clean-clone CI run of commit d710643). The step also biased the pulse
   gains: at 10 ps they read 0.98 to 1.14 at the lock Vi at every corner, where 40 ps gave
   0.72 to 1.32. The offset run now steps at 10 ps, so every pulse gain and net charge
   quoted above at 40 ps is a figure of that step, not of the pumps. With the Gp, Ip and
   Ci changes of this change the model rests at 11.2, 19.2 and 5.5 ps before the step where
   the transistors read 12.0 to 16.4, 27.5 to 36.1 and 3.7 to 4.3 ps, and the agreement
   reads 8.4, 14.6 and 9.8 % at typical, slow and fast (``signoff sim`` of loop at the three
   corners).

Offset run stopped on a time step
   At 10 ps the offset run stopped with a time step of about 1e-23 s at every corner: in
   the middle of the run, at a breakpoint of the feedback source (164.007 ns at typical),
   or at its stop time. Steps of 8 and 12 ps, Gear integration, a minimum breakpoint
   spacing of 1 ps and the fitted ring's behavioural load replaced by the ring's mirror
   input devices stopped the same way; trtol 1 and reltol 1e-4 ran to the stop time and
   stopped there. With reltol 1e-4 and the run ending a quarter period before the
   reference edge after its last planned one, it ran through at typical, slow and fast in
   4.8 to 4.9 CPU minutes, against about 1.5 at 40 ps (scratch runs of the loop bench's
   offset decks).

Pull-in tail at slow
   After the Gp change the whole deck at slow read a lock error of 56.4 ps, falling from
   56.4 to 39.2 ps over the 16 cycles before the step (loop bench at slow, this change,
   Ci at 3 pF): the integral zero had fallen to 0.53 MHz, and the pull-in from 400 ps had
   not ended. The attempts:

   1. The integral pump's bias copy raised 1.25 times: ``pump_offset`` at typical read 9.64
      to 26.67 ps over its five samples against 25 ps, a row once met, and at slow no
      sample's net charge changed sign over the bench's sweep (``signoff sim`` of pumps at
      typical and slow), because cp_int's bias points move with its current. Not kept.
   2. Ci from 3 to 2.4 pF (a 40 um square), which raises the zero 1.25 times without
      touching the pumps: the model bench reads the zero at 1.03, 0.82 and 1.00 MHz at
      typical, slow and fast, the phase margin at least 52.9 degrees, and the loop bench's
      lock run at slow 36.1 ps, falling to 27.5 ps (``signoff sim`` of model and loop on
      this change). Kept.

Relock stretch at slow
   With the ring's slow term in the model, relock at slow reads 1.000 us with two counts
   for N = 24 to 16, against 0.912 us and one count with the same parameters and no slow
   term (model bench at slow, scratch run, and the relock rerun in Python alone). The
   count after a preset sees the ring before its load bias has settled. The 1.5 us row
   holds, and the 0.8 us stretch row is missed.

Band law read just after a preset (open)
   The band law comes from ring runs started at a solved state, where vbl is at the
   amplifier's value for the preset Vi. Its slope equals the dynamic gain within 0.4 %, and
   at the lock point its frequency is 0.35 to 0.77 % above the settled ring at the same Vi
   (2.9992 against 2.9817 GHz at typical), so the model's lock Vi is about 14 mV off at
   typical (estimate from the slope). Either the law or the lock Vi must come from settled
   runs.

Corner crossings
----------------

These were found at the crossings of ``doc/crossings.rst`` and are not mended yet.

vbcml collapses at ss and -40 C (open)
   The hv nMOS cascode added to keep the lv vbcml follower under its drain limit holds the
   follower's drain a gate-source drop (about 0.85 V) below 1.71 V. At slow_cold vbcml
   stops at 0.85 V and a unit tail carries 15 uA. The driver needs headroom that a
   gate-source drop below the rail cannot give.

cml2cmos stops with low swing or at -40 C (open)
   The self-biased first stage gives too little swing to flip the second stage against the
   keeper latch, so the converter does not toggle at slow_cold and swings 75 % at
   slow_fast_passives.

Vi preset slow at ss and -40 C (open)
   The preset gate passes 0.6 V with only about 0.55 to 0.6 V of gate drive on 1.14 V, so Vi
   is 28 to 35 mV off 16 ns after the preset at slow_cold.

Divider ratio wrong at -40 C with wcs passives (open)
   Some M miscount by 1 to 7 cycles and the first edge after the power-up release comes 3 to
   5 ns late at slow_cold. The failing cell is not isolated yet.

Lock window at the crossings (open)
   The rhigh corner and its temperature coefficient cancel only at the CI pairings, so the
   window spreads from 23.75 to 81.25 ps over the four crossings.

Ring not seen to start from a sequenced power-up (open)
   In the power-up bench the ring's tail current is still 0.04, 0.13 and 0.73 uA at typical,
   slow and fast 100 ns after ``ring_en``, and the ring does not swing (powerup, schematic).
   In ``ldo_load`` at slow the ring draws 2.6 uA after ``ring_en``. An earlier run of the
   bench, on netlists of the previous day, had the ring running 41 ns after ``ring_en`` at
   typical. The benches that start with every enable high from their operating point run the ring at
   every corner. The power-up bench stops 100 ns after ``ring_en``, long before the
   sequencer's 16 us wait, so it does not yet show whether the tail comes up later through
   the filter or not at all. With an ideal regulator, the ``ring_start`` bench has the
   tails come up through the filter and the ring swinging 272 to 359 ns after ``ring_en``
   at the three corners (``signoff sim``, schematics of the ring's transmission-gate
   switch); the power-up bench, with the real regulator, has not been run again.

Control logic
-------------

Band search in one cycle
   The first band search read the table, took the step, divided and moved the band in one
   reference cycle, which a trial placement at the slow library put 11.6 ns over. The
   neighbour terms are now registered while the count gate is open, the count is judged in
   its read cycle, both jump directions are worked out side by side, and the nearest table
   entry comes from a three-stage pipeline.

Behavioural loop
----------------

Lock flags on every cycle
   Sampling UP or DN alone flags every locked cycle, because both are high for the reset
   delay. The flags sample a lone UP or a lone DN.

Interpolated spur
   Linear interpolation of ngspice's uneven steps, which repeat every reference cycle,
   showed a spur near -74 dBc that is not in the circuit. The spur measurement resamples with
   a cubic spline.
