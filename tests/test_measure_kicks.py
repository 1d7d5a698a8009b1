import math

import numpy as np
import pytest

from measure.kicks import holds, worst
from measure.waveform import WaveformError

LAUNCH = 5e-6
HOLD = 30e-6
RAMP = 20e-9
STEP = 10e-9


def stimulus(pairs, launch=LAUNCH, hold=HOLD):
    # (launch level, held level) pairs, each launch then its hold
    corners_time, corners_level, now = [0.0], [pairs[0][0]], 0.0
    previous = pairs[0][0]
    starts = []
    for launch_level, held_level in pairs:
        for length, level in ((launch, launch_level), (hold, held_level)):
            if level != previous:
                corners_time += [now, now + RAMP]
                corners_level += [previous, level]
            if length == hold:
                starts.append(now)
            now += length
            previous = level
    corners_time.append(now)
    corners_level.append(previous)
    time = np.linspace(0.0, now, int(round(now / STEP)) + 1)
    return time, np.interp(time, corners_time, corners_level), starts


def output(time, src, starts, errors_mv, cycle=None):
    vout = src.copy()
    for start, error in zip(starts, errors_mv):
        inside = (time > start + RAMP) & (time < start + HOLD + STEP / 2)
        # a 0.3 V overshoot that dies out within the first few microseconds, then the error
        vout[inside] += 0.3 * np.exp(-(time[inside] - start) / 0.5e-6) + error * 1e-3
    if cycle is not None:
        index, amplitude = cycle
        start = starts[index]
        inside = (time > start) & (time < start + HOLD + STEP / 2)
        vout[inside] += amplitude * np.sin(2 * math.pi * 6e6 * (time[inside] - start))
    return vout


PAIRS = [(0.1, 2.2), (2.9, 2.2), (0.1, 2.205), (2.9, 2.205)]


# KNOWN ANSWER

def test_each_hold_has_its_level_launch_and_signed_error():
    time, src, starts = stimulus(PAIRS)
    errors_mv = [1.0, -2.0, 3.0, -4.5]
    measured = holds(time, src, output(time, src, starts, errors_mv))

    assert [hold.level for hold in measured] == pytest.approx([2.2, 2.2, 2.205, 2.205])
    assert [hold.launch for hold in measured] == pytest.approx([0.1, 2.9, 0.1, 2.9])
    assert [1e3 * hold.error for hold in measured] == pytest.approx(errors_mv, abs=1e-6)
    assert max(hold.ripple for hold in measured) < 1e-6

    figures = worst(measured)
    assert figures["err_mv"] == pytest.approx(4.5, abs=1e-6)
    assert figures["err_level_v"] == pytest.approx(2.205)
    assert figures["holds"] == 4


def test_a_cycle_that_holds_shows_as_peak_to_peak_at_its_level():
    time, src, starts = stimulus(PAIRS)
    measured = holds(time, src, output(time, src, starts, [0, 0, 0, 0], cycle=(2, 0.16)))

    figures = worst(measured)
    assert figures["pp_mv"] == pytest.approx(320, rel=5e-3)  # sampled every 10 ns
    assert figures["pp_level_v"] == pytest.approx(2.205)
    # a sine over whole periods averages out: the error stays near zero
    assert figures["err_mv"] < 1


def test_a_ringing_that_dies_before_the_window_is_not_counted():
    time, src, starts = stimulus(PAIRS)
    measured = holds(time, src, output(time, src, starts, [0.5, 0.5, 0.5, 0.5]))
    assert worst(measured)["pp_mv"] < 1e-3


# BROKEN RECORDS

def test_a_short_hold_is_refused():
    time, src, starts = stimulus(PAIRS, hold=20e-6)
    with pytest.raises(WaveformError, match="lasts"):
        holds(time, src, src.copy())


def test_a_record_that_ends_on_a_launch_is_refused():
    time, src, starts = stimulus(PAIRS)
    cut = time <= starts[-1] - 1e-6
    with pytest.raises(WaveformError, match="do not pair"):
        holds(time[cut], src[cut], src[cut].copy())


def test_a_launch_as_long_as_a_hold_is_refused():
    time, src, starts = stimulus(PAIRS, launch=HOLD)
    with pytest.raises(WaveformError, match="launch is due"):
        holds(time, src, src.copy())


def test_the_command_prints_every_figure(write_waveform, cli_figures):
    time, src, starts = stimulus(PAIRS)
    vout = output(time, src, starts, [1.0, -2.0, 3.0, -4.5])
    path = write_waveform({"time": time, "v(dac)": src, "v(vout)": vout})
    figures = cli_figures("measure.kicks", path)
    assert set(figures) == {"err_mv", "err_level_v", "pp_mv", "pp_level_v", "holds"}
    assert figures["err_mv"] == pytest.approx(4.5, abs=1e-3)
