import argparse
import datetime
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005  # um, the kit's manufacturing grid

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TGO = (44, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
CUTS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
# half sizes (x, y) of the metal below and above each cut, um
ENCLOSURES = {1: ((0.105, 0.145), (0.145, 0.12)), 2: ((0.145, 0.12), (0.12, 0.145)),
              3: ((0.12, 0.145), (0.145, 0.12)), 4: ((0.12, 0.145), (0.145, 0.12))}

# RULES
SD_GAP = 0.38  # S/D region between two gates of one diffusion
END = 0.34  # diffusion beyond the outer gate of a finger
BREAK = 0.3  # gap where a row's diffusion is broken
TRACK = 0.24  # wire width, Metal2 to Metal4


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, pcells, python):
        self.library = gdstk.Library("wisp_column", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("wisp_column")
        self.pcells = Path(pcells)
        self.python = python
        self.kinds = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, text, layer, x, y):
        number, texttype = LABEL[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def device(self, kind, **parameters):
        name = kind + "".join(f"_{key}{value}" for key, value in sorted(parameters.items()))
        name = name.replace(".", "p")
        if name not in self.kinds:
            path = self.pcells / f"{name}.gds"
            if not path.exists():
                self.pcells.mkdir(parents=True, exist_ok=True)
                subprocess.run([self.python, str(ROOT / "layout" / "pcell.py"), kind,
                                json.dumps({key: str(value) for key, value in parameters.items()}),
                                str(path)], check=True)
            source = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}["device"]
            cell = source.copy(name)
            self.library.add(cell)
            self.kinds[name] = cell
        return self.kinds[name]

    def place(self, cell, x, y, rotation=0.0):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def upright(self, kind, w, l, x, y):
        """One finger turned by 90 degrees: diffusion x to x + w, y to y + l + 0.68."""
        self.place(self.device(kind, w=f"{w}u", l=f"{l}u", ng=1), x + w, y, rotation=math.pi / 2)

    # VIAS

    def via(self, level, x, y):
        """The cut from Metal level to the one above, with both metals' minimum enclosure."""
        self.box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal, (dx, dy) in zip((METALS[level], METALS[level + 1]), ENCLOSURES[level]):
            self.box(metal, x - dx, y - dy, x + dx, y + dy)

    def via1(self, x, y):
        self.via(1, x, y)

    def via2(self, x, y):
        self.via(2, x, y)

    def via3(self, x, y):
        self.via(3, x, y)

    def via4(self, x, y):
        self.via(4, x, y)

    def tower(self, x, y, low, high, flat=(), tall=()):
        """Vias from metal low up to metal high on one spot. The metals between get a pad of the
        minimum area: square, a bar along x for the levels in flat, or a bar rising from the via
        for the levels in tall."""
        for level in range(low, high):
            self.via(level, x, y)
        for level in range(low + 1, high):
            if level in flat:
                self.box(METALS[level], x - 0.31, y - 0.12, x + 0.31, y + 0.12)
            elif level in tall:
                self.box(METALS[level], x - 0.12, y - 0.12, x + 0.12, y + 0.48)
            else:
                self.pad(METALS[level], x, y)

    def stack(self, x, y):
        """Via1 and Via2 on one spot, with a Metal2 pad of the minimum area."""
        self.via1(x, y)
        self.via2(x, y)
        self.box(METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def pad(self, layer, x, y):
        """A square of the minimum Metal2 to Metal5 area around a lone via."""
        self.box(layer, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def hline(self, layer, y, x0, x1, width=TRACK):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width=TRACK):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)


class Row:
    """Fingers of one kind, W and L side by side, each a kit PCell with ng = 1.

    fingers holds (name, drain, gate, source) from left to right. Neighbours share a diffusion
    where their nets allow it, otherwise the diffusion is broken."""

    def __init__(self, kind, w, l, fingers):
        self.kind, self.w, self.l = kind, w, l
        names = [finger[0] for finger in fingers]
        if len(fingers) % 2 == 0 and names == names[::-1]:
            # a symmetric row is oriented from its left half and mirrored, so that its
            # diffusion breaks are symmetric too
            half = self.orient(fingers[:len(fingers) // 2])
            oriented = half + [(right, gate, left, name) for left, gate, right, name in half[::-1]]
        else:
            oriented = self.orient(fingers)
        self.places = []  # (x, left net, gate net, right net, name), x from the row's left end
        span = l + 2 * END
        cursor, before = 0.0, None
        for left, gate, right, name in oriented:
            if before is not None:
                cursor += l + SD_GAP if before == left else span + BREAK
            self.places.append((cursor, left, gate, right, name))
            before = right
        self.width = cursor + span

    @staticmethod
    def orient(fingers):
        """(left, gate, right, name) of each finger, sharing a diffusion wherever it can."""
        oriented = []
        right = None
        for index, (name, drain, gate, source) in enumerate(fingers):
            ahead = fingers[index + 1][1::2] if index + 1 < len(fingers) else ()
            if right in (drain, source):
                left = right
            else:
                left = drain if source in ahead and drain not in ahead else source
            right = drain if left == source else source
            oriented.append((left, gate, right, name))
        return oriented

    def place(self, sheet, x, y):
        cell = sheet.device(self.kind, w=f"{self.w}u", l=f"{self.l}u", ng=1)
        self.x0, self.x1, self.y, self.top = x, x + self.width, y, y + self.w
        self.sd = {}  # S/D strip centre x: net
        self.gates = []  # (x0, x1, net, name)
        for offset, left, gate, right, name in self.places:
            at = x + offset
            sheet.place(cell, at, y)
            self.sd[snap(at + END - 0.19)] = left
            self.sd[snap(at + self.l + END + 0.19)] = right
            self.gates.append((snap(at + END), snap(at + END + self.l), gate, name))
        return self

    def strips(self, net):
        return [x for x, name in sorted(self.sd.items()) if name == net]

    def gate_centres(self, net):
        return [(x0 + x1) / 2 for x0, x1, name, device in self.gates
                if name == net and device != "dummy"]


def strap(sheet, x, y0, y1, width=0.21):
    """Metal1 along an S/D strip, from inside the diffusion out to y1."""
    sheet.box(METAL1, x - width / 2, y0, x + width / 2, y1)


def bar(sheet, row, side, nets, offset):
    """Poly bar beyond one edge of a row, joining the gates of nets; returns its centre y."""
    edge = row.top if side > 0 else row.y
    chosen = [(x0, x1) for x0, x1, net, name in row.gates if net in nets and name != "dummy"]
    for x0, x1 in chosen:
        sheet.box(GATPOLY, x0, edge, x1, edge + side * offset)
    near, far = edge + side * offset, edge + side * (offset + 0.3)
    sheet.box(GATPOLY, chosen[0][0], near, chosen[-1][1], far)
    return (near + far) / 2


def poly_contact(sheet, x, y, via=False):
    """Contact on a 0.3 um poly line, with its Metal1 pad and, if asked, Via1 and Metal2 above."""
    sheet.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if via:
        sheet.via1(x, y)
        sheet.box(METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        sheet.box(METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    else:
        sheet.box(METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def gate_contact(sheet, x0, x1, edge, side, centre=None):
    """Poly from the gate's end to a contact beyond the diffusion edge; returns the pad's far y."""
    centre = (x0 + x1) / 2 if centre is None else centre
    sheet.box(GATPOLY, x0, edge, x1, edge + side * 0.37)
    sheet.box(CONT, centre - 0.08, edge + side * 0.14, centre + 0.08, edge + side * 0.30)
    sheet.box(METAL1, centre - 0.08, edge + side * 0.09, centre + 0.08, edge + side * 0.35)
    return edge + side * 0.35


# INPUT PAIRS
# Both pairs are unit fingers with a drain at each end of a row and the common source between
# every two fingers. The N pair is one row, mirror-symmetric. The P pair is two rows, the upper
# the lower one reversed, so every device has its centroid at the array's centre.
N_PAIR = "7 bb 77 aa 77 bb 77 aa 77 bb 77 aa 77 bb 7"
P_PAIR = "9 aa 99 bb 99 aa 99 bb 99 aa 99 bb 99 a"
N_UNITS = {"7": ("M7", "FN1", "VOUT1", "TN"), "a": ("M6a", "FN2A", "VIN", "TN"),
           "b": ("M6b", "FN2B", "VIN", "TN")}
P_UNITS = {"9": ("M9", "FP1", "VOUT1", "TP"), "a": ("M8a", "FP2A", "VIN", "TP"),
           "b": ("M8b", "FP2B", "VIN", "TP")}
N_FINGER = 1.44  # um; the floorplan keeps the N row's top edge where 2.16 um fingers put it


def fingers(order, units, rail):
    dummy = ("dummy", rail, rail, rail)
    return [dummy] + [units[key] for key in order.replace(" ", "")] + [dummy]


def tie_dummies(sheet, row, side, reach):
    """Gate and both strips of each dummy joined in Metal1, carried out to x = reach."""
    for x0, x1, net, name in row.gates:
        if name != "dummy":
            continue
        edge = row.top if side > 0 else row.y
        far = gate_contact(sheet, x0, x1, edge, side)
        outer = x0 - 0.19 if x0 < (row.x0 + row.x1) / 2 else x1 + 0.19
        inner = x1 + 0.19 if outer < x0 else x0 - 0.19
        for x in (outer, inner):
            strap(sheet, x, row.y, far, 0.16)
        end = reach[0] if outer < x0 else reach[1]
        sheet.box(METAL1, min(inner, end) - 0.08, edge + side * 0.09,
                  max(inner, end) + 0.08, far)


def track(sheet, net, y, xs, width=TRACK):
    """Vias from the strips at xs up to a Metal2 track at y, and the track joining them."""
    for x in xs:
        sheet.via1(x, y)
    sheet.hline(METAL2, y, min(xs) - 0.145, max(xs) + 0.145, width)


def pairs(sheet, x, y):
    north = Row("nmosHV", N_FINGER, 2.5, fingers(N_PAIR, N_UNITS, "VSS"))
    south = Row("pmosHV", 0.77, 2.5, fingers(P_PAIR, P_UNITS, "VDD"))
    upper = Row("pmosHV", 0.77, 2.5, fingers(P_PAIR[::-1], P_UNITS, "VDD"))
    shift = x + (north.width - south.width) / 2
    north.place(sheet, x, y)
    south.place(sheet, shift, north.top + 1.24)
    upper.place(sheet, shift, south.top + 1.02)
    left, right = x - COLUMN, north.x1 + COLUMN  # substrate tie columns
    inner = (x + 0.61, north.x1 - 0.61)  # well tie columns beside the P rows
    pins = {}

    # N PAIR
    # TN in Metal2 along the lower edge and FN1 in Metal4 over it. The FN2A and FN2B strips get
    # a Metal2 pad higher up, where their own lines leave for the fold sources.
    edge, lift = y + 0.2, y + 0.88
    track(sheet, "TN", edge, north.strips("TN"))
    pins["TN"] = (north.strips("TN"), edge)
    for strip in north.strips("FN1"):
        sheet.tower(strip, lift, 1, 4)
        sheet.vline(METAL4, strip, edge, lift)
    for strip in north.strips("FN2A") + north.strips("FN2B"):
        sheet.via1(strip, lift)
        sheet.pad(METAL2, strip, lift)
    sheet.hline(METAL4, edge, north.strips("FN1")[0] - 0.145, north.strips("FN1")[-1] + 0.145)
    pins["FN"] = {net: north.strips(net) for net in ("FN1", "FN2A", "FN2B")}
    pins["lift"] = lift
    low = bar(sheet, north, -1, {"VOUT1"}, 0.36)
    # The bar is contacted once, where the feedback lines land. M22 and RC reach that point in
    # Metal5, because a Metal1 strap on the bar couples VOUT1 to the tie row under it.
    gates = north.gate_centres("VOUT1")
    strap_bar(sheet, gates[:1], low)
    sheet.box(METAL1, gates[0] - 0.2, low - 0.15, gates[0] + 0.2, low + 0.15)
    inlet = bar(sheet, north, 1, {"VIN"}, 0.36)
    tie_dummies(sheet, north, -1, (left, right))

    # P PAIR
    bar(sheet, south, -1, {"VIN"}, 0.36)
    middle = bar(sheet, south, 1, {"VOUT1"}, 0.36)
    bar(sheet, upper, -1, {"VOUT1"}, 0.36)
    high = bar(sheet, upper, 1, {"VIN"}, 0.36)
    below, tail, junction, above = (south.y - 0.5, south.top + 0.12, south.top + 0.68,
                                    upper.top + 0.49)
    inside = {south: south.y + 0.36, upper: upper.top + 0.02}

    def spot(strip):
        # the first drain strip's stacks step right, clear of the bias columns at the left end
        return strip + 0.69 if strip < shift + 4 else strip

    def rise(strip, height, top, tall=()):
        if spot(strip) == strip:
            sheet.tower(strip, height, 1, top, tall=tall)
            return strip
        sheet.via1(strip, height)
        sheet.hline(METAL2, height, strip, spot(strip))
        sheet.pad(METAL2, spot(strip), height)
        sheet.tower(spot(strip), height, 2, top)
        return spot(strip)

    # TP's strips line up in both rows and are joined in Metal2 between them
    for strip in south.strips("TP"):
        strap(sheet, strip, south.y, upper.top)
    track(sheet, "TP", tail, south.strips("TP"))
    pins["TP"] = (south.strips("TP"), tail)

    # FP1 drops from both rows to Metal4 over TP
    for strip in south.strips("FP1"):
        strap(sheet, strip, south.y, junction + 0.145)
    for strip in upper.strips("FP1"):
        strap(sheet, strip, junction - 0.145, upper.top)
    strips = sorted(south.strips("FP1") + upper.strips("FP1"))
    spots = [rise(strip, junction, 4, tall=(2, 3)) for strip in strips]
    sheet.hline(METAL4, junction, spots[0] - 0.145, spots[-1] + 0.145)
    pins["FP1"] = (spots, junction)

    # FP2A in Metal5 under the rows, FP2B in Metal5 over them
    spots = []
    for strip in south.strips("FP2A"):
        strap(sheet, strip, below - 0.145, south.top)
        spots.append(rise(strip, below, 5))
    for strip in upper.strips("FP2A"):
        spots.append(rise(strip, inside[upper], 5))
        sheet.vline(METAL5, spots[-1], below, inside[upper])
    sheet.hline(METAL5, below, min(spots) - 0.145, max(spots) + 0.145)
    pins["FP2A"] = (sorted(spots), below)
    spots = []
    for strip in upper.strips("FP2B"):
        strap(sheet, strip, upper.y, above + 0.145)
        spots.append(rise(strip, above, 5))
    pins["FP2B_south"] = []
    for strip in south.strips("FP2B"):
        spots.append(rise(strip, inside[south], 5))
        sheet.vline(METAL5, spots[-1], inside[south], above)
        pins["FP2B_south"].append((spots[-1], inside[south]))
    sheet.hline(METAL5, above, min(spots) - 0.145, max(spots) + 0.145)
    pins["FP2B"] = (sorted(spots), above)
    tie_dummies(sheet, south, -1, inner)
    tie_dummies(sheet, upper, 1, inner)

    # GATE BARS
    # The shared VIN bar is reached at the first N gate of VIN, left of the first TP strip, and
    # the P pair's middle VOUT1 bar runs on over the dummies to a contact outside the fingers.
    entry = north.gate_centres("VIN")[0]
    poly_contact(sheet, entry, inlet, via=True)
    sheet.via2(entry, inlet)
    poly_contact(sheet, entry, high, via=True)
    sheet.via2(entry, high)
    sheet.vline(METAL3, entry, inlet, high)
    pins["VIN"] = (entry, high)
    outer = shift + 1.59
    sheet.box(GATPOLY, outer - 0.15, middle - 0.15, upper.gates[1][0], middle + 0.15)
    poly_contact(sheet, outer, middle, via=True)
    feedback = gates[0]
    sheet.stack(feedback, low)
    sheet.vline(METAL3, feedback, PTAP_Y, low)
    sheet.tower(feedback, PTAP_Y, 3, 5)
    sheet.via2(feedback, middle)
    sheet.vline(METAL3, feedback, low, middle)
    sheet.hline(METAL2, middle, outer, feedback)
    pins["VOUT1"] = (feedback, low)

    return north, south, upper, pins


def tracks(sheet, row, heights):
    """Metal2 tracks over the row's diffusion at the given heights, one net each."""
    pins = {}
    for net, height in heights.items():
        xs = row.strips(net)
        if xs:
            track(sheet, net, row.y + height, xs)
            pins[net] = (min(xs), max(xs), row.y + height)
    return pins


def strap_bar(sheet, gates, centre):
    """Contacts on every gate of a poly bar and the Metal1 strap over them."""
    for x in gates:
        poly_contact(sheet, x, centre)
    sheet.box(METAL1, min(gates) - 0.08, centre - 0.13, max(gates) + 0.08, centre + 0.13)


def lay(sheet, rows, x, y, gap=0.8, lowered=(), depth=0.0):
    """Rows left to right, bottoms at y, or depth lower for the rows numbered in lowered."""
    for index, row in enumerate(rows):
        row.place(sheet, x, y - depth if index in lowered else y)
        x = row.x1 + gap
    return rows


# FOLD SOURCES
SOURCES = "1 ab 1 1 ba 1"
S_UNITS = {"1": ("M11", "FN1", "VBP", "VDD"), "a": ("M12a", "FN2A", "VBP", "VDD"),
           "b": ("M12b", "FN2B", "VBP", "VDD")}
FOLD_TRACKS = {"FN1": (0.5, 2), "FN2A": (3.0, 4), "FN2B": (5.5, 2)}  # um above the row, metal


def sources(sheet, centre, y, rail):
    row = Row("pmosHV", 6, 8, fingers(SOURCES, S_UNITS, "VDD"))
    row.place(sheet, centre - row.width / 2, y)
    pins = {}
    for net, (height, level) in FOLD_TRACKS.items():
        for strip in row.strips(net):
            sheet.tower(strip, y + height, 1, level)
        pins[net] = (row.strips(net), y + height, level)
    for strip in row.strips("VDD"):
        strap(sheet, strip, y, rail + 0.3)
    centre = bar(sheet, row, -1, {"VBP"}, 0.18)
    strap_bar(sheet, row.gate_centres("VBP"), centre)
    # the dummies are contacted below at their outer ends, clear of the VBP bar and of the VBP
    # line that comes in under the left one, so the rail can sit close
    for x0, x1, net, name in row.gates:
        if name == "dummy":
            side = -1 if x0 < row.x0 + 1 else 1
            end = x0 if side < 0 else x1
            far = gate_contact(sheet, x0, x1, y, -1, centre=end - side * 0.3)
            sheet.box(METAL1, min(end + side * 0.27, end - side * 0.4), far,
                      max(end + side * 0.27, end - side * 0.4), y)
    pins["VBP"] = (row.gate_centres("VBP"), centre)
    return pins


# P BAND
CASCODES = "3 4 5 3 3 5 4 3"
P_CASCODES = {"3": ("M13", "X", "VCP", "FN1"), "4": ("M14", "GP", "VCP", "FN2A"),
              "5": ("M15", "GN", "VCP", "FN2B")}
N_CASCODES = {"3": ("M16", "X", "VCN", "FP1"), "4": ("M17", "GP", "VCN", "FP2A"),
              "5": ("M18", "GN", "VCN", "FP2B")}
CASCODE_TRACKS = {"X": 0.25, "GP": 0.75, "GN": 1.25}
N_CASCODE_TRACKS = {"FP2B": 1.75, "FP2A": 2.25, "FP1": 2.75}
CLAMP_VIAS = 1.5  # um above the clamp rows
WIDE_DROP = 0.37  # um, the W = 6 um rows of the P band below the others


def pband(sheet, x, y):
    """P devices under the fold sources. The VBP rows reach the sources' gate bar, the other
    rows are contacted from below and stand WIDE_DROP higher, so that their bars keep clear of
    the ntap row."""
    drive, first, park, inverter, bias, switch, tail, clamp, diode, cascodes = lay(sheet, [
        Row("pmosHV", 2, 0.4, [("M23", "VOUT", "GP", "VDD")] * 4),
        Row("pmosHV", 1, 0.4, [("M21", "VOUT1", "GP", "VDD")]),
        Row("pmosHV", 0.5, 0.4, [("Mpg", "GP", "EN", "VDD")]),
        Row("pmosHV", 1, 0.4, [("Mi1", "ENB", "EN", "VDD")]),
        Row("pmosHV", 6, 8, [("M4p", "VCN", "VBP", "VDD")] + [("M3", "VBP", "VBP", "VDD")] * 2),
        Row("pmosHV", 2, 0.4, [("M10e", "TPS", "ENB", "VDD")]),
        Row("pmosHV", 6, 4, [("M10", "TP", "VBP", "TPS")] * 4),
        Row("pmosHV", 5, 1, [("M10s", "VSS", "VCP", "TP")] * 2),
        Row("pmosHV", 1, 3, [("M4d", "VCP", "VCP", "VDD")]),
        Row("pmosHV", 3, 0.5, fingers(CASCODES, P_CASCODES, "VDD"))], x, y,
        lowered=(4, 6), depth=WIDE_DROP)
    pins = {"cascodes": cascodes}
    supply = y + 3.5

    # BIAS AND TAIL
    pins.update(tracks(sheet, bias, {"VDD": 1.0, "VCN": 2.0}))
    for strip in bias.strips("VBP"):
        strap(sheet, strip, bias.y, bias.top + 0.46)
    for row in (bias, tail):
        bar(sheet, row, 1, {"VBP"}, 0.18)
    tracks(sheet, switch, {"VDD": 1.0 - WIDE_DROP, "TPS": 1.5})
    sheet.hline(METAL2, bias.y + 1.0, bias.x1 - 0.3, switch.strips("VDD")[0])
    far = gate_contact(sheet, *switch.gates[0][:2], switch.top, 1)
    sheet.via1(switch.gates[0][0] + 0.2, far + 0.1)
    sheet.pad(METAL2, switch.gates[0][0] + 0.2, far + 0.1)
    pins["ENB_switch"] = (switch.gates[0][0] + 0.2, far + 0.1)
    pins["TP"] = tracks(sheet, tail, {"TP": 0.5 + WIDE_DROP, "TPS": 1.5 + WIDE_DROP})["TP"]
    sheet.hline(METAL2, switch.y + 1.5, switch.strips("TPS")[0], tail.strips("TPS")[0])
    tracks(sheet, clamp, {"TP": 0.5, "VSS": 2.5})
    sheet.hline(METAL2, clamp.y + 0.5, tail.strips("TP")[-1], clamp.strips("TP")[0])
    pins["VSS"] = (clamp.strips("VSS")[0], clamp.y + 2.5)
    sheet.pad(METAL2, *pins["VSS"])

    # VCP BAR
    # one bar under the clamp and the diode, one under the cascodes between their dummies,
    # and a Metal1 strap over both
    low = bar(sheet, clamp, -1, {"VCP"}, 0.18)
    sheet.box(GATPOLY, clamp.gates[-1][1], low - 0.15, diode.gates[0][0], low + 0.15)
    bar(sheet, diode, -1, {"VCP"}, 0.18)
    bar(sheet, cascodes, -1, {"VCP"}, 0.18)
    gates = clamp.gate_centres("VCP") + diode.gate_centres("VCP") + cascodes.gate_centres("VCP")
    strap_bar(sheet, gates, low)
    strap(sheet, diode.strips("VCP")[0], low, diode.top)
    strap(sheet, diode.strips("VDD")[0], y, supply + 0.145)
    sheet.via1(diode.strips("VDD")[0], supply)
    pins["VCP"] = (gates, low)

    # CASCODES
    # the fold strips rise to Metal5 on the spot and go straight up to the fold sources
    pins.update(tracks(sheet, cascodes, CASCODE_TRACKS))
    for net in ("FN1", "FN2A", "FN2B"):
        for strip in cascodes.strips(net):
            sheet.tower(strip, y + 2.5, 1, 5)
    pins["FN"] = ({net: cascodes.strips(net) for net in ("FN1", "FN2A", "FN2B")}, y + 2.5)
    for x0, x1, net, name in cascodes.gates:
        if name == "dummy":
            far = gate_contact(sheet, x0, x1, cascodes.top, 1)
            sheet.box(METAL1, x0 - 0.27, cascodes.top + 0.09, x1 + 0.27, far)
            for strip in (x0 - 0.19, x1 + 0.19):
                strap(sheet, strip, y, supply + 0.145)
                sheet.via1(strip, supply)

    # OUTPUT DEVICES AND PARK
    for row in (drive, first, park, inverter):
        for strip in row.strips("VDD"):
            strap(sheet, strip, y, supply + 0.145, 0.4 if row is drive else 0.21)
            sheet.via1(strip, supply)
    sheet.box(METAL2, x - 1.24, supply - 0.5, inverter.x1, supply + 0.5)
    sheet.hline(METAL2, supply, diode.strips("VDD")[0] - 0.145, cascodes.x1)
    for strip in drive.strips("VOUT"):
        for height in (0.45, 1.0, 1.55):
            sheet.via1(strip, y + height)
    sheet.box(METAL2, x - 1.24, y + 0.3, drive.strips("VOUT")[-1] + 0.145, y + 1.7)
    pins["VOUT"] = (x - 1.24, y + 1.0)
    low = bar(sheet, drive, -1, {"GP"}, 0.18)
    bar(sheet, first, -1, {"GP"}, 0.18)
    sheet.box(GATPOLY, drive.gates[-1][1], low - 0.15, first.gates[0][0], low + 0.15)
    strap_bar(sheet, drive.gate_centres("GP") + first.gate_centres("GP"), low)
    pins["GP_drive"] = (drive.gate_centres("GP")[-1], low)
    sheet.via1(first.strips("VOUT1")[0], y + 0.5)
    pins["VOUT1"] = (first.strips("VOUT1")[0], y + 0.5)
    sheet.via1(park.strips("GP")[0], y + 0.25)
    sheet.pad(METAL2, park.strips("GP")[0], y + 0.25)
    pins["GP_park"] = (park.strips("GP")[0], y + 0.25)
    sheet.via1(inverter.strips("ENB")[0], y + 0.5)
    sheet.pad(METAL2, inverter.strips("ENB")[0], y + 0.5)
    pins["ENB"] = (inverter.strips("ENB")[0], y + 0.5)
    low = bar(sheet, park, -1, {"EN"}, 0.18)
    bar(sheet, inverter, -1, {"EN"}, 0.18)
    sheet.box(GATPOLY, park.gates[0][1], low - 0.15, inverter.gates[0][0], low + 0.15)
    strap_bar(sheet, park.gate_centres("EN") + inverter.gate_centres("EN"), low)
    pins["EN"] = (inverter.gate_centres("EN")[0], low)
    pins["supply"] = supply
    return pins


# N BAND
def nband(sheet, x, top, cascode_x):
    """N devices under the N pair, bottoms 3 um under top, gates contacted from below."""
    drive, first, park, inverter, switch, tail, clamps, clamp = lay(sheet, [
        Row("nmosHV", 2, 0.45, [("M24", "VOUT", "GN", "VSS")] * 2),
        Row("nmosHV", 0.5, 0.45, [("M22", "VOUT1", "GN", "VSS")]),
        Row("nmosHV", 0.5, 0.45, [("Mng", "GN", "ENB", "VSS")]),
        Row("nmosHV", 0.5, 0.45, [("Mi2", "ENB", "EN", "VSS")]),
        Row("nmosHV", 1, 0.45, [("M5e", "TNS", "EN", "VSS")]),
        Row("nmosHV", 3, 10, [("M5", "TN", "IREF", "TNS")]),
        Row("nmosHV", 1, 2, [("xc1", "FP1", "FP1", "VSS"), ("xc2", "FP2A", "FP2A", "VSS")]),
        Row("nmosHV", 1, 2, [("xc3", "FP2B", "FP2B", "VSS")])], x, top - 3)
    cascodes = Row("nmosHV", 3, 0.5, fingers(CASCODES, N_CASCODES, "VSS"))
    cascodes.place(sheet, cascode_x, top - 3)
    rows = (drive, first, park, inverter, switch, tail, clamps, clamp, cascodes)
    pins = {}

    # SOURCES TO THE TIE ABOVE
    for row in rows:
        for strip in row.strips("VSS"):
            strap(sheet, strip, row.y, top + 0.6, 0.4 if row is drive else 0.21)

    # DRAINS
    for strip in drive.strips("VOUT"):
        for height in (0.45, 1.0, 1.55):
            sheet.via1(strip, drive.y + height)
    sheet.box(METAL2, x - 1.5, drive.y + 0.3, drive.strips("VOUT")[0] + 0.145, drive.y + 1.7)
    pins["VOUT"] = (x - 1.5, drive.y + 1.0)
    pins["VSS"] = (sum(drive.strips("VSS")) / 2, top + 0.6)
    for row, net, name in ((first, "VOUT1", "VOUT1"), (park, "GN", "GN_park")):
        strip = row.strips(net)[0]
        sheet.via1(strip, row.top - 0.25)
        sheet.pad(METAL2, strip, row.top - 0.25)
        pins[name] = (strip, row.top - 0.25)
    pins["TN"] = tracks(sheet, tail, {"TN": 2.5})["TN"]
    sheet.pad(METAL2, pins["TN"][0], pins["TN"][2])
    tracks(sheet, tail, {"TNS": 0.5})
    sheet.hline(METAL2, tail.y + 0.5, switch.strips("TNS")[0] - 0.145, tail.strips("TNS")[0])
    sheet.via1(switch.strips("TNS")[0], tail.y + 0.5)

    # GATES
    low = bar(sheet, drive, -1, {"GN"}, 0.18)
    bar(sheet, first, -1, {"GN"}, 0.18)
    sheet.box(GATPOLY, drive.gates[-1][1], low - 0.15, first.gates[0][0], low + 0.15)
    strap_bar(sheet, drive.gate_centres("GN") + first.gate_centres("GN"), low)
    pins["GN_drive"] = (drive.gate_centres("GN")[0], low)
    low = bar(sheet, inverter, -1, {"EN"}, 0.18)
    bar(sheet, switch, -1, {"EN"}, 0.18)
    sheet.box(GATPOLY, inverter.gates[0][1], low - 0.15, switch.gates[0][0], low + 0.15)
    strap_bar(sheet, inverter.gate_centres("EN") + switch.gate_centres("EN"), low)
    pins["EN"] = (switch.gate_centres("EN")[0], low)
    far = gate_contact(sheet, *park.gates[0][:2], park.top, 1)
    centre = sum(park.gates[0][:2]) / 2
    sheet.via1(centre, far + 0.1)
    strap(sheet, inverter.strips("ENB")[0], inverter.y, far + 0.245)
    sheet.via1(inverter.strips("ENB")[0], far + 0.1)
    sheet.hline(METAL2, far + 0.1, centre, inverter.strips("ENB")[0])
    pins["ENB"] = (inverter.strips("ENB")[0], far + 0.1)
    low = bar(sheet, tail, -1, {"IREF"}, 0.18)
    strap_bar(sheet, [tail.gate_centres("IREF")[0] + offset for offset in (-3, 0, 3)], low)
    pins["IREF"] = (tail.gate_centres("IREF")[0] - 3, low)

    # CLAMP DIODES
    for row in (clamps, clamp):
        for x0, x1, net, name in row.gates:
            far = gate_contact(sheet, x0, x1, row.y, -1)
            drain = row.strips(net)[0]
            strap(sheet, drain, far, row.y + CLAMP_VIAS + 0.145, 0.16)
            sheet.box(METAL1, min(drain, (x0 + x1) / 2) - 0.08, far,
                      max(drain, (x0 + x1) / 2) + 0.08, row.y - 0.09)
            sheet.via1(drain, row.y + CLAMP_VIAS)
            sheet.pad(METAL2, drain, row.y + CLAMP_VIAS)
            pins["clamp " + net] = (drain, row.y + CLAMP_VIAS)

    # CASCODES
    # FP1 and FP2B in Metal2 over the row, FP2A in Metal4 between them
    pins.update(tracks(sheet, cascodes, CASCODE_TRACKS))
    pins.update(tracks(sheet, cascodes, {net: N_CASCODE_TRACKS[net] for net in ("FP1", "FP2B")}))
    height = cascodes.y + N_CASCODE_TRACKS["FP2A"]
    strips = cascodes.strips("FP2A")
    for strip in strips:
        sheet.tower(strip, height, 1, 4, flat=(2,))
    sheet.hline(METAL4, height, strips[0] - 0.145, strips[-1] + 0.145)
    pins["FP2A"] = (strips[0], strips[-1], height)
    pins["strips"] = {net: cascodes.strips(net) for net in ("FP1", "FP2A", "FP2B")}
    low = bar(sheet, cascodes, -1, {"VCN"}, 0.18)
    strap_bar(sheet, cascodes.gate_centres("VCN"), low)
    pins["VCN"] = (cascodes.gate_centres("VCN"), low)
    for x0, x1, net, name in cascodes.gates:
        if name == "dummy":
            far = gate_contact(sheet, x0, x1, cascodes.y, -1)
            sheet.box(METAL1, x0 - 0.27, far, x1 + 0.27, cascodes.y - 0.09)
            for strip in (x0 - 0.19, x1 + 0.19):
                strap(sheet, strip, far, top + 0.6)
    return pins


# MIRROR BLOCK
# The long devices stand upright, so the N reference, its copies and the split mirror share
# one gate line each across their fingers. Sources are at the bottom, drains on top. The split
# mirror's L = 7 um fingers keep the block's drain line and stand 3 um higher, their sources
# reaching down to the rail in Metal1.
BLOCK_L = 10
MIRROR = [("M1", 4, "IREF", "IREF", 0.25, 10), ("M2", 2, "VBP", "IREF", 0.25, 10),
          ("M4", 1, "VCP", "IREF", 0.73, 10), ("M4n", 0.3, "VCN", "VCN", 0.73, 10),
          ("dummy", 1, "VSS", "VSS", 0.54, 10), ("M19", 0.7, "FP1", "X", 0.5, 7),
          ("M20a", 0.7, "FP2A", "X", 0.64, 7), ("M20b", 0.7, "FP2B", "X", 0.5, 7),
          ("M19", 0.7, "FP1", "X", 0.74, 7), ("dummy", 1, "VSS", "VSS", 0.0, 10)]


def mirror(sheet, x, top):
    bottom = top - BLOCK_L - 0.68
    rail = bottom - 0.27
    middle = bottom + 5.34
    pins = {}
    cursor = x
    placed = []
    for name, w, drain, gate, gap, length in MIRROR:
        base = bottom + BLOCK_L - length
        sheet.upright("nmosHV", w, length, cursor, base)
        placed.append((name, cursor, cursor + w, drain, gate, base, length))
        cursor += w + gap
    for (name, x0, x1, drain, gate, base, length), after in zip(placed, placed[1:] + [None]):
        if after is not None and after[4] == gate and name != "dummy":
            sheet.box(GATPOLY, x1, base + 0.34, after[1], base + length + 0.34)
        sheet.box(METAL1, x0, rail, x1, base + 0.23)
        if drain != "VSS":
            centre = (x0 + x1) / 2
            sheet.box(METAL1, centre - 0.145, top - 0.26, centre + 0.145, top - 0.05)
            sheet.via1(centre, top - 0.155)
            sheet.pad(METAL2, centre, top - 0.155)
            pins.setdefault(drain, []).append((centre, top - 0.155))

    # GATE CONTACTS
    # the diodes and the dummies are contacted beside their fingers, the split mirror's gate
    # between M20a and M20b
    for name, x0, x1, drain, gate, base, length in placed:
        if gate == drain or name == "dummy":
            outer = name == "dummy" and x0 > x + 10
            edge, side = (x1, 1) if outer else (x0, -1)
            sheet.box(GATPOLY, edge, base + 0.34, edge + side * 0.37, base + length + 0.34)
            sheet.box(CONT, edge + side * 0.14, middle - 0.08, edge + side * 0.30, middle + 0.08)
            if name == "dummy":
                sheet.box(METAL1, edge, rail, edge + side * 0.35, top)
            else:
                sheet.box(METAL1, edge + side * 0.09, middle - 0.13, edge + side * 0.35, top - 0.05)
            if name != "dummy":
                sheet.box(METAL1, edge + side * 0.35, top - 0.30, (x0 + x1) / 2, top - 0.05)
    # the sources meet in Metal1 under the block and reach the tie column on the left
    sheet.box(METAL1, x - 0.84, rail, cursor, bottom)
    x0 = placed[6][2]
    split = (x0 + placed[7][1]) / 2
    sheet.box(CONT, split - 0.08, middle - 0.08, split + 0.08, middle + 0.08)
    sheet.box(METAL1, split - 0.08, middle - 0.3, split + 0.08, middle + 0.3)
    sheet.stack(split, middle)
    pins["X"] = [(split, middle)]
    return pins, cursor


# RESISTOR
# A 0.7 um segment pitch passes the kit's deck like 0.8 um and saves a micron of height.
RC_PITCH = 0.7


def resistor(sheet, x, y):
    """RC as ten 70 um segments in series, turned so both ends are on the left; (x, y) is the
    upper left corner of its EXTBlock."""
    cell = sheet.device("rsil", w="0.5u", l="70u", NumberOfSegments=10, SegmentConnection="Serial",
                        SegmentSpacing=f"{RC_PITCH}u")
    origin = (x + 0.53, y - 0.18)
    sheet.place(cell, *origin, rotation=-math.pi / 2)
    return (origin[0] - 0.2, origin[1] - 0.25), (origin[0] - 0.2, origin[1] - 0.25 - 9 * RC_PITCH)


# LEVELS
# The substrate tie row under the N pair is 0.3 um high and clears the feedback stack on the
# pair's VOUT1 bar by the Metal1 space. The mirror block and the N devices hang under it, and
# the P band's short rows stand on the ntap row over the P pair.
PTAP_Y = -0.25  # centre of the substrate tie row
MIRROR_TOP = -0.65
N_BAND_TOP = -0.85
NTAP = (6.82, 7.34)  # the ntap row over the P pair
P_BASE = 8.14  # bottom of the P band's short rows
COLUMN = 0.69  # from the N row's ends to the centres of the 0.3 um substrate tie columns


# WIRING
# Metal4 lines over the N band and over the P band, y in um; the signal lines keep away from
# the bias lines to hold their coupling down
SWITCH = 7.15  # the N fold lines change from Metal3 to Metal5 over the ntap row
N_WAYS = {"GN": -4.45, "EN": -5.3, "ENB": -5.9, "X": -6.7, "IREF": -7.7, "VCN": -8.5}
P_WAYS = {"GP": P_BASE + 0.25, "ENB": P_BASE + 2.45, "VCP": P_BASE + 4.25}


def column(sheet, x, *stops, ends=()):
    """Metal3 line at x, with Via2 down to Metal2 at each y of stops, reaching ends too."""
    for y in stops:
        sheet.via2(x, y)
    ys = list(stops) + list(ends)
    sheet.vline(METAL3, x, min(ys) - 0.145, max(ys) + 0.145)


def across(sheet, y, *xs):
    """Metal4 line at y with Via3 down to Metal3 at each x."""
    for x in xs:
        sheet.via3(x, y)
    sheet.hline(METAL4, y, min(xs) - 0.145, max(xs) + 0.145)


def wire(sheet, south, pair, band, fold, base, low, ends, top_rail):
    cascodes = band["cascodes"]
    pins = {}

    vcn = base["VCN"][0][0] + 2.12

    # CASCODE DRAINS
    # one Metal3 line a net from the N cascodes to the P cascodes, clear of the fold lines
    lines = {"X": cascodes.x0 + 0.16, "GP": cascodes.x0 + 8.86, "GN": cascodes.x0 + 11.96}
    for net in ("X", "GP", "GN"):
        for y in (band[net][2], low[net][2]):
            sheet.hline(METAL2, y, cascodes.x0, cascodes.x1)
    column(sheet, lines["X"], low["X"][2], band["X"][2], ends=[N_WAYS["X"]])
    column(sheet, lines["GP"], low["GP"][2], band["GP"][2])
    column(sheet, lines["GN"], low["GN"][2], band["GN"][2], ends=[N_WAYS["GN"]])

    # N FOLD NODES
    # Each FN2A and FN2B strip of the N pair and the FN1 strip under the cascodes rise on a line
    # of their own, in Metal3 through the P pair and in Metal5 from the ntap row up. Over the P
    # cascodes a line steps onto the nearest cascode strip of its node, and the other cascode
    # strips rise alone, so the nodes meet only on their tracks over the fold sources.
    strips, start = band["FN"]
    lift = pair["lift"]
    rising = [("FN1", x) for x in pair["FN"]["FN1"] if cascodes.x0 < x < cascodes.x1]
    rising += [(net, x) for net in ("FN2A", "FN2B") for x in pair["FN"][net]]
    ways = {net: [] for net in strips}
    for net, x in rising:
        line = x
        if band["EN"][0] < x < vcn:
            # halfway between the EN and VCN columns
            line = (band["EN"][0] + vcn) / 2
            sheet.hline(METAL2, lift, x, line)
        sheet.via2(line, lift)
        sheet.vline(METAL3, line, lift, SWITCH)
        sheet.tower(line, SWITCH, 3, 5)
        if cascodes.x0 < line < cascodes.x1:
            step = min(strips[net], key=lambda strip: abs(strip - line))
            sheet.hline(METAL5, SWITCH, min(line, step) - 0.145, max(line, step) + 0.145)
            line = step
        ways[net].append((line, SWITCH))
    for net, xs in strips.items():
        ways[net] += [(x, start) for x in xs if x not in [line for line, _ in ways[net]]]
    for net, lines_up in ways.items():
        xs, y, level = fold[net]
        for x, bottom in lines_up:
            sheet.vline(METAL5, x, bottom, y)
            sheet.tower(x, y, level, 5)
        xs = xs + [x for x, _ in lines_up]
        sheet.hline(METALS[level], y, min(xs) - 0.145, max(xs) + 0.145)

    # P FOLD NODES
    # Lines drop from each node's track to the split mirror, the clamps and the N cascodes. The
    # FP2B lines leave from the stacks in the lower P row.
    levels = {"FP1": 4, "FP2A": 5, "FP2B": 5}

    def drop(net, x, y, step=False):
        """Metal3 from the node's track straight down to Metal2 at (x, y). With step, a drop
        that would pass beside one of the node's own stacks or one of FN1's towers on the N
        pair leaves from the stack, or clear of the tower, and steps over in Metal2 at the
        bottom."""
        spots, height = pair[net]
        if step:
            near = min(spots, key=lambda spot: abs(spot - x))
            tower = min(pair["FN"]["FN1"], key=lambda strip: abs(strip - x))
            line = x
            if 0 < abs(near - x) < 0.6:
                line = near
            elif abs(tower - x) < 0.63:
                line = tower + (0.63 if x > tower else -0.63)
            if line != x:
                sheet.hline(METAL2, y, min(x, line), max(x, line))
                x = line
        if x not in spots:
            sheet.tower(x, height, 3, levels[net])
        if not min(spots) < x < max(spots):
            end = min(spots) if x < min(spots) else max(spots)
            sheet.hline(METALS[levels[net]], height, min(x, end) - 0.145, max(x, end) + 0.145)
        sheet.vline(METAL3, x, y, height)
        sheet.via2(x, y)

    def lower(x, y):
        """FP2B from the lower-row stack nearest x down to Metal2 at y, then along to x."""
        source = min(pair["FP2B_south"], key=lambda spot: abs(spot[0] - x))
        sheet.vline(METAL3, source[0], y, source[1])
        sheet.via2(source[0], y)
        sheet.hline(METAL2, y, min(source[0], x), max(source[0], x))

    for net in ("FP1", "FP2A", "FP2B"):
        for x, y in base[net]:
            drop(net, x, y, step=True)
    x, y = low["clamp FP1"]
    line = min(pair["FP1"][0], key=lambda spot: abs(spot - x))
    drop("FP1", line, y)
    sheet.hline(METAL2, y, min(line, x), max(line, x))
    drop("FP2A", *low["clamp FP2A"])
    lower(*low["clamp FP2B"])

    # the N cascodes are reached at the strips farthest from the lines already crossing there
    crossing = list(lines.values()) + [x for xs in pair["FN"].values() for x in xs]
    crossing += pair["FP2A"][0] + [x for x, _ in pair["FP2B_south"]]
    for net in ("FP1", "FP2A"):
        y = low[net][2]
        x = max(low["strips"][net],
                key=lambda strip: min(abs(strip - other) for other in crossing))
        drop(net, x, y)
        crossing.append(x)
    lower(low["FP2B"][0], low["FP2B"][2])

    # MIRROR GATE
    x, y = base["X"][0]
    sheet.vline(METAL3, x, N_WAYS["X"], y)
    across(sheet, N_WAYS["X"], x, lines["X"])

    # BIAS LINES
    x, y = base["VBP"][0]
    sheet.hline(METAL2, y, x, x + 0.6)
    x += 0.6
    strap_y = fold["VBP"][1]
    sheet.box(METAL1, x - 0.2, strap_y - 0.13, fold["VBP"][0][0], strap_y + 0.13)
    sheet.stack(x, strap_y)
    column(sheet, x, y, ends=[strap_y])
    x, y = base["VCP"][0]
    vcp = x - 0.5
    sheet.hline(METAL2, y, vcp - 0.145, x)
    column(sheet, vcp, y, ends=[P_WAYS["VCP"]])
    gates, strap_y = band["VCP"]
    sheet.stack(gates[0], strap_y)
    sheet.vline(METAL3, gates[0], strap_y, P_WAYS["VCP"])
    across(sheet, P_WAYS["VCP"], vcp, gates[0])
    x, y = base["VCN"][0]
    sheet.hline(METAL2, y, x - 0.145, vcn)
    sheet.hline(METAL2, band["VCN"][2], vcn, band["VCN"][0])
    sheet.pad(METAL2, vcn, band["VCN"][2])
    column(sheet, vcn, y, band["VCN"][2], ends=[N_WAYS["VCN"]])
    gates, strap_y = low["VCN"]
    sheet.stack(gates[0], strap_y)
    sheet.vline(METAL3, gates[0], N_WAYS["VCN"], strap_y)
    across(sheet, N_WAYS["VCN"], vcn, gates[0])
    x, y = base["IREF"][0]
    column(sheet, x, y, ends=[N_WAYS["IREF"]])
    pins["IREF"] = (x, -3.0)
    x, y = low["IREF"]
    sheet.stack(x, y)
    sheet.vline(METAL3, x, N_WAYS["IREF"], y)
    across(sheet, N_WAYS["IREF"], base["IREF"][0][0], x)

    # TAILS
    x = low["TN"][0]
    column(sheet, x, low["TN"][2], pair["TN"][1])
    # TP rises at the strip over the M10 drains that lies farthest from the N fold lines
    xs, height = pair["TP"]
    x = max([x for x in xs if band["TP"][0] < x < band["TP"][1]],
            key=lambda x: min(abs(x - other) for _, other in rising))
    column(sheet, x, height, band["TP"][2])

    # OUTPUT GATES
    x, y = band["GP_drive"]
    sheet.stack(x, y)
    x2, y2 = band["GP_park"]
    sheet.via2(x2, y2)
    sheet.pad(METAL3, x2, y2)
    sheet.vline(METAL3, x, y, P_WAYS["GP"])
    across(sheet, P_WAYS["GP"], x, x2, lines["GP"])
    x, y = low["GN_drive"]
    sheet.stack(x, y)
    sheet.vline(METAL3, x, min(N_WAYS["GN"], y - 0.6), y)
    x2, y2 = low["GN_park"]
    sheet.via2(x2, y2)
    sheet.vline(METAL3, x2, N_WAYS["GN"], y2)
    across(sheet, N_WAYS["GN"], x, x2, lines["GN"])

    # ENABLE
    x, y = band["EN"]
    sheet.stack(x, y)
    sheet.vline(METAL3, x, N_WAYS["EN"], y)
    x2, y2 = low["EN"]
    sheet.stack(x2, y2)
    sheet.vline(METAL3, x2, N_WAYS["EN"], y2)
    across(sheet, N_WAYS["EN"], x, x2)
    pins["EN"] = (x2 - 2.0, N_WAYS["EN"])
    x, y = band["ENB"]
    sheet.via2(x, y)
    sheet.vline(METAL3, x, y, P_WAYS["ENB"])
    x2, y2 = band["ENB_switch"]
    sheet.via2(x2, y2)
    across(sheet, P_WAYS["ENB"], x, x2)
    x3, y3 = low["ENB"]
    sheet.via2(x3, y3)
    sheet.vline(METAL3, x3, N_WAYS["ENB"], y3)
    sheet.vline(METAL3, x2, N_WAYS["ENB"], y2)
    across(sheet, N_WAYS["ENB"], x3, x2)

    # FEEDBACK AND OUTPUT
    x, y = pair["VOUT1"]
    x2, y2 = band["VOUT1"]
    sheet.hline(METAL2, y2, x, x2)
    sheet.via2(x, y2)
    sheet.vline(METAL3, x, y, y2)
    bar_y = pair["VOUT1"][1]
    x, y = low["VOUT1"]
    sheet.via2(x, y)
    sheet.tower(x, PTAP_Y, 3, 5)
    sheet.hline(METAL5, PTAP_Y, pair["VOUT1"][0], x)
    # VOUT1 takes the resistor's upper end, so its line is short; VOUT rises from the lower end
    (top_x, top_y), (end_x, end_y) = ends
    sheet.via1(top_x, top_y)
    sheet.hline(METAL2, top_y, top_x, x)
    column(sheet, x, top_y, ends=[bar_y])
    sheet.via1(end_x, end_y)
    sheet.hline(METAL2, end_y, end_x - 0.7, end_x)
    sheet.via2(end_x - 0.7, end_y)
    out_x, out_y = low["VOUT"]
    sheet.vline(METAL3, end_x - 0.7, end_y, out_y)
    for step in range(3):
        for row in range(3):
            at = (out_x + 0.3 + 0.5 * step, out_y - 0.5 + 0.5 * row)
            sheet.via2(*at)
            sheet.via3(*at)
    sheet.box(METAL3, out_x + 0.1, out_y - 0.7, max(top_x + 0.12, out_x + 1.5), out_y + 0.7)
    x, y = band["VOUT"]
    for step in range(3):
        for row in range(3):
            at = (x + 0.3 + 0.5 * step, y - 0.5 + 0.5 * row)
            sheet.via2(*at)
            sheet.via3(*at)
    sheet.box(METAL3, x + 0.1, y - 0.7, x + 1.5, y + 0.7)
    sheet.box(METAL4, x + 0.05, out_y - 0.75, x + 1.55, y + 0.75)
    sheet.box(METAL4, x + 0.05, out_y - 0.75, top_x + 0.3, out_y + 0.75)
    pins["VOUT"] = (x + 0.8, 2.0)
    pins["VIN"] = (pair["VIN"][0], 5.0)

    # SUPPLIES
    # the output stage's supply comes down a wide Metal3 line at the left edge
    supply, rail = band["supply"], top_rail + 0.26
    sheet.hline(METAL2, supply, 0.4, cascodes.x1)
    column(sheet, 20.0, supply, band["VDD"][2])
    x = cascodes.x1 - 0.74
    sheet.stack(x, rail)
    column(sheet, x, supply, ends=[rail])
    sheet.stack(1.1, SWITCH)
    column(sheet, 1.1, supply, ends=[SWITCH])
    sheet.box(METAL3, -0.84, supply - 0.5, 0.36, rail + 0.2)
    for x in (-0.69, -0.24, 0.21):
        for y in (supply - 0.25, supply + 0.25):
            sheet.via2(x, y)
        sheet.via2(x, rail)
        sheet.via1(x, rail)
    sheet.box(METAL2, -0.84, rail - 0.12, 0.36, rail + 0.12)
    sheet.box(METAL1, -0.84, rail - 0.2, 0.36, rail + 0.2)
    pins["VDD"] = (-0.24, 16.0)
    pins["VSS"] = low["VSS"]
    # the VSS line comes down between two strips of the pairs, clear of their stacks
    x, y = band["VSS"]
    x = snap(max(strip for strip in south.sd if strip < x) + 1.44)
    sheet.hline(METAL2, y, band["VSS"][0], x)
    sheet.stack(x, PTAP_Y)
    column(sheet, x, y, ends=[PTAP_Y])
    return pins


# TIES
def tie(sheet, kind, x0, y0, x1, y1):
    sheet.place(sheet.device(kind, w=f"{snap(x1 - x0):.3f}u", l=f"{snap(y1 - y0):.3f}u"), x0, y0)
    sheet.box(METAL1, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


def build(sheet):
    # FLOORPLAN
    # N pair diffusion top at y = 2.16; the P rows and the fold sources above, the mirror block,
    # the N devices and RC below
    north, south, upper, pair = pairs(sheet, 0, 2.16 - N_FINGER)
    width = north.x1
    band = pband(sheet, 0.4, P_BASE)
    # the rail clears the thick-oxide edge, which clears the fold sources' gates
    rise = P_BASE - WIDE_DROP + 6.66
    top_rail = rise + 6.62
    fold = sources(sheet, width / 2, rise, top_rail)
    base, mirror_end = mirror(sheet, 0.0, MIRROR_TOP)
    low = nband(sheet, mirror_end + 1.2, N_BAND_TOP, band["cascodes"].x0)
    ends = resistor(sheet, mirror_end + 0.4, N_BAND_TOP - 3.58)
    left, right = -COLUMN, width + COLUMN
    inner = (0.61, width - 0.61)
    floor = MIRROR_TOP - 10.95

    # TIES AND RAILS
    # the mirror block is tied by the row above it and the left column, which its sources reach;
    # the well ties beside the P rows stand inside the thick-oxide region, 0.62 um in the well
    tie(sheet, "ptap1", left + 0.15, PTAP_Y - 0.15, right - 0.15, PTAP_Y + 0.15)
    tie(sheet, "ptap1", left - 0.15, floor + 0.03, left + 0.15, 2.53)
    tie(sheet, "ptap1", right - 0.15, PTAP_Y - 0.15, right + 0.15, 2.53)
    for x in (left, right):
        sheet.box(METAL1, x - 0.15, PTAP_Y - 0.09, x + 0.15, PTAP_Y + 0.09)
    sheet.box(METAL1, left, PTAP_Y - 0.09, right, PTAP_Y + 0.09)
    for x in inner:
        tie(sheet, "ntap1", x - 0.26, 3.40, x + 0.26, NTAP[0])
        sheet.box(METAL1, x - 0.2, 3.05, x + 0.2, 3.5)
        sheet.box(METAL1, x - 0.2, NTAP[0] - 0.15, x + 0.2, NTAP[0] + 0.15)
    tie(sheet, "ntap1", inner[0] - 0.26, NTAP[0], inner[1] + 0.26, NTAP[1])
    tie(sheet, "ntap1", -0.03, top_rail, width + 0.03, top_rail + 0.52)

    # WELLS
    sheet.box(NWELL, -0.27, 2.78, width + 0.27, top_rail + 0.76)
    sheet.box(TGO, -0.27, N_BAND_TOP - 3.55, width + 0.27, rise + 6.34)
    sheet.box(TGO, -0.27, floor, mirror_end + 0.27, N_BAND_TOP - 3.55)
    sheet.box(PSD, south.x0 - 0.18, south.y - 0.4, south.x1 + 0.18, upper.top + 0.4)
    for x, bottom in ((left + 0.04, floor + 0.19), (right - 0.04, PTAP_Y)):
        for y in sorted({bottom, PTAP_Y, 2.2}):
            sheet.stack(x, y)
        column(sheet, x, bottom, PTAP_Y, ends=[2.2])

    # PORTS
    pins = wire(sheet, south, pair, band, fold, base, low, ends, top_rail)
    sheet.label("VDD", METAL3, *pins["VDD"])
    sheet.label("VSS", METAL1, *pins["VSS"])
    sheet.label("IREF", METAL3, *pins["IREF"])
    sheet.label("VIN", METAL3, *pins["VIN"])
    sheet.label("VOUT", METAL4, *pins["VOUT"])
    sheet.label("EN", METAL4, *pins["EN"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.wisp_column")
    parser.add_argument("gds", help="output file")
    args = parser.parse_args(argv)
    python = os.environ.get("PYTHON_EXE", "python3")
    sheet = Sheet(ROOT / "build" / "pcells", python)
    build(sheet)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    sheet.library.write_gds(args.gds, timestamp=datetime.datetime(2026, 1, 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
