"""Lintrel source follower layout."""

import gdstk

import units
from rows import (PAD, Router, after, chain, diode, drain_x, gate_x, pins_down, place, strip_under, tie_dummy, tie_source,
                  well_over)

N, P, PLVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

SWITCH_GAP = 0.7
# between the follower's own well and the next nfet
WELL_GAP = 2.4
RAIL = 1.0


def draw():
    cell = gdstk.Cell("lintrel_sf")
    router = Router(cell)

    # nfet row: the follower in its own well, the enable inverter and pulls, the pin diode
    # and its copy between dummies
    y_n = 1.0
    follower = units.mos(cell, PLVT, 2, 0.5, 4, x=0.0, y=y_n, drain_bus="local")
    switches_n = place(cell, follower.diffusion.x1 + WELL_GAP, y_n,
                       [(name, N, 0.42, 0.15) for name in ("xmen_n", "xmn_outsf_off", "xmn_off")], SWITCH_GAP)
    pair = place(cell, after(switches_n), y_n, [(name, N, 1, 4) for name in ("dn1", "xmn_diode", "xmn_mir", "dn2")])
    units.cover(cell, list(switches_n.values()) + list(pair.values()))
    outsf_tap = strip_under(cell, "n", [follower], y_n)
    well_over(cell, [follower], outsf_tap)
    vss_tap = strip_under(cell, "p", list(switches_n.values()) + list(pair.values()), y_n)

    # one channel: tracks that leave through the bottom edge lie lowest
    y_p = router.channel("c1", ["IBSF", "EN", "enb", "pbias_sf", "OUTSF"], y_n + 2.0 + 0.85)

    # pfet row: ten sources around their diode with dummies, then the pfet switches
    mirror_names = (["dp1"] + [f"xmp_src{i}" for i in range(1, 6)] + ["xmp_diode"]
                    + [f"xmp_src{i}" for i in range(6, 11)] + ["dp2"])
    mirror = place(cell, 0.0, y_p, [(name, PLVT, 2, 2) for name in mirror_names])
    switches_p = place(cell, after(mirror), y_p, [(name, P, 0.42, 0.15) for name in ("xmen_p", "xmp_off")],
                       SWITCH_GAP)
    units.cover(cell, list(mirror.values()))
    units.cover(cell, list(switches_p.values()))
    row_p = list(mirror.values()) + list(switches_p.values())
    vdd_tap = strip_under(cell, "n", row_p, y_p)
    well_over(cell, row_p, vdd_tap)

    # follower: body on its source, drain down to the VSS rail, gate out to the left edge
    tie_source(cell, follower, outsf_tap)
    router.pin("OUTSF", outsf_tap, "c1", follower.diffusion.x1 - 0.16)

    # nfet switches and the pin mirror
    for name in ("dn1", "dn2"):
        tie_dummy(cell, pair[name], vss_tap)
    for unit in list(switches_n.values()) + list(pair.values()):
        tie_source(cell, unit, vss_tap)
    chain(cell, switches_n, ["xmn_outsf_off", "xmn_off"], "gate")
    router.pin("EN", switches_n["xmen_n"].gate, "c1", gate_x(cell, switches_n["xmen_n"]))
    router.pin("enb", switches_n["xmen_n"].drain, "c1", drain_x(switches_n["xmen_n"]))
    router.pin("enb", switches_n["xmn_outsf_off"].gate, "c1", gate_x(cell, switches_n["xmn_outsf_off"]))
    router.pin("OUTSF", switches_n["xmn_outsf_off"].drain, "c1", drain_x(switches_n["xmn_outsf_off"]))
    router.pin("IBSF", switches_n["xmn_off"].drain, "c1", drain_x(switches_n["xmn_off"]))
    chain(cell, pair, ["xmn_diode", "xmn_mir"], "gate")
    diode(cell, pair["xmn_diode"])
    router.pin("IBSF", pair["xmn_diode"].drain, "c1", drain_x(pair["xmn_diode"]))
    router.pin("pbias_sf", pair["xmn_mir"].drain, "c1", drain_x(pair["xmn_mir"]))

    # pfet mirror: sources on the tap strip, drains joined each side of the diode
    for name in ("dp1", "dp2"):
        tie_dummy(cell, mirror[name], vdd_tap)
    for unit in row_p:
        tie_source(cell, unit, vdd_tap)
    chain(cell, mirror, mirror_names[1:-1], "gate")
    chain(cell, mirror, mirror_names[1:6], "drain")
    chain(cell, mirror, mirror_names[7:12], "drain")
    diode(cell, mirror["xmp_diode"])
    router.pin("pbias_sf", mirror["xmp_diode"].drain, "c1", drain_x(mirror["xmp_diode"]))
    for name in ("xmp_src3", "xmp_src8"):
        router.pin("OUTSF", mirror[name].drain, "c1", drain_x(mirror[name]))
    chain(cell, switches_p, ["xmen_p", "xmp_off"], "gate")
    router.pin("EN", switches_p["xmen_p"].gate, "c1", gate_x(cell, switches_p["xmen_p"]))
    router.pin("enb", switches_p["xmen_p"].drain, "c1", drain_x(switches_p["xmen_p"]))
    router.pin("pbias_sf", switches_p["xmp_off"].drain, "c1", drain_x(switches_p["xmp_off"]))

    # outline
    x_left = units.snap(min(follower.bbox[0], outsf_tap.x0) - 0.4 - PAD)
    x_vdd = units.snap(vdd_tap.x1 + 0.6)
    x_right = units.snap(x_vdd + 0.3 + 0.6)
    y_bottom = units.snap(min(outsf_tap.y0, vss_tap.y0) - 0.2 - RAIL)
    y_top = units.snap(max(unit.bbox[3] for unit in row_p) + 0.3 + RAIL)

    # EN and IBSF drop to the bottom edge on m3 through the gaps of the nfet row
    x_en = units.snap(follower.diffusion.x1 + WELL_GAP / 2)
    x_ibsf = units.snap((switches_n["xmn_off"].diffusion.x1 + pair["dn1"].diffusion.x0) / 2)
    router.extend("c1", "EN", x_en)
    # a track runs 0.35 past its last point, so it ends on the outline
    router.extend("c1", "OUTSF", x_right - 0.35)
    router.draw()
    pins_down(cell, router, (("EN", x_en), ("IBSF", x_ibsf)), y_bottom)

    # follower drain on the VSS rail; gate to OUT1 at the left edge
    x_drain = drain_x(follower)
    y_rail = units.snap(y_bottom + RAIL / 2)
    units.wire(cell, "m2", [(x_drain, follower.drain.cy), (x_drain, y_rail)], 0.2)
    units.via(cell, "m1", "m2", x_drain, y_rail)
    x_gate = units.snap(follower.diffusion.x0 + 0.16)
    units.via(cell, "m1", "m3", x_gate, follower.gate.cy)
    units.wire(cell, "m3", [(x_gate, follower.gate.cy), (x_left + PAD / 2, follower.gate.cy)], 0.5)
    units.pad(cell, "m3", x_left, follower.gate.cy - PAD / 2, x_left + PAD, follower.gate.cy + PAD / 2, "OUT1")
    y_track = router.track("c1", "OUTSF")
    units.pad(cell, "m3", x_right - PAD, y_track - PAD / 2, x_right, y_track + PAD / 2, "OUTSF")

    # rails: VSS along the bottom under the p tap, VDD along the top joined down both ends
    units.rect(cell, "m1", vss_tap.x0, y_bottom + RAIL - 0.05, vss_tap.x1, vss_tap.y0 + 0.05)
    units.pad(cell, "m1", x_left, y_bottom, x_right, y_bottom + RAIL, "VSS")
    units.pad(cell, "m1", x_left, y_top - RAIL, x_right, y_top, "VDD")
    x_vdd_left = units.snap(vdd_tap.x0 - 0.6)
    for x, end in ((x_vdd, vdd_tap.x1 - 0.2), (x_vdd_left, vdd_tap.x0 + 0.2)):
        units.wire(cell, "m1", [(end, vdd_tap.cy), (x, vdd_tap.cy), (x, y_top - RAIL / 2)], 0.6)
    return cell
