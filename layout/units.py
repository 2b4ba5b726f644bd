"""Layout units for the Lintrel blocks on SKY130."""

from collections import namedtuple
import math

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "via3": (70, 44),
    "m4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "capm": (89, 44),
}

# pin purpose: Magic reads text on these as ports
PIN_LAYERS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

METALS = ["li", "m1", "m2", "m3", "m4"]

# minimum widths of the routing layers
MIN_WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}

# cut between two metals: name, size, pitch, enclosure below, enclosure above, smallest pads
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.36, 0.08, 0.06, 0.33, 0.29),
    ("m1", "m2"): ("via1", 0.15, 0.32, 0.085, 0.085, 0.32, 0.32),
    ("m2", "m3"): ("via2", 0.20, 0.40, 0.085, 0.065, 0.37, 0.50),
    ("m3", "m4"): ("via3", 0.20, 0.40, 0.09, 0.065, 0.50, 0.50),
}

DEVICES = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

# contacted source or drain length; sets ad = as = 0.29 w
SD = 0.29
# gap from the top of the diffusion to the gate's poly bar
BAR_GAP = 0.22
BAR_HEIGHT = 0.33
# source bus (m1) below the diffusion
SOURCE_BUS = (-0.5, -0.2)
# clear space to leave between a MIM unit's capm and the next unit's capm
MIM_SPACE = 1.5


class Shape(namedtuple("Shape", "layer x0 y0 x1 y1")):
    """A rectangle on a named layer (a key of LAYERS), in um; `cx`, `cy` give its centre.

    Every function here draws flat shapes into a gdstk cell on the 5 nm grid
    and returns the Shapes that a caller wires to.
    """

    @property
    def cx(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) / 2)


Device = namedtuple("Device", "device gate source drain diffusion bbox well")
Device.__doc__ = """A drawn MOS: its short device name; gate (m1), source (m1), drain (m2) and
diffusion Shapes; bbox (x0, y0, x1, y1) over all it draws; its n-well Shape or None."""

Mim = namedtuple("Mim", "top bottom bottom_m3 bbox")
Mim.__doc__ = """A drawn MIM unit: top plate (m4), bottom plate tab (m2 and its m3), bbox."""


def snap(value):
    """Round a coordinate to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle on a named layer and return it as a Shape."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return Shape(layer, x0, y0, x1, y1)


def _array(start, stop, size, pitch, margin):
    """Origins of the most cuts of `size` at `pitch` that fit in [start+margin, stop-margin], centred."""
    room = (stop - start) - 2 * margin
    count = max(1, int(math.floor((room - size) / pitch + 1e-6)) + 1)
    span = size + (count - 1) * pitch
    first = snap(start + (stop - start - span) / 2)
    return [snap(first + i * pitch) for i in range(count)]


def _cuts(cell, layer, size, xs, ys):
    for x in xs:
        for y in ys:
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """Stack vias from metal `bottom` up to metal `top` ("li" .. "m4"), centred on (x, y).

    Each level gets an array of `columns` x `rows` cuts and landing pads that
    meet enclosure and area rules. Returns the pad on `top` as a Shape.
    """
    lower, upper = METALS.index(bottom), METALS.index(top)
    if upper <= lower:
        raise ValueError(f"via from {bottom} to {top}")
    pad = None
    for level in range(lower, upper):
        below, above = METALS[level], METALS[level + 1]
        name, size, pitch, enc_below, enc_above, pad_below, pad_above = CUTS[(below, above)]
        width = size + (columns - 1) * pitch
        height = size + (rows - 1) * pitch
        x0, y0 = snap(x - width / 2), snap(y - height / 2)
        _cuts(cell, name, size, [x0 + i * pitch for i in range(columns)],
              [y0 + j * pitch for j in range(rows)])
        for metal, enc, smallest in ((below, enc_below, pad_below), (above, enc_above, pad_above)):
            half_w = max(width / 2 + enc, smallest / 2)
            half_h = max(height / 2 + enc, smallest / 2)
            pad = rect(cell, metal, x - half_w, y - half_h, x + half_w, y + half_h)
    return pad


def wire(cell, layer, points, width=None):
    """Draw a Manhattan path on a metal through `points`; ends and corners are squared off.

    The width defaults to the layer's minimum. Returns the list of segment Shapes.
    """
    width = width or MIN_WIDTH[layer]
    half = width / 2
    shapes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
            raise ValueError(f"wire segment {(xa, ya)} -> {(xb, yb)} is not Manhattan")
        shapes.append(rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half,
                           max(xa, xb) + half, max(ya, yb) + half))
    return shapes


def label(cell, layer, x, y, text, size=0.14):
    """Label a port on metal `layer` at (x, y): a pin square and its text, both on the pin purpose.

    The point must lie on drawn metal of that layer; Magic then reads the text
    as a port of the top cell.
    """
    number, datatype = PIN_LAYERS[layer]
    half = size / 2
    cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                             layer=number, datatype=datatype))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def mos(cell, device, w, l, fingers=1, x=0.0, y=0.0, drain_bus="full"):
    """Draw a unit MOS of the kit with its lower-left diffusion corner at (x, y).

    `device` is nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt (the
    sky130_fd_pr__ prefix may be given). The diffusion runs along x; each
    of `fingers` gates is a vertical poly stripe of width `l` over a
    diffusion `w` high. Source and drain regions alternate from the left,
    starting with a source, each 0.29 long (ad = as = 0.29 w per region).

    Wiring:
      gate    m1 bar above the diffusion, across the device (poly bar with licons below)
      source  m1 bus below the diffusion, across the device
      drain   m2 bus across the middle of the diffusion, on via1 over each drain region;
              drain_bus="local" keeps it to the drain regions (less capacitance)
      body    not drawn: an nfet sits on the substrate (tap it with `tap(.., "p", ..)`);
              a pfet gets its own n-well 0.18 around the diffusion and must be tied
              with an n tap inside a well that overlaps it.
    Keep at least 0.27 between the diffusions of two units, and 0.65 between an
    nfet's and a pfet's (or a tap of the other type) so their implants stay apart;
    like units closer than 0.63 need `cover` over them.
    Returns a Device.
    """
    name = device.replace("sky130_fd_pr__", "")
    if name not in DEVICES:
        raise ValueError(f"no unit for {device}")
    polarity, low_vt = DEVICES[name]
    if drain_bus not in ("full", "local"):
        raise ValueError(f"drain_bus {drain_bus}")
    if w < 0.42 or l < 0.15 or fingers < 1:
        raise ValueError(f"{name} w={w} l={l} fingers={fingers} is below the unit's minimum")
    w, l = snap(w), snap(l)
    length = snap(fingers * l + (fingers + 1) * SD)

    # diffusion, implant, threshold marker, well
    diffusion = rect(cell, "diff", x, y, x + length, y + w)
    rect(cell, "nsdm" if polarity == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    if low_vt:
        rect(cell, "lvtn", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    well = None
    if polarity == "p":
        well = rect(cell, "nwell", x - 0.18, y + SOURCE_BUS[0] - 0.2, x + length + 0.18,
                    y + w + BAR_GAP + BAR_HEIGHT + 0.2)

    # gate fingers and the poly bar joining them
    lefts = [snap(x + SD + j * (l + SD)) for j in range(fingers)]
    for left in lefts:
        rect(cell, "poly", left, y - 0.13, left + l, y + w + BAR_GAP)
    bar_x0, bar_x1 = lefts[0], lefts[-1] + l
    if bar_x1 - bar_x0 < 0.27:
        middle = (bar_x0 + bar_x1) / 2
        bar_x0, bar_x1 = snap(middle - 0.135), snap(middle + 0.135)
    bar_y0 = snap(y + w + BAR_GAP)
    rect(cell, "poly", bar_x0, bar_y0, bar_x1, bar_y0 + BAR_HEIGHT)
    contact_y = bar_y0 + 0.08
    xs = _array(bar_x0, bar_x1, 0.17, 0.34, 0.05)
    _cuts(cell, "licon", 0.17, xs, [contact_y])
    rect(cell, "npc", xs[0] - 0.1, contact_y - 0.1, xs[-1] + 0.27, contact_y + 0.27)
    rect(cell, "li", xs[0] - 0.09, contact_y, xs[-1] + 0.26, contact_y + 0.17)
    mcons = _array(xs[0] - 0.09, xs[-1] + 0.26, 0.17, 0.36, 0.0)
    _cuts(cell, "mcon", 0.17, mcons, [contact_y])
    gate = rect(cell, "m1", min(x, mcons[0] - 0.06), contact_y - 0.045,
                max(x + length, mcons[-1] + 0.23), contact_y + 0.215)

    # source and drain contacts
    licon_ys = _array(y, y + w, 0.17, 0.34, 0.06)
    li_y0, li_y1 = licon_ys[0] - 0.08, licon_ys[-1] + 0.25
    mcon_ys = _array(licon_ys[0], licon_ys[-1] + 0.17, 0.17, 0.36, 0.0)
    middle_y = snap(y + w / 2)
    drains = []
    for region in range(fingers + 1):
        left = snap(x + region * (l + SD))
        centre = snap(left + SD / 2)
        _cuts(cell, "licon", 0.17, [centre - 0.085], licon_ys)
        rect(cell, "li", centre - 0.085, li_y0, centre + 0.085, li_y1)
        _cuts(cell, "mcon", 0.17, [centre - 0.085], mcon_ys)
        top = mcon_ys[-1] + 0.23
        bottom = mcon_ys[0] - 0.06
        if region % 2 == 0:
            rect(cell, "m1", centre - 0.13, y + SOURCE_BUS[1], centre + 0.13, top)
        else:
            rect(cell, "m1", centre - 0.13, min(bottom, middle_y - 0.16), centre + 0.13,
                 max(top, middle_y + 0.16))
            rect(cell, "via1", centre - 0.075, middle_y - 0.075, centre + 0.075, middle_y + 0.075)
            drains.append(centre)
    source = rect(cell, "m1", x, y + SOURCE_BUS[0], x + length, y + SOURCE_BUS[1])
    if drain_bus == "local":
        drain = rect(cell, "m2", drains[0] - 0.16, middle_y - 0.13, drains[-1] + 0.16, middle_y + 0.13)
    else:
        drain = rect(cell, "m2", min(x, drains[0] - 0.16), middle_y - 0.13,
                     max(x + length, drains[-1] + 0.16), middle_y + 0.13)

    bbox = (snap(x - 0.18), snap(y + SOURCE_BUS[0] - (0.2 if well else 0)),
            snap(x + length + 0.18), snap(y + w + BAR_GAP + BAR_HEIGHT + (0.2 if well else 0.02)))
    return Device(name, gate, source, drain, diffusion, bbox, well)


def cover(cell, devices):
    """Draw one implant (and lvtn, and n-well) rectangle over a group of units of one kind.

    Implants of units closer than 0.63 (lvtn: 0.74) leave a gap under the
    spacing rule; call this on each row or block of like units to close it.
    """
    names = {device.device for device in devices}
    if len(names) != 1:
        raise ValueError(f"cover needs units of one kind, got {sorted(names)}")
    polarity, low_vt = DEVICES[names.pop()]
    x0 = min(device.diffusion.x0 for device in devices)
    y0 = min(device.diffusion.y0 for device in devices)
    x1 = max(device.diffusion.x1 for device in devices)
    y1 = max(device.diffusion.y1 for device in devices)
    rect(cell, "nsdm" if polarity == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if low_vt:
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if polarity == "p":
        rect(cell, "nwell", x0 - 0.18, min(d.well.y0 for d in devices), x1 + 0.18,
             max(d.well.y1 for d in devices))


def tap(cell, kind, x, y, length, height=0.41):
    """Draw a substrate ("p") or n-well ("n") tap strip along x from (x, y), `length` long.

    The strip carries licons, li, mcons and an m1 strip over its whole length
    (the returned Shape). An n tap gets an n-well 0.18 around it (at least
    0.84 high); overlap it with the well of the pfets it ties.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind {kind}")
    length = max(snap(length), 0.41)
    rect(cell, "tap", x, y, x + length, y + height)
    rect(cell, "psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + length + 0.125, y + height + 0.125)
    if kind == "n":
        grow = max(0.18, snap((0.84 - height) / 2 + 0.005))
        rect(cell, "nwell", x - 0.18, y - grow, x + length + 0.18, y + height + grow)
    xs = _array(x, x + length, 0.17, 0.34, 0.12)
    contact_y = snap(y + height / 2 - 0.085)
    _cuts(cell, "licon", 0.17, xs, [contact_y])
    rect(cell, "li", xs[0] - 0.08, contact_y, xs[-1] + 0.25, contact_y + 0.17)
    _cuts(cell, "mcon", 0.17, _array(xs[0], xs[-1] + 0.17, 0.17, 0.36, 0.0), [contact_y])
    return rect(cell, "m1", x, contact_y - 0.065, x + length, contact_y + 0.235)


def mim(cell, w, l, x=0.0, y=0.0):
    """Draw one cap_mim_m3_1 unit, capm `w` along x and `l` along y, lower-left at (x, y).

    Top plate: m4 over the capm on a via3 array (connect on m4; bring it down
    to m3 only at least 1.34 away from any capm). Bottom plate: m3 0.14 around
    the capm with a tab below it carrying via2 to an m2 strip (bottom) and room
    for a via3 (bottom_m3), which ties a dummy's plates together. Leave
    MIM_SPACE between the capm of two units.
    """
    w, l = snap(w), snap(l)
    capm = rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "m3", x - 0.14, y - 1.0, x + w + 0.14, y + l + 0.14)
    _cuts(cell, "via3", 0.2, _array(x, x + w, 0.2, 0.4, 0.2), _array(y, y + l, 0.2, 0.4, 0.2))
    top = rect(cell, "m4", x, y, x + w, y + l)

    # bottom plate tab: via2 row to m2, a spot for via3 at its left end
    tab_y = snap(y - 0.65)
    xs = _array(x + 0.6, x + w + 0.14, 0.2, 0.4, 0.1)
    _cuts(cell, "via2", 0.2, xs, [tab_y - 0.1])
    bottom = rect(cell, "m2", xs[0] - 0.085, tab_y - 0.185, x + w + 0.14, tab_y + 0.185)
    bottom_m3 = Shape("m3", snap(x - 0.14), snap(y - 1.0), snap(x + 0.46), snap(y - 0.3))
    return Mim(top, bottom, bottom_m3, (capm.x0 - 0.14, y - 1.0, capm.x1 + 0.14, capm.y1 + 0.14))


def pad(cell, layer, x0, y0, x1, y1, text):
    """Draw a port as a labelled metal rectangle, its pin shape the same size.

    Put it on the cell's outline, so the level above can reach it from outside.
    """
    shape = rect(cell, layer, x0, y0, x1, y1)
    number, datatype = PIN_LAYERS[layer]
    cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=number, datatype=datatype))
    cell.add(gdstk.Label(text, (shape.cx, shape.cy), layer=number, texttype=datatype))
    return shape
