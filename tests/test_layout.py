"""Block layouts: every port reachable, and the row helpers' checks."""
import sys

import gdstk
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402
import rows  # noqa: E402

PORTS = {
    "lintrel_csa": {"IN", "OUT1", "VKRUM", "IBCSA", "IFF", "EN", "VDD", "VSS"},
    "lintrel_sf": {"OUT1", "OUTSF", "IBSF", "EN", "VDD", "VSS"},
    "lintrel_gain": {"OUTSF", "OUT2", "VREF", "VFB2", "IBGAIN", "EN", "VDD", "VSS"},
    "lintrel_replica": {"VREF", "VFB2", "IREP", "EN", "VDD", "VSS"},
    "lintrel_disc": {"OUT2", "VTH", "HIT", "IBDISC", "TRA", "TRB", "MASK", "EN", "VDD", "VSS"},
    "lintrel_tdac": {"TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "ITRIM", "TRA", "TRB", "EN", "VDD", "VSS"},
    "lintrel_inj": {"IN", "CAL", "CALREST", "INJEN", "EN", "VDD", "VSS"},
}

# side of the outline that each port of the two edge-pinned blocks must touch
SIDES = {
    "lintrel_sf": {"OUT1": "left", "OUTSF": "right", "IBSF": "bottom", "EN": "bottom",
                   "VSS": "bottom", "VDD": "top"},
    "lintrel_replica": {"VREF": "right", "VFB2": "right", "IREP": "bottom", "EN": "bottom",
                        "VSS": "bottom", "VDD": "top"},
}


@pytest.fixture(scope="module")
def blocks():
    drawn = {}
    for name in sorted(PORTS):
        print(f"drawing {name}")
        drawn[name] = draw.draw_block(name)
    return drawn


def pin_shapes(cell):
    """Pin-purpose rectangles with the label that sits inside each."""
    shapes = {}
    for label in cell.labels:
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == (label.layer, label.texttype) and polygon.contain(label.origin):
                shapes[label.text] = polygon.bounding_box()
    return shapes


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_port_is_labelled_on_metal(blocks, name):
    block = blocks[name]
    assert {label.text for label in block.labels} == PORTS[name]
    for label in block.labels:
        drawn = [polygon for polygon in block.polygons
                 if polygon.layer == label.layer and polygon.datatype == 20 and polygon.contain(label.origin)]
        assert drawn, f"{name}: {label.text} is on no drawn metal"


@pytest.mark.parametrize("name", sorted(SIDES))
def test_edge_ports_touch_their_side(blocks, name):
    block = blocks[name]
    (x0, y0), (x1, y1) = block.bounding_box()
    shapes = pin_shapes(block)
    assert set(shapes) == set(SIDES[name])
    for port, ((a, b), (c, d)) in shapes.items():
        side = SIDES[name][port]
        assert {"left": a - x0, "right": x1 - c, "bottom": b - y0, "top": y1 - d}[side] < 1e-6, \
            f"{name}: {port} is not on the {side} edge"
        assert min(c - a, d - b) >= 0.5 - 1e-6, f"{name}: {port}'s pin is under 0.5 um"


@pytest.mark.parametrize("name", sorted(SIDES))
def test_no_metal4_away_from_the_capacitors(blocks, name):
    cell = blocks[name]
    metal4 = [p for p in cell.polygons if (p.layer, p.datatype) == (71, 20)]
    capm = [p for p in cell.polygons if (p.layer, p.datatype) == (89, 44)]
    # the top plate's stub to its track leaves the capm by the 1.34 um rule and a pad
    grown = gdstk.offset(capm, 2.0, use_union=True) if capm else []
    assert not gdstk.boolean(metal4, grown, "not"), f"{name}: met4 away from its MIM unit"


def test_stub_check_refuses_two_nets_side_by_side():
    with pytest.raises(RuntimeError):
        rows.check_stubs([("a", 1.0, 0.0, 5.0), ("b", 1.3, 2.0, 6.0)])
    rows.check_stubs([("a", 1.0, 0.0, 5.0), ("a", 1.3, 2.0, 6.0), ("b", 3.0, 0.0, 5.0)])
