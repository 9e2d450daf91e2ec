"""Tests of make lock: the log follower, the corners line and the lock-transient plot."""

import pathlib
import signal
import sys
import textwrap

import numpy as np
import pytest
from PIL import Image

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import follow  # noqa: E402
import plot_loop  # noqa: E402
import row_corners  # noqa: E402

F_REF = 125e6
HIGH = 1.2
FIRST_EDGE = 10e-9


def pulse_train(edges):
    """Breakpoints of a 0 to HIGH pulse train crossing HIGH / 2 upwards at each edge."""
    times, values = [0.0], [0.0]
    for edge in edges:
        times += [edge - 25e-12, edge + 25e-12, edge + 3.975e-9, edge + 4.025e-9]
        values += [0.0, HIGH, HIGH, 0.0]
    return np.array(times), np.array(values)


def loop_record(errors_ps, step_at=None, step_ps=0.0, extra=2):
    """Time, reference and feedback columns, plus extra columns.

    The phase errors are those before the reference steps step_ps later from edge step_at.
    """
    errors = 1e-12 * np.asarray(errors_ps, dtype=float)
    ref = FIRST_EDGE + np.arange(errors.size) / F_REF
    fb = ref - errors
    if step_at is not None:
        ref[step_at:] += 1e-12 * step_ps
    ref_times, ref_values = pulse_train(ref)
    fb_times, fb_values = pulse_train(fb)
    time_s = np.union1d(ref_times, fb_times)
    columns = [time_s, np.interp(time_s, ref_times, ref_values),
               np.interp(time_s, fb_times, fb_values)]
    columns += [0.6 + 0.01 * k + 0.0 * time_s for k in range(extra)]
    return np.column_stack(columns)


def write_record(path, data):
    np.savetxt(path, data, fmt="%.12e")


def lock_errors(static_ps=5.0):
    """Errors of a lock run before the reference step: a 400 ps start settling to static_ps."""
    return static_ps + 400.0 * np.exp(-np.arange(plot_loop.EDGES) / 8.0)


def lock_folder(folder, step_at=None, step_ps=100.0, model=True):
    step_at = plot_loop.STEP_AT if step_at is None else step_at
    write_record(folder / "lock.dat", loop_record(lock_errors(), step_at, step_ps, extra=4))
    if model:
        np.savetxt(folder / "model_phase_error_ps.txt",
                   np.full(plot_loop.EDGES - plot_loop.STEP_AT + plot_loop.AROUND, 5.0))
    return folder


# Phase errors and run folders

@pytest.mark.parametrize("error_ps", [30.0, -30.0])
def test_phase_errors_positive_when_feedback_leads(error_ps):
    data = loop_record(np.full(6, error_ps))
    times, errors = plot_loop.phase_errors(data[:, 0], data[:, 1], data[:, 2])
    assert errors == pytest.approx(np.full(6, error_ps), abs=1e-6)
    assert times == pytest.approx(FIRST_EDGE + np.arange(6) / F_REF)


def test_phase_errors_without_feedback_fail():
    data = loop_record(np.zeros(4))
    with pytest.raises(ValueError):
        plot_loop.phase_errors(data[:, 0], data[:, 1], np.zeros(data.shape[0]))


def test_read_run_known_folder(tmp_path):
    run = plot_loop.read_run(lock_folder(tmp_path))
    stepped = np.where(np.arange(plot_loop.EDGES) >= plot_loop.STEP_AT, 100.0, 0.0)
    assert run["errors"] == pytest.approx(lock_errors() + stepped, abs=1e-6)
    assert run["model_errors"] == pytest.approx(5.0)
    assert run["vi"] == pytest.approx(0.62)
    assert run["vp"] == pytest.approx(0.63)


def test_read_run_without_model_errors(tmp_path):
    run = plot_loop.read_run(lock_folder(tmp_path, model=False))
    assert run["model_errors"] is None


@pytest.mark.parametrize("step_at, step_ps", [
    (plot_loop.STEP_AT - 1, 100.0),
    (plot_loop.STEP_AT + 1, 100.0),
    (plot_loop.STEP_AT, -100.0),
    (plot_loop.STEP_AT, 200.0),
])
def test_read_run_step_at_another_cycle_or_sign_fails(tmp_path, step_at, step_ps):
    lock_folder(tmp_path, step_at, step_ps)
    with pytest.raises(ValueError, match="steps"):
        plot_loop.read_run(tmp_path)


def test_read_run_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="lock.dat"):
        plot_loop.read_run(tmp_path)


def test_read_run_garbled_run_fails(tmp_path):
    lock_folder(tmp_path)
    path = tmp_path / "lock.dat"
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(ValueError, match="non-numeric"):
        plot_loop.read_run(tmp_path)


def test_read_run_wrong_columns_fail(tmp_path):
    write_record(tmp_path / "lock.dat", loop_record(lock_errors(), extra=3))
    with pytest.raises(ValueError, match="columns"):
        plot_loop.read_run(tmp_path)


def test_read_run_short_run_fails(tmp_path):
    write_record(tmp_path / "lock.dat", loop_record(lock_errors()[:-2], extra=4))
    with pytest.raises(ValueError, match="paired edges"):
        plot_loop.read_run(tmp_path)


def test_read_run_short_model_record_fails(tmp_path):
    lock_folder(tmp_path)
    np.savetxt(tmp_path / "model_phase_error_ps.txt", np.zeros(5))
    with pytest.raises(ValueError, match="model_phase_error_ps"):
        plot_loop.read_run(tmp_path)


# Plot

def test_main_writes_a_small_palette_png(tmp_path):
    lock_folder(tmp_path)
    output = tmp_path / "img" / "lock.png"
    plot_loop.main([str(tmp_path), "typical", str(output)])
    with Image.open(output) as image:
        assert image.format == "PNG"
        assert image.mode == "P"
        assert image.size == (480, 520)
    assert output.stat().st_size < 40_000


def test_main_garbled_run_fails_without_output(tmp_path):
    lock_folder(tmp_path)
    (tmp_path / "lock.dat").write_text("0 1 2\n0 1\n")
    output = tmp_path / "lock.png"
    with pytest.raises(SystemExit) as stop:
        plot_loop.main([str(tmp_path), "typical", str(output)])
    assert "plot_loop:" in str(stop.value.code)
    assert not output.exists()


# Log follower

class Reader:
    """Output stream that records the text and starts the fake run's next step on a word."""

    def __init__(self, word, go):
        self.text = ""
        self.word = word
        self.go = go

    def write(self, text):
        self.text += text
        if self.word in self.text:
            self.go.touch()

    def flush(self):
        pass


def fake_run(tmp_path, body):
    """A command that runs body with log and go paths, waiting for go by counts of 10 ms."""
    script = tmp_path / "fake.py"
    script.write_text(textwrap.dedent("""\
        import os, signal, sys, time
        log, go = sys.argv[1], sys.argv[2]

        def write(text, mode="a"):
            with open(log, mode) as handle:
                handle.write(text)

        def wait():
            for _ in range(1000):
                if os.path.exists(go):
                    os.remove(go)
                    return
                time.sleep(0.01)
            sys.exit(3)

        """) + textwrap.dedent(body))
    log, go = tmp_path / "command.log", tmp_path / "go"
    return log, go, [sys.executable, str(script), str(log), str(go)]


def test_follow_streams_while_the_command_runs(tmp_path):
    log, go, command = fake_run(tmp_path, """\
        write("first\\n")
        wait()
        write("second\\n")
        """)
    out = Reader("first", go)
    assert follow.run(str(log), command, out, poll_s=0.01) == 0
    assert out.text == "first\nsecond\n"


def test_follow_skips_an_earlier_runs_log(tmp_path):
    log, go, command = fake_run(tmp_path, """\
        os.remove(log)
        write("new run\\n")
        """)
    log.write_text("old run\n")
    out = Reader("never", go)
    assert follow.run(str(log), command, out, poll_s=0.01) == 0
    assert out.text == "new run\n"


def test_follow_reads_a_replaced_log_from_its_start(tmp_path):
    log, go, command = fake_run(tmp_path, """\
        write("a\\n")
        wait()
        with open(log + ".new", "w") as handle:
            handle.write("b\\n")
        os.replace(log + ".new", log)
        """)
    out = Reader("a", go)
    assert follow.run(str(log), command, out, poll_s=0.01) == 0
    assert out.text == "a\nb\n"


def test_follow_prints_the_commands_summary_after_the_log(tmp_path):
    log, go, command = fake_run(tmp_path, """\
        write("first\\n")
        wait()
        write("last\\n")
        print("row lock, met")
        """)
    out = Reader("first", go)
    assert follow.run(str(log), command, out, poll_s=0.01) == 0
    assert out.text == "first\nlast\nrow lock, met\n"


@pytest.mark.parametrize("status", [0, 1, 5])
def test_follow_returns_the_commands_status(tmp_path, status):
    log, go, command = fake_run(tmp_path, f"""\
        write("row lock\\n")
        sys.exit({status})
        """)
    out = Reader("never", go)
    assert follow.run(str(log), command, out, poll_s=0.01) == status
    assert out.text == "row lock\n"


def test_follow_gives_a_signal_the_shells_status(tmp_path):
    log, go, command = fake_run(tmp_path, """\
        write("started\\n")
        os.kill(os.getpid(), signal.SIGTERM)
        """)
    out = Reader("never", go)
    assert follow.run(str(log), command, out, poll_s=0.01) == 128 + signal.SIGTERM


@pytest.mark.parametrize("status, expected", [(0, 1), (4, 4)])
def test_follow_log_never_written_fails(tmp_path, status, expected):
    log, go, command = fake_run(tmp_path, f"sys.exit({status})\n")
    out = Reader("never", go)
    assert follow.run(str(log), command, out, poll_s=0.01) == expected
    assert out.text == ""


def test_follow_missing_command_fails(tmp_path):
    out = Reader("never", tmp_path / "go")
    assert follow.run(str(tmp_path / "command.log"), [str(tmp_path / "none")], out) == 127


@pytest.mark.parametrize("argv", [[], ["command.log"], ["command.log", "signoff"],
                                  ["command.log", "--"]])
def test_follow_usage(argv):
    assert follow.main(argv) == 2


# Corners line

LIMITS = """\
kind = "models"

[[corner]]
name = "{first}"
process = "{first_process}"
vdd = 1.8
temp = 27

[[corner]]
name = "{second}"
process = "{second_process}"
vdd = 1.71
temp = 125

[[spec]]
name = "lock_typical"
figure = "loop.lock_error_ps"
max = 50
corners = ["typical"]

[[spec]]
name = "lock"
figure = "loop.lock_error_ps"
max = 50

[[spec]]
name = "power"
figure = "power.total_mw"
max = 30
"""

CONFIG = """\
include = "limits.toml"
name = "culvr"

[[spec]]
name = "offset"
figure = "loop.offset_ps"
max = 25
samples = 5

[[spec]]
name = "correction"
figure = "loop.correction_pct"
min = 25
"""


def write_config(folder, typical_first=True, limits=None, config=CONFIG):
    order = [("typical", "tt"), ("slow", "ss")]
    if not typical_first:
        order.reverse()
    (folder / "limits.toml").write_text(limits or LIMITS.format(
        first=order[0][0], first_process=order[0][1],
        second=order[1][0], second_process=order[1][1]))
    (folder / "config.toml").write_text(config)
    return "config.toml"


@pytest.mark.parametrize("typical_first", [True, False])
def test_judged_corners_known_configuration(tmp_path, monkeypatch, typical_first):
    monkeypatch.chdir(tmp_path)
    corners, rows = row_corners.read_config(write_config(tmp_path, typical_first))
    every = ("typical", "slow") if typical_first else ("slow", "typical")
    assert row_corners.judged_corners(corners, rows, "loop") == [
        ("lock_typical", ("typical",)), ("lock", every),
        ("offset", ("typical",)), ("correction", every)]
    assert row_corners.judged_corners(corners, rows, "power") == [("power", every)]


def test_summary_groups_rows_by_corners():
    judged = [("lock_typical", ("typical",)), ("lock", ("typical", "slow", "fast")),
              ("spur", ("typical", "slow", "fast"))]
    assert row_corners.summary("loop", judged, ["slow"]) == (
        "loop rows in CI: lock_typical at typical; lock and spur at typical, slow and fast. "
        "The statuses above are from slow only.")


def test_judged_corners_of_the_project(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, rows = row_corners.read_config("signoff/culvr.toml")
    judged = dict(row_corners.judged_corners(corners, rows, "loop"))
    assert judged["lock_typical"] == ("typical",)
    for row in ("lock", "lock_start", "model_agreement", "spur"):
        assert judged[row] == ("typical", "slow", "fast")


def test_main_prints_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    row_corners.main([write_config(tmp_path), "loop", "slow"])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["loop rows in CI: lock_typical and offset at typical; lock and correction "
                     "at typical and slow. The statuses above are from slow only."]


@pytest.mark.parametrize("limits, config, argv", [
    ("kind = [", CONFIG, ["loop", "typical"]),
    (None, 'include = "missing.toml"\n', ["loop", "typical"]),
    (None, 'include = "config.toml"\n', ["loop", "typical"]),
    (None, CONFIG, ["ripple", "typical"]),
    (None, CONFIG, ["loop", "fast"]),
    (None, CONFIG + '\n[[spec]]\nname = "x"\nfigure = "loop.x"\nmax = 1\ncorners = ["hot"]\n',
     ["loop", "typical"]),
    (None, CONFIG + '\n[[spec]]\nname = "x"\nmax = 1\n', ["loop", "typical"]),
    ('[[spec]]\nname = "lock"\nfigure = "loop.lock_error_ps"\nmax = 50\n', CONFIG,
     ["loop", "typical"]),
])
def test_main_bad_configuration_fails(tmp_path, monkeypatch, limits, config, argv):
    monkeypatch.chdir(tmp_path)
    path = write_config(tmp_path, limits=limits, config=config)
    with pytest.raises(SystemExit) as stop:
        row_corners.main([path, *argv])
    assert str(stop.value.code).startswith("row_corners:")
