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

Every transistor figure below is from a simulation of the schematics with estimated wire
loads (no block is drawn yet). Model figures come from the `model` bench, which measures the
blocks at its corner and then runs the edge-by-edge model in `model/`. Each figure was read
from a `signoff sim` run of the named bench of `signoff/culvr.toml`. The blocks changed
during this work, so the column notes say which netlists a run had: "current" means the
schematics as committed, and "before the repairs" means the schematics before the bias,
pump, regulator and divider repairs of the first-loop review (`doc/design_review.rst`).

| Figure | Typical | Slow | Fast | Limit | Bench, source |
|---|---|---|---|---|---|
| Closed loop at N = 24, largest phase error over the last 16 cycles of the settling run | 41.1 ps | 47.6 ps | 18.8 ps | 50 ps | loop, schematic with fitted ring, current |
| Phase error at the start of the settling run | 345.1 ps | 345.6 ps | 346.0 ps | 250 ps or more | loop, current |
| Reference spur at 3.0 GHz, first 8 cycles of the transistor run | -50.1 dBc | -53.0 dBc | -51.4 dBc | -35 dBc | loop, schematic, current |
| Ring cycles per feedback period less 24, transistor run | 0 | 0 | 0 | 0 (project row) | loop, schematic, current |
| Share of a 100 ps reference step removed 9 cycles later, transistor run | 114.6 % | 107.8 % | 112.8 % | 25 % or more (project row) | loop, schematic, current |
| Time error added by 20 mV at 10 MHz on vdd18 | | 5.54 ps ⁷; 7.01 ps | | 10 ps pk-pk | ripple, schematic (second figure: CI run on the committed blocks) |
| Power at N = 28, both supplies | 22.83 mW | | | 30 mW | power, schematic, current |
| Loop bandwidth, lowest / highest over every N and band | 5.09 / 5.32 MHz | 3.80 / 4.25 MHz | 6.15 / 6.51 MHz | 3.5 to 7 MHz | model, current |
| Phase margin, lowest | 56.8 deg | 57.3 deg | 55.8 deg | 50 deg | model, current |
| Relock after any change of N, worst | 0.984 us | not met (each start-up locks 58 to 63 ps off) | 0.696 us | 1.5 us | model, current |
| Integrated jitter, 10 kHz to 40 MHz, at 3.0 GHz (estimate) | 9.54 ps ⁴ | 15.15 ps; 11.75 ps ⁴ | | 10 ps at slow | model (noise entry point with the fitted loop); noise ⁴; estimates from device noise and simulated sensitivities |
| Lowest band reaches | 1.31 GHz | 1.15 GHz | 1.49 GHz | 2.0 GHz or lower | bands, current |
| Highest band reaches | 6.74 GHz | 5.56 GHz | 8.03 GHz | 3.5 GHz or higher | bands, current |
| Overlap of neighbouring bands | 42.2 % | 35.0 % | 51.6 % | 25 % or more | bands, current |
| Band 0 / band 15 at the preset Vi | 6.04 / 1.54 GHz | 5.05 / 1.32 GHz | 7.08 / 1.80 GHz | 4.6 GHz or more (slow) / 2.0 GHz or less (fast) | bands, current |
| Ring supply gain Kvdd, band 8, ideal vring | 73.6 MHz/V | 91.9 MHz/V | 85.3 MHz/V | 100 MHz/V | bands, current |
| Ring supply gain in the bands that serve 3.0 / 3.5 GHz, real neighbours | 243 / 273 MHz/V ⁵ | 217 / 244 MHz/V ⁵ | | 100 MHz/V | bands_loaded, outside CI |
| Tail-current noise at 1 / 5 / 10 MHz | 219 / 181 / 175 pA/rtHz | 207 / 178 / 172 pA/rtHz | 232 / 180 / 174 pA/rtHz | | tail_noise, current bias |
| vdd18 to vring at 10 MHz, 1.69 V, worst load | | -12.2 dB | | -11 dB at slow | ldo_psrr |
| Count error, mid band / band 0 | | 0.32 / 0.09 | 0.36 / 0.18 | 1 count | count |
| Divider ratio error, every M | 0 ⁶ | 0 | 0 | 0 (project row) | divchain |
| First UP pulse after hold is released, real chain | 0.54 ns | 1.09 ns | 2.13 ns | 1 ns | pfd_hold |
| Lock window, lead / lag | 1.25 / 1.25 ps (both flags at every error) | 63.8 / 58.8 ps | 36.3 / 33.8 ps | 40 to 50 ps | pfd_window, current (CI run) |
| Vi 16 ns after preset, from 0.3 V / 0.9 V | 1.48 / 1.30 mV | 3.11 / 2.38 mV | 0.45 / 0.65 mV | 5 mV | bandgap_preset |
| Static phase offset, worst over Vi = 0.3, 0.6 and 0.9 V | 12.1 to 45.2 ps over 5 samples (CI run, current) | 55.9 ps ⁸ | 8.6 ps ⁸ | 25 ps | pumps |
| Bank ratio after vring ramps from 0 V | | 3.93 | | 3.6 or more | ring_ramp, current |
| Control logic bench | 0 failures in 14 cases, no unknown output after reset | | | 0 failures, 8 cases or more | logic (Icarus and cocotb) |

⁴ Noise bench on the repaired bias with the
design loop (5 MHz, zero at 1.25 MHz, ripple pole at 30 MHz), not the model's fitted loop,
so the jitter row stays open. ⁵ On the netlists before the repairs. ⁶ M = 8 to 11 at
typical (the run for M = 12 to 14 was not finished); every M at slow and fast. ⁷ On the
repaired bias, before the pump, regulator and proportional-current changes. ⁸ Repaired pumps on the
bias and PFD netlists before the repairs.

The loop was first closed with behavioural blocks, and then with the bias, regulator, CML
buffers and every divider on transistors while the ring, PFD and pumps stayed behavioural
(`doc/bringup.rst`). The whole loop on transistors (about 490 devices) needs a time step of
a few ps for 0.7 us, which takes about an hour a corner, so it is kept as a recorded run
(`make loop`), and CI runs the loop bench, which characterises the ring and then runs the
loop twice:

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

The loop figures in the table come from `signoff sim` runs of the loop bench on the current
netlists at each corner. The phase error is still falling at the end of the 0.6 us settling
run (from 50 to 24 ps over the last 20 cycles at typical, and from 60 to 21 ps at slow), so
the lock error is the tail of the settling and not a static offset. No line of the loop bench
prints `model_error_pct` yet, so the model is not yet compared with the transistor run.

The transistor run's first phase error is within 0.2 ps of zero at every corner, and over
its first 8 cycles the error moves to a steady 37.7, 37.1 and 13.6 ps (typical, slow, fast),
a static phase offset of the size that the `pumps` bench reads (row `pump_offset`). The
fitted law is within 0.06 % of the transistor ring at the settled Vi. The whole deck of `make loop`,
started from the same band, Vi and phase error at the typical corner before the repairs,
gives a start error of 371.7 ps, a lock error of 9.0 ps and a spur of -52.6 dBc over its last
16 cycles. The lock-transient plot below is from the typical loop run on the current
netlists (`make lock CORNER=typical` writes it).

The `ripple` and `power` benches reuse the loop bench's characterisation and start the
transistor loop in lock: Vi is read off the fitted tuning curve, corrected once from a
loop-open run, and the reference is placed on the first feedback edge of a second loop-open
run. The ripple bench runs the loop twice, with and without 20 mV at 10 MHz on vdd18, and
takes the peak-to-peak of the edge-by-edge difference of the output clock's edges over
13 reference cycles, so the part of the start transient common to both runs cancels. The
power bench runs the core one level deep with an ammeter on every supply pin of every
block and prints each block's power with the total.

![Lock transient](doc/img/lock_transient.png)

Random jitter is an estimate from simulated sensitivities and device noise, because
ngspice devices are silent in transient. `benches/noise.py` reads the tail, loop-filter,
pump and regulator noise from `.noise` runs at the lock point, and the ring's own device
noise from `.noise` at 16 bias points of the cycle weighted by its impulse sensitivity,
which 16 small charge kicks in one transient give. `model/noise.py` shapes each source by
its transfer through the loop. At the slow corner the estimate is 15.15 ps with the model
bench's fitted loop, and 11.75 ps with the design loop, of which 10.5 ps comes from flicker
in the ring's load-replica loop (`doc/failures.rst`).

CPU time of one run of each bench, single ngspice thread, on a machine shared with up to
eight other runs (seconds, typical / slow / fast where measured; runs of this work unless
marked). The loop bench takes about 35 to 44 minutes a corner, over the 15 minutes planned
for it: its settling run alone takes about 11 minutes, because the PFD's kit cells need
short steps at every edge.

| Bench | CPU | Bench | CPU |
|---|---|---|---|
| loop (two runs) | 2406 / 2112 / 2610 | bands | 653 / 655 / 708 |
| ripple (four runs) | 2262 at slow | power | 1326 at typical |
| model | 1152 / 1573 (CI run) / 1528 | logic | 142 |
| loop_whole (0.7 us), before the repairs | 3678 at typical | tail_noise | 40 to 54 |
| count (mid band and band 0) | / 1418 / 1768 | counter | 261 / 218 / 271 (before) |
| pumps, each Vi sweep | about 250 to 320 | pfd_hold | 452 / 385 / 437 |
| pfd_window (before) | 240 / 335 / 273 (wall) | bandgap_preset | about 20 |
| bandgap_start | about 15 | ldo_dc | 4 / 4 / 4 (before) |
| ldo_psrr | about 60 at slow | ring_mod (before) | 165 / 154 / 231 |
| ring_ramp | about 400 | cml2cmos | 5 to 7 |
| div23_cml | 28 to 33 | divchain | 650 / 682 / 684 |
| bands_loaded (outside CI) | about 1700 at slow | powerup (outside CI) | 698 at typical |
| ldo_load (outside CI) | 1232 at typical | noise (within model) | 723 at slow |

## Getting started

The project needs the sign-off command `signoff`, ngspice 45, xschem and the IHP SG13G2 PDK
under `$PDK_ROOT`, which this machine provides. `signoff` is the project's sign-off: only a
run whose last line reads `SIGNOFF PASS` is signed off, and until the rows of
`signoff/pending` are met its last line reads `SIGNOFF OPEN`. The logic bench needs Icarus
Verilog. Both commands below set up a Python environment in `build/venv` from
`requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb, all served by the package
index) before they run.

Run the loop bench at the typical corner (the settling run and the transistor run, about
40 CPU minutes). It prints the lock figures and writes the lock-transient plot
`doc/img/lock_transient.png`:

```
make lock
```

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make check
```

`.ci/run` installs the system packages that both need and then runs `make check`. On a
clean clone it took 62, 70 and 77 minutes of wall time on 8 cores in its last three runs
(the last on a machine busy with other runs), over the 60 minutes aimed at, because the three
loop benches take 35 to 44 CPU minutes each. The whole
transistor loop deck runs outside CI with `make loop CORNER=typical` (or `slow`, `fast`). Any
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
| `doc/` | block ports, control logic, model, design review, design failures |
| `tests/` | pytest tests; `tests/faults/` holds the planted faults, each a patch that a `[[fault]]` of the configuration applies to a copy |

## Open items

Every row of the specification that is not met yet, and every part not built yet, is
listed in `signoff/pending`, which CI prints at the end of each run.
