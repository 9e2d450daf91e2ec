import importlib.util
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


def ring_record(f_ring=3.0e9, current=400e-6, supply=3.8e-3, fb_edge=9e-9):
    time_s = np.arange(0, 12e-9, 2e-12)
    osc = 0.3 * np.sin(2 * np.pi * f_ring * time_s)
    fb = np.where(time_s >= fb_edge, 1.2, 0.0)
    return np.column_stack([time_s, osc, fb, np.full_like(time_s, current),
                            np.full_like(time_s, supply), np.full_like(time_s, 0.6)])


def test_ring_figures_known_record():
    frequency, current, supply = loop.ring_figures(ring_record())
    assert frequency == pytest.approx(3.0e9, rel=1e-4)
    assert current == pytest.approx(400e-6)
    assert supply == pytest.approx(3.8e-3)


def test_first_feedback_edge_after_release():
    data = ring_record(fb_edge=9e-9)
    assert loop.first_feedback_edge(data, 1.2, 3e-9) == pytest.approx(9e-9, abs=2e-12)
    with pytest.raises(loop.SimulationError):
        loop.first_feedback_edge(data, 1.2, 10e-9)


def transistor_record(ring_cycles=24, decay=0.7):
    """Locked loop record with a 100 ps reference step at edge 9 and a known recovery."""
    period = 1 / loop.F_REF
    edges = loop.SETTLED_CYCLES + loop.STEP_CYCLES + 1
    ref_edges = 11e-9 + period * np.arange(edges)
    ref_edges[9:] += 100e-12
    errors = np.zeros(edges)
    errors[9:] = 100e-12 * decay ** np.arange(edges - 9)
    fb_edges = ref_edges - errors
    time_s = np.arange(0, ref_edges[-1] + 0.6e-9, 2e-12)

    def square(rises):
        wave = np.zeros_like(time_s)
        for rise in rises:
            wave[(time_s >= rise) & (time_s < rise + period / 2)] = 1.2
        return wave

    f_ring = ring_cycles * loop.F_REF
    clock = np.sin(2 * np.pi * f_ring * (time_s - fb_edges[0]) + 0.3)
    return np.column_stack([time_s, square(ref_edges), square(fb_edges), clock, clock,
                            np.full_like(time_s, 0.65), np.full_like(time_s, 0.6)])


def test_transistor_figures_known_run(tmp_path, capsys):
    assert loop.transistor_figures(tmp_path, transistor_record(), 1.2) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["count_error_cycles"]) == 0
    assert float(figures["correction_pct"]) == pytest.approx(100 * (1 - 0.7 ** 9), abs=2.5)
    assert float(figures["spur_dbc"]) < -60
    assert float(figures["transistor_start_error_ps"]) < 3


def test_transistor_figures_wrong_count_and_sign(tmp_path, capsys):
    loop.transistor_figures(tmp_path, transistor_record(ring_cycles=25, decay=1.1), 1.2)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["count_error_cycles"]) == 1
    assert float(figures["correction_pct"]) < 0


def test_transistor_figures_missing_edges_fail(tmp_path):
    data = transistor_record()
    data = data[data[:, 0] < 100e-9]
    with pytest.raises(loop.SimulationError):
        loop.transistor_figures(tmp_path, data, 1.2)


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
