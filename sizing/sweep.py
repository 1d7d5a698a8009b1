import math
import sys
import textwrap

import numpy as np

from sizing.spice import (BOLTZMANN_OVER_Q, CORNERS, MODELS, TABLES, WRAP, Run, SizingError,
                          aligned, clear, deck_header, main, minimum_length, parameter,
                          simulate_all, update_summary, write_csv)

LENGTHS = [0.5, 1.0, 2.0, 2.5, 4.0, 6.0, 8.0, 10.0]  # um, the kit minimum is added per device
WIDTH = 10.0  # um, one finger
SUPPLY = 3.3
VDS = 1.65
VGS_STOP = 3.3
VGS_STEP = 0.01

ON_VGS = 3.0
ON_VDS = [0.3, 1.0]
ON_CURRENT = 1e-3  # A, output device at ss 85 C

GMID_GRID = np.round(np.arange(2.0, 40.01, 0.5), 1)
GMID_POINTS = [7.0, 15.0, 20.0]

# PSP reports the intrinsic cgg alone, so the gate capacitance adds the overlap terms.
PARAMETERS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]


def lengths(device: str) -> list:
    return sorted({minimum_length(device), *LENGTHS})


# DECKS

def sources(device: str) -> list:
    # The pmos rail is the source and well, so VSG and VSD are positive sweep values.
    if device == "nmos":
        lines = ["vrail rail 0 0", "vgate g rail 0", f"vdrain d rail {VDS:g}"]
        lines += [f"von{index} don{index} rail {vds:g}" for index, vds in enumerate(ON_VDS)]
    else:
        lines = [f"vrail rail 0 {SUPPLY:g}", "vgate rail g 0", f"vdrain rail d {VDS:g}"]
        lines += [f"von{index} rail don{index} {vds:g}" for index, vds in enumerate(ON_VDS)]
    return lines


def instances(device: str, corner: str) -> dict:
    chosen = {}
    if corner == "tt":
        for index, length in enumerate(lengths(device)):
            chosen[f"xl{index}"] = ("d", length)
    for index, _ in enumerate(ON_VDS):
        chosen[f"xon{index}"] = (f"don{index}", minimum_length(device))
    return chosen


def deck(device: str, corner: str) -> str:
    devices = instances(device, corner)
    lines = deck_header(f"{MODELS[device]} sizing sweep, {corner}", corner)
    lines += sources(device)
    for name, (drain, length) in devices.items():
        lines.append(f"{name} {drain} g rail rail {MODELS[device]} "
                     f"w={WIDTH:g}u l={length:g}u ng=1")
    lines.append(".save")
    for name in devices:
        lines.append("+ " + " ".join(parameter(name, device, item) for item in PARAMETERS))
    vectors = [parameter(name, device, item) for name in devices for item in PARAMETERS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vgate 0 {VGS_STOP:g} {VGS_STEP:g}", "wrdata sweep.txt " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_points() -> int:
    return int(round(VGS_STOP / VGS_STEP)) + 1


# TABLES

def figures(data: dict, device: str, instance: str) -> dict:
    vgs = next(iter(data.values()))
    ids, gm, gds, intrinsic, source_overlap, drain_overlap = (
        data[parameter(instance, device, item)] for item in PARAMETERS)
    cgg = intrinsic + source_overlap + drain_overlap
    if (ids <= 0).any() or (cgg <= 0).any():
        raise SizingError(f"{device} {instance}: drain current or Cgg not positive in the sweep")
    return {
        "vgs": vgs,
        "id_w": ids / WIDTH * 1e6,
        "gm_id": gm / ids,
        "ft": gm / (2 * math.pi * cgg) / 1e6,
        "gds_id": gds / ids,
        "gm_gds": gm / gds,
        "cgg_w": cgg / WIDTH * 1e15,
    }


def strong_branch(values: dict, label: str) -> dict:
    # Below the gm/ID peak the curve folds back, so only the side towards strong
    # inversion is a function of gm/ID.
    peak = int(np.argmax(values["gm_id"]))
    branch = {name: array[peak:] for name, array in values.items()}
    if len(branch["gm_id"]) < 10 or not (np.diff(branch["gm_id"]) < 0).all():
        raise SizingError(f"{label}: gm/ID does not fall steadily above its peak")
    return {name: array[::-1] for name, array in branch.items()}


def at_gmid(branch: dict, target: float, name: str) -> float:
    if not branch["gm_id"][0] <= target <= branch["gm_id"][-1]:
        return math.nan
    return float(np.interp(target, branch["gm_id"], branch[name]))


def gmid_tables(device: str, data: dict) -> list:
    by_vgs = []
    by_gmid = []
    design_points = []
    thermal = BOLTZMANN_OVER_Q * (CORNERS["tt"][1] + 273.15)
    for index, length in enumerate(lengths(device)):
        values = figures(data, device, f"xl{index}")
        for row in zip(values["vgs"], values["id_w"], values["gm_id"], values["ft"],
                       values["gds_id"], values["gm_gds"], values["cgg_w"]):
            by_vgs.append((length,) + row)

        branch = strong_branch(values, f"{device} L={length:g}u")
        for target in GMID_GRID:
            if branch["gm_id"][0] <= target <= branch["gm_id"][-1]:
                by_gmid.append((length, target) + tuple(
                    at_gmid(branch, target, name)
                    for name in ("vgs", "id_w", "ft", "gds_id", "gm_gds", "cgg_w")))

        peak = float(values["gm_id"].max())
        design_points.append((length, 1 / (thermal * peak), peak,
                       [(at_gmid(branch, target, "id_w"), at_gmid(branch, target, "ft"))
                        for target in GMID_POINTS]))

    write_csv(TABLES / f"{device}_tt_vgs.csv",
              ["l_um", "abs_vgs_v", "id_w_ua_per_um", "gm_id_s_per_a", "ft_mhz",
               "gds_id_per_v", "gm_gds", "cgg_ff_per_um"], by_vgs)
    write_csv(TABLES / f"{device}_tt_gmid.csv",
              ["l_um", "gm_id_s_per_a", "abs_vgs_v", "id_w_ua_per_um", "ft_mhz",
               "gds_id_per_v", "gm_gds", "cgg_ff_per_um"], by_gmid)
    return design_points


def on_table(device: str, corner: str, data: dict) -> list:
    vgs = next(iter(data.values()))
    currents = []
    for index, vds in enumerate(ON_VDS):
        ids = data[parameter(f"xon{index}", device, "ids")]
        if not ids[-1] > 0:
            raise SizingError(f"{device} {corner}: no on-current at |VDS| = {vds:g} V")
        currents.append(ids / WIDTH * 1e6)
    rows = [(minimum_length(device), gate) + tuple(current[step] for current in currents)
            for step, gate in enumerate(vgs)]
    write_csv(TABLES / f"{device}_{corner}_on.csv",
              ["l_um", "abs_vgs_v"] + [f"id_w_vds_{vds:.1f}_ua_per_um".replace(".", "p")
                                       for vds in ON_VDS], rows)
    return [float(np.interp(ON_VGS, vgs, current)) for current in currents]


# SUMMARY

def significant(value: float) -> str:
    if math.isnan(value):
        return "-"
    return f"{value:.0f}" if value >= 1000 else f"{value:.3g}"


def gmid_summary(points: dict) -> list:
    rows = [["device", "L", "n", "gm/ID max"], ["", "um", "", "S/A"]]
    for target in GMID_POINTS:
        rows[0] += [f"ID/W at {target:g}", f"fT at {target:g}"]
        rows[1] += ["uA/um", "MHz"]
    for device, table in points.items():
        for length, slope, peak, pairs in table:
            row = [device, f"{length:g}", f"{slope:.2f}", f"{peak:.1f}"]
            for id_w, ft in pairs:
                row += [significant(id_w), significant(ft)]
            rows.append(row)
    text = (f"Typical models at {CORNERS['tt'][1]:g} C, |VDS| = {VDS:g} V, VSB = 0 and "
            f"W = {WIDTH:g} um in one finger. The columns marked 'at 7', 'at 15' and 'at 20' "
            f"are read at that gm/ID in S/A, and a dash marks a gm/ID the device does not "
            f"reach. fT is gm/(2 pi Cgg), where Cgg is the intrinsic PSP cgg plus the overlap "
            f"terms cgsol and cgdol. The slope n is 1/(UT gm/ID) at the gm/ID peak.")
    return textwrap.wrap(text, WRAP) + [""] + aligned(rows)


def on_summary(currents: dict) -> list:
    milliamps = f"{ON_CURRENT * 1e3:g} mA"
    rows = [["device", "corner", "temp", "L"]
            + [f"ID/W at {vds:.1f} V" for vds in ON_VDS]
            + [f"W for {milliamps} at {vds:.1f} V" for vds in ON_VDS],
            ["", "", "C", "um"] + ["uA/um"] * len(ON_VDS) + ["um"] * len(ON_VDS)]
    for (device, corner), pair in currents.items():
        rows.append([device, corner, f"{CORNERS[corner][1]:g}", f"{minimum_length(device):g}"]
                    + [f"{value:.1f}" for value in pair]
                    + [f"{ON_CURRENT * 1e6 / value:.1f}" for value in pair])
    text = (f"Drain current per um for the output devices at |VGS| = {ON_VGS:.1f} V and "
            f"minimum L, W = {WIDTH:g} um in one finger. The voltages in the column names are "
            f"|VDS|, and the width columns give the device width that carries {milliamps}.")
    return textwrap.wrap(text, WRAP) + [""] + aligned(rows, left=2)


def sweep() -> None:
    clear([f"{device}_tt_{table}.csv" for device in MODELS for table in ("vgs", "gmid")]
          + [f"{device}_{corner}_on.csv" for device in MODELS for corner in CORNERS],
          ["GM/ID DESIGN POINTS", "OUTPUT ON-CURRENT"])

    runs = [Run(f"{device}_{corner}", deck(device, corner), "sweep.txt", sweep_points())
            for device in MODELS for corner in CORNERS]
    results = simulate_all(runs)

    points_by_device = {device: gmid_tables(device, results[f"{device}_tt"]) for device in MODELS}
    currents = {(device, corner): on_table(device, corner, results[f"{device}_{corner}"])
                for device in MODELS for corner in CORNERS}

    update_summary("GM/ID DESIGN POINTS", gmid_summary(points_by_device))
    update_summary("OUTPUT ON-CURRENT", on_summary(currents))
    print(f"tables written to {TABLES}")


if __name__ == "__main__":
    sys.exit(main("sizing.sweep", sweep))
