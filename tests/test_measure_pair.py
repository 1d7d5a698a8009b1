import numpy as np
import pytest

from measure.pair import lines, pair_error
from measure.waveform import WaveformError

LINE = 10e-6
STEP = 10e-9
RAMP = 20e-9
HIGH = 1.2
# positive and negative tap levels of each line, and POL
POSITIVE = [3.2, 3.2, 2.15, 1.65]
NEGATIVE = [0.1, 0.1, 1.65, 0.1]
POL = [0, 1, 0, 1]


def ramped(time, values, start=0.0):
    # one value a line, with a ramp at each line start
    corners_time, corners_level = [time[0]], [values[0]]
    for index, (before, after) in enumerate(zip(values, values[1:]), 1):
        edge = start + index * LINE
        corners_time += [edge, edge + RAMP]
        corners_level += [before, after]
    corners_time.append(time[-1])
    corners_level.append(values[-1])
    return np.interp(time, corners_time, corners_level)


def line_index(time, count):
    # a sample on a line start still belongs to the line before, as the taps and POL do
    return np.clip(np.ceil(time / LINE) - 1, 0, count - 1).astype(int)


def record(errors_odd_mv, errors_even_mv, crossed_wiring=False):
    count = len(errors_odd_mv)
    time = np.linspace(0.0, count * LINE, int(round(count * LINE / STEP)) + 1)
    positive = ramped(time, POSITIVE[:count])
    negative = ramped(time, NEGATIVE[:count])
    pol = ramped(time, [HIGH * bit for bit in POL[:count]])

    crossed = np.array(POL[:count], dtype=bool)
    if crossed_wiring:
        crossed = ~crossed
    odd_levels = np.where(crossed, NEGATIVE[:count], POSITIVE[:count])
    even_levels = np.where(crossed, POSITIVE[:count], NEGATIVE[:count])
    # each column settles within 2 us of the line start, from a 0.5 V miss
    index = line_index(time, count)
    approach = 0.5 * np.exp(-(time - index * LINE) / 0.3e-6)
    odd = odd_levels[index] + 1e-3 * np.asarray(errors_odd_mv)[index] + approach
    even = even_levels[index] + 1e-3 * np.asarray(errors_even_mv)[index] - approach
    return time, positive, negative, pol, odd, even


# KNOWN ANSWER

@pytest.mark.parametrize("odd_mv, even_mv, worst", [
    ((3.0, -5.0, 1.0, 2.0), (1.0, 1.0, -2.0, 0.5), 5.0),
    ((1.0, 1.0, -2.0, 0.5), (3.0, -5.0, 1.0, 2.0), 5.0),
    ((-1.0, 2.0, 0.5, 4.0), (0.2, -3.0, 0.1, 0.3), 4.0),
    ((0.2, -3.0, 0.1, 0.3), (-1.0, 2.0, 0.5, 4.0), 4.0),
])
def test_worst_column_error_at_line_ends(odd_mv, even_mv, worst):
    figures = pair_error(*record(odd_mv, even_mv))

    assert figures["err_mv"] == pytest.approx(worst, rel=1e-4)
    assert figures["odd_mv"] == pytest.approx(max(map(abs, odd_mv)), rel=1e-4)
    assert figures["even_mv"] == pytest.approx(max(map(abs, even_mv)), rel=1e-4)
    assert figures["lines"] == 4


def test_swapped_polarity_is_a_full_scale_error():
    figures = pair_error(*record((0.0,) * 4, (0.0,) * 4, crossed_wiring=True))

    # line 0 has 3.1 V between the taps
    assert figures["err_mv"] == pytest.approx(3100.0, rel=1e-4)


def test_columns_swapped_at_the_pins_are_caught():
    time, positive, negative, pol, odd, even = record((0.0,) * 4, (0.0,) * 4)

    assert pair_error(time, positive, negative, pol, even, odd)["err_mv"] > 1000.0


def test_error_is_averaged_over_the_end_of_each_line():
    time, positive, negative, pol, odd, even = record((0.0,) * 4, (0.0,) * 4)
    # 8 mV off on the odd column except in the last 0.2 us of every line
    in_line = time - line_index(time, 4) * LINE
    odd = odd + np.where(in_line < LINE - 0.2e-6, 8e-3, 0.0)

    assert pair_error(time, positive, negative, pol, odd, even)["err_mv"] == \
        pytest.approx(8.0 * 0.3 / 0.5, rel=2e-2)
    assert pair_error(time, positive, negative, pol, odd, even, window=0.1e-6)["err_mv"] == \
        pytest.approx(0.0, abs=1e-6)


def test_lines_end_where_any_control_moves():
    time, positive, negative, pol, _, _ = record((0.0,) * 4, (0.0,) * 4)
    found = lines(time, {"positive": positive, "negative": negative, "pol": pol})

    # line 1 changes POL alone, lines 2 and 3 change the taps as well
    assert len(found) == 4
    assert [end for _, end in found[:-1]] == pytest.approx([LINE, 2 * LINE, 3 * LINE], abs=STEP)
    assert [start for start, _ in found[1:]] == \
        pytest.approx([LINE + RAMP, 2 * LINE + RAMP, 3 * LINE + RAMP], abs=STEP)


# REFUSALS

def test_pol_that_never_changes_is_refused():
    time, positive, negative, _, odd, even = record((0.0,) * 4, (0.0,) * 4)

    with pytest.raises(WaveformError, match="POL never changes"):
        pair_error(time, positive, negative, np.zeros_like(time), odd, even)


def test_line_shorter_than_the_window_is_refused():
    time, positive, negative, pol, odd, even = record((0.0,) * 4, (0.0,) * 4)

    with pytest.raises(WaveformError, match="shorter than"):
        pair_error(time, positive, negative, pol, odd, even, window=12e-6)


# COMMAND LINE

def test_cli_measures_a_written_record(write_waveform, cli_figures):
    time, positive, negative, pol, odd, even = record((3.0, -5.0, 1.0, 2.0), (1.0,) * 4)
    path = write_waveform({"time": time, "v(dacp)": positive, "v(dacn)": negative,
                           "v(poldrive)": pol, "v(col_odd)": odd, "v(col_even)": even})

    figures = cli_figures("measure.pair", path, "--pol", "v(poldrive)")

    assert figures["err_mv"] == pytest.approx(5.0, rel=1e-4)
    assert figures["lines"] == 4


def test_cli_fails_on_garbled_file(garbled_file, run_cli):
    result = run_cli("measure.pair", garbled_file, "--positive", "v(src)", "--negative", "v(src)",
                     "--pol", "v(src)", "--odd", "v(vout)", "--even", "v(vout)")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.pair: error:" in result.stderr


def test_cli_fails_on_a_missing_column(write_waveform, run_cli):
    time, positive, negative, pol, odd, _ = record((0.0,) * 4, (0.0,) * 4)
    path = write_waveform({"time": time, "v(dacp)": positive, "v(dacn)": negative,
                           "v(pol)": pol, "v(col_odd)": odd})

    result = run_cli("measure.pair", path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "no column 'v(col_even)'" in result.stderr
