Blocks and ports
================

Every analog leaf block is one xschem schematic in ``cells/``. ``make netlist`` writes
its SPICE netlist to ``build/netlist/NAME.spice``, and the subcircuit's port order is
the order of the port symbols in the schematic file. The table below gives that order,
which ``cells/culvr_core.spice`` and every bench rely on.

Supplies are ``vdd18`` (1.8 V), ``vdd12`` (1.2 V), the regulated ``vring`` (1.5 V) and
``vss``. Every device body and every resistor body ties to ``vss`` or to its own
supply.

Port order
----------

============  =====================================================================
Block         Ports, in subcircuit order
============  =====================================================================
bandgap       vdd18 vss en fast_start vref vrefp vpreset vbcml ib_ring ib_ldo
ldo           vdd18 vss en vref ib_ldo vring
ring_core     vring vss itail_i itail_p band0 band1 band2 band3 ph_p ph_n
ring_tune     vring vdd12 vss en fast_start vp vrefp vi ib_ring itail_i itail_p ip_bias
              ii_bias
vco_buf       vdd18 vss vbcml in_p in_n out_p out_n
outbuf_cml    vdd18 vss vbcml in_p in_n clk_p clk_n
div2_cml      vdd18 vss vbcml restart in_p in_n out_p out_n
div23_cml     vdd18 vss vbcml p in_p in_n mod_in_p mod_in_n out_p out_n mod_out_p mod_out_n
              hold
cml2cmos      vdd18 vdd12 vss vbcml in_p in_n out en
cmos2cml      vdd12 vdd18 vss vbcml in out_p out_n hold
div23_cmos    vdd12 vss p in mod_in out mod_out hold
div4_cml      vdd18 vss vbcml en in_p in_n out_p out_n
counter_tspc  vdd12 vss clk gate clear count0 count1 count2 count3 count4 count5 count6 count7
pfd           vdd12 vss ref_in fb hold up dn up_late dn_late
cp_prop       vdd12 vss en up dn ip_bias vrefp vp
cp_int        vdd12 vss en preset up dn ii_bias vpreset vi
============  =====================================================================

Signal levels
-------------

=====================  ==============================================================
Kind                   Levels
=====================  ==============================================================
Logic and controls     0 and vdd12, rising and falling in about 50 ps
CML on vdd18           differential, about 300 mV on each side, high level near vdd18
Ring taps (ph_p/ph_n)  differential, about 300 mV on each side, high level near vring
=====================  ==============================================================

The controls are ``en``, ``fast_start``, ``restart``, ``p``, ``band0`` to ``band3``,
``hold``, ``preset``, ``gate`` and ``clear``, all driven by the logic at 1.2 V and all
active high. ``band0`` is the least significant bit, and code 0 switches every bank
unit off (fastest band).

Bias lines
----------

=================  ===================================================================
Line               Meaning
=================  ===================================================================
vbcml              base voltage of every CML tail. A unit tail is one npn13G2 (Nx=1)
                   over an rppd emitter resistor of w = 1 um, l = 7 um (about 1.9 kOhm),
                   and carries 100 uA. A block scales its tails with m on both devices.
ib_ring, ib_ldo    50 uA and 10 uA, sunk by the bandgap from the pin. The receiving
                   block holds a diode-connected pMOS to its own supply on the pin.
                   ib_ring is filtered in the bandgap and again in ring_tune after its
                   last mirror (two 75 kHz sections), both shorted while fast_start is
                   asserted.
ip_bias, ii_bias   sunk by ring_tune from the pump's pin, a fixed fraction of the ring's
                   DC tail current, Ip at 4.1 times Ii. At the typical lock point they
                   are 44.9 uA and 10.9 uA (model bench, ``signoff sim``). The
                   pump holds a diode-connected pMOS to vdd12 on the pin and uses the
                   current as its UP and DN current, one to one.
itail_i, itail_p   sourced by ring_tune into ring_core, which mirrors them to the ring
                   tails with a fixed ratio of its own.
vrefp, vpreset     0.6 V, buffered in the bandgap.
=================  ===================================================================

Loop values
-----------

=======================  ============================================================
Quantity                 Value
=======================  ============================================================
Ip, Rp, Cp               44.9 uA, 9.6 kOhm (rppd), 0.54 pF (cmim), inside cp_prop
Ii, Ci                   10.9 uA, 2.5 pF (a 40 um square of cmim), inside cp_int
Gp, Gi                   260 uS and 226 uS of total ring tail current per volt of
                         (vp - vrefp) and of vi; Gp from an 80 um nMOS pair with
                         3.6 kOhm of rppd between its sources
Vi range, preset         0.3 to 0.9 V, 0.6 V
=======================  ============================================================

The values are at the typical lock point (model bench, ``signoff sim`` on the netlists of
the Gp change); the slow and fast corners read Gp 197 and 326 uS and Ip 37.7 and 66.3 uA.

Phase detector
--------------

The PFD is built from kit standard cells on vdd12. The buffered reference and feedback
clock two ``sg13g2_dfrbp_1`` flops with D tied high, and an ``a21oi`` clears both as soon
as both are set, or for as long as ``hold`` is asserted. A flop takes 300 to 450 ps to
clear from its reset pin, which is too long and too variable for the pumps, so the clear
does not end the pulses. Instead a ``nand2`` of the two Q outputs drives a 2.7 um rhigh
resistor into an nMOS gate capacitor, and the inverted end of that RC turns off the two
``nor2_2`` gates that drive ``up`` and ``dn``. UP and DN start from Q through one inverter,
the same depth as the path that ends them, so the time both pumps are on is set by the RC.

The capacitor is a MOS gate rather than MIM on purpose. The rhigh corners and its negative
temperature coefficient nearly cancel at the slow corner (wcs, 125 C), and the oxide
spread of the gate capacitor works against the rhigh corner at the fast corner. An RC of
rppd and cmim spreads about 1.5 times from fast to slow, much like a chain of gates.

``up_late`` and ``dn_late`` flag a phase error beyond the lock window in the cycle where
it occurs. For ``up_late``, an arbiter of two cross-coupled ``nand2`` gates compares the
reference, delayed through an inverter, a 1.9 um rhigh resistor into an nMOS capacitor
and a second inverter, with the feedback through the same two inverters without the
resistor. If the delayed reference arrives first, the feedback lags by more than the
window. A flop clocked by the delayed reference through ``dlygate4sd3`` latches the
verdict a few hundred ps after the delayed edge and holds it until the next reference
edge. ``dn_late`` is the mirror image, with reference and feedback exchanged, and
``hold`` clears both flags. The gate delays of the two paths cancel, so the window is set
by the RC and follows the same corner compensation as the overlap.

Note that the verdict must be latched before either clock input falls, so ``ref_in`` and
``fb`` must stay high for at least 2 ns after each rising edge. With 1 ns high times the
flags were lost at the slow corner. The feedback divider keeps ``fb`` high for 2.33 ns at
M = 14 and longer at lower M, at every corner (``divchain``, CI run of commit 72db901, whose
divider schematics are the committed ones). The flags compare phase within one reference period,
which means that a lag of more than half a period reads as a lead.

The figures below are from ``signoff sim`` runs of the named benches on the schematic.
The pump offset rows hold five mismatch samples at each corner.

======================================  ==========  ==========  ==========  ==========
Figure                                  Typical     Slow        Fast        Bench
======================================  ==========  ==========  ==========  ==========
Lock window, lag and lead (ps)          48.75       43.75       43.75       pfd_window
Wrong flags in the 8-cycle sequence     0           0           0           pfd_window
Shorter of UP and DN after release (ps) 186         223         168         pfd_hold
First UP pulse after release (ns)       2.08        0.55        0.17        pfd_hold
Static phase offset, worst Vi (ps)      32 to 46    14 to 25    30 to 47    pumps
======================================  ==========  ==========  ==========  ==========

The shorter pulse is the time both pumps are on. It is long enough to turn both pumps fully
on, so there is no dead zone. A sweep outside CI of the phase error at the pins from -30 to
+30 ps in 5 ps steps, with cp_int and cp_prop as loads held at 0.6 V, gives a net charge
per cycle that rises at every step at all three corners, with a gain of 0.044 to 0.054
fC/ps and at most 7.3 % departure from a straight line. At typical the first release from the
power-up state gives a first feedback edge 8 ring cycles late, which sets the 2.08 ns, and
the three later releases give 186 ps. The offset is worst at Vi = 0.3 V at every corner.
At typical and fast its five samples there all lie on the same side (30 to 47 ps), so most
of it is a systematic error that moves with Vi rather than mismatch multiplied by the
overlap.

Levels above the leaves
-----------------------

``cells/culvr_core.spice`` is written by hand. It splits the loop at the ring's tail inputs
and its supply, so that the loop bench can replace the GHz half with a fitted model.

=============  ===========================================================================
Level          Contents
=============  ===========================================================================
culvr_control  bandgap, ldo, ring_tune, pfd, cp_prop and cp_int, with their wire loads
culvr_clock    ring_core, vco_buf, outbuf_cml, the feedback divider and div4_cml
culvr_loop     culvr_control and culvr_clock joined at vring, itail_i, itail_p and vbcml
culvr_core     culvr_loop with the calibration counter behind div4_cml
=============  ===========================================================================

``behavioural/culvr_clock_fit.spice`` has the ports of culvr_clock. It loads itail_i and
itail_p with copies of the ring's mirror input devices, draws the ring's supply current
from vring, and gives a feedback edge each time the divided phase passes a whole cycle.
The loop bench fits its frequency law at the corner it runs, and it is never part of the
IP's netlist.
