import numpy as np
import pytest

from measure.dead import dead, dead_times
from measure.waveform import WaveformError

STEP = 1e-9
HIGH = 3.3
# the enable: low from the start until 1 us (reset), then dead times of 400 ns from 5 us,
# 600 ns from 10 us and 400 ns from 15 us; the record ends at 20 us
RESET_END = 1e-6
DEAD = [(5e-6, 5.4e-6), (10e-6, 10.6e-6), (15e-6, 15.4e-6)]
EDGE = 2e-9


def enable_wave(time, dead=DEAD, reset_end=RESET_END, tail=None):
    corners_time = [0.0, reset_end, reset_end + EDGE]
    corners_level = [0.0, 0.0, HIGH]
    for start, end in dead:
        # the enable crosses mid-swing exactly at start and at end
        corners_time += [start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2]
        corners_level += [HIGH, 0.0, 0.0, HIGH]
    if tail is not None:
        corners_time += [tail - EDGE / 2, tail + EDGE / 2]
        corners_level += [HIGH, 0.0]
    corners_time.append(time[-1])
    corners_level.append(corners_level[-1])
    return np.interp(time, corners_time, corners_level)


def base_record(stop=20e-6):
    time = np.linspace(0.0, stop, int(round(stop / STEP)) + 1)
    return time, enable_wave(time)


def bump(time, start, height, width=50e-9):
    # a triangle of the given height, centred 100 ns after start
    centre = start + 100e-9
    return height * np.clip(1 - np.abs(time - centre) / width, 0.0, None)


# KNOWN ANSWER

@pytest.mark.parametrize("heights_mv, worst", [
    ((30.0, 10.0, 20.0), 30.0),
    ((10.0, 20.0, 30.0), 30.0),
    ((20.0, 30.0, 10.0), 30.0),
])
def test_largest_swing_inside_any_dead_time(heights_mv, worst):
    time, enable = base_record()
    first = np.full_like(time, 3.2)
    second = np.full_like(time, 0.1)
    for (start, _), height in zip(DEAD, heights_mv):
        first += bump(time, start, 1e-3 * height)
        second -= bump(time, start, 0.5e-3 * height)
    # outside the dead times both outputs move by volts, which must not count
    first += np.where(enable > HIGH / 2, 1.5 * np.sin(2e6 * time), 0.0)
    second -= np.where(enable > HIGH / 2, 1.5 * np.sin(3e6 * time), 0.0)

    figures = dead(time, enable, [first, second], np.zeros_like(time))

    assert figures["dead_pp_mv"] == pytest.approx(worst, rel=1e-3)
    assert figures["dead_count"] == 3


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_swing_of_either_output_counts(order):
    time, enable = base_record()
    quiet = np.full_like(time, 1.0)
    moving = quiet + bump(time, DEAD[1][0], 40e-3)
    outputs = [quiet, moving]

    figures = dead(time, enable, [outputs[order[0]], outputs[order[1]]], np.zeros_like(time))

    assert figures["dead_pp_mv"] == pytest.approx(40.0, rel=1e-3)


@pytest.mark.parametrize("currents_ua, worst_pc", [
    ((10.0, 10.0, 30.0), 12.0),
    ((30.0, 10.0, 10.0), 12.0),
    ((10.0, 20.0, 10.0), 12.0),
])
def test_largest_supply_charge_over_a_dead_time(currents_ua, worst_pc):
    time, enable = base_record()
    # drawn current is negative in the simulator; 1 mA between dead times must not count
    supply = np.full_like(time, -1e-3)
    for (start, end), current in zip(DEAD, currents_ua):
        inside = (time >= start) & (time <= end)
        supply[inside] = -1e-6 * current

    figures = dead(time, enable, [np.zeros_like(time)], supply)

    # 30 uA over 400 ns and 20 uA over 600 ns are both 12 pC; 10 uA over 600 ns is 6 pC
    assert figures["dead_charge_pc"] == pytest.approx(worst_pc, rel=1e-2)
    assert figures["dead_ns"] == pytest.approx(400.0, rel=1e-3)


def test_charge_is_positive_for_a_drawn_current():
    time, enable = base_record()
    supply = np.full_like(time, -5e-6)

    figures = dead(time, enable, [np.zeros_like(time)], supply)

    assert figures["dead_charge_pc"] == pytest.approx(5e-6 * 600e-9 * 1e12, rel=1e-3)
    # a current returned into the supply gives negative charges, of which -2 pC is the largest
    assert dead(time, enable, [np.zeros_like(time)], -supply)["dead_charge_pc"] == \
        pytest.approx(-5e-6 * 400e-9 * 1e12, rel=1e-3)


def test_reset_at_the_start_and_an_open_dead_time_at_the_end_are_left_out():
    time = np.linspace(0.0, 20e-6, 20001)
    enable = enable_wave(time, tail=18e-6)

    found = dead_times(time, enable)

    assert len(found) == 3
    assert found[0] == pytest.approx(DEAD[0], abs=1e-12)
    assert found[-1] == pytest.approx(DEAD[-1], abs=1e-12)


# REFUSALS

def test_enable_that_never_moves_is_refused():
    time, _ = base_record()

    with pytest.raises(WaveformError, match="never moves"):
        dead(time, np.full_like(time, HIGH), [np.zeros_like(time)], np.zeros_like(time))


def test_record_without_a_complete_dead_time_is_refused():
    time = np.linspace(0.0, 20e-6, 20001)
    enable = enable_wave(time, dead=[], tail=18e-6)

    with pytest.raises(WaveformError, match="no dead time"):
        dead(time, enable, [np.zeros_like(time)], np.zeros_like(time))


# COMMAND LINE

def test_cli_measures_a_written_record(write_waveform, cli_figures):
    time, enable = base_record()
    first = 2.0 + bump(time, DEAD[0][0], 25e-3)
    second = 1.0 - bump(time, DEAD[2][0], 35e-3)
    supply = np.full_like(time, -8e-6)
    path = write_waveform({"time": time, "v(xdut.run)": enable, "v(xdut.outp)": first,
                           "v(xdut.outn)": second, "i(vdd)": supply})

    figures = cli_figures("measure.dead", path, "--enable", "v(xdut.run)",
                          "--output", "v(xdut.outp)", "--output", "v(xdut.outn)")

    assert figures["dead_pp_mv"] == pytest.approx(35.0, rel=1e-3)
    assert figures["dead_charge_pc"] == pytest.approx(8e-6 * 600e-9 * 1e12, rel=1e-3)
    assert figures["dead_count"] == 3


def test_cli_fails_on_garbled_file(garbled_file, run_cli):
    result = run_cli("measure.dead", garbled_file, "--enable", "v(src)", "--output", "v(vout)",
                     "--supply", "v(vout)")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.dead: error:" in result.stderr
