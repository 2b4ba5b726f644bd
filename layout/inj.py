"""Lintrel charge injection layout."""

import gdstk

import units
from rows import PAD, Router, drain_x, gate_x, pins_down, strip_under, tie_source, well_over

N, P = "nfet_01v8", "pfet_01v8"

SWITCH_GAP = 0.7
# after a unit whose source leaves on its right
SOURCE_GAP = 2.2
# between the pfet and the nfet plate switches, for the well and the two taps
WELL_GAP = 2.0
RAIL = 1.0
# Cinj's capm side, as in the schematic
CINJ_SIDE = 1.23
# from the last switch to Cinj's bottom plate: the select nets' coupling to IN would move charge
# at a toggle of INJEN, and Magic still finds it 4 um away
MIM_GAP = 5.0
# Tracks from the bottom. The empty ones keep CAL and CALREST away from the gate tracks, and
# EN away from INJEN: EN is soft, and a kick on it reaches OUT2 through every block's enable.
TRACKS = ["CAL", "CALREST", None, None, "sel", "grest", "nr", "mid", "desel", "gcal", "EN", None, "INJEN",
          "nc"]
# bottom pins: INJEN and EN drop down the left side, CAL and CALREST right of the switches,
# so that CAL and CALREST run only under the switches
DROPS_LEFT = ["EN", "INJEN"]
DROPS_RIGHT = ["CAL", "CALREST"]

# Select logic in columns of an nfet under a pfet: unit (name, gate, drain, source), or None.
# A stub of the pfet lands on a track above that of the nfet's stub under it, or on the same
# net. A source that is no rail leaves on the unit's right.
COLUMNS = [
    (("xmsel_na", "INJEN", "desel", "mid"), ("xmsel_pa", "INJEN", "desel", "VDD")),
    (("xmsel_nb", "EN", "mid", "VSS"), ("xmsel_pb", "EN", "desel", "VDD")),
    (("xmnr_h", "desel", "nr", "VSS"), ("xmsel_pm", "EN", "mid", "VDD")),
    (("xminv_n", "desel", "sel", "VSS"), ("xminv_p", "desel", "sel", "VDD")),
    (("xmnr_na", "desel", "grest", "VSS"), ("xmnr_pa", "desel", "nr", "VDD")),
    (("xmnr_nb", "gcal", "grest", "VSS"), ("xmnr_pb", "gcal", "grest", "nr")),
    (("xmnc_h", "sel", "nc", "VSS"), ("xmnc_pa", "sel", "nc", "VDD")),
    (("xmnc_na", "sel", "gcal", "VSS"), ("xmnc_pb", "grest", "gcal", "nc")),
    (("xmnc_nb", "grest", "gcal", "VSS"), None),
]
# Plate switches in the pfet row's line, drains joined on m3 straight to Cinj's bottom plate,
# so that the plate crosses no track. Each source stub has a gate stub of each sense beside it.
SWITCHES_P = [("xmrest_p", "grest", "CALREST"), ("xmcal_p", "gcal", "CAL")]
SWITCHES_N = [("xmcal_n", "sel", "CAL"), ("xmrest_n", "desel", "CALREST")]
RAILS = ("VDD", "VSS")


def source_right(cell, unit):
    """Run a unit's source bus out to its right, for a stub clear of its drain; returns the stub x."""
    units.rect(cell, "m1", unit.source.x1 - 0.1, unit.source.y0, unit.source.x1 + 0.65, unit.source.y1)
    return units.snap(unit.source.x1 + 0.5)


def columns(cell, y_n, y_p):
    """Place the logic columns from x = 0; returns the nfets and the pfets by name."""
    row_n, row_p = {}, {}
    x = 0.0
    for bottom, top in COLUMNS:
        width = 0.0
        for entry, device, y, placed in ((bottom, N, y_n, row_n), (top, P, y_p, row_p)):
            if entry:
                unit = units.mos(cell, device, 0.42, 0.15, x=x, y=y, drain_bus="local")
                placed[entry[0]] = unit
                width = unit.diffusion.x1 - x
        sources_out = any(entry and entry[3] not in RAILS for entry in (bottom, top))
        x = units.snap(x + width + (SOURCE_GAP if sources_out else SWITCH_GAP))
    return row_n, row_p


def switches(cell, device, x, y, entries):
    """Place plate switches left to right from x, a source gap after each."""
    placed = {}
    for name, _, _ in entries:
        unit = units.mos(cell, device, 0.42, 0.15, x=x, y=y, drain_bus="local")
        placed[name] = unit
        x = units.snap(unit.diffusion.x1 + SOURCE_GAP)
    return placed


def wire_logic(cell, router, placed, strip, side):
    for column in COLUMNS:
        entry = column[side]
        if not entry:
            continue
        name, gate, drain, source = entry
        unit = placed[name]
        router.pin(gate, unit.gate, "c1", gate_x(cell, unit))
        router.pin(drain, unit.drain, "c1", drain_x(unit))
        if source in RAILS:
            tie_source(cell, unit, strip)
        else:
            router.pin(source, unit.source, "c1", source_right(cell, unit))


def draw():
    cell = gdstk.Cell("lintrel_inj")
    router = Router(cell)

    # logic: nfet row over its substrate tap, one channel, pfet row over its well tap
    y_n = 1.0
    y_p = router.channel("c1", TRACKS, y_n + 1.0)
    row_n, row_p = columns(cell, y_n, y_p)
    units.cover(cell, list(row_n.values()))
    units.cover(cell, list(row_p.values()))
    vss_tap = strip_under(cell, "p", list(row_n.values()), y_n)
    wire_logic(cell, router, row_n, vss_tap, 0)

    # plate switches on the pfet row's line: the pfets in its well, then the nfets on their own tap
    x_switches = units.snap(max(unit.bbox[2] for unit in list(row_n.values()) + list(row_p.values())) + 1.0)
    switch_p = switches(cell, P, x_switches, y_p, SWITCHES_P)
    x_switches_n = units.snap(max(unit.diffusion.x1 for unit in switch_p.values()) + WELL_GAP)
    switch_n = switches(cell, N, x_switches_n, y_p, SWITCHES_N)
    units.cover(cell, list(switch_p.values()))
    units.cover(cell, list(switch_n.values()))
    row_p_all = list(row_p.values()) + list(switch_p.values())
    vdd_tap = strip_under(cell, "n", row_p_all, y_p)
    well_over(cell, row_p_all, vdd_tap)
    vss_switch_tap = strip_under(cell, "p", list(switch_n.values()), y_p)
    wire_logic(cell, router, row_p, vdd_tap, 1)
    for placed, entries in ((switch_p, SWITCHES_P), (switch_n, SWITCHES_N)):
        for name, gate, source in entries:
            unit = placed[name]
            router.pin(gate, unit.gate, "c1", gate_x(cell, unit))
            router.pin(source, unit.source, "c1", source_right(cell, unit))

    # Cinj right of the switches, the plate on m3 from the switch drains into its bottom plate
    x_last = max(unit.bbox[2] for unit in switch_n.values())
    x_mim = units.snap(x_last + MIM_GAP + 0.14)
    cinj = units.mim(cell, CINJ_SIDE, CINJ_SIDE, x=x_mim, y=y_p)
    switch_all = list(switch_p.values()) + list(switch_n.values())
    y_plate = switch_all[0].drain.cy
    for unit in switch_all:
        units.via(cell, "m2", "m3", drain_x(unit), y_plate)
    units.wire(cell, "m3", [(drain_x(switch_all[0]), y_plate), (x_mim, y_plate)], 0.4)

    # outline
    x_vdd = -1.0
    x_left_drops = [units.snap(x_vdd - 1.0 - k * 2.0) for k in range(len(DROPS_LEFT))]
    x_right_drops = [units.snap(x_last + 1.0 + k * 1.0) for k in range(len(DROPS_RIGHT))]
    x_vss = units.snap(x_right_drops[-1] + 1.2)
    x_right = units.snap(cinj.top.x1 + 0.5)
    y_bottom = units.snap(vss_tap.y0 - 0.2 - RAIL)

    # the bottom pins leave on m3
    drops = list(zip(DROPS_LEFT, x_left_drops)) + list(zip(DROPS_RIGHT, x_right_drops))
    for net, x in drops:
        router.extend("c1", net, x)
    router.draw()
    pins_down(cell, router, drops, y_bottom)

    # IN on m4 at the right edge, straight off the top plate
    y_in = cinj.top.cy
    units.pad(cell, "m4", cinj.top.x1 - 0.3, y_in - PAD / 2, x_right, y_in + PAD / 2, "IN")

    # VSS: the logic's tap down to the rail along the bottom, the switches' tap down the right
    units.rect(cell, "m1", vss_tap.x0, y_bottom + RAIL - 0.05, vss_tap.x1, vss_tap.y0 + 0.05)
    units.wire(cell, "m1", [(vss_switch_tap.x1 - 0.2, vss_switch_tap.cy), (x_vss, vss_switch_tap.cy)], 0.3)
    units.wire(cell, "m1", [(x_vss, vss_switch_tap.cy), (x_vss, y_bottom + RAIL / 2)], 0.6)
    units.pad(cell, "m1", vss_tap.x0, y_bottom, x_vss + 0.3, y_bottom + RAIL, "VSS")

    # VDD: the pfet row's tap down the left side to the bottom edge
    units.wire(cell, "m1", [(vdd_tap.x0 + 0.2, vdd_tap.cy), (x_vdd, vdd_tap.cy)], 0.3)
    units.wire(cell, "m1", [(x_vdd, vdd_tap.cy), (x_vdd, y_bottom + RAIL)], 0.6)
    units.pad(cell, "m1", x_vdd - 0.3, y_bottom, x_vdd + 0.3, y_bottom + RAIL, "VDD")
    return cell
