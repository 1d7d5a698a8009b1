import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))

from light_load import output_steps  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

WORK = ROOT / "build" / "study"
PATCHES = ROOT / "runs" / "study"
EXTRACTED = ROOT / "build" / "extracted" / "wisp_column.spice"
CONFIG = "signoff/wisp_column.toml"
COPIED = ["netlist", "benches", "measure", "signoff"]
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
VDD = {"tt": 3.3, "slow_cold": 3.0, "slow_hot": 3.0, "fast_hot": 3.6}
PARALLEL = 4

# bench, options, corners; every run is on the schematic
SCHEMATIC_RUNS = [
    ("steps", ["--at", "cload=30p"], CORNERS),
    ("track", [], CORNERS),
    ("line", ["--at", "cload=600p"], CORNERS),
    ("comparator", [], CORNERS),
    ("settle", [], ["slow_hot"]),
    ("iq", [], ["tt"]),
]
WIRED_RUNS = [
    ("steps", ["--at", "cload=30p"], CORNERS),
    ("track", [], CORNERS),
]
GATE_RUNS = [("steps", ["--at", "cload=30p"], CORNERS)]
GATE_LOAD = "12f"  # on each of GP and GN, about half of their wiring in today's drawing

# nets of the drawn buffer whose extracted wiring is put on the copy, and where
TOP_NETS = {name.lower(): name for name in (
    "VDD", "VSS", "IREF", "VIN", "VOUT", "EN", "ENB", "GP", "GN", "FN1", "FN2A", "FN2B", "FP1",
    "FP2A", "FP2B", "VOUT1", "VBP", "VCN", "VCP")}
INNER_NETS = {"xsum_x": ("wc_sum", "X"), "xpair_tn": ("wc_inpair", "TN"), "xpair_tp": ("wc_inpair", "TP")}
CELL_FILES = {"wisp_column": "wisp_column.sp", "wc_sum": "wc_sum.sp", "wc_inpair": "wc_inpair.sp"}

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
SPREAD = re.compile(r"row (window_spread_\w+), [^:]+: ([-+0-9.eE]+) \(at most [0-9.]+\) at (\w+), "
                    r"sigma/mean of (\d+) samples")
DEVICE = re.compile(r"^x\w+ .*?\b(sg13_hv_[np]mos|rhigh|rsil)\b.*?\bw=([0-9.]+)u l=([0-9.]+)u", re.M)


# VARIANTS

def variants():
    found = [("today", "", None)]
    for patch in sorted(PATCHES.glob("*.patch")):
        title = patch.read_text().splitlines()[0]
        found.append((patch.stem, title, patch))
    return found


def prepare(name, patch, view):
    tree = WORK / f"{name}_{view}"
    shutil.rmtree(tree, ignore_errors=True)
    for folder in COPIED:
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tree,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"redesign_study: {patch.name} does not apply: {result.stdout}{result.stderr}")
    if view == "wired":
        add_wiring(tree / "netlist")
    if view == "gates":
        add_gate_load(tree / "netlist")
    return tree


def add_gate_load(netlist):
    path = netlist / "wisp_column.sp"
    text = path.read_text()
    if ".ends wisp_column" not in text:
        raise SystemExit(f"redesign_study: no '.ends wisp_column' in {path}")
    path.write_text(text.replace(".ends wisp_column", f"cgate_p GP VSS {GATE_LOAD}\ncgate_n GN VSS {GATE_LOAD}\n"
                                 ".ends wisp_column"))


def add_wiring(netlist):
    # The drawn buffer's extracted capacitors on its named nets. Inner nets other than X, TN
    # and TP are left out, and a capacitor from X, TN or TP to a net of another cell is put to
    # VSS, so the copy carries about two thirds of the drawing's wiring.
    if not EXTRACTED.is_file():
        raise SystemExit(f"redesign_study: no {EXTRACTED.relative_to(ROOT)}; run make layout and "
                         "signoff extract signoff/wisp_column_drawn.toml first")
    lines = {cell: [] for cell in CELL_FILES}
    for row in EXTRACTED.read_text().splitlines():
        fields = row.split()
        if len(fields) < 4 or not fields[0].startswith("C"):
            continue
        first, second, value = fields[1].lower(), fields[2].lower(), fields[3]
        if first in TOP_NETS and second in TOP_NETS:
            lines["wisp_column"].append((TOP_NETS[first], TOP_NETS[second], value))
            continue
        for near, far in ((first, second), (second, first)):
            if near in INNER_NETS:
                cell, net = INNER_NETS[near]
                other = INNER_NETS[far][1] if INNER_NETS.get(far, ("",))[0] == cell else "VSS"
                lines[cell].append((net, other, value))
                break
    if not lines["wisp_column"]:
        raise SystemExit(f"redesign_study: no wiring between named nets in {EXTRACTED}")
    for cell, added in lines.items():
        path = netlist / CELL_FILES[cell]
        text = path.read_text()
        block = "".join(f"cwire{index} {a} {b} {value}\n" for index, (a, b, value) in enumerate(added))
        end = f".ends {cell}"
        if end not in text:
            raise SystemExit(f"redesign_study: no '{end}' in {path}")
        path.write_text(text.replace(end, block + end))


def device_area(netlist):
    total = 0.0
    for cell in ("wc_bias", "wc_inpair", "wc_sum", "wc_out", "wc_park"):
        for match in DEVICE.finditer((netlist / f"{cell}.sp").read_text()):
            total += float(match.group(2)) * float(match.group(3))
    return total


VIEWS = {"bare": "schematic", "wired": "schematic, drawn wiring", "gates": f"schematic, {GATE_LOAD} on GP and GN"}


# RUNS

def simulate(tree, bench, options, corner):
    out = tree / "out" / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--schematic",
               "--out", str(out.relative_to(tree)), *options]
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    return bench, corner, out, result.stdout + result.stderr


def figures(bench, corner, output):
    found, spreads = {}, {}
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}") and ": " in line and "mismatch" not in line:
            found.update({name: float(value) for name, value in FIGURE.findall(line.partition(": ")[2])})
        match = SPREAD.match(line.strip())
        if match and match[3] == corner:
            spreads[match[1]] = float(match[2])
    return found, spreads


def main():
    parser = argparse.ArgumentParser(description="Redesign attempts side by side on the schematic")
    parser.add_argument("--out", default=str(ROOT / "runs" / "redesign_study.csv"))
    parser.add_argument("--steps-out", default=str(ROOT / "runs" / "redesign_steps.csv"))
    args = parser.parse_args()

    jobs, trees, areas, titles = [], {}, {}, {}
    for name, title, patch in variants():
        titles[name] = title
        for view, runs in (("bare", SCHEMATIC_RUNS), ("wired", WIRED_RUNS), ("gates", GATE_RUNS)):
            tree = prepare(name, patch, view)
            trees[(name, view)] = tree
            areas[name] = device_area(tree / "netlist")
            jobs += [((name, view), tree, bench, options, corner)
                     for bench, options, corners in runs for corner in corners]

    rows, step_rows, failures = [], [], []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [(key, pool.submit(simulate, tree, bench, options, corner))
                   for key, tree, bench, options, corner in jobs]
        for (name, kind), future in futures:
            bench, corner, out, output = future.result()
            view = VIEWS[kind]
            found, spreads = figures(bench, corner, output)
            wanted = {"steps": ["overshoot_pct", "ring_mv"], "track": ["err_mv"], "line": ["err_mv"],
                      "settle": ["t_us"], "iq": ["max_ua"], "comparator": []}[bench]
            missing = [figure for figure in wanted if figure not in found]
            if bench == "comparator" and len(spreads) != 3:
                missing.append("window_spread rows")
            if missing:
                failures.append(f"{name} ({view}) {bench} {corner}: no {', '.join(missing)}")
            for figure in wanted:
                if figure in found:
                    rows.append({"variant": name, "view": view, "bench": bench, "figure": figure,
                                 "corner": corner, "value": found[figure]})
            for figure, value in sorted(spreads.items()):
                rows.append({"variant": name, "view": view, "bench": bench, "figure": figure,
                             "corner": corner, "value": value})
            if bench == "steps":
                try:
                    for step in output_steps(out, VDD[corner]):
                        step_rows.append({"variant": name, "view": view, "corner": corner, **step})
                except WaveformError as error:
                    failures.append(f"{name} ({view}) steps {corner}: {error}")
            print(f"{name} ({view}) {bench} {corner}: "
                  + ", ".join(f"{key}={value:g}" for key, value in {**found, **spreads}.items()), flush=True)

    for name, area in areas.items():
        rows.append({"variant": name, "view": "netlist", "bench": "", "figure": "device_area_um2",
                     "corner": "", "value": round(area, 1)})

    head = ["written by runs/redesign_study.py (make study) from signoff sim runs on the schematic "
            "of each variant, of each variant with the drawn buffer's extracted wiring on its named nets, "
            f"and of each variant with {GATE_LOAD} to VSS on each of GP and GN",
            "device_area_um2 is the sum of W times L of the buffer's transistors and resistors, not a drawn area"]
    head += [f"{name}: {title}" for name, title in titles.items() if title]
    with open(args.out, "w", newline="") as handle:
        handle.writelines(f"# {line}\n" for line in head)
        writer = csv.DictWriter(handle, fieldnames=["variant", "view", "bench", "figure", "corner", "value"])
        writer.writeheader()
        writer.writerows(rows)
    with open(args.steps_out, "w", newline="") as handle:
        handle.write(f"# {head[0]}\n# each 20 mV step into 30 pF, measure.steps on each\n")
        writer = csv.DictWriter(handle, fieldnames=["variant", "view", "corner", "level", "direction",
                                                    "overshoot_pct", "peak_mv", "drift_mv"])
        writer.writeheader()
        writer.writerows(step_rows)

    if failures:
        raise SystemExit("redesign_study: recorded, with runs that gave no figure:\n" + "\n".join(failures))


if __name__ == "__main__":
    main()
