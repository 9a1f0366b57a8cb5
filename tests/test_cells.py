import subprocess

import pytest

from cahtune.layout import cmim_array, gds, magic, nsw, rbias
from cahtune.layout import __main__ as layout_main


def test_nsw_stripes_alternate_and_end_on_source():
    layout, gates, dummies = nsw.stripes(20)
    roles = [role for _, _, role in layout]
    assert len(gates) == 20 and len(dummies) == 2
    assert roles.count("D") == 10 and roles.count("S") == 13
    assert roles[0] == roles[1] == roles[-1] == roles[-2] == "S"
    assert all(a != b for a, b in zip(roles[1:-2], roles[2:-1]))


@pytest.mark.parametrize("fingers", [0, 1, 7])
def test_nsw_refuses_odd_or_too_few_fingers(fingers):
    with pytest.raises(magic.LayoutError):
        nsw.stripes(fingers)


def test_nsw_without_guard_ring_has_no_bulk_port():
    assert [label[0] for label in nsw.build(guard_ring=False).labels] == ["D", "G", "S"]
    assert [label[0] for label in nsw.build().labels] == ["D", "G", "S", "B"]


def test_cmim_array_bits_are_binary():
    assert cmim_array.slots(1) == [2, 2, 2, 2, 1, 1, 0]
    assert [cmim_array.slots(3).count(bit) for bit in range(3)] == [3, 6, 12]
    with pytest.raises(magic.LayoutError):
        cmim_array.slots(0)


def test_cmim_array_keeps_mim_spacing():
    side = 10.0
    (x0, _), (x1, _) = cmim_array.origin(0, 4, side), cmim_array.origin(1, 4, side)
    assert x1 - x0 - side >= 0.6


def test_rbias_length_gives_the_value():
    length = rbias.length_for(5000, 0.5)
    assert 260 * length / 0.5 + 2 * 35e-6 / 0.5e-6 == pytest.approx(5000, abs=5)
    with pytest.raises(magic.LayoutError):
        rbias.length_for(100, 0.5)


def test_every_cell_draws(tools, tmp_path):
    assert layout_main.main(["--build", str(tmp_path)]) == 0
    for name in layout_main.CELLS:
        assert (tmp_path / "gds" / f"{name}.gds").is_file()
    assert (111, 0) in gds.layers(tmp_path / "gds" / "rbias.gds"), "rppd without EXTBlock"
    assert (36, 0) in gds.layers(tmp_path / "gds" / "cmim_array.gds")


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        layout_main.main(["--build", str(tmp_path), "nokit_cell"])


def test_gds_reader_fails_on_a_cut_file(tools, tmp_path):
    layout_main.main(["--build", str(tmp_path), "cmim_unit"])
    data = (tmp_path / "gds" / "cmim_unit.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(gds.GdsError):
        gds.layers(cut)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x03\x00\x02" + data[4:])
    with pytest.raises(gds.GdsError):
        gds.layers(garbled)


def test_rbias_keeps_extblock_when_read_back_from_its_mag(tools, tmp_path):
    layout_main.main(["--build", str(tmp_path), "rbias"])
    script = tmp_path / "reread.tcl"
    script.write_text(f"load rbias\ngds write {tmp_path / 'reread.gds'}\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.pdk_root() / magic.RCFILE), str(script)],
                   cwd=tmp_path / "mag", capture_output=True, timeout=120, check=True)
    assert (111, 0) in gds.layers(tmp_path / "reread.gds")


def test_via_stack_as_wiring_lands_on_the_track_and_defers_its_cuts():
    from cahtune.layout import parts, tunebank
    cell = magic.Cell("t")
    wiring = tunebank.Wiring(cell)
    track = magic.Rect(0.0, 1.0, 5.0, 1.3)
    parts.via_stack(cell, tunebank.cut(2.0, 1.15), 2, 4, tunebank.LANDING, wiring=wiring, net="a",
                    landing=tunebank.on_track(2.0, track))
    assert [(layer, net) for layer, _, net in wiring.shapes] == [("metal2", "a"), ("metal3", "a"), ("metal4", "a")]
    assert wiring.shapes[0][1] == magic.Rect(1.8, 1.0, 2.2, 1.3)
    above = wiring.shapes[1][1]
    assert (above.x1, above.y1, above.x2, above.y2) == pytest.approx((1.8, 0.95, 2.2, 1.35))
    assert [layer for layer, _ in wiring.vias] == ["via2", "via3"]
    assert not any(layer.startswith("via") for layer, _ in cell.shapes)


def test_via_stack_as_wiring_without_a_net_is_refused():
    from cahtune.layout import parts, tunebank
    cell = magic.Cell("t")
    with pytest.raises(magic.LayoutError, match="needs its net"):
        parts.via_stack(cell, tunebank.cut(0.0, 0.0), 1, 2, tunebank.LANDING, wiring=tunebank.Wiring(cell))
