"""Rows of unit devices for the Lintrel blocks."""

import units

GAP = 0.4
GROUP_GAP = 1.2
PITCH = 0.85
STUB = 0.2
PAD = 0.6
TRACK = 0.5
SPINE = 0.5
# last track of a channel to the next row's diffusion, clear of its tap strip
ROW_MARGIN = 1.3


class Router:
    """Stubs on m2 from device pins to m3 tracks in channels, m4 spines between channels."""

    def __init__(self, cell):
        self.cell = cell
        self.channels = {}
        self.requests = []
        self.spines = {}
        self.spine_ends = {}
        self.spans = {}
        self.stubs = []
        self.reach = {}

    def channel(self, name, nets, y_bottom):
        """Give each net a track from y_bottom up (None leaves a track empty); returns the next row's y."""
        self.channels[name] = {net: y_bottom + 0.4 + i * PITCH for i, net in enumerate(nets) if net}
        return y_bottom + 0.4 + (len(nets) - 1) * PITCH + ROW_MARGIN + 0.4

    def track(self, channel, net):
        return self.channels[channel][net]

    def pin(self, net, shape, channel, x):
        """Join a pin (an m1 or m2 Shape) at x to the net's track in a channel."""
        self.requests.append((net, shape, channel, units.snap(x)))

    def spine(self, net, x):
        self.spines[net] = units.snap(x)

    def extend(self, channel, net, x):
        """Run a net's track in a channel out to x as well (a port at the block's edge)."""
        self.reach[(channel, net)] = units.snap(x)

    def draw(self):
        cell = self.cell
        extents = {}
        for net, shape, channel, x in self.requests:
            y_pin = shape.cy
            if shape.layer == "m1":
                units.via(cell, "m1", "m2", x, y_pin)
            y_track = self.track(channel, net)
            units.wire(cell, "m2", [(x, y_pin), (x, y_track)], STUB)
            units.via(cell, "m2", "m3", x, y_track)
            self.stubs.append((net, x, min(y_pin, y_track), max(y_pin, y_track)))
            extents.setdefault((channel, net), []).append(x)

        # spines join a net's tracks in every channel it uses
        heights = {}
        for (channel, net), xs in extents.items():
            y_track = self.track(channel, net)
            if (channel, net) in self.reach:
                xs = xs + [self.reach[(channel, net)]]
            if net in self.spines:
                xs = xs + [self.spines[net]]
                units.via(cell, "m3", "m4", self.spines[net], y_track)
                heights.setdefault(net, []).append(y_track)
            units.wire(cell, "m3", [(min(xs) - 0.1, y_track), (max(xs) + 0.1, y_track)], TRACK)
            self.spans[(channel, net)] = (min(xs), max(xs), y_track)
        for net, x in self.spines.items():
            ys = heights.get(net, []) + self.spine_ends.get(net, [])
            if len(ys) > 1:
                units.wire(cell, "m4", [(x, min(ys)), (x, max(ys))], SPINE)
        check_stubs(self.stubs)
        spines = sorted(self.spines.values())
        for a, b in zip(spines, spines[1:]):
            if b - a < 0.9:
                raise RuntimeError(f"spines at {a} and {b} are too close")


def check_stubs(stubs):
    """Refuse stubs (net, x, y_low, y_high) of two nets that would touch on m2 (a drawing slip)."""
    for i, (net_a, x_a, lo_a, hi_a) in enumerate(stubs):
        for net_b, x_b, lo_b, hi_b in stubs[i + 1:]:
            if net_a != net_b and abs(x_a - x_b) < 0.6 and lo_a < hi_b + 0.5 and lo_b < hi_a + 0.5:
                raise RuntimeError(f"stubs of {net_a} and {net_b} meet near x={x_a}, y={lo_a}..{hi_a}")


def place(cell, x, y, entries, gap=GAP):
    """Place units left to right from x; an entry is (name, device, w, l) or (.., fingers).

    Dummies (dn*, dp*) keep the full drain bus, which tie_dummy needs; the
    others get a local one, for less capacitance on their drains.
    """
    placed = {}
    for name, device, w, l, *fingers in entries:
        bus = "full" if name[:2] in ("dn", "dp") else "local"
        unit = units.mos(cell, device, w, l, fingers[0] if fingers else 1, x=x, y=y, drain_bus=bus)
        placed[name] = unit
        x = unit.diffusion.x1 + gap
    return placed


def after(placed, gap=GROUP_GAP):
    return max(unit.diffusion.x1 for unit in placed.values()) + gap


def bridge(cell, left, right, which):
    """Join the gate bars (m1), source buses (m1) or drain buses (m2) of two neighbours."""
    a, b = getattr(left, which), getattr(right, which)
    units.rect(cell, a.layer, a.x1 - 0.1, max(a.y0, b.y0), b.x0 + 0.1, min(a.y1, b.y1))


def chain(cell, placed, names, which):
    for left, right in zip(names, names[1:]):
        bridge(cell, placed[left], placed[right], which)


def tie_source(cell, unit, strip):
    """Join a source bus to the tap strip below it."""
    units.rect(cell, "m1", unit.source.x0, strip.y1 - 0.05, unit.source.x1, unit.source.y0 + 0.05)


def tie_dummy(cell, unit, strip=None):
    """Short a dummy's gate and drain to its source on its left source region, and the
    source to the tap strip below if one is given."""
    x = units.snap(unit.diffusion.x0 + units.SD / 2)
    units.rect(cell, "m1", x - 0.13, unit.drain.cy, x + 0.13, unit.gate.y0 + 0.05)
    units.via(cell, "m1", "m2", x, unit.drain.cy)
    if strip is not None:
        tie_source(cell, unit, strip)


def left_x(unit):
    return unit.diffusion.x0 + 0.16


def right_x(unit):
    return unit.diffusion.x1 - 0.16


def drain_x(unit):
    """Centre of the last drain region (a one-finger unit's right end)."""
    return units.snap(unit.drain.x1 - 0.16)


def diode(cell, unit, x=None):
    """Join a unit's drain to its gate, over its last drain region unless x is given."""
    x = drain_x(unit) if x is None else x
    units.via(cell, "m1", "m2", x, unit.gate.cy)
    units.wire(cell, "m2", [(x, unit.drain.cy), (x, unit.gate.cy)], STUB)


def gate_x(cell, unit):
    """Stub position for a gate; short units get it beside them on an extended bar."""
    if unit.diffusion.x1 - unit.diffusion.x0 >= 1.0:
        return left_x(unit)
    x = units.snap(unit.diffusion.x0 - 0.2)
    units.rect(cell, "m1", x - 0.16, unit.gate.y0, unit.gate.x0 + 0.05, unit.gate.y1)
    return x


def span(group, margin):
    return (min(unit.diffusion.x0 for unit in group) - margin,
            max(unit.diffusion.x1 for unit in group) + margin)


def strip_under(cell, kind, group, y, margin=0.2):
    """A tap strip below a row, its m1 0.25 under the source buses."""
    x0, x1 = span(group, margin)
    return units.tap(cell, kind, x0, y - 1.105, x1 - x0)


def well_over(cell, group, strip):
    """One n-well over a row of pfets and its tap strip, so the units' wells never stand apart."""
    x0 = min(min(unit.well.x0 for unit in group), strip.x0 - 0.2)
    x1 = max(max(unit.well.x1 for unit in group), strip.x1 + 0.2)
    units.rect(cell, "nwell", x0, strip.y0 - 0.4, x1, max(unit.well.y1 for unit in group))


def entries_of(groups):
    return [entry for _, entries, *_ in groups for entry in entries]


def land_stubs(router):
    """Drop every pin request of a router on m2 to its channel track.

    Returns the xs of each (channel, net), and those of its vias on the track.

    A stub beside another of its net lands on that one's via, because two cuts in a row would break.
    """
    cell = router.cell
    extents = {}
    landed = {}
    for net, shape, channel, x in router.requests:
        y_pin = shape.cy
        if shape.layer == "m1":
            units.via(cell, "m1", "m2", x, y_pin)
        y_track = router.track(channel, net)
        units.wire(cell, "m2", [(x, y_pin), (x, y_track)], STUB)
        near = [other for other in landed.get((channel, net), []) if abs(other - x) < 0.85]
        if near:
            units.wire(cell, "m2", [(near[0], y_track), (x, y_track)], STUB)
        else:
            units.via(cell, "m2", "m3", x, y_track)
            landed.setdefault((channel, net), []).append(x)
        router.stubs.append((net, x, min(y_pin, y_track), max(y_pin, y_track)))
        extents.setdefault((channel, net), []).append(x)
    for key, xs in router.extra.items():
        extents.setdefault(key, []).extend(xs)
    return extents, landed


def pins_down(cell, router, pins, y_bottom):
    """Run each (net, x) from its track in channel c1 down to a labelled m3 pad on the bottom edge."""
    for net, x in pins:
        y_track = router.track("c1", net)
        units.wire(cell, "m3", [(x, y_track), (x, y_bottom + PAD / 2)], 0.5)
        units.pad(cell, "m3", x - PAD / 2, y_bottom, x + PAD / 2, y_bottom + PAD, net)
