#!/usr/bin/env python3
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "tools" / "flow"
TOOLS = ["make", "yosys", "openroad", "klayout"]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
TYPICAL = "tt_025C_1v80"
FLOW_MINUTES = 25


def fail(message):
    print(f"sequencer_flow: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=40):
    text = path.read_text(errors="replace").splitlines() if path.exists() else []
    return "\n".join(text[-lines:])


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = value.strip()
    return found


def run_flow(run, environment):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run / folder, ignore_errors=True)

    # the flow's lvs target is left out: the sky130hd deck can't read a resistor of the cells' CDL
    command = [
        "make", "-f", f"{environment['FLOW_HOME']}/Makefile",
        f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={run}",
        f"NUM_CORES={environment['NUM_CORES']}", "finish",
    ]
    log = run / "flow.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=run, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"the flow did not finish within {FLOW_MINUTES} minutes, see {log}")
    if result.returncode != 0:
        print(tail(log), file=sys.stderr)
        fail(f"the flow stopped with exit code {result.returncode}, see {log}")


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    try:
        count = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no router violation count in {metrics}: {error}")
    if not isinstance(count, int) or count < 0:
        fail(f"unreadable router violation count {count!r} in {metrics}")
    return count


def timing(run, results, environment, corner, liberty):
    environment = dict(environment, FLOW_LIBERTY=liberty, FLOW_RESULTS=str(results),
                       FLOW_SDC=str(FLOW / "constraint.sdc"))
    log = run / f"timing_{corner}.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")],
                                    cwd=run, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=300)
        except subprocess.TimeoutExpired:
            fail(f"timing at {corner} did not finish, see {log}")
    if result.returncode != 0:
        print(tail(log), file=sys.stderr)
        fail(f"timing at {corner} stopped with exit code {result.returncode}, see {log}")

    found = figures(log.read_text())
    values = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "power_uw"):
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            fail(f"no {name} in {log}")
        if abs(values[name]) > 1e6:
            fail(f"{name} at {corner} is {found[name]}, so no path was timed")
    values["size"] = (found.get("die_um"), found.get("core_um"), found.get("cells"))
    return values


def main():
    if len(sys.argv) > 2:
        fail("usage: sequencer_flow.py [RUN_FOLDER]")
    default = os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")
    run = Path(sys.argv[1] if len(sys.argv) == 2 else default).resolve()
    run.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        fail(f"missing tools: {' '.join(missing)}")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    pdk_root = Path(os.environ["PDK_ROOT"])
    if not (flow_home / "Makefile").is_file():
        fail(f"no flow Makefile in {flow_home}")
    libraries = {corner: pdk_root / LIBERTY.format(name)
                 for corner, name in dict(CORNERS, typical=TYPICAL).items()}
    for path in libraries.values():
        if not path.is_file():
            fail(f"missing Liberty {path}")

    # yosys-abc can hang under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))

    start = time.monotonic()
    run_flow(run, environment)
    design = "sky130hd/tp_sequencer/base"
    results = run / "results" / design
    violations = route_violations(run / "logs" / design)

    # one corner a session, so that each corner's clock latency is its own
    corners = {corner: timing(run, results, environment, corner, str(libraries[corner]))
               for corner in libraries}
    minutes = (time.monotonic() - start) / 60

    die, core, cells = corners["typical"]["size"]
    die, core = (" x ".join(size.split()) for size in (die, core))
    print(f"die {die} um, core {core} um, {cells} cells without taps and fill, {minutes:.1f} min")
    for corner in CORNERS:
        print(f"{corner}: setup {corners[corner]['setup_slack_ns']:.3f} ns, "
              f"hold {corners[corner]['hold_slack_ns']:.3f} ns")
    print(f"setup_slack_ns = {min(corners[c]['setup_slack_ns'] for c in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(corners[c]['hold_slack_ns'] for c in CORNERS):.3f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {corners['typical']['power_uw']:.3f}")


if __name__ == "__main__":
    main()
