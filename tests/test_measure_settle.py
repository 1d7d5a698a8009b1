import math
import os
from pathlib import Path

import numpy as np
import pytest

from measure.settle import settling
from measure.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
TOL = 6e-3
SWING = [0.1, 3.2, 0.1, 3.2, 0.1]


def first_order(time, levels, edge_times, taus, side=1):
    # side=-1 starts each response beyond the new level instead of at the old one
    vout = np.full_like(time, levels[0])
    for edge_time, before, after, tau in zip(edge_times, levels, levels[1:], taus):
        after_edge = time > edge_time
        decay = np.exp(-(time[after_edge] - edge_time) / tau)
        vout[after_edge] = after + side * (before - after) * decay
    return vout


def expected_us(tau, step):
    return tau * math.log(abs(step) / TOL) * 1e6


# KNOWN ANSWER

@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("taus, slow", [
    ((0.8e-6, 0.2e-6, 0.4e-6, 0.2e-6), "t_rise_us"),
    ((0.4e-6, 0.2e-6, 0.8e-6, 0.2e-6), "t_rise_us"),
    ((0.2e-6, 0.8e-6, 0.2e-6, 0.4e-6), "t_fall_us"),
    ((0.2e-6, 0.4e-6, 0.2e-6, 0.8e-6), "t_fall_us"),
])
def test_first_order_settles_in_tau_ln_step_over_tol(staircase, taus, slow, side):
    time, src, edge_times = staircase(SWING, plateau=20e-6)
    vout = first_order(time, SWING, edge_times, taus, side)

    figures = settling(time, src, vout, tol=TOL)

    fast = "t_fall_us" if slow == "t_rise_us" else "t_rise_us"
    assert figures["t_us"] == pytest.approx(expected_us(0.8e-6, 3.1), rel=1e-3)
    assert figures[slow] == figures["t_us"]
    assert figures[fast] == pytest.approx(expected_us(0.2e-6, 3.1), rel=1e-3)


@pytest.mark.parametrize("taus, worst", [
    ((1.2e-6, 0.3e-6, 0.3e-6, 0.3e-6), (0.1, 2.0)),
    ((0.3e-6, 0.3e-6, 1.2e-6, 0.3e-6), (3.2, 2.0)),
    ((0.3e-6, 0.3e-6, 0.3e-6, 1.2e-6), (2.0, 0.1)),
])
def test_worst_edge_is_named_by_its_levels(staircase, taus, worst):
    levels = [0.1, 2.0, 3.2, 2.0, 0.1]
    time, src, edge_times = staircase(levels, plateau=20e-6)
    vout = first_order(time, levels, edge_times, taus)

    figures = settling(time, src, vout, tol=TOL)

    step = worst[1] - worst[0]
    assert figures["t_us"] == pytest.approx(expected_us(1.2e-6, step), rel=1e-3)
    assert (figures["worst_from_v"], figures["worst_to_v"]) == pytest.approx(worst, abs=1e-9)


def test_partial_step_counts_and_small_step_does_not(staircase):
    levels = [0.1, 1.65, 1.67, 0.1]
    time, src, edge_times = staircase(levels, plateau=20e-6)
    vout = first_order(time, levels, edge_times, (0.3e-6, 2e-6, 0.1e-6))

    figures = settling(time, src, vout, tol=TOL)

    assert figures["t_rise_us"] == pytest.approx(expected_us(0.3e-6, 1.55), rel=1e-3)
    assert figures["t_fall_us"] == pytest.approx(expected_us(0.1e-6, 1.57), rel=1e-3)


def test_output_on_the_ramp_settles_when_the_ramp_enters_the_band(staircase):
    time, src, _ = staircase([1.0, 1.2, 1.0], ramp=20e-9)

    figures = settling(time, src, src + 2e-3, tol=TOL)

    ramp_us = 0.02 * (1 - TOL / 0.2)
    assert figures == pytest.approx({"t_us": ramp_us, "t_rise_us": ramp_us, "t_fall_us": ramp_us,
                                     "worst_from_v": 1.0, "worst_to_v": 1.2})


# REFUSALS

def test_one_direction_needs_its_option(staircase):
    levels = [0.1, 3.2]
    time, src, edge_times = staircase(levels, plateau=20e-6)
    vout = first_order(time, levels, edge_times, (0.5e-6,))

    with pytest.raises(WaveformError, match="no falling edge"):
        settling(time, src, vout)
    assert settling(time, src, vout, one_edge_ok=True) == pytest.approx(
        {"t_us": expected_us(0.5e-6, 3.1), "t_rise_us": expected_us(0.5e-6, 3.1),
         "worst_from_v": 0.1, "worst_to_v": 3.2}, rel=1e-3)


def test_output_still_moving_at_plateau_end_is_refused(staircase):
    time, src, edge_times = staircase(SWING[:3])
    vout = first_order(time, SWING[:3], edge_times, (0.5e-6, 5e-6))

    with pytest.raises(WaveformError, match="still moves"):
        settling(time, src, vout)


# COMMAND LINE

@pytest.mark.parametrize("relative_dir", [False, True])
def test_cli_reads_file_relative_to_signoff_dir(staircase, write_waveform, cli_figures,
                                               tmp_path, relative_dir):
    time, src, edge_times = staircase(SWING, plateau=20e-6)
    vout = first_order(time, SWING, edge_times, (0.8e-6, 0.2e-6, 0.4e-6, 0.2e-6))
    write_waveform({"time": time, "v(vout)": vout, "v(src)": src}, name="settle.txt")
    signoff_dir = tmp_path
    if relative_dir:
        signoff_dir = Path(os.path.relpath(tmp_path, ROOT))

    figures = cli_figures("measure.settle", "settle.txt", signoff_dir=signoff_dir)

    assert figures == pytest.approx({"t_us": expected_us(0.8e-6, 3.1),
                                     "t_rise_us": expected_us(0.8e-6, 3.1),
                                     "t_fall_us": expected_us(0.2e-6, 3.1),
                                     "worst_from_v": 0.1, "worst_to_v": 3.2}, rel=1e-3)


def test_cli_measures_clean_record(clean_file, cli_figures):
    assert set(cli_figures("measure.settle", clean_file)) == {"t_us", "t_rise_us", "t_fall_us",
                                                              "worst_from_v", "worst_to_v"}


def test_cli_fails_on_garbled_file(garbled_file, run_cli):
    result = run_cli("measure.settle", garbled_file)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.settle: error:" in result.stderr
