Band calibration
================

The band search is estimation-based. A table of expected counts per band gives the first
band, estimated jumps follow, and single steps finish. The method follows the estimation
counter of "Low Phase Noise Frequency Synthesizer" (I. F. I. Albittar, Istanbul Sehir
University, 2016), Section 6.4.1.9. The logic that runs it is not built yet, so this page
holds the rules that it must follow.

Counting
--------

The ring, divided by 4 in ``div4_cml``, clocks ``counter_tspc`` for 16 reference cycles
(128 ns). A count is the ring frequency times 32 ns, so the target for N is exactly 4N (64
to 112) and one count is 31.25 MHz. The ``count`` bench measures the error of one count
against the ring frequency of the same run, at a mid band and at band 0.

Table
-----

At start-up the sequencer counts every band once, after the filtered bias has settled, and
keeps two copies of the result:

============  ============================================================================
Copy          Use
============  ============================================================================
sweep         the counts of the start-up sweep, never modified afterwards. Jump steps and
              acceptance tolerances are taken from it.
live          the same counts, each entry rewritten by every later count of its band. The
              first guess for a new N is the live entry nearest 4N.
============  ============================================================================

The reset values of both copies are the typical-corner counts. No bench reads a stored
table: the loop bench finds its own start band at the corner it runs.

Search
------

For a new N the logic opens the loop, presets Vi, holds the divider and the PFD, and starts
at the live entry nearest 4N. After each count it accepts the band when the error is at most
the larger of half the larger neighbouring sweep step and 2 counts, or when this band and one
already counted bracket 4N (the one with the smaller error is kept). Otherwise it jumps by
the error divided by the sweep step at the current band, clamped to bands 0 to 15, at most
three times, then steps by one band at most four times. An end band whose count is within
10 % of 4N is accepted.

Dead ring
---------

A dead ring is judged from raw counts only: a count of zero, or two counts of neighbouring
bands in the wrong order in the same search. A step taken from the live copy is never used
for this, because one refreshed entry after the ring has drifted with temperature can make
a live step negative while the ring is healthy. On a dead ring or a search that accepts no
band, the logic keeps the nearest band without dividing, sets ``cal_fail``, closes the loop
and never asserts lock.
