import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.settle import settling
from measure.waveform import WaveformError, load
from model import fit

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "wc_model.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TAP = ROOT / "benches" / "dac_tap.sp"
IREF = ROOT / "benches" / "iref_source.sp"
TOL = 6e-3
EDGE = 20e-9
SMALL = 0.02
LOADS = {"30p": 30e-12, "600p": 600e-12, "1000p": 1000e-12}
LAG_GRID = np.geomspace(5e-9, 2e-6, 14)
WINDOW_GRID = np.geomspace(20e-9, 20e-6, 13)
SLOPE_GRID = np.linspace(1.0, 3.0, 11)

# The comparators' open-loop window keeps both output stages off at rest, also where the
# closed-loop rest offsets of the two approaches coincide, so the model's edge stays at 2 mV
# or more. With no edge both gates can rest on together.
MIN_EDGE = 2e-3


class BenchError(RuntimeError):
    pass


# STIMULI
# (duration, level) pairs, each level held for its duration after a 20 ns edge

def pwl(levels) -> str:
    points, time = [(0.0, levels[0][1])], 0.0
    for (length, level), (_, following) in zip(levels, levels[1:]):
        time += length
        points += [(time, level), (time + EDGE, following)]
    points.append((time + levels[-1][0], levels[-1][1]))
    return "pwl(" + " ".join(f"{moment:.9g} {level:.6g}" for moment, level in points) + ")"


def duration(levels) -> float:
    return sum(length for length, _ in levels)


def staircase(vdd):
    # the 3 us pre-levels are shorter than the averaging window, so only the three levels count
    return [(10e-6, vdd / 2), (3e-6, 0.05), (10e-6, 0.1), (3e-6, 0.15), (10e-6, 0.1),
            (3e-6, vdd / 2 - 0.05), (10e-6, vdd / 2), (3e-6, vdd / 2 + 0.05), (10e-6, vdd / 2),
            (3e-6, vdd - 0.15), (10e-6, vdd - 0.1), (3e-6, vdd - 0.05), (10e-6, vdd - 0.1)]


def small_steps(vdd):
    low, mid, high = 0.1, vdd / 2, vdd - 0.1
    return [(6e-6, low), (4e-6, low + SMALL), (4e-6, low), (6e-6, mid), (4e-6, mid + SMALL),
            (4e-6, mid), (6e-6, high), (4e-6, high - SMALL), (4e-6, high)]


def full_swing(vdd, plateau):
    return [(10e-6, 0.1), (plateau, vdd - 0.1), (plateau, 0.1)]


def plateau_for(rc, m, cload):
    # the final approach runs at about RC CL / (1 + m), so a slower circuit gets longer plateaus
    return 8e-6 + 12 * rc * cload / (1 + m)


# SIMULATION

class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        self.kit_osdi = [kit / name for name in KIT_OSDI]
        for path in self.kit_osdi:
            if not path.is_file():
                raise BenchError(f"kit model {path} is missing (is PDK_ROOT set?)")

    def control(self, analysis, output, vectors, osdi=()):
        loads = [f"pre_osdi {path}" for path in [*self.kit_osdi, *osdi]]
        listed = " ".join(vectors)
        return "\n".join([".options method=gear reltol=1e-4", "", ".control", *loads,
                          "set num_threads=1", "set norefvalue", "set numdgt=12",
                          f"save {listed}", analysis, "set wr_singlescale", "set wr_vecnames",
                          f"wrdata {output} {listed}", ".endc", ".end", ""])

    def transient(self, name, levels, step, vectors, osdi=()):
        analysis = f"tran {step / 4:.6g} {duration(levels):.9g} 0 {step:.6g}"
        return self.control(analysis, f"{name}.txt", vectors, osdi)

    def transistor_deck(self, name, levels, cload, step=20e-9):
        return f"""{name}
.include {self.header}
.include {self.netlist}
.include {TAP}
.include {IREF}
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {{vdd}}
xiref vdd iref iref_source

* DAC
vdac dac 0 {pwl(levels)}
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 {cload:.6g}

""" + self.transient(name, levels, step, ["v(dac)", "v(vout)", "v(xdut.vout1)", "i(vdd)"])

    def model_deck(self, name, cases, step=20e-9, supply=False):
        """cases: (label, parameters, levels, cload), one model instance each with its own
        supply, tap and load."""
        lines = [name, f".include {self.header}", f".include {TAP}"]
        vectors = []
        for label, parameters, levels, cload in cases:
            listed = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
            lines += ["", f"vdd_{label} vdd_{label} 0 {{vdd}}",
                      f"vdac_{label} dac_{label} 0 {pwl(levels)}",
                      f"xtap_{label} dac_{label} vin_{label} 0 dac_tap",
                      f".model buffer_{label} wc_model {listed}",
                      f"nbuffer_{label} vdd_{label} 0 vin_{label} vout_{label} buffer_{label}",
                      f"cload_{label} vout_{label} 0 {cload:.6g}"]
            vectors += [f"v(dac_{label})", f"v(vout_{label})"]
            if supply:
                vectors.append(f"i(vdd_{label})")
        longest = max((levels for _, _, levels, _ in cases), key=duration)
        return "\n".join(lines) + "\n\n" + self.transient(name, longest, step, vectors, [OSDI])

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        failed = [line.strip() for line in text.splitlines()
                  if line.lower().lstrip().startswith(("error", "fatal"))
                  or "timestep too small" in line.lower()]
        output = self.folder / f"{name}.txt"
        if result.returncode != 0 or failed or not output.is_file():
            detail = failed[0] if failed else f"exit code {result.returncode}, no {output.name}"
            raise BenchError(f"ngspice {name}.sp failed: {detail} (see {name}.log)")
        return output

    def run_all(self, decks: dict) -> dict:
        # two ngspice runs at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(self.run, name, deck) for name, deck in decks.items()}
            return {name: future.result() for name, future in futures.items()}

    def dc_deck(self, title, lines, sources, analysis, output, vectors):
        return "\n".join([title, f".include {self.header}", "", *lines, "", *sources, "",
                          self.control(analysis, output, vectors)])

    def resistance(self, network) -> float:
        """Resistance from VOUT1 to VOUT of the extracted resistor segments at this corner."""
        deck = self.dc_deck("rc", [".subckt rc_path vout1 vout vss", *map(spice_line, network),
                                   ".ends rc_path"],
                            ["xrc drive 0 0 rc_path", "vdrive drive 0 1"], "op", "rc.txt",
                            ["v(drive)", "i(vdrive)"])
        rows = table(self.run("rc", deck), 3)
        current = rows[0, 2]
        if not current < 0:
            raise BenchError(f"rc.sp drew {current:g} A from its 1 V source")
        return -1.0 / current

    def transfer(self, devices, kind):
        """Drain current of a first stage's devices against gate swing, with half the supply
        across them: the gate runs from its rail (off) to the other rail (fully on)."""
        vdd = self.vdd
        pmos = kind == fit.PMOS
        rail, gate = ("vdd", "gp") if pmos else ("vss", "gn")
        names = {rail: "s", gate: "g", "vout1": "d"}
        renamed = [(name, [names.get(node, node) for node in nodes], model, parameters)
                   for name, nodes, model, parameters in devices]
        source, start, stop = (vdd, vdd, 0.0) if pmos else (0.0, 0.0, vdd)
        name = f"transfer_{rail}"
        deck = self.dc_deck(name, [".subckt stage d g s", *map(spice_line, renamed),
                                   ".ends stage"],
                            ["xstage d g s stage", f"vs s 0 {source:.6g}",
                             f"vd d 0 {vdd / 2:.6g}", f"vg g 0 {start:.6g}"],
                            f"dc vg {start:.6g} {stop:.6g} {(stop - start) / 200:.6g}",
                            f"{name}.txt", ["v(g)", "i(vd)"])
        rows = table(self.run(name, deck), 3)
        if rows.shape[0] < 10:
            raise BenchError(f"{name}.txt holds {rows.shape[0]} rows, not a DC sweep")
        swing = (vdd - rows[:, 1]) / vdd if pmos else rows[:, 1] / vdd
        return swing, rows[:, 2]


def spice_line(instance) -> str:
    name, nodes, model, parameters = instance
    return " ".join([name, *nodes, model, *(f"{key}={value}" for key, value in parameters.items())])


def table(path, columns):
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: not a table of numbers ({error})") from None
    if rows.shape[1] < columns or not np.isfinite(rows).all():
        raise BenchError(f"{path.name}: expected {columns} finite columns")
    return rows


def record(path, columns):
    data = load(path, columns)
    return [data[column] for column in ["time", *columns]]


def swing_times(path, src="v(dac)", vout="v(vout)"):
    time, source, output = record(path, [src, vout])
    return settling(time, source, output, tol=TOL, min_step=1.0)


# GRID FITS
# Each runs the model once for every value of a grid, all in one deck, and interpolates.

def mean_response(time, source, output):
    # a grid point whose model run cannot be measured ends a rising stretch of the grid
    try:
        return float(np.mean(fit.response_times(time, source, output)))
    except fit.FitError:
        return math.nan


def lag(runner, parameters, response):
    cases = [(f"lag{index}", {**parameters, "ton": value}, small_steps(runner.vdd), 30e-12)
             for index, value in enumerate(LAG_GRID)]
    grid = runner.run("lag_grid", runner.model_deck("lag_grid", cases, step=5e-9))
    delays = [mean_response(*record(grid, [f"v(dac_lag{index})", f"v(vout_lag{index})"]))
              for index in range(len(LAG_GRID))]
    return fit.from_grid(LAG_GRID, delays, response, "ton")


def recovery(runner, parameters, plateau, cross):
    swing = full_swing(runner.vdd, plateau)
    cases = [(f"window{index}", {**parameters, "tw_src": value, "tw_snk": value}, swing,
              LOADS["1000p"]) for index, value in enumerate(WINDOW_GRID)]
    grid = runner.run("window_grid", runner.model_deck("window_grid", cases, supply=True))
    charges = {True: [], False: []}
    for index in range(len(WINDOW_GRID)):
        time, source, output, supply = record(grid, [f"v(dac_window{index})",
                                                     f"v(vout_window{index})",
                                                     f"i(vdd_window{index})"])
        for rising in charges:
            charges[rising].append(fit.cross_charge(time, source, output, -supply,
                                                    LOADS["1000p"], rising))
    # the sink side conducts after a rising slew, the source side after a falling one
    return {"tw_snk": fit.from_grid(WINDOW_GRID, charges[True], cross[True], "tw_snk", True),
            "tw_src": fit.from_grid(WINDOW_GRID, charges[False], cross[False], "tw_src", True)}


def slope(runner, parameters, plateau, transistors):
    """The slope factors of the source and the sink comparator whose model settles like the
    transistors into 1000 pF: the pair on the grid with the least worse-edge disagreement."""
    swing = full_swing(runner.vdd, plateau)
    pairs = [(source, sink) for source in SLOPE_GRID for sink in SLOPE_GRID]
    cases = [(f"slope{index}", {**parameters, "n_src": source, "n_snk": sink}, swing, LOADS["1000p"])
             for index, (source, sink) in enumerate(pairs)]
    grid = runner.run("slope_grid", runner.model_deck("slope_grid", cases))
    misses = []
    for index in range(len(pairs)):
        try:
            misses.append(fit.agreement(swing_times(grid, f"v(dac_slope{index})",
                                                    f"v(vout_slope{index})"), transistors))
        except (fit.FitError, WaveformError):
            misses.append(math.inf)
    best = int(fit.least_miss(range(len(pairs)), misses, "slope factors"))
    return pairs[best]


# THE BENCH

def fitted(runner, netlist_text):
    vdd = runner.vdd
    found = fit.instances(netlist_text, "wisp_column")

    # resistor and stage ratio from the netlist
    rc = runner.resistance(fit.rc_network(found))
    ratios = fit.output_ratios(netlist_text)
    plateaus = {label: plateau_for(rc, min(ratios.values()), cload)
                for label, cload in LOADS.items()}

    # transistor runs
    records = runner.run_all({
        "staircase": runner.transistor_deck("staircase", staircase(vdd), 30e-12),
        "small": runner.transistor_deck("small", small_steps(vdd), 30e-12, step=5e-9),
        "swing_1000p": runner.transistor_deck(
            "swing_1000p", full_swing(vdd, plateaus["1000p"]), LOADS["1000p"]),
        "swing_600p": runner.transistor_deck(
            "swing_600p", full_swing(vdd, plateaus["600p"]), LOADS["600p"]),
        "swing_30p": runner.transistor_deck(
            "swing_30p", full_swing(vdd, plateaus["30p"]), LOADS["30p"], step=5e-9),
    })

    # current limits from the 1000 pF slopes
    time, source, output, first, supply = record(
        records["swing_1000p"], ["v(dac)", "v(vout)", "v(xdut.vout1)", "i(vdd)"])
    isrc, vdsat_src, _ = fit.current_limit(time, source, output, first, vdd, LOADS["1000p"],
                                           ratios["m_src"], rising=True)
    isnk, vdsat_snk, _ = fit.current_limit(time, source, output, first, vdd, LOADS["1000p"],
                                           ratios["m_snk"], rising=False)
    cross = {rising: fit.cross_charge(time, source, output, -supply, LOADS["1000p"], rising)
             for rising in (True, False)}

    # turn-on of the first stage's devices
    xth_src, alpha_src = fit.drive_shape(*runner.transfer(
        fit.stage_devices(found, fit.PMOS, "gp", "vdd"), fit.PMOS))
    xth_snk, alpha_snk = fit.drive_shape(*runner.transfer(
        fit.stage_devices(found, fit.NMOS, "gn", "vss"), fit.NMOS))

    # rest window from the staircase
    time, source, output = record(records["staircase"], ["v(dac)", "v(vout)"])
    rest, vos = fit.deadband(time, source, output)

    parameters = {"rc": rc, "m_src": ratios["m_src"], "m_snk": ratios["m_snk"], "isrc": isrc,
                  "isnk": isnk, "vdsat_src": vdsat_src, "vdsat_snk": vdsat_snk,
                  "xth_src": xth_src, "xth_snk": xth_snk, "alpha_src": alpha_src,
                  "alpha_snk": alpha_snk, "h": max(rest, MIN_EDGE), "vos": vos, "ton": 100e-9,
                  "tw_src": 1e-6, "tw_snk": 1e-6, "n_src": 1.3, "n_snk": 1.3}

    # gate lag from the 20 mV steps, then window recovery from the cross-conduction
    time, source, output = record(records["small"], ["v(dac)", "v(vout)"])
    response = float(np.mean(fit.response_times(time, source, output)))
    parameters["ton"] = lag(runner, parameters, response)
    parameters.update(recovery(runner, parameters, plateaus["1000p"], cross))

    # the final approach's pace from the 1000 pF edges; 600 pF stays unseen
    parameters["n_src"], parameters["n_snk"] = slope(runner, parameters, plateaus["1000p"],
                                                     swing_times(records["swing_1000p"]))

    measured = {"rest": rest, "response": response, "cross_rise": cross[True],
                "cross_fall": cross[False]}
    return parameters, measured, plateaus, records


def compare(runner, parameters, plateaus, records):
    cases = [(label, parameters, full_swing(runner.vdd, plateaus[label]), cload)
             for label, cload in LOADS.items()]
    swings = runner.run("model_swing", runner.model_deck("model_swing", cases))
    results = {}
    for label in LOADS:
        model = swing_times(swings, f"v(dac_{label})", f"v(vout_{label})")
        transistors = swing_times(records[f"swing_{label}"])
        results[label] = (model, transistors, fit.agreement(model, transistors))
    return results


def figures(parameters, measured, results) -> dict:
    model, transistors, agree = results["600p"]
    return {
        "agree_pct": agree,
        "settle_us": model["t_us"],
        "settle_rise_us": model["t_rise_us"],
        "settle_fall_us": model["t_fall_us"],
        "transistor_settle_us": transistors["t_us"],
        "transistor_rise_us": transistors["t_rise_us"],
        "transistor_fall_us": transistors["t_fall_us"],
        "agree_30p_pct": results["30p"][2],
        "agree_1000p_pct": results["1000p"][2],
        "rc_kohm": parameters["rc"] * 1e-3,
        "m_src": parameters["m_src"],
        "m_snk": parameters["m_snk"],
        "isrc_ma": parameters["isrc"] * 1e3,
        "isnk_ma": parameters["isnk"] * 1e3,
        "vdsat_src_v": parameters["vdsat_src"],
        "vdsat_snk_v": parameters["vdsat_snk"],
        "xth_src": parameters["xth_src"],
        "xth_snk": parameters["xth_snk"],
        "alpha_src": parameters["alpha_src"],
        "alpha_snk": parameters["alpha_snk"],
        "rest_mv": measured["rest"] * 1e3,
        "h_mv": parameters["h"] * 1e3,
        "vos_mv": parameters["vos"] * 1e3,
        "response_ns": measured["response"] * 1e9,
        "ton_ns": parameters["ton"] * 1e9,
        "cross_rise_pc": measured["cross_rise"] * 1e12,
        "cross_fall_pc": measured["cross_fall"] * 1e12,
        "tw_src_us": parameters["tw_src"] * 1e6,
        "tw_snk_us": parameters["tw_snk"] * 1e6,
        "n_src": parameters["n_src"],
        "n_snk": parameters["n_snk"],
    }


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="model.bench",
        description="Fits the Verilog-A model to this corner's simulations of the buffer's "
                    "netlist and compares both on full-swing steps.")
    parser.parse_args(argv)
    try:
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing: run 'make model'")
        folder, header, netlist, vdd = environment()
        runner = Runner(folder, header, netlist, vdd)
        parameters, measured, plateaus, records = fitted(runner, Path(netlist).read_text())
        found = figures(parameters, measured, compare(runner, parameters, plateaus, records))
        for name, value in found.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except (BenchError, fit.FitError, WaveformError, OSError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
