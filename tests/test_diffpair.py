from dataclasses import replace
from pathlib import Path

import pytest

from cahtune import spice
from cahtune.benches import diffpair

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SEED = 3


def figure(lines, name):
    return spice.values("\n".join(lines), [name])[name]


def offset_of(name):
    return figure(diffpair.report((CASES / name).read_text()), "offset_mv")


def sample_header(folder, seed=SEED):
    """A tt header with the kit's mismatch models and a fixed seed, as signoff writes for a sample."""
    header = Path(folder) / "header.spice"
    corner = replace(spice.CORNERS["tt"], name=f"tt sample {seed}", process="tt_mismatch")
    header.write_text(spice.header(corner) + f".option seed={seed}\n")
    return header


def skewed(folder, skew):
    """The schematic with a source of skew volts in series with INP, so the offset is +skew."""
    path = Path(folder) / "skewed.spice"
    path.write_text(f".include {ROOT / 'cells' / 'diffpair.spice'}\n.subckt skewed INP INN DP DN TAIL VSS\n"
                    f"vskew INP inner dc {skew}\nx1 inner INN DP DN TAIL VSS diffpair\n.ends skewed\n")
    return path


def test_figure_from_a_recorded_run():
    assert abs(offset_of("diffpair_tt.out")) < 0.05
    rows = diffpair.table((CASES / "diffpair_tt.out").read_text())
    assert len(rows) == 201 and rows[0][0] == pytest.approx(-0.05) and rows[-1][0] == pytest.approx(0.05)


@pytest.mark.parametrize("name, skew_mv", [("diffpair_positive.out", 3.2), ("diffpair_negative.out", -7.3)])
def test_recorded_crossings_of_both_signs(name, skew_mv):
    assert offset_of(name) == pytest.approx(skew_mv, abs=0.01)


@pytest.mark.parametrize("name", ["diffpair_missing.out", "diffpair_garbled.out", "diffpair_no_crossing.out"])
def test_missing_garbled_or_uncrossed_output_fails(name):
    with pytest.raises(spice.SimulationError):
        diffpair.report((CASES / name).read_text())


def test_output_without_a_table_fails():
    with pytest.raises(spice.SimulationError, match="no table"):
        diffpair.report("No. of Data Rows : 201\noffset_mv = 1.0\n")


@pytest.mark.parametrize("diff, expected", [
    ([-3.0, -1.0, 1.0, 3.0], 1.5),
    ([-3.0, -2.0, -1.0, 3.0], 2.25),
    ([-1.0, 3.0, 5.0, 7.0], 0.25),
    ([-2.0, 0.0, 2.0, 4.0], 1.0),
])
def test_interpolated_crossing(diff, expected):
    assert diffpair.offset([0.0, 1.0, 2.0, 3.0], diff) == pytest.approx(expected)


@pytest.mark.parametrize("vid, diff", [
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0], [-3.0, -2.0, -1.0]),
    ([0.0, 1.0, 2.0], [1.0, -1.0, -3.0]),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0]),
    ([0.0, 1.0, 1.0], [-1.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [-1.0, float("nan"), 2.0]),
])
def test_no_crossing_a_falling_one_or_several_fail(vid, diff):
    with pytest.raises(spice.SimulationError):
        diffpair.offset(vid, diff)


@pytest.mark.parametrize("skew_mv", [2.7, -4.3])
def test_known_skew_is_the_offset(tools, tmp_path, skew_mv):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.CORNERS["tt"]))
    text = diffpair.simulate(tmp_path, header, skewed(tmp_path, f"{skew_mv}m"), cell="skewed")
    assert figure(diffpair.report(text), "offset_mv") == pytest.approx(skew_mv, abs=0.01)


def test_offset_agrees_with_delta_i_over_gm_on_a_mismatch_sample(tools, tmp_path):
    """-(I(DP) - I(DN))/gm at zero input from an operating point and AC, against the swept crossing."""
    header = sample_header(tmp_path)
    netlist = ROOT / "cells" / "diffpair.spice"
    offset = figure(diffpair.report(diffpair.simulate(tmp_path, header, netlist)), "offset_mv")
    assert abs(offset) > 1.0, "the sample carries too little mismatch to compare"

    deck = spice.render("diffpair_check.sp.j2", tmp_path / "check.sp", search=CASES, header=header,
                        netlist=netlist, cell="diffpair", tail=diffpair.TAIL)
    found = spice.values(spice.run(deck), ["delta_i", "gm"])
    assert found["gm"] > 0
    assert -found["delta_i"] / found["gm"] * 1e3 == pytest.approx(offset, rel=0.02)
