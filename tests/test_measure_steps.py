import math
import os
from pathlib import Path

import numpy as np
import pytest

from measure.steps import (deviation_mv, drift_mv, each_step, gate_rest_us, overshoot, peak_mv,
                           small_steps, steps)
from measure.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
# every response below starts from zero with the edge, so the sample on the edge, which
# closes the plateau before it, holds the old level whichever side of the edge it falls
PLATEAU = 30e-6
WN = 2 * math.pi * 1e6
UP = [1.65, 1.67, 1.65]
DOWN = [1.67, 1.65, 1.67]


def second_order(t, zeta, wn=WN):
    # unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), zero before t = 0
    t = np.maximum(t, 0.0)
    root = math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * wn * t) / root * np.sin(wn * root * t + math.acos(zeta))


def peak_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def response(time, levels, edge_times, zetas):
    vout = np.full_like(time, levels[0])
    for edge_time, before, after, zeta in zip(edge_times, levels, levels[1:], zetas):
        vout += (after - before) * second_order(time - edge_time, zeta)
    return vout


def pulse(time, start, tau=0.5e-6):
    # (t / tau) exp(1 - t / tau): rises from 0 to a peak of exactly 1 at t = tau
    t = np.maximum(time - start, 0.0)
    return t / tau * np.exp(1 - t / tau)


def sine(time, start, amplitude, cycles=10, period=1e-6):
    # whole cycles from start on, zero before and after
    t = time - start
    inside = (t >= 0) & (t <= cycles * period)
    return np.where(inside, amplitude * np.sin(2 * math.pi * t / period), 0.0)


# OVERSHOOT

@pytest.mark.parametrize("levels", [UP[:2], DOWN[:2]], ids=["rising", "falling"])
@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_second_order_overshoot_on_small_step(staircase, levels, zeta):
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    vout = response(time, levels, edge_times, [zeta])

    figures = steps(time, src, vout)

    assert figures["overshoot_pct"] == pytest.approx(peak_pct(zeta), rel=2e-3)


@pytest.mark.parametrize("levels", [UP, DOWN], ids=["rise_then_fall", "fall_then_rise"])
@pytest.mark.parametrize("zetas", [(0.3, 0.6), (0.6, 0.3)], ids=["worst_first", "worst_last"])
def test_worst_overshoot_over_steps(staircase, levels, zetas):
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    vout = response(time, levels, edge_times, zetas)

    figures = steps(time, src, vout)

    assert figures["overshoot_pct"] == pytest.approx(peak_pct(0.3), rel=2e-3)


@pytest.mark.parametrize("levels", [UP[:2], DOWN[:2]], ids=["rising", "falling"])
@pytest.mark.parametrize("with_step", [True, False], ids=["along_step", "sign_swapped"])
def test_exponential_pulse_counts_only_beyond_the_final_value(staircase, levels, with_step):
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    step = levels[1] - levels[0]
    # a 3 mV pulse riding on the step, along it or against it
    sign = math.copysign(1.0, step) * (1 if with_step else -1)
    vout = src + sign * 3e-3 * pulse(time, edge_times[0])

    overshoot = steps(time, src, vout)["overshoot_pct"]

    if with_step:
        assert overshoot == pytest.approx(100 * 3e-3 / abs(step), rel=1e-6)
    else:
        assert 0.0 <= overshoot < 1e-9


@pytest.mark.parametrize("levels", [UP[:2], DOWN[:2]], ids=["rising", "falling"])
@pytest.mark.parametrize("shape", ["first_order", "starts_the_wrong_way"])
def test_undershooting_response_gives_zero(staircase, levels, shape):
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    step = levels[1] - levels[0]
    late = np.maximum(time - edge_times[0], 0.0)
    vout = levels[0] + step * (1 - np.exp(-late / 1e-6))
    if shape == "starts_the_wrong_way":
        vout -= step * 0.5 * pulse(time, edge_times[0], tau=0.2e-6)

    overshoot = steps(time, src, vout)["overshoot_pct"]

    assert 0.0 <= overshoot < 1e-9


def test_only_steps_of_max_small_or_less_are_judged(staircase):
    # +40 mV, +60 mV, then a full-swing fall
    levels = [1.65, 1.69, 1.75, 0.1]
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    vout = response(time, levels, edge_times, [0.7, 0.3, 0.2])

    assert steps(time, src, vout)["overshoot_pct"] == pytest.approx(peak_pct(0.7), rel=2e-3)
    assert steps(time, src, vout, max_small=0.07)["overshoot_pct"] == \
        pytest.approx(peak_pct(0.3), rel=2e-3)


def test_record_without_a_small_step_is_refused(staircase):
    time, src, _ = staircase([0.1, 3.2], plateau=PLATEAU)

    with pytest.raises(WaveformError, match="no step of 50 mV or less"):
        steps(time, src, src)


# RINGING

@pytest.mark.parametrize("levels", [UP, DOWN, [1.65, 1.67, 3.2], [3.2, 1.65, 1.67]],
                         ids=["small_up_down", "small_down_up", "small_then_full",
                              "full_then_small"])
@pytest.mark.parametrize("amplitudes", [(0.4e-3, 0.0), (0.0, 0.4e-3), (0.4e-3, 0.25e-3),
                                        (0.25e-3, 0.4e-3)])
def test_ringing_is_peak_to_peak_15_to_25_us_after_every_edge(staircase, levels, amplitudes):
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    vout = src.copy()
    for edge_time, amplitude in zip(edge_times, amplitudes):
        vout += sine(time, edge_time + 15e-6, amplitude)

    figures = steps(time, src, vout)

    assert figures["ring_mv"] == pytest.approx(0.8, rel=1e-6)


def test_ringing_outside_the_window_does_not_count(staircase):
    time, src, edge_times = staircase(UP, plateau=PLATEAU)
    vout = src.copy()
    for edge_time in edge_times:
        vout += sine(time, edge_time + 5e-6, 5e-3, cycles=9)
        vout += sine(time, edge_time + 25.2e-6, 5e-3, cycles=4)

    assert steps(time, src, vout)["ring_mv"] == pytest.approx(0.0, abs=1e-9)


def test_ringing_window_can_be_moved(staircase):
    time, src, edge_times = staircase(UP, plateau=PLATEAU)
    vout = src + sine(time, edge_times[1] + 5e-6, 0.4e-3, cycles=4)

    assert steps(time, src, vout)["ring_mv"] == pytest.approx(0.0, abs=1e-9)
    assert steps(time, src, vout, ring_start=4e-6, ring_stop=10e-6)["ring_mv"] == \
        pytest.approx(0.8, rel=1e-6)


def test_plateau_shorter_than_the_ringing_window_is_refused(staircase):
    time, src, _ = staircase(UP, plateau=20e-6)

    with pytest.raises(WaveformError, match="ringing window"):
        steps(time, src, src)


# COMMAND LINE

@pytest.mark.parametrize("relative_dir", [False, True])
def test_cli_reads_file_relative_to_signoff_dir(staircase, write_waveform, cli_figures,
                                               tmp_path, relative_dir):
    time, src, edge_times = staircase(UP, plateau=PLATEAU)
    vout = response(time, UP, edge_times, [0.7, 0.5]) + sine(time, edge_times[0] + 15e-6, 0.4e-3)
    write_waveform({"time": time, "v(vout)": vout, "v(src)": src}, name="steps.txt")
    signoff_dir = tmp_path
    if relative_dir:
        signoff_dir = Path(os.path.relpath(tmp_path, ROOT))

    figures = cli_figures("measure.steps", "steps.txt", signoff_dir=signoff_dir)

    assert figures == pytest.approx({"overshoot_pct": peak_pct(0.5), "ring_mv": 0.8}, rel=2e-3)


def test_cli_measures_clean_record(clean_file, cli_figures):
    assert cli_figures("measure.steps", clean_file) == \
        pytest.approx({"overshoot_pct": 0.0, "ring_mv": 0.0}, abs=1e-9)


def test_cli_fails_on_garbled_file(garbled_file, run_cli):
    result = run_cli("measure.steps", garbled_file)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.steps: error:" in result.stderr


# EACH STEP

def creep(time, start, size, length=16e-6):
    # a ramp of size volts over length seconds from start on
    return size * np.clip((time - start) / length, 0.0, 1.0)


def only_edge(time, src, index=0):
    return small_steps(time, src)[index]


@pytest.mark.parametrize("levels", [UP[:2], DOWN[:2]], ids=["rising", "falling"])
def test_peak_counts_the_first_2_us_and_overshoot_the_whole_plateau(staircase, levels):
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    sign = math.copysign(1.0, levels[1] - levels[0])
    # peaks of 3 mV at 1.5 us and 6 mV at 3.5 us
    early = pulse(time, edge_times[0] + 1.3e-6, tau=0.2e-6)
    late = pulse(time, edge_times[0] + 3.3e-6, tau=0.2e-6)
    vout = src + sign * (3e-3 * early + 6e-3 * late)
    edge = only_edge(time, src)

    assert peak_mv(time, vout, edge) == pytest.approx(3.0, rel=1e-6)
    assert overshoot(time, vout, edge) == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("levels", [UP[:2], DOWN[:2]], ids=["rising", "falling"])
def test_peak_against_the_step_is_zero(staircase, levels):
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    sign = math.copysign(1.0, levels[1] - levels[0])
    vout = src - sign * 3e-3 * pulse(time, edge_times[0])

    assert peak_mv(time, vout, only_edge(time, src)) == 0.0


@pytest.mark.parametrize("levels", [UP[:2], DOWN[:2]], ids=["rising", "falling"])
@pytest.mark.parametrize("away", [True, False], ids=["away_from_start", "back_to_start"])
def test_drift_is_signed_positive_away_from_the_start_level(staircase, levels, away):
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    sign = math.copysign(1.0, levels[1] - levels[0]) * (1 if away else -1)
    # 0.1 mV/us from the edge on for 16 us: 0.2 mV by 2 us, 1.6 mV in all
    vout = src + sign * creep(time, edge_times[0], 1.6e-3)
    edge = only_edge(time, src)

    assert drift_mv(time, vout, edge) == pytest.approx(1.4 if away else -1.4, rel=1e-6)
    # a creep back to the start leaves the first 2 us beyond the final level
    assert peak_mv(time, vout, edge) == pytest.approx(0.0 if away else 1.6, abs=5e-3)
    assert overshoot(time, vout, edge) == pytest.approx(0.0 if away else 8.0, abs=0.03)


@pytest.mark.parametrize("levels", [UP, DOWN], ids=["up_down", "down_up"])
@pytest.mark.parametrize("sizes", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)], ids=["larger_first", "larger_last"])
def test_each_step_keeps_the_order_of_the_edges(staircase, levels, sizes):
    time, src, edge_times = staircase(levels, plateau=PLATEAU)
    vout = src.copy()
    for edge_time, before, after, size in zip(edge_times, levels, levels[1:], sizes):
        sign = math.copysign(1.0, after - before)
        # a pulse of twice the creep peaks one creep beyond the final level
        vout += sign * (2 * size * pulse(time, edge_time, tau=0.1e-6) + creep(time, edge_time + 2e-6, size))

    records = each_step(time, src, vout)

    assert [record["edge"].time for record in records] == edge_times
    assert [record["peak_mv"] for record in records] == pytest.approx([1e3 * size for size in sizes])
    assert [record["drift_mv"] for record in records] == pytest.approx([1e3 * size for size in sizes])
    assert [record["overshoot_pct"] for record in records] == \
        pytest.approx([100 * size / 0.02 for size in sizes], rel=1e-6)


def test_deviation_is_signed_and_taken_at_its_instant(staircase):
    time, src, edge_times = staircase(UP[:2], plateau=PLATEAU)
    late = np.maximum(time - edge_times[0], 0.0)
    gate = 3.35 + np.where(time > edge_times[0], -0.11 * np.exp(-late / 2e-6), 0.0)

    assert deviation_mv(time, gate, only_edge(time, src), 2e-6) == \
        pytest.approx(-110 * math.exp(-1), rel=1e-4)


# GATE RETURN

@pytest.mark.parametrize("sign", [1, -1], ids=["from_above", "from_below"])
def test_gate_rest_time_is_tau_ln_offset_over_band(staircase, sign):
    time, src, edge_times = staircase(UP[:2], plateau=PLATEAU)
    late = np.maximum(time - edge_times[0], 0.0)
    gate = 3.35 + np.where(time > edge_times[0], sign * 0.11 * np.exp(-late / 2e-6), 0.0)

    assert gate_rest_us(time, gate, only_edge(time, src)) == \
        pytest.approx(2.0 * math.log(0.11 / 0.02), rel=1e-3)


# EACH STEP, REFUSED

def test_plateau_shorter_than_the_peak_window_is_refused(staircase):
    time, src, _ = staircase(UP[:2], plateau=1.5e-6)

    with pytest.raises(WaveformError, match="peak window"):
        peak_mv(time, src, only_edge(time, src))
    with pytest.raises(WaveformError, match="drift"):
        drift_mv(time, src, only_edge(time, src))


@pytest.mark.parametrize("figure, at", [("peak", 1e-6), ("drift", 5e-6), ("rest", 5e-6)])
def test_non_finite_sample_after_the_edge_is_refused(staircase, figure, at):
    time, src, edge_times = staircase(UP[:2], plateau=PLATEAU)
    values = src.copy()
    values[np.searchsorted(time, edge_times[0] + at)] = np.nan
    edge = only_edge(time, src)
    call = {"peak": lambda: peak_mv(time, values, edge),
            "drift": lambda: drift_mv(time, values, edge),
            "rest": lambda: gate_rest_us(time, values, edge)}[figure]

    with pytest.raises(WaveformError, match="non-finite"):
        call()


def test_record_without_a_small_step_has_no_step_figures(staircase):
    time, src, _ = staircase([0.1, 3.2], plateau=PLATEAU)

    with pytest.raises(WaveformError, match="no step of 50 mV or less"):
        each_step(time, src, src)
