import sys
import textwrap

import numpy as np

from sizing.spice import (CORNERS, MODELS, TABLES, WRAP, Run, SizingError, aligned, clear,
                          deck_header, main, minimum_length, parameter, simulate_all,
                          update_summary, write_csv)

SUPPLY = 3.3
VDS = 1.65
TARGET = 100e-6  # A, drain current that ends the swing
CURRENTS = [10e-9, 30e-9, 100e-9, 300e-9, 1e-6]
WIDTHS = {"nmos": [4.0, 8.0, 16.0, 32.0], "pmos": [8.0, 16.0, 32.0, 64.0]}
FINGER = {"nmos": 2.0, "pmos": 4.0}  # um, as the output stage
CORNER = "tt"

# Upper bound on the gate charge per um of width at minimum L for a full-rail swing.
# Each run lasts until the widest gate could have taken it, and a device that has not
# reached the target current by then fails the run.
CHARGE_PER_UM = 10e-15
STEPS = 10000
CHARGE_SPREAD = 0.02


def fingers(device: str, width: float) -> int:
    return max(1, int(round(width / FINGER[device])))


def rest_level(device: str) -> float:
    return SUPPLY if device == "pmos" else 0.0


def stop_time(device: str, current: float) -> float:
    return CHARGE_PER_UM * max(WIDTHS[device]) / current


# DECKS

def deck(device: str, current: float) -> str:
    length = minimum_length(device)
    lines = deck_header(f"{MODELS[device]} output gate delay, {current * 1e9:g} nA", CORNER)
    lines += [".model clamp d(is=1e-15)", f"vdd vdd 0 {SUPPLY:g}", f"vdrain d 0 {VDS:g}"]
    rail = "vdd" if device == "pmos" else "0"
    vectors = []
    for index, width in enumerate(WIDTHS[device]):
        gate = f"g{index}"
        lines.append(f"xm{index} d {gate} {rail} {rail} {MODELS[device]} "
                     f"w={width:g}u l={length:g}u ng={fingers(device, width)}")

        # The clamp only holds the gate once the device is far past the target current,
        # so the other widths of the same run can finish without the node running away.
        if device == "pmos":
            lines += [f"i{index} {gate} 0 {current:g}", f"d{index} 0 {gate} clamp"]
        else:
            lines += [f"i{index} 0 {gate} {current:g}", f"d{index} {gate} vdd clamp"]
        vectors += [parameter(f"xm{index}", device, "ids"), f"v({gate})"]

    tstop = stop_time(device, current)
    rest = rest_level(device)
    lines += [".ic " + " ".join(f"v(g{index})={rest:g}" for index in range(len(WIDTHS[device]))),
              ".save " + " ".join(vectors), ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tstop / STEPS:.4g} {tstop:.4g} 0 {tstop / STEPS:.4g}",
              "wrdata delay.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_name(device: str, current: float) -> str:
    return f"delay_{device}_{current * 1e9:g}na"


# CROSSING

def crossing(data: dict, device: str, index: int, label: str) -> tuple:
    time = next(iter(data.values()))
    ids = data[parameter(f"xm{index}", device, "ids")]
    gate = data[f"v(g{index})"]
    if not ids[0] < TARGET:
        raise SizingError(f"{label}: already at {ids[0]:.3g} A when the swing starts")
    above = np.flatnonzero(ids >= TARGET)
    if not len(above):
        raise SizingError(f"{label}: never reaches {TARGET * 1e6:g} uA, "
                          f"peak {ids.max():.3g} A at {time[-1]:.3g} s")

    step = int(above[0])
    if step < 20:
        raise SizingError(f"{label}: crossing after {step} time points, the step is too coarse")
    low, high = np.log(ids[step - 1]), np.log(ids[step])
    fraction = (np.log(TARGET) - low) / (high - low)
    moment = time[step - 1] + fraction * (time[step] - time[step - 1])
    voltage = gate[step - 1] + fraction * (gate[step] - gate[step - 1])
    return float(moment), float(voltage)


def delays(results: dict) -> list:
    rows = []
    for device in MODELS:
        for index, width in enumerate(WIDTHS[device]):
            charges = []
            for current in CURRENTS:
                name = run_name(device, current)
                moment, voltage = crossing(results[name], device, index, f"{name} W={width:g}u")
                swing = abs(voltage - rest_level(device))
                charge = current * moment
                charges.append(charge)
                rows.append((device, width, minimum_length(device), fingers(device, width),
                             current * 1e9, moment * 1e9, swing, charge * 1e15,
                             charge / swing * 1e15))

            # The models are quasi-static, so the gate charge at the crossing cannot
            # depend on the current. A spread means the time step is too coarse.
            spread = max(charges) / min(charges) - 1
            if spread > CHARGE_SPREAD:
                raise SizingError(f"{device} W={width:g}u: gate charge differs by "
                                  f"{spread:.1%} between currents")
    return rows


# SUMMARY

def significant(value: float) -> str:
    return f"{value:.0f}" if value >= 1000 else f"{value:.3g}"


def label(current: float) -> str:
    return f"{current * 1e9:g} nA" if current < 1e-6 else f"{current * 1e6:g} uA"


def summary(rows: list) -> list:
    table = [["device", "W", "ng", "|VGS|", "C avg"] + [label(current) for current in CURRENTS],
             ["", "um", "", "V", "fF"] + ["ns"] * len(CURRENTS)]
    for device in MODELS:
        for width in WIDTHS[device]:
            mine = [row for row in rows if row[0] == device and row[1] == width]
            table.append([device, f"{width:g}", f"{mine[0][3]}", f"{mine[0][6]:.3f}",
                          f"{np.mean([row[8] for row in mine]):.1f}"]
                         + [significant(row[5]) for row in mine])
    text = (f"Time for a constant current into the gate of an output device to swing the gate "
            f"from its rail until the device carries {TARGET * 1e6:g} uA. Each value comes "
            f"from a transient with an ideal current source at {CORNER} "
            f"{CORNERS[CORNER][1]:g} C. The devices have "
            f"minimum L and {FINGER['pmos']:g} um (pmos) or {FINGER['nmos']:g} um (nmos) "
            f"fingers, as in wc_out. The drain is held at |VDS| = {VDS:g} V, so Cgd is not "
            f"multiplied by any stage gain. |VGS| is the gate swing at {TARGET * 1e6:g} uA and "
            f"C avg is the gate charge divided by that swing.")
    return textwrap.wrap(text, WRAP) + [""] + aligned(table)


def delay() -> None:
    clear(["delay.csv"], ["OUTPUT GATE DELAY"])

    runs = [Run(run_name(device, current), deck(device, current), "delay.txt", STEPS // 2)
            for device in MODELS for current in CURRENTS]
    rows = delays(simulate_all(runs))
    write_csv(TABLES / "delay.csv",
              ["device", "w_um", "l_um", "ng", "current_na", "time_ns", "abs_vgs_v",
               "charge_fc", "cgate_ff"], rows)
    update_summary("OUTPUT GATE DELAY", summary(rows))
    print(f"delay table written to {TABLES / 'delay.csv'}")


if __name__ == "__main__":
    sys.exit(main("sizing.delay", delay))
