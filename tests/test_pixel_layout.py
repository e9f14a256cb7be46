import re
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import pixel as layout  # noqa: E402
from devices import LAYERS  # noqa: E402


@pytest.fixture(scope="module")
def drawn():
    pins = []
    cell = layout.pixel(pins)
    return cell, pins, cell.copy("flat").flatten()


def boxes(flat, name):
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == LAYERS[name]]


def test_shared_tracks_cross_the_cell(drawn):
    cell, pins, _ = drawn
    tracks = {name: box for name, layer, box in pins if layer == "m3"}
    assert set(tracks) == {name for name, _ in layout.SHARED}
    for x0, y0, x1, y1 in tracks.values():
        assert (y0, y1) == (0, layout.HEIGHT)
    assert tracks["vdd"][2] - tracks["vdd"][0] == pytest.approx(0.8)


def test_readout_ports_end_in_the_cell(drawn):
    _, pins, _ = drawn
    readout = {name: box for name, layer, box in pins if name in layout.READOUT}
    assert len(readout) == 18
    for x0, y0, x1, y1 in readout.values():
        assert x1 == pytest.approx(layout.WIDTH)
        assert 0 < y0 < y1 < layout.HEIGHT


def test_wells_keep_half_spacing_from_the_edges(drawn):
    _, _, flat = drawn
    margin = lambda box: min(box[0][0], box[0][1], layout.WIDTH - box[1][0], layout.HEIGHT - box[1][1])
    deep = [margin(box) for box in boxes(flat, "dnwell")]
    assert len(deep) == 3
    assert min(deep) >= 3.15 - 1e-6
    assert min(deep) == pytest.approx(3.15)     # pixel_core's deep n-well under the top edge
    assert min(margin(box) for box in boxes(flat, "nwell")) >= 2.25 - 1e-6


def test_column_labels_each_pixel(drawn):
    cell = layout.pixel_column3()
    texts = {label.text: label.origin for label in cell.labels}
    assert texts["sel3_1"][1] - texts["sel3_0"][1] == pytest.approx(layout.HEIGHT)
    assert texts["pd_2"][1] - texts["pd_0"][1] == pytest.approx(2 * layout.HEIGHT)
    assert "vbn" in texts and "vbn_0" not in texts and "sel3" not in texts


def test_lef_size_and_pins(drawn):
    cell, pins, _ = drawn
    text = layout.lef(cell, pins)
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    assert (width, height) == pytest.approx((layout.WIDTH, layout.HEIGHT))
    assert text.count("  PIN ") == 34
    assert re.search(r"PIN vdd\s+DIRECTION INOUT ;\s+USE POWER ;", text)
    assert "CLASS BLOCK" in text and "  OBS" in text

    # the tracks are pins, so no obstruction on metal 3 runs from edge to edge
    obstructions = text[text.index("  OBS"):]
    metal3 = obstructions[obstructions.index("LAYER met3"):obstructions.index("LAYER met4")]
    spans = [list(map(float, line.split()[1:-1]))[1::2] for line in metal3.splitlines() if "POLYGON" in line]
    assert spans and not any(min(ys) == 0 and max(ys) == pytest.approx(layout.HEIGHT) for ys in spans)


def test_missing_port_fails():
    block = gdstk.Cell("empty")
    with pytest.raises(KeyError):
        layout.port(block, "vdd")
    block.add(gdstk.Label("vdd", (5, 5), layer=69, texttype=5))
    with pytest.raises(KeyError):
        layout.port(block, "vdd")
