import argparse
import json
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "pol_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TOOLS = ("make", "yosys", "openroad", "klayout")
KIT_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")


class FlowError(Exception):
    pass


# REPORTS

def corner_slacks(path, corners=CORNERS):
    slacks = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: cannot read {line!r}")
        try:
            slack = float(words[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: slack {words[2]!r} is not a number") from None
        if slack != slack:
            raise FlowError(f"{path}:{number}: slack is not a number")
        key = (words[0], words[1])
        if key in slacks:
            raise FlowError(f"{path}: {words[1]} slack of corner {words[0]} given twice")
        slacks[key] = slack

    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return {check: min(slacks[corner, check] for corner in corners) for check in CHECKS}


def route_violations(path):
    metrics = _metrics(path)
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def drc_items(path):
    try:
        root = ElementTree.fromstring(_read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a KLayout report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database with an items list")
    return len(items.findall("item"))


def _metrics(path):
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


# RUN

def _run(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    return result.returncode


def _tail(log, lines=20):
    return "\n".join(Path(log).read_text(errors="replace").splitlines()[-lines:])


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    log = work / "flow.log"
    status = _run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                   f"WORK_HOME={work}", "finish"], log)
    if status != 0:
        raise FlowError(f"the flow stopped (exit {status}), {log} ends:\n{_tail(log)}")
    flow_seconds = time.monotonic() - start

    # Density is a rule of the whole chip, so it is left to the chip's own DRC.
    results = work / "results" / PLATFORM / DESIGN / "base"
    drc_dir = work / "drc"
    log = work / "drc.log"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    status = _run([python, str(Path(os.environ["PDK_ROOT"]) / KIT_DRC),
                   f"--path={results / '6_final.gds'}", f"--topcell={DESIGN}",
                   f"--run_dir={drc_dir}", "--no_density", "--antenna", "--mp=1"], log)
    database = drc_dir / f"6_final_{DESIGN}_full.lyrdb"
    # The kit's DRC exits 1 both for violations and for a run that broke.
    if status not in (0, 1) or not database.exists():
        raise FlowError(f"the kit's DRC did not finish (exit {status}), {log} ends:\n{_tail(log)}")
    kit_drc = drc_items(database)
    if status == 1 and kit_drc == 0:
        raise FlowError(f"the kit's DRC failed with no violation listed, {log} ends:\n{_tail(log)}")

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    routed = route_violations(logs / "5_2_route.json")
    cells = _metrics(logs / "6_report.json").get("finish__design__instance__count", "unknown")
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "violations": routed + kit_drc,
    }, (f"{cells} cells, {routed} routing and antenna violations, {kit_drc} from the kit's DRC, "
        f"flow {flow_seconds:.0f} s, whole run {time.monotonic() - start:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="pol_seq through the stock OpenROAD flow, with the kit's DRC of its GDS")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    args = parser.parse_args(argv)

    try:
        figures, summary = run_flow(args.work.resolve())
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"seq_flow: {summary}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
