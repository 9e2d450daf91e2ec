Loop bring-up
=============

The loop was first closed with behavioural views of every block, and the transistor
blocks were then swapped in a group at a time, keeping the loop locked after each swap.
You can repeat any step with ``behavioural/swap.py``, which writes a configuration that
takes the named leaves from ``build/netlist/`` and the rest from ``behavioural/``, and runs
``behavioural/loop.sp`` at N = 24 through ``benches/loop_report.py``:

.. code-block:: sh

   python3 behavioural/swap.py swap3 bandgap ldo vco_buf outbuf_cml div2_cml div4_cml

The behavioural views are bring-up and fallback views. They are never part of the IP's
netlist, and no sign-off row is judged on them.

Swap sequence
-------------

Each run starts 2 % fast (Vi = 0.633 V by ``.ic``) in band 5 of the behavioural ring and
runs 1 us at the typical corner. Lock error is the largest phase error at the PFD over the
last 16 reference cycles.

========  ====================================================  ==========  ===========  =========
Run       Transistor leaves                                     Lock error  Start error  Settled
========  ====================================================  ==========  ===========  =========
swap1     none                                                  4.4 ps      524 ps       yes
swap2     bandgap, ldo                                          9.8 ps      312 ps       yes
swap3     swap2 and vco_buf, outbuf_cml, div2_cml, div4_cml     4.4 ps      156 ps       yes
swap4     swap3 and div23_cml, cml2cmos, cmos2cml, div23_cmos   13.1 ps     3047 ps      yes
swap5     swap4 and pfd, cp_prop, cp_int                        none        none         no
========  ====================================================  ==========  ===========  =========

swap5 did not finish its microsecond within the 90 minutes that its run allows: with the
PFD and both pumps on transistors the time step falls at every reference edge, on top of the
6 ps that the ring needs. The next step therefore went straight to the whole transistor loop
with a shorter run and a 10 ps largest step.

The last step, with every block of the loop on transistors, is the whole transistor deck,
kept outside CI as ``make loop`` (bench ``loop_whole`` of ``benches/loop.toml``). Its first
form started in band 5, taken from a stored count table, with Vi at 0.549 V and the
reference ahead of the first feedback edge, and locked at the typical corner: 9.8 ps over
the last 16 cycles, a start error of 357 ps and a spur of -50.8 dBc, in 53.7 CPU minutes.
It now starts where the loop bench starts, from the bench's own band search: band 6, Vi at
0.708 V (2.4 % fast) and the feedback edge 400 ps ahead of the reference. On the
schematic at the typical corner it gives 9.0 ps over the last 16 cycles, a start error of
371.7 ps and a spur of -52.6 dBc, in 61.3 CPU minutes. CI runs the two-run form of the ``loop`` bench instead
(README, "Results").

The behavioural PFD resolves edges to one time step (6 ps), so lock errors under about
6 ps read as 0 or 6 ps in these runs. The start error of swap4 is large because the
transistor divider chain, released from hold, gives its first feedback edge about 7 ns
after release instead of a whole divide cycle; the loop still settles within 450 ns.
