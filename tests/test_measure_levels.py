import os
from pathlib import Path

import numpy as np
import pytest

from measure.levels import levels
from measure.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STAIRS = [0.1, 1.65, 3.2, 1.6]
# the staircase samples every 10 ns and puts a sample on each edge; a change made half a
# sample after the edge reaches no sample of the plateau that the edge ends
HALF_SAMPLE = 5e-9


def switch_at(time, switch_times, values):
    # values[k] holds from switch k - 1 to switch k
    return np.asarray(values, dtype=float)[np.searchsorted(switch_times, time)]


def per_plateau(time, edge_times, values):
    return switch_at(time, np.add(edge_times, HALF_SAMPLE), values)


def kick(time, edge_times, height, tau=0.3e-6):
    # a decaying disturbance after every edge, gone long before the end of the plateau
    out = np.zeros_like(time)
    for edge_time in np.add(edge_times, HALF_SAMPLE):
        after_edge = time > edge_time
        out[after_edge] += height * np.exp(-(time[after_edge] - edge_time) / tau)
    return out


def output_with_errors(staircase, errors_mv):
    time, src, edge_times = staircase(STAIRS[:len(errors_mv)])
    errors = per_plateau(time, edge_times, np.asarray(errors_mv) * 1e-3)
    return time, src, src + errors + kick(time, edge_times, 0.05)


# KNOWN ANSWER

@pytest.mark.parametrize("errors_mv", [
    (3.0, -5.0),
    (-5.0, 3.0),
    (-3.0, 5.0),
    (5.0, -3.0),
    (1.0, -5.0, 3.0),
    (-1.0, 3.0, 0.5, -5.0),
])
def test_worst_error_at_plateau_end_is_its_magnitude(staircase, errors_mv):
    time, src, vout = output_with_errors(staircase, errors_mv)

    figures = levels(time, src, vout, reference=src, last="last_mv")

    assert figures == pytest.approx({"err_mv": 5.0, "last_mv": abs(errors_mv[-1])}, rel=1e-6)


def test_error_is_averaged_over_the_end_of_the_plateau(staircase):
    time, src, edge_times = staircase(STAIRS[:2])
    # 20 mV off until 1 us before each plateau ends, then 3 mV
    ends = [edge_times[0], time[-1]]
    switches = np.ravel([[end - 1e-6 + HALF_SAMPLE, end + HALF_SAMPLE] for end in ends])
    vout = src + switch_at(time, switches, [20e-3, 3e-3, 20e-3, 3e-3, 3e-3])

    assert levels(time, src, vout, reference=src) == pytest.approx({"err_mv": 3.0}, rel=1e-6)
    # 2 us window: 1 us at 20 mV, the 10 ns sample interval of the switch, 0.99 us at 3 mV
    assert levels(time, src, vout, reference=src, window=2e-6) == \
        pytest.approx({"err_mv": (20 * 1.0 + 11.5 * 0.01 + 3 * 0.99) / 2}, rel=1e-6)


# COLUMN MODE: SUPPLY CURRENT

@pytest.mark.parametrize("currents_ua, last_ua", [
    ((-7.0, -5.0, -6.0), 6.0),
    ((-5.0, -6.0, -7.0), 7.0),
    ((-6.0, -7.0, -5.0), 5.0),
])
@pytest.mark.parametrize("scale", [-1e6, 1e6])
def test_supply_current_column_gives_largest_magnitude(staircase, currents_ua, last_ua, scale):
    time, src, edge_times = staircase(STAIRS[:3])
    # each stair opens with a 40 uA surge that the settled level must not see
    current = per_plateau(time, edge_times, np.asarray(currents_ua) * 1e-6)
    current += kick(time, edge_times, -40e-6)

    figures = levels(time, src, current, scale=scale, name="max_ua", last="last_ua")

    assert figures == pytest.approx({"max_ua": 7.0, "last_ua": last_ua}, rel=1e-6)


# REFUSALS AND SHORT PLATEAUS

def test_plateau_shorter_than_window_is_skipped_but_refused_as_last(staircase):
    time, src, edge_times = staircase(STAIRS[:3], plateau=10e-6)
    vout = src + per_plateau(time, edge_times, [2e-3, -4e-3, 9e-3])
    # the record stops 0.3 us after the last edge
    keep = time <= edge_times[-1] + 0.3e-6
    time, src, vout = time[keep], src[keep], vout[keep]

    assert levels(time, src, vout, reference=src) == pytest.approx({"err_mv": 4.0}, rel=1e-6)
    with pytest.raises(WaveformError, match="last plateau is shorter"):
        levels(time, src, vout, reference=src, last="last_mv")


def test_window_longer_than_every_plateau_is_refused(staircase):
    time, src, _ = staircase(STAIRS[:2], plateau=2e-6)

    with pytest.raises(WaveformError, match="no plateau lasts"):
        levels(time, src, src, reference=src, window=3e-6)


# COMMAND LINE

@pytest.mark.parametrize("relative_dir", [False, True])
def test_cli_reads_file_relative_to_signoff_dir(staircase, write_waveform, cli_figures,
                                               tmp_path, relative_dir):
    time, src, vout = output_with_errors(staircase, (-5.0, 3.0))
    write_waveform({"time": time, "v(vout)": vout, "v(src)": src}, name="line.txt")
    signoff_dir = tmp_path
    if relative_dir:
        signoff_dir = Path(os.path.relpath(tmp_path, ROOT))

    figures = cli_figures("measure.levels", "line.txt", "--last", "last_mv",
                          signoff_dir=signoff_dir)

    assert figures == pytest.approx({"err_mv": 5.0, "last_mv": 3.0}, rel=1e-5)


@pytest.mark.parametrize("scale", [["--scale", "-1e6"], ["--scale=-1e6"]])
def test_cli_supply_current_from_simulator_layout(cli_figures, scale):
    path = CASES / "measure_levels_supply.txt"

    current = cli_figures("measure.levels", path, "--column", "i(vdd)", *scale,
                          "--name", "max_ua", "--last", "last_ua")
    error = cli_figures("measure.levels", path, "--last", "last_mv")

    assert current == pytest.approx({"max_ua": 6.1, "last_ua": 4.8}, rel=1e-5)
    assert error == pytest.approx({"err_mv": 2.5, "last_mv": 0.5}, rel=1e-5)


def test_cli_column_needs_a_name(run_cli):
    result = run_cli("measure.levels", CASES / "measure_levels_supply.txt", "--column", "i(vdd)")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.levels: error: --column needs --name" in result.stderr


def test_cli_measures_clean_record(clean_file, cli_figures):
    assert cli_figures("measure.levels", clean_file) == {"err_mv": 0.0}


def test_cli_fails_on_garbled_file(garbled_file, run_cli):
    result = run_cli("measure.levels", garbled_file)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.levels: error:" in result.stderr
