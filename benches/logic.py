#!/usr/bin/env python3
"""Control logic bench."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "benches" / "logic"
TOP = "culvr_logic"

# Cases that miss today, still run and reported
KNOWN_MISSES = ["lock_at_largest_offset"]


def read_figure(text, name):
    """The one integer printed as `name = value` in text."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise ValueError(f"{name}: printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"{name}: not a count: {values[0]!r}")
    return int(values[0])


def read_records(path):
    """Case records written by the cocotb module, one JSON object a line."""
    records = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if not isinstance(record, dict):
            raise ValueError(f"{path}:{number}: not a record")
        missing = {"case", "passed", "changes", "stale"} - set(record)
        if missing:
            raise ValueError(f"{path}:{number}: no {', '.join(sorted(missing))}")
        if not all(isinstance(counts, int) for counts in record["changes"]):
            raise ValueError(f"{path}:{number}: counts are not integers")
        records.append(record)
    return records


def read_results(path):
    """Pass or fail of every test case in a cocotb results file."""
    outcome = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        name = case.get("name")
        if not name or name in outcome:
            raise ValueError(f"{path}: test case without a name or named twice")
        outcome[name] = case.find("failure") is None and case.find("error") is None
    if not outcome:
        raise ValueError(f"{path}: no test case")
    return outcome


def summarise(records, outcome, known=()):
    """Failures, cases and largest counts of one run.

    A case fails when its record or the results file says so, or when it left no
    record. A record of a case that the results file does not hold is an error.
    A case in `known` must run and miss with a record, and any other outcome of it
    is a failure.
    """
    by_name = {}
    for record in records:
        if record["case"] in by_name:
            raise ValueError(f"{record['case']}: two records")
        if record["case"] not in outcome:
            raise ValueError(f"{record['case']}: not in the results file")
        by_name[record["case"]] = record

    misses = [name for name, passed in outcome.items()
              if not passed or name not in by_name or not by_name[name]["passed"]]
    listed = [name for name in misses if name in known and name in by_name]
    unlisted = [name for name in misses if name not in listed]
    passing = [name for name in known if name in outcome and name not in misses]
    absent = [name for name in known if name not in outcome]
    fresh = [counts for record in records if not record["stale"] for counts in record["changes"]]
    stale = [counts for record in records if record["stale"] for counts in record["changes"]]
    if not fresh:
        raise ValueError("no change of N was recorded")
    summary = {"failures": len(unlisted) + len(passing) + len(absent), "cases": len(outcome),
               "max_counts": max(fresh), "misses": unlisted, "listed": listed, "passing": passing,
               "absent": absent}
    if stale:
        summary["max_counts_stale"] = max(stale)
    return summary


def run_reset_test(work):
    """Build and run the Icarus reset test, and return its count of unknown outputs."""
    binary = work / "reset_test.vvp"
    sources = [str(CASES / "reset_test.sv")] + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(binary)] + sources,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "reset_build.log").write_text(build.stdout)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stdout}")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=work,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "reset_test.log").write_text(run.stdout)
    for line in run.stdout.splitlines():
        if line.startswith("reset test:"):
            print(line, file=sys.stderr, flush=True)
    if run.returncode != 0:
        raise RuntimeError(f"vvp exited with {run.returncode}")
    return read_figure(run.stdout, "reset_unknown")


def run_cases(work):
    """Run the cocotb cases on Icarus; return the case records and the results file."""
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [str(CASES), str(ROOT)]
    record = work / "cases.jsonl"
    record.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP,
                 build_dir=work / "sim_build", timescale=("1ns", "1ps"), always=True,
                 log_file=work / "cases_build.log")
    results = runner.test(test_module="test_culvr_logic", hdl_toplevel=TOP, test_dir=work,
                          extra_env={"LOGIC_RECORD": str(record)}, seed=1,
                          results_xml=str(work / "results.xml"))
    if not record.exists():
        raise RuntimeError("the cases left no record")
    return read_records(record), read_results(results)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")
    work.mkdir(parents=True, exist_ok=True)

    # Reset test first, it takes seconds
    print("logic: reset test in Icarus", file=sys.stderr, flush=True)
    unknown = run_reset_test(work)

    # Name the runs behind the model's typical parameters
    sys.path.insert(0, str(ROOT))
    from model.loop import LoopParams
    print("logic: loop model from LoopParams.typical(),", " ".join(LoopParams.typical.__doc__.split()),
          file=sys.stderr, flush=True)

    print("logic: cocotb cases in Icarus", file=sys.stderr, flush=True)
    print(f"logic: listed misses: {', '.join(KNOWN_MISSES) or 'none'}", file=sys.stderr, flush=True)
    try:
        records, outcome = run_cases(work)
    except SystemExit as stop:
        raise RuntimeError(f"the simulation stopped with {stop.code}") from None
    summary = summarise(records, outcome, KNOWN_MISSES)

    for record in records:
        state = "pass" if record["passed"] else "miss"
        if record["case"] in KNOWN_MISSES:
            state += " (listed miss)"
        print(f"logic: {record['case']}: {state}: {record.get('detail', '')}", file=sys.stderr)
    for name in summary["misses"]:
        print(f"miss: {name}")
    for name in summary["listed"]:
        print(f"listed miss: {name}")
    for name in summary["passing"]:
        print(f"listed miss passed: {name}")
    for name in summary["absent"]:
        print(f"listed miss not run: {name}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {summary['failures']}")
    print(f"cases = {summary['cases']}")
    print(f"max_counts = {summary['max_counts']}")
    if "max_counts_stale" in summary:
        print(f"max_counts_stale = {summary['max_counts_stale']}")
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, ElementTree.ParseError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
