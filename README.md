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
(`doc/model.rst`). At the last runs the loop locks on transistors at every corner, and the
bandwidth, phase margin, relock, spur, ripple, power and band rows are met. The jitter
estimate, the static phase offset, the first PFD pulse after a release from the power-up
state, the model's agreement with the transistor loop and the ring's lag under modulation
are not met yet, and `signoff/pending` gives the figures.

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

The loop figures in the datasheet come from `signoff sim` runs of the loop bench on the
committed netlists at each corner. The transistor run's first phase error is within 0.2 ps
of zero at every corner, and at typical its error rests at about 9 ps before the step. The
model comparison reads 19.2 %, 23.3 % and 13.5 % at typical, slow and fast against 20 %
(`benches/agreement.py` on the finished loop runs, with the model's offset run). The model
takes the pumps' net charge per locked cycle and their gain in pulses from a short run of
culvr_control at three Vi (`doc/model.rst`). At slow the transistor error creeps up about
1 ps a cycle before the step, which the model does not show.

The whole deck of `make loop`, started from the same band, Vi and phase error as the
settling run, was run on the committed netlists at each corner (0.7 us at a 10 ps largest
step). At typical it gives a start error of 373.4 ps, a lock error of 11.0 ps and a spur of
-41.9 dBc over its last 16 cycles (53.4 CPU minutes). At slow it is still settling at the
end of the run: the error falls from 104 ps to 51 ps over the last 50 cycles, about 1.4 % a
cycle, and reads 59.4 ps over the last 16 (49.4 CPU minutes). The settling run with the
fitted ring reads 39.0 ps at slow at 0.6 us, so at slow the fitted ring settles faster than
the transistors. At fast it gives a start error of 366.9 ps, a lock error of 6.8 ps and a spur of -45.3 dBc (70.9 CPU minutes). The lock-transient plot below is from the typical loop run on
the committed netlists (`make lock CORNER=typical` writes it).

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

With the committed ring the estimate is 16.88 ps at the slow corner with the design loop,
15.11 ps of it the loads' gate bias vbl, whose replica amplifier puts 209, 71 and 33 nV/rtHz
on it at 100 kHz, 1 MHz and 10 MHz (`benches/noise.py` run alone at the slow corner on this
ring's schematic, band 3 at Vi = 0.500 V). The ring's figure of merit at 1 MHz is
-127.7 dBc/Hz in the same run.

A ring whose tail currents are fed forward into vbl, with the amplifier behind a 5 kHz pole
(schematic of commit e759fb4), read 7.85 ps in a clean-clone CI run (model bench, slow
corner, fitted loop, band 3 at Vi = 0.674 V, figure of merit -140.1 dBc/Hz at 6.0 mW). It
stopped the model and loop benches at typical on their operating point and time step, so
it is not the committed ring (`doc/failures.rst`, load bias noise). Its parts were:

| Source | Jitter (ps rms) |
|---|---|
| integral path | 3.70 |
| ring devices, white | 3.70 |
| Rp and Gp | 3.00 |
| vbl (swing control) | 2.81 |
| loads, flicker | 2.51 |
| tail bias | 2.19 |
| pumps | 1.74 |
| mirror inputs | 1.74 |
| vrefp | 0.34 |
| tail devices | 0.26 |
| LDO output | 0.22 |
| total | 7.85 |

The model bench also prints each source as phase noise at 100 kHz, 1 MHz and 10 MHz, free
running and in lock (`pn_*_dbc` in its log). The plot below is older: it is from the
model bench at slow with the estimate before vbl and the tail lines were taken by df/dV
(15.15 ps), and `make plots` remakes it from the present estimate.

![Phase noise by source](doc/img/phase_noise.png)

### CPU time

CPU time of one run of each bench, single ngspice thread, on a machine shared with up to
eight other runs (seconds, typical / slow / fast where measured). The loop bench, with the
model comparison, is the longest bench in CI.

| Bench | CPU | Bench | CPU |
|---|---|---|---|
| loop, settling and transistor runs | 1866 / 1746 / 2178 | model comparison in the loop bench | 672 / 449 / 672 |
| model | 964 / 1371 (before the offset run) / 1250 | bands, each instance | 591 / 621 / about 600 |
| ripple (four runs) | 1842 at slow | power | 972 at typical |
| loop_whole (0.7 us) | 3204 / 2964 / 4254 | pump_sign | 88 / 93 / 81 |
| pfd_window (wall) | 189 / 198 / 179 | pfd_hold (wall) | 257 / 318 / 341 |
| count (mid band and band 0), CI | 1633 / 1348 / 1804 (wall) | divchain, CI | 602 / 651 / 706 (wall) |
| pumps, each mismatch sample, CI | 259 to 294 (wall) at typical | logic, CI | 123 (wall) |
| crossings, 60 runs | 5470 in all | noise, within model | 651 at slow |

"CI" marks the wall time of each run in the clean-clone CI run of commit 72db901, on a full
machine, where wall time is close to CPU time.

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

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make check
```

`.ci/run` installs the system packages that both need, runs `make check`, prints the
pending list and, last, the CPU minutes of every process that it started. On a
clean clone it took 62, 70 and 77 minutes of wall time on 8 cores in its runs before the
model comparison, the pump-sign bench and its fault were added, over the 60 minutes aimed
at, because the three loop benches take about 30 to 45 CPU minutes each. A clean-clone
run of commit e759fb4, the first with the ring benches on their real neighbours, was
stopped after 86 minutes with its short benches still to run, so CI now takes longer than
that. The whole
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
