import os
import stat

import pytest

from cahtune.layout import magic


def test_snap_keeps_grid_values():
    assert magic.snap(0.13) == pytest.approx(0.13)
    assert magic.um(5) == "5.000um"


def test_snap_refuses_off_grid():
    with pytest.raises(magic.LayoutError):
        magic.snap(0.0027)


def test_rect_refuses_empty_and_inverted():
    with pytest.raises(magic.LayoutError):
        magic.Rect(0, 0, 0, 1)
    with pytest.raises(magic.LayoutError):
        magic.Rect(1, 0, 0, 1)


def test_ring_is_four_sides_inside_the_outline():
    cell = magic.Cell("t")
    cell.ring("metal1", magic.Rect(0, 0, 4, 3), 0.5)
    assert len(cell.shapes) == 4
    assert cell.bbox() == magic.Rect(0, 0, 4, 3)


def test_ring_too_wide_fails():
    with pytest.raises(magic.LayoutError):
        magic.Cell("t").ring("metal1", magic.Rect(0, 0, 1, 3), 0.5)


def test_port_named_twice_fails():
    cell = magic.Cell("t")
    cell.port("A", "metal1", magic.Rect(0, 0, 1, 1))
    with pytest.raises(magic.LayoutError):
        cell.port("A", "metal2", magic.Rect(0, 0, 1, 1))


def test_tcl_paints_then_numbers_ports_in_order():
    cell = magic.Cell("t")
    cell.paint("metal1", 0, 0, 1, 1)
    cell.port("B", "metal1", magic.Rect(0, 0, 0.5, 0.5))
    cell.port("A", "metal1", magic.Rect(0.5, 0.5, 1, 1))
    text = cell.tcl()
    assert "box 0.000um 0.000um 1.000um 1.000um\npaint metal1" in text
    assert text.index("label B c metal1\nport make 1") < text.index("label A c metal1\nport make 2")
    assert text.rstrip().endswith("save t")


def test_place_puts_the_child_origin_at_the_point():
    child = magic.Cell("c")
    child.paint("metal5", -0.6, -0.6, 10.6, 10.6)
    parent = magic.Cell("p")
    parent.place(child, 20, 0, "u0")
    (name, x, y, instance), = parent.uses
    assert (name, instance) == ("c", "u0")
    assert (x, y) == (pytest.approx(19.4), pytest.approx(-0.6))
    assert "box 19.400um -0.600um 19.400um -0.600um\ngetcell c\nidentify u0" in parent.tcl()


def test_hint_stays_out_of_the_tcl():
    cell = magic.Cell("t")
    cell.paint("metal1", 0, 0, 1, 1)
    cell.hint("EXTBLOCK", -0.2, -0.61, 0.7, 9.955)
    assert "MASKHINTS" not in cell.tcl()


def test_scripts_draw_children_first_and_write_the_top_from_mag(tmp_path):
    child, top = magic.Cell("child"), magic.Cell("top")
    child.paint("metal1", 0, 0, 1, 1)
    top.paint("metal1", 0, 0, 2, 2)
    draw = magic.draw_script([child, top], tmp_path)
    assert draw.index("load child") < draw.index("load top -silent")
    assert "gds write" not in draw
    write = magic.write_script("top", tmp_path, tmp_path / "top.gds")
    assert write.index("load top") < write.index(f"gds write {(tmp_path / 'top.gds').resolve()}")


def test_hints_go_into_the_mag_in_internal_units(tmp_path):
    cell = magic.Cell("t")
    cell.hint("EXTBLOCK", -0.2, -0.61, 0.7, 9.955)
    bare, with_section = tmp_path / "bare.mag", tmp_path / "section.mag"
    bare.write_text("magic\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n")
    with_section.write_text("magic\n<< properties >>\nstring FIXED_BBOX 0 0 1 1\n<< end >>\n")
    for mag in (bare, with_section):
        magic.add_hints(mag, cell)
        text = mag.read_text()
        assert "<< properties >>\nstring MASKHINTS_EXTBLOCK -40 -122 140 1991\n" in text
        assert text.count("<< properties >>") == 1 and text.endswith("<< end >>\n")


def test_hints_into_a_cut_mag_fail(tmp_path):
    cell = magic.Cell("t")
    cell.hint("EXTBLOCK", 0, 0, 1, 1)
    mag = tmp_path / "cut.mag"
    mag.write_text("magic\n<< metal1 >>\nrect 0 0\n")
    with pytest.raises(magic.LayoutError):
        magic.add_hints(mag, cell)


def test_run_without_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(magic.shutil, "which", lambda name: None)
    cell = magic.Cell("t")
    cell.paint("metal1", 0, 0, 1, 1)
    with pytest.raises(magic.LayoutError, match="not on PATH"):
        magic.run([cell], tmp_path)


def test_run_without_pdk_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    cell = magic.Cell("t")
    cell.paint("metal1", 0, 0, 1, 1)
    with pytest.raises(magic.LayoutError, match="PDK_ROOT"):
        magic.run([cell], tmp_path)


def fake_magic(folder, body):
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("body", [
    "echo 'Error: unknown layer metal9'\nexit 0\n",
    "exit 3\n",
    "echo 'all fine'\nexit 0\n",
])
def test_run_fails_on_magic_errors_or_no_gds(monkeypatch, tmp_path, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", f"{fake_magic(bin_dir, body)}{os.pathsep}{os.environ['PATH']}")
    cell = magic.Cell("t")
    cell.paint("metal1", 0, 0, 1, 1)
    with pytest.raises(magic.LayoutError):
        magic.run([cell], tmp_path / "build")
