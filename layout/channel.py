"""Lintrel channel layout."""

import importlib

import gdstk
import numpy as np

import units

METAL_LAYERS = ("m1", "m2", "m3", "m4", "m5")
DRAWING = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20), "m5": (72, 20)}
SPACE = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}
PIN_LAYER = {68: "m1", 69: "m2", 70: "m3", 71: "m4"}

# a MIM's bottom plate keeps unrelated m3 this far from its capm
CAPM = (89, 44)
CAPM_SPACE = 1.4

# via4: the cut, and its pads on m4 and m5
VIA4 = (71, 44)
VIA4_CUT = 0.8
VIA4_M4 = 1.18
VIA4_M5 = 1.42
M5_WIDTH = 1.6

TRACK = 0.4
TRACK_PITCH = 1.3
POWER_TRACK = 2.0
STUB = 0.4
BLOCK_GAP = 8.0
OUT2_GAP = 3.0
OUTSF_CLEAR = 4.0

# the replica's origin from the gain stage's: xmrep level with Mfb2 and as close as the
# wells allow (their well edges can't merge, because the gain stage's steps in at Mfb2)
REPLICA_OFFSET = (-64.36, 26.05)
BUS_GAP = 3.0
PIN_Y = -6.0

# channel ports at the bottom edge, in bus order from the blocks out
PINS = ["VSS", "VDD", "EN", "VTH", "IBDISC", "VREF", "IREP", "IBGAIN", "IBSF",
        "IFF", "IBCSA", "VKRUM", "HIT"]

# static and global lines of the trim DAC, the injection circuit and the mask, labelled on
# their blocks' own pins where a pixel's register and column lines will reach them
LOCAL_PINS = {"lintrel_disc": ["MASK"],
              "lintrel_tdac": ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "ITRIM"],
              "lintrel_inj": ["CAL", "CALREST", "INJEN"]}

# the trim DAC takes its supplies and enable from the first neighbour that m5 reaches
FED_BY = {"lintrel_tdac": ["lintrel_disc", "lintrel_csa", "lintrel_sf", "lintrel_gain"]}

# each block's ports, to the channel's nets
NETS = {
    "lintrel_csa": {"IN": "IN", "OUT1": "out1", "VKRUM": "VKRUM", "IBCSA": "IBCSA",
                    "IFF": "IFF", "EN": "EN", "VDD": "VDD", "VSS": "VSS"},
    "lintrel_sf": {"OUT1": "out1", "OUTSF": "outsf", "IBSF": "IBSF", "EN": "EN",
                   "VDD": "VDD", "VSS": "VSS"},
    "lintrel_gain": {"OUTSF": "outsf", "OUT2": "out2", "VREF": "VREF", "VFB2": "vfb2",
                     "IBGAIN": "IBGAIN", "EN": "EN", "VDD": "VDD", "VSS": "VSS"},
    "lintrel_replica": {"VREF": "VREF", "VFB2": "vfb2", "IREP": "IREP", "EN": "EN",
                        "VDD": "VDD", "VSS": "VSS"},
    "lintrel_disc": {"OUT2": "out2", "VTH": "VTH", "HIT": "HIT", "IBDISC": "IBDISC", "TRA": "tra",
                     "TRB": "trb", "MASK": "MASK", "EN": "EN", "VDD": "VDD", "VSS": "VSS"},
    "lintrel_tdac": {"TRIM4": "TRIM4", "TRIM3": "TRIM3", "TRIM2": "TRIM2", "TRIM1": "TRIM1",
                     "TRIM0": "TRIM0", "ITRIM": "ITRIM", "TRA": "tra", "TRB": "trb", "EN": "EN",
                     "VDD": "VDD", "VSS": "VSS"},
    "lintrel_inj": {"IN": "IN", "CAL": "CAL", "CALREST": "CALREST", "INJEN": "INJEN", "EN": "EN",
                    "VDD": "VDD", "VSS": "VSS"},
}

MODULES = {"lintrel_csa": "csa", "lintrel_sf": "sf", "lintrel_gain": "gain",
           "lintrel_replica": "replica", "lintrel_disc": "disc", "lintrel_tdac": "tdac",
           "lintrel_inj": "inj"}

# the new blocks keep this far from every shape of the blocks already placed
FIT_MARGIN = 2.0
FIT_STEP = 0.5
# the trim DAC may be turned a quarter, to fit beside the preamplifier
TURNS = (0.0, np.pi / 2)

# the injection circuit turned a quarter clockwise: Cinj at its lower end, its pins facing the bus
INJ_TURN = -np.pi / 2
IN_DROP = 0.3
# the circuit's box edges carry only its wells, pads and Cinj, so it may come this close
INJ_CLEAR = 0.5
# its supply and enable down columns on its left, nearest first
INJ_FEEDS = ("EN", "VDD", "VSS")


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def near(a, b, space):
    return (a[0] < b[2] + space and b[0] < a[2] + space
            and a[1] < b[3] + space and b[1] < a[3] + space)


def connected(boxes, seeds):
    """Every box joined to the seeds through boxes that touch on the same layer."""
    found = list(seeds)
    rest = [box for box in boxes if box not in seeds]
    grew = True
    while grew:
        grew = False
        for box in list(rest):
            if any(touch(box, other) for other in found):
                found.append(box)
                rest.remove(box)
                grew = True
    return found


class Placed:
    """A block cell placed at an offset, with its ports and metal as boxes in channel coordinates."""

    def __init__(self, cell, dx, dy, rotation=0.0):
        self.cell = cell
        self.name = cell.name
        self.dx, self.dy = dx, dy
        if rotation:
            # geometry of the turned block, taken at the origin like an unturned one
            turned = gdstk.Cell(cell.name + "_turned")
            turned.add(gdstk.Reference(cell, (0, 0), rotation=rotation))
            flat = turned.flatten()
        else:
            flat = cell.copy(cell.name + "_flat").flatten()
        self.metal = {layer: [] for layer in METAL_LAYERS}
        self.capm = [tuple(v for point in polygon.bounding_box() for v in point) for polygon in flat.polygons
                     if (polygon.layer, polygon.datatype) == CAPM]
        self.capm = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in self.capm]
        for polygon in flat.polygons:
            for layer, key in DRAWING.items():
                if (polygon.layer, polygon.datatype) == key:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    self.metal[layer].append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        self.shapes = np.array([[x0 + dx, y0 + dy, x1 + dx, y1 + dy] for (x0, y0), (x1, y1)
                                in (polygon.bounding_box() for polygon in flat.polygons)]).reshape(-1, 4)
        self.ports = {}
        self.joined = {}
        for text in flat.labels:
            layer = PIN_LAYER.get(text.layer)
            if layer is None:
                continue
            x, y = text.origin[0] + dx, text.origin[1] + dy
            boxes = [box for box in self.metal[layer] if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
            if not boxes:
                raise RuntimeError(f"{self.name}: port {text.text} has no {layer} under its label")
            self.ports[text.text] = (layer, boxes, (x, y))
            self.joined[text.text] = connected(self.metal[layer], boxes)
        (x0, y0), (x1, y1) = flat.bounding_box()
        self.box = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)

    def port(self, name):
        if name not in self.ports:
            raise RuntimeError(f"{self.name}: no port {name} (has {', '.join(sorted(self.ports))})")
        return self.ports[name]


def pads(bottom, top, x, y):
    """The metal pads of a via stack from `bottom` up to `top` (m5 included), as (layer, box)."""
    found = []
    upper = min(top, "m4", key=METAL_LAYERS.index)
    if METAL_LAYERS.index(upper) > METAL_LAYERS.index(bottom):
        probe = gdstk.Cell("probe")
        units.via(probe, bottom, upper, x, y)
        for polygon in probe.polygons:
            for layer, key in DRAWING.items():
                if (polygon.layer, polygon.datatype) == key:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    found.append((layer, (x0, y0, x1, y1)))
    if top == "m5":
        found.append(("m4", square(x, y, VIA4_M4)))
        found.append(("m5", square(x, y, VIA4_M5)))
    return found


def square(x, y, size):
    half = size / 2
    return (units.snap(x - half), units.snap(y - half), units.snap(x + half), units.snap(y + half))


def hbox(x_a, x_b, y, width):
    half = width / 2
    return (units.snap(min(x_a, x_b) - half), units.snap(y - half),
            units.snap(max(x_a, x_b) + half), units.snap(y + half))


def vbox(x, y_a, y_b, width):
    half = width / 2
    return (units.snap(x - half), units.snap(min(y_a, y_b) - half),
            units.snap(x + half), units.snap(max(y_a, y_b) + half))


class Board:
    """The channel's own wiring, checked against every block's metal and itself as it is drawn."""

    def __init__(self, cell, blocks):
        self.cell = cell
        self.blocks = blocks
        self.own = {layer: [] for layer in METAL_LAYERS}
        # with strict set, a shape of the port's own net must be touched or kept clear as well
        self.strict = False
        self.refresh()

    def refresh(self):
        """Take in the metal of every block placed so far."""
        self.metal = {}
        for layer in METAL_LAYERS:
            boxes = [(block.name, other) for block in self.blocks for other in block.metal[layer]]
            self.metal[layer] = (boxes, np.array([other for _, other in boxes]).reshape(-1, 4))

    def clashes(self, layer, box, net, allowed=()):
        space = SPACE[layer]
        boxes, array = self.metal[layer]
        close = np.nonzero((array[:, 0] < box[2] + space) & (box[0] < array[:, 2] + space)
                           & (array[:, 1] < box[3] + space) & (box[1] < array[:, 3] + space))[0]
        found = [boxes[k] for k in close if boxes[k][1] not in allowed
                 or (self.strict and not touch(box, boxes[k][1]))]
        # another route of the same net must touch this one or keep the spacing, or it leaves a notch
        found += [(other_net, other) for other, other_net in self.own[layer]
                  if near(box, other, space) and (other_net != net or not touch(box, other))]
        if layer == "m3":
            found += [(block.name + " capm", other) for block in self.blocks for other in block.capm
                      if near(box, other, CAPM_SPACE)]
        if layer == "m4":
            found += [(block.name + " capm", other) for block in self.blocks for other in block.capm
                      if near(box, other, SPACE["m4"])]
        return found

    def fits(self, route, net, allowed=()):
        return not any(self.clashes(layer, box, net, allowed) for layer, box in expand(route))

    def draw(self, route, net, allowed=()):
        for layer, box in expand(route):
            found = self.clashes(layer, box, net, allowed)
            if found:
                raise RuntimeError(f"{net}: {layer} {box} too close to {found[:2]}")
        for piece in route:
            if piece[0] == "via":
                _, bottom, top, x, y = piece
                upper = min(top, "m4", key=METAL_LAYERS.index)
                if METAL_LAYERS.index(upper) > METAL_LAYERS.index(bottom):
                    units.via(self.cell, bottom, upper, x, y)
                if top == "m5":
                    self.cell.add(gdstk.rectangle(*pairs(square(x, y, VIA4_CUT)), layer=VIA4[0], datatype=VIA4[1]))
                    for layer, size in (("m4", VIA4_M4), ("m5", VIA4_M5)):
                        self.cell.add(gdstk.rectangle(*pairs(square(x, y, size)),
                                                      layer=DRAWING[layer][0], datatype=DRAWING[layer][1]))
            else:
                _, layer, box = piece
                self.cell.add(gdstk.rectangle(*pairs(box), layer=DRAWING[layer][0], datatype=DRAWING[layer][1]))
        for layer, box in expand(route):
            self.own[layer].append((box, net))


def pairs(box):
    return (box[0], box[1]), (box[2], box[3])


def expand(route):
    """Every metal box of a route: its rectangles and its via pads."""
    boxes = []
    for piece in route:
        if piece[0] == "via":
            _, bottom, top, x, y = piece
            boxes += pads(bottom, top, x, y)
        else:
            boxes.append((piece[1], piece[2]))
    return boxes


class Bus:
    """Vertical m4 tracks left of the blocks, one a net; ports reach them on m3 or m5."""

    def __init__(self, board, right, nets):
        self.board = board
        self.x = {}
        self.ends = {}
        x = right
        for net in nets:
            width = self.width(net)
            x -= width / 2
            self.x[net] = units.snap(x)
            x -= width / 2 + TRACK_PITCH - TRACK

    @staticmethod
    def width(net):
        return POWER_TRACK if net in ("VDD", "VSS") else TRACK

    def tap(self, net, y, layer):
        """A via from `layer` onto the net's track at y; the track itself is drawn by `finish`."""
        top = "m5" if layer == "m5" else "m4"
        bottom = "m4" if layer == "m5" else layer
        self.board.draw([("via", bottom, top, self.x[net], y)], net)
        self.ends.setdefault(net, []).append(y)

    def finish(self, pins):
        for net, taps in self.ends.items():
            ys = taps + ([PIN_Y] if net in pins else [])
            x = self.x[net]
            self.board.draw([("rect", "m4", vbox(x, min(ys), max(ys), self.width(net)))], net)
            if net in pins:
                units.label(self.board.cell, "m4", x, PIN_Y, net)


def exit_port(board, bus, block, port, net):
    """Run a port to its bus track: straight out on its own metal if it can, else by a short drop."""
    layer, boxes, _ = block.port(port)
    joined = block.joined[port]
    box = min(boxes, key=lambda b: b[0])
    y = units.snap((box[1] + box[3]) / 2)
    track = bus.x[net]

    # m3 port: straight left
    if layer == "m3":
        route = [("rect", "m3", hbox(track, box[0] + 0.3, y, STUB))]
        if board.fits(route + [("via", "m3", "m4", track, y)], net, joined):
            board.draw(route, net, joined)
            bus.tap(net, y, "m3")
            return
        # bottom pin: down on m4, then left on m3
        x = units.snap((box[0] + box[2]) / 2)
        for depth in range(1, 8):
            y_run = units.snap(block.box[1] - 0.8 * depth)
            route = [("via", "m3", "m4", x, y), ("rect", "m4", vbox(x, y, y_run, TRACK)),
                     ("via", "m3", "m4", x, y_run), ("rect", "m3", hbox(track, x, y_run, STUB))]
            if board.fits(route + [("via", "m3", "m4", track, y_run)], net, joined):
                board.draw(route, net, joined)
                bus.tap(net, y_run, "m3")
                return
        raise RuntimeError(f"{block.name}.{port}: no way out to the bus")

    if layer != "m1":
        raise RuntimeError(f"{block.name}.{port}: no way out from {layer}")

    # m1 rail: straight left on m1 to the track
    route = [("rect", "m1", (track, box[1], box[0] + 0.3, box[3]))]
    if board.fits(route + [("via", "m1", "m4", track, y)], net, joined):
        board.draw(route, net, joined)
        bus.tap(net, y, "m1")
        return

    # else lifted where the stack and an m3 run left are clear
    x = units.snap(box[0] + 0.3)
    while x <= box[2] - 0.3 + 1e-9:
        route = [("via", "m1", "m3", x, y), ("rect", "m3", hbox(track, x, y, STUB))]
        if board.fits(route + [("via", "m3", "m4", track, y)], net, joined):
            board.draw(route, net, joined)
            bus.tap(net, y, "m3")
            return
        x = units.snap(x + 0.25)
    raise RuntimeError(f"{block.name}.{port}: no clear place to lift the rail to m3")


def lift(board, block, port, net, step=0.1):
    """A via stack up to m5 on a port: at the first clear point along its shapes, or else
    at the end of a run on its own metal out to the left. Returns the route and its allowed shapes."""
    layer, boxes, _ = block.port(port)
    joined = block.joined[port]
    for box in boxes:
        y = units.snap((box[1] + box[3]) / 2)
        x = units.snap(box[0] + 0.2)
        while x <= box[2] - 0.2:
            route = [("via", layer, "m5", x, y)]
            if board.fits(route, net, joined):
                return route, (x, y), joined
            x = units.snap(x + step)
    box = min(boxes, key=lambda b: b[0])
    y = units.snap((box[1] + box[3]) / 2)
    x = units.snap(box[0] - 1.0)
    while x > block.box[0] - 1.0:
        route = [("rect", layer, (x, box[1], box[0] + 0.3, box[3])), ("via", layer, "m5", x, y)]
        if board.fits(route, net, joined):
            return route, (x, y), joined
        x = units.snap(x - step)

    raise RuntimeError(f"{block.name}.{port}: nowhere to lift it to m5")


def load(name):
    module = importlib.import_module(MODULES[name])
    cell = module.draw()
    if cell.name != name:
        raise RuntimeError(f"layout/{MODULES[name]}.py drew {cell.name}, not {name}")
    return cell


def turned_box(block_cell, rotation):
    if not rotation:
        return block_cell.bounding_box()
    turned = gdstk.Cell("turned")
    turned.add(gdstk.Reference(block_cell, (0, 0), rotation=rotation))
    return turned.bounding_box()


def place(cell, blocks, block_cell, x, y, rotation=0.0):
    """Place a block, turned by `rotation`, with its bounding box's lower-left corner at (x, y)."""
    (x0, y0), _ = turned_box(block_cell, rotation)
    dx, dy = units.snap(x - x0), units.snap(y - y0)
    cell.add(gdstk.Reference(block_cell, (dx, dy), rotation=rotation))
    placed = Placed(block_cell, dx, dy, rotation)
    blocks.append(placed)
    return placed


def offset(cell, blocks, block_cell, anchor, shift):
    """Place a block with its origin at `shift` from an already placed block's origin."""
    dx, dy = units.snap(anchor.dx + shift[0]), units.snap(anchor.dy + shift[1])
    cell.add(gdstk.Reference(block_cell, (dx, dy)))
    placed = Placed(block_cell, dx, dy)
    blocks.append(placed)
    return placed


def free_spot(blocks, block_cell, target, turns=(0.0,), kept_out=()):
    """Where to put a block, and how far to turn it: where its box, FIT_MARGIN larger, meets no
    shape of the blocks already placed and no box of `kept_out`, at the least growth of the blocks' outline and then
    nearest `target`. Returns (x, y, rotation), (x, y) the box's lower-left corner."""
    outline = (min(b.box[0] for b in blocks), min(b.box[1] for b in blocks),
               max(b.box[2] for b in blocks), max(b.box[3] for b in blocks))
    area = (outline[2] - outline[0]) * (outline[3] - outline[1])
    sizes = []
    for rotation in turns:
        (x0, y0), (x1, y1) = turned_box(block_cell, rotation)
        sizes.append((rotation, x1 - x0, y1 - y0))
    reach = max(max(w, h) for _, w, h in sizes) + 2 * FIT_MARGIN + FIT_STEP
    gx0, gy0 = outline[0] - reach, outline[1] - reach
    columns = int(np.ceil((outline[2] - outline[0] + 2 * reach) / FIT_STEP)) + 1
    rows = int(np.ceil((outline[3] - outline[1] + 2 * reach) / FIT_STEP)) + 1

    # occupied grid cells, each shape grown to whole cells
    taken = np.zeros((rows, columns), dtype=np.int32)
    for shapes in [block.shapes for block in blocks] + [kept_out]:
        for x0, y0, x1, y1 in shapes:
            i0, i1 = int(np.floor((y0 - gy0) / FIT_STEP)), int(np.ceil((y1 - gy0) / FIT_STEP))
            j0, j1 = int(np.floor((x0 - gx0) / FIT_STEP)), int(np.ceil((x1 - gx0) / FIT_STEP))
            taken[max(i0, 0):i1, max(j0, 0):j1] = 1
    table = np.zeros((rows + 1, columns + 1), dtype=np.int64)
    table[1:, 1:] = taken.cumsum(0).cumsum(1)

    best = None
    for rotation, width, height in sizes:
        # the box with its margin, in whole cells, at every lower-left cell
        wide = int(np.ceil((width + 2 * FIT_MARGIN) / FIT_STEP)) + 1
        tall = int(np.ceil((height + 2 * FIT_MARGIN) / FIT_STEP)) + 1
        count = (table[tall:, wide:] - table[:-tall, wide:] - table[tall:, :-wide] + table[:-tall, :-wide])
        i, j = np.nonzero(count == 0)
        if i.size == 0:
            continue
        x = gx0 + j * FIT_STEP + FIT_MARGIN + FIT_STEP
        y = gy0 + i * FIT_STEP + FIT_MARGIN + FIT_STEP
        grown = ((np.maximum(outline[2], x + width) - np.minimum(outline[0], x))
                 * (np.maximum(outline[3], y + height) - np.minimum(outline[1], y)) - area)
        distance = (x - target[0]) ** 2 + (y - target[1]) ** 2
        k = np.lexsort((distance, np.round(grown, 1)))[0]
        candidate = (round(float(grown[k]), 1), float(distance[k]), float(x[k]), float(y[k]), rotation)
        if best is None or candidate[:2] < best[:2]:
            best = candidate
    if best is None:
        raise RuntimeError(f"{block_cell.name}: no free spot")
    print(f"channel: {block_cell.name} at ({best[2]:.1f}, {best[3]:.1f}), turned {np.degrees(best[4]):.0f} deg, "
          f"outline {best[0]:.0f} um^2 larger", flush=True)
    return units.snap(best[2]), units.snap(best[3]), best[4]


def cf1_stack(csa):
    """The m4 pad of the via stack that takes Cf1's top plate down to IN."""
    cf1 = csa.capm[0]
    return min((box for box in csa.metal["m4"] if box[0] > cf1[2] and box[1] < cf1[3] and box[3] > cf1[1]),
               key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))


def over_cf1(cell, blocks, block_cell, csa, kept_out):
    """Place the injection circuit turned by INJ_TURN with its IN pad straight over Cf1's stack,
    as low as its box keeps INJ_CLEAR from every shape and box of `kept_out`."""
    probe = Placed(block_cell, 0.0, 0.0, INJ_TURN)
    _, pad_boxes, _ = probe.port("IN")
    stack = cf1_stack(csa)
    x0, y0, x1, y1 = probe.box
    dx = units.snap((stack[0] + stack[2]) / 2 - (pad_boxes[0][0] + pad_boxes[0][2]) / 2)
    others = np.vstack([block.shapes for block in blocks] + [np.array(kept_out).reshape(-1, 4)])
    column = others[(others[:, 0] < x1 + dx + INJ_CLEAR) & (others[:, 2] > x0 + dx - INJ_CLEAR)]
    # Cinj keeps CAPM_SPACE from the metal below as well
    keeps = [(0.0, y1 - y0, INJ_CLEAR)] + [(capm[1] - y0, capm[3] - y0, CAPM_SPACE) for capm in probe.capm]
    y = stack[3]
    moved = True
    while moved:
        moved = False
        for low, high, space in keeps:
            blocking = column[(column[:, 1] < y + high + space) & (column[:, 3] > y + low - space)]
            if blocking.size:
                y = units.snap(blocking[:, 3].max() + space - low + units.GRID)
                moved = True
    print(f"channel: {block_cell.name} at ({x0 + dx:.1f}, {y:.1f}), turned {np.degrees(INJ_TURN):.0f} deg, "
          f"over Cf1", flush=True)
    return place(cell, blocks, block_cell, x0 + dx, y, INJ_TURN)


def feed(board, bus, block, port, net, x_column, y_tap):
    """A port on the block's left edge to its bus track: left on its own metal to a column,
    down it on m4, and across on m3 to the track."""
    layer, boxes, (_, y) = block.port(port)
    box = min(boxes, key=lambda b: b[0])
    y = units.snap(y)
    width = STUB if layer == "m3" else 0.5
    route = [("rect", layer, hbox(x_column, box[0] + 0.3, y, width)), ("via", layer, "m4", x_column, y),
             ("rect", "m4", vbox(x_column, y, y_tap, TRACK)), ("via", "m3", "m4", x_column, y_tap),
             ("rect", "m3", hbox(bus.x[net], x_column, y_tap, STUB))]
    board.draw(route, net, block.joined[port])
    bus.tap(net, y_tap, "m3")


def lift_points(board, block, port, net, spacing=2.0, most=40):
    """Clear places for a via stack up to m5 along a port's net on its own metal, at least
    `spacing` apart, the label's own shapes first."""
    layer, boxes, _ = block.port(port)
    joined = block.joined[port]
    found = []
    for box in list(boxes) + [b for b in joined if b not in boxes]:
        along_x = box[2] - box[0] >= box[3] - box[1]
        start, stop = (box[0], box[2]) if along_x else (box[1], box[3])
        middle = units.snap((box[1] + box[3]) / 2 if along_x else (box[0] + box[2]) / 2)
        at = units.snap(start + 0.2)
        while at <= stop - 0.2 and len(found) < most:
            x, y = (at, middle) if along_x else (middle, at)
            if (all(abs(x - fx) + abs(y - fy) >= spacing for _, (fx, fy), _ in found)
                    and board.fits([("via", layer, "m5", x, y)], net, joined)):
                found.append(([("via", layer, "m5", x, y)], (x, y), joined))
            at = units.snap(at + 0.1)
    if not found:
        # out from the label's shape on its own metal, and up at the end
        box = boxes[0]
        x_mid, y_mid = units.snap((box[0] + box[2]) / 2), units.snap((box[1] + box[3]) / 2)
        for reach in (1.5, 2.5, 3.5):
            # each run overlaps the shape by its own half width only, to stay clear of what it leaves
            for x, y, start in ((box[2] + reach, y_mid, box[2]), (box[0] - reach, y_mid, box[0]),
                                (x_mid, box[3] + reach, box[3]), (x_mid, box[1] - reach, box[1])):
                x, y = units.snap(x), units.snap(y)
                run = hbox(x, start, y, STUB) if y == y_mid else vbox(x, y, start, STUB)
                route = [("rect", layer, run), ("via", layer, "m5", x, y)]
                if board.fits(route, net, joined):
                    found.append((route, (x, y), joined))
    if not found:
        raise RuntimeError(f"{block.name}.{port}: nowhere to lift it to m5")
    return found


def routes(board, low, low_port, high, high_port, net):
    """Every m5 path between two ports that fits: a stack up from each, then an L between them."""
    pairs = [(low_point, high_point) for low_point in lift_points(board, low, low_port, net)
             for high_point in lift_points(board, high, high_port, net)]
    # shortest first, so that each net takes as little of m5 as it can
    pairs.sort(key=lambda pair: abs(pair[0][1][0] - pair[1][1][0]) + abs(pair[0][1][1] - pair[1][1][1]))
    for (low_route, (x_low, y_low), low_allowed), (high_route, (x_high, y_high), high_allowed) in pairs:
        allowed = low_allowed + high_allowed
        up_first = [("rect", "m5", vbox(x_low, y_low, y_high, M5_WIDTH)),
                    ("rect", "m5", hbox(x_low, x_high, y_high, M5_WIDTH))]
        across_first = [("rect", "m5", hbox(x_low, x_high, y_low, M5_WIDTH)),
                        ("rect", "m5", vbox(x_high, y_low, y_high, M5_WIDTH))]
        # else up or down past both ends, across, and back
        overs = [[("rect", "m5", vbox(x_low, y_low, y_over, M5_WIDTH)),
                  ("rect", "m5", hbox(x_low, x_high, y_over, M5_WIDTH)),
                  ("rect", "m5", vbox(x_high, y_high, y_over, M5_WIDTH))]
                 for step in (2.0, 4.0, 6.0, 8.0, 10.0)
                 for y_over in (max(y_low, y_high) + step, min(y_low, y_high) - step)]
        for shape in [up_first, across_first] + overs:
            if board.fits(low_route + high_route + shape, net, allowed):
                yield low_route + high_route + shape, allowed


def by_height(*sides):
    return sorted(sides, key=lambda side: side[0].port(side[1])[2][1])


def join(board, low, low_port, high, high_port, net):
    """Two ports on one net joined on m5."""
    for route, allowed in routes(board, low, low_port, high, high_port, net):
        board.draw(route, net, allowed)
        return
    raise RuntimeError(f"{net}: no m5 path from {low.name}.{low_port} to {high.name}.{high_port}")


def join_pair(board, first, second):
    """Two nets, each ((block, port), (block, port), net), joined on m5 so that both fit."""
    for route, allowed in routes(board, *first[0], *first[1], first[2]):
        boxes = [(box, first[2]) for box in expand(route)]
        for layer_box in boxes:
            board.own[layer_box[0][0]].append((layer_box[0][1], first[2]))
        found = next(routes(board, *second[0], *second[1], second[2]), None)
        for layer_box in boxes:
            board.own[layer_box[0][0]].remove((layer_box[0][1], first[2]))
        if found:
            board.draw(route, first[2], allowed)
            board.draw(found[0], second[2], found[1])
            return
    raise RuntimeError(f"{first[2]} and {second[2]}: no pair of m5 paths")


def join_m3(board, left, left_port, right, right_port, net):
    """Two facing ports on m3: across from the left one, a step on m4 in the gap, across to the right."""
    _, left_boxes, (_, y_left) = left.port(left_port)
    _, right_boxes, (_, y_right) = right.port(right_port)
    x_from = max(b[2] for b in left_boxes) - 0.3
    x_to = min(b[0] for b in right_boxes) + 0.3
    y_left, y_right = units.snap(y_left), units.snap(y_right)
    allowed = left.joined[left_port] + right.joined[right_port]
    x = units.snap(left.box[2] + 0.6)
    while x < right.box[0] - 0.6:
        route = [("rect", "m3", hbox(x_from, x, y_left, STUB)), ("via", "m3", "m4", x, y_left),
                 ("rect", "m4", vbox(x, y_left, y_right, TRACK)), ("via", "m3", "m4", x, y_right),
                 ("rect", "m3", hbox(x, x_to, y_right, STUB))]
        if board.fits(route, net, allowed):
            board.draw(route, net, allowed)
            return
        x = units.snap(x + 0.1)
    raise RuntimeError(f"{net}: no clear step between {left.name} and {right.name}")


def draw():
    cells = {name: load(name) for name in MODULES}
    cell = gdstk.Cell("lintrel_channel")
    blocks = []

    # gain stage at the bottom, the replica on its left with xmrep level with Mfb2, 2 um apart
    replica_box = cells["lintrel_replica"].bounding_box()
    gain = place(cell, blocks, cells["lintrel_gain"], -REPLICA_OFFSET[0] - replica_box[0][0], 0.0)
    replica = offset(cell, blocks, cells["lintrel_replica"], gain, REPLICA_OFFSET)

    # discriminator right over the gain stage, so OUT2 stays short; then follower and preamplifier
    disc = place(cell, blocks, cells["lintrel_disc"], gain.box[0], max(gain.box[3], replica.box[3]) + OUT2_GAP)
    sf_box = cells["lintrel_sf"].bounding_box()
    sf = place(cell, blocks, cells["lintrel_sf"], gain.box[0] - OUTSF_CLEAR - (sf_box[1][0] - sf_box[0][0]),
               disc.box[3] + BLOCK_GAP)
    csa = place(cell, blocks, cells["lintrel_csa"], min(replica.box[0], sf.box[0]), sf.box[3] + BLOCK_GAP)

    board = Board(cell, blocks)
    bus = Bus(board, min(block.box[0] for block in blocks) - BUS_GAP, ["out1"] + PINS)

    # VREF: the two tracks meet across the abutment, and run down the gap and under the replica to the bus
    _, rep_boxes, _ = replica.port("VREF")
    _, gain_boxes, (_, y_vref) = gain.port("VREF")
    y_vref = units.snap(y_vref)
    x_rep = max(b[2] for b in rep_boxes)
    x_gain = min(b[0] for b in gain_boxes)
    x_gap = units.snap((x_rep + x_gain) / 2)
    y_under = units.snap(replica.box[1] - 1.5)
    route = [("rect", "m3", hbox(x_rep - 0.3, x_gain + 0.3, y_vref, STUB)),
             ("via", "m3", "m4", x_gap, y_vref),
             ("rect", "m4", vbox(x_gap, y_vref, y_under, TRACK)),
             ("via", "m3", "m4", x_gap, y_under),
             ("rect", "m3", hbox(bus.x["VREF"], x_gap, y_under, STUB))]
    board.draw(route, "VREF", replica.joined["VREF"] + gain.joined["VREF"])
    bus.tap("VREF", y_under, "m3")

    # VFB2: up the gap from the replica's track to the gain stage's
    _, rep_boxes, (_, y_rep) = replica.port("VFB2")
    _, gain_boxes, (_, y_gain) = gain.port("VFB2")
    y_rep, y_gain = units.snap(y_rep), units.snap(y_gain)
    x_rep = max(b[2] for b in rep_boxes)
    x_gain = min(b[0] for b in gain_boxes)
    route = [("rect", "m3", hbox(x_rep - 0.3, x_gap, y_rep, STUB)),
             ("via", "m3", "m4", x_gap, y_rep),
             ("rect", "m4", vbox(x_gap, y_rep, y_gain, TRACK)),
             ("via", "m3", "m4", x_gap, y_gain),
             ("rect", "m3", hbox(x_gap, x_gain + 0.3, y_gain, STUB))]
    board.draw(route, "vfb2", replica.joined["VFB2"] + gain.joined["VFB2"])

    # OUT2 up on m5 from the gain stage into the discriminator
    low, (x_low, y_low), low_allowed = lift(board, gain, "OUT2", "out2")
    high, (x_high, y_high), high_allowed = lift(board, disc, "OUT2", "out2")
    route = low + high + [("rect", "m5", vbox(x_low, y_low, y_high, M5_WIDTH)),
                          ("rect", "m5", hbox(x_low, x_high, y_high, M5_WIDTH))]
    board.draw(route, "out2", low_allowed + high_allowed)

    # OUTSF from the follower's right-hand pin down on m5 to the gain stage's input
    _, sf_boxes, (_, sf_outsf_y) = sf.port("OUTSF")
    landing, (x_in, y_in), allowed = lift(board, gain, "OUTSF", "outsf")
    x_out = units.snap(max(b[2] for b in sf_boxes) + 2.0)
    y_out = units.snap(sf_outsf_y)
    route = landing + [("rect", "m3", hbox(max(b[2] for b in sf_boxes) - 0.3, x_out, y_out, STUB)),
                       ("via", "m3", "m5", x_out, y_out),
                       ("rect", "m5", vbox(x_out, y_out, y_in, M5_WIDTH)),
                       ("rect", "m5", hbox(x_out, x_in, y_in, M5_WIDTH))]
    board.draw(route, "outsf", allowed + sf.joined["OUTSF"])

    # every other port to its bus track, rails first so that pins step round their taps
    done = {("lintrel_replica", "VFB2"), ("lintrel_gain", "VFB2"), ("lintrel_replica", "VREF"),
            ("lintrel_gain", "VREF"),
            ("lintrel_sf", "OUTSF"), ("lintrel_gain", "OUTSF"), ("lintrel_gain", "OUT2"),
            ("lintrel_disc", "OUT2"), ("lintrel_csa", "IN"), ("lintrel_disc", "TRA"),
            ("lintrel_disc", "TRB"), ("lintrel_disc", "MASK")}
    for rails in (True, False):
        for block in blocks:
            for port, net in NETS[block.name].items():
                if (block.name, port) not in done and (net in ("VDD", "VSS")) == rails:
                    exit_port(board, bus, block, port, net)

    # the trim DAC where it grows the outline least, clear of the routes and the bus, near the
    # discriminator's trim pins
    kept_out = [box for layer in METAL_LAYERS for box, _ in board.own[layer]]
    routes_so_far = list(kept_out)
    kept_out.append((min(bus.x.values()) - POWER_TRACK, -1e3, max(bus.x.values()) + POWER_TRACK, 1e3))
    tdac_cell, inj_cell = cells["lintrel_tdac"], cells["lintrel_inj"]
    _, _, (x_tra, y_tra) = disc.port("TRA")
    tdac = place(cell, blocks, tdac_cell, *free_spot(blocks, tdac_cell, (x_tra, y_tra), TURNS, kept_out))

    # the injection circuit over Cf1, above the ends of the bus tracks
    tracks = [(bus.x[net] - bus.width(net) / 2, PIN_Y, bus.x[net] + bus.width(net) / 2, max(ends))
              for net, ends in bus.ends.items()]
    inj = over_cf1(cell, blocks, inj_cell, csa, routes_so_far + tracks)
    board.refresh()
    board.strict = True

    # the trim currents across to the discriminator
    try:
        for port in ("TRA", "TRB"):
            join_m3(board, tdac, port, disc, port, port.lower())
    except RuntimeError:
        join_pair(board, (*by_height((disc, "TRA"), (tdac, "TRA")), "tra"),
                  (*by_height((disc, "TRB"), (tdac, "TRB")), "trb"))

    # IN: Cinj's pad straight down on m4 onto the stack at Cf1's top plate. The drop passes beside
    # the circuit, never over it: IN over the plate and the select lines shifted Cinj and put
    # charge into IN at an INJEN toggle.
    _, pad_boxes, _ = inj.port("IN")
    pad = pad_boxes[0]
    x_drop = units.snap((pad[0] + pad[2]) / 2)
    stack = cf1_stack(csa)
    # into the pad's lower end only, clear of Cinj's capm
    drop = (units.snap(x_drop - IN_DROP / 2), units.snap((stack[1] + stack[3]) / 2),
            units.snap(x_drop + IN_DROP / 2), units.snap(pad[1] + 0.1))
    plate = [box for box in csa.metal["m4"] if touch(box, drop)]
    board.draw([("rect", "m4", drop)], "IN", inj.joined["IN"] + plate)

    # supplies and enable of the injection circuit to the bus, tapped under its highest tap
    y_top = max(y for taps in bus.ends.values() for y in taps)
    for number, net in enumerate(INJ_FEEDS):
        x_column = units.snap(inj.box[0] - 1.0 - number * TRACK_PITCH)
        feed(board, bus, inj, net, net, x_column, units.snap(y_top - (number + 1) * TRACK_PITCH))

    # supplies and enable of the trim DAC from its neighbours, up and across on m5
    named = {block.name: block for block in blocks}
    for name, neighbours in FED_BY.items():
        for port in ("EN", "VDD", "VSS"):
            for number, neighbour in enumerate(neighbours, start=1):
                low, high = by_height((named[name], port), (named[neighbour], port))
                try:
                    join(board, *low, *high, port)
                    break
                except RuntimeError:
                    if number == len(neighbours):
                        raise

    # static pins labelled where they are
    for name, ports in LOCAL_PINS.items():
        for port in ports:
            layer, _, (x, y) = named[name].port(port)
            units.label(cell, layer, x, y, port)

    bus.finish(PINS)

    # IN stays on its m3 stub at the preamplifier's edge, for the bump above
    _, _, (x, y) = csa.port("IN")
    units.label(cell, "m3", x, y, "IN")
    return cell
