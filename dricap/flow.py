"""Stock OpenROAD flow on the SAR, then its slack at the slow and fast corners with a 5% derate."""

import json
import os
import re
import shutil
import subprocess
import sys

from dricap.setup import ROOT

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
WORK = ROOT / "build" / "flow"
TIME_LIMIT = 1800
# a make above this one (make -j3 test) hands its job server and output sync down in these; the
# stock flow is not safe in parallel and raced its own floorplan step under them
CALLER_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "MAKEOVERRIDES", "GNUMAKEFLAGS")


def flow_environment(environ):
    """The environment for the flow's make: the caller's, with TMPDIR set and no make flags of
    a make that runs this command."""
    environment = {name: value for name, value in environ.items() if name not in CALLER_MAKE}
    environment["TMPDIR"] = "/tmp"
    return environment


def run_flow(environment):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    cores = str(min(4, os.cpu_count() or 1))
    command = ["make", "-f", f"{environment['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"DRICAP_ROOT={ROOT}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    with open(WORK / "flow.log", "w") as log:
        subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT,
                       check=True, timeout=TIME_LIMIT)


def slack(environment):
    results = WORK / "results" / "sky130hd" / "sar" / "base"
    pdk = environment["PDK_ROOT"]
    found = {}
    for corner, library in (("slow", SLOW), ("fast", FAST)):
        settings = dict(environment, LIB=f"{pdk}/{LIBRARY}/{library}", RESULTS=str(results),
                        SDC=str(ROOT / "flow" / "sar.sdc"))
        output = subprocess.run(["openroad", "-exit", "-no_splash", str(ROOT / "flow" / "slack.tcl")],
                                env=settings, capture_output=True, text=True, check=True,
                                timeout=600).stdout
        for kind, value in re.findall(r"^slack (setup|hold) (\S+)$", output, re.MULTILINE):
            found[(corner, kind)] = float(value)
    if len(found) != 4:
        raise ValueError("openroad did not report setup and hold slack at both corners")
    return found


def violations():
    metrics = WORK / "logs" / "sky130hd" / "sar" / "base" / "5_2_route.json"
    data = json.loads(metrics.read_text())
    names = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"route metrics lack {', '.join(missing)}")
    return sum(int(data[name]) for name in names)


def main():
    environment = flow_environment(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if name not in environment:
            sys.exit(f"flow: {name} is not set")
    try:
        run_flow(environment)
        found = slack(environment)
        count = violations()
    except (OSError, subprocess.SubprocessError, ValueError) as error:
        sys.exit(f"flow: {error}")
    for (corner, kind), value in sorted(found.items()):
        print(f"{kind} slack at {corner} is {value:.3f} ns")
    print(f"setup_slack_ns = {min(found[(c, 'setup')] for c in ('slow', 'fast')):.3f}")
    print(f"hold_slack_ns = {min(found[(c, 'hold')] for c in ('slow', 'fast')):.3f}")
    print(f"route_violations = {count}")


if __name__ == "__main__":
    main()
