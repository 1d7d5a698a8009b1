import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def write_waveform(tmp_path):
    def write(columns, name="wave.txt"):
        names = list(columns)
        table = np.column_stack([np.asarray(columns[column], dtype=float) for column in names])
        path = tmp_path / name
        np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments="")
        return path
    return write


@pytest.fixture
def staircase():
    def build(levels, plateau=10e-6, ramp=20e-9, step=10e-9):
        total = len(levels) * plateau
        time = np.linspace(0.0, total, int(round(total / step)) + 1)
        edge_times = [(index + 1) * plateau for index in range(len(levels) - 1)]

        corners_time = [0.0]
        corners_level = [levels[0]]
        for edge_time, before, after in zip(edge_times, levels, levels[1:]):
            corners_time += [edge_time, edge_time + ramp]
            corners_level += [before, after]
        corners_time.append(total)
        corners_level.append(levels[-1])
        return time, np.interp(time, corners_time, corners_level), edge_times
    return build


@pytest.fixture
def run_cli():
    def run(module, *arguments, signoff_dir=None):
        env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        if signoff_dir is not None:
            env["SIGNOFF_DIR"] = str(signoff_dir)
        return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                              cwd=ROOT, capture_output=True, text=True, env=env, timeout=60)
    return run


@pytest.fixture
def cli_figures(run_cli):
    def figures(module, *arguments, signoff_dir=None):
        result = run_cli(module, *arguments, signoff_dir=signoff_dir)
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
        pairs = [line.split(" = ") for line in result.stdout.splitlines()]
        return {name: float(value) for name, value in pairs}
    return figures


def _clean_columns(staircase):
    # a 20 mV step and 30 us plateaus so that every module measures the clean record
    time, src, _ = staircase([0.1, 3.2, 3.18, 0.1], plateau=30e-6, step=50e-9)
    return {"time": time, "v(src)": src, "v(vout)": src.copy()}


@pytest.fixture
def clean_file(write_waveform, staircase):
    return write_waveform(_clean_columns(staircase))


@pytest.fixture(params=["text_in_number", "truncated_row", "not_text", "nan",
                        "time_not_increasing", "missing_column", "missing_file", "no_edges"])
def garbled_file(request, write_waveform, staircase):
    kind = request.param
    # not_text is a binary raw file given in place of the wrdata text
    if kind in ("text_in_number", "truncated_row", "not_text"):
        return CASES / f"measure_{kind}.txt"
    if kind == "missing_file":
        return CASES / "measure_no_such_file.txt"

    columns = _clean_columns(staircase)
    if kind == "nan":
        columns["v(vout)"][len(columns["time"]) // 2] = np.nan
    elif kind == "time_not_increasing":
        columns["time"][100] = columns["time"][99]
    elif kind == "missing_column":
        columns["v(other)"] = columns.pop("v(vout)")
    elif kind == "no_edges":
        columns["v(src)"] = np.full_like(columns["time"], 1.65)
    return write_waveform(columns)
