import numpy as np
import pytest

from measure.branches import BRANCHES, COLUMNS, SUPPLY, figures, largest, stair_currents
from measure.waveform import WaveformError

STAIR = 8e-6
LEVELS = [0.0, 0.1, 0.2, 0.1]
MICRO = 1e-6
HALF_SAMPLE = 5e-9


def consistent(m10s=0.0, output=0.0, clamps=0.0, load=0.0):
    # branch currents in uA whose VDD and VSS sides both add up to the supply; load is the current
    # into the column, sourced by M23 and seen on the VDD side only
    currents = {"m1": 1.0, "m2": 0.5, "m3": 0.5, "m4": 0.25, "m4d": 0.25, "m4p": 0.25, "m4n": 0.25,
                "m5": 0.75, "m10": 2.0, "m10s": m10s, "m11": 1.0, "m12a": 0.5, "m12b": 0.5,
                "c1": clamps, "c2": clamps, "c3": clamps,
                "m21": output / 9, "m22": output / 9, "m23": output * 8 / 9 + load, "m24": output * 8 / 9}
    # the fold sources and the P tail return through the N tail, the clamp, the mirror and the clamps
    mirror = 4.0 - 0.75 - m10s - 3 * clamps
    currents.update({"m19": mirror / 2, "m20a": mirror / 4, "m20b": mirror / 4})
    supply = sum(currents[name] for name in ("m1", "m3", "m4d", "m4p", "m10", "m11", "m12a", "m12b",
                                             "m21", "m23"))
    return currents, supply


def record(staircase, stairs):
    # stairs: one (currents, supply) a stair, in uA
    time, src, edge_times = staircase(LEVELS[:len(stairs)], plateau=STAIR)
    index = np.searchsorted(np.add(edge_times, HALF_SAMPLE), time)
    # a surge after every edge that the settled value must not see
    surge = np.zeros_like(time)
    for edge_time in edge_times:
        after = time > edge_time
        surge[after] += 50e-6 * np.exp(-(time[after] - edge_time) / 0.3e-6)
    columns = {name: MICRO * np.array([currents[name] for currents, _ in stairs])[index] for name in BRANCHES}
    columns["m23"] = columns["m23"] + surge
    supply = -MICRO * np.array([total for _, total in stairs])[index] - surge
    return time, src, columns, supply


# KNOWN ANSWER

def test_each_stair_has_its_branches_and_both_sides_account_for_the_supply(staircase):
    stairs = [consistent(), consistent(m10s=1.5, output=0.09), consistent(clamps=0.004)]
    time, src, columns, supply = record(staircase, stairs)

    rows = stair_currents(time, src, columns, supply)

    assert [row["direction"] for row in rows] == ["first", "up", "up"]
    for row, (currents, total) in zip(rows, stairs):
        assert {name: row[name] / MICRO for name in BRANCHES} == pytest.approx(currents, abs=1e-9)
        assert row["total"] / MICRO == pytest.approx(total, rel=1e-9)
        assert row["vdd_side"] / MICRO == pytest.approx(total, rel=1e-9)
        assert row["vss_side"] / MICRO == pytest.approx(total, rel=1e-9)
    assert rows[1]["m10s"] / rows[1]["m10"] == pytest.approx(0.75)
    assert rows[0]["total"] / MICRO == pytest.approx(6.0)


def test_column_current_is_left_on_the_vss_side_only(staircase):
    stairs = [consistent(), consistent(load=0.005)]
    time, src, columns, supply = record(staircase, stairs)

    rows = stair_currents(time, src, columns, supply)

    assert rows[1]["left_vdd"] == pytest.approx(0.0, abs=1e-15)
    assert rows[1]["left_vss"] == pytest.approx(5e-9, rel=1e-6)
    assert figures(rows)["left_max_na"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("order", [(0.0, 3.6), (3.6, 0.0)])
def test_largest_branch_and_total_in_either_order(staircase, order):
    # 3.6 uA of shoot-through puts 3.2 uA in M23, above M10's 2 uA
    stairs = [consistent(output=value) for value in order]
    time, src, columns, supply = record(staircase, stairs)

    rows = stair_currents(time, src, columns, supply)

    assert [largest(row)[0] for row in rows] == ["m23" if value else "m10" for value in order]
    assert [largest(row)[1] / MICRO for row in rows] == pytest.approx([3.2 if value else 2.0 for value in order])
    assert figures(rows)["total_max_ua"] == pytest.approx(9.6, rel=1e-9)
    assert figures(rows)["branch_max_ua"] == pytest.approx(3.2, rel=1e-9)


# ACCOUNTING FAILURES

def test_missing_branch_is_caught(staircase):
    time, src, columns, supply = record(staircase, [consistent(), consistent()])
    columns["m11"] = np.zeros_like(time)

    with pytest.raises(WaveformError, match="VDD side leaves"):
        figures(stair_currents(time, src, columns, supply))


def test_pmos_current_of_the_wrong_sign_is_caught(staircase):
    time, src, columns, supply = record(staircase, [consistent(m10s=1.5), consistent()])
    columns["m10s"] = -columns["m10s"]

    with pytest.raises(WaveformError, match="stair 0 .* VSS side leaves"):
        figures(stair_currents(time, src, columns, supply))


def test_supply_of_the_wrong_sign_is_caught(staircase):
    time, src, columns, supply = record(staircase, [consistent(), consistent()])

    with pytest.raises(WaveformError, match="draws .* from VDD"):
        figures(stair_currents(time, src, columns, -supply))


def test_missing_branch_column_is_refused(staircase):
    time, src, columns, supply = record(staircase, [consistent(), consistent()])
    del columns["c2"]

    with pytest.raises(WaveformError, match="no current of c2"):
        stair_currents(time, src, columns, supply)


def test_stair_shorter_than_the_window_is_refused(staircase):
    time, src, columns, supply = record(staircase, [consistent(), consistent()])
    keep = time <= STAIR + 0.3e-6

    with pytest.raises(WaveformError, match="less than"):
        stair_currents(time[keep], src[keep], {name: values[keep] for name, values in columns.items()},
                       supply[keep])


# COMMAND LINE

def branch_file(staircase, write_waveform):
    time, src, columns, supply = record(staircase, [consistent(), consistent(m10s=1.5, output=3.6)])
    table = {"time": time, "v(dac)": src, SUPPLY: supply}
    table.update({column: columns[name] for name, column in zip(BRANCHES, COLUMNS)})
    return write_waveform(table, name="branch_current.txt")


def test_cli_prints_total_largest_branch_and_what_is_left(staircase, write_waveform, cli_figures):
    figures_printed = cli_figures("measure.branches", branch_file(staircase, write_waveform))

    assert figures_printed["total_max_ua"] == pytest.approx(9.6, rel=1e-6)
    assert figures_printed["branch_max_ua"] == pytest.approx(3.2, rel=1e-6)
    assert figures_printed["left_max_na"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("garble", ["missing_column", "text_in_number", "truncated_row", "missing_file"])
def test_cli_fails_on_garbled_input(staircase, write_waveform, run_cli, garble):
    path = branch_file(staircase, write_waveform)
    lines = path.read_text().splitlines()
    if garble == "missing_column":
        lines[0] = lines[0].replace("m24_ids", "m24_idx")
    elif garble == "text_in_number":
        fields = lines[500].split()
        fields[3] = "1.0e-6x"
        lines[500] = " ".join(fields)
    elif garble == "truncated_row":
        lines[-1] = " ".join(lines[-1].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    if garble == "missing_file":
        path.unlink()

    result = run_cli("measure.branches", path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.branches: error:" in result.stderr
