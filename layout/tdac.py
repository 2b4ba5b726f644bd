"""Lintrel threshold-trim DAC layout."""

import gdstk

import units
from rows import PAD, Router, chain, diode, drain_x, gate_x, left_x, place, strip_under, tie_dummy, tie_source, well_over

N, P, PLVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

SWITCH_GAP = 0.7
PFET_GAP = 1.5
RAIL = 1.0
UNIT = (1.68, 4)
# a row's tap strip over the gate bar of the row below
ROW_STEP = 3.6
# rows 1 and 3 sit this far right, so their stubs miss those of the row under them
ROW_SHIFT = 0.9
# the nfet logic row starts right of the pfet row, so the pfet row's stubs down into c1 miss its own
NFET_X = 40.0
SPINE_PITCH = 1.0
DROP_PITCH = 2.0
BITS = (4, 3, 2, 1, 0)

# unit array, bottom row first: D a diode unit, a digit the bit of a current unit.
# Every unit pairs with the one at the same place turned 180 degrees about the centre,
# except the lone unit of bit 0, which pairs with a diode unit.
ARRAY = ("443D4344",
         "43D20D34",
         "4D2112D4",
         "43DD2D34",
         "4434D344")
# rows reach the channel over them (+1) or under them (-1)
REACH = (1, -1, 1, -1, 1)


def unit_names():
    """Name each unit of the array after the schematic, in order of appearance."""
    counts = {}
    rows = []
    for pattern in ARRAY:
        row = []
        for symbol in pattern:
            counts[symbol] = counts.get(symbol, 0) + 1
            row.append(f"xmd{counts[symbol]}" if symbol == "D" else f"xmu{symbol}_{counts[symbol]}")
        rows.append(row)
    return rows


def net_of(name):
    return "ITRIM" if name.startswith("xmd") else f"bit{name[3]}"


def source_down(cell, unit):
    """Run a unit's source bus out to its left, for a stub clear of its gate; returns the stub x."""
    units.rect(cell, "m1", unit.source.x0 - 0.45, unit.source.y0, unit.source.x0 + 0.1, unit.source.y1)
    return units.snap(unit.source.x0 - 0.3)


def gate_right(cell, unit):
    """Run a short unit's gate bar out to its right, for a stub clear of its drain; returns the stub x."""
    x = units.snap(unit.diffusion.x1 + 0.5)
    units.rect(cell, "m1", unit.gate.x1 - 0.05, unit.gate.y0, x + 0.16, unit.gate.y1)
    return x


def drop(cell, router, net, x, y_bottom):
    """Take a net from its track in channel c1 down to a labelled m4 pad on the bottom edge."""
    y_track = router.track("c1", net)
    units.via(cell, "m3", "m4", x, y_track)
    units.wire(cell, "m4", [(x, y_track), (x, y_bottom + PAD / 2)], 0.5)
    units.pad(cell, "m4", x - PAD / 2, y_bottom, x + PAD / 2, y_bottom + PAD, net)


def draw():
    cell = gdstk.Cell("lintrel_tdac")
    router = Router(cell)

    # nfet row: the enable inverter, the pin's pull-down and the bit inverters
    y_n = 1.0
    names_n = ["xmen_n", "xmoff"] + [f"xmi{bit}_n" for bit in BITS]
    logic_n = place(cell, NFET_X, y_n, [(name, N, 0.42, 0.15) for name in names_n], SWITCH_GAP)
    units.cover(cell, list(logic_n.values()))
    vss_tap = strip_under(cell, "p", list(logic_n.values()), y_n)

    # channel c1: every logic net, TRA and TRB
    # TRA and TRB 4 um apart at the right edge, so the level above can stack vias on both
    nets_c1 = (["EN", "ITRIM"] + [f"TRIM{bit}" for bit in BITS] + ["TRA", "enb"]
               + [f"trim{bit}b" for bit in BITS[:4]] + ["TRB", "trim0b"])
    y_p = router.channel("c1", nets_c1, y_n + 0.42 + 0.85)

    # pfet row: the enable inverter's pfet, then each bit's inverter pfet and switch pair
    names_p = ["xmen_p"]
    for bit in BITS:
        names_p += [f"xmi{bit}_p", f"xms{bit}_a", f"xms{bit}_b"]
    entries_p = [(name, P, 0.42, 0.15) if name.startswith("xmi") or name == "xmen_p" else (name, PLVT, 0.84, 0.35)
                 for name in names_p]
    logic_p = place(cell, 0.0, y_p, entries_p, PFET_GAP)
    row_p = list(logic_p.values())
    vdd_tap = strip_under(cell, "n", row_p, y_p)
    well_over(cell, row_p, vdd_tap)

    # channel c2 over the pfet row: the bit nets
    nets_array = ["ITRIM"] + [f"bit{bit}" for bit in BITS]
    y_u0 = router.channel("c2", nets_array[1:], y_p + 0.84 + 0.85)

    # unit array: a row that reaches the channel under it sits right over that channel
    names = unit_names()
    ys, row_channels = [y_u0], []
    for index, reach in enumerate(REACH):
        if reach > 0:
            row_channels.append(f"c{3 + index // 2}")
            y_next = router.channel(row_channels[-1], nets_array, ys[-1] + UNIT[0] + 0.85)
        else:
            row_channels.append(row_channels[-1])
            y_next = units.snap(ys[-1] + ROW_STEP)
        ys.append(y_next)
    rows = []
    taps = []
    for index, (y, row_names) in enumerate(zip(ys[:-1], names)):
        entries = [(f"dn{index}a", N, *UNIT)] + [(name, N, *UNIT) for name in row_names] + [(f"dn{index}b", N, *UNIT)]
        placed = place(cell, ROW_SHIFT * (index % 2), y, entries)
        units.cover(cell, list(placed.values()))
        strip = strip_under(cell, "p", list(placed.values()), y)
        channel = row_channels[index]
        for name in (f"dn{index}a", f"dn{index}b"):
            tie_dummy(cell, placed[name], strip)
        for name in row_names:
            unit = placed[name]
            tie_source(cell, unit, strip)
            if name.startswith("xmd"):
                diode(cell, unit)
            else:
                router.pin(net_of(name), unit.drain, channel, drain_x(unit))
        chain(cell, placed, row_names, "gate")
        first = placed[row_names[0]]
        router.pin("ITRIM", first.gate, channel, left_x(first))
        rows.append(placed)
        taps.append(strip)

    # nfet logic: sources on VSS, every pin up into c1
    for unit in logic_n.values():
        tie_source(cell, unit, vss_tap)
    router.pin("EN", logic_n["xmen_n"].gate, "c1", gate_x(cell, logic_n["xmen_n"]))
    router.pin("enb", logic_n["xmen_n"].drain, "c1", drain_x(logic_n["xmen_n"]))
    router.pin("enb", logic_n["xmoff"].gate, "c1", gate_x(cell, logic_n["xmoff"]))
    router.pin("ITRIM", logic_n["xmoff"].drain, "c1", drain_x(logic_n["xmoff"]))
    for bit in BITS:
        unit = logic_n[f"xmi{bit}_n"]
        router.pin(f"TRIM{bit}", unit.gate, "c1", gate_x(cell, unit))
        router.pin(f"trim{bit}b", unit.drain, "c1", drain_x(unit))

    # pfet logic: gates, inverter drains and switch sources down into c1, switch drains up into c2
    tie_source(cell, logic_p["xmen_p"], vdd_tap)
    router.pin("EN", logic_p["xmen_p"].gate, "c1", gate_right(cell, logic_p["xmen_p"]))
    router.pin("enb", logic_p["xmen_p"].drain, "c1", drain_x(logic_p["xmen_p"]))
    for bit in BITS:
        inverter = logic_p[f"xmi{bit}_p"]
        tie_source(cell, inverter, vdd_tap)
        router.pin(f"TRIM{bit}", inverter.gate, "c1", gate_right(cell, inverter))
        router.pin(f"trim{bit}b", inverter.drain, "c1", drain_x(inverter))
        for side, gate_net, out in (("a", f"trim{bit}b", "TRA"), ("b", f"TRIM{bit}", "TRB")):
            switch = logic_p[f"xms{bit}_{side}"]
            router.pin(gate_net, switch.gate, "c1", gate_right(cell, switch))
            router.pin(out, switch.source, "c1", source_down(cell, switch))
            router.pin(f"bit{bit}", switch.drain, "c2", drain_x(switch))

    # spines on m4 over the middle of the array join the array's nets in every channel
    x_array = max(unit.diffusion.x1 for placed in rows for unit in placed.values())
    x_spine = units.snap(x_array / 2 - len(nets_array) * SPINE_PITCH / 2)
    for k, net in enumerate(nets_array):
        router.spine(net, x_spine + k * SPINE_PITCH)
    x_vdd = units.snap(vss_tap.x1 + 1.5)
    x_en = units.snap(x_vdd + DROP_PITCH)
    x_right = units.snap(max(x_array, x_en) + 1.0)

    # outline and the bottom pins: TRIM, EN and ITRIM on m4 through the nfet row
    x_vss = units.snap(-1.6)
    x_left = units.snap(x_vss - 0.6)
    y_bottom = units.snap(vss_tap.y0 - 0.2 - RAIL)
    # 2 um apart, so the level above has room for a via stack up to m5 on any of them; EN at
    # the right end beside VDD, where the level above takes the enable across on m5
    drops = [(net, 0.3 + i * DROP_PITCH) for i, net in enumerate(["ITRIM"] + [f"TRIM{bit}" for bit in BITS])]
    drops.append(("EN", x_en))
    for net, x in drops:
        router.extend("c1", net, x)
    # TRA and TRB leave through the right edge; a track runs 0.35 past its last point
    for net in ("TRA", "TRB"):
        router.extend("c1", net, x_right - 0.35)
    router.draw()
    for net, x in drops:
        drop(cell, router, net, x, y_bottom)
    for net in ("TRA", "TRB"):
        y_track = router.track("c1", net)
        units.pad(cell, "m3", x_right - PAD, y_track - 0.25, x_right, y_track + 0.25, net)

    # VSS: the bottom rail, the nfet row's tap on it, and each array tap over an m1 line on the left
    units.rect(cell, "m1", vss_tap.x0, y_bottom + RAIL - 0.05, vss_tap.x1, vss_tap.y0 + 0.05)
    units.pad(cell, "m1", x_left, y_bottom, x_vdd - 0.8, y_bottom + RAIL, "VSS")
    units.wire(cell, "m1", [(x_vss, y_bottom + RAIL / 2), (x_vss, taps[-1].cy)], 0.6)
    for strip in taps:
        units.wire(cell, "m1", [(x_vss, strip.cy), (strip.x0 + 0.2, strip.cy)], 0.3)

    # VDD: the pfet row's tap out past the nfet row and down to a pad on the bottom edge
    units.wire(cell, "m1", [(vdd_tap.x1 - 0.2, vdd_tap.cy), (x_vdd, vdd_tap.cy)], 0.3)
    units.wire(cell, "m1", [(x_vdd, vdd_tap.cy), (x_vdd, y_bottom + RAIL / 2)], 0.6)
    units.pad(cell, "m1", x_vdd - 0.4, y_bottom, x_vdd + 0.4, y_bottom + RAIL, "VDD")
    return cell
