#!/usr/bin/env python3
import argparse
import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SHOWN_FAILURES = 20


def arguments():
    parser = argparse.ArgumentParser(description="cocotb bench of tp_sequencer on Icarus Verilog")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="build folder, $SIGNOFF_DIR by default")
    parser.add_argument("--chip", type=int, default=1, help="seed of the model chip")
    options = parser.parse_args()
    if not options.folder:
        parser.error("give a build folder or set $SIGNOFF_DIR")
    options.folder = Path(options.folder).resolve()
    inside = options.folder == ROOT or ROOT in options.folder.parents
    if inside and options.folder.relative_to(ROOT).parts[:1] != ("build",):
        parser.error(f"{options.folder} is inside the source tree")
    return options


def reported_tests(path):
    """{test name: passed} from cocotb's xUnit file."""
    results = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        results[case.get("name")] = case.find("failure") is None and case.find("error") is None
    return results


def recorded_checks(path):
    found = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            entry = json.loads(line)
            found[entry["test"]] = entry
    return found


def tally(tests, recorded):
    """(failed checks, checks, messages) over the tests that cocotb reported.

    A test that failed without recording a failed check stopped early, and counts as one.
    """
    failures, performed, messages = 0, 0, []
    for name, passed in tests.items():
        entry = recorded.get(name, {"checks": 0, "failed": []})
        failed = list(entry["failed"])
        if not passed and not failed:
            failed = ["the test stopped before its end"]
        performed += entry["checks"]
        failures += len(failed)
        messages += [f"{name}: {text}" for text in failed]
    return failures, performed, messages


def main():
    options = arguments()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"sequencer_tb: {tool} is not on PATH")

    # the cocotb module and the model are imported in the simulator, which inherits sys.path
    sys.path[:0] = [str(BENCHES), str(ROOT)]
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        sys.exit(f"sequencer_tb: cocotb is not installed ({error}); pip install -r requirements.txt")

    options.folder.mkdir(parents=True, exist_ok=True)
    build = options.folder / "sim_build"
    log = options.folder / "sequencer_tb.log"
    checks = options.folder / "sequencer_checks.jsonl"
    results = options.folder / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "tp_sequencer.sv"], hdl_toplevel="tp_sequencer", build_dir=build,
                     always=True, timescale=("1ns", "1ps"), log_file=options.folder / "build.log")
        runner.test(test_module="sequencer_tests", hdl_toplevel="tp_sequencer", build_dir=build,
                    test_dir=options.folder, results_xml=str(results), log_file=log,
                    extra_env={"SEQUENCER_CHECKS": str(checks), "SEQUENCER_CHIP": str(options.chip)})
    except (Exception, SystemExit) as error:
        print(f"sequencer_tb: the simulation failed ({error!r}); see {log} and {options.folder / 'build.log'}",
              file=sys.stderr)
        return 1

    if not results.is_file():
        print(f"sequencer_tb: cocotb wrote no results; see {log}", file=sys.stderr)
        return 1
    tests = reported_tests(results)
    if not tests:
        print(f"sequencer_tb: cocotb ran no test; see {log}", file=sys.stderr)
        return 1

    failures, performed, messages = tally(tests, recorded_checks(checks))
    for text in messages[:SHOWN_FAILURES]:
        print(f"failed check, {text}")
    if len(messages) > SHOWN_FAILURES:
        print(f"and {len(messages) - SHOWN_FAILURES} more failed checks in {log}")
    print(f"{performed} checks in {len(tests)} tests on model chip {options.chip}")
    print(f"failures = {failures}")

    # failed checks leave the exit status at zero, so that signoff judges the count
    return 0


if __name__ == "__main__":
    sys.exit(main())
