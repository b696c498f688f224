# ---------------------------------------------------------------------------
# test_nets.py  labelled nets of a drawn cell
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from pindo import tech
from pindo.layout import nets
from pindo.layout.builder import box


def layout_with(shapes, texts=()):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("sample")
    for layer, corners in shapes:
        cell.shapes(layout.layer(*layer)).insert(box(*corners))
    for layer, name, x, y in texts:
        cell.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(round(x * 1000), round(y * 1000))))
    return layout, cell


# Metal1 pad, Via1 and a Metal2 jumper to a second pad
JUMPER = [
    (tech.METAL1, (0.0, 0.0, 0.3, 0.3)),
    (tech.VIA1,   (0.05, 0.05, 0.24, 0.24)),
    (tech.METAL2, (0.0, 0.0, 2.0, 0.3)),
    (tech.VIA1,   (1.75, 0.05, 1.94, 0.24)),
    (tech.METAL1, (1.7, 0.0, 2.0, 0.3)),
]


def test_jumper_joins_both_pads():
    layout, cell = layout_with(JUMPER, [(tech.METAL1_PIN, "A", 0.15, 0.15)])
    found = nets.extract(layout, cell)
    assert found.labelled() == ["A"]
    assert found.net("A")["metal1"].count() == 2
    assert found.net("A")["via1"].count() == 2


def test_channel_splits_diffusion():
    # one Activ island under a gate: source and drain are two nets
    shapes = [
        (tech.ACTIV,   (0.0, 0.0, 1.0, 0.4)),
        (tech.GATPOLY, (0.435, -0.2, 0.565, 0.6)),
        (tech.CONT,    (0.07, 0.12, 0.23, 0.28)),
        (tech.METAL1,  (0.0, 0.07, 0.3, 0.33)),
        (tech.CONT,    (0.77, 0.12, 0.93, 0.28)),
        (tech.METAL1,  (0.7, 0.07, 1.0, 0.33)),
    ]
    texts = [(tech.METAL1_TEXT, "dyn", 0.15, 0.2), (tech.METAL1_PIN, "VSS", 0.85, 0.2)]
    found = nets.extract(*layout_with(shapes, texts))
    assert found.labelled() == ["VSS", "dyn"]
    assert found.net("dyn")["diffusion"].count() == 1


def test_owner_of_a_shape():
    found = nets.extract(*layout_with(JUMPER, [(tech.METAL1_PIN, "A", 0.15, 0.15)]))
    assert found.owner("metal2", db.Polygon(box(1.0, 0.1, 1.1, 0.2))) == ["A"]
    assert found.owner("metal2", db.Polygon(box(3.0, 0.1, 3.1, 0.2))) == []


def test_shorted_labels_fail():
    texts = [(tech.METAL1_PIN, "A", 0.15, 0.15), (tech.METAL1_PIN, "B", 1.85, 0.15)]
    with pytest.raises(nets.NetError, match="shorted"):
        nets.extract(*layout_with(JUMPER, texts))


def test_label_on_two_nets_fails():
    shapes = [(tech.METAL1, (0.0, 0.0, 0.3, 0.3)), (tech.METAL1, (1.0, 0.0, 1.3, 0.3))]
    texts = [(tech.METAL1_PIN, "A", 0.15, 0.15), (tech.METAL1_PIN, "A", 1.15, 0.15)]
    with pytest.raises(nets.NetError, match="two unconnected nets"):
        nets.extract(*layout_with(shapes, texts))


def test_unknown_net_fails():
    found = nets.extract(*layout_with(JUMPER, [(tech.METAL1_PIN, "A", 0.15, 0.15)]))
    with pytest.raises(nets.NetError, match="no net labelled dyn"):
        found.net("dyn")


def test_join_makes_one_net_of_a_label():
    shapes = [(tech.METAL1, (0.0, 0.0, 0.3, 0.3)), (tech.METAL1, (1.0, 0.0, 1.3, 0.3))]
    texts = [(tech.METAL1_PIN, "A", 0.15, 0.15), (tech.METAL1_PIN, "A", 1.15, 0.15)]
    found = nets.extract(*layout_with(shapes, texts), join=True)
    assert found.labelled() == ["A"]
    assert found.net("A")["metal1"].count() == 2


# pin B between A's pads, reaching up to the jumper's lower edge plus rise
def crossed(rise):
    shapes = JUMPER + [(tech.METAL1,     (0.8, -1.0, 1.1, rise)),
                       (tech.METAL1_PIN, (0.8, -1.0, 1.1, rise))]
    texts = [(tech.METAL1_PIN, "A", 0.15, 0.15), (tech.METAL1_PIN, "B", 0.95, -0.5)]
    layout, cell = layout_with(shapes, texts)
    pins = db.Region()
    pins.insert(cell.begin_shapes_rec(layout.find_layer(*tech.METAL1_PIN)))
    return nets.extract(layout, cell), pins


def test_pin_under_foreign_jumper():
    found, pins = crossed(0.005)
    assert nets.crossings(found, pins) == [("B", "A", box(0.8, 0.0, 1.1, 0.005))]


def test_pin_touching_foreign_jumper_is_clear():
    found, pins = crossed(0.0)
    assert nets.crossings(found, pins) == []


def test_own_jumper_is_no_crossing():
    layout, cell = layout_with(JUMPER + [(tech.METAL1_PIN, (0.0, 0.0, 0.3, 0.3))],
                               [(tech.METAL1_PIN, "A", 0.15, 0.15)])
    pins = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.METAL1_PIN)))
    assert nets.crossings(nets.extract(layout, cell), pins) == []


def test_pin_off_metal1_fails():
    found = nets.extract(*layout_with(JUMPER, [(tech.METAL1_PIN, "A", 0.15, 0.15)]))
    with pytest.raises(nets.NetError, match="pin shape at x 0.8 to 1.1, y 0 to 0.2 um lies on no Metal1"):
        nets.crossings(found, db.Region(box(0.8, 0.0, 1.1, 0.2)))


def test_pin_over_two_nets_fails():
    found, _ = crossed(0.0)
    with pytest.raises(nets.NetError, match="lies on the Metal1 of nets A and B"):
        nets.crossings(found, db.Region(box(0.2, -0.1, 0.9, 0.1)))


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(nets.NetError, match="cannot read"):
        nets.read(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(nets.NetError, match="cannot read"):
        nets.read(garbled)
