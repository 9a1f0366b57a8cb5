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


def test_hint_is_written_in_microns():
    cell = magic.Cell("t")
    cell.paint("metal1", 0, 0, 1, 1)
    cell.hint("EXTBLOCK", -0.2, -0.61, 0.7, 9.955)
    assert "property MASKHINTS_EXTBLOCK {-0.200 -0.610 0.700 9.955}" in cell.tcl()


def test_script_draws_children_first_and_writes_the_last(tmp_path):
    child, top = magic.Cell("child"), magic.Cell("top")
    child.paint("metal1", 0, 0, 1, 1)
    top.paint("metal1", 0, 0, 2, 2)
    text = magic.script([child, top], tmp_path, tmp_path / "top.gds")
    assert text.index("load child") < text.index("load top -silent")
    assert f"gds write {(tmp_path / 'top.gds').resolve()}" in text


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
