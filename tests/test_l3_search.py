import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("l3_search", ROOT / "doc" / "studies" / "l3_search.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

Point = study.Point


def test_best_takes_the_highest_ratio_inside_the_loss_aim():
    low = Point(420e-12, 4.06, 2.93, 12)
    high = Point(450e-12, 4.20, 2.98, 13)
    assert study.best([low, high]) == high
    assert study.best([high, low]) == high


def test_best_drops_a_point_just_past_the_loss_aim():
    inside = Point(420e-12, 4.06, 3.0, 12)
    past = Point(450e-12, 4.50, 3.001, 12)
    assert study.best([past, inside]) == inside
    assert study.best([inside, past]) == inside


def test_best_drops_a_point_with_too_few_real_codes():
    enough = Point(420e-12, 4.06, 2.9, 5)
    short = Point(450e-12, 4.50, 2.9, 4)
    assert study.best([short, enough], real_codes=5) == enough
    assert study.best([short], real_codes=5) is None


def test_best_of_equal_ratios_takes_the_lower_loss():
    one, other = Point(420e-12, 4.1, 2.95, 9), Point(430e-12, 4.1, 2.90, 9)
    assert study.best([one, other]) == other
    assert study.best([other, one]) == other


def test_a_folder_without_touchstone_files_fails(tmp_path):
    with pytest.raises(SystemExit, match="no Touchstone file"):
        study.main([str(tmp_path)])


def test_a_garbled_touchstone_file_fails(tmp_path):
    place = tmp_path / "touchstone"
    place.mkdir()
    for code in range(8):
        (place / f"bank_{code}_{code}.s2p").write_text("# GHz S RI R 50\n1.9 garbled\n")
    with pytest.raises(SystemExit, match="cannot be read|not"):
        study.main([str(tmp_path)])


def test_no_run_fails():
    with pytest.raises(SystemExit):
        study.main([])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sweep_takes_the_least_ratio_and_codes_and_the_worst_loss_over_the_runs(monkeypatch, order):
    class Found:
        def __init__(self, ratio, loss, codes):
            self.tuning_ratio, self.il_db, self.real_codes = ratio, loss, codes

    runs = [Found(4.6, 2.90, 15), Found(4.1, 2.95, 11)]
    banks = [(index, None) for index in order]
    monkeypatch.setattr(study.figures, "figures", lambda freq, y, network: runs[freq])
    network = study.figures.Network.of(study.sizing.read_plan())
    (point,) = study.sweep(banks, network, grid=[430e-12])
    assert (point.tuning_ratio, point.loss_db, point.real_codes) == (4.1, 2.95, 11)
