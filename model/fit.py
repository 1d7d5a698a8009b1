import math
import re
from collections import defaultdict, deque

import numpy as np

from measure.waveform import WaveformError, edges, plateaus, window, window_mean

RESISTORS = ("rsil", "rppd", "rhigh")
PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class FitError(ValueError):
    pass


# NETLIST

def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise FitError(f"not a SPICE number: '{text}'")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2)] if match.group(2) else value


def instances(text: str, cell: str) -> list:
    """Instances of the subcircuit cell as (name, nodes, model, parameters), names lowered."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    found, inside, seen = [], False, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell.lower()
            seen = seen or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key] = value
        if len(positional) < 2:
            raise FitError(f"instance without nodes and model: '{line}'")
        found.append((words[0], positional[:-1], positional[-1], parameters))
    if not seen:
        raise FitError(f"no subcircuit {cell} in the netlist")
    return found


def rc_network(found: list, start="vout1", end="vout") -> list:
    """Every resistor instance reached from start over resistor terminals; end must be reached."""
    resistors = [item for item in found if item[2] in RESISTORS and len(item[1]) >= 2]
    touching = defaultdict(list)
    for item in resistors:
        for node in item[1][:2]:
            touching[node].append(item)

    reached, queue, network = {start}, deque([start]), []
    while queue:
        node = queue.popleft()
        for item in touching[node]:
            if item in network:
                continue
            network.append(item)
            for other in item[1][:2]:
                if other not in reached:
                    reached.add(other)
                    queue.append(other)
    if end not in reached:
        raise FitError(f"no resistor path from {start} to {end} in the netlist")
    return network


def strength(parameters: dict) -> float:
    try:
        width = spice_number(parameters["w"])
        length = spice_number(parameters["l"])
    except KeyError as missing:
        raise FitError(f"output device without {missing.args[0]}") from None
    return width / length * spice_number(parameters.get("m", "1"))


def stage_ratio(found: list, kind: str, gate: str, rail: str, first="vout1", second="vout"):
    """W/L of the devices from rail to the second output over those to the first, gate shared."""
    totals = {first: 0.0, second: 0.0}
    for _, nodes, model, parameters in found:
        if model != kind or len(nodes) != 4 or nodes[1] != gate:
            continue
        ends = {nodes[0], nodes[2]}
        for output in totals:
            if ends == {output, rail}:
                totals[output] += strength(parameters)
    if totals[first] <= 0:
        raise FitError(f"no {kind} from {rail} to {first} with its gate on {gate}")
    if totals[second] <= 0:
        raise FitError(f"no {kind} from {rail} to {second} with its gate on {gate}")
    return totals[second] / totals[first]


def stage_devices(found: list, kind: str, gate: str, rail: str, output="vout1") -> list:
    """The devices of one output stage: kind, gate on gate, between rail and output."""
    devices = [item for item in found if item[2] == kind and len(item[1]) == 4
               and item[1][1] == gate and {item[1][0], item[1][2]} == {output, rail}]
    if not devices:
        raise FitError(f"no {kind} from {rail} to {output} with its gate on {gate}")
    return devices


def output_ratios(text: str, cell="wisp_column") -> dict:
    found = instances(text, cell)
    return {"m_src": stage_ratio(found, PMOS, "gp", "vdd"),
            "m_snk": stage_ratio(found, NMOS, "gn", "vss")}


# SLEW

def slew_window(time, src, vout, vout1, edge, near=0.1, least=20):
    """From the time the load current first reaches 90% of its peak until VOUT1 comes within
    near of the final level, while both output stages are fully on. Where VOUT1 is that close
    from the start (a resistor so long that it takes VOUT1 to the rail at once), until the
    load current falls to half its peak."""
    times, outputs = window(time, vout, edge.time, edge.plateau.end)
    _, firsts = window(time, vout1, edge.time, edge.plateau.end)
    direction = 1.0 if edge.rising else -1.0
    slope = direction * np.gradient(outputs, times)
    peak = int(np.argmax(slope))
    # at its fastest the output must at least cross the step within the plateau
    if not slope[peak] * edge.plateau.length > abs(edge.step):
        raise FitError(f"output does not move after the edge at {edge.time:.6g} s")
    start = int(np.argmax(slope >= 0.9 * slope[peak]))
    close = np.flatnonzero(direction * (edge.after - firsts[start:]) < near)
    stop = start + int(close[0]) if close.size else len(times)
    if stop - start < least:
        fallen = np.flatnonzero(slope[start:] < 0.5 * slope[peak])
        stop = start + int(fallen[0]) if fallen.size else len(times)
    if stop - start < least:
        raise FitError(f"slew after the edge at {edge.time:.6g} s has {stop - start} samples, "
                       f"at least {least} needed")
    return times[start:stop], outputs[start:stop], firsts[start:stop], slope[start:stop]


def stage_sum(headroom1, headroom, vdsat, m):
    return np.tanh(headroom1 / vdsat) + m * np.tanh(headroom / vdsat)


def current_limit(time, src, vout, vout1, vdd, cload, m, rising, vdsat_range=(0.05, 5.0)):
    """First-stage current limit and triode voltage, fitted to C dV/dt = I (f(VDD - VOUT1) +
    m f(VDD - VOUT)) over the slew of the rising edges (or the mirror image for falling ones),
    with f(v) = tanh(v / vdsat)."""
    counted = [edge for edge in edges(time, src) if edge.rising == rising and abs(edge.step) >= 1]
    if not counted:
        raise FitError(f"no {'rising' if rising else 'falling'} edge of 1 V or more")

    loads, headrooms1, headrooms = [], [], []
    for edge in counted:
        _, outputs, firsts, slope = slew_window(time, src, vout, vout1, edge)
        loads.append(cload * slope)
        if rising:
            headrooms1.append(vdd - firsts)
            headrooms.append(vdd - outputs)
        else:
            headrooms1.append(firsts)
            headrooms.append(outputs)
    load, headroom1, headroom = map(np.concatenate, (loads, headrooms1, headrooms))

    def residual(log_vdsat):
        shape = stage_sum(headroom1, headroom, math.exp(log_vdsat), m)
        limit = float(load @ shape / (shape @ shape))
        return float(np.mean((load - limit * shape) ** 2)), limit

    # coarse grid, then golden section around its best point
    grid = np.linspace(math.log(vdsat_range[0]), math.log(vdsat_range[1]), 61)
    best = int(np.argmin([residual(point)[0] for point in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    log_vdsat = (low + high) / 2
    error, limit = residual(log_vdsat)
    if limit <= 0:
        raise FitError("fitted current limit is not positive")
    return limit, math.exp(log_vdsat), math.sqrt(error)


# TURN-ON

def drive_shape(swing, current, corner=0.01, low=3e-3):
    """Threshold and power of drive = (softplus(x - xth) / (1 - xth))^alpha, x the gate swing
    over the supply, fitted in log to the normalised DC transfer of a first-stage device from
    low to full current."""
    swing, current = np.asarray(swing, dtype=float), np.asarray(current, dtype=float)
    if len(swing) < 10 or len(swing) != len(current):
        raise FitError("transfer curve needs ten or more points")
    order = np.argsort(swing)
    swing, current = swing[order], np.abs(current[order])
    if not current[-1] > 0:
        raise FitError("no current at full gate swing")
    shape = current / current[-1]
    used = shape >= low
    if used.sum() < 5:
        raise FitError(f"fewer than five points of the transfer curve above {low:g}")
    x, target = swing[used], np.log(shape[used])

    def model(threshold, power):
        over = corner * np.logaddexp(0.0, (x - threshold) / corner)
        return power * np.log(over / (1 - threshold))

    best = None
    for threshold in np.linspace(0.0, 0.6, 61):
        for power in np.linspace(1.0, 2.5, 31):
            error = float(np.mean((model(threshold, power) - target) ** 2))
            if best is None or error < best[0]:
                best = (error, float(threshold), float(power))
    return best[1], best[2]


# DEADBAND

def deadband(time, src, vout, min_length=8e-6, average=4e-6, match=1e-3):
    """Half-width and centre of the rest window from levels approached from both sides: half
    the distance between the two rest offsets of a level, and their mean, averaged over the
    levels. The sides can swap where the output overshoots into the window, so the distance
    is taken as a magnitude."""
    found = plateaus(time, src)
    approaches = defaultdict(dict)
    for previous, plateau in zip(found, found[1:]):
        if plateau.length < min_length:
            continue
        offset = (window_mean(time, vout, plateau.end - average, plateau.end)
                  - window_mean(time, src, plateau.end - average, plateau.end))
        side = "below" if plateau.level > previous.level else "above"
        key = next((level for level in approaches if abs(level - plateau.level) <= match),
                   plateau.level)
        approaches[key][side] = offset

    pairs = [sides for sides in approaches.values() if len(sides) == 2]
    if not pairs:
        raise FitError("no level is approached from both sides")
    for level, sides in approaches.items():
        if len(sides) != 2:
            raise FitError(f"level {level:.6g} V is approached from one side only")
    widths = [abs(sides["above"] - sides["below"]) / 2 for sides in pairs]
    centres = [(sides["above"] + sides["below"]) / 2 for sides in pairs]
    return float(np.mean(widths)), float(np.mean(centres))


# RESPONSE TIME

def response_times(time, src, vout, max_step=0.05, average=0.5e-6):
    """Time from each small edge of src until vout has made half of its own move."""
    found = [edge for edge in edges(time, src) if abs(edge.step) <= max_step]
    if not found:
        raise FitError(f"no step of {max_step * 1e3:g} mV or less")
    delays = []
    for edge in found:
        start = max(time[0], edge.time - average)
        before = window_mean(time, vout, start, edge.time)
        after = window_mean(time, vout, edge.plateau.end - average, edge.plateau.end)
        move = after - before
        if abs(move) < 0.25 * abs(edge.step) or math.copysign(1, move) != math.copysign(1, edge.step):
            raise FitError(f"output moves {move * 1e3:.3g} mV for the {edge.step * 1e3:.3g} mV "
                           f"step at {edge.time:.6g} s")
        times, samples = window(time, vout, edge.time, edge.plateau.end)
        progress = (samples - before) / move
        crossing = np.flatnonzero(progress >= 0.5)
        if crossing.size == 0 or crossing[0] == 0:
            raise FitError(f"no half-way crossing after the edge at {edge.time:.6g} s")
        last = crossing[0]
        fraction = (0.5 - progress[last - 1]) / (progress[last] - progress[last - 1])
        delays.append(float(times[last - 1] + fraction * (times[last] - times[last - 1])
                            - edge.time))
    return delays


# CROSS-CONDUCTION

def cross_charge(time, src, vout, supply, cload, rising, quiet=1e-6):
    """Charge that the output stages pass from rail to rail after each full-swing edge: the
    supply charge above its settled level, less what reaches the load on a rising edge."""
    counted = [edge for edge in edges(time, src) if edge.rising == rising and abs(edge.step) >= 1]
    if not counted:
        raise FitError(f"no {'rising' if rising else 'falling'} edge of 1 V or more")
    charges = []
    for edge in counted:
        # the settled supply is read from a window that ends a little before the edge
        if edge.time - 1.1 * quiet < time[0]:
            raise FitError(f"no settled supply before the edge at {edge.time:.6g} s")
        idle = window_mean(time, supply, edge.time - 1.1 * quiet, edge.time - 0.1 * quiet)
        end = edge.plateau.end
        drawn = (window_mean(time, supply, edge.time, end) - idle) * (end - edge.time)
        if rising:
            drawn -= cload * (window_mean(time, vout, end - quiet / 4, end)
                              - window_mean(time, vout, edge.time - quiet / 4, edge.time))
        charges.append(drawn)
    return float(np.mean(charges))


# GRID FITS

def from_grid(values, results, target, name="parameter", floor=False, scale="log"):
    """The value whose model result equals target, interpolated in log(value) (or linearly)
    on a grid of model runs. The grid is read in order of value as stretches of results that
    are numbers and do not fall, and the first bracket found is taken. With floor, a target
    at or under the first result takes the first value."""
    values, results = np.asarray(values, dtype=float), np.asarray(results, dtype=float)
    if len(values) < 2 or len(values) != len(results):
        raise FitError(f"{name} grid needs two or more points with a result each")
    order = np.argsort(values)
    values, results = values[order], results[order]
    if floor and math.isfinite(results[0]) and target <= results[0]:
        return float(values[0])
    for index in range(len(values) - 1):
        low, high = results[index], results[index + 1]
        # a result that holds still within numerical noise does not end a stretch
        if not (math.isfinite(low) and math.isfinite(high)) or high < low - 1e-3 * abs(low):
            continue
        if high > low and low <= target <= high:
            share = (target - low) / (high - low)
            if scale == "linear":
                return float(values[index] + share * (values[index + 1] - values[index]))
            return float(math.exp(math.log(values[index])
                                  + share * math.log(values[index + 1] / values[index])))
    finite = [f"{result:.4g} at {value:.4g}" for value, result in zip(values, results)
              if math.isfinite(result)]
    raise FitError(f"{name}: the model never meets {target:.4g} between two grid points "
                   f"({', '.join(finite) or 'no grid point measured'})")


def least_miss(values, misses, name="parameter"):
    """The grid value whose model run misses the transistors least; runs that could not be
    measured carry a miss of inf or nan and are passed over."""
    values, misses = np.asarray(values, dtype=float), np.asarray(misses, dtype=float)
    if len(values) < 2 or len(values) != len(misses):
        raise FitError(f"{name} grid needs two or more points with a miss each")
    finite = np.isfinite(misses)
    if not finite.any():
        raise FitError(f"{name}: no grid point was measured")
    return float(values[finite][int(np.argmin(misses[finite]))])


# AGREEMENT

def agreement(model: dict, transistors: dict) -> float:
    """Largest |model - transistors| / transistors over the edges both measured, in %."""
    shared = [name for name in ("t_rise_us", "t_fall_us") if name in model and name in transistors]
    if not shared:
        raise FitError("no edge measured on both the model and the transistors")
    for name in shared:
        if not transistors[name] > 0:
            raise FitError(f"transistor {name} is {transistors[name]}, not positive")
    return max(100 * abs(model[name] - transistors[name]) / transistors[name] for name in shared)
