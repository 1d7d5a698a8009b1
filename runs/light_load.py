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

from measure import gates as gate_currents  # noqa: E402
from measure.steps import (FINAL_WINDOW, GATE_BAND, deviation_mv, drift_mv, final_level,  # noqa: E402
                           gate_rest_us, overshoot, peak_mv, small_steps)
from measure.waveform import EDGE_THRESHOLD, WaveformError, load  # noqa: E402

PROJECT_CONFIG = ROOT / "signoff" / "wisp_column.toml"
PROBE_CONFIG = ROOT / "runs" / "gate_probe.toml"
WORK = ROOT / "build" / "light_load"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
LOADS_PF = [1, 3, 10, 20, 30]
STEPS_LOAD_PF = 30
IREFS_UA = [1, 2]  # the deck's own IREF and the reference case of twice every current
LEVELS = [("0.1", lambda vdd: 0.1), ("vdd/2", lambda vdd: vdd / 2), ("vdd-0.1", lambda vdd: vdd - 0.1)]
DIRECTIONS = ["up", "down"]
GATE_AT = 2e-6
SUPPLY_RATIO = (1.5, 3.0)  # initial supply at 2 uA over 1 uA, above 2 where the outputs conduct at rest
REFERENCE_TOLERANCE = 0.1
OVERSHOOT_MATCH = 0.01  # percentage points between gate_steps and steps
PARALLEL = 4  # simulations at once, each signoff sim on one core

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

    # configurations, and decks that live beside them in runs/
    decks = [ROOT / bench["deck"] for bench in project["bench"].values() if "deck" in bench]
    decks = [path for path in decks if path.relative_to(ROOT).parts[0] not in SOURCES]
    for path in project["files"] + decks:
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
    return project, digest(tree, SOURCES, sorted(path.relative_to(ROOT) for path in decks))


def digest(root, names, files=()):
    hasher = hashlib.sha256()
    paths = [path for name in names for path in sorted((root / name).rglob("*")) if path.is_file()]
    for path in paths + [root / name for name in files]:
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


def run_all(jobs, parallel=PARALLEL):
    with ThreadPoolExecutor(max_workers=parallel) as pool:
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


# RECORDS OF A RUN

def rounded(value, digits):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return round(value, digits) + 0.0


def record_file(folder, bench, name):
    found = list(Path(folder).glob(f"spec/{bench}/*/{name}"))
    if len(found) != 1:
        raise WaveformError(f"expected one {name} under {folder}/spec/{bench}, found {len(found)}")
    return found[0]


def extracted_record(folder, bench, name):
    # a record of the extracted layout, refused when the run simulated anything else
    cells = record_file(folder, bench, "cells.spice").read_text()
    if "extracted by Magic" not in "".join(cells.splitlines(keepends=True)[:3]):
        raise WaveformError(f"{folder} did not simulate the extracted layout")
    return record_file(folder, bench, name)


def check_printed(run, figures, tolerance):
    # what the post script printed must be what the record holds
    for name, value in figures:
        printed = run.figure(name)
        if printed is None or abs(printed - value) > tolerance:
            raise WaveformError(f"the post script printed {name} {printed}, the record holds {value:g}")


def deck_iref(folder, bench):
    # signoff appends its parameters after the deck's own .param lines, and the last one holds
    deck = record_file(folder, bench, "run.sp").read_text().lower()
    values = re.findall(r"^\.param\s+iref\s*=\s*(\S+)", deck, flags=re.MULTILINE)
    if not values:
        raise WaveformError(f"no .param iref in the deck of {folder}")
    return values[-1]


def initial_supply(folder, bench):
    log = record_file(folder, bench, "run.log").read_text()
    _, found, table = log.partition("Initial Transient Solution")
    match = re.search(rf"^vdd#branch\s+({NUMBER})\s*$", table, flags=re.MULTILINE)
    if not found or not match:
        raise WaveformError(f"no supply current in the initial solution of {folder}")
    return -float(match[1])


def check_iref(folders, bench, iref_ua):
    # the parameter must be the run's, and a doubled IREF must about double the supply
    for value, folder in folders.items():
        if deck_iref(folder, bench) != f"{value}u":
            raise WaveformError(f"{folder} ran with iref {deck_iref(folder, bench)}, not {value}u")
    ratio = initial_supply(folders[iref_ua], bench) / initial_supply(folders[1], bench)
    if not SUPPLY_RATIO[0] <= ratio <= SUPPLY_RATIO[1]:
        raise WaveformError(f"supply current at iref {iref_ua}u is {ratio:.3g} times that at 1u")
    return ratio


# STEPS

def labelled_steps(time, src, vdd):
    found = {}
    for edge in small_steps(time, src):
        labels = [label for label, level in LEVELS
                  if min(abs(edge.before - level(vdd)), abs(edge.after - level(vdd))) < EDGE_THRESHOLD]
        if len(labels) != 1:
            raise WaveformError(f"step {edge.before:g} V to {edge.after:g} V at {edge.time:g} s "
                                f"is at none or several of the levels at VDD {vdd:g} V")
        key = (labels[0], "up" if edge.rising else "down")
        if key in found:
            raise WaveformError(f"two {key[1]} steps at {key[0]}")
        found[key] = edge

    expected = [(label, direction) for label, _ in LEVELS for direction in DIRECTIONS]
    missing = [f"{direction} at {label}" for label, direction in expected if (label, direction) not in found]
    if missing:
        raise WaveformError(f"no step {', '.join(missing)}")
    return [(label, direction, found[(label, direction)]) for label, direction in expected]


def output_steps(folder, vdd):
    data = load(record_file(folder, "steps", "steps.txt"), ["v(dac)", "v(vout)"])
    time, vout = data["time"], data["v(vout)"]
    return [{"level": label, "direction": direction,
             "overshoot_pct": rounded(overshoot(time, vout, edge), 2),
             "peak_mv": rounded(peak_mv(time, vout, edge), 3),
             "drift_mv": rounded(drift_mv(time, vout, edge), 3)}
            for label, direction, edge in labelled_steps(time, data["v(dac)"], vdd)]


def gate_steps(folder, vdd):
    columns = ["v(dac)", "v(vout)", "v(xdut.gp)", "v(xdut.gn)"]
    data = load(record_file(folder, "gate_steps", "gate_steps.txt"), columns)
    time = data["time"]
    rows = []
    for label, direction, edge in labelled_steps(time, data["v(dac)"], vdd):
        row = {"level": label, "direction": direction}
        for name in ("gp", "gn"):
            gate = data[f"v(xdut.{name})"]
            row[f"{name}_rest_v"] = rounded(final_level(time, gate, edge), 4)
            row[f"{name}_return_us"] = rounded(gate_rest_us(time, gate, edge), 3)
            row[f"{name}_at_2us_mv"] = rounded(deviation_mv(time, gate, edge, GATE_AT), 1)
        row["overshoot_pct"] = rounded(overshoot(time, data["v(vout)"], edge), 2)
        rows.append(row)
    return rows


def gate_rest(folder, vdd):
    columns = ["v(dac)"] + gate_currents.COLUMNS
    data = load(record_file(folder, "gate_rest", "gate_rest.txt"), columns)
    time = data["time"]
    currents = {name: data[name] for name in gate_currents.COLUMNS}
    rows = []
    for label, direction, edge in labelled_steps(time, data["v(dac)"], vdd):
        figures = gate_currents.gate_rest(time, currents, edge)
        rows.append({"level": label, "direction": direction,
                     **{name: rounded(value, 3) for name, value in figures.items()}})
    return rows


def per_step(rows_of, corner, iref_ua, names):
    # one row per step, or six rows that carry the error
    try:
        rows = rows_of()
        error = ""
    except WaveformError as problem:
        rows = [{"level": label, "direction": direction} for label, _ in LEVELS for direction in DIRECTIONS]
        error = str(problem)
    return [{**dict.fromkeys(names, ""), **row, "corner": corner, "iref_ua": iref_ua, "error": error}
            for row in rows]


# RECORDS

def minimum_stable(loads):
    smallest = "none"
    for load_pf, stable in sorted(loads, reverse=True):
        if not stable:
            break
        smallest = load_pf
    return smallest


def main():
    parser = argparse.ArgumentParser(
        description="Minimum stable load, each 30 pF step at 1 and 2 uA, and the gate nodes behind them")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--loads", nargs="+", type=int, default=LOADS_PF, metavar="PF")
    parser.add_argument("--stable-out", default=str(ROOT / "runs" / "stable_load.csv"))
    parser.add_argument("--steps-out", default=str(ROOT / "runs" / "overshoot_steps.csv"))
    parser.add_argument("--return-out", default=str(ROOT / "runs" / "gate_return.csv"))
    parser.add_argument("--leakage-out", default=str(ROOT / "runs" / "gate_leakage.csv"))
    args = parser.parse_args()
    if STEPS_LOAD_PF not in args.loads:
        raise SystemExit(f"light_load: the steps are recorded at {STEPS_LOAD_PF} pF, which --loads must hold")

    tree = WORK / "tree"
    project, label = snapshot(PROBE_CONFIG, tree)
    unknown = [corner for corner in args.corners if corner not in project["corner"]]
    if unknown:
        raise SystemExit(f"light_load: no corner {', '.join(unknown)} in {PROJECT_CONFIG.relative_to(ROOT)}")
    for bench in ("steps", "gate_steps", "gate_rest"):
        if bench not in project["bench"]:
            raise SystemExit(f"light_load: no {bench} bench in {PROBE_CONFIG.relative_to(ROOT)} "
                             "or the files it includes")
    limits = [row["max"] for row in project["spec"].values() if row["figure"] == "steps.ring_mv"]
    if len(limits) != 1:
        raise SystemExit(f"light_load: expected one row on steps.ring_mv, found {len(limits)}")
    ring_max_mv = limits[0]

    # the project's configuration under its own name, and the probes' own
    config = tree / "light_load.toml"
    config.write_text(f'name = "light_load"\ninclude = "{PROJECT_CONFIG.relative_to(ROOT)}"\n')
    probes = tree / PROBE_CONFIG.relative_to(ROOT)
    load_at = ["--at", f"cload={STEPS_LOAD_PF}p"]

    # slowest first: the light loads oscillate and take the longest
    folders, jobs = {}, []
    for load_pf in sorted(args.loads):
        for corner in args.corners:
            key = ("steps", corner, load_pf, 1)
            folders[key] = WORK / f"{corner}_cload_{load_pf}p"
            jobs.append((key, (tree, config, "steps", corner, folders[key], ["--at", f"cload={load_pf}p"])))
    for corner in args.corners:
        for iref_ua in IREFS_UA:
            iref_at = ["--at", f"iref={iref_ua}u"]
            if iref_ua != 1:
                key = ("steps", corner, STEPS_LOAD_PF, iref_ua)
                folders[key] = WORK / f"{corner}_cload_{STEPS_LOAD_PF}p_iref_{iref_ua}u"
                jobs.append((key, (tree, config, "steps", corner, folders[key], load_at + iref_at)))
            for bench, options in (("gate_steps", []), ("gate_rest", ["--schematic"])):
                key = (bench, corner, STEPS_LOAD_PF, iref_ua)
                folders[key] = WORK / f"{bench}_{corner}_iref_{iref_ua}u"
                jobs.append((key, (tree, probes, bench, corner, folders[key], load_at + iref_at + options)))
    runs = dict(zip([key for key, _ in jobs], run_all([job for _, job in jobs])))

    # STABLE LOAD
    stable_rows, summary = [], {}
    for corner in args.corners:
        loads = []
        for load_pf in sorted(args.loads):
            run = runs[("steps", corner, load_pf, 1)]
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
    step_names = ["corner", "level", "direction", "iref_ua", "overshoot_pct", "peak_mv", "drift_mv", "error"]
    return_names = ["corner", "iref_ua", "level", "direction", "overshoot_pct"] + [
        f"{gate}_{figure}" for gate in ("gp", "gn") for figure in ("rest_v", "return_us", "at_2us_mv")
    ] + ["error"]
    leakage_names = ["corner", "iref_ua", "level", "direction", "reference_ua"] + [
        f"{gate}_{figure}_na" for gate in ("gp", "gn")
        for figure in ("margin", *gate_currents.GROUPS, "total", "net")] + ["error"]
    step_rows, return_rows, leakage_rows, ratios = [], [], [], []

    def checked(bench, corner, iref_ua, rows_of):
        run = runs[(bench, corner, STEPS_LOAD_PF, iref_ua)]
        if run.failed:
            raise WaveformError(run.error())
        return rows_of(folders[(bench, corner, STEPS_LOAD_PF, iref_ua)], project["corner"][corner]["vdd"])

    for corner in args.corners:
        # the deck's IREF in every run, and a doubled supply where it is doubled
        checks = {}
        for bench in ("steps", "gate_steps"):
            try:
                checks[bench] = ""
                ratio = check_iref({iref_ua: folders[(bench, corner, STEPS_LOAD_PF, iref_ua)]
                                    for iref_ua in IREFS_UA}, bench, IREFS_UA[-1])
                ratios.append(ratio)
            except WaveformError as problem:
                checks[bench] = f"IREF not checked: {problem}"

        for iref_ua in IREFS_UA:
            def outputs(folder, vdd):
                if checks["steps"]:
                    raise WaveformError(checks["steps"])
                return output_steps(folder, vdd)

            def returns(folder, vdd):
                if checks["gate_steps"]:
                    raise WaveformError(checks["gate_steps"])
                rows = gate_steps(folder, vdd)
                reference = runs[("steps", corner, STEPS_LOAD_PF, iref_ua)].figure("overshoot_pct")
                worst = max(row["overshoot_pct"] for row in rows)
                if reference is None or abs(worst - reference) > OVERSHOOT_MATCH:
                    raise WaveformError(f"gate_steps' worst overshoot {worst:g} % is not the steps "
                                        f"bench's {reference} %")
                return rows

            def leakages(folder, vdd):
                run = runs[("gate_rest", corner, STEPS_LOAD_PF, iref_ua)]
                reference = run.figure("reference_ua")
                if reference is None or abs(reference / iref_ua - 1) > REFERENCE_TOLERANCE:
                    raise WaveformError(f"reference diode carries {reference} uA at iref {iref_ua}u")
                return [{**row, "reference_ua": rounded(reference, 4)} for row in gate_rest(folder, vdd)]

            step_rows += per_step(lambda: checked("steps", corner, iref_ua, outputs),
                                  corner, iref_ua, step_names)
            return_rows += per_step(lambda: checked("gate_steps", corner, iref_ua, returns),
                                    corner, iref_ua, return_names)
            leakage_rows += per_step(lambda: checked("gate_rest", corner, iref_ua, leakages),
                                     corner, iref_ua, leakage_names)

    # WRITE
    def ran(benches, config_name):
        chosen = [run for key, run in runs.items() if key[0] in benches]
        return (f"signoff sim {', '.join(benches)}, {config_name}, on the {views(chosen)}; "
                f"copy of netlist, benches and measure at digest {label}")

    steps_ran = ran(["steps"], f"{PROJECT_CONFIG.relative_to(ROOT)} as light_load")
    probes_ran = f"{PROBE_CONFIG.relative_to(ROOT)} (includes {PROJECT_CONFIG.relative_to(ROOT)})"
    supply = (f"{min(ratios):.3g} to {max(ratios):.3g}" if ratios else "not read")
    iref_note = (f"iref_ua: IREF set with --at iref (1 uA is the decks' own); each run's deck was read for it, "
                 f"and at 2 uA the supply current of the initial operating point is {supply} times that at 1 uA")
    write_csv(args.stable_out,
              [f"written by runs/light_load.py (make loads) from {steps_ran}",
               f"stable: ring_mv at most {ring_max_mv:g} mV; a minimum row gives the smallest load "
               "from which every larger load listed is stable"],
              ["corner", "cload_pf", "overshoot_pct", "ring_mv", "stable", "error"], stable_rows)
    write_csv(args.steps_out,
              [f"written by runs/light_load.py (make loads) from {steps_ran}",
               f"20 mV steps into {STEPS_LOAD_PF} pF, the final level being the mean of the last "
               f"{FINAL_WINDOW * 1e6:g} us of the 26 us plateau: overshoot_pct (measure.steps.overshoot) is the "
               "largest excursion beyond it in % of the step, peak_mv (measure.steps.peak_mv) the same "
               "excursion within 2 us of the DAC edge, drift_mv (measure.steps.drift_mv) the final level "
               "minus the output 2 us after the edge, positive where the output still moves away from the "
               "level before the step",
               iref_note],
              step_names, step_rows)
    write_csv(args.return_out,
              [f"written by runs/light_load.py (make loads) from {ran(['gate_steps'], probes_ran)}",
               f"GP and GN through the 20 mV steps into {STEPS_LOAD_PF} pF: return_us "
               f"(measure.steps.gate_rest_us) from the DAC edge until the gate stays within "
               f"{GATE_BAND * 1e3:g} mV of its rest level rest_v, the mean of the last "
               f"{FINAL_WINDOW * 1e6:g} us of the plateau; at_2us_mv "
               "the gate minus its rest level 2 us after the edge; overshoot_pct of the output as in "
               "overshoot_steps.csv, from the same run",
               iref_note],
              return_names, return_rows)
    write_csv(args.leakage_out,
              [f"written by runs/light_load.py (make loads) from {ran(['gate_rest'], probes_ran)}, "
               "with --schematic because device currents exist by name only in the schematic",
               "currents in nA at the rest after each 20 mV step into 30 pF (mean of the last "
               f"{FINAL_WINDOW * 1e6:g} us of the plateau), signed towards each gate's rest rail (into GP, "
               "out of GN) as carried by saturated branches (measure.gates): margin is the comparator's top "
               "minus bottom branch (bottom minus top at GN) of an open-loop copy with both inputs on the DAC "
               "level and both gates held at VDD/2; clamp is the gate's own fold clamp (xc2 at GP, xc3 at GN), "
               "mirror_clamp xc1 on M19's input as copied by M20a or M20b, park the park switch (xmpg, xmng), "
               "cascodes the junctions of M14 and M17 (M15 and M18), other the junctions of every other device "
               "on the gate's fold nodes and the mirror's input; total is their sum and net margin plus total",
               "reference_ua: current of the reference diode M1, IREF plus the IREF source's own 100 Mohm"],
              leakage_names, leakage_rows)

    for corner in args.corners:
        print(f"{corner}: stable from {summary[corner]} pF")
    failed = [run for run in runs.values() if run.failed]
    unmeasured = [row for row in step_rows + return_rows + leakage_rows if row["error"]]
    if failed or unmeasured:
        raise SystemExit(f"light_load: {len(failed)} runs failed, {len(unmeasured)} step records not "
                         "measured; recorded as such")


if __name__ == "__main__":
    main()
