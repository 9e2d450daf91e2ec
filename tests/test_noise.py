"""Noise model and noise bench tests."""

import importlib.util
import pathlib

import numpy as np
import pytest

from model import noise as phase_noise

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("noise")

F0 = 3e9
LOW, HIGH = 10e3, 40e6
OFFSETS = np.geomspace(1e3, 1e8, 51)


def open_ring(frequency):
    return np.zeros(np.shape(frequency), dtype=complex)


def first_order(crossover):
    return lambda frequency: crossover / (1j * np.asarray(frequency, dtype=float))


# Loop transfer and integration

def test_white_frequency_noise_open_loop():
    level = 1e4
    source = phase_noise.Source("white", OFFSETS, np.full(OFFSETS.size, level), "ring")
    _, _, jitter = phase_noise.jitter_by_source([source], open_ring, 24, F0)
    expected = np.sqrt(level * (1 / LOW - 1 / HIGH)) / (2 * np.pi * F0)
    assert jitter["white"] == pytest.approx(expected, rel=2e-3)


def test_ring_source_is_high_passed():
    level, crossover = 1e4, 5e6
    source = phase_noise.Source("white", OFFSETS, np.full(OFFSETS.size, level), "ring")
    _, _, jitter = phase_noise.jitter_by_source([source], first_order(crossover), 24, F0)
    angle = np.arctan(HIGH / crossover) - np.arctan(LOW / crossover)
    expected = np.sqrt(level / crossover * angle) / (2 * np.pi * F0)
    assert jitter["white"] == pytest.approx(expected, rel=2e-3)


def test_input_source_is_low_passed_and_multiplied_by_n():
    level, crossover, n_div = 1e-14, 5e6, 24
    source = phase_noise.Source("reference", OFFSETS, np.full(OFFSETS.size, level), "input")
    _, _, jitter = phase_noise.jitter_by_source([source], first_order(crossover), n_div, F0)
    angle = np.arctan(HIGH / crossover) - np.arctan(LOW / crossover)
    expected = np.sqrt(n_div ** 2 * level * crossover * angle) / (2 * np.pi * F0)
    assert jitter["reference"] == pytest.approx(expected, rel=2e-3)

    # The same density taken as ring-referred must give another answer
    swapped = phase_noise.Source("reference", OFFSETS, np.full(OFFSETS.size, level), "ring")
    _, _, other = phase_noise.jitter_by_source([swapped], first_order(crossover), n_div, F0)
    assert other["reference"] < 0.01 * expected


def test_sources_add_in_power():
    first = phase_noise.Source("a", OFFSETS, np.full(OFFSETS.size, 1e4), "ring")
    second = phase_noise.Source("b", OFFSETS, np.full(OFFSETS.size, 4e4), "ring")
    _, _, jitter = phase_noise.jitter_by_source([first, second], open_ring, 24, F0)
    assert jitter["b"] == pytest.approx(2 * jitter["a"], rel=1e-6)
    assert jitter["total"] == pytest.approx(np.sqrt(5) * jitter["a"], rel=1e-6)
    table = phase_noise.jitter_table(jitter)
    assert table.index("| b |") < table.index("| a |") < table.index("| total |")


def test_type2_loop_crossover_and_slope():
    gain = phase_noise.type2_loop(5e6, 1.25e6, 30e6)
    assert abs(gain(5e6)) == pytest.approx(1.0, rel=1e-9)
    assert abs(gain(1e4)) / abs(gain(2e4)) == pytest.approx(4.0, rel=1e-3)
    phase = np.degrees(np.angle(gain(5e6)))
    expected = -180 + np.degrees(np.arctan(4.0) - np.arctan(5 / 30))
    assert phase == pytest.approx(expected, abs=1e-6)


def test_plot_is_written(tmp_path):
    source = phase_noise.Source("white", OFFSETS, np.full(OFFSETS.size, 1e4), "ring")
    grid, densities, _ = phase_noise.jitter_by_source([source], first_order(5e6), 24, F0)
    path = tmp_path / "phase_noise.png"
    phase_noise.plot_phase_noise(path, grid, densities, F0, "test")
    assert path.stat().st_size > 1000


def test_bad_sources_raise():
    with pytest.raises(ValueError):
        phase_noise.Source("x", OFFSETS, -np.ones(OFFSETS.size), "ring")
    with pytest.raises(ValueError):
        phase_noise.Source("x", OFFSETS, np.ones(OFFSETS.size - 1), "ring")
    with pytest.raises(ValueError):
        phase_noise.Source("x", OFFSETS, np.full(OFFSETS.size, np.nan), "ring")
    with pytest.raises(ValueError):
        phase_noise.Source("x", OFFSETS, np.ones(OFFSETS.size), "output")
    with pytest.raises(ValueError):
        phase_noise.rms_jitter(np.geomspace(1e5, 1e8, 10), np.ones(10), F0)
    with pytest.raises(ValueError):
        phase_noise.jitter_by_source([], open_ring, 24, F0)


# Impulse sensitivity

def kicked_sine(kicks, shifts, period=1 / F0, stop=None, steps=200):
    """Differential output whose phase steps by `shifts` half a cycle after each kick."""
    stop = stop or kicks[-1] + 6 * period
    time = np.arange(0, stop, period / steps)
    phase = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        ramp = np.clip((time - kick) / (0.5 * period), 0, 1)
        phase += shift * ramp
    return time, 0.3 * np.sin(2 * np.pi * time / period + phase)


def test_phase_shifts_known_answer():
    period = 1 / F0
    kicks = 2e-9 + (6 + 1 / 8) * period * np.arange(8)
    shifts = np.array([0.02, -0.015, 0.03, -0.01, 0.005, -0.025, 0.012, -0.02])
    time, diff = kicked_sine(kicks, shifts)
    phases, measured = bench.phase_shifts(time, diff, kicks, period)
    assert measured == pytest.approx(shifts, abs=2e-4)

    # Phase from the last rising crossing, with the earlier shifts included
    expected = (2 * np.pi * kicks / period + np.concatenate([[0], np.cumsum(shifts)[:-1]])) \
        % (2 * np.pi)
    assert phases == pytest.approx(expected, abs=1e-3)


def test_phase_shifts_sign_of_a_delay():
    period = 1 / F0
    kicks = np.array([2e-9])
    time, diff = kicked_sine(kicks, [0.0])
    delayed = np.interp(time - 1e-12, time, diff)
    late = np.where(time > kicks[0] + period, delayed, diff)
    _, shift = bench.phase_shifts(time, late, kicks, period)
    assert shift[0] == pytest.approx(-2 * np.pi * 1e-12 / period, rel=0.02)


def test_phase_shifts_without_oscillation_raise():
    time = np.linspace(0, 5e-9, 2000)
    with pytest.raises(ValueError):
        bench.phase_shifts(time, np.full(time.size, 0.1), [2e-9], 1 / F0)
    time, diff = kicked_sine([2e-9], [0.01], stop=2.5e-9)
    with pytest.raises(ValueError):
        bench.phase_shifts(time, diff, [2e-9], 1 / F0)


def test_periodic_wraps():
    phases = np.array([0.5, 2.0, 5.5])
    values = np.array([1.0, 2.0, 3.0])
    assert bench.periodic(phases, values, 2.0) == pytest.approx(2.0)
    middle = bench.periodic(phases, values, 5.5 + 0.5 * (0.5 + 2 * np.pi - 5.5))
    assert middle == pytest.approx(2.0)


def test_bias_points_start_at_rising_crossing():
    period = 1 / F0
    time = np.arange(0, 3e-9, period / 200)
    diff = np.sin(2 * np.pi * time / period)
    nodes = np.column_stack([diff, np.cos(2 * np.pi * time / period)])
    points = bench.bias_points(time, diff, nodes, 2.5e-9, period, count=4)
    assert points[:, 0] == pytest.approx([0, 1, 0, -1], abs=2e-3)
    assert points[:, 1] == pytest.approx([1, 0, -1, 0], abs=2e-3)


# Ring noise through the impulse sensitivity

def flat_point(devices, level):
    frequency = np.geomspace(1e3, 1e10, 8)
    return frequency, {path: np.full(frequency.size, level) for path in devices}


def test_ring_noise_slow_and_folded_terms():
    level, isf = 2e-12, 1e13
    offsets = np.array([1e4, 1e6])
    stage = [("xring", "xqa4")]
    points_p = [flat_point(stage, level) for _ in range(4)]
    points_n = [flat_point([], level) for _ in range(4)]

    # A constant sensitivity gives only the slow term, once for each of four stages
    steady = bench.ring_frequency_noise(offsets, F0, points_p, points_n, [isf] * 4, [0] * 4)
    assert steady == pytest.approx(4 * (isf * level) ** 2 / (2 * np.pi) ** 2, rel=1e-6)

    # An alternating one averages out of the slow term and folds at the same power
    alternating = bench.ring_frequency_noise(offsets, F0, points_p, points_n,
                                             [isf, -isf, isf, -isf], [0] * 4)
    assert alternating == pytest.approx(steady, rel=1e-6)

    # Noise into ph_n with the opposite sensitivity cancels in the slow term
    both_p = [flat_point(stage, level) for _ in range(4)]
    both_n = [flat_point(stage, level) for _ in range(4)]
    cancel = bench.ring_frequency_noise(offsets, F0, both_p, both_n, [isf] * 4, [-isf] * 4)
    assert cancel == pytest.approx([0, 0], abs=1e-6 * steady[0])


def test_stage_factors():
    assert bench.stage_factors(("xring", "xqa4")) == (4, 4)
    assert bench.stage_factors(("xring", "xrti2a")) == (4, 4)
    assert bench.stage_factors(("xring", "xqdi")) == (16, 4)
    assert bench.stage_factors(("xring", "xma1")) == (16, 4)
    assert bench.stage_factors(("xbuf", "xq1")) == (1, 1)


def test_ring_noise_without_ring_devices_raises():
    points = [flat_point([("xtune", "xmpb")], 1e-12)]
    with pytest.raises(ValueError):
        bench.ring_frequency_noise(np.array([1e6]), F0, points, points, [1e13], [1e13])


# ngspice raw files and device grouping

def raw_text(names, rows):
    lines = ["Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xtune.xmpb.nsg13_lv_pmos",
         "onoise_n.xtune.xmpb.nsg13_lv_pmos_flicker", "onoise_q.xbias.xq1.qnpn13g2",
         "onoise_r.xbias.xq1.rsub", "onoise_n.xprop.xr1.nr1",
         "onoise_n.xprop.xr1.nr1_body thermal noise", "onoise_rhold", "onoise_rhold_thermal",
         "onoise_spectrum"]
ROWS = [[1e6, 1, 3e-12, 2e-12, 4e-12, 3e-12, 1e-12, 1e-12, 7e-12, 7e-12, 1e-11],
        [1e7, 1, 1e-12, 0.5e-12, 2e-12, 0, 1e-12, 1e-12, 7e-12, 7e-12, 8e-12]]


def test_read_raw_and_devices(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, ROWS))
    frequency, total, devices = bench.device_noise(bench.read_raw(path))
    assert frequency == pytest.approx([1e6, 1e7])
    assert total == pytest.approx([1e-11, 8e-12])
    assert set(devices) == {("xtune", "xmpb"), ("xbias", "xq1"), ("xprop", "xr1"), ("rhold",)}

    # The HBT's substrate resistor adds to its device in power
    assert devices[("xbias", "xq1")] == pytest.approx([5e-12, 2e-12])

    groups = bench.grouped(devices)
    assert set(groups) == {bench.BIAS, bench.RP_GP}
    assert groups[bench.BIAS] == pytest.approx([np.sqrt(9 + 25) * 1e-12, np.sqrt(1 + 4) * 1e-12])


def test_raw_garbled_or_missing_raises(tmp_path):
    with pytest.raises(ValueError):
        bench.read_raw(tmp_path / "absent.raw")
    text = raw_text(NAMES, ROWS)
    broken = {
        "short": text.rsplit("\t", 3)[0] + "\n",
        "text": text.replace("7.000000000000000e-12", "seven", 1),
        "no_values": text.replace("Values:", "Numbers:"),
        "count": text.replace(f"No. Variables: {len(NAMES)}", f"No. Variables: {len(NAMES) + 1}"),
    }
    for name, content in broken.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(content)
        with pytest.raises(ValueError):
            bench.read_raw(path)

    # A raw file of another analysis has no noise spectrum
    path = tmp_path / "op.raw"
    path.write_text(raw_text(["v(a)", "v(b)"], [[1.0, 2.0]]))
    with pytest.raises(ValueError):
        bench.device_noise(bench.read_raw(path))


def test_missing_transconductor_device_raises():
    devices = {("xtune", name): np.ones(2) for name in bench.PROPORTIONAL_DEVICES}
    with pytest.raises(ValueError, match="xmfv"):
        bench.check_groups(devices)
    devices.update({("xtune", name): np.ones(2) for name in bench.INTEGRAL_DEVICES})
    bench.check_groups(devices)


def test_groups_of_devices():
    assert bench.group_of(("xtune", "xmgp1")) == bench.RP_GP
    assert bench.group_of(("xtune", "xmgi1")) == bench.INTEGRAL
    assert bench.group_of(("xtune", "xmpb")) == bench.BIAS
    assert bench.group_of(("xprop", "xr1")) == bench.RP_GP
    assert bench.group_of(("xldo", "xm11")) == bench.LDO
    assert bench.group_of(("xring", "xqa1")) is None
    assert bench.group_of(("rhold",)) is None


def fake_ngspice(log_text, writes=()):
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        for name in writes:
            (pathlib.Path(cwd) / name).write_text("data")

        class Result:
            returncode = 0
        return Result()
    return run


def test_run_deck_fails_on_aborted_analysis_or_missing_output(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice("noise simulation(s) aborted\n",
                                                              ["a.raw"]))
    with pytest.raises(bench.SimulationError):
        bench.run_deck(tmp_path, "deck", "title\n.end\n", ["a.raw"])

    # A stale output from an earlier run does not count as written
    (tmp_path / "b.raw").write_text("old")
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice("done\n", ["a.raw"]))
    with pytest.raises(bench.SimulationError):
        bench.run_deck(tmp_path, "deck", "title\n.end\n", ["a.raw", "b.raw"])
    bench.run_deck(tmp_path, "deck", "title\n.end\n", ["a.raw"])
