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

RESULTS_TABLE

## Getting started

The project needs the sign-off command `signoff`, ngspice 45, xschem and the IHP SG13G2 PDK
under `$PDK_ROOT`, which this machine provides. `signoff` is the project's sign-off: only a
run whose last line reads `SIGNOFF PASS` is signed off. Python packages are listed in
`requirements.txt`.

Run the closed loop on transistors at the typical corner. It prints the lock figures and
writes the lock-transient plot `doc/img/lock_transient.png`:

```
make loop
```

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make check
```

`.ci/run` installs what both need on a fresh machine and then runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic per leaf block, and `culvr_core.spice`, the level above them |
| `tools/schematic/` | the Python scripts that write the schematics in `cells/` |
| `benches/` | ngspice decks and bench scripts |
| `behavioural/` | behavioural views of every block, for bring-up only, and the swap script |
| `model/` | Python package: waveform measurements (the loop model will live here too) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block ports, design review, design failures |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes |

## Open items

Every row of the specification that is not met yet, and every part not built yet, is
listed in `signoff/pending`, which CI prints at the end of each run.
