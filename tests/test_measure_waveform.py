import numpy as np
import pytest

from measure.waveform import (WaveformError, edges, join_negative, load, peak_to_peak, plateaus,
                              window_mean)

COLUMNS = ["v(src)", "v(vout)"]


# LOADING

def test_load_selects_columns_by_name(write_waveform):
    time = np.linspace(0.0, 1e-6, 11)
    path = write_waveform({"time": time, "v(vout)": 2 * time, "i(vdd)": -time, "v(src)": 3 * time})

    data = load(path, ["V(SRC)", "i(vdd)"])

    assert set(data) == {"time", "V(SRC)", "i(vdd)"}
    assert np.allclose(data["V(SRC)"], 3 * time)
    assert np.allclose(data["i(vdd)"], -time)


def test_load_reads_simulator_layout(tmp_path):
    rows = [" time            v(src)          v(vout)         "]
    rows += [f" {k * 1e-7:.8e}  {1.0:.8e}  {0.5 + k * 1e-3:.8e} " for k in range(12)]
    path = tmp_path / "tran.txt"
    path.write_text("\n".join(rows) + "\n\n")

    data = load(path, COLUMNS)

    assert len(data["time"]) == 12
    assert data["v(vout)"][-1] == pytest.approx(0.511)


def test_load_resolves_against_signoff_dir(write_waveform, tmp_path, monkeypatch):
    time = np.linspace(0.0, 1e-6, 11)
    write_waveform({"time": time, "v(src)": time, "v(vout)": time}, name="run.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert len(load("run.txt", COLUMNS)["time"]) == 11


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("time v(src) v(vout)\n", "samples"),
    ("time v(src) v(vout)\n" + "".join(f"{k} 0 0\n" for k in range(9)), "samples"),
    ("".join(f"{k} 0 0\n" for k in range(12)), "header"),
    ("time v(src) v(vout) v(src)\n" + "".join(f"{k} 0 0 0\n" for k in range(12)), "2 times"),
    ("time v(src) v(vout)\n" + "".join(f"{k} 0 0\n" for k in range(11)) + "11 0 inf\n",
     "non-finite"),
    ("time v(src) v(vout)\n" + "".join(f"{k % 6} 0 0\n" for k in range(12)), "increase"),
    ("time v(src) v(vout)\n" + "".join(f"{k} 0 0 0\n" for k in range(12)), "fields"),
])
def test_load_rejects_unusable_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)

    with pytest.raises(WaveformError, match=message):
        load(path, COLUMNS)


def test_load_rejects_garbled_file(garbled_file):
    with pytest.raises(WaveformError):
        data = load(garbled_file, COLUMNS)
        plateaus(data["time"], data["v(src)"])


# PLATEAUS AND EDGES

def test_edges_of_staircase(staircase):
    time, src, edge_times = staircase([0.1, 3.2, 1.6, 1.62])

    found = edges(time, src)

    assert [edge.time for edge in found] == pytest.approx(edge_times, abs=1e-12)
    assert [edge.step for edge in found] == pytest.approx([3.1, -1.6, 0.02])
    assert [edge.rising for edge in found] == [True, False, True]
    assert found[0].plateau.start == pytest.approx(10.02e-6)
    assert found[0].plateau.end == pytest.approx(20e-6)
    assert found[-1].plateau.end == pytest.approx(40e-6)


def test_first_plateau_starts_with_record(staircase):
    time, src, _ = staircase([0.05, 0.15])

    first = plateaus(time, src)[0]

    assert (first.start, first.level) == (0.0, 0.05)
    assert first.end == pytest.approx(10e-6)


def test_step_below_threshold_is_not_an_edge(staircase):
    time, src, _ = staircase([1.0, 1.0008, 1.5])

    assert len(edges(time, src)) == 1
    assert len(edges(time, src, threshold=0.5e-3)) == 2


def test_ramp_with_tiny_time_steps_is_one_edge():
    # the simulator shortens its steps after a PWL corner; equal samples inside the ramp
    time = np.concatenate((np.linspace(0, 1e-6, 101), 1e-6 + np.array([1e-13, 2e-13, 3e-13]),
                           np.linspace(1.02e-6, 2e-6, 99)))
    src = np.interp(time, [0, 1e-6, 1.02e-6, 2e-6], [0.0, 0.0, 2.0, 2.0])
    src[101:104] = src[101]

    found = edges(time, src)

    assert len(found) == 1
    assert found[0].step == pytest.approx(2.0)
    assert found[0].time == pytest.approx(1e-6)


def test_record_ending_in_a_ramp_keeps_the_earlier_plateaus():
    time = np.linspace(0, 3e-6, 301)
    src = np.interp(time, [0, 1e-6, 1.02e-6, 2.99e-6, 3e-6], [0.0, 0.0, 1.0, 1.0, 2.0])

    found = plateaus(time, src)

    assert [plateau.level for plateau in found] == pytest.approx([0.0, 1.0])


def test_flat_stimulus_has_no_edges():
    time = np.linspace(0, 1e-6, 101)

    with pytest.raises(WaveformError, match="no edges"):
        edges(time, np.full_like(time, 1.2))


# WINDOWS

def test_window_mean_weights_by_time():
    time = np.array([0.0, 0.1, 0.2, 1.0, 2.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 1.0])

    assert window_mean(time, values, 0.0, 1.0) == pytest.approx(0.85)
    assert window_mean(time, values, 0.15, 0.2) == pytest.approx(0.75)


def test_peak_to_peak_includes_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 4.0, 2.0, 0.0])

    assert peak_to_peak(time, values, 1.5, 2.5) == pytest.approx(2.0)
    assert peak_to_peak(time, values, 0.5, 2.5) == pytest.approx(3.0)


def test_window_outside_record_raises():
    time = np.linspace(0, 1.0, 11)

    with pytest.raises(WaveformError, match="outside"):
        window_mean(time, time, 0.5, 1.5)


def test_negative_values_in_exponent_form_reach_their_option():
    assert join_negative(["f.txt", "--scale", "-1e6", "--name", "max_ua"]) == \
        ["f.txt", "--scale=-1e6", "--name", "max_ua"]
    assert join_negative(["--scale=-2", "-x"]) == ["--scale=-2", "-x"]
