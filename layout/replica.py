"""Lintrel replica bias layout."""

import gdstk

import units
from rows import (GROUP_GAP, PAD, Router, after, chain, diode, drain_x, gate_x, left_x, pins_down, place, strip_under, tie_dummy,
                  tie_source, well_over)

N, P, PLVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

SWITCH_GAP = 0.7
RAIL = 1.0

# divider row, left to right: D a diode unit, S a series unit; the series chain runs from the right
DIVIDER = "SDSDSSDSDSDSSDSDS"


def source_out(cell, unit):
    """Run a unit's source bus out to its left, for a stub clear of its gate and drain; returns the stub x."""
    units.rect(cell, "m1", unit.source.x0 - 0.45, unit.source.y0, unit.source.x0 + 0.1, unit.source.y1)
    return units.snap(unit.source.x0 - 0.3)


def jumper(cell, router, net, left, right, y_track):
    """Join the drain of one unit to the source of a unit to its right over an m3 track."""
    x_drain = drain_x(left)
    x_source = units.snap(right.diffusion.x0 + units.SD / 2)
    y_source = right.drain.cy
    units.via(cell, "m1", "m2", x_source, y_source)
    for x, y in ((x_drain, left.drain.cy), (x_source, y_source)):
        units.wire(cell, "m2", [(x, y), (x, y_track)], 0.2)
        units.via(cell, "m2", "m3", x, y_track)
        router.stubs.append((net, x, min(y, y_track), max(y, y_track)))
    units.wire(cell, "m3", [(x_drain, y_track), (x_source, y_track)], 0.5)


def draw():
    cell = gdstk.Cell("lintrel_replica")
    router = Router(cell)

    # nfet row: the enable inverter and switches, then the divider between dummies
    y_n = 1.0
    switches_n = place(cell, 0.0, y_n, [(name, N, 0.42, 0.15) for name in ("xsw_nd", "xinv_n")], SWITCH_GAP)
    switches_n.update(place(cell, after(switches_n), y_n, [("xsw_dio", N, 0.42, 0.15)]))
    names = []
    series = iter(range(DIVIDER.count("S"), 0, -1))
    diodes = iter(range(1, DIVIDER.count("D") + 1))
    for kind in DIVIDER:
        names.append(f"xms{next(series)}" if kind == "S" else f"xmd{next(diodes)}")
    divider = place(cell, after(switches_n, 2.0), y_n, [(name, N, 1, 2) for name in ["dn1"] + names + ["dn2"]])
    row_n = list(switches_n.values()) + list(divider.values())
    units.cover(cell, row_n)
    vss_tap = strip_under(cell, "p", row_n, y_n)

    # one channel: the series jumpers lowest, then the tracks that leave through the bottom edge;
    # VREF's track lies level with the gain stage's VREF track when xmrep is level with Mfb2
    y_p = router.channel("c1", [None, "IREP", "EN", "VREF", "ndiv", "enb", "VFB2"], y_n + 1.0 + 0.85)
    y_jumper = router.track("c1", "IREP") - 0.85

    # pfet row at the right end: switches, the filter capacitor, and the replica at the edge
    x_edge = divider["dn2"].diffusion.x1
    replica = units.mos(cell, PLVT, 1, 2, 1, x=x_edge - 2.58, y=y_p, drain_bus="local")
    x_mim = units.snap(replica.diffusion.x0 - 2.0 - 3.01)
    cfb = units.mim(cell, 3.01, 3.01, x=x_mim, y=y_p)
    names_p = ("xsw_fb", "xinv_p", "xsw_pin")
    switches_p = place(cell, x_mim - 2.0 - 3 * 0.73 - 2 * SWITCH_GAP, y_p,
                       [(name, P, 0.42, 0.15) for name in names_p], SWITCH_GAP)
    units.cover(cell, list(switches_p.values()))
    vdd_tap = strip_under(cell, "n", list(switches_p.values()), y_p)
    well_over(cell, list(switches_p.values()), vdd_tap)
    vref_tap = strip_under(cell, "n", [replica], y_p)
    well_over(cell, [replica], vref_tap)

    # nfet switches
    for name in ("xsw_nd", "xinv_n"):
        tie_source(cell, switches_n[name], vss_tap)
    chain(cell, switches_n, ["xinv_n", "xsw_dio"], "gate")
    router.pin("enb", switches_n["xsw_nd"].gate, "c1", gate_x(cell, switches_n["xsw_nd"]))
    router.pin("ndiv", switches_n["xsw_nd"].drain, "c1", drain_x(switches_n["xsw_nd"]))
    router.pin("EN", switches_n["xinv_n"].gate, "c1", gate_x(cell, switches_n["xinv_n"]))
    router.pin("enb", switches_n["xinv_n"].drain, "c1", drain_x(switches_n["xinv_n"]))
    router.pin("ndiv", switches_n["xsw_dio"].source, "c1", source_out(cell, switches_n["xsw_dio"]))
    router.pin("IREP", switches_n["xsw_dio"].drain, "c1", drain_x(switches_n["xsw_dio"]))

    # divider: diode units on VSS and IREP, the series chain from VFB2 down to VSS
    for name in ("dn1", "dn2"):
        tie_dummy(cell, divider[name], vss_tap)
    chain(cell, divider, names, "gate")
    for name in names:
        unit = divider[name]
        if name.startswith("xmd"):
            tie_source(cell, unit, vss_tap)
            router.pin("IREP", unit.drain, "c1", drain_x(unit))
    middle = names[len(names) // 2]
    router.pin("ndiv", divider[middle].gate, "c1", left_x(divider[middle]))
    count = DIVIDER.count("S")
    tie_source(cell, divider[f"xms{count}"], vss_tap)
    router.pin("VFB2", divider["xms1"].drain, "c1", drain_x(divider["xms1"]))
    for k in range(1, count):
        jumper(cell, router, f"s{k}", divider[f"xms{k + 1}"], divider[f"xms{k}"], y_jumper)

    # pfet switches: gates on EN, sources on VDD except xsw_fb's on VREF
    chain(cell, switches_p, names_p, "gate")
    for name in ("xinv_p", "xsw_pin"):
        tie_source(cell, switches_p[name], vdd_tap)
    router.pin("EN", switches_p["xinv_p"].gate, "c1", gate_x(cell, switches_p["xinv_p"]))
    router.pin("VREF", switches_p["xsw_fb"].source, "c1", source_out(cell, switches_p["xsw_fb"]))
    router.pin("VFB2", switches_p["xsw_fb"].drain, "c1", drain_x(switches_p["xsw_fb"]))
    router.pin("enb", switches_p["xinv_p"].drain, "c1", drain_x(switches_p["xinv_p"]))
    router.pin("IREP", switches_p["xsw_pin"].drain, "c1", drain_x(switches_p["xsw_pin"]))

    # filter capacitor: bottom plate on VREF, top plate down to the VFB2 track on m4, 1.7 clear of the capm
    router.pin("VREF", cfb.bottom, "c1", cfb.bottom.x1 - 0.3)
    y_vfb2 = router.track("c1", "VFB2")
    units.wire(cell, "m4", [(cfb.top.cx, cfb.top.y0 + 0.3), (cfb.top.cx, y_vfb2)], 0.5)
    units.via(cell, "m3", "m4", cfb.top.cx, y_vfb2)

    # replica: source and well on VREF, diode to VFB2
    tie_source(cell, replica, vref_tap)
    diode(cell, replica)
    router.pin("VFB2", replica.drain, "c1", drain_x(replica))
    router.pin("VREF", vref_tap, "c1", left_x(replica))

    # outline
    x_vdd = units.snap(vdd_tap.x0 - 1.2)
    x_en = units.snap(switches_n["xsw_nd"].diffusion.x0 - 1.2)
    x_irep = units.snap(switches_n["xsw_dio"].diffusion.x0 - GROUP_GAP / 2 - 0.3)
    x_left = units.snap(x_en - PAD / 2 - 0.3)
    x_right = units.snap(max(vref_tap.x1 + 0.2, divider["dn2"].bbox[2]))
    y_bottom = units.snap(vss_tap.y0 - 0.2 - RAIL)
    y_top = units.snap(max(cfb.bbox[3], replica.bbox[3]) + 0.3 + RAIL)

    # EN and IREP leave through the bottom edge on m3; VREF and VFB2 through the right edge
    router.extend("c1", "EN", x_en)
    router.extend("c1", "IREP", x_irep)
    # a track runs 0.35 past its last point, so it ends on the outline
    router.extend("c1", "VREF", x_right - 0.35)
    router.extend("c1", "VFB2", x_right - 0.35)
    router.draw()
    pins_down(cell, router, (("EN", x_en), ("IREP", x_irep)), y_bottom)
    for net in ("VREF", "VFB2"):
        y_track = router.track("c1", net)
        units.pad(cell, "m3", x_right - PAD, y_track - 0.25, x_right, y_track + 0.25, net)

    # rails: VSS along the bottom under the p tap, VDD along the top joined to the switches' tap
    units.rect(cell, "m1", vss_tap.x0, y_bottom + RAIL - 0.05, vss_tap.x1, vss_tap.y0 + 0.05)
    units.pad(cell, "m1", x_left, y_bottom, x_right, y_bottom + RAIL, "VSS")
    units.pad(cell, "m1", x_left, y_top - RAIL, x_right, y_top, "VDD")
    units.wire(cell, "m1", [(vdd_tap.x0 + 0.2, vdd_tap.cy), (x_vdd, vdd_tap.cy)], 0.3)
    units.wire(cell, "m1", [(x_vdd, vdd_tap.cy), (x_vdd, y_top - RAIL / 2)], 0.6)
    return cell
