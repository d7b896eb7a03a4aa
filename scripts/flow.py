# ------------------------------------------------------------------
# flow.py
# OpenROAD flow of the sequencer and its figures
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC    = ROOT / "flow" / "tia_seq.sdc"
REPORT = ROOT / "flow" / "report.tcl"

FLOW_FOLDERS = ("logs", "objects", "reports", "results")
NUM_CORES    = "2"
REPORT_KEYS  = ("setup_slow", "hold_slow", "setup_fast", "hold_fast",
                "max_slew", "max_capacitance", "max_fanout", "antenna_nets")
COUNT_KEYS   = ("max_slew", "max_capacitance", "max_fanout", "antenna_nets")
SLACK_BOUND  = 1e6

REPORT_LINE    = re.compile(r"^report (\w+) (\S+)$")
DRC_ENTRY      = re.compile(r"^\s*violation type:", re.IGNORECASE)
DRC_LOG_COUNT  = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------
# ORFS
# ------------------------------------------------------------------

def flow_environment(work):
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env["WORK_HOME"] = str(work)
    env["DESIGN_CONFIG"] = str(CONFIG)
    env["NUM_CORES"] = NUM_CORES
    # Yosys's abc hangs with a long TMPDIR
    env["TMPDIR"] = "/tmp"
    return env


def make(env, work, arguments, log):
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_HOME={env['FLOW_HOME']}",
               f"NUM_CORES={NUM_CORES}", *arguments]
    with open(log, "w") as stream:
        run = subprocess.run(command, cwd=work, env=env, stdout=stream,
                             stderr=subprocess.STDOUT, text=True)
    return run.returncode


def variable(env, work, name):
    log = work / f"print-{name}.log"
    if make(env, work, [f"print-{name}"], log) != 0:
        raise FlowError(f"make print-{name} failed, see {log}")
    for line in log.read_text().splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].strip()
            if value:
                return value
    raise FlowError(f"the flow sets no {name}")


def tail(path, count=30):
    lines = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(lines[-count:])


# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

def route_violations(reports, logs):
    """Detailed-route DRC count, from the report file and the route log."""
    drc_file = reports / "5_route_drc.rpt"
    route_log = logs / "5_2_route.log"
    for path in (drc_file, route_log):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    entries = sum(1 for line in drc_file.read_text().splitlines() if DRC_ENTRY.match(line))
    counts = DRC_LOG_COUNT.findall(route_log.read_text())
    if not counts:
        raise FlowError(f"{route_log} gives no final violation count")
    return max(entries, int(counts[-1]))


def parse_report(text):
    values = {}
    done = False
    for line in text.splitlines():
        if line == "report done":
            done = True
            continue
        if not line.startswith("report "):
            continue
        match = REPORT_LINE.match(line)
        if not match or match.group(1) not in REPORT_KEYS:
            raise FlowError(f"unparsed report line: {line!r}")
        key, value = match.groups()
        if key in values:
            raise FlowError(f"{key} reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{key} is not a number: {value!r}")
        if not math.isfinite(number):
            raise FlowError(f"{key} is {value}")
        if key in COUNT_KEYS and (number < 0 or number != int(number)):
            raise FlowError(f"{key} is not a count: {value!r}")
        if key not in COUNT_KEYS and abs(number) >= SLACK_BOUND:
            raise FlowError(f"{key} = {value}: no constrained path")
        values[key] = number
    if not done:
        raise FlowError("the timing report did not finish")
    missing = [key for key in REPORT_KEYS if key not in values]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")
    return values


def violation_counts(report, drc):
    return {"route_drc": drc, **{key: int(report[key]) for key in COUNT_KEYS}}


def figures(report, drc):
    """Worst slack over both corners and the sum of every violation count."""
    return {
        "setup_slack_ns": min(report["setup_slow"], report["setup_fast"]),
        "hold_slack_ns":  min(report["hold_slow"], report["hold_fast"]),
        "violations":     sum(violation_counts(report, drc).values()),
    }


def final_report(env, work, results):
    env = dict(env)
    env["SEQ_RESULTS"] = str(results)
    env["SEQ_SDC"] = str(SDC)
    env["SLOW_LIB_FILES"] = variable(env, work, "SLOW_LIB_FILES")
    env["FAST_LIB_FILES"] = variable(env, work, "FAST_LIB_FILES")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    log = work / "final_report.log"
    with open(log, "w") as stream:
        run = subprocess.run(["openroad", "-exit", "-no_init", str(REPORT)], cwd=work, env=env,
                             stdout=stream, stderr=subprocess.STDOUT, text=True)
    text = log.read_text()
    if run.returncode != 0 or re.search(r"^Error|\[ERROR|Signal \d+ received", text, re.MULTILINE):
        raise FlowError(f"the final report failed, see {log}\n{tail(log)}")
    return parse_report(text)


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow of tia_seq")
    parser.add_argument("work", nargs="?", type=Path,
                        help="work folder (default $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()

    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    build = ROOT / "build"
    if (work == ROOT or ROOT in work.parents) and not (work == build or build in work.parents):
        raise FlowError(f"the work folder {work} lies in the source tree")
    work.mkdir(parents=True, exist_ok=True)

    # Each run starts clean, because make would keep stale stages
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    env = flow_environment(work)
    if not (Path(env["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {env['FLOW_HOME']}")

    start = time.monotonic()
    log = work / "flow.log"
    if make(env, work, ["finish"], log) != 0:
        raise FlowError(f"the flow failed, see {log}\n{tail(log)}")
    minutes = (time.monotonic() - start) / 60

    stage = Path("sky130hd") / "tia_seq" / "base"
    results = work / "results" / stage
    drc = route_violations(work / "reports" / stage, work / "logs" / stage)
    report = final_report(env, work, results)

    print(f"flow: {minutes:.1f} min in {work}")
    print("slack (ns): " + ", ".join(f"{key} {report[key]:.3f}"
                                     for key in ("setup_slow", "setup_fast", "hold_slow", "hold_fast")))
    print("violations: " + ", ".join(f"{key} {value}" for key, value in violation_counts(report, drc).items()))
    for name, value in figures(report, drc).items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
