import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "sequencer" / "config.mk"
REPORT_TCL = ROOT / "flow" / "sequencer" / "report.tcl"
SDC = ROOT / "flow" / "sequencer" / "constraint.sdc"
WORK = ROOT / "build" / "seqflow"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


# REPORT READING

def read_route_violations(metrics_path):
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{metrics_path}: {error}")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{metrics_path}: no router violation count")
    return count


def _single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: found {len(found)} times, expected once")
    return found[0]


def read_corner_report(text):
    figures = {}
    for key, label in (("setup", "max"), ("hold", "min")):
        token = _single(rf"^worst slack {label} (\S+)\s*$", text, f"worst slack {label}")
        try:
            value = float(token)
        except ValueError:
            raise ReportError(f"worst slack {label}: '{token}' is not a number")
        if not math.isfinite(value):
            raise ReportError(f"worst slack {label} is {token}: no constrained path")
        figures[key] = value
    figures["unannotated"] = int(_single(r"^unannotated driven nets (\d+)\s*$", text,
                                         "unannotated driven nets"))
    return figures


# FLOW

def flow_environment():
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def make(env, *targets, log=None):
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1", *targets]
    if log is None:
        return subprocess.run(command, cwd=WORK, env=env, capture_output=True, text=True)
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=WORK, env=env, stdout=stream,
                              stderr=subprocess.STDOUT, text=True)


def flow_variables(env, names):
    result = make(env, *(f"print-{name}" for name in names))
    if result.returncode != 0:
        raise ReportError(f"make could not read the flow's variables:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"the flow leaves {', '.join(missing)} empty")
    return values


def tail(path, count=30):
    lines = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(lines[-count:])


def run():
    env = flow_environment()
    if shutil.which("make", path=env.get("PATH")) is None:
        raise ReportError("make is not on the PATH")

    # CLEAN WORK FOLDER
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # STOCK FLOW
    flow_log = WORK / "flow.log"
    print(f"running the flow, log in {flow_log.relative_to(ROOT)}", file=sys.stderr)
    if make(env, "finish", log=flow_log).returncode != 0:
        raise ReportError(f"the flow failed:\n{tail(flow_log)}")
    names = ["RESULTS_DIR", "LOG_DIR", "OPENROAD_EXE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(env, names)
    results = Path(variables["RESULTS_DIR"])
    figures = {"route_violations": read_route_violations(
        Path(variables["LOG_DIR"]) / "5_2_route.json")}

    # CORNER TIMING
    timing = WORK / "timing"
    timing.mkdir()
    for corner in CORNERS:
        libs = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libs) != 1:
            raise ReportError(f"{corner}: expected one Liberty file, got {libs}")
        report = timing / f"{corner}.rpt"
        corner_env = dict(env, SEQFLOW_LIB=libs[0], SEQFLOW_ODB=str(results / "6_final.odb"),
                          SEQFLOW_SDC=str(SDC), SEQFLOW_SPEF=str(results / "6_final.spef"))
        with open(report, "w") as stream:
            session = subprocess.run(
                [variables["OPENROAD_EXE"], "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT_TCL)],
                cwd=timing, env=corner_env, stdout=stream, stderr=subprocess.STDOUT)
        if session.returncode != 0:
            raise ReportError(f"{corner} timing session failed:\n{tail(report)}")
        corner_figures = read_corner_report(report.read_text(errors="replace"))
        if corner_figures["unannotated"]:
            raise ReportError(f"{corner}: {corner_figures['unannotated']} driven nets "
                              f"without parasitics, see {report}")
        figures[f"setup_slack_{corner}_ns"] = corner_figures["setup"]
        figures[f"hold_slack_{corner}_ns"] = corner_figures["hold"]
    return figures


def main():
    try:
        figures = run()
    except ReportError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
