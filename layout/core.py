# ======================================================================
# core.py
# lub_ccii conveyor core layout, drawn with gdstk
# ======================================================================
"""python3 layout/core.py [OUT.gds]

Sizes and nets come from the cell files; placement is the table below.
Rows of devices are stacked upward from the bottom of the table. Every
source/drain strip, gate line and tap ring rises on metal 1 into the
channel above its row, where each net has one metal-2 track; nets that
reach more than one channel are joined by a vertical metal-3 spine.
"""

import os
import re
import sys

import gdstk
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "lub_ccii"
CELL_FILES = ["cells/lub_ccii.spice", "cells/lub_follower.spice",
              "cells/lub_xstage.spice", "cells/lub_zmirror.spice"]
OUT = os.path.join(ROOT, "build", "gds", "lub_ccii.gds")

GRID = 0.005

# ----------------------------------------------------------------------
# Layers (sky130 GDS numbers)
# ----------------------------------------------------------------------
LAYER = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "poly":  (66, 20), "licon": (66, 44), "li":    (67, 20),
    "mcon":  (67, 44), "met1":  (68, 20), "via":   (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "nsdm":  (93, 44), "psdm":  (94, 20), "npc":   (95, 20),
    "lvtn":  (125, 44),
    "polyres": (66, 13), "urpm": (79, 20),
}
LABEL = {"met2": (69, 5)}

# ----------------------------------------------------------------------
# Rules used (um), from the kit's KLayout deck
# ----------------------------------------------------------------------
CUT = 0.17          # licon and mcon
VIA = 0.15          # via1
VIA2 = 0.20
SD_INNER = 0.30     # strip between gates: licon + 2 x 0.065 to the gates
SD_END = 0.34       # end strip: 0.065 + licon + 0.105 of diffusion
LICON_PITCH = 0.34
MCON_PITCH = 0.36
M1_STRIP = 0.26     # via1 0.15 + 2 x 0.055
BAR_TOP = -0.40     # gate bar, below the diffusion
BAR_BOTTOM = -0.73
HEAD = 0.50         # dummy gate head above the diffusion
RING_GAP = 0.45     # island bounding box to the inner edge of its tap ring
RING_W = 0.41       # tap ring: licon + 2 x 0.12
NWELL_OVER = 0.20   # n-well beyond its n-tap ring
TRACK_W = 0.30
TRACK_PITCH = 0.60
SPINE_W = 0.40
SPINE_PITCH = 0.80


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# One dict a row, bottom row first. An island is one diffusion with one
# gate net: "fingers" lists the device of each finger, left to right, and
# "*" is a dummy at an island end, all of its terminals on the end strip's
# net. "well": "row" puts the row's PMOS islands in one n-well, "own" gives
# each island its own; "guard" adds a p-tap ring (VSS) around the row.

def alternate(first, second, pairs):
    """Two-finger units of two devices, first/second repeated."""
    out = []
    for _ in range(pairs):
        out += [first, first, second, second]
    return out


ROWS = [
    # X-stage PMOS halves with their Z copies, one finger size, the diode at the
    # end beside the gate riser; I_A source. The wiring on GP and K sets the
    # PMOS path's poles: about 3 degrees of loop margin at ff in the 20 kHz range.
    {"name": "pout", "well": "row", "islands": [
        {"fingers": ["XMPZ1", "XMP1", "XMP2", "XMPZ2", "XMPZ3", "XMP3", "XMP4",
                     "XMPZ4", "XMPZ5", "XMP5", "XMP6", "XMPZ6", "XMPZ7", "XMP7",
                     "XMP8", "XMPD1", "XMPD2"]},
        {"fingers": ["XMA1", "XMA2", "XMA3"]},
    ]},
    # range switches; then the PMOS path's NMOS side under the PMOS diode:
    # minimum current, K mirror, replica (fixed and switched parts)
    {"name": "switch", "islands": [
        {"fingers": ["XMSN"] * 2},
        {"fingers": ["XMSZ"] * 2},
        {"fingers": ["XMMIN1", "XMMIN2"]},
        {"fingers": ["XMND", "XMNS", "XMNS", "XMND"]},
        {"fingers": ["XMNRA1"]},
        {"fingers": ["XMSR"]},
        {"fingers": ["XMNRB"] * 5},
    ]},
    # X-stage NMOS halves interleaved with their Z copies (7 to 8 fixed, 15 to 16
    # switched), the fixed and the switched part apart: two finger sizes. The switched
    # island's gate is GI, behind RZ
    {"name": "nout", "islands": [
        {"fingers": ["*", "XMNA1", "XMNA2", "XMNZA1", "XMNZA2", "XMNA3", "XMNA4",
                     "XMNZA3", "XMNZA4", "XMNA5", "XMNA6", "XMNZA5", "XMNZA6",
                     "XMNA7", "XMNA8", "XMNZA7"]},
        {"fingers": ["*", "XMNZB"] + alternate("XMNB", "XMNZB", 4) + ["XMNB", "XMNB"]
         + alternate("XMNZB", "XMNB", 3) + ["*"]},
    ]},
    # lead resistor RZ from H to the 2 kHz-only fingers' gates (GI), above the NMOS halves
    {"name": "rz", "islands": [
        {"strips": ["XRZ_%d" % k for k in range(1, 33)]},
    ]},
    # follower loads, ABBA by two-finger units (21.56 um fingers, in the kit's W >= 7 um
    # bin like the schematic's single device); gate-line sink
    {"name": "load", "islands": [
        {"fingers": ["*"] + alternate("XM4", "XM3", 1) + alternate("XM3", "XM4", 1) + ["*"]},
        {"fingers": ["XMRS"]},
    ]},
    # input pair, ABBA by halves, each half in its own n-well. The four
    # halves are identical islands, so they need no dummies: a dummy gate
    # over the well would couple S to the body (Y or XF) through its
    # channel, about 4 degrees of loop margin at ff in the 20 kHz range.
    {"name": "pair", "well": "own", "guard": True, "gap": 1.70, "islands": [
        {"fingers": ["XM1", "XM1"]},
        {"fingers": ["XM2", "XM2"]},
        {"fingers": ["XM2", "XM2"]},
        {"fingers": ["XM1", "XM1"]},
    ]},
    # follower tail and gate-line diode
    {"name": "tail", "well": "row", "islands": [
        {"fingers": ["XMT"] * 16},
        {"fingers": ["XMR"]},
    ]},
]


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
def read_subckts():
    """Subcircuits of the cell files: name -> (ports, element lines)."""
    subckts = {}
    for name in CELL_FILES:
        current = None
        with open(os.path.join(ROOT, name)) as handle:
            for raw in handle:
                line = raw.split(";")[0].strip()
                if not line or line.startswith("*"):
                    continue
                words = line.split()
                key = words[0].lower()
                if key == ".subckt":
                    current = words[1]
                    subckts[current] = (words[2:], [])
                elif key == ".ends":
                    current = None
                elif current is not None:
                    subckts[current][1].append(words)
    return subckts


def value(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def devices():
    """Flat MOS devices of lub_ccii: name -> d, g, s, b, kind, w, l."""
    subckts = read_subckts()
    ports, lines = subckts[TOP]
    found = {}
    for words in lines:
        if not words[0].upper().startswith("X"):
            continue
        child = words[-1]
        formal, body = subckts[child]
        actual = dict(zip(formal, words[1:-1]))
        for element in body:
            name = element[0].upper()
            if name.startswith("C"):
                continue
            if not name.startswith("X"):
                raise ValueError(f"{child}: element {element[0]} is not a MOS")
            if name in found:
                raise ValueError(f"device name {name} appears twice")
            if "res_xhigh_po" in element[4]:
                nets = [actual.get(net, net) for net in element[1:4]]
                params = dict(item.split("=") for item in element[5:] if "=" in item)
                found[name] = {"kind": "r", "a": nets[0], "b": nets[1], "sub": nets[2],
                               "w": value(params["w"]), "l": value(params["l"])}
                continue
            nets = [actual.get(net, net) for net in element[1:5]]
            params = dict(item.split("=") for item in element[6:] if "=" in item)
            model = element[5]
            found[name] = {
                "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                "kind": "p" if "pfet" in model else "n",
                "w": value(params["w"]), "l": value(params["l"]),
            }
    return ports, found


def snap(x):
    return round(x / GRID) * GRID


def on_grid_above(x):
    return np.ceil(x / GRID - 1e-6) * GRID


def finger_widths(table, devs):
    """Finger width of each device: its total width over its finger count."""
    count = {}
    placed = set()
    for row in table:
        for island in row["islands"]:
            placed.update(island.get("strips", []))
            for name in island.get("fingers", []):
                if name != "*":
                    count[name] = count.get(name, 0) + 1
    missing = set(devs) - set(count) - placed
    if missing:
        raise ValueError(f"devices not placed: {sorted(missing)}")
    widths = {}
    for name, n in count.items():
        exact = devs[name]["w"] / n
        widths[name] = snap(exact)
        if abs(widths[name] * n / devs[name]["w"] - 1) > 0.002:
            raise ValueError(f"{name}: w={devs[name]['w']} does not split into {n} fingers "
                             f"on the {GRID} um grid")
    return widths


def strips_of(fingers, devs):
    """Strip nets of an island, left to right: one more than the fingers."""
    real = [name for name in fingers if name != "*"]
    lead = 0
    while fingers[lead] == "*":
        lead += 1
    for start in (devs[real[0]]["s"], devs[real[0]]["d"]):
        nets = [start]
        ok = True
        for name in real:
            dev = devs[name]
            if nets[-1] == dev["s"]:
                nets.append(dev["d"])
            elif nets[-1] == dev["d"]:
                nets.append(dev["s"])
            else:
                ok = False
                break
        if ok:
            break
    else:
        raise ValueError(f"fingers {real} do not chain source to drain")
    tail = len(fingers) - lead - len(real)
    return [nets[0]] * lead + nets + [nets[-1]] * tail


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number,
                                      datatype=datatype))

    @staticmethod
    def spread(low, high, size, pitch):
        """Starts of square cuts spread evenly inside low..high, and the span's ends."""
        count = int((high - low - size - GRID) // pitch) + 1
        span = size + (count - 1) * pitch
        start = on_grid_above(low + (high - low - span) / 2)
        return [start + k * pitch for k in range(count)], (start, start + span)

    def cuts(self, layer, x, y0, y1, size, pitch):
        """A column of square cuts centred on x, spread inside y0..y1."""
        starts, ends = self.spread(y0, y1, size, pitch)
        for y in starts:
            self.box(layer, x - size / 2, y, x + size / 2, y + size)
        return ends

    def cuts_x(self, layer, y, x0, x1, size, pitch):
        """A row of square cuts centred on y, spread inside x0..x1."""
        starts, _ = self.spread(x0, x1, size, pitch)
        for x in starts:
            self.box(layer, x, y - size / 2, x + size, y + size / 2)


class Island:
    """One diffusion of gate fingers, its gate bar, tap ring and risers."""

    def __init__(self, fingers, devs, widths):
        self.fingers = fingers
        real = [name for name in fingers if name != "*"]
        self.kind = devs[real[0]]["kind"]
        self.gate = devs[real[0]]["g"]
        self.body = devs[real[0]]["b"]
        self.w = widths[real[0]]
        self.l = devs[real[0]]["l"]
        for name in real:
            dev = devs[name]
            same = (dev["kind"], dev["g"], dev["b"], widths[name], dev["l"])
            if same != (self.kind, self.gate, self.body, self.w, self.l):
                raise ValueError(f"{name} differs from {real[0]} in its island")
        self.nets = strips_of(fingers, devs)
        self.dummies = "*" in fingers

        # strip and gate positions, diffusion from x = 0
        self.strip_x = []
        self.gate_x = []
        x = 0.0
        for k in range(len(fingers) + 1):
            width = SD_END if k in (0, len(fingers)) else SD_INNER
            self.strip_x.append((x, x + width))
            x += width
            if k < len(fingers):
                self.gate_x.append((x, x + self.l))
                x += self.l
        self.diff_w = x
        self.riser_x = self.diff_w + 0.40
        top = self.w + (HEAD if self.dummies else 0.15)
        self.inner = (-RING_GAP, BAR_BOTTOM - RING_GAP,
                      self.riser_x + 0.085 + RING_GAP, top + RING_GAP)
        self.outer = (self.inner[0] - RING_W, self.inner[1] - RING_W,
                      self.inner[2] + RING_W, self.inner[3] + RING_W)
        self.width = self.outer[2] - self.outer[0]
        self.height = self.outer[3] - self.outer[1]

    def draw(self, d, ox, oy):
        """Draw with the ring's lower left corner at (ox, oy); return risers."""
        x0 = ox - self.outer[0]
        y0 = oy - self.outer[1]
        w, l = self.w, self.l
        implant = "psdm" if self.kind == "p" else "nsdm"
        ring_implant = "nsdm" if self.kind == "p" else "psdm"
        risers = []

        # diffusion, implant, threshold adjust
        d.box("diff", x0, y0, x0 + self.diff_w, y0 + w)
        d.box(implant, x0 - 0.125, y0 - 0.125, x0 + self.diff_w + 0.125, y0 + w + 0.125)
        d.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + self.diff_w + 0.18, y0 + w + 0.18)

        # source/drain strips
        for (a, b), net in zip(self.strip_x, self.nets):
            cx = x0 + (a + b) / 2
            d.cuts("licon", cx, y0 + 0.10, y0 + w - 0.10, CUT, LICON_PITCH)
            d.box("li", cx - CUT / 2, y0 + 0.02, cx + CUT / 2, y0 + w - 0.02)
            low, _ = d.cuts("mcon", cx, y0 + 0.02, y0 + w - 0.02, CUT, MCON_PITCH)
            risers.append((cx, low - 0.06, net))

        # gates: real ones on the bar below, dummies tied to their strips above
        real = [k for k, name in enumerate(self.fingers) if name != "*"]
        for k, (a, b) in enumerate(self.gate_x):
            if self.fingers[k] != "*":
                d.box("poly", x0 + a, y0 + BAR_TOP, x0 + b, y0 + w + 0.15)
                continue
            cx = x0 + (a + b) / 2
            d.box("poly", x0 + a, y0 - 0.15, x0 + b, y0 + w + HEAD)
            d.box("licon", cx - CUT / 2, y0 + w + 0.25, cx + CUT / 2, y0 + w + 0.42)
            d.box("npc", cx - 0.185, y0 + w + 0.15, cx + 0.185, y0 + w + 0.52)
            left = x0 + sum(self.strip_x[k]) / 2
            right = x0 + sum(self.strip_x[k + 1]) / 2
            d.box("li", left - CUT / 2, y0 + w + 0.17, right + CUT / 2, y0 + w + HEAD)
            for cx_strip in (left, right):
                d.box("li", cx_strip - CUT / 2, y0 + w - 0.1, cx_strip + CUT / 2, y0 + w + HEAD)

        bar_x0 = x0 + self.gate_x[real[0]][0]
        bar_x1 = x0 + self.gate_x[real[-1]][1]
        d.box("poly", bar_x0, y0 + BAR_BOTTOM, bar_x1, y0 + BAR_TOP)
        bar_cy = y0 + (BAR_TOP + BAR_BOTTOM) / 2
        licon_x0 = bar_x0 + 0.08
        licon_x1 = bar_x1 - 0.08
        d.cuts_x("licon", bar_cy, licon_x0, licon_x1, CUT, LICON_PITCH)
        d.box("npc", bar_x0 - 0.02, bar_cy - 0.185, bar_x1 + 0.02, bar_cy + 0.185)
        rx = x0 + self.riser_x
        d.box("li", bar_x0, bar_cy - CUT / 2, rx + CUT / 2, bar_cy + CUT / 2)
        d.box("mcon", rx - CUT / 2, bar_cy - CUT / 2, rx + CUT / 2, bar_cy + CUT / 2)
        risers.append((rx, bar_cy - CUT / 2 - 0.06, self.gate))

        # tap ring on the body net
        risers.append(tap_ring(d, (ox, oy, ox + self.width, oy + self.height),
                               "ntap" if self.kind == "p" else "ptap", self.body))
        return risers


class Strips:
    """res_xhigh_po strips side by side, chained in series by li at alternate ends.

    Each strip: poly of width w, its body under the poly-resistor marker for its
    length l (Magic extracts l as the marker's length), and a 2.2 um contact head at
    each end (Magic: 2.16 um at least, licon.1c + li.5), with 0.17 um licons. One URPM and
    one NPC area cover all strips. The two free ends rise on metal 1."""

    HEAD = 2.20         # poly beyond the marker: Magic wants 2.16 of contact head
    PITCH = 0.90        # poly.9: 0.48 um between resistor poly
    EDGE = 0.60         # URPM/NPC margin to the island box

    def __init__(self, names, devs):
        self.names = names
        self.devs = [devs[n] for n in names]
        self.w = self.devs[0]["w"]
        self.l = self.devs[0]["l"]
        for dev in self.devs:
            if (dev["w"], dev["l"]) != (self.w, self.l):
                raise ValueError(f"strips {names} differ in size")
        for first, second in zip(self.devs, self.devs[1:]):
            if first["b"] != second["a"]:
                raise ValueError(f"strips {names} do not chain")
        n = len(names)
        self.width = 2 * self.EDGE + (n - 1) * self.PITCH + self.w
        self.height = 2 * self.EDGE + self.l + 2 * self.HEAD

    def draw(self, d, ox, oy):
        n = len(self.names)
        x0 = ox + self.EDGE
        yb = oy + self.EDGE + self.HEAD          # bottom of the marker
        yt = yb + self.l                          # top of the marker
        w = self.w
        risers = []
        for k in range(n):
            x = x0 + k * self.PITCH
            d.box("poly", x, yb - self.HEAD, x + w, yt + self.HEAD)
            d.box("polyres", x, yb, x + w, yt)
            cx = x + w / 2
            for y0, y1 in ((yb - self.HEAD + 0.10, yb - 0.30), (yt + 0.30, yt + self.HEAD - 0.10)):
                low, high = d.cuts("licon", cx, y0, y1, CUT, LICON_PITCH)
                d.box("li", cx - CUT / 2, min(low - 0.08, y0 - 0.08), cx + CUT / 2,
                      max(high + 0.08, y1 + 0.08))
        # series links: strip k to k+1 at the top for even k, at the bottom for odd k
        for k in range(n - 1):
            xa = x0 + k * self.PITCH + w / 2
            xb = xa + self.PITCH
            if k % 2 == 0:
                y = yt + self.HEAD - 0.10 - CUT
            else:
                y = yb - self.HEAD + 0.10
            d.box("li", xa - CUT / 2, y - 0.08, xb + CUT / 2, y + CUT + 0.08)
        # free ends: the first strip's bottom, the last strip's bottom (even count)
        if n % 2:
            raise ValueError("an even number of strips keeps both ends at the bottom")
        for k, net in ((0, self.devs[0]["a"]), (n - 1, self.devs[-1]["b"])):
            cx = x0 + k * self.PITCH + w / 2
            y = yb - self.HEAD + 0.10
            d.box("mcon", cx - CUT / 2, y, cx + CUT / 2, y + CUT)
            risers.append((cx, y - 0.06, net))
        # implants over all strips
        d.box("urpm", x0 - 0.20 - 0.20, yb - self.HEAD - 0.20,
              x0 + (n - 1) * self.PITCH + w + 0.40, yt + self.HEAD + 0.20)
        d.box("npc", x0 - 0.095, yb - self.HEAD - 0.095,
              x0 + (n - 1) * self.PITCH + w + 0.095, yt + self.HEAD + 0.095)
        return risers


def tap_ring(d, outer, kind, net):
    """A tap ring inside the box outer; its left side rises on metal 1."""
    x0, y0, x1, y1 = outer
    implant = "nsdm" if kind == "ntap" else "psdm"
    half = RING_W / 2
    sides = [(x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
             (x0, y0, x0 + RING_W, y1), (x1 - RING_W, y0, x1, y1)]
    for a, b, c, e in sides:
        d.box("tap", a, b, c, e)
        d.box(implant, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
    # licons and li along the ring
    for yc in (y0 + half, y1 - half):
        d.cuts_x("licon", yc, x0 + 0.12, x1 - 0.12, CUT, LICON_PITCH)
        d.box("li", x0 + 0.04, yc - CUT / 2, x1 - 0.04, yc + CUT / 2)
    for xc in (x0 + half, x1 - half):
        d.cuts("licon", xc, y0 + RING_W + 0.10, y1 - RING_W - 0.10, CUT, LICON_PITCH)
        d.box("li", xc - CUT / 2, y0 + 0.04, xc + CUT / 2, y1 - 0.04)
    xc = x0 + half
    low, _ = d.cuts("mcon", xc, y0 + 0.04, y1 - 0.04, CUT, MCON_PITCH)
    return (xc, low - 0.06, net)


# ----------------------------------------------------------------------
# Rows, channels and spines
# ----------------------------------------------------------------------
def build(out_path):
    ports, devs = devices()
    widths = finger_widths(ROWS, devs)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(TOP)
    d = Drawing(cell)

    channels = []      # (track centre y of track 0, [risers])
    y = 0.0
    for row in ROWS:
        islands = [Strips(item["strips"], devs) if "strips" in item
                   else Island(item["fingers"], devs, widths) for item in row["islands"]]
        gap = row.get("gap", 0.90)
        guard = row.get("guard", False)
        well = row.get("well")
        pad = (RING_W + 0.50) if guard else 0.0
        well_pad = NWELL_OVER if well else 0.0
        x = pad + well_pad
        base = y + pad + well_pad
        risers = []
        boxes = []
        for island in islands:
            risers += island.draw(d, x, base)
            boxes.append((x, base, x + island.width, base + island.height))
            if well == "own":
                d.box("nwell", x - NWELL_OVER, base - NWELL_OVER,
                      x + island.width + NWELL_OVER, base + island.height + NWELL_OVER)
            x += island.width + gap
        right = x - gap
        top = max(b[3] for b in boxes)
        if well == "row":
            d.box("nwell", pad, base - NWELL_OVER, right + NWELL_OVER, top + NWELL_OVER)
        top += well_pad
        if guard:
            risers.append(tap_ring(d, (0.0, y, right + well_pad + 0.50 + RING_W,
                                       top + 0.50 + RING_W), "ptap", "VSS"))
            top += 0.50 + RING_W
        channel_y = top + 0.60
        nets = []
        for _, _, net in sorted(risers):
            if net not in nets:
                nets.append(net)
        channels.append({"row": row["name"], "y": channel_y, "nets": nets, "risers": risers})
        y = channel_y + len(nets) * TRACK_PITCH + 0.60

    # spines for nets in more than one channel
    reach = {}
    for index, channel in enumerate(channels):
        for net in channel["nets"]:
            reach.setdefault(net, []).append(index)
    spines = {}
    taken = []
    shared = [net for net, where in reach.items() if len(where) > 1]
    wanted = {}
    for net in shared:
        xs = [rx for channel in channels for rx, _, n in channel["risers"] if n == net]
        wanted[net] = float(np.median(xs))
    for net in sorted(shared, key=lambda n: wanted[n]):
        x = snap(wanted[net])
        step = 0
        while any(abs(x - t) < SPINE_PITCH for t in taken):
            step += 1
            x = snap(wanted[net] + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1))
        taken.append(x)
        spines[net] = x

    # tracks, risers onto them, spines
    track_y = {}
    for index, channel in enumerate(channels):
        for k, net in enumerate(channel["nets"]):
            ty = channel["y"] + TRACK_W / 2 + k * TRACK_PITCH
            track_y[(index, net)] = ty
            xs = [rx for rx, _, n in channel["risers"] if n == net]
            if net in spines:
                xs.append(spines[net])
            d.box("met2", min(xs) - 0.25, ty - TRACK_W / 2, max(xs) + 0.25, ty + TRACK_W / 2)
        for rx, ry, net in channel["risers"]:
            ty = track_y[(index, net)]
            d.box("met1", rx - M1_STRIP / 2, ry, rx + M1_STRIP / 2, ty + VIA / 2 + 0.085)
            d.box("via", rx - VIA / 2, ty - VIA / 2, rx + VIA / 2, ty + VIA / 2)
    for net, sx in spines.items():
        ys = [track_y[(index, net)] for index in reach[net]]
        for ty in ys:
            d.box("via2", sx - VIA2 / 2, ty - VIA2 / 2, sx + VIA2 / 2, ty + VIA2 / 2)
        d.box("met3", sx - SPINE_W / 2, min(ys) - 0.25, sx + SPINE_W / 2, max(ys) + 0.25)

    # port labels on their metal-2 tracks
    for net in ports:
        index = reach[net][0]
        channel = channels[index]
        xs = [rx for rx, _, n in channel["risers"] if n == net]
        layer, texttype = LABEL["met2"]
        cell.add(gdstk.Label(net, (snap(xs[0]), snap(track_y[(index, net)])),
                             layer=layer, texttype=texttype))

    os.makedirs(os.path.dirname(out_path), exist_ok=True)
    library.write_gds(out_path)
    xmin, ymin = cell.bounding_box()[0]
    xmax, ymax = cell.bounding_box()[1]
    print(f"{TOP}: {xmax - xmin:.2f} x {ymax - ymin:.2f} um, "
          f"{len(devs)} devices, {len(spines)} spines -> {os.path.relpath(out_path, ROOT)}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else OUT)
