import math

import numpy as np
import pytest

from measure.waveform import WaveformError
from model import bench

TOL = 6e-3


def test_pwl_holds_each_level_after_a_20_ns_edge():
    text = bench.pwl([(1e-6, 0.1), (2e-6, 3.2)])

    assert text == "pwl(0 0.1 1e-06 0.1 1.02e-06 3.2 3e-06 3.2)"
    assert bench.duration([(1e-6, 0.1), (2e-6, 3.2)]) == pytest.approx(3e-6)


def test_plateau_grows_with_the_final_approach():
    assert bench.plateau_for(10e3, 8, 600e-12) == pytest.approx(8e-6 + 12 * 10e3 * 600e-12 / 9)
    assert bench.plateau_for(100e3, 8, 600e-12) > 10 * (bench.plateau_for(10e3, 8, 600e-12) - 8e-6)


def test_stimuli_reach_the_levels_the_fits_read():
    vdd = 3.0
    assert [level for _, level in bench.full_swing(vdd, 15e-6)] == pytest.approx([0.1, 2.9, 0.1])
    steps = [level for _, level in bench.small_steps(vdd)]
    assert np.diff(steps)[[0, 1, 3, 4, 6, 7]] == pytest.approx([0.02, -0.02, 0.02, -0.02,
                                                                -0.02, 0.02])
    judged = [level for length, level in bench.staircase(vdd) if length == 10e-6][1:]
    assert judged == pytest.approx([0.1, 0.1, 1.5, 1.5, 2.9, 2.9])


def swing_file(write_waveform, staircase, taus):
    levels = [0.1, 3.2, 0.1]
    time, src, edge_times = staircase(levels, plateau=20e-6)
    vout = np.full_like(time, levels[0])
    for edge_time, before, after, tau in zip(edge_times, levels, levels[1:], taus):
        moving = time > edge_time
        vout[moving] = after + (before - after) * np.exp(-(time[moving] - edge_time) / tau)
    return write_waveform({"time": time, "v(dac)": src, "v(vout)": vout}, name="swing.txt")


@pytest.mark.parametrize("taus", [(0.5e-6, 0.3e-6), (0.3e-6, 0.5e-6)])
def test_swing_settling_of_each_edge(write_waveform, staircase, taus):
    path = swing_file(write_waveform, staircase, taus)

    found = bench.swing_times(path)

    expected = [tau * math.log(3.1 / TOL) * 1e6 for tau in taus]
    assert found["t_rise_us"] == pytest.approx(expected[0], rel=1e-3)
    assert found["t_fall_us"] == pytest.approx(expected[1], rel=1e-3)
    assert found["t_us"] == pytest.approx(max(expected), rel=1e-3)


def test_garbled_and_missing_records_are_refused(garbled_file):
    with pytest.raises(WaveformError):
        bench.swing_times(garbled_file, "v(src)", "v(vout)")


def test_table_of_a_failed_dc_run_is_refused(tmp_path):
    path = tmp_path / "rc.txt"
    path.write_text("v(drive) i(vdrive)\n1 nan\n")

    with pytest.raises(bench.BenchError):
        bench.table(path, 3)


def test_bench_outside_signoff_fails(run_cli):
    result = run_cli("model.bench")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "model.bench: error:" in result.stderr


def test_bench_with_a_missing_netlist_fails(run_cli, tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=3.3\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_VDD": "3.3"}.items():
        monkeypatch.setenv(name, str(value))

    result = run_cli("model.bench", signoff_dir=tmp_path)

    assert result.returncode != 0
    assert result.stdout == ""
    # without the compiled model the bench stops before it reads the netlist
    missing = "cells.spice" if bench.OSDI.is_file() else "make model"
    assert "model.bench: error:" in result.stderr and missing in result.stderr
