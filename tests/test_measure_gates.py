import numpy as np
import pytest

from measure.gates import COLUMNS, gates, leakage, leaving, rest_margin
from measure.waveform import WaveformError

PLATEAU = 30e-6
NANO = 1e-9

# mirror outputs at unequal shares of M19, so that a swapped gate or ratio shows
QUIET = dict.fromkeys(COLUMNS, 0.0) | {"m19_ids": 1.6e-6, "m20a_ids": 0.8e-6, "m20b_ids": 0.4e-6}

# the hand figures at mid-scale: 65 nA at GP; GN's P half is made smaller to give 40 nA
OPEN = {"open_m12a_ids": 0.5e-6, "open_m6a_ids": 0.161e-6, "open_m20a_ids": 0.8125e-6,
        "open_m8a_ids": 0.5385e-6, "open_m12b_ids": 0.5e-6, "open_m6b_ids": 0.214e-6,
        "open_m20b_ids": 0.8125e-6, "open_m8b_ids": 0.4865e-6, "open_m19_ids": 1.625e-6}


def values(**changes):
    return QUIET | changes


# SIGNS

@pytest.mark.parametrize("column, value, expected", [
    ("c2_ide", 1e-9, 1e-9),         # NMOS conducting drain to source
    ("mpg_ide", 1e-9, -1e-9),       # PMOS conducting source to drain: into its drain node
    ("m17_ijd", -1e-9, 1e-9),       # reverse NMOS junction: out of the drain node
    ("m14_ijd", -1e-9, -1e-9),      # reverse PMOS junction: into the drain node
    ("m17_ijs", -2e-9, 2e-9),
])
def test_current_leaving_a_node_follows_the_device_type(column, value, expected):
    assert leaving(column, value) == pytest.approx(expected)


def test_unknown_quantity_is_refused():
    with pytest.raises(WaveformError, match="neither"):
        leaving("m14_ids", 1e-9)


# GROUPS AT EACH GATE

@pytest.mark.parametrize("changes, gate, group, expected_na", [
    ({"c2_ide": 30e-9}, "gp", "clamp", -30.0),          # pulls GP's bottom branch
    ({"c2_ide": 30e-9}, "gn", "clamp", 0.0),
    ({"c3_ide": 20e-9}, "gn", "clamp", 20.0),           # pulls GN further to VSS
    ({"c3_ide": 20e-9}, "gp", "clamp", 0.0),
    ({"c1_ide": 10e-9}, "gp", "mirror_clamp", 5.0),     # M20a copies half of M19's loss
    ({"c1_ide": 10e-9}, "gn", "mirror_clamp", -2.5),    # M20b a quarter, against GN's rest
    ({"mpg_ide": 4e-9}, "gp", "park", 4.0),             # off switch from VDD into GP
    ({"mng_ide": 3e-9}, "gn", "park", 3.0),             # off switch from GN to VSS
    ({"mpg_ide": 4e-9}, "gn", "park", 0.0),
    ({"m17_ijd": -2e-9, "m14_ijd": -0.5e-9}, "gp", "cascodes", -1.5),
    ({"m18_ijd": -2e-9, "m15_ijs": -0.5e-9}, "gn", "cascodes", 1.5),
    ({"m8a_ijd": -1e-9}, "gp", "other", 1.0),            # P half's junction feeds FP2A
    ({"m6b_ijd": -1e-9}, "gn", "other", 1.0),            # N half's junction drains FN2B
    ({"m13_ijd": -1e-9}, "gp", "other", -0.5),           # into X, more for M20a to copy
])
def test_each_leak_lands_in_its_group_signed_towards_rest(changes, gate, group, expected_na):
    found = leakage(values(**changes), gate)

    assert found[group] == pytest.approx(expected_na * NANO, abs=1e-15)
    others = [name for name in found if name not in (group, "total")]
    assert all(found[name] == pytest.approx(0.0, abs=1e-15) for name in others)
    assert found["total"] == pytest.approx(expected_na * NANO, abs=1e-15)


def test_leaks_add_up_per_gate():
    found = leakage(values(c2_ide=30e-9, c1_ide=10e-9, mpg_ide=4e-9, m17_ijd=-2e-9), "gp")

    assert found["total"] == pytest.approx((-30 + 5 + 4 - 2) * NANO)


# REST MARGIN

def test_rest_margin_is_top_minus_bottom_at_gp_and_bottom_minus_top_at_gn():
    assert rest_margin(values(**OPEN), "gp") == pytest.approx(65e-9, rel=1e-6)
    assert rest_margin(values(**OPEN), "gn") == pytest.approx(40e-9, rel=1e-6)


@pytest.mark.parametrize("leak", [{"open_c1_ide": 16.25e-9}, {"open_m16_ijd": -16.25e-9}],
                         ids=["clamp_on_fp1", "junction_on_x"])
def test_the_open_copys_mirror_leak_is_put_back_into_its_outputs(leak):
    # 1 % of M19's input leaves the copy's mirror, and M20a and M20b each lose 8.125 nA by it
    assert rest_margin(values(**(OPEN | leak)), "gp") == pytest.approx(56.875e-9, rel=1e-6)
    assert rest_margin(values(**(OPEN | leak)), "gn") == pytest.approx(48.125e-9, rel=1e-6)


def test_a_bottom_branch_above_the_top_gives_a_negative_margin_at_gp():
    found = rest_margin(values(**(OPEN | {"open_m20a_ids": 0.9e-6})), "gp")

    assert found == pytest.approx((0.339 - 0.3615) * 1e-6, rel=1e-6)


@pytest.mark.parametrize("figure, broken", [(rest_margin, {"open_m6a_ids": np.nan}),
                                             (rest_margin, {"open_c1_ide": np.nan}),
                                             (leakage, {"m19_ids": np.inf})])
def test_non_finite_value_is_refused(figure, broken):
    with pytest.raises(WaveformError, match="not finite"):
        figure(values(**(OPEN | broken)), "gp")


def test_missing_value_is_refused():
    incomplete = values(**OPEN)
    del incomplete["c2_ide"]

    with pytest.raises(WaveformError, match="no value 'c2_ide'"):
        leakage(incomplete, "gp")


# WHOLE RECORD

def record(staircase, levels, clamp_leaks):
    # the GP clamp leaks a different current at each rest
    time, src, edge_times = staircase(levels, plateau=PLATEAU, step=50e-9)
    columns = {name: np.full_like(time, value) for name, value in values(**OPEN).items()}
    # the leak changes within each DAC ramp, away from the rest windows
    columns["c2_ide"] = np.asarray(clamp_leaks)[np.searchsorted(np.add(edge_times, 10e-9), time)]
    return time, src, columns


@pytest.mark.parametrize("clamp_leaks", [(0.0, 10e-9, 30e-9), (0.0, 30e-9, 10e-9)],
                         ids=["worst_last", "worst_first"])
def test_smallest_net_current_over_the_rests(staircase, clamp_leaks):
    time, src, columns = record(staircase, [1.65, 1.67, 1.65], clamp_leaks)

    figures = gates(time, src, columns)

    assert figures["gp_net_min_na"] == pytest.approx(65.0 - 30.0, rel=1e-4)
    assert figures["gn_net_min_na"] == pytest.approx(40.0, rel=1e-4)


def test_cli_reads_the_deck_record(staircase, write_waveform, cli_figures):
    time, src, columns = record(staircase, [1.65, 1.67, 1.65], (0.0, 10e-9, 30e-9))
    path = write_waveform({"time": time, "v(dac)": src, **columns}, name="gate_rest.txt")

    assert cli_figures("measure.gates", path) == \
        pytest.approx({"gp_net_min_na": 35.0, "gn_net_min_na": 40.0}, rel=1e-4)


@pytest.mark.parametrize("garbled", ["nan", "missing_column"])
def test_cli_fails_on_a_garbled_record(staircase, write_waveform, run_cli, garbled):
    time, src, columns = record(staircase, [1.65, 1.67, 1.65], (0.0, 10e-9, 30e-9))
    if garbled == "nan":
        columns["m19_ids"][len(time) - 3] = np.nan
    else:
        del columns["c3_ide"]
    path = write_waveform({"time": time, "v(dac)": src, **columns}, name="gate_rest.txt")

    result = run_cli("measure.gates", path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.gates: error:" in result.stderr


def test_cli_fails_on_the_shared_garbled_files(garbled_file, run_cli):
    result = run_cli("measure.gates", garbled_file)

    assert result.returncode != 0
    assert "measure.gates: error:" in result.stderr


def test_record_without_a_small_step_is_refused(staircase):
    time, src, columns = record(staircase, [0.1, 3.2], (0.0, 0.0))

    with pytest.raises(WaveformError, match="no step of 50 mV or less"):
        gates(time, src, columns)
