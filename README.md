# CULVR

CULVR is a per-tile clock generator for accelerator tiles on IHP SG13G2. It is an
integer-N, dual-path charge-pump PLL that multiplies a 125 MHz reference by N = 16 to 28
(even) to give 2.0 to 3.5 GHz in 250 MHz steps. A four-stage differential HBT ring runs on
its own 1.5 V regulator and tunes by tail current, so its gain tracks frequency and the loop
bandwidth stays near 5 MHz in every band. A switched capacitor bank sets the band, and an
estimation-based band search with a table of expected counts lets the loop relock within
microseconds of a change of N.

```
 ref_in ─► pfd ─┬─► cp_prop ─ Vp (Cp ∥ Rp to vrefp) ─┐
 125 MHz  ▲     └─► cp_int  ─ Vi (Ci, preset)  ──────┤ ring_tune ─► ring_core (vring 1.5 V, band[3:0]) ─► vco_buf ─┬─► outbuf_cml ─► clk_p/n
          │                                                                                                     ├─► div2_cml ─► div23_cml ─► div23_cml ─► cml2cmos ─► div23_cmos ─┐
          └──────────────────────────────── fb (N = 2·M, M = 8..14) ◄─────────────────────────────────────────────┼───────────────────────────────────────────────────────────────┘
                                                        ldo (hv pMOS) ◄─ bandgap (HBT)                          └─► div4_cml ─► cml2cmos ─► counter_tspc ─► count[7:0]
```

## Results

The characteristics, with the run that gave each figure, are in the datasheet
(`doc/datasheet.rst`). Every transistor figure there is from the schematics with estimated
wire loads, because no block is drawn yet. Model figures come from the `model` bench, which
measures the blocks at its corner and then runs the edge-by-edge model in `model/`
(`doc/model.rst`). In `signoff sim` runs of the loop and model benches at every corner on
this change the whole loop locks on transistors within the 50 ps lock row (16.4, 36.1 and
4.3 ps at typical, slow and fast), the model agrees with it within 20 % (8.4, 14.6 and
9.8 %), and the bandwidth and phase-margin rows are met in every band: the crossover lies
at 5.37 to 5.97, 4.77 to 5.64 and 5.62 to 6.35 MHz with at least 52.9 degrees. These are
taken on the gains that the transistors have: the pumps' charge per ps of error in pulses
on either side of zero, read with the divider's own feedback edge at a 10 ps step, and the
ring's gain read within 25 ns of a tail step. Gp is set by a degenerated pair with a
resistor of Rp's type, so that Gp Rp moves less over the corners, Ip is 4.1 times the
integral pump's bias and Ci is 2.4 pF. In the clean-clone CI run of commit 651e599 the
static phase offset (at typical, with five mismatch samples), relock, spur, ripple, power,
band, bank-ratio, jitter and ring-lag rows are met. The first PFD pulse after a release
from the power-up state and the static phase offset at the slow corner (outside CI) are
not met yet, and
`signoff/pending` gives the figures. The ring's load
bias has a start-up switch, so that the bank ratio after a ramp of vring from 0 V is read
with the bias settled (`doc/failures.rst`, load bias noise). That switch is a
transmission gate, because its nMOS alone left the ring dead at slow after `ring_en`. The
`ring_start` bench, outside CI, raises `ring_en` and `fast_start` at 100 ns with the supply
up, an ideal 1.5 V regulator and band 15, and releases `fast_start` 256 reference cycles
later as the sequencer does. On the schematics of this commit (`signoff sim` of
ring_start) the ring swings 100 mV 336, 359 and 272 ns after `ring_en` at typical, slow and
fast, runs at 1.530, 1.210 and 1.840 GHz at 2.6 us, and moves -0.07, +0.87 and -0.22 %
from 2.0 to 2.6 us across the release; at 2.6 us vbl is within 3.2 mV of the amplifier's
output. A sequenced power-up with the real regulator is not shown yet (`signoff/pending`,
review_l11).

The bands, count and ring modulation benches run the ring with the real bandgap,
regulator, ring_tune and vco_buf with the input stages that vco_buf drives.

![Tuning curves](doc/img/tuning_curves.png)

### Loop bench

The loop bench runs the whole loop on transistors (about 490 devices) at every corner:

1. It finds the start band at its corner by bisection over short transistor runs of the
   ring at the preset Vi (the band whose count would be nearest 4N), measures that band at
   Vi = 0.3 and 0.9 V, and places Vi 2 % fast.
2. A loop-open run of the lock run's own deck, at its own 10 ps step, gives the start
   frequency and the first feedback edge. Up to that edge the lock run is the same circuit.
3. The lock run holds the whole loop on transistors. It starts with the reference 400 ps
   after the first feedback edge, settles for 75 reference cycles (0.6 us), holds 8 more,
   and then the reference steps 100 ps later and 10 more cycles show the correction. The
   lock error is the largest error over the 16 cycles before the step, and the spur is read
   over the same cycles. Every feedback period is checked for 24 ring cycles.
4. The model is run from the lock run's start (its band, start Vi, start frequency and
   400 ps error) through the same 94 reference edges and the same step
   (`benches/agreement.py`). The RMS difference of the two phase-error sequences over the
   8 cycles before the step, the edge before it and the 10 after it is printed as
   `model_error_pct`.

`make loop CORNER=...` runs the same characterisation and lock run without the model
comparison. On the netlists of this change it took 29.5, 26.7 and 36.2 CPU minutes at
typical, slow and fast (one run a corner, the three side by side on an 8-core machine with
up to six other runs beside them), reading lock errors of 16.4, 36.1 and 4.3 ps, the same
as the loop bench's lock runs.
In the loop bench the lock run with the bench's ring runs took 24.4, 22.1 and 33.8 CPU
minutes (each bench's CPU count less its model comparison, `signoff sim` of loop on this
change). So at fast the whole deck is not shown to be within the 30 minutes a corner for
which the specification allows it; the two-run form for fast is not built
(`signoff/pending`), and the whole deck is judged there too.

Figures of the loop bench from `signoff sim` of loop at each corner on this change, on the
schematics with estimated wire loads (the lock run is the deck that `make loop` runs):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Start band, start Vi, Vi before the step | 6, 0.7154 V, 0.6680 V | 3, 0.7312 V, 0.6848 V | 10, 0.7360 V, 0.6836 V |
| Start error (ps) | 400.2 | 400.1 | 400.1 |
| Lock error, largest over 16 cycles before the step (ps) | 16.4 | 36.1 | 4.3 |
| Mean error over those cycles, positive with the feedback leading (ps) | 13.7 | 31.3 | 4.0 |
| Time until the error stays within 50 ps (ns) | 336 | 456 | 240 |
| Reference spur (dBc) | -57.3 | -56.2 | -59.9 |
| Share of the 100 ps step removed 9 cycles later (%) | 113.8 | 116.9 | 113.6 |
| Model against transistors around the step, RMS (%) | 8.4 | 14.6 | 9.8 |
| Bench CPU, ring runs, lock run and comparison (minutes) | 38.2 | 35.4 | 52.3 |

At typical and slow the error is still falling over the 16 cycles before the step (from
16.4 to 12.0 ps and from 36.1 to 27.5 ps), the tail of the pull-in from 400 ps while the
ring's load bias is still moving, so the lock error is read on the way down. After the step
the error settles to about -2, 11 and -10 ps. The model, run from the same start, rests at
11.2, 19.2 and 5.5 ps before the step. The comparison's CPU count grew from 6 to 9 minutes
a corner to 13 to 18, because its offset run now steps at 10 ps (Design failures, "Model
against the whole deck at fast"). The lock-transient plot below is drawn by `benches/plot_loop.py`
from the typical run in the table.

![Lock transient](doc/img/lock_transient.png)

The `ripple` and `power` benches reuse the loop bench's characterisation and start the
transistor loop in lock: Vi is read off the fitted tuning curve, corrected once from a
loop-open run, and the reference is placed on the first feedback edge of a second loop-open
run. The ripple bench runs the loop twice, with and without 20 mV at 10 MHz on vdd18, and
takes the peak-to-peak of the edge-by-edge difference of the output clock's edges over
13 reference cycles, so the part of the start transient common to both runs cancels. The
power bench runs the loop bench's own deck at N = 28 and reads its two supplies. It used to
run the core one level deep with an ammeter on every block's supply pins, but on the PFD of
commit b815fda that deck's transient ran past the bench's time-out (Design failures, "Power
run past its time-out"), so it no longer gives each block's share.

### Jitter

Random jitter is an estimate from simulated sensitivities and device noise, because
ngspice devices are silent in transient. `benches/noise.py` finds the lock point at
3.0 GHz with the real bandgap, regulator and ring_tune, and takes each node that moves
every stage at once by its sensitivity times its `.noise` density: the loads' gate bias
vbl by two short ring runs with the loads' gate shifted by 10 mV either way, the tail
lines by two runs at Vi plus and minus 50 mV, vrefp through the tail current's response,
and the regulator through the ring's supply gain. Each load's flicker is taken at its gate
times one eighth of vbl's gain. The impulse sensitivity, from 16 small charge kicks in one
transient, weights only the white noise of the ring's own stage devices. The pumps' noise
is scaled by their measured pulse widths. `model/noise.py` shapes each source by its
transfer through the model's linearised loop.

The ring's swing control puts no amplifier noise on vbl above a few kHz. The replica
amplifier reaches vbl through 2 MOhm and a 15 pF coupling capacitor, and the tail
currents are fed forward into vbl through copies of the stage tails that hang from vring
through an rsil (`doc/failures.rst`, load bias noise). In `signoff sim` of the model bench
at the slow corner on this change the estimate is 7.68 ps on the schematics, with the lock
point at band 3 and Vi = 0.667 V and the ring's figure of merit at 1 MHz -140.1 dBc/Hz. The
loop is linearised there with the mean of the pumps' pulse gains in the two directions and
the ring's dynamic gain. The parts of the estimate were:

| Source | Jitter (ps rms) |
|---|---|
| ring devices, white | 3.69 |
| integral path | 3.64 |
| vbl (swing control) | 2.77 |
| Rp and Gp | 2.68 |
| loads, flicker | 2.45 |
| pumps | 2.12 |
| tail bias | 1.88 |
| mirror inputs | 1.73 |
| vrefp | 0.29 |
| tail devices | 0.26 |
| LDO output | 0.21 |
| total | 7.68 |

In the clean-clone CI run of commit 651e599, before the Gp, Ip and Ci change and the offset
run's 10 ps step, the estimate read 7.98 ps. The Rp and Gp term fell from 3.02 to 2.68 ps
with Gp from 310 to 197 uS at slow. The pumps' term is over its 2.0 ps budget, because the
PFD holds both pumps on for about 300 ps at
slow (the model's reset delay reads 296.6 ps). The model bench also prints each source as phase noise at 100 kHz, 1 MHz and 10 MHz, free
running and in lock (`pn_*_dbc` in its log). The plot below is from the model bench in the
clean-clone CI run of commit 675d5d6, before the pump and loop changes of commits f782226
and b815fda, shrunk to a 64-colour palette as `make plots` does; it has not been remade.

![Phase noise by source](doc/img/phase_noise.png)

### CPU time

The per-bench table below is from the clean-clone CI run of commit 5747a50, before the loop
bench took the whole deck. In the clean-clone CI run of commit 651e599 the benches that
give their own CPU count read: loop 30.8 / 28.4 / 40.2 CPU minutes at typical / slow / fast
(characterisation, lock run and model comparison), model 676 / 939 / 948 CPU seconds,
ripple 16.0 CPU minutes at slow, power 6.0 at typical, count 539 / 470 / 810 CPU seconds
and bands 244 to 286 CPU seconds an instance. The deck benches give no CPU count of their
own, so the table is not redone for them. On this change `signoff sim` reads loop 38.2 /
35.4 / 52.3 CPU minutes and model 830 / 1092 / 1073 CPU seconds: the offset run at a 10 ps
step takes about 4.9 CPU minutes where it took about 1.5, once in each of the two benches
at each corner. CI's whole CPU total (printed by `.ci/run`) was 307.1 CPU minutes in the
clean-clone CI run of commit d710643, over the architecture's budget, and this change adds
to it; bringing it within the budget is open. The clean-clone CI run of commit bf72f8c took
50 minutes on 8 cores and stopped at the ring_ramp bench's slow run (a time step at the
corner of its supply ramp, Design failures, "Power-up ramp stopped on a time step"), so it
printed no CPU total; every other row it ran was met or on the pending list. The
clean-clone CI run of commit 2a995da (the same netlists, with the LoopParams.typical() of
the logic bench typed in again) ended in SIGNOFF OPEN after 51 minutes on 8 cores with
every failing item on the pending list, every loop and model figure as in the tables
above, and 341.4 CPU minutes, so CI is 101 CPU minutes over the architecture's 240.

| Bench | CPU | Bench | CPU |
|---|---|---|---|
| bands, each instance | 545 / 553 / 588, 507 to 538 a sample | count (mid band and band 0) | 1337 / 1128 / 1875 |
| ring_mod | 133 / 121 / 234 | logic | 166 |
| pfd_window (wall) | 168 / 180 / 168 | pfd_hold (wall) | 234 / 270 / 306 |
| divchain (wall) | 594 / 594 / 594 | counter (wall) | 258 / 264 / 258 |
| pump_sign (wall) | 72 / 72 / 66 | ring_ramp (wall) | 582 / 552 / 654 |

The pumps bench now drives the PFD from the real end of the divider, and takes about 5 CPU
minutes a mismatch sample (`signoff sim` of pumps at typical); its earlier form took 420 to
480 s of wall time a sample in the run of commit 5747a50.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45, xschem and the IHP SG13G2 PDK
under `$PDK_ROOT`, which this machine provides. `signoff` is the project's sign-off: only a
run whose last line reads `SIGNOFF PASS` is signed off, and until the rows of
`signoff/pending` are met its last line reads `SIGNOFF OPEN`. The logic bench needs Icarus
Verilog. Both commands below set up a Python environment in `build/venv` from
`requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb, all served by the package
index) before they run.

Run the loop bench at the typical corner (the whole transistor loop and the model
comparison, 31 CPU minutes at typical in the last clean-clone CI run). It prints the lock figures and writes the lock-transient
plot `doc/img/lock_transient.png`:

```
make lock
```

While it runs, you see the bench's log as it grows. After signoff sim's row lines it prints
the corners at which CI judges each loop row, because a row that reads met here was judged
at the run's corner only. Only `make lock CORNER=typical` replaces the committed plot, and
other corners write `build/lock_transient_CORNER.png`. In the plot the phase error is
t_ref - t_fb, so a positive error means that the feedback edge leads. The plot marks the
lock row's limit of 50 ps either way over the 16 cycles before the 100 ps reference step,
marks the step, and shows the cycles around it with the model's errors from the same state.
Where a loop row is missed at the run's corner (at fast, `model_agreement`), the command
ends with make's error status after it has printed the rows and written the plot.

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make check
```

`.ci/run` installs the system packages that both need, runs `make check`, prints the
pending list and, last, the CPU minutes of every process that it started. The clean-clone
run of commit 651e599, with no other simulation on the machine, ended in SIGNOFF OPEN
(every failing item on the pending list) after 45 minutes of wall time on 8 cores, and its
processes took 300.7 CPU minutes. That is over the architecture's CI budget of 285 CPU
minutes with the layout and the flow in, and over the 240 that 120 minutes on 2 cores
give, before the layout and the flow are added. The run of commit b815fda before it ended
in SIGNOFF FAIL, because the power bench ran past its time-out (Design failures, "Power run
past its time-out"). The review rows come in the order of their
benches' run time, longest first, so that the short benches fill the last slots.
`make loop CORNER=typical` (or `slow`, `fast`) runs the loop bench's lock run without the
model comparison, and
`make plots` remakes the tuning-curve and phase-noise plots (about 30 CPU minutes). Any
single bench runs with `signoff sim signoff/culvr.toml BENCH --corner typical`, which also
reaches the block benches that no row uses (for example `div4`, `powerup`, `ldo_load` or the
`*_loaded` benches, which hold every real neighbour and take three to four times as long).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-edited xschem schematic per leaf block, and `culvr_core.spice`, the level above them |
| `benches/` | ngspice decks and bench scripts |
| `behavioural/` | behavioural views of every block for bring-up, the swap script, and the fitted ring-and-divider block that loads ring_tune in the model bench's pump runs |
| `model/` | Python package: waveform measurements, the block classes, the edge-by-edge loop, the linearised loop, the band search and the noise estimate (`doc/model.rst`) |
| `rtl/` | the control logic in SystemVerilog (`doc/logic.rst`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, block ports, control logic, model, design review, design failures, corner crossings |
| `tests/` | pytest tests; `tests/faults/` holds the planted faults, each a patch that a `[[fault]]` of the configuration applies to a copy |

## Open items

Every row of the specification that is not met yet, and every part not built yet, is
listed in `signoff/pending`, which CI prints at the end of each run.
