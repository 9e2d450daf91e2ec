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
(`doc/model.rst`). In the clean-clone CI run of commit e29892b the loop locks on
transistors at every corner, and the bandwidth, phase margin, relock, spur, ripple, power,
band, bank-ratio, jitter and ring-lag rows are met. The static phase offset, the first PFD
pulse after a release from the power-up state and the model's agreement with the
transistor loop are not met yet, and `signoff/pending` gives the figures. The ring's load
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

The whole loop on transistors (about 490 devices) needs a time step of a few ps for 0.7 us,
which takes about an hour a corner, so it is kept as a recorded run (`make loop`), and CI
runs the loop bench, which characterises the ring and then runs the loop twice:

1. The bench finds the start band at its corner by bisection over short transistor runs of
   the ring at the preset Vi (the band whose count would be nearest 4N), measures that band
   at Vi = 0.3 and 0.9 V, and fits its frequency against the tail current. It places Vi 2 %
   fast and measures, on transistors, the frequency there and the delay from release to the
   first feedback edge.
2. The settling run holds culvr_control on transistors and the fitted ring-and-divider block
   (`behavioural/culvr_clock_fit.spice`), starts with the feedback edge 400 ps ahead of the
   reference, and runs 0.6 us at a 20 ps largest step. It gives the lock and start errors.
3. The transistor run holds the whole loop on transistors at the settled Vi, with the
   reference placed on the first feedback edge that a loop-open run of the same deck gives.
   After 8 cycles, which give the spur, the reference steps 100 ps later, and the next 10
   cycles show the correction. Every feedback period is checked for 24 ring cycles.
4. The model is run from the transistor run's band, Vi and first phase error with the same
   step, on parameters measured at the corner for that band (`benches/agreement.py`), and
   the RMS difference of the two phase-error sequences is printed as `model_error_pct`.

The loop figures in the datasheet come from the loop bench in the clean-clone CI run of
commit e29892b. The transistor run's first phase error is within 0.2 ps of zero at every
corner. Before the step its error rests at about 10 ps at typical and -12 ps at fast, and
at slow it creeps up about 8 ps a cycle, which matches the 0.077 % that the transistor
ring runs fast at the settling run's Vi there (the pilot run). The model comparison reads 23.1 %, 39.9 % and
17.5 % at typical, slow and fast against 20 % (`benches/agreement.py`, with the model's
offset run). The model takes the pumps' net charge per locked cycle and their gain in
pulses from a short run of culvr_control at three Vi (`doc/model.rst`).

The whole deck of `make loop`, started from the same band, Vi and phase error as the
settling run, was last run at each corner with the ring's earlier amplifier form of the
swing control (0.7 us at a 10 ps largest step), and has not been run on the feed-forward
ring. At typical it gave a start error of 373.4 ps, a lock error of 11.0 ps and a spur of
-41.9 dBc over its last 16 cycles (53.4 CPU minutes). At slow it was still settling at the
end of the run: the error fell from 104 ps to 51 ps over the last 50 cycles, about 1.4 % a
cycle, and read 59.4 ps over the last 16 (49.4 CPU minutes), while the settling run with
the fitted ring read 39.0 ps at slow at 0.6 us. At fast it gave a start error of 366.9 ps,
a lock error of 6.8 ps and a spur of -45.3 dBc (70.9 CPU minutes). The lock-transient plot
below is from the typical loop run of the clean-clone CI run of commit 675d5d6.

![Lock transient](doc/img/lock_transient.png)

The `ripple` and `power` benches reuse the loop bench's characterisation and start the
transistor loop in lock: Vi is read off the fitted tuning curve, corrected once from a
loop-open run, and the reference is placed on the first feedback edge of a second loop-open
run. The ripple bench runs the loop twice, with and without 20 mV at 10 MHz on vdd18, and
takes the peak-to-peak of the edge-by-edge difference of the output clock's edges over
13 reference cycles, so the part of the start transient common to both runs cancels. The
power bench runs the core one level deep with an ammeter on every supply pin of every
block and prints each block's power with the total.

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
e29892b the model bench at the slow corner gives 7.79 ps on the schematics, with the lock
point at band 3 and Vi = 0.676 V (3.005 GHz), the ring's figure of merit at 1 MHz
-140 dBc/Hz at 6.0 mW, and vbl carrying 17.6, 8.4 and 6.7 nV/rtHz at 100 kHz, 1 MHz and
10 MHz. The parts of the estimate were:

| Source | Jitter (ps rms) |
|---|---|
| ring devices, white | 3.67 |
| integral path | 3.67 |
| Rp and Gp | 2.98 |
| vbl (swing control) | 2.79 |
| loads, flicker | 2.49 |
| tail bias | 2.17 |
| mirror inputs | 1.72 |
| pumps | 1.72 |
| vrefp | 0.33 |
| tail devices | 0.26 |
| LDO output | 0.22 |
| total | 7.79 |

The model bench also prints each source as phase noise at 100 kHz, 1 MHz and 10 MHz, free
running and in lock (`pn_*_dbc` in its log). The plot below is from the model bench in the
clean-clone CI run of commit 675d5d6, whose sources differ from these by at most 0.01 ps,
shrunk to a 64-colour palette as `make plots` does.

![Phase noise by source](doc/img/phase_noise.png)

### CPU time

CPU time of one run of each bench in the clean-clone CI run of commit 5747a50, single
ngspice thread, with no other simulation on the machine (seconds, typical / slow / fast).
The command benches give their own CPU count, and the deck benches, marked "wall", the
wall time of their run to the nearest 6 s, which on a full machine is close to its CPU
time. Between two such runs of the same benches the counts moved by up to 15 %.

| Bench | CPU | Bench | CPU |
|---|---|---|---|
| loop, whole bench | 2190 / 2064 / 2646 | model comparison in the loop bench | 469 / 461 / 658 |
| model | 1024 / 1680 / 1345 | bands, each instance | 545 / 553 / 588, 507 to 538 a sample |
| ripple | 2178 at slow | power | 780 at typical |
| count (mid band and band 0) | 1337 / 1128 / 1875 | ring_mod | 133 / 121 / 234 |
| pumps, each mismatch sample (wall) | 420 to 480 at typical | logic | 166 |
| pfd_window (wall) | 168 / 180 / 168 | pfd_hold (wall) | 234 / 270 / 306 |
| divchain (wall) | 594 / 594 / 594 | counter (wall) | 258 / 264 / 258 |
| pump_sign (wall) | 72 / 72 / 66 | ring_ramp (wall) | 582 / 552 / 654 |

At slow the ripple bench's quiet run stopped on a time step at 102.9 ns at 6.67 ps in the
clean-clone runs of commits b022eff and e29892b, where the bench took 2952 CPU seconds
with that run and its pilots. It now starts at 5.00 ps.

`make loop` (0.7 us of the whole deck) took 3204, 2964 and 4254 CPU seconds at typical,
slow and fast in its last runs, and the corner crossings (60 runs) 5470 in all.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45, xschem and the IHP SG13G2 PDK
under `$PDK_ROOT`, which this machine provides. `signoff` is the project's sign-off: only a
run whose last line reads `SIGNOFF PASS` is signed off, and until the rows of
`signoff/pending` are met its last line reads `SIGNOFF OPEN`. The logic bench needs Icarus
Verilog. Both commands below set up a Python environment in `build/venv` from
`requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb, all served by the package
index) before they run.

Run the loop bench at the typical corner (the settling run, the transistor run and the model
comparison, about 40 CPU minutes). It prints the lock figures and writes the lock-transient
plot `doc/img/lock_transient.png`:

```
make lock
```

While it runs, you see the bench's log as it grows. After signoff sim's row lines it prints
the corners at which CI judges each loop row, because a row that reads met here was judged
at the run's corner only. Only `make lock CORNER=typical` replaces the committed plot, and
other corners write `build/lock_transient_CORNER.png`. In the plot the phase error is
t_ref - t_fb, so a positive error means that the feedback edge leads. The plot marks the
lock row's limit of 50 ps either way over the last 16 settling cycles, and the 100 ps
reference step at cycle 9 of the transistor run.
While `model_agreement` is missed at typical, the command ends with make's error status
after it has printed the rows and written the plot.

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make check
```

`.ci/run` installs the system packages that both need, runs `make check`, prints the
pending list and, last, the CPU minutes of every process that it started. The clean-clone
run of commit 5747a50, with no other simulation on the machine, ended in SIGNOFF OPEN
(every failing item on the pending list) after 70 minutes of wall time on 8 cores, 66 of
them in culvr's rows, and its processes took 520.7 CPU minutes. The loop, model, count,
bands and ripple benches hold about 6.0 hours of it. That meets the 70 minutes that CI is
aimed at only just, and is about twice the specification's aim of 4 CPU hours, so CI would
not finish within its 120 minutes on 2 cores. The run of commit e29892b before it, whose
ripple bench still started at 6.67 ps, took 72 minutes and 528.2 CPU minutes with the same
figures. The clean-clone run of commit b022eff before that failed on the
ripple row (11.18 ps, with the pilots and the pair at different steps) and on the model
bench's time-out at slow; `doc/failures.rst` gives both causes and their repairs. The
count bench runs its two bands at once, the ripple bench its two runs one after the other,
and the review rows come in the order of their benches' run time, longest first, so that
the short benches fill the last slots. The whole
transistor loop deck runs outside CI with `make loop CORNER=typical` (or `slow`, `fast`), and
`make plots` remakes the tuning-curve and phase-noise plots (about 30 CPU minutes). Any
single bench runs with `signoff sim signoff/culvr.toml BENCH --corner typical`, which also
reaches the block benches that no row uses (for example `div4`, `powerup`, `ldo_load` or the
`*_loaded` benches, which hold every real neighbour and take three to four times as long).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-edited xschem schematic per leaf block, and `culvr_core.spice`, the level above them |
| `benches/` | ngspice decks and bench scripts |
| `behavioural/` | behavioural views of every block for bring-up, the swap script, and the fitted ring-and-divider block of the loop bench's settling run |
| `model/` | Python package: waveform measurements, the block classes, the edge-by-edge loop, the linearised loop, the band search and the noise estimate (`doc/model.rst`) |
| `rtl/` | the control logic in SystemVerilog (`doc/logic.rst`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, block ports, control logic, model, design review, design failures, corner crossings |
| `tests/` | pytest tests; `tests/faults/` holds the planted faults, each a patch that a `[[fault]]` of the configuration applies to a copy |

## Open items

Every row of the specification that is not met yet, and every part not built yet, is
listed in `signoff/pending`, which CI prints at the end of each run.
