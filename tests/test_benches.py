import importlib.util
import os
import pathlib

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load("loop")


def test_search_band_matches_whole_table():
    table = [6.0e9 / 1.1 ** band for band in range(16)]
    for target in (2.1e9, 3.0e9, 3.3e9, 5.9e9):
        runs = []

        def preset(band):
            runs.append(band)
            return table[band]

        band, measured = loop.search_band(preset, target)
        assert band == int(np.argmin([abs(f - target) for f in table]))
        assert len(runs) <= 6 and measured == {b: table[b] for b in runs}


def test_search_band_nearest_on_either_side():
    table = [4.0e9, 3.3e9, 3.1e9, 2.6e9]
    assert loop.search_band(lambda band: table[band], 3.0e9, bands=4)[0] == 2
    assert loop.search_band(lambda band: table[band], 3.25e9, bands=4)[0] == 1


def test_search_band_off_the_ends():
    table = [4.0e9, 3.3e9, 3.1e9, 2.6e9]
    assert loop.search_band(lambda band: table[band], 5.0e9, bands=4)[0] == 0
    assert loop.search_band(lambda band: table[band], 2.0e9, bands=4)[0] == 3


def test_search_band_rising_table_fails():
    with pytest.raises(ValueError):
        loop.search_band(lambda band: 2e9 + 0.1e9 * band, 3.0e9)


def test_settle_ns_counts_to_the_last_miss():
    errors = [400, 120, -60, 49, -20, 55, 10, 5, -3]
    assert loop.settle_ns(errors) == pytest.approx(48.0)
    assert loop.settle_ns([10, -20, 30]) == 0.0


def test_reference_pwl_steps_late_edges():
    text = loop.reference_pwl(10e-9, 3, step_at=2, step=100e-12)
    values = [float(token) for token in text[4:-1].replace("{vdd12}", "1").split()]
    times = values[0::2]
    rises = [0.5 * (times[i] + times[i + 1]) for i in range(1, len(times), 4)]
    assert rises == pytest.approx([10e-9, 18e-9, 26.1e-9])
    assert all(b > a for a, b in zip(times, times[1:]))


def ring_record(f_ring=3.0e9, current=400e-6, fb_edge=9e-9):
    time_s = np.arange(0, 12e-9, 2e-12)
    osc = 0.3 * np.sin(2 * np.pi * f_ring * time_s)
    fb = np.where(time_s >= fb_edge, 1.2, 0.0)
    return np.column_stack([time_s, osc, fb, np.full_like(time_s, current),
                            np.full_like(time_s, 0.6)])


def test_ring_figures_known_record():
    frequency, current = loop.ring_figures(ring_record())
    assert frequency == pytest.approx(3.0e9, rel=1e-4)
    assert current == pytest.approx(400e-6)


def test_first_feedback_edge_after_release():
    data = ring_record(fb_edge=9e-9)
    assert loop.first_feedback_edge(data, 1.2, 3e-9) == pytest.approx(9e-9, abs=2e-12)
    with pytest.raises(loop.SimulationError):
        loop.first_feedback_edge(data, 1.2, 10e-9)


def lock_record(ring_cycles=24, decay=0.7, static_ps=20.0):
    """Lock run record: a 400 ps start error decaying to a static error, then a 100 ps step.

    The feedback leads by the static error once settled, and the step's error decays
    by `decay` a cycle.
    """
    period = 1 / loop.F_REF
    step_at = loop.SETTLE_CYCLES + loop.SETTLED_CYCLES + 1
    edges = step_at + loop.STEP_CYCLES
    ref_edges = 11e-9 + period * np.arange(edges)
    ref_edges[step_at:] += 100e-12
    errors = 1e-12 * (static_ps + 400 * 0.93 ** np.arange(edges))
    errors[step_at:] += 100e-12 * decay ** np.arange(edges - step_at)
    fb_edges = ref_edges - errors
    time_s = np.arange(0, ref_edges[-1] + 0.6e-9, 5e-12)

    # Edges of 50 ps, so that the crossings fall exactly between samples
    def square(rises):
        corners = np.sort(np.concatenate([rises - 25e-12, rises + 25e-12,
                                          rises + period / 2 - 25e-12,
                                          rises + period / 2 + 25e-12]))
        levels = np.tile([0.0, 1.2, 1.2, 0.0], rises.size)
        return np.interp(time_s, corners, levels)

    # Ring phase: ring_cycles between feedback edges, straight on beyond them
    edge_count = np.arange(fb_edges.size, dtype=float)
    slope = 1 / period
    phase = np.interp(time_s, fb_edges, edge_count)
    phase = np.where(time_s < fb_edges[0], (time_s - fb_edges[0]) * slope, phase)
    phase = np.where(time_s > fb_edges[-1], edge_count[-1] + (time_s - fb_edges[-1]) * slope,
                     phase)
    clock = np.sin(2 * np.pi * ring_cycles * phase + 0.3)
    return np.column_stack([time_s, square(ref_edges), square(fb_edges), clock, clock,
                            np.full_like(time_s, 0.65), np.full_like(time_s, 0.6)])


def settling_tail():
    """What is left of the 400 ps start over the last 16 cycles before the step (ps)."""
    step_at = loop.SETTLE_CYCLES + loop.SETTLED_CYCLES + 1
    return 400 * 0.93 ** np.arange(step_at - loop.LOCK_CYCLES, step_at)


def lock_figures_printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_lock_figures_known_run(tmp_path, capsys):
    errors, vi_lock, f_lock = loop.lock_figures(tmp_path, lock_record(), 1.2)
    assert errors.shape == (loop.SETTLE_CYCLES + loop.SETTLED_CYCLES + loop.STEP_CYCLES + 1,)
    step_at = loop.SETTLE_CYCLES + loop.SETTLED_CYCLES + 1
    assert errors[step_at] - errors[step_at - 1] == pytest.approx(100, abs=3)
    assert errors[0] == pytest.approx(420, abs=3)
    assert vi_lock == pytest.approx(0.65)
    assert f_lock == pytest.approx(24 * loop.F_REF, rel=1e-4)
    figures = lock_figures_printed(capsys)
    assert float(figures["start_error_ps"]) == pytest.approx(420, abs=3)
    assert float(figures["lock_error_ps"]) == pytest.approx(20 + settling_tail()[0], abs=1)
    assert float(figures["static_error_ps"]) == pytest.approx(20 + settling_tail().mean(),
                                                              abs=1)
    assert int(figures["count_error_cycles"]) == 0
    assert float(figures["correction_pct"]) == pytest.approx(100 * (1 - 0.7 ** 9), abs=2.5)
    assert float(figures["spur_dbc"]) < -60
    around = np.loadtxt(tmp_path / "transistor_phase_error_ps.txt")
    assert np.array_equal(around, errors[-(loop.SETTLED_CYCLES + loop.STEP_CYCLES + 1):])


def test_lock_figures_lagging_feedback_reads_negative(tmp_path, capsys):
    loop.lock_figures(tmp_path, lock_record(static_ps=-30.0), 1.2)
    figures = lock_figures_printed(capsys)
    assert float(figures["static_error_ps"]) == pytest.approx(-30 + settling_tail().mean(),
                                                              abs=1)
    assert float(figures["lock_error_ps"]) == pytest.approx(30 - settling_tail()[-1], abs=1)


def test_lock_figures_wrong_count_and_sign(tmp_path, capsys):
    loop.lock_figures(tmp_path, lock_record(ring_cycles=25, decay=1.1), 1.2)
    figures = lock_figures_printed(capsys)
    assert int(figures["count_error_cycles"]) == 1
    assert float(figures["correction_pct"]) < 0


def test_lock_figures_missing_edges_fail(tmp_path):
    data = lock_record()
    data = data[data[:, 0] < 600e-9]
    with pytest.raises(loop.SimulationError):
        loop.lock_figures(tmp_path, data, 1.2)


def test_lock_deck_steps_the_reference_after_settling(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = loop.lock_deck(6, 0.61, 4.2e-9, 10e-12)
    points = deck.split("Vref ref_src 0 PWL(")[1].split(")")[0].split()
    rises = np.array([float(points[k]) for k in range(2, len(points), 8)]) + 25e-12
    step_at = loop.SETTLE_CYCLES + loop.SETTLED_CYCLES + 1
    assert rises.size == step_at + loop.STEP_CYCLES
    assert rises[0] == pytest.approx(4.6e-9, abs=1e-13)
    assert np.diff(rises)[:step_at - 1] == pytest.approx(8e-9, abs=1e-13)
    assert rises[step_at] - rises[step_at - 1] == pytest.approx(8.1e-9, abs=1e-13)
    assert ".ic v(xloop.xcontrol.vi)=0.61000" in deck
    assert "tran 10p" in deck and "1.000e-11" in deck


count = load("count")


def count_record(folder, value, f_ring=3.0e9, stop=None, levels=None):
    """wrdata-shaped count run: ring, vdd12 and the eight count bits, each after its time."""
    stop = count.READ_TIME if stop is None else stop
    time_s = np.arange(0, stop, 4e-12)
    columns = [time_s, 0.3 * np.sin(2 * np.pi * f_ring * time_s), time_s, np.full_like(time_s, 1.2)]
    for bit in range(8):
        level = 1.2 if (value >> bit) & 1 else 0.0
        if levels is not None:
            level = levels[bit]
        columns += [time_s, np.full_like(time_s, level)]
    np.savetxt(folder / "count_band5.txt", np.column_stack(columns))


def test_count_evaluate_reads_bits_in_order(tmp_path):
    # 3 GHz over 128 ns is 384 cycles, 96 counts after the divide by 4
    count_record(tmp_path, 96)
    value, f_ring, error = count.evaluate(tmp_path, 5)
    assert value == 96
    assert f_ring == pytest.approx(3.0e9, rel=1e-4)
    assert error == pytest.approx(0.0, abs=0.05)
    count_record(tmp_path, 0b00000011)
    assert count.evaluate(tmp_path, 5)[0] == 3
    count_record(tmp_path, 0b11000000)
    assert count.evaluate(tmp_path, 5)[0] == 192


def test_count_evaluate_short_run_fails(tmp_path):
    count_record(tmp_path, 96, stop=0.5 * count.READ_TIME)
    with pytest.raises(SystemExit):
        count.evaluate(tmp_path, 5)


def test_count_evaluate_garbled_file_fails(tmp_path):
    count_record(tmp_path, 96)
    path = tmp_path / "count_band5.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        count.evaluate(tmp_path, 5)


bands = load("bands_loaded")


def band_table():
    """Three bands, each about 20 % wide at 0.3 to 0.9 V."""
    return {
        4: [(0.3, 3.45e9), (0.6, 3.80e9), (0.9, 4.15e9)],
        5: [(0.3, 3.10e9), (0.6, 3.42e9), (0.9, 3.75e9)],
        6: [(0.9, 3.38e9), (0.3, 2.80e9), (0.6, 3.08e9)],
    }


def test_serving_band_nearest_the_preset():
    # Band 4 reaches 3.5 GHz at 0.34 V, band 5 at 0.68 V
    band, vi = bands.serving_band(band_table(), 3.5e9, 0.6)
    assert band == 5
    assert vi == pytest.approx(0.675, abs=0.005)
    band, vi = bands.serving_band(band_table(), 3.0e9, 0.6)
    assert band == 6
    assert vi == pytest.approx(0.517, abs=0.005)


def test_serving_band_follows_the_preset_vi():
    assert bands.serving_band(band_table(), 3.5e9, 0.35)[0] == 4
    assert bands.serving_band(band_table(), 3.5e9, 0.8)[0] == 5


def test_serving_band_out_of_reach_fails():
    with pytest.raises(ValueError):
        bands.serving_band(band_table(), 4.5e9, 0.6)
    table = band_table()
    table[5] = [(0.3, 3.75e9), (0.6, 3.42e9), (0.9, 3.10e9)]
    with pytest.raises(ValueError):
        bands.serving_band(table, 3.0e9, 0.6)


def test_supply_gain_known_and_either_order():
    assert bands.supply_gain(3.4985e9, 3.5015e9, 1.47, 1.53) == pytest.approx(50e6)
    assert bands.supply_gain(3.5015e9, 3.4985e9, 1.53, 1.47) == pytest.approx(50e6)
    assert bands.supply_gain(3.5015e9, 3.4985e9, 1.47, 1.53) == pytest.approx(50e6)


def test_supply_gain_needs_a_vring_step():
    with pytest.raises(ValueError):
        bands.supply_gain(3.49e9, 3.51e9, 1.500, 1.505)
    with pytest.raises(ValueError):
        bands.supply_gain(3.49e9, 3.51e9, 1.47, float("nan"))


def test_ring_point_reads_window_means():
    time_s = np.arange(0, 6e-9, 2e-12)
    columns = np.column_stack([time_s, 0.3 * np.sin(2 * np.pi * 2.5e9 * time_s),
                               np.where(time_s < 1e-9, 0.0, 0.3), np.full_like(time_s, 1.5)])
    frequency, vi, vring = bands.ring_point(columns, 2e-9)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert vi == pytest.approx(0.3)
    assert vring == pytest.approx(1.5)


def fake_ngspice(folder, script):
    """An ngspice on PATH that runs `script` instead of simulating."""
    path = folder / "bin"
    path.mkdir()
    program = path / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return f"{path}:{os.environ['PATH']}"


def test_run_fails_on_an_aborted_simulation(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'simulation(s) aborted'\n"))
    with pytest.raises(bands.SimulationError):
        bands.run(tmp_path, "deck", "CULVR test\n.end\n", 5e-9)


def test_run_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 0\n"))
    with pytest.raises(ValueError):
        bands.run(tmp_path, "deck", "CULVR test\n.end\n", 5e-9)


def test_run_fails_on_a_short_run(tmp_path, monkeypatch):
    rows = "\\n".join(f"{k * 1e-10:e} 0.1 0.3 1.5" for k in range(20))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"printf '{rows}\\n' > deck.dat\n"))
    with pytest.raises(bands.SimulationError):
        bands.run(tmp_path, "deck", "CULVR test\n.end\n", 5e-9)


def test_loop_run_retries_a_missing_operating_point(tmp_path, monkeypatch):
    # Fail the operating point unless the deck holds the fallback options
    script = (f"if grep -q '{loop.FALLBACK_OPTIONS[-1]}' \"$2\"; then\n"
              "  printf '0 1\\n1e-9 2\\n' > run.dat\n"
              "else\n"
              "  echo 'Error: Transient op failed, timestep too small'\n"
              "  echo 'tran simulation(s) aborted'\n"
              "fi\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    text = f"CULVR test\n{loop.OPTIONS}\n.control\nwrdata run.dat v(a)\n.endc\n.end\n"
    data = loop.run_ngspice(tmp_path, "deck", text)
    assert data.shape == (2, 2)
    assert [path.name for path in sorted(tmp_path.glob("deck.failed*.log"))] == [
        f"deck.failed{k}.log" for k in range(1, len(loop.FALLBACK_OPTIONS) + 1)]
    assert loop.FALLBACK_OPTIONS[-1] in (tmp_path / "deck.sp").read_text()


def test_loop_run_fails_when_both_option_sets_fail(tmp_path, monkeypatch):
    script = "echo 'Error: Transient op failed, timestep too small'\necho 'tran simulation(s) aborted'\n"
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    text = f"CULVR test\n{loop.OPTIONS}\n.control\nwrdata run.dat v(a)\n.endc\n.end\n"
    with pytest.raises(loop.SimulationError):
        loop.run_ngspice(tmp_path, "deck", text)


def test_loop_run_does_not_retry_a_failed_transient(tmp_path, monkeypatch):
    script = "echo 'doAnalyses: TRAN:  Timestep too small; time = 1.3e-07'\necho 'tran simulation(s) aborted'\n"
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    text = f"CULVR test\n{loop.OPTIONS}\n.control\nwrdata run.dat v(a)\n.endc\n.end\n"
    with pytest.raises(loop.SimulationError):
        loop.run_ngspice(tmp_path, "deck", text)
    assert not list(tmp_path.glob("deck.failed*.log"))


def converges_only_with(options):
    """A fake ngspice that finds the operating point only where the deck holds `options`."""
    return (f"if grep -q '{options}' \"$2\"; then\n"
            "  printf '0 1\\n1e-9 2\\n' > run.dat\n"
            "else\n"
            "  echo 'Error: The operating point could not be simulated successfully.'\n"
            "  echo 'tran simulation(s) aborted'\n"
            "fi\n")


def test_loop_run_follows_a_given_order_of_option_lines(tmp_path, monkeypatch):
    # Find the operating point only with OPTIONS, which comes second in the order
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, converges_only_with(loop.OPTIONS)))
    order = (loop.FALLBACK_OPTIONS[0], loop.OPTIONS, *loop.FALLBACK_OPTIONS[1:])
    text = f"CULVR test\n{order[0]}\n.control\nwrdata run.dat v(a)\n.endc\n.end\n"
    assert loop.run_ngspice(tmp_path, "deck", text, order).shape == (2, 2)
    assert [path.name for path in tmp_path.glob("deck.failed*.log")] == ["deck.failed1.log"]
    assert loop.OPTIONS in (tmp_path / "deck.sp").read_text()


def stepped_deck(step):
    return (f"CULVR test\n{loop.OPTIONS}\n.control\ntran 10p 1n 0 {step:.4e}\n"
            "wrdata run.dat v(a)\n.endc\n.end\n")


def test_loop_run_stepped_runs_again_at_three_quarters_of_the_step(tmp_path, monkeypatch):
    # Stop on a time step at 4 ps, run at 3 ps
    script = ("if grep -q 'tran 10p 1n 0 4.0000e-12' \"$2\"; then\n"
              "  echo 'doAnalyses: TRAN:  Timestep too small; time = 1.3e-07'\n"
              "  echo 'tran simulation(s) aborted'\n"
              "else\n"
              "  grep -q 'tran 10p 1n 0 3.0000e-12' \"$2\" && printf '0 1\\n1e-9 2\\n' > run.dat\n"
              "fi\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    data = loop.run_stepped(tmp_path, "deck", stepped_deck, 4e-12)
    assert data.shape == (2, 2)
    assert (tmp_path / "deck.stopped.log").exists()
    assert "3.0000e-12" in (tmp_path / "deck.sp").read_text()


def test_loop_run_stepped_fails_on_a_second_stop_and_on_other_errors(tmp_path, monkeypatch):
    script = ("echo 'doAnalyses: TRAN:  Timestep too small; time = 1.3e-07'\n"
              "echo 'tran simulation(s) aborted'\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    with pytest.raises(loop.SimulationError):
        loop.run_stepped(tmp_path, "deck", stepped_deck, 4e-12)
    other = tmp_path / "other"
    other.mkdir()
    monkeypatch.setenv("PATH", fake_ngspice(other, "echo 'tran simulation(s) aborted'\n"))
    with pytest.raises(loop.SimulationError):
        loop.run_stepped(other, "deck", stepped_deck, 4e-12)
    assert not (other / "deck.stopped.log").exists()


def test_loop_run_stepped_leaves_the_step_to_its_caller(tmp_path, monkeypatch):
    # A stop raises SteppedOut, and no second run is made
    script = ("echo run >> runs.txt\n"
              "echo 'doAnalyses: TRAN:  Timestep too small; time = 1.3e-07'\n"
              "echo 'tran simulation(s) aborted'\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    with pytest.raises(loop.SteppedOut):
        loop.run_stepped(tmp_path, "deck", stepped_deck, 4e-12, again=False)
    assert (tmp_path / "runs.txt").read_text().count("run") == 1
    assert (tmp_path / "deck.stopped.log").exists()


def test_loop_run_stops_at_the_first_option_set_that_converges(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, converges_only_with(loop.FALLBACK_OPTIONS[0])))
    text = f"CULVR test\n{loop.OPTIONS}\n.control\nwrdata run.dat v(a)\n.endc\n.end\n"
    assert loop.run_ngspice(tmp_path, "deck", text).shape == (2, 2)
    assert [path.name for path in tmp_path.glob("deck.failed*.log")] == ["deck.failed1.log"]


def test_loop_run_drops_the_rows_of_a_failed_attempt(tmp_path, monkeypatch):
    # Append as a deck with appendwrite does, after a first sweep that ends without a solve
    script = (f"if grep -q '{loop.FALLBACK_OPTIONS[0]}' \"$2\"; then\n"
              "  printf '0 1\\n1e-9 2\\n' >> run.dat\n"
              "else\n"
              "  printf '0 7\\n' >> run.dat\n"
              "  echo 'Error: The operating point could not be simulated successfully.'\n"
              "  echo 'dc simulation(s) aborted'\n"
              "fi\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    text = f"CULVR test\n{loop.OPTIONS}\n.control\nwrdata run.dat v(a)\n.endc\n.end\n"
    data = loop.run_ngspice(tmp_path, "deck", text)
    assert data.shape == (2, 2)
    assert data[:, 1].tolist() == [1, 2]


neighbours = load("neighbours")
bands_bench = load("bands")
ring_mod = load("ring_mod")

CONTROL_DECK = """CULVR test
Vband0 band0_src 0 0
Rband0 band0_src band0 1k
Vcnt_en cnt_en_src 0 0
Rcnt_en cnt_en_src cnt_en 1k
Vother other_src 0 0
Rother other_src other 1k
"""


def test_drive_controls_sets_drive_and_levels(monkeypatch):
    monkeypatch.setattr(neighbours, "CONTROLS", ("band0", "cnt_en"))
    text = neighbours.drive_controls(CONTROL_DECK, {"cnt_en": 1})
    assert "Rband0 band0_src band0 500\n" in text
    assert "Vcnt_en cnt_en_src 0 {vdd12}\nRcnt_en cnt_en_src cnt_en 500\n" in text
    assert "Vband0 band0_src 0 0\n" in text
    assert "Rother other_src other 1k\n" in text


def test_drive_controls_missing_or_unknown_control_fails(monkeypatch):
    monkeypatch.setattr(neighbours, "CONTROLS", ("band0", "cnt_en", "preset"))
    with pytest.raises(ValueError):
        neighbours.drive_controls(CONTROL_DECK)
    monkeypatch.setattr(neighbours, "CONTROLS", ("band0", "cnt_en"))
    with pytest.raises(ValueError):
        neighbours.drive_controls(CONTROL_DECK, {"presett": 1})
    with pytest.raises(ValueError):
        neighbours.drive_controls(CONTROL_DECK + CONTROL_DECK)


def ring_deck_text(monkeypatch, levels=None, lines=()):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return neighbours.ring_deck("CULVR test", 5, 0.45, levels, 0.05, lines)


def test_ring_deck_drives_every_control_through_500_ohm(monkeypatch):
    text = ring_deck_text(monkeypatch, {"cnt_en": 1, "preset": 1})
    drives = {line.split()[0][1:]: line.split()[-1] for line in text.splitlines()
              if line.startswith("R") and line.split()[1].endswith("_src")}
    assert set(drives) == set(neighbours.CONTROLS)
    assert set(drives.values()) == {"500"}
    for name, high in (("band0", 1), ("band1", 0), ("band2", 1), ("band3", 0), ("cnt_en", 1),
                       ("preset", 1), ("loop_en", 0), ("div_hold", 1), ("ring_en", 1)):
        assert f"V{name} {name}_src 0 {'{vdd12}' if high else '0'}\n" in text
    assert "Vsupply vring ring_s 0.0500" in text
    assert "Rhold vi_hold vi 1000000" in text and "Vhold vi_hold 0 0.45000" in text


def test_ring_deck_carries_the_core_wire_loads(monkeypatch):
    # Every wire load of the core on a net of the count deck, at its value
    core = (BENCHES.parent / "cells" / "culvr_core.spice").read_text().splitlines()
    loads = {line.split()[1]: line.split()[-1] for line in core
             if line.startswith("Xw") and "cparasitic" in line}
    text = ring_deck_text(monkeypatch, lines=[count.COUNT_PATH])
    instances = [line.split() for line in text.splitlines() if line[:1] in ("X", "+")]
    nets = {net for fields in instances for net in fields[1:]}
    deck_loads = {fields[1]: fields[-1] for fields in instances if "cparasitic" in fields}
    wanted = {net: value for net, value in loads.items() if net in nets}
    assert {"osc_p", "ph_n", "vbcml", "quarter_p", "count_clk", "up"} <= set(wanted)
    assert {net: deck_loads.get(net) for net in wanted} == wanted


def test_count_deck_holds_the_count_path(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = count.write_deck(tmp_path, 0, 3e-12).read_text()
    assert "Vcnt_en cnt_en_src 0 {vdd12}" in text
    assert "Rclear clear_src cnt_clear 500" in text and "Rgate gate_src cnt_gate 500" in text
    assert "Xcount vdd12 0 count_clk cnt_gate cnt_clear" in text
    wrdata = [line for line in text.splitlines() if line.startswith("wrdata ")]
    assert wrdata == ["wrdata count_band0.txt v(ph_p)-v(ph_n) v(vdd12) "
                      + " ".join(f"v(count{k})" for k in range(8))]
    assert "wr_singlescale" not in text


def ring_columns(frequency, stop, step=4e-12, extra=(0.3, 1.5)):
    time_s = np.arange(0, stop, step)
    columns = [time_s, 0.3 * np.sin(2 * np.pi * frequency * time_s)]
    columns += [np.full_like(time_s, value) for value in extra]
    return np.column_stack(columns)


def test_window_means_known_record():
    columns = ring_columns(2.5e9, 6e-9)
    columns[columns[:, 0] < 1e-9, 2] = 0.0
    frequency, means = neighbours.window_means(columns, 2e-9)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert means == pytest.approx([0.3, 1.5])


def fake_ring(monkeypatch, frequency_of):
    """neighbours.run giving a ring at frequency_of(guess), with the guess read from the step."""
    calls = []

    def run(folder, name, text, stop, columns):
        step = float(text.split("tran 10p ")[1].split()[2])
        guess = 1 / (neighbours.STEPS_PER_CYCLE * step)
        calls.append(guess)
        return ring_columns(frequency_of(guess), stop, step=stop / 2000)

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(neighbours, "run", run)
    return calls


def test_ring_window_runs_again_at_its_own_frequency(monkeypatch):
    calls = fake_ring(monkeypatch, lambda guess: 5.0e9)
    frequency, means = neighbours.ring_window(".", "w", "CULVR test", 0, 0.3, 2e9,
                                              ("a", "b", "c"))
    assert frequency == pytest.approx(5.0e9, rel=1e-3)
    assert calls == pytest.approx([2e9, 5e9], rel=1e-3)
    assert means == pytest.approx([0.3, 1.5])
    calls = fake_ring(monkeypatch, lambda guess: 1.1 * guess)
    neighbours.ring_window(".", "w", "CULVR test", 0, 0.3, 2e9, ("a", "b", "c"))
    assert len(calls) == 1


def test_ring_window_that_never_settles_fails(monkeypatch):
    fake_ring(monkeypatch, lambda guess: 0.6 * guess)
    with pytest.raises(neighbours.SimulationError):
        neighbours.ring_window(".", "w", "CULVR test", 0, 0.3, 4e9, ("a", "b", "c"))


def test_worst_gain_either_order():
    assert bands_bench.worst_gain({"3g0": 80e6, "3g5": 120e6}) == pytest.approx(120e6)
    assert bands_bench.worst_gain({"3g0": 120e6, "3g5": 80e6}) == pytest.approx(120e6)
    assert bands_bench.worst_gain({"3g5": 40e6}) == pytest.approx(40e6)


def test_worst_gain_garbled_fails():
    for gains in ({}, {"3g5": float("nan")}, {"3g0": 80e6, "3g5": -120e6}):
        with pytest.raises(ValueError):
            bands_bench.worst_gain(gains)


def test_targets_by_corner():
    assert bands_bench.targets_at("slow") == {"3g0": 3.0e9, "3g5": 3.5e9}
    assert bands_bench.targets_at("typical") == {"3g5": 3.5e9}
    assert bands_bench.targets_at("fast") == {"3g5": 3.5e9}


def test_kvdd_runs_the_serving_band_either_side(monkeypatch):
    # In ln f, 3.5 GHz is reached by band 4 at 0.34 V and band 5 at 0.68 V; band 5 is nearer 0.6 V
    table = {4: [(0.3, 3.45e9), (0.9, 4.15e9)], 5: [(0.3, 3.10e9), (0.9, 3.75e9)]}
    runs = []

    def ring_run(folder, name, band, vi, guess, preset=False, supply_offset=0.0):
        runs.append((name, band, round(vi, 3), supply_offset))
        return 3.5e9 + 150e6 * supply_offset, vi, 1.5 + supply_offset

    monkeypatch.setattr(bands_bench, "ring_run", ring_run)
    band, vi, gain = bands_bench.kvdd(".", table, 3.5e9, "3g5")
    assert (band, vi) == (5, pytest.approx(0.6825, abs=0.001))
    assert gain == pytest.approx(150e6)
    assert sorted(run[3] for run in runs) == [-0.05, 0.05]
    assert {run[1] for run in runs} == {5}


def modulated_record(lag_deg=10.0, gain=2e12, stop=62e-9, step=4e-12):
    """Ring at 2.5 GHz whose frequency follows a 50 MHz tail current with a given lag and gain."""
    time_s = np.arange(0, stop, step)
    omega = 2 * np.pi * 50e6
    current = 400e-6 + 20e-6 * np.sin(omega * time_s)
    frequency = 2.5e9 + gain * 20e-6 * np.sin(omega * time_s - np.radians(lag_deg))
    phase = 2 * np.pi * np.cumsum(frequency) * step
    return time_s, 0.3 * np.sin(phase), current


def test_response_known_lag_and_gain():
    gain, lag = ring_mod.response(*modulated_record(10.0))
    assert gain == pytest.approx(2e12, rel=0.01)
    assert lag == pytest.approx(10.0, abs=0.3)
    gain, lag = ring_mod.response(*modulated_record(20.0, gain=1e12))
    assert gain == pytest.approx(1e12, rel=0.01)
    assert lag == pytest.approx(20.0, abs=0.3)


def test_response_falling_gain_reads_near_180():
    assert ring_mod.response(*modulated_record(10.0, gain=-2e12))[1] == pytest.approx(170.0, abs=0.3)
    time_s, ring, current = modulated_record(10.0)
    assert ring_mod.response(time_s, ring, -current)[1] == pytest.approx(170.0, abs=0.3)


def test_response_short_or_garbled_record_fails():
    with pytest.raises(ValueError):
        ring_mod.response(*modulated_record(10.0, stop=45e-9))
    time_s, ring, current = modulated_record(10.0)
    current[len(current) // 2] = np.nan
    with pytest.raises(ValueError):
        ring_mod.response(time_s, ring, current)
    time_s, ring, current = modulated_record(10.0)
    with pytest.raises(ValueError):
        ring_mod.response(time_s, np.zeros_like(ring), current)


def test_cycle_frequency_from_both_edges():
    time_s = np.arange(0, 4e-9, 1e-12)
    centres, frequency = ring_mod.cycle_frequency(time_s, 0.2 + np.sin(2 * np.pi * 2e9 * time_s))
    assert frequency == pytest.approx(2e9, rel=1e-3)
    assert np.all(np.diff(centres) > 0)


def test_count_runs_again_at_half_the_step(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    steps = []

    def run(folder, name, text, stop, columns):
        steps.append(float(text.split("tran 10p ")[1].split()[2]))
        if len(steps) == 1:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise count.neighbours.SimulationError("stopped")
        (folder / f"{name}.dat").write_text("0 0\n")
        return None

    monkeypatch.setattr(count.neighbours, "run", run)
    count.simulate(tmp_path, 8, 10e-12)
    assert steps == pytest.approx([10e-12, 5e-12])
    assert (tmp_path / "count_band8.txt").exists()
    assert (tmp_path / "count_band8.stopped.log").exists()


def test_run_stepped_stops_after_one_retry(tmp_path, monkeypatch):
    steps = []

    def run(folder, name, text, stop, columns):
        steps.append(float(text))
        (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        raise neighbours.SimulationError("stopped")

    monkeypatch.setattr(neighbours, "run", run)
    with pytest.raises(neighbours.SimulationError):
        neighbours.run_stepped(tmp_path, "deck", str, 8e-12, 1e-9, 2)
    assert steps == pytest.approx([8e-12, 4e-12])


def test_count_fails_on_any_other_stop(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def run(folder, name, text, stop, columns):
        (folder / f"{name}.log").write_text("Error: unknown subckt\n")
        raise count.neighbours.SimulationError("failed")

    monkeypatch.setattr(count.neighbours, "run", run)
    with pytest.raises(SystemExit):
        count.simulate(tmp_path, 8, 10e-12)


# Offset of the PFD and pumps from the pumps bench's runs

offset = load("offset")


def pump_run(path, lags_ps, charge, vdd12=1.2, stop=80.8e-9):
    """A wrdata file of ref_in, fb, Vi and vdd12 with the feedback at the given lags.

    Vi steps by charge(lag) uV 0.2 ns after each reference edge.
    """
    t = np.arange(0.0, stop, 5e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    vi = np.full_like(t, 0.6)
    def pulse(start):
        # 50 ps linear edges, so an interpolated crossing is exact
        rise = np.clip((t - start) / 50e-12, 0, 1)
        return rise - np.clip((t - start - 4e-9) / 50e-12, 0, 1)

    for k, lag in enumerate(lags_ps):
        edge = 1e-9 + 8e-9 * k
        ref += vdd12 * pulse(edge)
        fb += vdd12 * pulse(edge + lag * 1e-12)
        vi += 1e-6 * charge(lag) * (t >= edge + 0.2e-9)
    columns = [t, ref, t, fb, t, vi, t, np.full_like(t, vdd12)]
    np.savetxt(path, np.column_stack(columns))


LAGS = [-40, -40, -30, -20, -10, 0, 10, 20, 30, 40]


def test_offset_reads_lags_and_steps_of_each_cycle(tmp_path):
    pump_run(tmp_path / "run.dat", LAGS, lambda lag: 0.25 * (lag + 33.0))
    lags, steps = offset.cycle_points(np.loadtxt(tmp_path / "run.dat"))
    # The settling cycle is left out
    assert lags == pytest.approx(LAGS[1:], abs=0.5)
    assert steps == pytest.approx([0.25 * (lag + 33.0) for lag in LAGS[1:]], abs=1e-6)


def test_offset_main_gives_the_worst_zero(tmp_path, monkeypatch, capsys):
    # A straight curve at each Vi with its zero at -37, -12 and -24 ps
    for run, zero, slope in zip(offset.RUNS, (-37.0, -12.0, -24.0), (3.0, 6.0, 4.0)):
        pump_run(tmp_path / f"pumps_{run}.dat", LAGS,
                 lambda lag, zero=zero, slope=slope: slope * (lag - zero))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["fb_lag_vi03_ps"]) == pytest.approx(-37.0, abs=1.0)
    assert float(figures["fb_lag_vi06_ps"]) == pytest.approx(-12.0, abs=1.0)
    assert float(figures["offset_ps"]) == pytest.approx(37.0, abs=1.0)


def test_offset_worst_in_either_order_and_either_sign():
    assert offset.worst_offset({"vi03": -37.0, "vi09": 12.0}) == (37.0, "vi03")
    assert offset.worst_offset({"vi09": 12.0, "vi03": -37.0}) == (37.0, "vi03")
    assert offset.worst_offset({"vi03": -12.0, "vi09": 37.0}) == (37.0, "vi09")
    with pytest.raises(ValueError):
        offset.worst_offset({})


def test_offset_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for run in offset.RUNS[:2]:
        pump_run(tmp_path / f"pumps_{run}.dat", LAGS, lambda lag: lag + 30.0)
    assert offset.main() == 1                      # vi09 missing
    (tmp_path / "pumps_vi09.dat").write_text("0 0.1 0 x\n")
    assert offset.main() == 1                      # garbled
    pump_run(tmp_path / "pumps_vi09.dat", LAGS[:-1], lambda lag: lag + 30.0)
    assert offset.main() == 1                      # a cycle missing
    pump_run(tmp_path / "pumps_vi09.dat", LAGS, lambda lag: -(lag + 30.0))
    assert offset.main() == 1                      # Vi falls with lag: a swapped sign
    pump_run(tmp_path / "pumps_vi09.dat", LAGS, lambda lag: lag + 30.0, stop=78e-9)
    assert offset.main() == 1                      # the run ends before the last read


def test_ripple_runs_its_pilots_and_pair_again_at_the_smaller_step(monkeypatch, capsys):
    # The quiet run stops at the first step: the pilots and both runs go again at 3/4 of it
    period = 1 / loop.F_TARGET
    curves, pilots, pair = [], [], []

    def characterise(folder, n):
        curves.append(n)
        return 3, None, np.array([0.3, 0.9]), np.array([2.5e9, 3.5e9])

    def deck(band, vi, stop, step, reference, closed, title, data, n=loop.N_DIV, vdd18=None):
        return {"data": data, "step": step, "stop": stop}

    def run_ngspice(folder, name, text):
        pilots.append((name, text["step"]))
        return np.zeros((4, 5))

    def clock(stop, wander):
        time_s = np.arange(0.0, stop, 0.5e-12)
        k = time_s / period
        return np.column_stack([time_s, *[np.zeros_like(time_s)] * 3,
                                np.sin(2 * np.pi * (k + wander(time_s) / period))])

    def run_stepped(folder, name, make, step, again=True):
        assert again is False
        pair.append((name, step))
        if name == "quiet" and step > 4e-12:
            raise loop.SteppedOut("quiet: stopped on a time step")
        text = make(step)
        if name == "quiet":
            return clock(text["stop"], lambda t: 0.0 * t)
        return clock(text["stop"], lambda t: 4e-12 * np.sin(2 * np.pi * 10e6 * t))

    monkeypatch.setattr(loop, "characterise", characterise)
    monkeypatch.setattr(loop, "transistor_deck", deck)
    monkeypatch.setattr(loop, "run_ngspice", run_ngspice)
    monkeypatch.setattr(loop, "run_stepped", run_stepped)
    monkeypatch.setattr(loop.measure, "frequency", lambda *args, **kwargs: loop.F_TARGET)
    monkeypatch.setattr(loop, "first_feedback_edge", lambda data, vdd12, after: 10.9e-9)
    assert loop.ripple(pathlib.Path("."), 1.2) == 0

    step = 0.75 * loop.ring_step(loop.N_DIV)
    assert curves == [loop.N_DIV]
    assert pilots == [("pilot1_5.00ps", step), ("pilot2_5.00ps", step),
                      ("pilot1_3.75ps", 0.75 * step), ("pilot2_3.75ps", 0.75 * step)]
    assert pair == [("quiet", step), ("quiet", 0.75 * step), ("ripple", 0.75 * step)]
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(figures["added_pp_ps"]) == pytest.approx(8.0, abs=0.1)
