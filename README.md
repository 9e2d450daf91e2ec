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

Every figure below is from a simulation of the schematics with estimated wire loads (no
block is drawn yet). The settling figures of the loop bench come from its settling run, in
which the ring, its buffer and the dividers are a behavioural block fitted to transistor
runs of the same bench at the same corner, while the bandgap, regulator, ring tuning, PFD
and pumps are transistors. None comes from the model, which is not built yet. The bench
names are those of `signoff/culvr.toml`; each figure was read from a `signoff sim` run of
that bench at the corner given.

| Figure | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| Closed loop at N = 24, largest phase error over the last 16 cycles of the settling run | 3.6 ps | 10.6 ps | not run (see below) | 50 ps | loop |
| Phase error at the start of the settling run | 344.8 ps | 345.3 ps | | 250 ps or more | loop |
| Reference spur at 3.0 GHz, first 8 cycles of the transistor run | -51.8 dBc | -50.2 dBc | | -35 dBc | loop |
| Ring cycles per feedback period less 24, transistor run | 0 | 0 | | 0 (project row) | loop |
| Share of a 100 ps reference step removed 9 cycles later, transistor run | 100.1 % | 84.3 % | | 25 % or more (project row) | loop |
| Whole transistor loop at N = 24, largest phase error over the last 16 cycles | 9.0 ps | | | 50 ps | loop_whole (`make loop`) |
| Lowest band reaches | 1.31 GHz | 1.18 GHz | 1.48 GHz | 2.0 GHz or lower | bands |
| Highest band reaches | 6.72 GHz | 5.63 GHz | 7.99 GHz | 3.5 GHz or higher | bands |
| Overlap of neighbouring bands | 41.8 % | 33.1 % | 51.6 % | 25 % or more | bands |
| Band 0 / band 15 at the preset Vi | 6.03 / 1.53 GHz | 5.14 / 1.34 GHz | 7.03 / 1.78 GHz | 4.6 GHz or more (slow) / 2.0 GHz or less (fast) | bands |
| Ring supply gain Kvdd | 65.6 MHz/V | 53.8 MHz/V | 88.9 MHz/V | 100 MHz/V | bands |
| vdd18 to vring at 10 MHz, 1.69 V, worst load | -18.1 dB | -13.3 dB | -17.5 dB | -11 dB at slow | ldo_psrr |
| Count error, mid band / band 0 | 0.02 / 0.12 | 0.51 / 0.53 | 0.29 / 0.37 | 1 count | count |
| Counter, highest clock counted right | 1.8 GHz or more | 1.8 GHz or more | 1.8 GHz or more | 1.8 GHz | counter |
| First UP pulse after hold is released | 0.55 ns | 0.78 ns | 0.40 ns | 1 ns | pfd_hold |
| Lock window, lead / lag | 48.8 / 46.3 ps | 63.8 / 58.8 ps | 36.3 / 33.8 ps | 40 to 50 ps | pfd_window |
| Vi 16 ns after preset, from 0.3 V / 0.9 V | 1.5 / 1.3 mV | 3.1 / 2.4 mV | 0.5 / 0.7 mV | 5 mV | bandgap_preset |
| Static phase offset, nominal and three of five mismatch samples | 20.3 ps; 1.9 to 14.1 ps | | | 25 ps | pumps |
| Ring frequency lag behind a 50 MHz tail-current modulation | 34 deg | 54 deg | 25 deg | 15 deg (project row) | ring_mod |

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

The transistor run starts within 0.2 ps of lock at both corners, and the fitted law is
within 0.13 % of the transistor ring at the settled Vi (0.04 % at typical). The whole deck
of `make loop`, started from the same band, Vi and phase error at the typical corner, gives
a start error of 371.7 ps, a lock error of 9.0 ps and a spur of -52.6 dBc over its last
16 cycles. At the fast corner (-40 C) the bench's first ring run finds an operating point
but stops at its first time step, as the whole deck did before (`doc/failures.rst`), so the
loop rows are open there.

![Lock transient](doc/img/lock_transient.png)

Random jitter is not estimated yet: ngspice devices are silent in transient, and the
noise estimate comes with the model.

CPU time of one run of each bench, single ngspice thread, on a machine shared with other
runs (seconds, typical / slow / fast where measured). The loop bench takes about 37 minutes
a corner, over the 15 minutes planned for it: its settling run alone takes about 11
minutes, because the PFD's kit cells need short steps at every edge.

| Bench | CPU | Bench | CPU |
|---|---|---|---|
| loop (two runs) | 2208 / 2130 | bands | 538 / 438 / 625 |
| loop_whole (0.7 us) | 3678 at typical | | |
| count (mid band and band 0) | 1300 / 1140 / 1600 | counter | 261 / 218 / 271 |
| pumps, each sample | about 150 | pfd_hold | 92 / 75 / 90 |
| pfd_window | 240 / 335 / 273 (wall) | bandgap_preset | 12 / 12 / 10 |
| bandgap_start | 8 / 10 / 11 | ldo_dc | 4 / 4 / 4 |
| ldo_psrr | 21 / 20 / 22 | ring_mod | 165 / 154 / 231 |
| ring_ramp | 229 | vco_buf | 10 / 14 / 12 |
| div2 | 29 / 32 / 39 | div4 | 141 / 170 / 126 |
| div23_cml | 29 / 27 / 28 | divchain | 390 / 462 / 410 |

## Getting started

The project needs the sign-off command `signoff`, ngspice 45, xschem and the IHP SG13G2 PDK
under `$PDK_ROOT`, which this machine provides. `signoff` is the project's sign-off: only a
run whose last line reads `SIGNOFF PASS` is signed off, and until the rows of
`signoff/pending` are met its last line reads `SIGNOFF OPEN`. Both commands below set up a
Python environment in `build/venv` from `requirements.txt` (numpy, scipy, matplotlib and
pytest, all served by the package index) before they run.

Run the loop bench at the typical corner (the settling run and the transistor run, about
37 CPU minutes). It prints the lock figures and writes the lock-transient plot
`doc/img/lock_transient.png`:

```
make lock
```

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make check
```

`.ci/run` installs the system packages that both need and then runs `make check`. The whole
transistor loop deck runs outside CI with `make loop CORNER=typical` (or `slow`, `fast`). Any
single bench runs with `signoff sim signoff/culvr.toml BENCH --corner typical`, which also
reaches the block benches that no row uses (for example `divchain` or `div4`).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-edited xschem schematic per leaf block, and `culvr_core.spice`, the level above them |
| `benches/` | ngspice decks and bench scripts |
| `behavioural/` | behavioural views of every block for bring-up, the swap script, and the fitted ring-and-divider block of the loop bench's settling run |
| `model/` | Python package: waveform measurements and the ring's frequency law (the loop model will live here too) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block ports, design review, design failures |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes |

## Open items

Every row of the specification that is not met yet, and every part not built yet, is
listed in `signoff/pending`, which CI prints at the end of each run.
