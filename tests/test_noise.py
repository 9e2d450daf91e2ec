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

def flat_point(devices, level, flicker=0.0):
    frequency = np.geomspace(1e3, 1e10, 8)
    density = level * np.sqrt(1 + flicker / frequency)
    return frequency, {path: density for path in devices}


def test_ring_white_baseband_and_folded_terms():
    level, isf = 2e-12, 1e13
    stage = [("xring", "xqa4")]
    points_p = [flat_point(stage, level) for _ in range(4)]
    points_n = [flat_point([], level) for _ in range(4)]

    # A constant sensitivity gives only the baseband term, once for each of four stages
    steady = bench.ring_white_noise(points_p, points_n, [isf] * 4, [0] * 4)
    assert steady == pytest.approx(4 * (isf * level) ** 2 / (2 * np.pi) ** 2, rel=1e-6)

    # An alternating one averages out of the baseband term and folds at the same power
    alternating = bench.ring_white_noise(points_p, points_n, [isf, -isf, isf, -isf], [0] * 4)
    assert alternating == pytest.approx(steady, rel=1e-6)

    # Noise into ph_n with the opposite sensitivity cancels
    both_p = [flat_point(stage, level) for _ in range(4)]
    both_n = [flat_point(stage, level) for _ in range(4)]
    cancel = bench.ring_white_noise(both_p, both_n, [isf] * 4, [-isf] * 4)
    assert cancel == pytest.approx(0, abs=1e-6 * steady)


def test_ring_white_takes_the_floor_and_leaves_loads_baseband_out():
    level, isf = 2e-12, 1e13
    white = bench.ring_white_noise([flat_point([("xring", "xqa4")], level)] * 4,
                                   [flat_point([], level)] * 4, [isf] * 4, [0] * 4)

    # Flicker far below the floor frequency does not change the white term
    flickering = bench.ring_white_noise([flat_point([("xring", "xqa4")], level, 1e7)] * 4,
                                        [flat_point([], level)] * 4, [isf] * 4, [0] * 4)
    assert flickering == pytest.approx(white, rel=0.02)

    # A load's and a tail's baseband go through df/dV, so only their folded term stays
    for device in ("xmlp2", "xqti3a", "xrtp1b"):
        steady = bench.ring_white_noise([flat_point([("xring", device)], level)] * 4,
                                        [flat_point([], level)] * 4, [isf] * 4, [0] * 4)
        assert steady == pytest.approx(0, abs=1e-9 * white)
        alternating = bench.ring_white_noise([flat_point([("xring", device)], level)] * 4,
                                             [flat_point([], level)] * 4,
                                             [isf, -isf, isf, -isf], [0] * 4)
        assert alternating == pytest.approx(white, rel=1e-6)


def test_stage_flicker_bound_counts_only_the_flicker():
    level, isf, corner = 2e-12, 1e13, 1e6
    offsets = np.array([1e4, 1e5])
    points_p = [flat_point([("xring", "xqa1")], level, corner)] * 4
    points_n = [flat_point([], level)] * 4
    bound = bench.stage_flicker_isf(offsets, points_p, points_n, [isf] * 4, [0] * 4)
    floor = level * np.sqrt(1 + corner / 1e9)
    excess = level ** 2 * (1 + corner / offsets) - floor ** 2
    assert bound == pytest.approx(4 * isf ** 2 * excess / (2 * np.pi) ** 2, rel=0.05)

    # A load's flicker is left to its df/dV term
    loads = [flat_point([("xring", "xmln1"), ("xring", "xqa1")], level, corner)] * 4
    assert bench.stage_flicker_isf(offsets, loads, points_n, [isf] * 4, [0] * 4) == \
        pytest.approx(bound, rel=1e-9)


def test_stage_copies_and_roles():
    assert bench.stage_copies(("xring", "xqa4")) == 4
    assert bench.stage_copies(("xring", "xrti2a")) == 4
    assert bench.stage_copies(("xring", "xqdi")) == 0
    assert bench.stage_copies(("xring", "xma1")) == 0
    assert bench.stage_copies(("xbuf", "xq1")) == 1
    assert bench.stage_copies(("xtune", "xmpb")) == 0
    assert bench.by_sensitivity(("xring", "xmlp1"))
    assert bench.by_sensitivity(("xring", "xqtp4b"))
    assert not bench.by_sensitivity(("xring", "xqa1"))
    assert not bench.by_sensitivity(("xbuf", "xmlp1"))


def test_ring_noise_without_ring_devices_raises():
    points = [flat_point([("xtune", "xmpb")], 1e-12)]
    with pytest.raises(ValueError):
        bench.ring_white_noise(points, points, [1e13], [1e13])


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


# Closed forms of the loop integration

def test_flicker_frequency_noise_open_loop():
    # S_f = K / f gives S_phi = K / f^3, whose integral is K / 2 (1 / f1^2 - 1 / f2^2)
    level = 1e10
    source = phase_noise.Source("flicker", OFFSETS, level / OFFSETS, "ring")
    _, _, jitter = phase_noise.jitter_by_source([source], open_ring, 24, F0)
    expected = np.sqrt(level / 2 * (1 / LOW ** 2 - 1 / HIGH ** 2)) / (2 * np.pi * F0)
    assert jitter["flicker"] == pytest.approx(expected, rel=2e-3)


def test_white_frequency_noise_high_passed_in_the_limit():
    # With the band far wider than the loop, the high-passed white noise gives S_f pi / (2 fc)
    level, crossover = 1e4, 5e6
    offsets = np.geomspace(1, 1e12, 241)
    source = phase_noise.Source("white", offsets, np.full(offsets.size, level), "ring")
    _, densities, _ = phase_noise.jitter_by_source([source], first_order(crossover), 24, F0,
                                                   offsets=offsets)
    jitter = phase_noise.rms_jitter(offsets, densities["white"], F0, low=1, high=1e12)
    expected = np.sqrt(level * np.pi / (2 * crossover)) / (2 * np.pi * F0)
    assert jitter == pytest.approx(expected, rel=2e-3)


def test_free_running_and_ssb():
    source = phase_noise.Source("white", OFFSETS, np.full(OFFSETS.size, 1e4), "ring")
    free = phase_noise.free_running(source, OFFSETS)
    assert free[OFFSETS.searchsorted(1e6)] == pytest.approx(1e-8, rel=1e-9)

    # S_phi = 1e-8 rad^2/Hz at 1 MHz is L = -83 dBc/Hz
    assert phase_noise.ssb_dbc(OFFSETS, free, 1e6) == pytest.approx(-10 * np.log10(2e8), abs=1e-6)
    with pytest.raises(ValueError):
        phase_noise.free_running(phase_noise.Source("pump", OFFSETS, free, "input"), OFFSETS)
    with pytest.raises(ValueError):
        phase_noise.ssb_dbc(OFFSETS, free, 1e9)


def test_figure_of_merit_known_answer():
    # -100 dBc/Hz at 1 MHz from 3 GHz on 3 mW
    fom = phase_noise.figure_of_merit(-100.0, 3e9, 3e-3)
    assert fom == pytest.approx(-100 - 20 * np.log10(3000) + 10 * np.log10(3), abs=1e-9)
    assert fom == pytest.approx(-164.77, abs=0.01)

    # Twice the power costs 3 dB, twice the carrier gains 6 dB
    assert phase_noise.figure_of_merit(-100.0, 3e9, 6e-3) - fom == pytest.approx(3.01, abs=0.01)
    assert phase_noise.figure_of_merit(-100.0, 6e9, 3e-3) - fom == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(ValueError):
        phase_noise.figure_of_merit(-100.0, 3e9, 0.0)


# Sensitivities

def test_df_dv_sign_in_both_orders():
    falling = [(-0.01, 3.114e9), (0.01, 2.886e9)]
    assert bench.df_dv(falling) == pytest.approx(-11.4e9, rel=1e-9)
    assert bench.df_dv(falling[::-1]) == pytest.approx(-11.4e9, rel=1e-9)
    rising = [(0.45, 2.9e9), (0.55, 3.1e9)]
    assert bench.df_dv(rising) == pytest.approx(2e9, rel=1e-9)
    assert bench.df_dv(rising[::-1]) == pytest.approx(2e9, rel=1e-9)


def test_df_dv_bad_readings_raise():
    with pytest.raises(ValueError):
        bench.df_dv([(0.01, 3e9), (0.01, 3.1e9)])
    with pytest.raises(ValueError):
        bench.df_dv([(0.01, 3e9)])
    with pytest.raises(ValueError):
        bench.df_dv([(0.0, np.nan), (0.01, 3e9)])


def linear_ring(monkeypatch, vi_lock, gain=2.5e9, current_gain=400e-6, vbl_gain=-0.3):
    """ring_run of a ring whose frequency, current and vbl are straight lines in Vi."""
    runs = []

    def ring_run(folder, header, netlist, band, vi, name, supply_offset=0.0, stop=None):
        runs.append((name, round(vi, 6)))
        frequency = bench.F_TARGET + gain * (vi - vi_lock) - 13e6 * supply_offset
        return frequency, 300e-6 + current_gain * (vi - vi_lock), 0.6 + vbl_gain * (vi - vi_lock)

    monkeypatch.setattr(bench, "ring_run", ring_run)
    return runs


def test_sensitivities_centred_on_the_lock(monkeypatch):
    runs = linear_ring(monkeypatch, 0.55)
    result = bench.sensitivities(None, "", "", 3, 0.5)
    assert result["vi_lock"] == pytest.approx(0.55, abs=1e-9)
    assert result["vi_centre"] == pytest.approx(0.55, abs=1e-9)
    assert result["df_di"] == pytest.approx(2.5e9 / 400e-6, rel=1e-9)
    assert result["dvbl_di"] == pytest.approx(-0.3 / 400e-6, rel=1e-9)
    assert result["current"] == pytest.approx(300e-6, rel=1e-9)
    assert result["kvdd"] == pytest.approx(-13e6, rel=1e-6)

    # The first pair was 50 mV off the lock, so it was taken again about 0.55 V
    assert [name for name, _ in runs[:4]] == ["vi_low", "vi_high", "vi_low_2", "vi_high_2"]
    assert runs[2][1] == pytest.approx(0.5) and runs[3][1] == pytest.approx(0.6)

    # A pair within the tolerance is kept
    runs = linear_ring(monkeypatch, 0.51)
    assert bench.sensitivities(None, "", "", 3, 0.5)["vi_centre"] == pytest.approx(0.5)
    assert [name for name, _ in runs] == ["vi_low", "vi_high", "supply_low", "supply_high"]


def test_sensitivities_of_a_ring_that_does_not_tune_raise(monkeypatch):
    linear_ring(monkeypatch, 0.55, gain=-2.5e9)
    with pytest.raises(bench.SimulationError):
        bench.sensitivities(None, "", "", 3, 0.5)


# Ring netlist and the measuring copy

RING = """* ring
.subckt ring_core vring vss itail_i itail_p band0 band1 band2 band3 ph_p ph_n
XQDI itail_i itail_i edi vss npn13G2 nx=1
XRDI edi vss vss rppd w=2e-6 l=2.6e-6 m=1 b=0
XQDP itail_p itail_p edp vss npn13G2 nx=1
XRDP edp vss vss rppd w=1e-6 l=3.6e-6 m=1 b=0
{loads}
XQTI1a e1 itail_i ti1a vss npn13G2 nx=1
XRTI1a ti1a vss vss rppd w=2e-6 l=2.6e-6 m=1 b=0
XQA1 o1n ph_n e1 vss npn13G2 nx=1
XMA6 vbl d2 vring vring sg13_lv_pmos w=12u
+ l=0.26u ng=3 m=1
XQOS vbl itail_i eos vss npn13G2 nx=1
XROS eos vss vss rppd w=2e-6 l=1.040e-05 m=1 b=0
.ends ring_core
"""
OUTPUTS = {1: ("o1p", "o1n"), 2: ("o2p", "o2n"), 3: ("o3p", "o3n"), 4: ("ph_p", "ph_n")}


def ring_text(gate="vbl", skip=()):
    loads = []
    for stage, (out_p, out_n) in OUTPUTS.items():
        for side, node in (("P", out_p), ("N", out_n)):
            if f"XML{side}{stage}" not in skip:
                loads.append(f"XML{side}{stage} {node} {gate} vring vring sg13_lv_pmos w=15u l=0.13u")
    return RING.format(loads="\n".join(loads))


def test_probe_copy_moves_only_the_loads_gate():
    copy = bench.probe_copy(ring_text(), 0.01)
    lines = copy.splitlines()
    assert lines[1] == (".subckt ring_core_probe vring vss itail_i itail_p band0 band1 band2 band3 "
                        "ph_p ph_n")
    loads = [line for line in lines if line.startswith("XML")]
    assert len(loads) == 8 and all(line.split()[2] == "vbl_loads" for line in loads)
    assert "XMA6 vbl d2 vring vring sg13_lv_pmos w=12u l=0.26u ng=3 m=1" in lines
    assert "Vvbl_shift vbl_loads vbl 0.0100" in lines
    assert "Vvbl_shift vbl_loads vbl -0.0100" in bench.probe_copy(ring_text(), -0.01)
    assert lines[-1] == ".ends ring_core_probe"


def test_probe_copy_without_the_load_lines_raises():
    with pytest.raises(ValueError, match="xmln3"):
        bench.probe_copy(ring_text(skip=("XMLN3",)), 0.01)
    with pytest.raises(ValueError, match="not on vbl"):
        bench.probe_copy(ring_text(gate="vbias"), 0.01)
    with pytest.raises(ValueError, match="ring_core"):
        bench.probe_copy(ring_text().replace(".ends ring_core", ""), 0.01)
    with pytest.raises(ValueError):
        bench.probe_copy("* no ring here\n", 0.01)


def test_roles_and_device_groups():
    ports, lines = bench.subckt(ring_text(), "ring_core")
    roles = bench.ring_roles(lines, ports)
    assert roles["xqdi"] == roles["xrdi"] == "mirror_i"
    assert roles["xqdp"] == roles["xrdp"] == "mirror_p"
    assert roles["xma6"] == roles["xqos"] == roles["xros"] == "swing"
    assert roles["xmlp1"] == roles["xqti1a"] == roles["xqa1"] == "stage"
    assert bench.device_group(lines, ports, "xqti1a") == ["xqti1a", "xrti1a"]
    assert bench.device_group(lines, ports, "xmlp4") == ["xmlp4"]
    with pytest.raises(ValueError):
        bench.device_group(lines, ports, "xqz9")


def test_held_copy_holds_outer_nets_and_keeps_the_emitter_resistor():
    ports, lines = bench.subckt(ring_text(), "ring_core")
    voltages = {"e1": 0.66, "itail_i": 0.82}
    text, source, sense = bench.held_copy(lines, ports, ["xqti1a", "xrti1a"], voltages.get, "d3")
    assert "Xd3_XQTI1a d3_e1 d3_itail_i d3_ti1a 0 npn13G2 nx=1" in text
    assert "Xd3_XRTI1a d3_ti1a 0 0 rppd w=2e-6 l=2.6e-6 m=1 b=0" in text
    assert "Vd3_e1 d3_e1 0 dc 0.660000" in text
    assert "Vd3_itail_i d3_itail_i 0 dc 0.820000 ac 0" in text
    assert not any(line.startswith("Vd3_ti1a") for line in text)
    assert (source, sense) == ("Vd3_itail_i", "d3_sense")
    assert "Hd3 d3_sense 0 Vd3_e1 1" in text


def test_mirror_copies_use_the_bench_nets():
    ports, lines = bench.subckt(ring_text(), "ring_core")
    copies = bench.mirror_copies(lines, ports)
    assert copies[0] == "Xcopy_XQDI ring_i ring_i copy_edi 0 npn13G2 nx=1"
    assert copies[2] == "Xcopy_XQDP ring_p ring_p copy_edp 0 npn13G2 nx=1"
    assert len(copies) == 4


def test_noise_control_sets_one_input_at_a_time():
    lines = bench.noise_control([("v(a)", "Vone", "a.raw"), ("v(b)", "Itwo", "b.raw")],
                                "dec 5 1k 100meg")
    first, second = lines.index("noise v(a) Vone dec 5 1k 100meg 1"), \
        lines.index("noise v(b) Itwo dec 5 1k 100meg 1")
    assert lines[first - 2:first] == ["alter Itwo acmag = 0", "alter Vone acmag = 1"]
    assert lines[second - 2:second] == ["alter Itwo acmag = 1", "alter Vone acmag = 0"]


# vrefp split

def test_split_vrefp_known_answer():
    transfer = np.array([1e-4, 1e-4])
    tail = {("xbias", "xmdr5"): np.array([3e-12, 3e-12]), ("xbias", "xmb4"): np.array([4e-12, 4e-12]),
            ("xtune", "xmpb"): np.array([9e-12, 9e-12])}
    vrefp = {("xbias", "xmdr5"): np.array([3e-8, 1e-8]), ("xbias", "xmb4"): np.array([1e-8, 0.0]),
             ("xtune", "xmpb"): np.array([1e-6, 1e-6])}
    through, rest = bench.split_vrefp(tail, vrefp, transfer)

    # xmdr5 reaches the tails through vrefp alone at the first point, and is capped there
    assert through == pytest.approx([np.hypot(3e-12, 1e-12), np.hypot(1e-12, 0)], rel=1e-9)
    assert rest == pytest.approx([np.sqrt(15) * 1e-12, np.sqrt(8 + 16) * 1e-12], rel=1e-9)

    # The bandgap's power is kept whole
    assert through ** 2 + rest ** 2 == pytest.approx([25e-24, 25e-24], rel=1e-9)
    with pytest.raises(ValueError):
        bench.split_vrefp({("xtune", "xmpb"): np.ones(2)}, vrefp, transfer)


# PFD pulses

def pfd_waves(up_width, dn_width, fb_lag=0.0, cycles=5, period=8e-9, step=1e-12, skip=None):
    time = np.arange(0, 2e-9 + cycles * period, step)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for cycle in range(cycles):
        edge = 2e-9 + cycle * period
        ref[(time >= edge) & (time < edge + period / 2)] = 1.2
        fb[(time >= edge + fb_lag) & (time < edge + fb_lag + period / 2)] = 1.2
        if cycle != skip:
            up[(time >= edge) & (time < edge + up_width)] = 1.2
        dn[(time >= edge + fb_lag) & (time < edge + fb_lag + dn_width)] = 1.2
    return time, ref, fb, up, dn


def test_pulse_widths_known_answer_both_ways():
    up, dn, lag = bench.pulse_widths(*pfd_waves(150e-12, 170e-12, 20e-12), 8e-9)
    assert (up, dn, lag) == pytest.approx((150e-12, 170e-12, 20e-12), abs=2e-12)
    up, dn, lag = bench.pulse_widths(*pfd_waves(170e-12, 150e-12, -20e-12), 8e-9)
    assert (up, dn, lag) == pytest.approx((170e-12, 150e-12, -20e-12), abs=2e-12)


def test_pulse_widths_missing_pulse_raises():
    with pytest.raises(ValueError, match="UP"):
        bench.pulse_widths(*pfd_waves(150e-12, 150e-12, skip=4), 8e-9)
    time, ref, fb, up, dn = pfd_waves(150e-12, 150e-12)
    with pytest.raises(ValueError):
        bench.pulse_widths(time[:1000], ref[:1000], fb[:1000], up[:1000], dn[:1000], 8e-9)


def test_pump_duty_takes_the_longer_pulse_in_both_orders():
    assert bench.pump_duty((150e-12, 220e-12)) == pytest.approx(220e-12 * bench.F_REF)
    assert bench.pump_duty((220e-12, 150e-12, 5e-12)) == pytest.approx(220e-12 * bench.F_REF)
    with pytest.raises(ValueError):
        bench.pump_duty((0.0, 150e-12))
    with pytest.raises(ValueError):
        bench.pump_duty((np.nan, 150e-12))


def test_ring_noise_short_of_the_floor_raises():
    frequency = np.geomspace(1e3, 3e8, 8)
    point = (frequency, {("xring", "xqa1"): np.full(frequency.size, 1e-12)})
    with pytest.raises(ValueError, match="span"):
        bench.ring_white_noise([point] * 4, [point] * 4, [1e13] * 4, [0] * 4)


def test_noise_file_without_the_vector_raises(tmp_path):
    path = tmp_path / "vbl.raw"
    names = [name for name in NAMES if name != "inoise_spectrum"]
    rows = [[row[0]] + row[2:] for row in ROWS]
    path.write_text(raw_text(names, rows))
    bench.device_noise(bench.read_raw(path))
    with pytest.raises(ValueError, match="inoise_spectrum"):
        bench.referred_noise(bench.read_raw(path))

    # An input that does not reach the output
    path.write_text(raw_text(NAMES, [[row[0], 0.0] + row[2:] for row in ROWS]))
    with pytest.raises(ValueError):
        bench.referred_noise(bench.read_raw(path))
