import importlib.util
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
PORTS = ("top_p top_n mid_p mid_n bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 "
         "bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 term_p term_n vss").split()


@pytest.fixture(scope="module")
def cdac():
    spec = importlib.util.spec_from_file_location("cdac_layout", ROOT / "layout" / "cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def positions(cdac):
    found = defaultdict(set)
    for (column, row), (side, node, bit) in cdac.placement().items():
        found[(side, node)].add((column, row))
        found[(side, bit)].add((column, row))
    return found


def reflected(cells):
    return {(7 - column, 7 - row) for column, row in cells}


# floor plan

def test_column_plan(cdac):
    found = positions(cdac)
    columns = {group: sorted({column for column, _ in found[group]}) for group in
               [("p", "top"), ("n", "top"), ("n", "mid"), ("p", "mid")]}
    assert columns == {("p", "top"): [0, 7], ("n", "top"): [1, 6], ("n", "mid"): [2, 5], ("p", "mid"): [3, 4]}


def test_unit_counts(cdac):
    found = positions(cdac)
    for side in ("p", "n"):
        counts = {bit: len(found[(side, bit)]) for bit in ("7", "6", "5", "4", "term", "3", "2", "1", "0", "bridge")}
        assert counts == {"7": 8, "6": 4, "5": 2, "4": 1, "term": 1, "3": 8, "2": 4, "1": 2, "0": 1, "bridge": 1}
    assert len(cdac.placement()) == 64


def test_every_group_maps_onto_itself(cdac):
    found = positions(cdac)
    for group in [("p", "top"), ("n", "top"), ("n", "mid"), ("p", "mid")]:
        assert reflected(found[group]) == found[group]


@pytest.mark.parametrize("bit", ["7", "6", "5", "3", "2", "1"])
def test_every_bit_of_two_or_more_units_is_point_symmetric(cdac, bit):
    found = positions(cdac)
    for side in ("p", "n"):
        assert reflected(found[(side, bit)]) == found[(side, bit)]


@pytest.mark.parametrize("bit", ["4", "0", "term", "bridge"])
def test_single_units_sit_in_the_middle_rows_beside_their_other_side(cdac, bit):
    found = positions(cdac)
    [(p_column, p_row)] = found[("p", bit)]
    [(n_column, n_row)] = found[("n", bit)]
    assert 2 <= p_row <= 5 and p_row == n_row
    assert abs(p_column - n_column) == 1


# drawing

@pytest.fixture(scope="module")
def drawn(cdac):
    return cdac.build(12, 2).cells[0]


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def inside(inner, outer, margin):
    (x0, y0), (x1, y1) = inner
    (u0, v0), (u1, v1) = outer
    return min(x0 - u0, y0 - v0, u1 - x1, v1 - y1) >= margin - 1e-9


def test_hundred_identical_units(cdac, drawn):
    mims = shapes(drawn, cdac.MIM)
    assert len(mims) == 100
    assert all((x1 - x0, y1 - y0) == pytest.approx((5.0, 5.0)) for (x0, y0), (x1, y1) in mims)
    vias = shapes(drawn, cdac.VMIM)
    for (x0, y0), (x1, y1) in mims:
        inside = [via for via in vias if x0 <= via[0][0] and via[1][0] <= x1 and y0 <= via[0][1] and via[1][1] <= y1]
        assert len(inside) == 16


def test_every_port_is_labelled_on_metal(cdac, drawn):
    labels = defaultdict(set)
    for text in drawn.labels:
        labels[text.text].add(text.layer)
    assert sorted(labels) == sorted(PORTS)
    metals = {cdac.METAL4[0], cdac.METAL5[0], cdac.TOPMETAL1[0], cdac.TOPMETAL2[0]}
    assert all(layers <= metals for layers in labels.values())


def test_trims_change_only_the_combs(cdac):
    fewer = cdac.build(4, 0).cells[0]
    more = cdac.build(12, 2).cells[0]
    # two combs each: 16 more Cc lines, and five vss lines where there were none
    assert len(shapes(more, cdac.METAL5)) - len(shapes(fewer, cdac.METAL5)) == 2 * 16 + 2 * 5
    assert shapes(more, cdac.MIM) == shapes(fewer, cdac.MIM)


def test_substrate_taps_ring_the_array(cdac, drawn):
    taps = shapes(drawn, cdac.ACTIV)
    assert len(taps) == 4
    left, bottom = min(x0 for (x0, _), _ in taps), min(y0 for (_, y0), _ in taps)
    right, top = max(x1 for _, (x1, _) in taps), max(y1 for _, (_, y1) in taps)
    for (x0, y0), (x1, y1) in shapes(drawn, cdac.MIM):
        assert left < x0 and x1 < right and bottom < y0 and y1 < top

    implants = shapes(drawn, cdac.PSD)
    assert all(any(inside(tap, implant, 0.03) for implant in implants) for tap in taps)
    contacts = shapes(drawn, cdac.CONT)
    assert len(contacts) > 1000
    assert all(any(inside(contact, tap, 0.07) for tap in taps) for contact in contacts)
    assert len(shapes(drawn, cdac.VIA1)) == len(shapes(drawn, cdac.VIA2)) > 0
