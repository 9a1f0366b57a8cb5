import pytest

from cahtune.layout import diffpair, magic, mirror, mosrow
from cahtune.layout.mosrow import Device


def gate_centres(row, pattern, length, device):
    return [x + length / 2 for x, finger in zip(row.gate_x, pattern) if finger == device]


def test_common_centroid_row_shares_drains_within_a_device():
    S = mosrow.SOURCE
    assert mosrow.stripe_roles("DAABBBBAAD") == [S, S, "A", S, "B", S, "B", S, "A", S, S]


@pytest.mark.parametrize("pattern", [mirror.PATTERN, diffpair.PATTERN, "DAABBBBAAAABBBBAAD"])
def test_common_centroid_patterns_are_symmetric(pattern):
    assert mosrow.common_centroid(pattern)
    assert pattern == pattern[::-1]
    assert len(set(mosrow.counts(pattern).values())) == 1


def test_interdigitated_or_uneven_patterns_are_not_common_centroid():
    assert not mosrow.common_centroid("DAABBAABBD")
    assert not mosrow.common_centroid("DAABBBBD")
    assert mosrow.centroids("DAABBAABBD") == {"A": 3.5, "B": 5.5}


@pytest.mark.parametrize("pattern", ["DABABD", "DABBAD", "ABA", "", "DDD", "DaaD", "DA1AD"])
def test_bad_patterns_are_refused(pattern):
    with pytest.raises(magic.LayoutError):
        mosrow.stripe_roles(pattern)


def test_a_row_ending_on_a_drain_is_allowed():
    assert mosrow.stripe_roles("AB") == ["A", mosrow.SOURCE, "B"]


def test_drawn_gates_of_both_devices_share_one_centre():
    for module in (mirror, diffpair):
        devices = {"A": Device("X", "G"), "B": Device("Y", "G")}
        row = mosrow.build("t", module.PATTERN, devices, "S", module.WIDTH, module.LENGTH)
        a = gate_centres(row, module.PATTERN, module.LENGTH, "A")
        b = gate_centres(row, module.PATTERN, module.LENGTH, "B")
        assert sum(a) / len(a) == pytest.approx(sum(b) / len(b), abs=1e-9)


def test_drawn_row_has_a_track_per_net():
    devices = {"A": Device("IN", "IN"), "B": Device("OUT", "IN")}
    row = mosrow.build("t", "DAABBBBAAD", devices, "VSS", 1.0, 4.0)
    assert sorted(row.drains) == ["IN", "OUT"] and list(row.gates) == ["IN"]
    assert min(rect.y1 for rect in row.drains.values()) > 1.0
    assert max(rect.y2 for rect in row.gates.values()) < 0 and row.source.y2 < row.gates["IN"].y1


@pytest.mark.parametrize("devices, pattern, width, length", [
    ({"A": Device("X", "G")}, "DAABBD", 1.0, 1.0),
    ({"A": Device("X", "G"), "B": Device("Y", "G"), "C": Device("Z", "G")}, "DAABBD", 1.0, 1.0),
    ({"A": Device("X", "G"), "D": Device("Y", "G")}, "DAAD", 1.0, 1.0),
    ({"A": Device("X", "G"), "B": Device("Y", "G")}, "DAABBD", 1.0, 0.13),
    ({"A": Device("X", "G"), "B": Device("Y", "G")}, "DAABBD", 0.25, 1.0),
])
def test_rows_that_do_not_fit_their_devices_are_refused(devices, pattern, width, length):
    with pytest.raises(magic.LayoutError):
        mosrow.build("t", pattern, devices, "S", width, length)


def test_mirror_needs_a_left_dummy_for_its_diode_strap():
    with pytest.raises(magic.LayoutError):
        mirror.build(pattern="AABBBBAA")


def test_both_cells_draw(tools, tmp_path):
    for module in (mirror, diffpair):
        cells = module.cells()
        assert magic.run(cells, tmp_path).name == f"{cells[-1].name}.gds"
