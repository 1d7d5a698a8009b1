import argparse
import csv
import hashlib
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.steps import MAX_SMALL, overshoot  # noqa: E402
from measure.waveform import EDGE_THRESHOLD, WaveformError, edges, load  # noqa: E402

PROJECT_CONFIG = ROOT / "signoff" / "wisp_column.toml"
WORK = ROOT / "build" / "light_load"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
LOADS_PF = [1, 3, 10, 20, 30]
STEPS_LOAD_PF = 30
LEVELS = [("0.1", lambda vdd: 0.1), ("vdd/2", lambda vdd: vdd / 2), ("vdd-0.1", lambda vdd: vdd - 0.1)]
PARALLEL = 2  # simulations at once, each signoff sim on one core

SOURCES = ["netlist", "benches", "measure", "layout"]  # copied with the configuration files

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})")
ROW = re.compile(
    rf"row (?P<row>[^,]+), (?P<status>[^:]+?)(?: on the (?P<netlist>\S+))?: (?P<value>{NUMBER})"
    rf"(?: (?P<unit>[^\s(]+))? \(at (?P<bound>most|least) (?P<limit>{NUMBER})\) "
    rf"at (?P<corner>\S+)(?: (?P<at>[^;]+))?(?:; .*)?")
UNMEASURED = re.compile(r"row (?P<row>[^,]+), not measured: .*?(?:: at \S+(?: (?P<at>[^,:]+))?, .*)?")
SUMMARY = re.compile(r"Not a sign-off\. (?P<view>.+?); runs in \S+")


# CONFIGURATION

def configuration(path):
    # signoff adds up included files, so corners, benches and rows are collected down the chain
    merged = {"corner": {}, "bench": {}, "spec": {}, "files": []}
    while path is not None:
        path = (ROOT / path).resolve()
        if path in merged["files"]:
            raise SystemExit(f"{path} includes itself")
        merged["files"].append(path)
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for key in ("corner", "bench", "spec"):
            for entry in table.get(key, []):
                merged[key][entry["name"]] = entry
        path = table.get("include")
    return merged


def snapshot(config, tree):
    # Every simulation of a record runs in a copy of the project taken at its start. The netlist
    # and benches are edited while a sweep runs, and one record must not mix two circuits.
    project = configuration(config)
    shutil.rmtree(tree, ignore_errors=True)
    for name in SOURCES:
        shutil.copytree(ROOT / name, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
    for path in project["files"]:
        target = tree / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)

    # the drawn buffer is built in the copy, from the kit cells already generated, and the pair's
    # benches take the sequencer's netlist as made by make logic
    if (ROOT / "build" / "pcells").is_dir():
        shutil.copytree(ROOT / "build" / "pcells", tree / "build" / "pcells")
    if (ROOT / "build" / "logic").is_dir():
        shutil.copytree(ROOT / "build" / "logic", tree / "build" / "logic")
    subprocess.run([sys.executable, "layout/wisp_column.py", "build/gds/wisp_column.gds"], cwd=tree,
                   check=True)
    return project, digest(tree, SOURCES)


def digest(root, names):
    hasher = hashlib.sha256()
    for name in names:
        for path in sorted((root / name).rglob("*")):
            if path.is_file():
                hasher.update(str(path.relative_to(root)).encode())
                hasher.update(path.read_bytes())
    return hasher.hexdigest()[:12]


# SIGNOFF SIM

@dataclass
class Run:
    bench: str
    corner: str
    figures: list = field(default_factory=list)  # (at, name, value)
    rows: list = field(default_factory=list)  # dicts of ROW's groups
    errors: list = field(default_factory=list)  # (at, message)
    unmeasured: list = field(default_factory=list)  # (row, at, message)
    notes: list = field(default_factory=list)
    view: str = ""

    @property
    def failed(self):
        return bool(self.errors or self.unmeasured) or not self.figures

    def figure(self, name):
        values = [value for _, known, value in self.figures if known == name]
        return values[0] if len(values) == 1 else None

    def error(self):
        if self.errors:
            return "; ".join(message for _, message in self.errors)
        if self.unmeasured:
            return "; ".join(f"row {row} not measured" for row, _, _ in self.unmeasured)
        return "no figure printed"

    def describe(self):
        if self.failed:
            return f"failed, {self.error()}"
        return ", ".join(f"{name}={value:g}" + (f" ({at})" if at else "") for at, name, value in self.figures)


def simulate(tree, config, bench, corner, out, options=()):
    command = ["signoff", "sim", str(config.relative_to(tree)), bench, "--corner", corner,
               "-j", "1", "--out", str(out), *options]
    run = Run(bench, corner)
    try:
        result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    except OSError as error:
        run.errors.append(("", f"signoff sim did not start: {error}"))
        return run
    parse(run, result.stdout)

    # exit 1 also stands for a missed row, which is a result; 2 is a configuration error
    if result.returncode not in (0, 1):
        run.errors.append(("", f"signoff exited {result.returncode}: {last_line(result)}"))
    elif result.returncode == 1 and not run.errors and not any(
            row["status"] == "missed" for row in run.rows):
        run.errors.append(("", f"signoff exited 1 with no missed row: {last_line(result)}"))
    return run


def last_line(result):
    lines = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()
    return lines[-1]


def parse(run, output):
    prefix = f"{run.bench} {run.corner}"
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("note:"):
            run.notes.append(line.removeprefix("note:").strip())
            continue
        match = SUMMARY.fullmatch(line)
        if match:
            run.view = match["view"]
            continue
        match = ROW.fullmatch(line)
        if match:
            run.rows.append(match.groupdict())
            continue
        match = UNMEASURED.fullmatch(line)
        if match:
            run.unmeasured.append((match["row"], match["at"] or "", line.partition(": ")[2]))
            continue
        if line.startswith(f"{prefix}:") or line.startswith(f"{prefix} "):
            head, _, text = line.partition(": ")
            at = head[len(prefix):].strip()
            pairs = [FIGURE.fullmatch(part) for part in text.split(", ")]
            if text and all(pairs):
                run.figures += [(at, pair[1], float(pair[2])) for pair in pairs]
            else:
                run.errors.append((at, text or "empty result"))
            continue
        # a line that is not understood is never taken as a pass
        run.errors.append(("", f"unparsed: {line}"))


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        for future in futures:
            run = future.result()
            print(f"{run.bench} {run.corner}: {run.describe()}", flush=True)
            yield run


def views(runs):
    kinds, cells = [], []
    for run in runs:
        kind, _, names = run.view.partition(" of ")
        kinds += [kind.lower()] if kind and kind.lower() not in kinds else []
        cells += [name for name in names.split(", ") if name and name not in cells]
    if not kinds:
        return "netlist that no run printed"
    return " and ".join(kinds) + (f" of {', '.join(cells)}" if cells else "")


def write_csv(path, comments, names, rows):
    with open(path, "w", newline="") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


# STEPS

def step_overshoots(folder, vdd):
    records = list(Path(folder).glob("spec/steps/*/steps.txt"))
    if len(records) != 1:
        raise WaveformError(f"expected one steps.txt under {folder}/spec/steps, found {len(records)}")
    data = load(records[0], ["v(dac)", "v(vout)"])

    found = {}
    for edge in edges(data["time"], data["v(dac)"]):
        if abs(edge.step) > MAX_SMALL:
            continue
        labels = [label for label, level in LEVELS
                  if min(abs(edge.before - level(vdd)), abs(edge.after - level(vdd))) < EDGE_THRESHOLD]
        if len(labels) != 1:
            raise WaveformError(f"step {edge.before:g} V to {edge.after:g} V at {edge.time:g} s "
                                f"is at none or several of the levels at VDD {vdd:g} V")
        key = (labels[0], "up" if edge.rising else "down")
        if key in found:
            raise WaveformError(f"two {key[1]} steps at {key[0]}")
        found[key] = overshoot(data["time"], data["v(vout)"], edge)

    expected = [(label, direction) for label, _ in LEVELS for direction in ("up", "down")]
    missing = [f"{direction} at {label}" for label, direction in expected if (label, direction) not in found]
    if missing:
        raise WaveformError(f"no step {', '.join(missing)} in {records[0]}")
    return [(label, direction, found[(label, direction)]) for label, direction in expected]


# RECORDS

def minimum_stable(loads):
    smallest = "none"
    for load_pf, stable in sorted(loads, reverse=True):
        if not stable:
            break
        smallest = load_pf
    return smallest


def main():
    parser = argparse.ArgumentParser(description="Minimum stable load and per-step overshoot into 30 pF")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--loads", nargs="+", type=int, default=LOADS_PF, metavar="PF")
    parser.add_argument("--stable-out", default=str(ROOT / "runs" / "stable_load.csv"))
    parser.add_argument("--steps-out", default=str(ROOT / "runs" / "overshoot_steps.csv"))
    args = parser.parse_args()

    tree = WORK / "tree"
    project, label = snapshot(PROJECT_CONFIG, tree)
    unknown = [corner for corner in args.corners if corner not in project["corner"]]
    if unknown:
        raise SystemExit(f"light_load: no corner {', '.join(unknown)} in {PROJECT_CONFIG.relative_to(ROOT)}")
    if "steps" not in project["bench"]:
        raise SystemExit(f"light_load: no steps bench in {PROJECT_CONFIG.relative_to(ROOT)}")
    limits = [row["max"] for row in project["spec"].values() if row["figure"] == "steps.ring_mv"]
    if len(limits) != 1:
        raise SystemExit(f"light_load: expected one row on steps.ring_mv, found {len(limits)}")
    ring_max_mv = limits[0]

    # the project's configuration under its own name
    config = tree / "light_load.toml"
    config.write_text(f'name = "light_load"\ninclude = "{PROJECT_CONFIG.relative_to(ROOT)}"\n')

    # slowest first: the light loads oscillate and take the longest
    keys = [(corner, load_pf) for load_pf in sorted(args.loads) for corner in args.corners]
    folders = {(corner, load_pf): WORK / f"{corner}_cload_{load_pf}p" for corner, load_pf in keys}
    jobs = [(tree, config, "steps", corner, folders[(corner, load_pf)], ["--at", f"cload={load_pf}p"])
            for corner, load_pf in keys]
    runs = dict(zip(keys, run_all(jobs)))

    # STABLE LOAD
    stable_rows, summary = [], {}
    for corner in args.corners:
        loads = []
        for load_pf in sorted(args.loads):
            run = runs[(corner, load_pf)]
            overshoot_pct, ring_mv = run.figure("overshoot_pct"), run.figure("ring_mv")
            failed = run.failed or overshoot_pct is None or ring_mv is None
            stable = not failed and ring_mv <= ring_max_mv
            loads.append((load_pf, stable))
            stable_rows.append({
                "corner": corner, "cload_pf": load_pf,
                "overshoot_pct": "" if failed else overshoot_pct,
                "ring_mv": "" if failed else ring_mv,
                "stable": "yes" if stable else "no",
                "error": run.error() if failed else ""})
        summary[corner] = minimum_stable(loads)
    for corner in args.corners:
        stable_rows.append({"corner": corner, "cload_pf": summary[corner], "overshoot_pct": "",
                            "ring_mv": "", "stable": "minimum", "error": ""})

    # STEPS AT 30 PF
    step_rows = []
    for corner in args.corners:
        run = runs.get((corner, STEPS_LOAD_PF))
        if run is None:
            continue
        vdd = project["corner"][corner]["vdd"]
        try:
            if run.failed:
                raise WaveformError(run.error())
            for level, direction, value in step_overshoots(folders[(corner, STEPS_LOAD_PF)], vdd):
                step_rows.append({"corner": corner, "level": level, "direction": direction,
                                  "overshoot_pct": round(value, 2), "error": ""})
        except WaveformError as error:
            for level, _ in LEVELS:
                for direction in ("up", "down"):
                    step_rows.append({"corner": corner, "level": level, "direction": direction,
                                      "overshoot_pct": "", "error": str(error)})

    ran = (f"signoff sim steps, {PROJECT_CONFIG.relative_to(ROOT)} as light_load, "
           f"on the {views(runs.values())}; copy of netlist, benches and measure at digest {label}")
    write_csv(args.stable_out,
              [f"written by runs/light_load.py (make loads) from {ran}",
               f"stable: ring_mv at most {ring_max_mv:g} mV; a minimum row gives the smallest load "
               "from which every larger load listed is stable"],
              ["corner", "cload_pf", "overshoot_pct", "ring_mv", "stable", "error"], stable_rows)
    if step_rows:
        write_csv(args.steps_out,
                  [f"written by runs/light_load.py (make loads) from {ran}",
                   f"20 mV steps into {STEPS_LOAD_PF} pF, measure.steps.overshoot on each"],
                  ["corner", "level", "direction", "overshoot_pct", "error"], step_rows)

    for corner in args.corners:
        print(f"{corner}: stable from {summary[corner]} pF")
    failed = [run for run in runs.values() if run.failed]
    failed_steps = [row for row in step_rows if row["error"]]
    if failed or failed_steps:
        raise SystemExit(f"light_load: {len(failed)} runs failed, {len(failed_steps)} steps not measured; "
                         "recorded as such")


if __name__ == "__main__":
    main()
