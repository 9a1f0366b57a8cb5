from pathlib import Path

import klayout.db as db
import pytest

from cahtune.layout import cover, gds

ROOT = Path(__file__).resolve().parent.parent
METAL5, TOPMETAL1 = (67, 0), (126, 0)
MIM_BOUNDARY = (36, 4)


def layout_with(top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(top)


def paint(layout, cell, pair, x1, y1, x2, y2):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))


def write(layout, path):
    layout.write(str(path))
    return path


def run(argv, capsys):
    status = cover.main([str(word) for word in argv])
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


# reading the GDS

def test_overlapping_mim_is_counted_once(tmp_path):
    layout, top = layout_with()
    paint(layout, top, cover.MIM, 0, 0, 10, 10)
    paint(layout, top, cover.MIM, 5, 5, 15, 15)
    figures = cover.measure_file(write(layout, tmp_path / "overlap.gds"), "top")
    assert (figures.width, figures.height, figures.area) == pytest.approx((15, 15, 225))
    assert figures.mim == pytest.approx(175)
    assert figures.cover == pytest.approx(175 / 225)


def test_instances_and_arrays_are_flattened(tmp_path):
    layout, top = layout_with()
    unit = layout.create_cell("unit")
    paint(layout, unit, cover.MIM, 0, 0, 12, 12)
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(0, 0), db.DVector(14, 0), db.DVector(0, 14), 3, 2))
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(60, 0))))
    figures = cover.measure_file(write(layout, tmp_path / "array.gds"), "top")
    assert (figures.width, figures.height) == pytest.approx((60, 26))
    assert figures.mim == pytest.approx(7 * 144)


@pytest.mark.parametrize("left, right, mim", [(TOPMETAL1, cover.MIM, 290), (cover.MIM, TOPMETAL1, 126)])
def test_box_reaches_the_outermost_shape_of_any_layer(tmp_path, left, right, mim):
    layout, top = layout_with()
    paint(layout, top, cover.MIM, 10, 10, 20, 20)
    paint(layout, top, left, -3, 12, 15, 14)
    paint(layout, top, right, 15, 5, 27, 25)
    figures = cover.measure_file(write(layout, tmp_path / "layers.gds"), "top")
    assert (figures.width, figures.height) == pytest.approx((30, 20))
    assert figures.mim == pytest.approx(mim)


def test_labels_do_not_widen_the_box(tmp_path):
    layout, top = layout_with()
    paint(layout, top, cover.MIM, 0, 0, 10, 10)
    top.shapes(layout.layer(*TOPMETAL1)).insert(db.DText("RFP", db.DTrans(db.DVector(50, 50))))
    figures = cover.measure_file(write(layout, tmp_path / "label.gds"), "top")
    assert (figures.width, figures.height) == pytest.approx((10, 10))


def test_other_mim_datatypes_are_not_mim(tmp_path):
    layout, top = layout_with()
    paint(layout, top, cover.MIM, 0, 0, 10, 10)
    paint(layout, top, MIM_BOUNDARY, 0, 0, 20, 20)
    figures = cover.measure_file(write(layout, tmp_path / "boundary.gds"), "top")
    assert figures.mim == pytest.approx(100)
    assert figures.area == pytest.approx(400)


# the cover against a least figure

def cover_of(tmp_path, mim_width):
    layout, top = layout_with()
    paint(layout, top, METAL5, 0, 0, 100, 100)
    paint(layout, top, cover.MIM, 0, 0, mim_width, 100)
    return write(layout, tmp_path / f"cover_{mim_width}.gds")


@pytest.mark.parametrize("mim_width, status", [(59.999, 1), (60.0, 0), (60.001, 0)])
def test_least_cover_is_held_to_the_nanometre(tmp_path, capsys, mim_width, status):
    path = cover_of(tmp_path, mim_width)
    result, printed = run([path, "top", "--min-cover", "0.6"], capsys)
    assert result == status
    assert float(printed["mim_cover"]) == pytest.approx(mim_width / 100, abs=1e-7)
    assert (float(printed["mim_cover"]) < 0.6) == (status == 1)


@pytest.mark.parametrize("value", ["nan", "0", "60", "-0.6", "sixty"])
def test_least_cover_out_of_range_fails(tmp_path, value):
    with pytest.raises(SystemExit) as stop:
        cover.main([str(cover_of(tmp_path, 35)), "top", "--min-cover", value])
    assert stop.value.code == 2


def test_command_prints_the_four_figures(tmp_path, capsys):
    path = cover_of(tmp_path, 35)
    status, printed = run([path, "top"], capsys)
    assert status == 0
    assert printed == {"bbox_um": "100.000 x 100.000", "area_um2": "10000.000", "mim_um2": "3500.000",
                       "mim_cover": "0.350000"}


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(gds.GdsError, match="no such file"):
        cover.measure_file(tmp_path / "absent.gds", "top")
    status, printed = run([tmp_path / "absent.gds", "top"], capsys)
    assert status == 2 and not printed


@pytest.mark.parametrize("contents", [b"| bounding box | 454.04 x 188.8 um |\n", b"\x00\x06\x00\x02" + b"\xff" * 64])
def test_garbled_file_fails(tmp_path, capsys, contents):
    path = tmp_path / "garbled.gds"
    path.write_bytes(contents)
    with pytest.raises(gds.GdsError):
        cover.measure_file(path, "top")
    status, printed = run([path, "top"], capsys)
    assert status == 2 and not printed


def test_cut_file_fails(tmp_path):
    whole = cover_of(tmp_path, 35).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(gds.GdsError):
        cover.measure_file(path, "top")


def test_absent_top_cell_fails(tmp_path, capsys):
    path = cover_of(tmp_path, 35)
    with pytest.raises(gds.GdsError, match="no cell tunebank"):
        cover.measure_file(path, "tunebank")
    status, printed = run([path, "tunebank"], capsys)
    assert status == 2 and not printed


def test_cell_below_the_top_fails(tmp_path):
    layout, top = layout_with()
    unit = layout.create_cell("unit")
    paint(layout, unit, cover.MIM, 0, 0, 12, 12)
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))
    with pytest.raises(gds.GdsError, match="not a top cell"):
        cover.measure_file(write(layout, tmp_path / "child.gds"), "unit")


def test_top_cell_without_mim_fails(tmp_path, capsys):
    layout, top = layout_with()
    paint(layout, top, METAL5, 0, 0, 100, 100)
    paint(layout, top, MIM_BOUNDARY, 0, 0, 100, 100)
    other = layout.create_cell("other")
    paint(layout, other, cover.MIM, 0, 0, 12, 12)
    path = write(layout, tmp_path / "nomim.gds")
    with pytest.raises(gds.GdsError, match="no MIM"):
        cover.measure_file(path, "top")
    status, printed = run([path, "top"], capsys)
    assert status == 2 and not printed
    assert cover.measure_file(path, "other").mim == pytest.approx(144)


# figures of the document

FLOORPLAN = """# tunebank

## Floorplan

The block is drawn from left to right.

| figure | value |
|---|---|
| bounding box | 454.04 x 188.8 um |
| MIM | 30,240 um² (35 %) |

## Sign-off figures

| figure | value |
|---|---|
| bounding box | 1 x 1 um |
"""


def document(tmp_path, text):
    path = tmp_path / "tunebank.md"
    path.write_text(text)
    return path


def test_document_figures_are_read_from_the_floorplan(tmp_path):
    figures = cover.documented(document(tmp_path, FLOORPLAN))
    assert figures == cover.Documented(454.04, 188.8, 30240, 35)
    ascii_unit = FLOORPLAN.replace("um²", "um2")
    assert cover.documented(document(tmp_path, ascii_unit)) == figures


@pytest.mark.parametrize("text, message", [
    (FLOORPLAN.replace("| MIM |", "| MIM cover |"), "no row MIM"),
    (FLOORPLAN.replace("## Floorplan", "## Plan"), "no section Floorplan"),
    (FLOORPLAN.replace("454.04 x", "454.04 by"), "does not read as a figure"),
    (FLOORPLAN.replace("30,240", "30,24,0"), "does not read as a figure"),
    (FLOORPLAN.replace("| MIM |", "| bounding box | 1 x 1 um |\n| MIM |"), "given twice"),
    (FLOORPLAN.replace("(35 %)", "(36 %)"), "does not agree"),
    (FLOORPLAN.replace("(35 %)", "(34 %)"), "does not agree"),
])
def test_garbled_document_fails(tmp_path, text, message):
    with pytest.raises(cover.FigureError, match=message):
        cover.documented(document(tmp_path, text))


def test_missing_document_fails(tmp_path):
    with pytest.raises(cover.FigureError, match="no such file"):
        cover.documented(tmp_path / "absent.md")


GIVEN = cover.Documented(454.04, 188.8, 30240, 35)


@pytest.mark.parametrize("shift", [-1, 1])
def test_figures_within_tolerance_agree(shift):
    measured = cover.Cover(454.04 + shift * 0.009, 188.8 - shift * 0.009, 0, 30240 + shift * 0.99)
    assert cover.disagreements(measured, GIVEN) == []


@pytest.mark.parametrize("shift", [-1, 1])
@pytest.mark.parametrize("name, change", [
    ("width", dict(width=0.011)), ("height", dict(height=0.011)), ("MIM", dict(mim=1.01))])
def test_figures_just_past_tolerance_disagree(shift, name, change):
    values = dict(width=454.04, height=188.8, area=0, mim=30240)
    for key, step in change.items():
        values[key] += shift * step
    lines = cover.disagreements(cover.Cover(**values), GIVEN)
    assert len(lines) == 1 and lines[0].startswith(f"{name} is")


def test_unreadable_figure_disagrees():
    assert len(cover.disagreements(cover.Cover(float("nan"), 188.8, 0, 30240), GIVEN)) == 1


# the built block against its document

def test_tunebank_layout_matches_its_document():
    path = ROOT / "build" / "gds" / "tunebank.gds"
    assert path.is_file(), f"{path} is missing; make layout builds it"
    figures = cover.measure_file(path, "tunebank")
    given = cover.documented(ROOT / "doc" / "tunebank.md")
    assert cover.disagreements(figures, given) == []
