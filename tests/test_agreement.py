"""Model-against-transistor comparison tests."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from model.loop import Loop, LoopParams

_path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "agreement.py"
_spec = importlib.util.spec_from_file_location("agreement", _path)
agreement = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(agreement)

BAND = 6
VI = 0.642


def test_rms_difference_known_answer():
    transistor = np.array([10.0, -10.0, 10.0, -10.0])
    assert agreement.rms_difference_pct(transistor + [1, -1, 1, -1], transistor) == \
        pytest.approx(10.0)
    assert agreement.rms_difference_pct(2 * transistor, transistor) == pytest.approx(100.0)
    assert agreement.rms_difference_pct(-transistor, transistor) == pytest.approx(200.0)
    assert agreement.rms_difference_pct(transistor, transistor) == 0.0


def test_rms_difference_divides_by_the_transistor():
    assert agreement.rms_difference_pct([20.0, 20.0], [10.0, 10.0]) == pytest.approx(100.0)
    assert agreement.rms_difference_pct([10.0, 10.0], [20.0, 20.0]) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, math.nan], [1.0, 2.0]),
    ([1.0, 2.0], [math.inf, 2.0]),
    ([], []),
    ([1.0, 2.0], [0.0, 0.0]),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_rms_difference_rejects(model, transistor):
    with pytest.raises(ValueError):
        agreement.rms_difference_pct(model, transistor)


def model_frequency(params):
    return Loop(params, band=BAND, vi=VI).frequency()


@pytest.mark.parametrize("first", [30.0, -30.0])
def test_trajectory_starts_at_the_first_error(first):
    params = LoopParams.typical()
    errors = agreement.model_trajectory(params, BAND, VI, model_frequency(params), first)
    assert errors.shape == (agreement.EDGES,)
    assert errors[0] == pytest.approx(first, abs=0.01)


def test_trajectory_steps_at_the_transistor_edge():
    params = LoopParams.typical()
    f_start = model_frequency(params)
    quiet = agreement.model_trajectory(params, BAND, VI, f_start, 0.0, step=0.0)
    stepped = agreement.model_trajectory(params, BAND, VI, f_start, 0.0)
    at = agreement.STEP_AT
    assert np.allclose(stepped[:at], quiet[:at], atol=1e-6)

    # A late reference shows as a positive jump of about the step
    jump = stepped[at] - quiet[at]
    assert 90 < jump < 101


def test_trajectory_follows_the_start_frequency():
    # A ring 0.1 % fast sends its feedback edges early, so ref - fb grows
    params = LoopParams.typical()
    f_model = model_frequency(params)
    base = agreement.model_trajectory(params, BAND, VI, f_model, 0.0, step=0.0)
    fast = agreement.model_trajectory(params, BAND, VI, 1.001 * f_model, 0.0, step=0.0)
    slow = agreement.model_trajectory(params, BAND, VI, 0.999 * f_model, 0.0, step=0.0)
    assert 6 < fast[1] - base[1] < 8.1
    assert -8.1 < slow[1] - base[1] < -6


def test_trajectory_rejects_a_bad_start():
    params = LoopParams.typical()
    with pytest.raises(ValueError):
        agreement.model_trajectory(params, BAND, VI, 0.0, 0.0)
    with pytest.raises(ValueError):
        agreement.model_trajectory(params, BAND, VI, model_frequency(params), 9000.0)


def test_entry_point_rejects_a_short_transistor_run(tmp_path):
    # The comparison needs every edge of the lock run, not only those around the step
    for size in (5, agreement.EDGES, agreement.RUN_EDGES + 1):
        with pytest.raises(agreement.ComparisonError):
            agreement.model_error_pct(tmp_path, 1.2, BAND, None, VI, (VI, 3e9), np.zeros(size))
    assert not (tmp_path / "agreement").exists()


def test_run_edges_hold_the_compared_edges_at_the_end():
    # The step falls on the same edge of the compared window in both forms
    assert agreement.RUN_EDGES - agreement.EDGES == agreement.RUN_STEP_AT - agreement.STEP_AT
    assert agreement.RUN_EDGES - agreement.RUN_STEP_AT == agreement.EDGES - agreement.STEP_AT


def test_trajectory_from_the_start_carries_the_pull_in():
    # From 400 ps off the model is still pulling in over the compared edges, so running it
    # from the start differs from starting it at rest where the window begins
    params = LoopParams.typical()
    f_start = 1.02 * model_frequency(params)
    whole = agreement.model_trajectory(params, BAND, VI, f_start, 400.0,
                                       edges=agreement.RUN_EDGES, step_at=agreement.RUN_STEP_AT)
    assert whole.shape == (agreement.RUN_EDGES,)
    assert whole[0] == pytest.approx(400.0, abs=0.01)
    window = whole[-agreement.EDGES:]
    assert 80 < window[agreement.STEP_AT] - window[agreement.STEP_AT - 1] < 101
    assert abs(window[0]) < 400


COMMAND = "band = 6\nvi_lock = 0.65013\nvi_start = 0.70712\nf_start_ghz = 3.061200\n"


def write_run(folder, command=COMMAND):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(command)
    (folder / "header.spice").write_text("* typical\n.param vdd=1.8\n.param vdd12=1.2\n")
    np.savetxt(folder / "lock_phase_error_ps.txt", np.arange(float(agreement.RUN_EDGES)))


def test_read_run(tmp_path):
    write_run(tmp_path)
    band, vi, start, vdd12, run = agreement.read_run(tmp_path)
    assert (band, vi, vdd12) == (6, pytest.approx(0.65013), pytest.approx(1.2))
    assert start == (pytest.approx(0.70712), pytest.approx(3.0612e9))
    assert run.shape == (agreement.RUN_EDGES,)


@pytest.mark.parametrize("command", [
    COMMAND.replace("band = 6", "band = "),
    COMMAND.replace("vi_lock = 0.65013\n", ""),
    COMMAND.replace("vi_start = 0.70712\n", ""),
    COMMAND.replace("f_start_ghz = 3.061200", "f_start_ghz = fast"),
])
def test_read_run_rejects_a_garbled_run(tmp_path, command):
    write_run(tmp_path, command)
    with pytest.raises(agreement.ComparisonError):
        agreement.read_run(tmp_path)


def test_run_law_needs_every_ring_run(tmp_path):
    with pytest.raises(ValueError):
        agreement.run_law(tmp_path, BAND)
