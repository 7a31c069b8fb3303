#!/usr/bin/env python3
import json
import os
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
CASES = ROOT / "tests" / "cases" / "controller_cases.json"
SOURCES = [HERE / "controller_harness.sv", ROOT / "rtl" / "controller.sv"]
TOP = "controller_harness"


def results_of(path):
    """Outcome of every test case in a cocotb results file, by test name."""
    outcomes = {}
    for testcase in ElementTree.parse(path).getroot().iter("testcase"):
        name = testcase.get("name")
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            outcomes[name] = "failed"
        elif testcase.find("skipped") is not None:
            outcomes[name] = "skipped"
        else:
            outcomes[name] = "passed"
    return outcomes


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller" / "cocotb")
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    names = [case["name"] for case in json.loads(CASES.read_text())["cases"]]

    from cocotb_tools.runner import get_runner

    started = time.monotonic()
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=work / "sim_build",
                     timescale=("1ns", "100ps"), always=True, log_file=work / "build.log")
        runner.test(test_module="controller_checks", hdl_toplevel=TOP, build_dir=work / "sim_build",
                    test_dir=work, results_xml=str(results), log_file=work / "sim.log",
                    extra_env={"PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT)]),
                               "CONTROLLER_CASES": str(CASES)})
    except (Exception, SystemExit) as error:
        print(f"controller bench: the simulation did not finish ({error!r}), see {work}", file=sys.stderr)
        return 1
    if not results.is_file():
        print(f"controller bench: no results file in {work}", file=sys.stderr)
        return 1
    try:
        outcomes = results_of(results)
    except ElementTree.ParseError as error:
        print(f"controller bench: results file unreadable ({error})", file=sys.stderr)
        return 1

    failures = 0
    tests = {f"wake/case={name}": name for name in names}
    for test in tests:
        outcome = outcomes.pop(test, "not run")
        if outcome != "passed":
            failures += 1
        print(f"case {tests[test]}: {outcome}")
    for test, outcome in outcomes.items():
        if outcome != "passed":
            failures += 1
        print(f"test {test}: {outcome}")
    print(f"{len(names)} cases in {time.monotonic() - started:.1f} s, misses listed in {work / 'sim.log'}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
