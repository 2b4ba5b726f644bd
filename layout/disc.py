"""Lintrel discriminator layout."""

import gdstk

import rows
import units
from rows import bridge, check_stubs, diode, land_stubs, drain_x, entries_of, gate_x, strip_under, tie_dummy, tie_source, well_over

N, P, PLVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

GAP = 0.4
SWITCH_GAP = 0.7
PITCH = 0.8
TRACK = 0.3
SPINE = 0.3
SPINE_PITCH = 1.0
# last track of a channel to the next row's diffusion, clear of its tap strip
ROW_MARGIN = 1.3

# every unit of the schematic: device, w, l, drain, gate, source
UNITS = {
    "xmen_p": (P, 0.42, 0.15, "enb", "EN", "VDD"),
    "xmen_n": (N, 0.42, 0.15, "enb", "EN", "VSS"),
    "xmb_diode": (N, 1, 2, "IBDISC", "IBDISC", "VSS"),
    "xmb_sink1": (N, 1, 2, "o2", "IBDISC", "VSS"),
    "xmb_sink2": (N, 1, 2, "o2", "IBDISC", "VSS"),
    "xmbuf_la1": (PLVT, 2, 8, "TRA", "TRA", "VDD"),
    "xmbuf_la2": (PLVT, 2, 8, "TRA", "TRA", "VDD"),
    "xmbuf_lb1": (PLVT, 2, 8, "TRB", "TRA", "VDD"),
    "xmbuf_lb2": (PLVT, 2, 8, "TRB", "TRA", "VDD"),
    "xml_a1": (PLVT, 0.42, 4, "ca", "ca", "VDD"),
    "xml_a2": (PLVT, 0.42, 4, "ca", "ca", "VDD"),
    "xml_b1": (PLVT, 0.42, 4, "cb", "ca", "VDD"),
    "xml_b2": (PLVT, 0.42, 4, "cb", "ca", "VDD"),
    "xmp_gain2": (PLVT, 1, 0.5, "o2", "cb", "VDD"),
    "xminv_p": (P, 0.42, 0.5, "o2b", "o2", "VDD"),
    "xminv_n": (N, 0.42, 0.5, "o2b", "o2", "VSS"),
    "xmhit_p1": (P, 1.26, 0.15, "hit_p", "o2b", "VDD"),
    "xmhit_p2": (P, 1.26, 0.15, "hit_q", "enb", "hit_p"),
    "xmhit_p3": (P, 1.26, 0.15, "HIT", "MASK", "hit_q"),
    "xmhit_n": (N, 0.42, 0.15, "HIT", "o2b", "VSS"),
    "xmhit_off": (N, 0.42, 0.15, "HIT", "enb", "VSS"),
    "xmhit_mask": (N, 0.42, 0.15, "HIT", "MASK", "VSS"),
    "xmhit_qoff": (N, 0.42, 0.15, "hit_q", "enb", "VSS"),
    "xmb_off": (N, 0.42, 0.15, "IBDISC", "enb", "VSS"),
    "xmbuf_moff": (P, 0.42, 0.15, "TRA", "EN", "VDD"),
    "xmbuf_ooff": (P, 0.42, 0.15, "TRB", "EN", "VDD"),
    "xml_off": (P, 0.42, 0.15, "ca", "EN", "VDD"),
    "xmo1_off": (P, 0.42, 0.15, "cb", "EN", "VDD"),
    "xmo2_off": (P, 0.42, 0.15, "o2", "EN", "VDD"),
}
for i in range(1, 7):
    UNITS[f"xmb_tail{i}"] = (N, 1, 2, "tail", "IBDISC", "VSS")
    UNITS[f"xmb_buf{i}"] = (N, 1, 2, "buftail", "IBDISC", "VSS")
for i in range(1, 5):
    UNITS[f"xmbuf_in{i}"] = (N, 3, 1, "TRA", "OUT2", "buftail")
    UNITS[f"xmbuf_fb{i}"] = (N, 3, 1, "TRB", "TRB", "buftail")
    UNITS[f"xmin_a{i}"] = (N, 1.5, 4, "ca", "TRB", "tail")
    UNITS[f"xmin_b{i}"] = (N, 1.5, 4, "cb", "VTH", "tail")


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

    def channel(self, name, y_bottom, coming=()):
        """Open a channel from y_bottom up with a track for each net pinned to it so far and for
        each net in `coming` (the sources of the row above); returns that row's y."""
        count = len(set(self.nets.get(name, [])) | set(coming))
        self.channels[name] = (y_bottom, count)
        return y_bottom + 0.4 + (count - 1) * PITCH + ROW_MARGIN + 0.4

    def pin(self, net, shape, channel, x):
        """Join a pin (an m1 or m2 Shape) at x to the net's track in a channel."""
        self.requests.append((net, shape, channel, units.snap(x)))
        nets = self.nets.setdefault(channel, [])
        if net not in nets:
            nets.append(net)

    def reach(self, channel, net, x):
        """Run a net's track out to x as well (a port, or a spine's place)."""
        self.extra.setdefault((channel, net), []).append(units.snap(x))
        nets = self.nets.setdefault(channel, [])
        if net not in nets:
            nets.append(net)

    def track(self, channel, net):
        y_bottom, count = self.channels[channel]
        nets = self.nets[channel]
        index = nets.index(net)
        if index >= count:
            raise RuntimeError(f"channel {channel} has {count} tracks, needs more for {nets}")
        return units.snap(y_bottom + 0.4 + index * PITCH)

    def draw(self, spine_x0, spine_x1):
        cell = self.cell
        extents, landed = land_stubs(self)

        # a spine for every net with tracks in more than one channel, near the middle of its pins
        by_net = {}
        for (channel, net), xs in extents.items():
            by_net.setdefault(net, []).append((channel, xs))
        taken = []
        spines = {}
        for net in sorted(by_net, key=lambda name: -len(by_net[name])):
            if len(by_net[net]) < 2:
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
            units.wire(cell, "m3", [(x0, y_track), (x1, y_track)], TRACK)
            self.spans[(channel, net)] = (x0, x1, y_track)
        for net, x in spines.items():
            ys = [self.track(channel, net) for channel, _ in by_net[net]]
            units.wire(cell, "m4", [(x, min(ys)), (x, max(ys))], SPINE)
        check_stubs(self.stubs)


def place(cell, x, y, entries, gap=GAP, fingers=1):
    """Place units left to right from x; an entry is a name of UNITS or a dummy (name, device, w, l).

    With two fingers a unit's two gates share one drain region, which halves its drain junction.
    """
    resolved = [(name, device, w / fingers, l, fingers) for name, device, w, l in
                (entry if isinstance(entry, tuple) else (entry, *UNITS[entry][:3]) for entry in entries)]
    return rows.place(cell, x, y, resolved, gap)


def middle_x(unit):
    return units.snap((unit.diffusion.x0 + unit.diffusion.x1) / 2)


def wire_row(cell, router, row, strip, rail, below, above, gate_pins=True):
    """Wire each unit of a row: sources on the rail to the strip, others down; gates and drains up."""
    for name, unit in row.items():
        if name[:2] in ("dn", "dp"):
            tie_dummy(cell, unit, strip)
            continue
        drain, gate, source = UNITS[name][3:]
        if source == rail:
            tie_source(cell, unit, strip)
        else:
            router.pin(source, unit.source, below, middle_x(unit))
        if gate == drain:
            diode(cell, unit)
            router.pin(drain, unit.drain, above, drain_x(unit))
        else:
            if gate_pins:
                router.pin(gate, unit.gate, above, gate_x(cell, unit))
            router.pin(drain, unit.drain, above, drain_x(unit))


def sources_off_rail(entries, rail):
    """Source nets of a row's units that are not its rail: they come down into the channel below."""
    return {UNITS[entry][5] for entry in entries
            if not isinstance(entry, tuple) and UNITS[entry][5] != rail}


def row(cell, router, y, groups, below, above, gate_pins=True):
    """Place groups (x, entries, gap) of like units in a row on a tap strip and wire them."""
    placed = {}
    for x, entries, gap, *fingers in groups:
        group = place(cell, x, y, entries, gap, *fingers)
        units.cover(cell, list(group.values()))
        placed.update(group)
    everything = list(placed.values())
    pfet = everything[0].device.startswith("p")
    strip = strip_under(cell, "n" if pfet else "p", everything, y)
    if pfet:
        well_over(cell, everything, strip)
    wire_row(cell, router, placed, strip, "VDD" if pfet else "VSS", below, above, gate_pins)
    top = max(unit.diffusion.y1 for unit in everything)
    return placed, strip, top + 0.85


def draw():
    cell = gdstk.Cell("lintrel_disc")
    router = Router(cell)

    # track order: keep cb off ca and o2, whose swings would multiply its capacitance
    router.nets["c5"] = ["TRB", "OUT2", "TRA", "cb", "VTH", "ca"]
    router.nets["c6"] = ["ca", "hit_q", "cb", "hit_p"]
    router.nets["c7"] = ["cb", "o2b", "EN", "ca", "MASK", "enb", "hit_p", "hit_q", "HIT", "o2"]
    vss, vdd = [], []

    # bias units interdigitated around the pin diode, dummies at the ends
    bias_names = ["xmb_tail1", "xmb_buf1", "xmb_tail2", "xmb_buf2", "xmb_tail3", "xmb_buf3", "xmb_diode",
                  "xmb_buf4", "xmb_tail4", "xmb_buf5", "xmb_tail5", "xmb_buf6", "xmb_tail6"]
    groups = [(0.0, [("dn1", N, 1, 2)] + bias_names + [("dn2", N, 1, 2)], GAP)]
    bias, strip, y_channel = row(cell, router, 1.0, groups, None, "c1", gate_pins=False)
    vss.append(strip)
    for left, right in zip(bias_names, bias_names[1:]):
        bridge(cell, bias[left], bias[right], "gate")
    width = max(unit.diffusion.x1 for unit in bias.values())

    # buffer mirror, two rows crossed: la lb over lb la, with the buffer's power-down pulls
    mirror_a = [(0.0, [("dp1", PLVT, 2, 8), "xmbuf_la1", "xmbuf_lb1", ("dp2", PLVT, 2, 8)], GAP),
                (width - 2.2, ["xmbuf_moff"], SWITCH_GAP)]
    mirror_b = [(0.0, [("dp3", PLVT, 2, 8), "xmbuf_lb2", "xmbuf_la2", ("dp4", PLVT, 2, 8)], GAP),
                (width - 2.2, ["xmbuf_ooff"], SWITCH_GAP)]
    y = router.channel("c1", y_channel, sources_off_rail(entries_of(mirror_a), "VDD"))
    _, strip, y_channel = row(cell, router, y, mirror_a, "c1", "c2")
    vdd.append(strip)
    y = router.channel("c2", y_channel, sources_off_rail(entries_of(mirror_b), "VDD"))
    _, strip, y_channel = row(cell, router, y, mirror_b, "c2", "c3")
    vdd.append(strip)

    # buffer pair and comparator pair, each a cross-coupled quad, side by side
    x_buffer = units.snap(width / 2 - 20.0)
    x_pair = units.snap(width / 2 + 0.5)
    quad_a = [(x_buffer, [("dn3", N, 3, 1), "xmbuf_in1", "xmbuf_fb1", "xmbuf_fb2", "xmbuf_in2", ("dn4", N, 3, 1)], GAP, 2),
              (x_pair, [("dn5", N, 1.5, 4), "xmin_a1", "xmin_b1", "xmin_b2", "xmin_a2", ("dn6", N, 1.5, 4)], GAP)]
    quad_b = [(x_buffer, [("dn7", N, 3, 1), "xmbuf_fb3", "xmbuf_in3", "xmbuf_in4", "xmbuf_fb4", ("dn8", N, 3, 1)], GAP, 2),
              (x_pair, [("dn9", N, 1.5, 4), "xmin_b3", "xmin_a3", "xmin_a4", "xmin_b4", ("dn10", N, 1.5, 4)], GAP)]
    y = router.channel("c3", y_channel, sources_off_rail(entries_of(quad_a), "VSS"))
    placed, strip, y_channel = row(cell, router, y, quad_a, "c3", "c4")
    x_quad = max(unit.diffusion.x1 for unit in placed.values())
    vss.append(strip)
    y = router.channel("c4", y_channel, sources_off_rail(entries_of(quad_b), "VSS"))
    _, strip, y_channel = row(cell, router, y, quad_b, "c4", "c5")
    vss.append(strip)

    # comparator load ABBA, then the second stage and the pulls of its nodes
    x_load = units.snap(x_pair)
    load = [(x_load, [("dp5", PLVT, 0.42, 4), "xml_a1", "xml_b1", "xml_b2", "xml_a2", ("dp6", PLVT, 0.42, 4)], GAP)]
    y = router.channel("c5", y_channel, sources_off_rail(entries_of(load), "VDD"))
    _, strip, y_channel = row(cell, router, y, load, "c5", "c6")
    vdd.append(strip)

    # second stage over the middle of the load, so cb stays short; then the pfet logic
    logic_p = [(x_load + 13.0, ["xmp_gain2"], SWITCH_GAP),
               (x_load + 15.6, ["xmo1_off", "xmo2_off", "xml_off"], SWITCH_GAP),
               (x_load + 21.0, ["xminv_p", "xmhit_p1", "xmhit_p2", "xmhit_p3", "xmen_p"], SWITCH_GAP)]
    y = router.channel("c6", y_channel, sources_off_rail(entries_of(logic_p), "VDD"))
    _, strip, y_channel = row(cell, router, y, logic_p, "c6", "c7")
    vdd.append(strip)

    # second-stage sink and the nfet logic
    logic_n = [(x_load + 8.0, ["xmb_sink1", "xmb_sink2"], GAP),
               (x_load + 16.0, ["xminv_n", "xmhit_n", "xmhit_off", "xmhit_mask", "xmhit_qoff", "xmb_off", "xmen_n"], SWITCH_GAP)]
    y = router.channel("c7", y_channel, sources_off_rail(entries_of(logic_n), "VSS"))
    _, strip, y_channel = row(cell, router, y, logic_n, "c7", "c8")
    vss.append(strip)
    router.channel("c8", y_channel)

    # ports reach the left edge of their channels, except OUT2, which the gain stage must drive;
    # TRA and TRB sit together on the left for the trim DAC
    x_left = -1.0
    ports = (("c1", "IBDISC"), ("c2", "TRA"), ("c3", "TRB"), ("c4", "VTH"), ("c8", "HIT"), ("c8", "EN"),
             ("c8", "MASK"))
    for channel, net in ports:
        router.reach(channel, net, x_left)
    ports += (("c4", "OUT2"),)
    x_right = max(x_load + 31.0, width, x_quad)
    router.draw(1.0, x_right - 1.0)

    # VSS: m1 up the left edge joins every p tap; VDD: m1 up the right edge joins the n taps
    x_vss = -2.6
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
