"""Lintrel gain stage layout."""

import gdstk

import units
from rows import (ROW_MARGIN, STUB, Router, after, chain, diode, gate_x, left_x, place, right_x,
                  span, strip_under, tie_dummy, tie_source)

SWITCH_GAP = 0.7


def tie_gate_up(cell, unit, strip):
    """Join a gate bar to the tap strip above it, at the unit's left end."""
    units.rect(cell, "m1", unit.gate.x0, unit.gate.y1 - 0.05, unit.gate.x0 + 0.3, strip.y0 + 0.1)


def draw():
    cell = gdstk.Cell("lintrel_gain")
    router = Router(cell)
    n, p, plvt = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

    # bias row: nfet switches, pcasc sink, tail and bias units with the pin diode in the middle
    y_bias = 1.0
    switches_n = ["xsw_dio", "xinv_n", "xsw_nb", "xsw_tail"]
    row_n = place(cell, 0.6, y_bias, [(name, n, 0.42, 0.15) for name in switches_n], SWITCH_GAP)
    row_n.update(place(cell, after(row_n), y_bias, [("xmn_pc", n, 1, 4)]))
    tail = ["dn1", "xmn_t1", "xmn_t2", "xmn_t3", "xmn_t4", "xmn_pin", "xmn_pb",
            "xmn_t5", "xmn_t6", "xmn_t7", "xmn_t8", "dn2"]
    row_n.update(place(cell, after(row_n), y_bias, [(name, n, 1, 2) for name in tail]))
    units.cover(cell, list(row_n.values()))
    vss_bias = strip_under(cell, "p", list(row_n.values()), y_bias)
    y = router.channel("c1", ["IBGAIN", "EN", "enb", "pcasc", "nbias", "pbias", "tail"],
                       y_bias + 1.0 + 0.85)

    # top sources: two rows interdigitated around their diode, dummies at the ends; the two
    # sides share a centroid along x, and along y the left side has one unit more above
    y_lower = y
    lower = ["dp1", "xmt_r1", "xmt_l1", "xmp_pb", "xmt_r2", "xmt_l2", "xmt_r3", "dp2"]
    row_lower = place(cell, 0.0, y_lower, [(name, plvt, 2, 4) for name in lower])
    units.cover(cell, list(row_lower.values()))
    vdd_lower = strip_under(cell, "n", list(row_lower.values()), y_lower)
    y = router.channel("s", ["fold_l", None, None, None, "fold_r", None, "pbias"], y_lower + 2.0 + 0.85)
    y_upper = y
    upper = ["dp3", "xmt_l3", "xmt_r4", "dp4", "xmt_l4", "xmt_r5", "xmt_l5", "dp5"]
    # the upper row sits half a unit to the left, so its drain stubs fall between the lower row's
    row_upper = place(cell, -2.49, y_upper, [(name, plvt, 2, 4) for name in upper])
    units.cover(cell, list(row_upper.values()))
    vdd_upper = strip_under(cell, "n", list(row_upper.values()), y_upper)
    y = router.channel("c3", ["pbias", "tail"], y_upper + 2.0 + 0.85)

    # input pair, ABBA with dummies, between the top sources and the cascodes, its x gates
    # under the x spine; two fingers of w=3 share one drain region, which halves the
    # folding nodes' junctions
    y_pair = y
    pair_names = ["dn3", "xmi_p1", "xmi_m1", "xmi_m2", "xmi_p2", "dn4"]
    row_pair = place(cell, 1.09, y_pair, [(name, n, 3, 1, 2) for name in pair_names])
    units.cover(cell, list(row_pair.values()))
    vss_pair = strip_under(cell, "p", list(row_pair.values()), y_pair, margin=0.6)
    y = router.channel("c2", ["x", None, "VREF", "fold_r", None, "fold_l"], y_pair + 3.0 + 0.85)

    # output row: Mfb2 at the edge, cascodes, output mirror, pfet switches and pcasc diode
    y_out = y
    mfb2 = units.mos(cell, plvt, 1, 2, 1, x=0.0, y=y_out)
    vref_tap = strip_under(cell, "n", [mfb2], y_out)
    left_std = place(cell, mfb2.diffusion.x1 + 2.4, y_out,
                     [("xsw_out", p, 0.42, 0.15), ("xsw_x", p, 0.42, 0.5)], SWITCH_GAP)
    casc = place(cell, after(left_std), y_out,
                 [(name, plvt, 2, 0.5) for name in ("dp6", "xmc_r", "xmc_l", "dp7")])
    mirror = place(cell, after(casc, 1.4), y_out,
                   [(name, n, 1, 2) for name in ("dn5", "xmm_r", "xmm_l", "dn6")])
    mirror.update(place(cell, after(mirror, SWITCH_GAP), y_out, [("xsw_mir", n, 0.42, 0.15)]))
    right_std = place(cell, after(mirror, 1.4), y_out,
                      [(name, p, 0.42, 0.15) for name in ("xinv_p", "xsw_pin", "xsw_pb", "xsw_pc")],
                      SWITCH_GAP)
    pcasc_diode = place(cell, after(right_std), y_out, [("xmp_pc", plvt, 0.42, 4)])
    for group in (left_std, casc, mirror, right_std, pcasc_diode):
        units.cover(cell, list(group.values()))
    vss_out = strip_under(cell, "p", list(mirror.values()), y_out)
    vdd_right = strip_under(cell, "n", list(right_std.values()) + list(pcasc_diode.values()), y_out)

    # n tap above the output row's pfets, its wells joined to theirs
    y_tap = y_out + 2.0 + 0.9
    islands = [list(left_std.values()) + list(casc.values()),
               list(right_std.values()) + list(pcasc_diode.values())]
    vdd_out = []
    for island in islands:
        x0, x1 = span(island, 0.2)
        vdd_out.append(units.tap(cell, "n", x0, y_tap, x1 - x0))
        units.rect(cell, "nwell", x0 - 0.2, y_out - 0.8, x1 + 0.2, y_tap + 0.6)
    units.wire(cell, "m1", [(vdd_out[0].x1 - 0.2, vdd_out[0].cy), (vdd_out[1].x0 + 0.2, vdd_out[1].cy)], 0.3)
    y = router.channel("c4", ["EN", "IBGAIN", "enb", "pbias", "mir", "pcasc", "x", "VFB2", "OUT2"],
                       y_tap + 0.7)

    # capacitor row: Cc Cf2 Cc Cc with dummies, Cf2 over the output, tops on the x strap
    y_cap = y - ROW_MARGIN + 2.2
    x_cap = -0.5
    caps = {}
    for i, name in enumerate(["dc1", "xcc1", "xcf2", "xcc2", "xcc3", "dc2"]):
        caps[name] = units.mim(cell, 3.01, 3.01, x=x_cap + i * (3.01 + units.MIM_SPACE), y=y_cap)
    vss_cap = units.tap(cell, "p", x_cap - 0.3, y_cap - 2.0, 6 * 3.01 + 5 * units.MIM_SPACE + 0.6)

    # bias row wiring
    for name in ("dn1", "dn2"):
        tie_dummy(cell, row_n[name])
    for name, unit in row_n.items():
        if name != "xsw_dio":
            tie_source(cell, unit, vss_bias)
    chain(cell, row_n, ["xsw_dio", "xinv_n"], "gate")
    chain(cell, row_n, ["xsw_nb", "xsw_tail"], "gate")
    router.pin("EN", row_n["xinv_n"].gate, "c1", gate_x(cell, row_n["xinv_n"]))
    router.pin("enb", row_n["xinv_n"].drain, "c1", right_x(row_n["xinv_n"]))
    router.pin("IBGAIN", row_n["xsw_dio"].drain, "c1", right_x(row_n["xsw_dio"]))
    router.pin("enb", row_n["xsw_nb"].gate, "c1", gate_x(cell, row_n["xsw_nb"]))
    router.pin("nbias", row_n["xsw_nb"].drain, "c1", right_x(row_n["xsw_nb"]))
    router.pin("tail", row_n["xsw_tail"].drain, "c1", right_x(row_n["xsw_tail"]))
    # xsw_dio's source leaves on m1 to its left, since both its terminals go up
    source = row_n["xsw_dio"].source
    x_exit = units.snap(source.x0 - 0.45)
    y_exit = units.snap(row_n["xsw_dio"].gate.y1 + 0.6)
    units.wire(cell, "m1", [(source.x0 + 0.15, source.cy), (x_exit, source.cy), (x_exit, y_exit)], 0.3)
    router.pin("nbias", units.Shape("m1", x_exit - 0.15, y_exit - 0.15, x_exit + 0.15, y_exit + 0.15),
               "c1", x_exit)
    router.pin("nbias", row_n["xmn_pc"].gate, "c1", left_x(row_n["xmn_pc"]))
    router.pin("pcasc", row_n["xmn_pc"].drain, "c1", right_x(row_n["xmn_pc"]))
    chain(cell, row_n, tail[1:-1], "gate")
    chain(cell, row_n, tail[1:5], "drain")
    chain(cell, row_n, tail[7:11], "drain")
    router.pin("nbias", row_n["xmn_pin"].gate, "c1", left_x(row_n["xmn_pin"]))
    router.pin("tail", row_n["xmn_t2"].drain, "c1", right_x(row_n["xmn_t2"]))
    router.pin("tail", row_n["xmn_t6"].drain, "c1", right_x(row_n["xmn_t6"]))
    router.pin("IBGAIN", row_n["xmn_pin"].drain, "c1", right_x(row_n["xmn_pin"]))
    router.pin("pbias", row_n["xmn_pb"].drain, "c1", right_x(row_n["xmn_pb"]))

    # input pair wiring
    for name in ("dn3", "dn4"):
        tie_dummy(cell, row_pair[name])
        tie_source(cell, row_pair[name], vss_pair)
    chain(cell, row_pair, pair_names[1:-1], "source")
    chain(cell, row_pair, ["xmi_m1", "xmi_m2"], "gate")
    chain(cell, row_pair, ["xmi_m1", "xmi_m2"], "drain")
    router.pin("tail", row_pair["xmi_p1"].source, "c3", left_x(row_pair["xmi_p1"]))
    for name in ("xmi_p1", "xmi_p2"):
        router.pin("VREF", row_pair[name].gate, "c2", left_x(row_pair[name]))
        router.pin("fold_l", row_pair[name].drain, "c2", row_pair[name].drain.cx)
    router.pin("x", row_pair["xmi_m1"].gate, "c2", left_x(row_pair["xmi_m1"]))
    router.pin("fold_r", row_pair["xmi_m2"].drain, "c2", row_pair["xmi_m2"].drain.cx)

    # top source wiring: lower row drains up, upper row drains down, into the shared channel
    for row, strip in ((row_lower, vdd_lower), (row_upper, vdd_upper)):
        for unit in row.values():
            tie_source(cell, unit, strip)
    for name in ("dp1", "dp2", "dp3", "dp4", "dp5"):
        tie_dummy(cell, row_lower.get(name) or row_upper[name])
    chain(cell, row_lower, lower[1:-1], "gate")
    diode(cell, row_lower["xmp_pb"], right_x(row_lower["xmp_pb"]))
    router.pin("pbias", row_lower["xmp_pb"].gate, "s", left_x(row_lower["xmp_pb"]))
    for name in lower[1:-1]:
        if name != "xmp_pb":
            net = "fold_l" if name.startswith("xmt_l") else "fold_r"
            router.pin(net, row_lower[name].drain, "s", right_x(row_lower[name]))
    chain(cell, row_upper, upper[1:3], "gate")
    chain(cell, row_upper, upper[4:7], "gate")
    for name in (upper[1], upper[4]):
        router.pin("pbias", row_upper[name].gate, "c3", left_x(row_upper[name]))
    for name in upper:
        if name.startswith("xmt"):
            net = "fold_l" if name.startswith("xmt_l") else "fold_r"
            router.pin(net, row_upper[name].drain, "s", right_x(row_upper[name]))

    # output row wiring
    router.pin("VFB2", mfb2.gate, "c4", left_x(mfb2))
    router.pin("OUT2", mfb2.drain, "c4", right_x(mfb2))
    router.pin("x", mfb2.source, "c2", left_x(mfb2))
    router.pin("VREF", vref_tap, "c2", vref_tap.x1 - 0.3)
    chain(cell, left_std, ["xsw_out", "xsw_x"], "gate")
    router.pin("EN", left_std["xsw_out"].gate, "c4", gate_x(cell, left_std["xsw_out"]))
    router.pin("OUT2", left_std["xsw_out"].drain, "c4", right_x(left_std["xsw_out"]))
    router.pin("x", left_std["xsw_x"].drain, "c4", right_x(left_std["xsw_x"]))
    for name in ("xsw_out", "xsw_x"):
        router.pin("VREF", left_std[name].source, "c2", left_x(left_std[name]))
    for name in ("dp6", "dp7"):
        tie_dummy(cell, casc[name])
        tie_gate_up(cell, casc[name], vdd_out[0])
    chain(cell, casc, ["xmc_r", "xmc_l"], "gate")
    router.pin("pcasc", casc["xmc_r"].gate, "c4", left_x(casc["xmc_r"]))
    router.pin("OUT2", casc["xmc_r"].drain, "c4", right_x(casc["xmc_r"]))
    router.pin("mir", casc["xmc_l"].drain, "c4", right_x(casc["xmc_l"]))
    router.pin("fold_r", casc["xmc_r"].source, "c2", left_x(casc["xmc_r"]))
    router.pin("fold_l", casc["xmc_l"].source, "c2", left_x(casc["xmc_l"]))
    for name in ("dn5", "dn6"):
        tie_dummy(cell, mirror[name])
    for unit in mirror.values():
        tie_source(cell, unit, vss_out)
    chain(cell, mirror, ["xmm_r", "xmm_l"], "gate")
    diode(cell, mirror["xmm_l"], right_x(mirror["xmm_l"]))
    router.pin("mir", mirror["xmm_l"].gate, "c4", left_x(mirror["xmm_l"]))
    router.pin("OUT2", mirror["xmm_r"].drain, "c4", right_x(mirror["xmm_r"]))
    router.pin("enb", mirror["xsw_mir"].gate, "c4", gate_x(cell, mirror["xsw_mir"]))
    router.pin("mir", mirror["xsw_mir"].drain, "c4", right_x(mirror["xsw_mir"]))
    for unit in list(right_std.values()) + list(pcasc_diode.values()):
        tie_source(cell, unit, vdd_right)
    chain(cell, right_std, ["xinv_p", "xsw_pin", "xsw_pb", "xsw_pc"], "gate")
    router.pin("EN", right_std["xinv_p"].gate, "c4", gate_x(cell, right_std["xinv_p"]))
    for name, net in (("xinv_p", "enb"), ("xsw_pin", "IBGAIN"), ("xsw_pb", "pbias"), ("xsw_pc", "pcasc")):
        router.pin(net, right_std[name].drain, "c4", right_x(right_std[name]))
    diode(cell, pcasc_diode["xmp_pc"], right_x(pcasc_diode["xmp_pc"]))
    router.pin("pcasc", pcasc_diode["xmp_pc"].gate, "c4", left_x(pcasc_diode["xmp_pc"]))
    # VDD: m1 up the right edge joins every n tap, which leaves Mfb2's side of the block free
    x_end = vdd_right.x1 + 0.6
    for strip in (vdd_lower, vdd_upper, vdd_right, vdd_out[1]):
        units.wire(cell, "m1", [(strip.x1 - 0.2, strip.cy), (x_end, strip.cy)], 0.3)
    units.wire(cell, "m1", [(x_end, vdd_lower.cy), (x_end, vdd_out[1].cy)], 0.6)

    # capacitor wiring: tops to the x strap, Cc bottoms on OUTSF, Cf2 bottom to OUT2
    y_strap = y_cap + 3.01 + 0.8
    x_spine = units.snap((caps["xcc1"].top.x1 + caps["xcf2"].top.x0) / 2)
    for name in ("xcc1", "xcf2", "xcc2", "xcc3"):
        top_plate = caps[name].top
        units.rect(cell, "m4", top_plate.cx - 0.5, top_plate.y1 - 0.3, top_plate.cx + 0.5, y_strap)
    units.wire(cell, "m4", [(caps["xcc1"].top.cx, y_strap), (caps["xcc3"].top.cx, y_strap)], 0.6)
    for name in ("xcc1", "xcc2", "xcc3"):
        units.via(cell, "m1", "m2", caps[name].bottom.cx, caps[name].bottom.cy)
    outsf = units.wire(cell, "m1", [(caps["xcc1"].bottom.cx, caps["xcc1"].bottom.cy),
                                    (caps["xcc3"].bottom.cx, caps["xcc3"].bottom.cy)], 0.32)[0]
    router.pin("OUT2", caps["xcf2"].bottom, "c4", caps["xcf2"].bottom.x0 + 0.3)
    for name in ("dc1", "dc2"):
        dummy = caps[name]
        x, y = dummy.bottom_m3.cx, dummy.bottom_m3.cy
        units.via(cell, "m3", "m4", x, y)
        units.rect(cell, "m4", x - 0.25, y, x + 0.25, dummy.top.y0 + 0.3)
        x = dummy.bottom.x1 - 0.3
        units.wire(cell, "m2", [(x, dummy.bottom.cy), (x, vss_cap.cy)], STUB)
        if name == "dc1":
            units.via(cell, "m1", "m2", x, vss_cap.cy)

    # VREF and VFB2 reach the edge where the replica goes
    router.extend("c2", "VREF", -0.8)
    router.extend("c4", "VFB2", -0.8)

    # spines
    router.spine("x", x_spine)
    router.spine_ends["x"] = [y_strap]
    for net, x in (("fold_l", 9.0), ("fold_r", 13.6), ("tail", 16.2), ("pbias", 19.8),
                   ("pcasc", 20.8), ("IBGAIN", 21.8), ("EN", 22.8), ("enb", 23.8)):
        router.spine(net, x)
    router.draw()

    # VSS on m4 from the bias row's tap to the pair, mirror and capacitor taps; the stack on
    # the capacitor tap also takes the right dummy's bottom plate
    x_vss_up = units.snap(caps["dc2"].bottom.x1 - 0.3)
    units.wire(cell, "m1", [(x_vss_up, vss_pair.cy), (vss_pair.x1 - 0.2, vss_pair.cy)], 0.3)
    for strip in (vss_bias, vss_pair, vss_out, vss_cap):
        units.via(cell, "m1", "m4", x_vss_up, strip.cy)
    units.wire(cell, "m4", [(x_vss_up, vss_bias.cy), (x_vss_up, vss_cap.cy)], 0.6)

    # ports
    units.label(cell, "m1", vss_bias.cx, vss_bias.cy, "VSS")
    units.label(cell, "m1", vdd_lower.cx, vdd_lower.cy, "VDD")
    units.label(cell, "m1", outsf.cx, outsf.cy, "OUTSF")
    for channel, net in (("c4", "OUT2"), ("c2", "VREF"), ("c4", "VFB2"), ("c1", "IBGAIN"), ("c1", "EN")):
        x0, x1, y = router.spans[(channel, net)]
        units.label(cell, "m3", (x0 + x1) / 2, y, net)
    return cell
