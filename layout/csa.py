"""Lintrel preamplifier layout."""

import math

import gdstk

import rows
import units
from rows import (bridge, check_stubs, diode, land_stubs, drain_x, entries_of, gate_x, left_x, right_x,
                  strip_under, tie_dummy, tie_source, well_over)

N, NLVT, P, PLVT = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"

GAP = 0.4
SWITCH_GAP = 0.7
GROUP_GAP = 1.2
PITCH = 0.85
STUB = 0.2
TRACK = 0.5
SPINE = 0.5
SPINE_PITCH = 1.0
# last track of a channel to the next row's diffusion, clear of its tap strip
ROW_MARGIN = 1.3
# pitch of the standing divider units
STAND_PITCH = 2.0

# every unit of the schematic: device, w, l, drain, gate, source, fingers
UNITS = {
    "xm_inv_n": (N, 0.42, 0.15, "enb", "EN", "VSS"),
    "xm_inv_p": (P, 0.42, 0.15, "enb", "EN", "VDD"),
    "xm_bn_on": (N, 0.42, 0.15, "IBCSA", "EN", "bn"),
    "xm_bn_off": (N, 0.42, 0.5, "bn", "enb", "VSS"),
    "xm_pbd": (P, 1, 2, "pb", "pb", "VDD"),
    "xm_pb_off": (P, 0.42, 0.15, "pb", "EN", "VDD"),
    "xm_pbr1": (N, 0.5, 20, "pbm", "VDD", "pb"),
    "xm_pbr2": (N, 0.5, 20, "pbf", "VDD", "pbm"),
    "xm_pbc": (P, 10, 10, "VDD", "pbf", "VDD"),
    "xm_pbf_off": (P, 0.42, 0.15, "pbf", "EN", "VDD"),
    "xm_fold_off": (P, 0.42, 0.15, "fold", "EN", "VDD"),
    "xm_in": (N, 2, 0.5, "fold", "IN", "VSS", 8),
    "xm_in_off": (N, 0.42, 0.5, "IN", "enb", "VSS"),
    "xm_pc": (P, 2, 0.5, "OUT1", "casc_p", "fold", 4),
    "xm_out_off": (N, 0.42, 0.5, "OUT1", "enb", "VSS"),
    "xm_cps": (N, 0.42, 1, "casc_p", "bn", "VSS"),
    "xm_cpd": (P, 0.42, 12, "casc_p", "casc_p", "VDD"),
    "xm_cp_off": (P, 0.42, 0.15, "casc_p", "EN", "VDD"),
    "xm_cpc": (P, 10, 10, "VDD", "casc_p", "VDD"),
    "xm_su_src": (P, 1, 2, "sense_m", "pbf", "VDD"),
    "xm_su_casc": (P, 1, 0.5, "sense", "casc_p", "sense_m"),
    "xm_su_sink": (N, 0.42, 1, "sense", "bn", "VSS"),
    "xm_su_off": (P, 0.42, 0.15, "sense", "EN", "VDD"),
    "xm_kick_p": (P, 0.42, 0.15, "kick", "sense", "VDD"),
    "xm_kick_n": (N, 0.42, 0.15, "kick", "sense", "VSS"),
    "xm_kick_pbf": (N, 0.42, 4, "pbf", "kick", "VSS"),
    "xm_kick_cp": (N, 0.42, 4, "casc_p", "kick", "VSS"),
    "xm_il_ref": (P, 1, 8, "in_low", "pb", "VDD"),
    "xm_il_sense": (N, 1, 0.5, "in_low", "IN", "VSS"),
    "xm_il_feed": (N, 0.42, 4, "IN", "in_low", "VDD"),
    "xm_il_off": (N, 0.42, 0.15, "in_low", "enb", "VSS"),
    "xm_ffo": (N, 0.5, 20, "pf", "ffg", "VSS"),
    "xm_ffg_on": (N, 0.42, 0.15, "IFF", "EN", "ffg"),
    "xm_ffg_off": (N, 0.42, 0.5, "ffg", "enb", "VSS"),
    "xm_pfd": (PLVT, 1, 10, "pf", "pf", "VDD"),
    "xm_pf_off": (P, 0.42, 0.15, "pf", "EN", "VDD"),
    "xm_kt": (PLVT, 1, 10, "tail_k", "pf", "VDD"),
    "xm_kt_off": (N, 0.42, 0.5, "tail_k", "enb", "VSS"),
    "xm_rv2": (PLVT, 0.42, 6, "rv_m", "VKRUM", "tail_k"),
    "xm_rv1": (PLVT, 0.42, 6, "ks_v", "VKRUM", "rv_m"),
    "xm_ro2": (PLVT, 0.42, 3, "ro_m", "VKRUM", "tail_k"),
    "xm_ro1": (PLVT, 0.42, 3, "ks_o", "VKRUM", "ro_m"),
    "xm_kv1": (PLVT, 0.42, 2, "kv_m", "VKRUM", "ks_v"),
    "xm_kv2": (PLVT, 0.42, 2, "IN", "VKRUM", "kv_m"),
    "xm_ko1": (PLVT, 0.42, 2, "ko_m", "OUT1", "ks_o"),
    "xm_ko2": (PLVT, 0.42, 2, "km_d", "OUT1", "ko_m"),
    "xm_kd1": (NLVT, 0.42, 1, "km_d", "km_d", "kd_m"),
    "xm_kd2": (NLVT, 0.42, 1, "kd_m", "km_d", "VSS"),
    "xm_km1": (NLVT, 0.42, 1, "IN", "km_d", "km_m"),
    "xm_km2": (NLVT, 0.42, 1, "km_m", "km_d", "VSS"),
    "xm_ka_copy": (NLVT, 0.42, 0.5, "ka_sense", "km_d", "VSS"),
    # drawn with km_d on its upper side, so that it joins the mirror's gates above
    "xm_ka_feed": (NLVT, 0.42, 0.5, "km_d", "ka_sense", "ka_g"),
    "xm_ka_off": (NLVT, 0.42, 0.5, "ka_sense", "enb", "VSS"),
    "xm_ka_ref": (PLVT, 0.42, 10, "ka_sense", "pf", "VDD"),
    "xm_ka_diode": (P, 0.42, 0.5, "ka_g", "ka_g", "VDD"),
    "xm_ka_comp": (P, 0.42, 0.5, "tail_k", "ka_g", "VDD"),
}
for i in range(1, 5):
    UNITS[f"xm_ib{i}"] = (N, 0.42, 1, "IBCSA", "IBCSA", "VSS")
for i in range(1, 7):
    UNITS[f"xm_fs{i}"] = (N, 0.42, 1, "OUT1", "bn", "VSS")
for i in (1, 2):
    UNITS[f"xm_pbs{i}"] = (N, 0.42, 1, "pb", "bn", "VSS")
for i in range(1, 24):
    UNITS[f"xm_fsrc{i}"] = (P, 1, 2, "fold", "pbf", "VDD")
for i in range(1, 11):
    UNITS[f"xm_ff{i}"] = (N, 0.5, 20, "IFF", "IFF", "VSS")

# units whose gate bar is joined to their left neighbour's, with no stub of their own
GATE_JOINED = {"xm_ka_comp"}
# units drawn mirrored, drain at the left end, gate stub at the right
MIRRORED = {"xm_ka_ref"}

# nets drawn at the least width, for the least capacitance on the input
NARROW = {"IN", "km_d"}

# units whose drain leaves into the channel below, beside their row's off-rail sources
DRAIN_DOWN = ({"xm_kd2", "xm_km2", "xm_km1", "xm_out_off", "xm_pc", "xm_ka_diode"}
              | {f"xm_fs{i}" for i in range(1, 7)}
              | {f"xm_{side}{i}" for side in ("kv", "ko", "rv", "ro") for i in (1, 2)})


class Router:
    """Stubs on m2 from pins to m3 tracks in the channels between rows, m4 spines across channels."""

    def __init__(self, cell):
        self.cell = cell
        self.channels = {}
        self.nets = {}
        self.requests = []
        self.spans = {}
        self.stubs = []
        self.extra = {}

    def channel(self, name, y_bottom, coming=(), apart=(), lowest=()):
        """Open a channel from y_bottom up with a track for each net pinned to it so far and for
        each net in `coming` (pins of the row above); returns that row's y. The first net of
        `apart` takes the lowest track and the second the highest, to keep the two from coupling;
        the nets of `lowest` take the lowest tracks, in that order."""
        nets = self.nets.setdefault(name, [])
        for net in sorted(coming):
            if net not in nets:
                nets.append(net)
        if apart:
            low, high = apart
            nets.sort(key=lambda net: (net == high) - (net == low))
        if lowest:
            nets.sort(key=lambda net: lowest.index(net) - len(lowest) if net in lowest else 0)
        count = len(nets)
        self.channels[name] = (y_bottom, count)
        return units.snap(y_bottom + 0.4 + (count - 1) * PITCH + ROW_MARGIN + 0.4)

    def pin(self, net, shape, channel, x):
        """Join a pin (an m1 or m2 Shape) at x to the net's track in a channel."""
        self.requests.append((net, shape, channel, units.snap(x)))
        nets = self.nets.setdefault(channel, [])
        if net not in nets:
            if channel in self.channels:
                raise RuntimeError(f"{net} pinned to channel {channel} after it was opened")
            nets.append(net)

    def reach(self, channel, net, x):
        """Run a net's track out to x as well (a port at the block's edge)."""
        self.extra.setdefault((channel, net), []).append(units.snap(x))

    def track(self, channel, net):
        y_bottom, count = self.channels[channel]
        index = self.nets[channel].index(net)
        if index >= count:
            raise RuntimeError(f"channel {channel} has {count} tracks, needs more for {self.nets[channel]}")
        return units.snap(y_bottom + 0.4 + index * PITCH)

    def draw(self, spine_x0, spine_x1, keep_out=(), fixed=None):
        cell = self.cell
        extents, landed = land_stubs(self)

        # a spine for every net with tracks in more than one channel, near the middle of its pins
        by_net = {}
        for (channel, net), xs in extents.items():
            by_net.setdefault(net, []).append((channel, xs))
        spines = dict(fixed or {})
        taken = list(keep_out) + list(spines.values())
        for net in sorted(by_net, key=lambda name: (-len(by_net[name]), name)):
            if len(by_net[net]) < 2 or net in spines:
                continue
            xs = [x for _, channel_xs in by_net[net] for x in channel_xs]
            want = units.snap(min(max(sum(xs) / len(xs), spine_x0), spine_x1))
            vias = [other for channel, _ in by_net[net] for other in landed.get((channel, net), [])]
            x = want
            step = 0
            while (any(abs(x - other) < SPINE_PITCH for other in taken)
                   or any(abs(x - other) < 0.85 for other in vias)):
                step += 1
                x = units.snap(want + (step // 2 + 1) * SPINE_PITCH * (1 if step % 2 else -1) / 2)
            taken.append(x)
            spines[net] = x

        for (channel, net), xs in extents.items():
            y_track = self.track(channel, net)
            if net in spines:
                xs = xs + [spines[net]]
                units.via(cell, "m3", "m4", spines[net], y_track)
            x0, x1 = min(xs) - 0.1, max(xs) + 0.1
            units.wire(cell, "m3", [(x0, y_track), (x1, y_track)], 0.3 if net in NARROW else TRACK)
            self.spans[(channel, net)] = (x0, x1, y_track)
        for net, x in spines.items():
            ys = [self.track(channel, net) for channel, _ in by_net[net]]
            units.wire(cell, "m4", [(x, min(ys)), (x, max(ys))], 0.3 if net in NARROW else SPINE)
        check_stubs(self.stubs)


def place(cell, x, y, entries, gap=GAP):
    """Place units left to right from x; an entry is a unit's name or a dummy (name, device, w, l)."""
    resolved = [entry if isinstance(entry, tuple) else (entry, *UNITS[entry][:3], *UNITS[entry][6:])
                for entry in entries]
    return rows.place(cell, x, y, resolved, gap)


def tie_drain_to_source(cell, unit):
    """Join a one-finger unit's drain region to its source bus on m1 (a MOS capacitor)."""
    x = units.snap(unit.diffusion.x1 - units.SD / 2)
    units.rect(cell, "m1", x - 0.13, unit.source.y0, x + 0.13, unit.diffusion.y0 + 0.3)


def wire_row(cell, router, row, strip, rail, below, above, gate_pins=True, drain_pins=True):
    """Wire each unit of a row: sources on the rail to the strip, others down; gates and drains up."""
    for name, unit in row.items():
        if name[:2] in ("dn", "dp"):
            tie_dummy(cell, unit, strip)
            continue
        drain, gate, source = UNITS[name][3:6]
        if source == rail:
            tie_source(cell, unit, strip)
        else:
            router.pin(source, unit.source, below, units.snap(unit.diffusion.x0 + units.SD / 2))
        if drain == source == rail:
            tie_drain_to_source(cell, unit)
        elif gate == drain:
            diode(cell, unit)
            if drain_pins:
                router.pin(drain, unit.drain, below if name in DRAIN_DOWN else above, drain_x(unit))
        elif drain_pins:
            router.pin(drain, unit.drain, below if name in DRAIN_DOWN else above, drain_x(unit))
        if gate_pins and gate != drain and name not in GATE_JOINED:
            router.pin(gate, unit.gate, above, right_x(unit) if name in MIRRORED else gate_x(cell, unit))


def pins_below(entries, rail):
    """Nets of a row's units that come down into the channel below: off-rail sources and DRAIN_DOWN drains."""
    nets = set()
    for entry in entries:
        if isinstance(entry, tuple):
            continue
        drain, _, source = UNITS[entry][3:6]
        if source != rail:
            nets.add(source)
        if entry in DRAIN_DOWN:
            nets.add(drain)
    return nets


def row(cell, router, y, groups, below, above, rail=None, gate_pins=True, drain_pins=True):
    """Place groups (x, entries, gap) of like units in a row on a tap strip and wire them."""
    placed = {}
    for x, entries, gap in groups:
        group = place(cell, x, y, entries, gap)
        units.cover(cell, list(group.values()))
        placed.update(group)
    everything = list(placed.values())
    pfet = everything[0].device.startswith("p")
    rail = rail or ("VDD" if pfet else "VSS")
    strip = strip_under(cell, "n" if pfet else "p", everything, y)
    if pfet:
        well_over(cell, everything, strip)
    wire_row(cell, router, placed, strip, rail, below, above, gate_pins, drain_pins)
    top = max(unit.bbox[3] for unit in everything)
    return placed, strip, units.snap(top + 0.5)


def moved_unit(cell, device, w, l, move, box):
    """Draw a unit in a scratch cell and add its polygons to `cell` after `move` (which
    moves a polygon in place); returns a Device whose Shapes `box` maps (x0, y0, x1, y1)."""
    scratch = gdstk.Cell("scratch")
    unit = units.mos(scratch, device, w, l, 1, x=0.0, y=0.0, drain_bus="local")
    for polygon in scratch.polygons:
        copy = polygon.copy()
        move(copy)
        points = [(units.snap(px), units.snap(py)) for px, py in copy.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))

    def shape(old):
        return None if old is None else units.Shape(old.layer, *box(old.x0, old.y0, old.x1, old.y1))

    return units.Device(unit.device, shape(unit.gate), shape(unit.source), shape(unit.drain),
                        shape(unit.diffusion), box(*unit.bbox), shape(unit.well))


def standing(cell, device, w, l, x, y):
    """Draw a unit turned a quarter turn, its diffusion running up from (x, y).

    The gate bar (m1) runs up its left side, the source bus (m1) up its right
    side, and the drain's m2 pad sits at its top end. Returns a Device of the
    turned Shapes.
    """
    dx, dy = units.snap(x + w), units.snap(y)
    return moved_unit(cell, device, w, l, lambda polygon: polygon.rotate(math.pi / 2).translate(dx, dy),
                      lambda x0, y0, x1, y1: (units.snap(dx - y1), units.snap(dy + x0),
                                              units.snap(dx - y0), units.snap(dy + x1)))


def mirrored(cell, device, w, l, x, y):
    """Draw a unit mirrored left to right, its drain at the left end, its diffusion from (x, y)."""
    axis = units.snap(l + 2 * units.SD) / 2
    dx, dy = units.snap(x), units.snap(y)
    return moved_unit(cell, device, w, l,
                      lambda polygon: polygon.mirror((axis, 0.0), (axis, 1.0)).translate(dx, dy),
                      lambda x0, y0, x1, y1: (units.snap(dx + 2 * axis - x1), units.snap(dy + y0),
                                              units.snap(dx + 2 * axis - x0), units.snap(dy + y1)))


def draw():
    cell = gdstk.Cell("lintrel_csa")
    router = Router(cell)
    vss, vdd = [], []

    # switches, the line pull-downs and the pb filter resistor
    switches = [(0.0, ["xm_bn_on", "xm_ffg_on"], 1.2),
                (3.6, ["xm_inv_n", "xm_bn_off", "xm_kick_n", "xm_il_off", "xm_ffg_off", "xm_kt_off"],
                 SWITCH_GAP),
                (15.0, ["xm_kick_pbf", "xm_kick_cp", "xm_pbr1", "xm_pbr2"], GROUP_GAP)]
    y = router.channel("c0", 0.0, pins_below(entries_of(switches), "VSS"))
    _, strip, y_channel = row(cell, router, y, switches, "c0", "c1")
    vss.append(strip)

    # input device in fingers with everything else on IN beside it
    input_row = [(0.0, ["xm_il_feed", "xm_il_sense", "xm_in_off"], SWITCH_GAP), (9.0, ["xm_in"], GAP)]
    y = router.channel("c1", y_channel, pins_below(entries_of(input_row), "VSS"))
    _, strip, y_channel = row(cell, router, y, input_row, "c1", "c2")
    vss.append(strip)

    # Krummenacher mirror BAAB, its IN drain down beside the input device's gate
    mirror_row = [(0.0, [("dn3", NLVT, 0.42, 1), "xm_km1", "xm_kd1", "xm_kd2", "xm_km2", ("dn4", NLVT, 0.42, 1),
                         "xm_ka_feed", "xm_ka_copy", "xm_ka_off"], GAP)]
    y = router.channel("c2", y_channel, pins_below(entries_of(mirror_row), "VSS"), apart=("IN", None))
    _, strip, y_channel = row(cell, router, y, mirror_row, "c2", "c3")
    vss.append(strip)

    # keep-alive pfets beside the mirror in a well of their own, so that its lines stay short
    # (the reference is drawn mirrored, its drain beside the sense pair)
    keep = place(cell, 19.9, y, ["xm_ka_diode", "xm_ka_comp"])
    units.cover(cell, list(keep.values()))
    keep["xm_ka_ref"] = mirrored(cell, *UNITS["xm_ka_ref"][:3], 23.9, y)
    units.cover(cell, [keep["xm_ka_ref"]])
    keep_strip = strip_under(cell, "n", list(keep.values()), y)
    well_over(cell, list(keep.values()), keep_strip)
    wire_row(cell, router, keep, keep_strip, "VDD", "c2", "c3")
    bridge(cell, keep["xm_ka_diode"], keep["xm_ka_comp"], "gate")
    y_keep = units.snap(max(unit.bbox[3] for unit in keep.values()) + 0.5)
    y_channel = max(y_channel, y_keep)

    # Krummenacher pair ABBA beside its degeneration, in its own well on tail_k; Cf1 at the
    # block's left edge beside the pair's IN drain, so IN stays short
    pair_row = [(0.0, ["xm_kv2", "xm_ko2", "xm_ko1", "xm_kv1", "xm_rv1", "xm_rv2", "xm_ro1", "xm_ro2"], GAP)]
    # km_d's neighbours are static lines: ka_sense swings 0.8 V as the keep-alive lets go, and
    # beside km_d it pulled the mirror down just as it had to rise
    y = router.channel("c3", y_channel, pins_below(entries_of(pair_row), "tail_k") | {"tail_k", "IN"},
                       apart=(None, "IN"), lowest=("km_d", "enb", "pf"))
    pair, tail_strip, y_channel = row(cell, router, y, pair_row, "c3", "c4", rail="tail_k")
    # tail_k leaves from a stub of its tap strip, clear of the last unit's drain
    x_tail = units.snap(tail_strip.x1 + 0.8)
    units.wire(cell, "m1", [(tail_strip.x1 - 0.2, tail_strip.cy), (x_tail + 0.2, tail_strip.cy)], 0.3)
    router.pin("tail_k", units.Shape("m1", x_tail - 0.15, tail_strip.cy - 0.15, x_tail + 0.15, tail_strip.cy + 0.15),
               "c3", x_tail)
    y_bottom, count = router.channels["c3"]
    y_mim = units.snap(y_bottom + 0.4 + (count - 1) * PITCH + 1.6)
    x_mim = -9.5
    cf1 = units.mim(cell, 3.17, 3.17, x=x_mim, y=y_mim)
    # top plate leaves on m4 to the right, 1.6 clear of the capm, then down to IN in c3
    x_top = units.snap(cf1.top.x1 + 1.6)
    y_top = cf1.top.cy
    units.wire(cell, "m4", [(cf1.top.x1 - 0.5, y_top), (x_top, y_top)], 1.0)
    units.via(cell, "m2", "m4", x_top, y_top)
    router.pin("IN", units.Shape("m2", x_top - 0.2, y_top - 0.2, x_top + 0.2, y_top + 0.2), "c3", x_top)
    # bottom plate leaves on m2 to the right of its tab, then up to OUT1 in c4
    x_bottom = units.snap(cf1.bottom.x1 + 0.45)
    units.wire(cell, "m2", [(cf1.bottom.x1 - 0.2, cf1.bottom.cy), (x_bottom, cf1.bottom.cy)], 0.37)
    router.pin("OUT1", units.Shape("m2", x_bottom - 0.1, cf1.bottom.cy - 0.1, x_bottom + 0.1, cf1.bottom.cy + 0.1),
               "c4", x_bottom)
    y_channel = units.snap(max(y_channel, cf1.bbox[3] + 1.15))

    # bn mirror units in one row with the pin diode spread through it, dummies at the ends
    bn_names = ["xm_fs1", "xm_ib1", "xm_fs2", "xm_pbs1", "xm_fs3", "xm_ib2", "xm_cps", "xm_su_sink",
                "xm_ib3", "xm_fs4", "xm_pbs2", "xm_fs5", "xm_ib4", "xm_fs6"]
    bn_row = [(0.0, [("dn1", N, 0.42, 1)] + bn_names + [("dn2", N, 0.42, 1)], GAP),
              (33.0, ["xm_out_off"], GAP)]
    y = router.channel("c4", y_channel, pins_below(entries_of(bn_row), "VSS"))
    _, strip, y_channel = row(cell, router, y, bn_row, "c4", "c5")
    vss.append(strip)

    # cascode, its gate bias, the start-up cascode and the pfet switches
    pfet_row = [(0.9, ["xm_pc"], GAP), (6.6, ["xm_su_casc"], GAP),
                (9.0, ["xm_inv_p", "xm_pb_off", "xm_pbf_off", "xm_fold_off", "xm_cp_off", "xm_su_off",
                       "xm_kick_p", "xm_pf_off"], SWITCH_GAP),
                (20.5, ["xm_cpd", "xm_il_ref"], GROUP_GAP)]
    y = router.channel("c5", y_channel, pins_below(entries_of(pfet_row), "VDD"), apart=("OUT1", "bn"))
    _, strip, y_channel = row(cell, router, y, pfet_row, "c5", "c6")
    vdd.append(strip)
    # the keep-alive well's tap up on m1 to this row's, clear of the pair's tail_k stub
    x_keep = units.snap(keep_strip.x1 + 1.2)
    units.wire(cell, "m1", [(keep_strip.x1 - 0.2, keep_strip.cy), (x_keep, keep_strip.cy), (x_keep, strip.cy)], 0.3)

    # folded source: 23 units and the start-up replica around their diode, dummies at the ends
    left = ["xm_su_src"] + [f"xm_fsrc{i}" for i in range(1, 12)]
    right = [f"xm_fsrc{i}" for i in range(12, 24)]
    source_row = [(0.0, [("dp1", P, 1, 2)] + left + ["xm_pbd"] + right + [("dp2", P, 1, 2)], GAP)]
    y_source = router.channel("c6", y_channel, {"VDD", "fold", "pbf", "sense_m"})
    source, strip, y_channel = row(cell, router, y_source, source_row, "c6", "c7",
                                   gate_pins=False, drain_pins=False)
    vdd.append(strip)
    for group in (left, right):
        for a, b in zip(group, group[1:]):
            bridge(cell, source[a], source[b], "gate")
    router.pin("VDD", strip, "c6", strip.x1 - 0.4)
    router.pin("pb", source["xm_pbd"].drain, "c7", drain_x(source["xm_pbd"]))
    for a, b in zip(left[1:], left[2:]):
        bridge(cell, source[a], source[b], "drain")
    for a, b in zip(right, right[1:]):
        bridge(cell, source[a], source[b], "drain")
    # the folding node and sense_m leave down, beside the cascode that takes them
    router.pin("sense_m", source["xm_su_src"].drain, "c6", drain_x(source["xm_su_src"]))
    for name in ("xm_fsrc2", "xm_fsrc10", "xm_fsrc14", "xm_fsrc22"):
        router.pin("fold", source[name].drain, "c6", drain_x(source[name]))
    for name in ("xm_fsrc5", "xm_fsrc18"):
        router.pin("pbf", source[name].gate, "c7", left_x(source[name]))
    width = max(unit.diffusion.x1 for unit in source.values())

    # Krummenacher tail and its diode
    tail_row = [(0.0, ["xm_pfd", "xm_kt"], GROUP_GAP)]
    y = router.channel("c7", y_channel, pins_below(entries_of(tail_row), "VDD"))
    _, strip, y_channel = row(cell, router, y, tail_row, "c7", "c8")
    vdd.append(strip)

    # IFF divider standing in one row, the output unit in the middle, dummies at the ends
    divider = (["dn5"] + [f"xm_ff{i}" for i in range(1, 6)] + ["xm_ffo"]
               + [f"xm_ff{i}" for i in range(6, 11)] + ["dn6"])
    y_divider = router.channel("c8", y_channel)
    standing_units = {}
    for i, name in enumerate(divider):
        standing_units[name] = standing(cell, N, 0.5, 20, i * STAND_PITCH, y_divider)
    units.cover(cell, list(standing_units.values()))
    strip = strip_under(cell, "p", list(standing_units.values()), y_divider, margin=1.2)
    vss.append(strip)
    for name, unit in standing_units.items():
        units.rect(cell, "m1", unit.source.x0, strip.y1 - 0.05, unit.source.x1, unit.source.y0 + 0.05)
        gate_top = units.snap(unit.drain.cy)
        x_gate = unit.gate.cx
        if name[:2] == "dn":
            units.rect(cell, "m1", unit.gate.x0, strip.y1 - 0.05, unit.gate.x1, unit.gate.y0 + 0.05)
            units.rect(cell, "m1", unit.drain.x0 - 0.05, unit.drain.y0, unit.source.x1, unit.drain.y1)
            continue
        units.via(cell, "m1", "m2", x_gate, gate_top)
        if name == "xm_ffo":
            router.pin("ffg", units.Shape("m2", x_gate - 0.1, gate_top - 0.1, x_gate + 0.1, gate_top + 0.1),
                       "c9", x_gate)
            router.pin("pf", unit.drain, "c9", unit.drain.cx)
        else:
            units.wire(cell, "m2", [(x_gate, gate_top), (unit.drain.cx, gate_top)], STUB)
            router.pin("IFF", unit.drain, "c9", unit.drain.cx)
    # a second p tap over their tops, since the far ends stand 20 um from the lower one
    x0, x1 = strip.x0, strip.x1
    y_tops = units.snap(max(unit.bbox[3] for unit in standing_units.values()) + 0.6)
    vss.append(units.tap(cell, "p", x0, y_tops, x1 - x0))
    y_channel = units.snap(y_tops + 0.41 + 0.5)

    # pb and casc_p filter capacitors
    cap_row = [(0.0, ["xm_pbc", "xm_cpc"], 2.0)]
    y = router.channel("c9", y_channel)
    _, strip, y_channel = row(cell, router, y, cap_row, "c9", "c10")
    vdd.append(strip)
    router.channel("c10", y_channel)


    # ports reach the left edge of a channel
    x_left = -1.5
    ports = (("c1", "IBCSA"), ("c1", "IFF"), ("c1", "EN"), ("c4", "VKRUM"))
    for channel, net in ports:
        router.reach(channel, net, x_left)
    ports += (("c3", "IN"), ("c4", "OUT1"))
    x_right = max(width, standing_units["dn6"].bbox[2])
    # IN's spine left of its pins, clear of the bias lines' spines
    router.draw(1.0, x_right - 1.0, fixed={"IN": 1.135})

    # VSS: m1 up the left edge joins every p tap; VDD: m1 up the right edge joins the n taps
    x_vss = -3.0
    for strip in vss:
        units.wire(cell, "m1", [(x_vss, strip.cy), (strip.x0 + 0.2, strip.cy)], 0.3)
    units.wire(cell, "m1", [(x_vss, vss[0].cy), (x_vss, vss[-1].cy)], 0.6)
    x_vdd = x_right + 1.5
    for strip in vdd:
        units.wire(cell, "m1", [(strip.x1 - 0.2, strip.cy), (x_vdd, strip.cy)], 0.3)
    units.wire(cell, "m1", [(x_vdd, vdd[0].cy), (x_vdd, vdd[-1].cy)], 0.6)

    # port labels
    units.label(cell, "m1", vss[0].cx, vss[0].cy, "VSS")
    units.label(cell, "m1", vdd[0].cx, vdd[0].cy, "VDD")
    for channel, net in ports:
        x0, x1, y_track = router.spans[(channel, net)]
        units.label(cell, "m3", x0 + 0.3, y_track, net)
    return cell
