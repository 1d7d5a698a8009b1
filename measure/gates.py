import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure.steps import FINAL_WINDOW, MAX_SMALL, final_level, small_steps
from measure.waveform import (EDGE_THRESHOLD, WaveformError, join_negative, load, positive, run,
                              window)

NANO = 1e9

# DEVICE TERMINALS
# Each column of the gate_rest deck is one device value: ide is the whole current into the drain
# of a device that should carry none (a fold clamp or a park switch), ijd and ijs the junction
# current at a drain or source. The node is where that current leaves.
LEAKS = {
    "mpg_ide": "gp", "m14_ijd": "gp", "m17_ijd": "gp",
    "m12a_ijd": "fn2a", "m6a_ijd": "fn2a", "m14_ijs": "fn2a",
    "c2_ide": "fp2a", "m8a_ijd": "fp2a", "m20a_ijd": "fp2a", "m17_ijs": "fp2a",
    "mng_ide": "gn", "m15_ijd": "gn", "m18_ijd": "gn",
    "m12b_ijd": "fn2b", "m6b_ijd": "fn2b", "m15_ijs": "fn2b",
    "c3_ide": "fp2b", "m8b_ijd": "fp2b", "m20b_ijd": "fp2b", "m18_ijs": "fp2b",
    "c1_ide": "fp1", "m9_ijd": "fp1", "m19_ijd": "fp1", "m16_ijs": "fp1",
    "m13_ijd": "x", "m16_ijd": "x",
}
PMOS = {"mpg", "m12a", "m12b", "m13", "m14", "m15", "m8a", "m8b", "m9"}
MIRROR_NODES = {"fp1", "x"}
MIRROR_INPUT = "m19_ids"

# the open-loop copy: branch currents, and what leaves the mirror's input there
OPEN = "open_"
OPEN_MIRROR_LEAKS = [f"{OPEN}{column}" for column, node in LEAKS.items() if node in MIRROR_NODES]
MARGIN_COLUMNS = ["open_m12a_ids", "open_m6a_ids", "open_m20a_ids", "open_m8a_ids",
                  "open_m12b_ids", "open_m6b_ids", "open_m20b_ids", "open_m8b_ids",
                  "open_m19_ids"] + OPEN_MIRROR_LEAKS
GROUPS = ["clamp", "mirror_clamp", "park", "cascodes", "other"]


@dataclass(frozen=True)
class Gate:
    nodes: tuple          # the gate node and its two fold nodes
    rest_high: bool       # GP rests at VDD, GN at VSS
    mirror_output: str    # M20a or M20b, which copies what leaves FP1 and X
    clamp: str
    park: str
    cascodes: tuple
    top: tuple            # open loop: fold source, N input half
    bottom: tuple         # open loop: mirror output, P input half


GATES = {
    "gp": Gate(("gp", "fn2a", "fp2a"), True, "m20a_ids", "c2", "mpg", ("m14", "m17"),
               ("open_m12a_ids", "open_m6a_ids"), ("open_m20a_ids", "open_m8a_ids")),
    "gn": Gate(("gn", "fn2b", "fp2b"), False, "m20b_ids", "c3", "mng", ("m15", "m18"),
               ("open_m12b_ids", "open_m6b_ids"), ("open_m20b_ids", "open_m8b_ids")),
}
COLUMNS = list(LEAKS) + ["m19_ids", "m20a_ids", "m20b_ids"] + MARGIN_COLUMNS


# ARITHMETIC

def _value(values, name):
    if name not in values:
        raise WaveformError(f"no value '{name}'")
    value = float(values[name])
    if not np.isfinite(value):
        raise WaveformError(f"value '{name}' is not finite")
    return value


def leaving(column, value) -> float:
    # PSP reports a PMOS's currents with the signs of an NMOS
    device, _, quantity = column.removeprefix(OPEN).rpartition("_")
    sign = -1.0 if device in PMOS else 1.0
    if quantity == "ide":
        return sign * value
    if quantity in ("ijd", "ijs"):
        return -sign * value
    raise WaveformError(f"'{column}' is neither a drain current nor a junction current")


def leakage(values, name) -> dict:
    # Each current, in A, signed towards the gate's rest rail: into GP, out of GN. A current
    # leaving the gate or one of its fold nodes is taken from the branch that holds the gate
    # at rest; one leaving the mirror's input is copied to the gate's mirror output.
    gate = GATES[name]
    ratio = _value(values, gate.mirror_output) / _value(values, MIRROR_INPUT)
    sums = dict.fromkeys(GROUPS, 0.0)
    for column, node in LEAKS.items():
        if node in gate.nodes:
            into = -leaving(column, _value(values, column))
        elif node in MIRROR_NODES:
            into = ratio * leaving(column, _value(values, column))
        else:
            continue
        device = column.rpartition("_")[0]
        if device == gate.clamp:
            group = "clamp"
        elif device == "c1":
            group = "mirror_clamp"
        elif device == gate.park:
            group = "park"
        elif device in gate.cascodes:
            group = "cascodes"
        else:
            group = "other"
        sums[group] += into if gate.rest_high else -into
    sums["total"] = sum(sums[group] for group in GROUPS)
    return sums


def rest_margin(values, name) -> float:
    # Top minus bottom branch at GP, bottom minus top at GN, in A, from the open-loop copy. The
    # copy's mirror loses what its own clamp and junctions take from M19's input, and that share
    # is put back into M20a and M20b so that leakage() alone accounts for it.
    gate = GATES[name]
    mirror = _value(values, f"{OPEN}{MIRROR_INPUT}")
    lost = sum(leaving(column, _value(values, column)) for column in OPEN_MIRROR_LEAKS)
    output = _value(values, gate.bottom[0]) * (mirror + lost) / mirror
    top = _value(values, gate.top[0]) - _value(values, gate.top[1])
    bottom = output - _value(values, gate.bottom[1])
    return top - bottom if gate.rest_high else bottom - top


def rest_values(time, columns, edge, final_window=FINAL_WINDOW) -> dict:
    found = {}
    for name, values in columns.items():
        _, samples = window(time, values, edge.plateau.end - final_window, edge.plateau.end)
        if not np.isfinite(samples).all():
            raise WaveformError(f"non-finite '{name}' at the rest after the edge at {edge.time:.6g} s")
        found[name] = final_level(time, values, edge, final_window)
    return found


def gate_rest(time, columns, edge, final_window=FINAL_WINDOW) -> dict:
    values = rest_values(time, columns, edge, final_window)
    figures = {}
    for name in GATES:
        margin = rest_margin(values, name)
        currents = leakage(values, name)
        figures[f"{name}_margin_na"] = NANO * margin
        for group, current in currents.items():
            figures[f"{name}_{group}_na"] = NANO * current
        figures[f"{name}_net_na"] = NANO * (margin + currents["total"])
    return figures


# WHOLE RECORD

def gates(time, src, columns, max_small=MAX_SMALL, final_window=FINAL_WINDOW,
          threshold=EDGE_THRESHOLD) -> dict:
    found = small_steps(time, src, max_small, threshold)
    if not found:
        raise WaveformError(f"no step of {max_small * 1e3:g} mV or less in the stimulus")
    rests = [gate_rest(time, columns, edge, final_window) for edge in found]
    return {f"{name}_net_min_na": min(rest[f"{name}_net_na"] for rest in rests) for name in GATES}


def measure(path, src="v(dac)", **options) -> dict:
    data = load(path, [src] + COLUMNS)
    return gates(data["time"], data[src], {name: data[name] for name in COLUMNS}, **options)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="measure.gates",
        description="Rest margin and leakage at GP and GN after each small step of src, "
                    "signed towards each gate's rest rail: the smallest net current of each gate.")
    parser.add_argument("file", help="wrdata file of the gate_rest deck, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--src", default="v(dac)", help="stimulus column (default %(default)s)")
    parser.add_argument("--max-small", type=positive, default=MAX_SMALL,
                        help="largest |step| whose rest is read, V (default %(default)g)")
    parser.add_argument("--final-window", type=positive, default=FINAL_WINDOW,
                        help="end of plateau averaged for the rest, s (default %(default)g)")
    parser.add_argument("--threshold", type=positive, default=EDGE_THRESHOLD,
                        help="smallest src change taken as an edge, V (default %(default)g)")
    args = parser.parse_args(join_negative(argv))
    return run(parser.prog, measure, args.file, src=args.src, max_small=args.max_small,
               final_window=args.final_window, threshold=args.threshold)


if __name__ == "__main__":
    sys.exit(main())
