"""Logic bench reduction tests."""

import ast
import importlib.util
import json
import pathlib

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"

spec = importlib.util.spec_from_file_location("logic_bench", BENCHES / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


cases_spec = importlib.util.spec_from_file_location("logic_cases", BENCHES / "logic" / "test_culvr_logic.py")
cases = importlib.util.module_from_spec(cases_spec)
cases_spec.loader.exec_module(cases)


def record(case, passed=True, changes=(1,), stale=False):
    return {"case": case, "passed": passed, "changes": list(changes), "stale": stale, "detail": ""}


def test_read_figure_finds_the_count():
    text = "reset test: cycle 0\nreset_unknown = 3\n"
    assert logic.read_figure(text, "reset_unknown") == 3
    assert logic.read_figure("reset_unknown = 0\n", "reset_unknown") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset test: done\n",
    "reset_unknown = x\n",
    "reset_unknown = -1\n",
    "reset_unknown = 1\nreset_unknown = 0\n",
    "reset_unknown_bits = 0\n",
])
def test_read_figure_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        logic.read_figure(text, "reset_unknown")


def test_summary_counts_a_failed_case_as_a_miss():
    records = [record("cold_start"), record("dead_ring", passed=False)]
    outcome = {"cold_start": True, "dead_ring": False}
    summary = logic.summarise(records, outcome)
    assert summary["failures"] == 1
    assert summary["cases"] == 2
    assert summary["misses"] == ["dead_ring"]


def test_summary_takes_the_worst_count_in_either_order():
    outcome = {"a": True, "b": True}
    first = logic.summarise([record("a", changes=(1, 3)), record("b", changes=(2,))], outcome)
    second = logic.summarise([record("a", changes=(2,)), record("b", changes=(3, 1))], outcome)
    assert first["max_counts"] == 3
    assert second["max_counts"] == 3


def test_summary_keeps_stale_counts_apart():
    outcome = {"fresh": True, "stale": True}
    summary = logic.summarise([record("fresh", changes=(2, 1)), record("stale", changes=(6,), stale=True)],
                              outcome)
    assert summary["max_counts"] == 2
    assert summary["max_counts_stale"] == 6


def test_summary_fails_a_case_that_left_no_record():
    summary = logic.summarise([record("a")], {"a": True, "b": True})
    assert summary["failures"] == 1 and summary["misses"] == ["b"]


def test_summary_fails_a_case_that_the_results_file_fails():
    summary = logic.summarise([record("a")], {"a": False})
    assert summary["failures"] == 1


def test_summary_accepts_a_listed_miss():
    records = [record("cold_start"), record("offset", passed=False)]
    summary = logic.summarise(records, {"cold_start": True, "offset": False}, known=["offset"])
    assert summary["failures"] == 0
    assert summary["listed"] == ["offset"] and summary["misses"] == []
    assert summary["cases"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_summary_still_fails_an_unlisted_miss_beside_a_listed_one(order):
    records = [record("cold_start"), record("offset", passed=False), record("dead_ring", passed=False)]
    outcome = {"cold_start": True, "offset": False, "dead_ring": False}
    summary = logic.summarise(records[::order], outcome, known=["offset"])
    assert summary["failures"] == 1
    assert summary["misses"] == ["dead_ring"] and summary["listed"] == ["offset"]


def test_summary_fails_a_listed_miss_that_passes():
    summary = logic.summarise([record("cold_start"), record("offset")], {"cold_start": True, "offset": True},
                              known=["offset"])
    assert summary["failures"] == 1
    assert summary["passing"] == ["offset"] and summary["listed"] == []


def test_summary_fails_a_listed_miss_that_did_not_run():
    summary = logic.summarise([record("cold_start")], {"cold_start": True}, known=["offset"])
    assert summary["failures"] == 1
    assert summary["absent"] == ["offset"]


def test_summary_fails_a_listed_miss_that_left_no_record():
    summary = logic.summarise([record("cold_start")], {"cold_start": True, "offset": False}, known=["offset"])
    assert summary["failures"] == 1
    assert summary["misses"] == ["offset"] and summary["listed"] == []


def test_listed_misses_are_cases_of_the_bench():
    tree = ast.parse((BENCHES / "logic" / "test_culvr_logic.py").read_text())
    cases = {node.name for node in ast.walk(tree) if isinstance(node, ast.AsyncFunctionDef)
             and any("cocotb.test" in ast.unparse(decorator) for decorator in node.decorator_list)}
    assert "cold_start" in cases
    assert logic.KNOWN_MISSES and set(logic.KNOWN_MISSES) <= cases
    assert len(set(logic.KNOWN_MISSES)) == len(logic.KNOWN_MISSES)


@pytest.mark.parametrize("records, outcome", [
    ([record("a"), record("a")], {"a": True}),
    ([record("a"), record("b")], {"a": True}),
    ([record("a", changes=())], {"a": True}),
])
def test_summary_rejects_inconsistent_records(records, outcome):
    with pytest.raises(ValueError):
        logic.summarise(records, outcome)


def test_read_records_round_trip(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(json.dumps(record("a", changes=(2, 1))) + "\n")
    assert logic.read_records(path)[0]["changes"] == [2, 1]


@pytest.mark.parametrize("line", [
    "{not json",
    json.dumps({"case": "a", "passed": True, "stale": False}),
    json.dumps({"case": "a", "passed": True, "changes": [1.5], "stale": False}),
    json.dumps([1, 2]),
])
def test_read_records_rejects_garbled_lines(tmp_path, line):
    path = tmp_path / "cases.jsonl"
    path.write_text(line + "\n")
    with pytest.raises(ValueError):
        logic.read_records(path)


def test_read_records_missing_file(tmp_path):
    with pytest.raises(OSError):
        logic.read_records(tmp_path / "none.jsonl")


def test_read_results_reads_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure message="x"/></testcase></testsuite></testsuites>')
    assert logic.read_results(path) == {"a": True, "b": False}


@pytest.mark.parametrize("text", [
    "<testsuites><testsuite/></testsuites>",
    '<testsuites><testsuite><testcase name="a"/><testcase name="a"/></testsuite></testsuites>',
])
def test_read_results_rejects_empty_or_doubled(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic.read_results(path)


def hold_history(closed=10, span=100, rises=(40, 90), falls=(70,)):
    lock, history = 0, []
    for cycle in range(closed, closed + span):
        lock = 1 if cycle in rises else 0 if cycle in falls else lock
        history.append({"cycle": cycle, "lock": lock})
    return [{"cycle": cycle, "lock": 0} for cycle in range(closed)] + history


def hold_errors(closed=10, span=100):
    errors = {closed + 5: 45e-12, closed + 6: -50e-12, closed + 20: 60e-12, closed + 30: 43e-12,
              closed + 31: -43e-12}
    return [(cycle, errors.get(cycle, 0.0)) for cycle in range(closed + 1, closed + span)]


def test_hold_figures_reads_lock_edges_and_flags():
    figures = cases.hold_figures(hold_history(), hold_errors(), 10, 100, 43.75e-12)
    assert figures["rises"] == [40, 90]
    assert figures["falls"] == [70]
    assert figures["compared"] == 99
    assert figures["flagged"] == pytest.approx(3 / 99)
    assert figures["longest"] == 99 - 20


def test_hold_figures_flags_a_lead_and_a_lag_alike():
    lag = cases.hold_figures(hold_history(), [(cycle, 50e-12) for cycle in range(11, 110)], 10, 100, 43.75e-12)
    lead = cases.hold_figures(hold_history(), [(cycle, -50e-12) for cycle in range(11, 110)], 10, 100, 43.75e-12)
    assert lag["flagged"] == lead["flagged"] == 1
    assert lag["longest"] == lead["longest"] == 0


@pytest.mark.parametrize("history, errors", [
    (hold_history()[:-1], hold_errors()),
    ([snapshot for snapshot in hold_history() if snapshot["cycle"] != 50], hold_errors()),
    (hold_history(), hold_errors()[:-1]),
    (hold_history(), hold_errors()[:5] + [(16, float("nan"))] + hold_errors()[6:]),
])
def test_hold_figures_rejects_missing_or_garbled(history, errors):
    with pytest.raises(cases.CaseFailure):
        cases.hold_figures(history, errors, 10, 100, 43.75e-12)
