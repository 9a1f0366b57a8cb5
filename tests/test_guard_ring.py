import klayout.db as db
import pytest

from cahtune.checks import guard_ring
from cahtune.layout import gds, inv_buf, magic, nsw

LAYERS = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nwell": (31, 0)}
STEP = round(magic.GRID * 1000)


def paint(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))


def device(layout, name, gap=0, ring=True, kind="nmos", poly_across=False, side_in_well=False):
    """A 2 x 1 um gate area in a 0.5 um wide p+ ring, with an optional gap in nm through the right side.

    The right side is drawn as two boxes that meet at y = 500 nm, so a gap of 0 leaves the ring closed.
    """
    cell = layout.create_cell(name)
    paint(layout, cell, "activ", 0, 0, 2000, 1000)
    paint(layout, cell, "poly", 935, -1700 if poly_across else -300, 1065, 1300)
    if kind == "pmos":
        paint(layout, cell, "psd", -300, -300, 2300, 1300)
    if kind in ("pmos", "varactor"):
        paint(layout, cell, "nwell", -600, -600, 2600, 1600)
    if not ring:
        return cell

    for x1, y1, x2, y2 in [(-1500, -1500, 3500, -1000), (-1500, 2000, 3500, 2500), (-1500, -1000, -1000, 2000),
                           (3000, -1000, 3500, 500), (3000, 500 + gap, 3500, 2000)]:
        paint(layout, cell, "activ", x1, y1, x2, y2)
    for x1, y1, x2, y2 in [(-1600, -1600, 3600, -900), (-1600, 1900, 3600, 2600), (-1600, -900, -900, 1900),
                           (2900, -900, 3600, 1900)]:
        paint(layout, cell, "psd", x1, y1, x2, y2)
    if side_in_well:
        paint(layout, cell, "nwell", 2800, -1800, 3800, 2800)
    return cell


def wrapped(layout, name):
    """A branch-like cell holding an open switch as instance sw0, and a second gate area whose active is
    drawn as two halves in the instances h0 and h1."""
    cell = layout.create_cell(name)
    child = opened(layout, f"{name}_sw")
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 0))).set_property(guard_ring.NAME, "sw0")
    half = layout.create_cell(f"{name}_half")
    paint(layout, half, "activ", 0, 0, 1000, 1000)
    for index in range(2):
        instance = cell.insert(db.CellInstArray(half.cell_index(), db.Trans(1000 * index, 5000)))
        instance.set_property(guard_ring.NAME, f"h{index}")
    paint(layout, cell, "poly", 935, 4700, 1065, 6300)
    return cell


def write(path, placements):
    """A GDS with one top cell holding named instances: placements are (name, cell builder, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, build, x, y in placements:
        child = build(layout, f"{name}_cell")
        instance = top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))
        instance.set_property(guard_ring.NAME, name)
    layout.write(str(path))
    return path


def run(path, capsys):
    status = guard_ring.main([str(path)])
    return status, capsys.readouterr().out.splitlines()


def whole(layout, name):
    return device(layout, name)


def opened(layout, name):
    return device(layout, name, gap=STEP)


# rings on generated layouts

def test_whole_ring_passes(tmp_path, capsys):
    path = write(tmp_path / "whole.gds", [("sw0", whole, 0, 0)])
    assert guard_ring.check_file(path) == (1, [])
    assert run(path, capsys) == (0, ["guard rings: pass, 1 nmos region, all inside closed p+ rings"])


def test_gap_of_one_grid_step_fails(tmp_path, capsys):
    path = write(tmp_path / "gap.gds", [("sw0", opened, 0, 0)])
    count, outside = guard_ring.check_file(path)
    assert count == 1
    assert outside == [guard_ring.Device("top/sw0", "sw0_cell", 0.0, 0.0, 2.0, 1.0)]
    status, lines = run(path, capsys)
    assert status == 1
    assert lines == ["top/sw0 (sw0_cell): nmos active at 0.000, 0.000 um to 2.000, 1.000 um "
                     "is outside every closed p+ ring",
                     "guard rings: fail, 1 of 1 nmos region outside every closed p+ ring"]


def test_switch_without_ring_fails(tmp_path):
    path = write(tmp_path / "bare.gds", [("sw0", lambda layout, name: device(layout, name, ring=False), 0, 0)])
    assert [found.path for found in guard_ring.check_file(path)[1]] == ["top/sw0"]


def test_poly_across_the_ring_opens_it(tmp_path):
    path = write(tmp_path / "poly.gds", [("sw0", lambda layout, name: device(layout, name, poly_across=True), 0, 0)])
    assert [found.path for found in guard_ring.check_file(path)[1]] == ["top/sw0"]


def test_ring_closed_only_at_a_corner_point_fails(tmp_path):
    def pinched(layout, name):
        cell = device(layout, name, ring=False)
        for x1, y1, x2, y2 in [(-1500, -1500, 3000, -1000), (3000, -1000, 3500, 2500), (-1500, 2000, 3000, 2500),
                               (-1500, -1000, -1000, 2000)]:
            for layer in ("activ", "psd"):
                paint(layout, cell, layer, x1, y1, x2, y2)
        return cell

    path = write(tmp_path / "pinched.gds", [("sw0", pinched, 0, 0)])
    assert [found.path for found in guard_ring.check_file(path)[1]] == ["top/sw0"]


def test_ring_side_under_nwell_is_no_tap(tmp_path):
    path = write(tmp_path / "well.gds", [("sw0", lambda layout, name: device(layout, name, side_in_well=True), 0, 0)])
    assert [found.path for found in guard_ring.check_file(path)[1]] == ["top/sw0"]


@pytest.mark.parametrize("order", ["open first", "whole first"])
def test_one_open_ring_of_two_names_its_switch(tmp_path, order):
    placements = [("sw0", opened, 0, 0), ("sw1", whole, 8000, 0)]
    if order == "whole first":
        placements = [("sw0", whole, 0, 0), ("sw1", opened, 8000, 0)]
    path = write(tmp_path / "two.gds", placements)
    count, outside = guard_ring.check_file(path)
    expected = ("top/sw0", 0.0) if order == "open first" else ("top/sw1", 8.0)
    assert count == 2
    assert [(found.path, found.x1) for found in outside] == [expected]


def test_open_rings_are_listed_by_instance_path(tmp_path):
    path = write(tmp_path / "three.gds", [("sw2", opened, 0, 0), ("sw0", whole, 8000, 0), ("sw1", opened, 16000, 0)])
    assert [found.path for found in guard_ring.check_file(path)[1]] == ["top/sw1", "top/sw2"]


def test_array_elements_and_nested_cells_are_named(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    switch = opened(layout, "sw_cell")
    array = db.CellInstArray(switch.cell_index(), db.Trans(0, 0), db.Vector(8000, 0), db.Vector(0, 8000), 2, 1)
    top.insert(array).set_property(guard_ring.NAME, "row")
    branch = wrapped(layout, "branch")
    top.insert(db.CellInstArray(branch.cell_index(), db.Trans(0, 20000))).set_property(guard_ring.NAME, "b0")
    layout.write(str(tmp_path / "nested.gds"))
    count, outside = guard_ring.check_file(tmp_path / "nested.gds")
    assert count == 4
    assert [(found.path, found.cell, found.x1, found.y1) for found in outside] == [
        ("top/b0", "branch", 0.0, 25.0), ("top/b0/sw0", "branch_sw", 0.0, 20.0),
        ("top/row[0]", "sw_cell", 0.0, 0.0), ("top/row[1]", "sw_cell", 8.0, 0.0)]


def test_active_or_label_near_a_region_does_not_move_its_place(tmp_path):
    def bent(layout, name):
        cell = layout.create_cell(name)
        paint(layout, cell, "activ", 0, 0, 2000, 1000)
        paint(layout, cell, "activ", 0, 1000, 1000, 2000)
        paint(layout, cell, "poly", 935, -300, 1065, 1300)
        return cell

    path = write(tmp_path / "bent.gds", [("sw0", bent, 0, 0)])
    layout = gds.read(path)
    top = layout.top_cell()
    for layer in ("activ", "psd"):
        paint(layout, top, layer, 1500, 1500, 1900, 1900)
    top.shapes(layout.layer(*LAYERS["activ"])).insert(db.Text("S", db.Trans(500, 500)))
    layout.write(str(path))
    assert [found.path for found in guard_ring.check_file(path)[1]] == ["top/sw0"]


def test_n_diffusion_without_gate_is_not_an_nmos(tmp_path):
    def strap(layout, name):
        """n+ active with poly that ends on its edge and never crosses it"""
        cell = layout.create_cell(name)
        paint(layout, cell, "activ", 0, 0, 2000, 1000)
        paint(layout, cell, "poly", 935, 1000, 1065, 1300)
        return cell

    path = write(tmp_path / "strap.gds", [("sw0", whole, 0, 0), ("n0", strap, 8000, 0)])
    assert guard_ring.check_file(path) == (1, [])


@pytest.mark.parametrize("kind", ["pmos", "varactor"])
def test_gate_in_nwell_without_ring_is_not_an_nmos(tmp_path, capsys, kind):
    path = write(tmp_path / f"{kind}.gds", [("sw0", whole, 0, 0),
                                            ("p0", lambda layout, name: device(layout, name, ring=False, kind=kind),
                                             8000, 0)])
    assert guard_ring.check_file(path) == (1, [])
    assert run(path, capsys)[0] == 0


# files that cannot be checked

def test_gds_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(gds.GdsError, match="no top cell"):
        guard_ring.check_file(path)
    status, lines = run(path, capsys)
    assert status == 2 and lines[-1].startswith("guard rings: fail")


@pytest.mark.parametrize("placements", [[], [("p0", lambda layout, name: device(layout, name, kind="pmos"), 0, 0)]],
                         ids=["empty top cell", "pmos only"])
def test_gds_without_nmos_fails(tmp_path, placements):
    path = write(tmp_path / "no_nmos.gds", placements)
    with pytest.raises(gds.GdsError, match="no nmos"):
        guard_ring.check_file(path)


def test_missing_file_fails(tmp_path, capsys):
    status, lines = run(tmp_path / "nokit.gds", capsys)
    assert status == 2
    assert lines == [f"guard rings: fail, {tmp_path / 'nokit.gds'} not checked: {tmp_path / 'nokit.gds'}: no such file"]


def test_garbled_or_cut_file_fails(tmp_path, capsys):
    data = write(tmp_path / "whole.gds", [("sw0", whole, 0, 0)]).read_bytes()
    for name, body in [("cut", data[:len(data) // 2]), ("header", b"\x00\x03\x00\x02" + data[4:]),
                       ("text", b"DS 1 1 1;\n9 top;\nDF;\nE\n"), ("empty", b"")]:
        path = tmp_path / f"{name}.gds"
        path.write_bytes(body)
        with pytest.raises(gds.GdsError):
            gds.layers(path)
        assert run(path, capsys)[0] == 2, name


def test_layers_skip_labels(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    top.shapes(layout.layer(8, 25)).insert(db.Text("S", db.Trans(50, 50)))
    layout.write(str(tmp_path / "label.gds"))
    assert gds.layers(tmp_path / "label.gds") == {(8, 0)}


# cells drawn by Magic

def test_nsw_passes(tools, tmp_path, capsys):
    path = magic.run([nsw.build("nsw", fingers=20, width=5.0)], tmp_path)
    assert run(path, capsys) == (0, ["guard rings: pass, 1 nmos region, all inside closed p+ rings"])


def test_inv_buf_without_ring_fails(tools, tmp_path, capsys):
    path = magic.run(inv_buf.cells(), tmp_path)
    status, lines = run(path, capsys)
    assert status == 1
    assert lines[-1] == "guard rings: fail, 2 of 2 nmos regions outside every closed p+ ring"
    assert all(line.startswith("inv_buf (inv_buf): nmos active at ") for line in lines[:-1])
