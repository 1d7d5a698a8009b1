import argparse
import math
import sys
from pathlib import Path

import gdstk
import numpy as np

# LAYERS
# layer and datatype numbers from the kit's libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

REQUIRED = {"Activ": ACTIV, "Metal1": METAL1}

# RULE VALUES
# from the kit's rule_decks/sg13g2_tech_default.json (LU_b, M1_e, M1_f, Mn_e, Mn_f, TM2_bR)
LU_B_REACH = 20.0

# name, metal, width above, parallel run above, space, layer cut out of the wide lines
WIDE_RULES = [("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22, None),
              ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6, None)]
for number, layer in [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]:
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24, None),
                   (f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6, None)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0, IND))

GRID = 1e-3  # um, the kit's database unit
RESOLUTION = 1e-4  # um, LU.b distance
CHUNK = 256  # wide-line edges paired at once


class LayoutError(ValueError):
    pass


# READING

def load(path, top) -> dict:
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})") from None

    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise LayoutError(f"{path}: no cell {top}")

    layers = {}
    for polygon in cells[top].get_polygons(depth=None):
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for name, (layer, datatype) in REQUIRED.items():
        if (layer, datatype) not in layers:
            raise LayoutError(f"{path}: no {name} ({layer}/{datatype}) shape in {top}")
    return layers


def boolean(first, second, operation):
    return gdstk.boolean(first, second, operation, precision=GRID)


# LU.b

def uncovered(nplus, ties, reach):
    # round joins put their vertices on the circle, so the points per circle are chosen to keep
    # the chords within the resolution of it
    points = max(8, math.ceil(math.pi / math.acos(1.0 - RESOLUTION / reach)))
    grown = gdstk.offset(ties, reach, join="round", tolerance=points, precision=RESOLUTION,
                         use_union=True)
    return gdstk.boolean(nplus, grown, "not", precision=RESOLUTION)


def lu_b(layers):
    active = layers.get(ACTIV, [])
    psd = layers.get(PSD, [])
    wells = layers.get(NWELL, []) + layers.get(PWELL_BLOCK, [])
    nplus = boolean(boolean(active, psd + layers.get(NSD_BLOCK, []), "not"), wells, "not")
    ties = boolean(boolean(active, psd, "and"), wells, "not")
    if not nplus:
        return None
    if not ties:
        return {"areas": len(nplus), "distance": math.inf, "place": tuple(nplus[0].points[0])}

    # bisect on the reach of the grown ties until every N+ point is covered
    (left, bottom), (right, top) = gdstk.Polygon(
        np.vstack([polygon.points for polygon in nplus + ties])).bounding_box()
    low, high = 0.0, math.hypot(right - left, top - bottom) + 1.0
    remainder = nplus
    for _ in range(math.ceil(math.log2(high / RESOLUTION))):
        middle = 0.5 * (low + high)
        left_over = uncovered(nplus, ties, middle)
        if left_over:
            low, remainder = middle, left_over
        else:
            high = middle

    (left, bottom), (right, top) = remainder[0].bounding_box()
    return {"areas": len(nplus), "distance": high,
            "place": (0.5 * (left + right), 0.5 * (bottom + top))}


# WIDE-LINE SPACING

def edges(polygons) -> np.ndarray:
    rows = []
    for polygon in polygons:
        points = polygon.points
        area = np.sum(points[:, 0] * np.roll(points[:, 1], -1)
                      - np.roll(points[:, 0], -1) * points[:, 1])
        if area < 0:
            points = points[::-1]
        rows.append(np.hstack([points, np.roll(points, -1, axis=0)]))
    table = np.vstack(rows) if rows else np.zeros((0, 4))
    table = table[np.hypot(table[:, 2] - table[:, 0], table[:, 3] - table[:, 1]) > GRID / 2]

    # drop keyhole cuts: gdstk joins every hole to its outline by a pair of opposite edges
    keys = [tuple(row) for row in np.rint(table / GRID).astype(np.int64)]
    present = set(keys)
    keep = [(end_x, end_y, start_x, start_y) not in present
            for start_x, start_y, end_x, end_y in keys]
    return table[np.array(keep, dtype=bool)] if keys else table


def facing(metal, wide, run):
    # Counter-clockwise outlines have the metal on the left of every edge, so a wide edge faces a
    # metal edge when it runs the opposite way on that edge's outer side.
    start = metal[:, :2]
    length = np.hypot(*(metal[:, 2:] - start).T)
    direction = (metal[:, 2:] - start) / length[:, None]
    outward = np.column_stack([direction[:, 1], -direction[:, 0]])
    wide_direction = wide[:, 2:] - wide[:, :2]
    wide_direction /= np.hypot(*wide_direction.T)[:, None]

    best = None
    count = 0
    for first in range(0, len(wide), CHUNK):
        pair_wide, pair_metal = np.nonzero(
            wide_direction[first:first + CHUNK] @ direction.T < -1.0 + 1e-9)
        pair_wide += first
        near = wide[pair_wide, :2] - start[pair_metal]
        far = wide[pair_wide, 2:] - start[pair_metal]
        gap = np.sum(near * outward[pair_metal], axis=1)
        low = np.maximum(0.0, np.sum(far * direction[pair_metal], axis=1))
        high = np.minimum(length[pair_metal], np.sum(near * direction[pair_metal], axis=1))
        judged = np.nonzero((gap > GRID / 2) & (high - low > run + GRID / 2))[0]

        count += len(judged)
        if len(judged) and (best is None or gap[judged].min() < best[0]):
            pair = judged[np.argmin(gap[judged])]
            edge = pair_metal[pair]
            place = (start[edge] + 0.5 * (low[pair] + high[pair]) * direction[edge]
                     + 0.5 * gap[pair] * outward[edge])
            best = (float(gap[pair]), tuple(place))
    return best, count


def wide_space(layers) -> list:
    results = []
    for name, metal_name, layer, width, run, space, excluded in WIDE_RULES:
        metal = boolean(layers.get(layer, []), [], "or")
        lines = boolean(metal, layers.get(excluded, []), "not") if excluded else metal
        wide = gdstk.offset(gdstk.offset(lines, -width / 2, precision=GRID), width / 2,
                            precision=GRID)
        if not wide:
            continue
        best, count = facing(edges(metal), edges(wide), run)
        if best is not None:
            results.append({"rule": name, "metal": metal_name, "width": width, "run": run,
                            "space": space, "gap": best[0], "place": best[1], "count": count})
    return results


# REPORT

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="layout.rules",
        description="Measures LU.b (N+ active outside NWell within 20 um of a substrate tie at "
                    "every point) and the wide-line spaces M1.e, M1.f, M2.e to M5.f and TM2.bR "
                    "on the flattened top cell. Prints lu_b_margin_um (20 um minus the farthest "
                    "distance, -inf when no tie exists) and wide_space_margin_um (space minus "
                    "required space, worst pair), each followed by the count it was taken over "
                    "(lu_b_areas, wide_space_pairs). A margin with nothing to judge is left out "
                    "and its count reads 0. Exit 1 on a violation, 2 on an unusable layout.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--top", required=True, help="top cell")
    args = parser.parse_args(argv)

    try:
        layers = load(args.gds, args.top)
        latchup = lu_b(layers)
        spaces = wide_space(layers)
    except LayoutError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a geometry failure is reported as an unusable layout, so that exit 1 always means a
        # measured violation
        print(f"{parser.prog}: error: measurement failed on {args.gds}: {error!r}", file=sys.stderr)
        return 2

    violations = []
    if latchup is not None:
        margin = round(LU_B_REACH - latchup["distance"], 3) + 0.0
        print(f"lu_b_margin_um = {margin:.6g}")
        if margin < 0:
            x, y = latchup["place"]
            violations.append(f"LU.b: N+ active at ({x:.3f}, {y:.3f}) lies "
                              f"{latchup['distance']:.3f} um from the nearest substrate tie, "
                              f"more than {LU_B_REACH:g} um")
    print(f"lu_b_areas = {0 if latchup is None else latchup['areas']}")

    if spaces:
        margin = min(round(item["gap"] - item["space"], 3) for item in spaces) + 0.0
        print(f"wide_space_margin_um = {margin:.6g}")
    for item in spaces:
        if round(item["gap"] - item["space"], 3) < 0:
            x, y = item["place"]
            violations.append(f"{item['rule']}: {item['gap']:.3f} um at ({x:.3f}, {y:.3f}) beside "
                              f"a {item['metal']} line wider than {item['width']:g} um over a run "
                              f"above {item['run']:g} um, less than {item['space']:g} um")
    print(f"wide_space_pairs = {sum(item['count'] for item in spaces)}")

    for violation in violations:
        print(f"{parser.prog}: {violation}", file=sys.stderr)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
