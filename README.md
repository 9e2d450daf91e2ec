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
(`doc/model.rst`). In the clean-clone CI run of commit 651e599 the whole loop locks on
transistors at every corner within the 50 ps lock row, and the static phase offset (at
typical, with five mismatch samples), bandwidth-low, phase margin, relock, spur, ripple,
power, band, bank-ratio, jitter and ring-lag rows are met. The bandwidth and phase margin
are taken on the gains that the transistors have: the pumps' charge per ps of error in
pulses on either side of zero, read with the divider's own feedback edge, and the ring's
gain read within 25 ns of a tail step. On those gains the highest crossover is within 7 MHz
at typical and slow and 7.20 MHz at fast. The highest bandwidth at fast, the first PFD pulse
after a release from the power-up state, the model's agreement with the transistor loop at
fast and the static phase offset at the slow corner (outside CI) are not met yet, and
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

In the clean-clone CI run of commit 651e599 the lock run with the bench's ring runs took
24.2 CPU minutes at typical, 22.2 at slow and 31.2 at fast (each bench's CPU count less its
model comparison); the lock run is not timed apart from the ring runs, and in the run of
commit b815fda the same count read 27.8, 25.5 and 35.0, so at fast it is not shown to be
within the 30 minutes a corner for which the specification allows the whole deck. The
two-run form for fast is not built (`signoff/pending`), and the whole deck is judged there
too. `make loop CORNER=...` runs the same characterisation and lock run
without the model comparison.

Figures of the loop bench in the clean-clone CI run of commit 651e599, on the schematics with
estimated wire loads (the lock run is the deck that `make loop` runs):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Start band, start Vi, Vi over the last 16 cycles before the step | 6, 0.7256 V, 0.6796 V | 3, 0.7407 V, 0.6958 V | 9, 0.5741 V, 0.5361 V |
| Start error (ps) | 400.1 | 400.1 | 400.2 |
| Lock error, largest over 16 cycles before the step (ps) | 26.6 | 47.4 | 3.4 |
| Mean error over those cycles, positive with the feedback leading (ps) | 21.4 | 39.6 | 2.0 |
| Time until the error stays within 50 ps (ns) | 416 | 536 | 272 |
| Reference spur (dBc) | -47.6 | -48.0 | -53.4 |
| Share of the 100 ps step removed 9 cycles later (%) | 114.4 | 115.7 | 111.2 |
| Model against transistors around the step, RMS (%) | 17.7 | 15.6 | 54.1 |
| Bench CPU, ring runs, lock run and comparison (minutes) | 30.8 | 28.4 | 40.2 |

At typical and slow the error is still falling over the 16 cycles before the step (from
26.6 to 17.5 ps and from 47.4 to 33.6 ps), the tail of the pull-in from 400 ps while the
ring's load bias is still moving, so the lock error is read on the way down; the slow corner
holds the row with 2.6 ps to spare. After the step the error settles to about 3 and 18 ps.
At fast the model rests near -16 ps where the transistors rest near +1 ps, and that offset,
not the step response, gives most of the 54.1 % (`signoff/pending`). The lock-transient plot
below is from the typical run of commit b815fda, whose loop decks and figures are the same.
`make loop` itself was not run on these netlists; the loop bench's lock run is its deck.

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
through an rsil (`doc/failures.rst`, load bias noise). In the clean-clone CI run of commit
651e599 the model bench at the slow corner gives 7.98 ps on the schematics, with the lock
point at band 3 and Vi = 0.676 V and the ring's figure of merit at 1 MHz -140 dBc/Hz. The
loop is linearised there with the mean of the pumps' pulse gains in the two directions and
the ring's dynamic gain. The parts of the estimate were:

| Source | Jitter (ps rms) |
|---|---|
| ring devices, white | 3.72 |
| integral path | 3.72 |
| Rp and Gp | 3.02 |
| vbl (swing control) | 2.84 |
| loads, flicker | 2.54 |
| tail bias | 2.21 |
| pumps | 2.07 |
| mirror inputs | 1.75 |
| vrefp | 0.34 |
| tail devices | 0.26 |
| LDO output | 0.23 |
| total | 7.98 |

The estimate rose from 7.36 ps (clean-clone CI run of commit f782226) with the pump and PFD
changes of commit b815fda: every ring and path term rose 8 to 11 %, while the loop's lowest
crossing at slow fell from 4.53 to 3.78 MHz on the measured pulse gains. The pumps'
term is over its 2.0 ps budget, because the PFD holds both pumps on for about 300 ps at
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
own, so the table is not redone for them.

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
