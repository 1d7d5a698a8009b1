import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TIME = "time"
MIN_SAMPLES = 10
EDGE_THRESHOLD = 1e-3

# A still stretch of src shorter than this is part of a ramp, not a plateau: right
# after a PWL corner the simulator can take steps of a picosecond or less, so two
# samples inside a ramp may hold the same value.
MIN_PLATEAU = 1e-9


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Plateau:
    start: float
    end: float
    level: float

    @property
    def length(self) -> float:
        return self.end - self.start


@dataclass(frozen=True)
class Edge:
    time: float
    before: float
    after: float
    plateau: Plateau

    @property
    def step(self) -> float:
        return self.after - self.before

    @property
    def rising(self) -> bool:
        return self.after > self.before


# LOADING

def resolve(path) -> Path:
    path = Path(path)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not path.is_absolute():
        return Path(base) / path
    return path


def load(path, columns) -> dict:
    path = resolve(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    _, header = lines[0]
    if _is_number(header[0]):
        raise WaveformError(f"{path}: first line is not a header of vector names")
    names = [name.lower() for name in header]

    wanted = [TIME] + [name for name in columns if name.lower() != TIME]
    positions = {}
    for name in wanted:
        matches = [index for index, known in enumerate(names) if known == name.lower()]
        if not matches:
            raise WaveformError(f"{path}: no column '{name}' in header: {' '.join(header)}")
        if len(matches) > 1:
            raise WaveformError(f"{path}: column '{name}' appears {len(matches)} times")
        positions[name] = matches[0]

    rows = lines[1:]
    if len(rows) < MIN_SAMPLES:
        raise WaveformError(f"{path}: {len(rows)} samples, at least {MIN_SAMPLES} needed")
    for number, fields in rows:
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header names {len(header)}")

    try:
        table = np.array([[float(field) for field in fields] for _, fields in rows])
    except ValueError:
        number, field = _first_bad_field(rows)
        raise WaveformError(f"{path}:{number}: not a number: '{field}'") from None
    bad = ~np.isfinite(table)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        number, fields = rows[row]
        raise WaveformError(f"{path}:{number}: non-finite value in '{' '.join(fields)}'")

    data = {name: table[:, index] for name, index in positions.items()}
    steps = np.diff(data[TIME])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}:{rows[row][0]}: time does not increase")
    return data


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def _first_bad_field(rows):
    return next((number, field) for number, fields in rows
                for field in fields if not _is_number(field))


# PLATEAUS AND EDGES

def plateaus(time, src, threshold=EDGE_THRESHOLD) -> list:
    if threshold <= 0:
        raise WaveformError(f"edge threshold must be positive, got {threshold}")
    still_tolerance = 1e-3 * threshold

    # runs of still samples
    moving = np.abs(np.diff(src)) > still_tolerance
    breaks = np.flatnonzero(moving)
    starts = np.concatenate(([0], breaks + 1))
    ends = np.concatenate((breaks, [len(src) - 1]))

    found = []
    for first, last in zip(starts, ends):
        if time[last] - time[first] < MIN_PLATEAU:
            continue
        level = float(src[first])
        if found and abs(level - found[-1].level) <= threshold:
            found[-1] = Plateau(found[-1].start, float(time[last]), found[-1].level)
        else:
            found.append(Plateau(float(time[first]), float(time[last]), level))

    if len(found) < 2:
        raise WaveformError(f"no edges found in the stimulus (threshold {threshold:g} V)")
    return found


def edges(time, src, threshold=EDGE_THRESHOLD) -> list:
    found = plateaus(time, src, threshold)
    return [Edge(previous.end, previous.level, following.level, following)
            for previous, following in zip(found, found[1:])]


# WINDOWS

def window(time, values, start, end):
    if not (time[0] <= start < end <= time[-1]):
        raise WaveformError(
            f"window {start:.6g} s to {end:.6g} s lies outside the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    return times, samples


def window_mean(time, values, start, end) -> float:
    times, samples = window(time, values, start, end)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(area / (end - start))


def peak_to_peak(time, values, start, end) -> float:
    _, samples = window(time, values, start, end)
    return float(samples.max() - samples.min())


# COMMAND LINE

def positive(text: str) -> float:
    value = float(text)
    if not value > 0:
        raise ValueError(text)
    return value


def non_negative(text: str) -> float:
    value = float(text)
    if not value >= 0:
        raise ValueError(text)
    return value


def join_negative(argv) -> list:
    # argparse takes '-1e6' for an option name, so a negative value in exponent form is
    # joined to the option before it, as in '--scale=-1e6'.
    argv = list(sys.argv[1:] if argv is None else argv)
    joined = []
    for argument in argv:
        if (joined and argument.startswith("-") and _is_number(argument)
                and joined[-1].startswith("--") and "=" not in joined[-1]):
            joined[-1] = f"{joined[-1]}={argument}"
        else:
            joined.append(argument)
    return joined


# REPORTING

def emit(figures: dict) -> None:
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(program: str, measure, *arguments, **options) -> int:
    try:
        figures = measure(*arguments, **options)
        emit(figures)
    except WaveformError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
