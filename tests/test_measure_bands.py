import math

import numpy as np
import pytest

from measure.bands import band_stairs, worst
from measure.waveform import WaveformError

STAIR = 6e-6
LEVELS = [0.40, 0.41, 0.42, 0.41, 0.40]
# a change made half a sample after an edge reaches no sample of the stair that the edge ends
HALF_SAMPLE = 5e-9


def per_stair(time, edge_times, values):
    return np.asarray(values, dtype=float)[np.searchsorted(np.add(edge_times, HALF_SAMPLE), time)]


def kick(time, edge_times, height=0.05, tau=0.3e-6):
    out = np.zeros_like(time)
    for edge_time in edge_times:
        after = time > edge_time
        out[after] += height * np.exp(-(time[after] - edge_time) / tau)
    return out


def cycle(time, stair, amplitude, period=0.25e-6, start=2e-6):
    # a limit cycle from 2 us into the stair until its end
    t = time - (stair * STAIR + start)
    inside = (t >= 0) & (time < (stair + 1) * STAIR)
    return np.where(inside, amplitude * np.sin(2 * math.pi * t / period), 0.0)


def output(staircase, errors_mv, cycles=(), creep=None):
    time, src, edge_times = staircase(LEVELS, plateau=STAIR)
    vout = src + per_stair(time, edge_times, np.asarray(errors_mv) * 1e-3) + kick(time, edge_times)
    for stair, amplitude in cycles:
        vout += cycle(time, stair, amplitude)
    if creep is not None:
        stair, slope = creep
        inside = (time >= stair * STAIR) & (time < (stair + 1) * STAIR)
        vout += np.where(inside, slope * (time - (stair + 1) * STAIR), 0.0)
    return time, src, vout


# KNOWN ANSWER

def test_each_stair_has_its_level_direction_and_signed_error(staircase):
    errors_mv = [1.0, -2.0, 3.0, -4.0, 0.5]
    time, src, vout = output(staircase, errors_mv)

    measured = band_stairs(time, src, vout)

    assert [stair.level for stair in measured] == pytest.approx(LEVELS)
    assert [stair.direction for stair in measured] == ["first", "up", "up", "down", "down"]
    assert [1e3 * stair.error for stair in measured] == pytest.approx(errors_mv, abs=1e-6)
    # the 50 mV kick after every edge has died out before the last microsecond
    assert max(stair.ripple for stair in measured) < 1e-6


@pytest.mark.parametrize("errors_mv, level", [
    ((1.0, -5.0, 3.0, 0.0, 0.0), 0.41),
    ((1.0, 3.0, 0.0, 0.0, -5.0), 0.40),
    ((9.0, 5.0, -3.0, 0.0, 1.0), 0.41),
    ((-9.0, 0.0, -3.0, 5.0, 1.0), 0.41),
])
def test_worst_error_is_the_largest_magnitude(staircase, errors_mv, level):
    time, src, vout = output(staircase, errors_mv)

    figures = worst(band_stairs(time, src, vout))

    assert figures["err_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["err_level_v"] == pytest.approx(level)


# LIMIT CYCLE

@pytest.mark.parametrize("stair", [1, 3])
def test_cycle_on_one_stair_is_found(staircase, stair):
    time, src, vout = output(staircase, [0.0] * 5, cycles=[(stair, 2.5e-3)])

    measured = band_stairs(time, src, vout)
    figures = worst(measured)

    # peak-to-peak is twice the amplitude, sampled at 25 points a period
    ripples_mv = [1e3 * found.ripple for found in measured]
    assert ripples_mv[stair] == pytest.approx(5.0, rel=0.01)
    assert max(ripples_mv[:stair] + ripples_mv[stair + 1:]) < 1e-3
    assert figures["pp_mv"] == pytest.approx(5.0, rel=0.01)
    assert figures["pp_level_v"] == pytest.approx(LEVELS[stair])
    # whole cycles in the error window leave the settled error alone
    assert abs(measured[stair].error) < 1e-6


@pytest.mark.parametrize("cycles, stair", [
    ([(1, 2.5e-3), (3, 1.0e-3)], 1),
    ([(1, 1.0e-3), (3, 2.5e-3)], 3),
])
def test_larger_of_two_cycles_is_the_worst(staircase, cycles, stair):
    time, src, vout = output(staircase, [0.0] * 5, cycles=cycles)

    figures = worst(band_stairs(time, src, vout))

    assert figures["pp_mv"] == pytest.approx(5.0, rel=0.01)
    assert figures["pp_level_v"] == pytest.approx(LEVELS[stair])


def test_ripple_window_is_the_last_microsecond(staircase):
    # a creep of 1 mV/us that ends at the stair's end: 1 mV in 1 us, 0.25 mV mean error in 0.5 us
    time, src, vout = output(staircase, [0.0] * 5, creep=(2, 1e3))

    measured = band_stairs(time, src, vout)

    assert 1e3 * measured[2].ripple == pytest.approx(1.0, rel=1e-3)
    assert 1e3 * measured[2].error == pytest.approx(-0.25, rel=1e-3)
    assert 1e3 * band_stairs(time, src, vout, ripple_window=2e-6)[2].ripple == pytest.approx(2.0, rel=1e-3)


# REFUSALS

def test_stair_shorter_than_the_window_is_refused(staircase):
    time, src, vout = output(staircase, [0.0] * 5)
    keep = time <= 4 * STAIR + 0.5e-6

    with pytest.raises(WaveformError, match="stair 4 .* less than"):
        band_stairs(time[keep], src[keep], vout[keep])


def test_first_stair_is_left_out_of_the_worst(staircase):
    # the operating point's 9 mV and its cycle must not count
    time, src, vout = output(staircase, [9.0, 1.0, -2.0, 0.0, 0.0], cycles=[(0, 4e-3), (4, 1e-3)])

    figures = worst(band_stairs(time, src, vout))

    assert figures["err_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["err_level_v"] == pytest.approx(0.42)
    assert figures["pp_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["pp_level_v"] == pytest.approx(0.40)


def test_staircase_of_one_stair_is_refused(staircase):
    time, src, vout = output(staircase, [0.0] * 5)

    with pytest.raises(WaveformError, match="no stair after the first"):
        worst(band_stairs(time, src, vout)[:1])


# COMMAND LINE

def test_cli_prints_the_worst_of_each(staircase, write_waveform, cli_figures):
    time, src, vout = output(staircase, [1.0, -4.0, 0.0, 2.0, 0.0], cycles=[(2, 1.5e-3)])
    path = write_waveform({"time": time, "v(dac)": src, "v(vout)": vout}, name="bands_n.txt")

    figures = cli_figures("measure.bands", path)

    assert figures == pytest.approx({"err_mv": 4.0, "err_level_v": 0.41, "pp_mv": 3.0,
                                     "pp_level_v": 0.42}, rel=0.01)


def test_cli_fails_on_garbled_input(garbled_file, run_cli):
    result = run_cli("measure.bands", garbled_file, "--src", "v(src)")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.bands: error:" in result.stderr
