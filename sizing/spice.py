import csv
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
SUMMARY = TABLES / "summary.txt"
WRAP = 88

PARALLEL = 3
RUN_TIMEOUT = 60
BOLTZMANN_OVER_Q = 8.617333e-5

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss": ("mos_ss", 85.0),
    "ff": ("mos_ff", -20.0),
}

# Summary sections are kept in this order whichever script writes last.
SECTIONS = ["GM/ID DESIGN POINTS", "OUTPUT ON-CURRENT", "OUTPUT GATE DELAY"]

FATAL = re.compile(r"timestep too small|singular matrix|no convergence|\berror\b|fatal",
                   re.IGNORECASE)


class SizingError(RuntimeError):
    pass


# KIT

def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise SizingError(f"no kit at {path}")
    return path


def corner_library() -> Path:
    path = kit() / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    if not path.is_file():
        raise SizingError(f"missing model library {path}")
    return path


def minimum_length(device: str) -> float:
    path = kit() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    key = {"nmos": "nmosHV_minL", "pmos": "pmosHV_minL"}[device]
    try:
        text = json.loads(path.read_text())["techParams"][key]
    except (OSError, ValueError, KeyError) as error:
        raise SizingError(f"cannot read {key} from {path}: {error}") from None
    match = re.fullmatch(r"([0-9.]+)u", text.strip())
    if not match:
        raise SizingError(f"{path}: {key} = '{text}' is not a length in um")
    return float(match.group(1))


def osdi_lines() -> list:
    # Paths are written out in full because the kit's .spiceinit names the plug-ins
    # through $PDK_ROOT and $PDK, which ngspice may not expand.
    spice = kit() / "libs.tech" / "ngspice"
    lines = []
    init = spice / ".spiceinit"
    if init.is_file():
        for line in init.read_text().splitlines():
            if line.strip().lower().startswith("osdi"):
                line = line.replace("$PDK_ROOT/$PDK", str(kit()))
                line = line.replace("$PDK_ROOT", str(kit().parent))
                lines.append(line.strip())
    if not lines:
        lines = [f"osdi '{path}'" for path in sorted((spice / "osdi").glob("*.osdi"))]
    if not lines:
        raise SizingError(f"no OSDI models under {spice}")
    return lines


def parameter(instance: str, device: str, name: str) -> str:
    return f"@n.{instance}.n{MODELS[device]}[{name}]"


# RUNS

@dataclass(frozen=True)
class Run:
    name: str
    deck: str
    output: str
    rows: int

    @property
    def folder(self) -> Path:
        return TABLES / f"run_{self.name}"


def deck_header(title: str, corner: str) -> list:
    library, temperature = CORNERS[corner]
    return [
        title,
        f".lib {corner_library()} {library}",
        f".temp {temperature:g}",
        ".options method=gear reltol=1e-4",
    ]


def simulate(run: Run) -> dict:
    run.folder.mkdir(parents=True, exist_ok=True)
    for stale in (run.output, "deck.log"):
        (run.folder / stale).unlink(missing_ok=True)
    (run.folder / ".spiceinit").write_text("\n".join(["set num_threads=1"] + osdi_lines()) + "\n")
    (run.folder / "deck.sp").write_text(run.deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", "deck.log", "deck.sp"], cwd=run.folder,
                                env=environment, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{run.name}: ngspice ran longer than {RUN_TIMEOUT} s") from None

    log = run.folder / "deck.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    problems = [line.strip() for line in (text + result.stderr).splitlines()
                if FATAL.search(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit status {result.returncode}"
        raise SizingError(f"{run.name}: ngspice failed ({detail}), see {log}")
    return load(run.folder / run.output, run.rows)


def simulate_all(runs: list) -> dict:
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {run.name: pool.submit(simulate, run) for run in runs}
    failures = []
    results = {}
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except SizingError as error:
            failures.append(str(error))
    if failures:
        raise SizingError("\n".join(failures))
    return results


def load(path: Path, rows: int) -> dict:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizingError(f"no output {path}: {error.strerror or error}") from None
    if len(lines) < 2:
        raise SizingError(f"{path}: no data rows")
    names = lines[0].split()
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise SizingError(f"{path}: data row that is not numeric") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise SizingError(f"{path}: rows do not match the header of {len(names)} names")
    if len(table) < rows:
        raise SizingError(f"{path}: {len(table)} rows, at least {rows} expected")
    if not np.isfinite(table).all():
        raise SizingError(f"{path}: non-finite values")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


# OUTPUT

def write_csv(path: Path, columns: list, rows: list) -> None:
    if not rows:
        raise SizingError(f"{path.name}: nothing to write")
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])


def aligned(rows: list, left: int = 1) -> list:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) for cell, width in zip(row[:left], widths[:left])]
        cells += [cell.rjust(width) for cell, width in zip(row[left:], widths[left:])]
        lines.append("  ".join(cells).rstrip())
    return lines


def update_summary(title: str, body) -> None:
    if title not in SECTIONS:
        raise SizingError(f"unknown summary section '{title}'")
    sections = {}
    if SUMMARY.is_file():
        current = None
        lines = SUMMARY.read_text().splitlines()
        for index, line in enumerate(lines):
            underline = lines[index + 1] if index + 1 < len(lines) else ""
            if line in SECTIONS and underline == "=" * len(line):
                current = line
                sections[current] = []
            elif current is not None:
                sections[current].append(line)
    if body is None:
        sections.pop(title, None)
    else:
        sections[title] = ["=" * len(title)] + body

    text = []
    for name in SECTIONS:
        if name in sections:
            block = sections[name]
            while block and not block[-1].strip():
                block = block[:-1]
            text += [name] + block + [""]
    SUMMARY.parent.mkdir(parents=True, exist_ok=True)
    SUMMARY.write_text("\n".join(text[:-1]) + "\n" if text else "")


def clear(tables: list, titles: list) -> None:
    # Old results are removed before the runs, so a failed run leaves no table behind
    # that looks current.
    for name in tables:
        (TABLES / name).unlink(missing_ok=True)
    for title in titles:
        update_summary(title, None)


def main(program: str, work) -> int:
    try:
        work()
    except SizingError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
