import math
from pathlib import Path

import numpy as np
import pytest

from model import fit

CASES = Path(__file__).resolve().parent / "cases"
VDD = 3.3
CLOAD = 1e-9


# NETLIST

@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("10meg", 10e6), ("2.5", 2.5),
                                         ("1e-3", 1e-3), ("89.3788p", 89.3788e-12),
                                         ("0.42244m", 0.42244e-3), ("4k", 4e3)])
def test_spice_numbers(text, value):
    assert fit.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "1.2.3u", "u5"])
def test_garbled_spice_number_is_refused(text):
    with pytest.raises(fit.FitError, match="not a SPICE number"):
        fit.spice_number(text)


def test_output_stage_ratios_from_the_device_widths():
    text = (CASES / "model_netlist.spice").read_text()

    assert fit.output_ratios(text) == pytest.approx({"m_src": 8.0, "m_snk": 8.0})


def test_a_finger_less_in_the_second_stage_moves_the_ratio():
    text = (CASES / "model_netlist.spice").read_text()
    fewer = "\n".join(line for line in text.splitlines() if not line.startswith("X4 "))

    assert fit.output_ratios(fewer) == pytest.approx({"m_src": 6.0, "m_snk": 8.0})


def test_resistor_network_from_vout1_to_vout():
    found = fit.instances((CASES / "model_netlist.spice").read_text(), "wisp_column")

    network = fit.rc_network(found)

    assert sorted(name for name, *_ in network) == ["x10", "x11", "x12"]


def test_broken_resistor_path_is_refused():
    text = (CASES / "model_netlist.spice").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("X11 "))

    with pytest.raises(fit.FitError, match="no resistor path from vout1 to vout"):
        fit.rc_network(fit.instances(broken, "wisp_column"))


def test_netlist_without_the_cell_is_refused():
    with pytest.raises(fit.FitError, match="no subcircuit wisp_column"):
        fit.instances(".subckt other a b\nR1 a b 1k\n.ends other\n", "wisp_column")


def test_netlist_without_a_first_stage_is_refused():
    text = (CASES / "model_netlist.spice").read_text()
    no_first = "\n".join(line for line in text.splitlines() if not line.startswith("X5 "))

    with pytest.raises(fit.FitError, match="sg13_hv_nmos from vss to vout1"):
        fit.output_ratios(no_first)


# SLEW

def swing_record(limits, vdsat, m=8.0, lead=1.0, step=2e-9):
    """Full-swing steps into CLOAD whose load current follows the model's slew law with the
    given (source, sink) limits while VOUT1 leads VOUT by a fixed voltage, then a first-order
    approach once VOUT1 reaches the final level."""
    low, high, first_edge, plateau = 0.1, VDD - 0.1, 2e-6, 12e-6
    time = np.arange(0.0, first_edge + 2 * plateau, step)
    corners = [0, first_edge, first_edge + 20e-9, first_edge + plateau,
               first_edge + plateau + 20e-9, time[-1]]
    src = np.interp(time, corners, [low, low, high, high, low, low])
    final = np.where(time <= first_edge, low,
                     np.where(time <= first_edge + plateau, high, low))
    vout, vout1 = np.full_like(time, low), np.full_like(time, low)
    value = low
    for index in range(1, len(time)):
        target = final[index]
        rising = target > value
        first = min(value + lead, target) if rising else max(value - lead, target)
        if abs(target - first) < 0.05:
            value += (target - value) * (1 - math.exp(-step / 1e-6))
        elif rising:
            shape = np.tanh((VDD - first) / vdsat) + m * np.tanh((VDD - value) / vdsat)
            value += limits[0] * shape / CLOAD * step
        else:
            shape = np.tanh(first / vdsat) + m * np.tanh(value / vdsat)
            value -= limits[1] * shape / CLOAD * step
        vout[index], vout1[index] = value, first
    return time, src, vout, vout1


@pytest.mark.parametrize("limits", [(0.2e-3, 0.3e-3), (0.3e-3, 0.2e-3)])
def test_current_limits_and_triode_voltage_of_each_edge(limits):
    time, src, vout, vout1 = swing_record(limits, vdsat=1.1)

    source = fit.current_limit(time, src, vout, vout1, VDD, CLOAD, 8.0, rising=True)
    sink = fit.current_limit(time, src, vout, vout1, VDD, CLOAD, 8.0, rising=False)

    assert source[0] == pytest.approx(limits[0], rel=0.02)
    assert sink[0] == pytest.approx(limits[1], rel=0.02)
    assert source[1] == pytest.approx(1.1, rel=0.03)
    assert sink[1] == pytest.approx(1.1, rel=0.03)


def test_output_that_never_moves_is_refused():
    time, src, vout, vout1 = swing_record((0.2e-3, 0.2e-3), vdsat=1.1)

    with pytest.raises(fit.FitError, match="does not move"):
        fit.current_limit(time, src, np.full_like(vout, 0.1), vout1, VDD, CLOAD, 8.0, True)


def test_record_without_a_large_edge_is_refused():
    time = np.linspace(0, 10e-6, 1001)
    src = np.where(time < 5e-6, 1.0, 1.02)

    with pytest.raises(fit.FitError, match="no rising edge of 1 V"):
        fit.current_limit(time, src, src, src, VDD, CLOAD, 8.0, rising=True)


# DEADBAND

def staircase_record(offsets, plateau=10e-6, pre=3e-6, step=10e-9):
    """The bench's staircase with each judged level resting at the given offset (V)."""
    from model import bench
    levels = bench.staircase(VDD)
    time = np.arange(0.0, bench.duration(levels), step)
    edges = np.cumsum([length for length, _ in levels])[:-1]
    src = np.interp(time, *_corners(levels))
    rest = np.zeros_like(time)
    judged = [index for index, (length, _) in enumerate(levels) if length == plateau][1:]
    for index, offset in zip(judged, offsets):
        start = edges[index - 1] + 20e-9
        end = edges[index] if index < len(edges) else time[-1] + step
        rest[(time > start) & (time <= end)] = offset
    return time, src, src + rest


def _corners(levels):
    times, values, moment = [0.0], [levels[0][1]], 0.0
    for (length, level), (_, following) in zip(levels, levels[1:]):
        moment += length
        times += [moment, moment + 20e-9]
        values += [level, following]
    times.append(moment + levels[-1][0])
    values.append(levels[-1][1])
    return times, values


def test_rest_window_and_centre_from_both_approaches():
    # from below at vos - h, from above at vos + h, at each of the three levels
    time, src, vout = staircase_record([-1.5e-3, 2.5e-3] * 3)

    assert fit.deadband(time, src, vout) == pytest.approx((2e-3, 0.5e-3), abs=1e-5)


@pytest.mark.parametrize("offsets, half", [
    ([-1e-3, 1e-3, -3e-3, 3e-3, -2e-3, 2e-3], 2e-3),
    ([-3e-3, 3e-3, -1e-3, 1e-3, 2e-3, -2e-3], 2e-3),
])
def test_rest_window_averages_the_levels_and_takes_swapped_sides_as_a_width(offsets, half):
    time, src, vout = staircase_record(offsets)

    assert fit.deadband(time, src, vout) == pytest.approx((half, 0.0), abs=1e-5)


def test_level_approached_from_one_side_only_is_refused():
    time = np.linspace(0, 30e-6, 3001)
    src = np.interp(time, [0, 10e-6, 10.02e-6, 30e-6], [1.0, 1.0, 1.5, 1.5])

    with pytest.raises(fit.FitError, match="from one side only|from both sides"):
        fit.deadband(time, src, src)


# RESPONSE TIME

def delayed_steps(delays, tau=30e-9, step=1e-9):
    levels = [0.1, 0.12, 0.1, 0.12]
    edges = [2e-6, 4e-6, 6e-6]
    time = np.arange(0.0, 8e-6, step)
    src = np.interp(time, [0, 2e-6, 2.02e-6, 4e-6, 4.02e-6, 6e-6, 6.02e-6, 8e-6],
                    [0.1, 0.1, 0.12, 0.12, 0.1, 0.1, 0.12, 0.12])
    vout = np.full_like(time, levels[0])
    for edge, delay, before, after in zip(edges, delays, levels, levels[1:]):
        moving = time > edge + delay
        vout[moving] = after + (before - after) * np.exp(-(time[moving] - edge - delay) / tau)
    return time, src, vout


@pytest.mark.parametrize("delays", [(100e-9, 300e-9, 200e-9), (300e-9, 100e-9, 200e-9)])
def test_response_time_is_delay_plus_half_the_first_order_rise(delays):
    time, src, vout = delayed_steps(delays)

    found = fit.response_times(time, src, vout)

    expected = [delay + 30e-9 * math.log(2) for delay in delays]
    assert found == pytest.approx(expected, abs=2e-9)


def test_output_that_does_not_follow_a_small_step_is_refused():
    time, src, vout = delayed_steps((100e-9, 100e-9, 100e-9))

    with pytest.raises(fit.FitError, match="output moves"):
        fit.response_times(time, src, np.full_like(vout, 0.1))


# GRIDS

def test_grid_interpolates_in_log_of_the_value():
    values = [10e-9, 100e-9, 1e-6]
    results = [1.0, 2.0, 3.0]

    assert fit.from_grid(values, results, 1.5) == pytest.approx(math.sqrt(10) * 10e-9)
    assert fit.from_grid(values, results, 2.5) == pytest.approx(math.sqrt(10) * 100e-9)


def test_grid_takes_the_first_bracket_past_a_gap():
    values = [1, 2, 3, 4, 5]
    results = [math.nan, 1.0, 3.0, 2.0, 6.0]

    assert fit.from_grid(values, results, 2.0, scale="linear") == pytest.approx(2.5)


def test_grid_target_out_of_reach_is_refused():
    with pytest.raises(fit.FitError, match="never meets"):
        fit.from_grid([1, 2, 3], [1.0, 2.0, 3.0], 5.0)


def test_grid_floor_takes_the_first_value_only_when_asked():
    assert fit.from_grid([1, 2, 3], [1.0, 2.0, 3.0], 0.5, floor=True) == 1
    with pytest.raises(fit.FitError):
        fit.from_grid([1, 2, 3], [1.0, 2.0, 3.0], 0.5)


# CROSS-CONDUCTION

@pytest.mark.parametrize("rising, pulse", [(True, 50e-6), (False, 100e-6)])
def test_cross_charge_is_the_supply_charge_the_load_does_not_take(rising, pulse):
    step = 2e-9
    time = np.arange(0.0, 20e-6, step)
    low, high = (0.1, 3.2) if rising else (3.2, 0.1)
    src = np.interp(time, [0, 5e-6, 5.02e-6, 20e-6], [low, low, high, high])
    vout = np.interp(time, [0, 5.05e-6, 6e-6, 20e-6], [low, low, high, high])
    load = CLOAD * np.gradient(vout, time) if rising else np.zeros_like(time)
    cross = np.where((time > 6e-6) & (time <= 7e-6), pulse, 0.0)
    supply = 6e-6 + load + cross

    charge = fit.cross_charge(time, src, vout, supply, CLOAD, rising)

    assert charge == pytest.approx(pulse * 1e-6, rel=0.01, abs=1e-13)


# TURN-ON

@pytest.mark.parametrize("threshold, power", [(0.25, 1.5), (0.15, 1.8)])
def test_drive_threshold_and_power_from_the_transfer_curve(threshold, power):
    swing = np.linspace(0, 1, 201)
    over = 0.01 * np.logaddexp(0, (swing - threshold) / 0.01) / (1 - threshold)
    current = 2e-4 * over ** power

    assert fit.drive_shape(swing, current) == pytest.approx((threshold, power), abs=0.011)


def test_transfer_curve_without_current_is_refused():
    with pytest.raises(fit.FitError, match="no current"):
        fit.drive_shape(np.linspace(0, 1, 50), np.zeros(50))


# AGREEMENT

@pytest.mark.parametrize("model, worst", [
    ({"t_rise_us": 2.2, "t_fall_us": 1.8}, 10.0),
    ({"t_rise_us": 2.0, "t_fall_us": 2.2}, 22.222),
])
def test_agreement_is_the_worse_edge(model, worst):
    transistors = {"t_rise_us": 2.0, "t_fall_us": 1.8}

    assert fit.agreement(model, transistors) == pytest.approx(worst, rel=1e-4)


def test_agreement_without_a_shared_edge_is_refused():
    with pytest.raises(fit.FitError, match="no edge"):
        fit.agreement({"t_rise_us": 2.0}, {"t_fall_us": 2.0})


@pytest.mark.parametrize("misses, best", [([9.0, 4.0, 12.0], 1.5), ([4.0, 9.0, 12.0], 1.0),
                                          ([12.0, 9.0, 4.0], 2.0)])
def test_least_miss_takes_the_smallest_in_any_order(misses, best):
    assert fit.least_miss([1.0, 1.5, 2.0], misses) == best


def test_least_miss_passes_over_unmeasured_points():
    assert fit.least_miss([1.0, 1.5, 2.0], [math.inf, 7.0, math.nan]) == 1.5


@pytest.mark.parametrize("values, misses", [([1.0, 1.5], [math.inf, math.nan]),
                                            ([1.0, 1.5], [3.0]), ([1.0], [3.0])])
def test_least_miss_without_a_measured_grid_is_refused(values, misses):
    with pytest.raises(fit.FitError):
        fit.least_miss(values, misses)
