import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import column_bias as layout  # noqa: E402
from devices import LAYERS  # noqa: E402


@pytest.fixture(scope="module")
def flat():
    return layout.column_bias().copy("flat").flatten()


def boxes(flat, name):
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == LAYERS[name]]


def overlap(first, second):
    (ax0, ay0), (ax1, ay1) = first
    (bx0, by0), (bx1, by1) = second
    return max(min(ax1, bx1) - max(ax0, bx0), 0) * max(min(ay1, by1) - max(ay0, by0), 0)


def names(band):
    """Device names of a band in order, dummies as 'dummy' and taps and wells left out."""
    listed = []
    for item in band:
        if item == layout.GND_DUMMY or item == layout.VDD_DUMMY:
            listed.append("dummy")
        elif isinstance(item, tuple) and item[0] == "up":
            listed.append(item[1])
        elif isinstance(item, tuple) and len(item) == 7 and item[0].startswith("X"):
            listed.append(item[0])
    return listed


def neighbours(band, first, second, within=1):
    order = names(band)
    return abs(order.index(first) - order.index(second)) <= within


# BETA MULTIPLIER
def test_beta_multiplier_units_interdigitated_between_dummies():
    order = names(layout.BAND_A)
    start = order.index("XM2A")
    assert order[start - 1:start + 6] == ["dummy", "XM2A", "XM2B", "XM1", "XM2C", "XM2D", "dummy"]
    sizes = {item[1:3] for item in layout.BAND_A if isinstance(item, tuple) and item[0] in ("XM1", "XM2A", "XM2D")}
    assert sizes == {(8, 2)}


# TRIM LEGS
def test_trim_bits_share_one_centre():
    legs = layout.LEGS
    centre = (len(legs) - 1) / 2
    counts = {net: legs.count(net) for net in set(legs)}
    assert counts == {"pb": 18, "gl3": 8, "gl2": 4, "gl1": 2, "gl0": 1}
    for net in counts:
        places = [index for index, leg in enumerate(legs) if leg == net]
        assert sum(places) / len(places) == pytest.approx(centre)


def test_unequal_spread_is_caught():
    legs = ["gl3"] * 8 + ["pb"] * 18 + ["gl2"] * 4 + ["gl1"] * 2 + ["gl0"]
    places = [index for index, leg in enumerate(legs) if leg == "gl3"]
    assert sum(places) / len(places) != pytest.approx((len(legs) - 1) / 2)


# REPLICAS
def test_replicas_beside_what_they_copy():
    assert neighbours(layout.BAND_B, "XPD", "XPC1")
    assert neighbours(layout.BAND_B, "XCF", "XKF")
    assert neighbours(layout.BAND_A, "XCB", "XKG") and neighbours(layout.BAND_A, "XKG", "XGS")
    assert neighbours(layout.BAND_A, "XSE", "XSU") and neighbours(layout.BAND_A, "XSU", "XSD")
    assert neighbours(layout.BAND_A, "XPR", "XPF")
    assert neighbours(layout.BAND_A, "XDB", "XKB1") and neighbours(layout.BAND_A, "XDC", "XKC1")


# P-WELLS
def test_pseudo_resistors_in_their_own_p_wells():
    holes, body = {}, None
    for item in layout.BAND_C:
        if isinstance(item, tuple) and item[0] == "hole":
            body = item[1]
        elif isinstance(item, tuple) and item[0] == "endhole":
            body = None
        elif body and isinstance(item, tuple):
            holes.setdefault(body, []).append(item[1] if item[0] == "up" else item[0])
    assert holes == {"g": ["XFD", "XFR", "XFS"], "pb": ["XOD", "XOR", "XOS"], "a": ["XCR"]}


# MIMS OVER DEVICES
def test_large_mims_sit_over_devices(flat):
    devices = boxes(flat, "diff") + boxes(flat, "poly")
    large = [box for box in boxes(flat, "capm") if box[1][0] - box[0][0] >= 11]
    assert len(large) == 16
    for box in large:
        assert sum(overlap(box, device) for device in devices) > 5


# BOUNDARY
def test_wells_keep_half_spacing_from_the_boundary(flat):
    (bx0, by0), (bx1, by1) = boxes(flat, "boundary")[0]
    for name, margin in (("dnwell", 3.15), ("nwell", 2.25)):
        for (x0, y0), (x1, y1) in boxes(flat, name):
            assert min(x0 - bx0, y0 - by0, bx1 - x1, by1 - y1) >= margin - 1e-6
