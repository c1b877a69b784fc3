import klayout.db as db
import pytest

from layout import markers

DBU = 0.001


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def resistor(layout, name, width, length):
    cell = layout.create_cell(name)
    half = width / 2
    cell.shapes(layout.layer(*markers.POLYRES)).insert(box(-half, -length / 2, half, length / 2))
    poly = layout.layer(*markers.POLY)
    cell.shapes(poly).insert(box(-half, length / 2, half, length / 2 + 0.43))
    cell.shapes(poly).insert(box(-half, -length / 2 - 0.43, half, -length / 2))
    return cell


def chip(tmp_path, extra=None):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for name, width, length, x in [("rppd_Z2F449", 1.0, 10.0, 0.0), ("rhigh_DL93V7", 0.5, 60.0, 6.0)]:
        cell = resistor(layout, name, width, length)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(x / DBU), 0)))
    if extra:
        extra(layout, top)
    path = tmp_path / "in.gds"
    layout.write(str(path))
    return path


def region(layout, name, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(name).shapes(index))


def marked(tmp_path, extra=None):
    target = tmp_path / "out.gds"
    assert markers.main([str(chip(tmp_path, extra)), str(target)]) == 0
    layout = db.Layout()
    layout.read(str(target))
    return layout


def test_rppd_gets_extblock_only(tmp_path):
    layout = marked(tmp_path)
    extblock = region(layout, "rppd_Z2F449", markers.EXTBLOCK)
    assert extblock.is_box()
    assert extblock.bbox() == box(-0.68, -5.61, 0.68, 5.61)
    assert region(layout, "rppd_Z2F449", markers.NSD).is_empty()


def test_rhigh_gets_extblock_and_nsd(tmp_path):
    layout = marked(tmp_path)
    for pair in (markers.EXTBLOCK, markers.NSD):
        shapes = region(layout, "rhigh_DL93V7", pair)
        assert shapes.is_box()
        assert shapes.bbox() == box(-0.43, -30.61, 0.43, 30.61)


def test_top_cell_is_untouched(tmp_path):
    layout = marked(tmp_path)
    assert region(layout, "top", markers.EXTBLOCK).is_empty()
    assert region(layout, "top", markers.NSD).is_empty()


def test_foreign_resistor_refused(tmp_path):
    def foreign(layout, top):
        resistor(layout, "rsil_ABC123", 0.5, 5.0)

    target = tmp_path / "out.gds"
    assert markers.main([str(chip(tmp_path, foreign)), str(target)]) == 1
    assert not target.exists()


def test_body_missing_refused(tmp_path):
    def empty(layout, top):
        layout.create_cell("rppd_EMPTY1").shapes(layout.layer(*markers.POLY)).insert(box(0, 0, 1, 1))

    assert markers.main([str(chip(tmp_path, empty)), str(tmp_path / "out.gds")]) == 1


def test_head_missing_refused(tmp_path):
    def headless(layout, top):
        cell = layout.create_cell("rhigh_NOHEAD")
        cell.shapes(layout.layer(*markers.POLYRES)).insert(box(-0.25, -5, 0.25, 5))
        cell.shapes(layout.layer(*markers.POLY)).insert(box(-0.25, 5, 0.25, 5.43))

    with pytest.raises(markers.MarkerError, match="1 resistor bodies but 1 heads"):
        layout = db.Layout()
        layout.read(str(chip(tmp_path, headless)))
        markers.mark(layout)


def test_marked_twice_refused(tmp_path):
    once = tmp_path / "once.gds"
    assert markers.main([str(chip(tmp_path)), str(once)]) == 0
    assert markers.main([str(once), str(tmp_path / "twice.gds")]) == 1


def test_garbled_file_refused(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds")
    assert markers.main([str(source), str(tmp_path / "out.gds")]) == 1
