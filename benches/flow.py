#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   OpenROAD flow on the controller, checks and slack
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
BUILD = ROOT / "build" / "flow"
FLOW_LIMIT = 2400
STA_LIMIT = 300

DESIGN = "lact_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def call(command, log, limit, environment=None):
    try:
        result = subprocess.run(command, cwd=BUILD, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {limit} s")
    except OSError as error:
        raise FlowError(f"{command[0]} cannot run: {error}")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def last_count(text, pattern, source):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no '{pattern}' in {source}")
    return int(found[-1])


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"no single '{name} = X' line in {source}")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{name} = {found[0]} in {source} is not a timed slack")
    return value


def main():
    try:
        for variable in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(variable):
                raise FlowError(f"{variable} is not set")

        # fresh run folder
        shutil.rmtree(BUILD, ignore_errors=True)
        BUILD.mkdir(parents=True)
        environment = dict(os.environ, TMPDIR="/tmp")
        make = ["make", "-f", os.environ["FLOW_HOME"] + "/Makefile",
                f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={BUILD}"]

        # flow to GDS
        call(make, BUILD / "flow.log", FLOW_LIMIT, environment)
        reports = BUILD / "reports" / PLATFORM / DESIGN / "base"
        results = BUILD / "results" / PLATFORM / DESIGN / "base"
        logs = BUILD / "logs" / PLATFORM / DESIGN / "base"
        needed = [reports / "5_route_drc.rpt", reports / "drt_antennas.log", logs / "5_2_route.log",
                  results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef"]
        for path in needed:
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")

        # router DRC and antenna checks
        # The report lists each marker, the log the router's own final count,
        # and the larger of the two is taken.
        route_log = (logs / "5_2_route.log").read_text()
        drc_markers = len(re.findall(r"^\s*violation type:", (reports / "5_route_drc.rpt").read_text(), re.M))
        drc_count = last_count(route_log, r"Number of violations = (\d+)", logs / "5_2_route.log")
        antenna_pins = last_count(route_log, r"Found (\d+) pin violations", logs / "5_2_route.log")
        violations = max(drc_markers, drc_count) + antenna_pins

        # derated slack, one corner per session
        slack = {}
        for corner in CORNERS:
            printed = call(make + [f"print-{corner.upper()}_LIB_FILES"], BUILD / f"lib_{corner}.log", 120, environment)
            libraries = re.findall(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", printed, re.M)
            if len(libraries) != 1 or not Path(libraries[0]).is_file():
                raise FlowError(f"no single Liberty file for corner {corner}")
            sta_environment = dict(environment, LACT_LIB=libraries[0], LACT_ODB=str(results / "6_final.odb"),
                                   LACT_SDC=str(results / "6_final.sdc"), LACT_SPEF=str(results / "6_final.spef"))
            log = BUILD / f"sta_{corner}.log"
            output = call(["openroad", "-exit", "-no_init", "-no_splash", str(STA_SCRIPT)], log, STA_LIMIT, sta_environment)
            if re.search(r"^\[?(ERROR|Error)", output, re.M):
                raise FlowError(f"OpenSTA reported an error, see {log}")
            slack[corner] = min(figure(output, "setup_ns", log), figure(output, "hold_ns", log))
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
