import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from cahtune import spice
from cahtune.benches import switch
from cahtune.layout import magic, nsw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("fingers", ROOT / "doc" / "studies" / "fingers.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

SMALL = study.Case(4, 20.0, 2.0, "open")


def need_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    assert not missing, f"not on PATH: {', '.join(missing)}"


def row(width, feed, ron, coff=150e-15, bus=2.0, drc=0, lvs=True):
    case = study.Case(int(200 / width), width, bus, feed)
    return study.Row(case, drc, lvs, case.fingers + 2, ron, coff, ron * 0.9, 250.0)


# default row unchanged

@pytest.mark.parametrize("fixture, name, options", [
    ("fingers_nsw_10x10.tcl", "nsw", dict(fingers=10, width=10.0)),
    ("fingers_nsw_48x10_bus4p4.tcl", "branch_var_sw48", dict(fingers=48, width=10.0, bus=4.4)),
])
def test_one_end_row_draws_the_same_tcl_as_before(fixture, name, options):
    lines = (CASES / fixture).read_text().splitlines(keepends=True)
    before = "".join(line for line in lines if not line.startswith("# "))
    assert nsw.build(name, **options).tcl() == before


def test_far_bus_below_one_via_is_refused():
    with pytest.raises(magic.LayoutError, match="does not hold its Via1"):
        nsw.build(fingers=4, width=20.0, bus=0.295, both_ends=True)
    cell = nsw.build(fingers=4, width=20.0, bus=0.3, both_ends=True)
    assert cell.anchors["drain_metal2"].height == pytest.approx(0.3)


def test_cases_need_an_even_finger_count():
    assert len(study.cases(200.0)) == 12
    for total in (30.0, 60.0):
        with pytest.raises(study.StudyError):
            study.cases(total)
    with pytest.raises(study.StudyError):
        study.Case(4, 20.0, 2.0, "nokit").cell()


def test_generated_schematic_has_the_devices_of_the_checked_one():
    devices = [line.split() for line in study.schematic(SMALL).splitlines() if line.startswith("X")]
    fixture = [line.split() for line in (CASES / "fingers_nsw_4x20.spice").read_text().splitlines()
               if line.startswith("X")]
    assert devices == fixture


# readers

@pytest.mark.parametrize("text, count", [("cahtune_drc 0\ncahtune_done\n", 0), ("cahtune_drc 3\n", 3)])
def test_drc_count_is_read(text, count):
    assert study.read_drc(text) == count


@pytest.mark.parametrize("text", ["", "cahtune_done\n", "cahtune_drc\n", "cahtune_drc x2\n",
                                  "cahtune_drc -1\n", "cahtune_drc 0\ncahtune_drc 0\n"])
def test_missing_or_garbled_drc_count_fails(text):
    with pytest.raises(study.StudyError):
        study.read_drc(text)


def test_extracted_netlist_is_read():
    rc = study.read_extracted(CASES / "fingers_4x20.rc.spice", "nsw_4x20_bus2_open")
    assert sorted(rc.ports) == sorted(study.PORTS)
    assert len(rc.devices) == 6 and len(rc.resistors) > 100
    c = study.read_extracted(CASES / "fingers_4x20.c.spice", "nsw_4x20_bus2_open")
    assert len(c.devices) == 6 and not c.resistors and len(c.capacitors) == 6


@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace(".ends", "Q1 D S nokit\n.ends"),
    lambda text: text.replace(".subckt nsw_4x20_bus2_open D G S B", ".subckt nsw_4x20_bus2_open D G S"),
    lambda text: text.replace("sg13_lv_nmos", "sg13_lv_pmos"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("X")),
    lambda text: text.replace("nsw_4x20_bus2_open", "nsw_other"),
])
def test_garbled_extracted_netlist_fails(tmp_path, damage):
    path = tmp_path / "garbled.spice"
    path.write_text(damage((CASES / "fingers_4x20.rc.spice").read_text()))
    with pytest.raises(study.StudyError):
        study.read_extracted(path, "nsw_4x20_bus2_open")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no extracted netlist"):
        study.read_extracted(tmp_path / "nokit.spice", "nsw_4x20_bus2_open")


def test_simulation_netlist_takes_resistors_of_one_and_capacitors_of_the_other():
    rc = study.read_extracted(CASES / "fingers_4x20.rc.spice", "nsw_4x20_bus2_open")
    c = study.read_extracted(CASES / "fingers_4x20.c.spice", "nsw_4x20_bus2_open")
    lines = study.simulation_netlist(rc, c, "nsw_4x20_bus2_open").splitlines()
    assert lines[1] == ".subckt nsw_4x20_bus2_open D G S B"
    elements = [line for line in lines if line[:1] in "XRC"]
    assert sum(line.startswith("R") for line in elements) == len(rc.resistors)
    assert sum(line.startswith("C") for line in elements) == len(c.capacitors) == 6
    assert all(line.endswith("pre_layout=0") for line in elements if line.startswith("X"))
    assert not any("." in word for line in elements for word in line.split()[1:3])
    with pytest.raises(study.StudyError):
        study.simulation_netlist(rc, study.Extracted("x", list(study.PORTS), c.devices[:5], [], []), "x")


def test_bench_output_is_read():
    ron, coff = study.read_bench((CASES / "fingers_switch_ss.out").read_text())
    assert ron == pytest.approx(12.84422)
    assert coff == pytest.approx(-1 / (2 * math.pi * 2e9 * -1.25072e3))


@pytest.mark.parametrize("name", ["switch_missing.out", "switch_garbled.out"])
def test_missing_or_garbled_bench_output_fails(name):
    with pytest.raises(study.StudyError):
        study.read_bench((CASES / name).read_text())


def test_bench_output_with_on_and_off_exchanged_fails():
    text = (CASES / "fingers_switch_ss.out").read_text()
    swapped = text.replace("zon_", "zx_").replace("zoff_", "zon_").replace("zx_", "zoff_")
    with pytest.raises(study.StudyError):
        study.read_bench(swapped)


def test_netgen_reports_are_read():
    assert study.read_lvs((CASES / "fingers_lvs_match.out").read_text()) is True
    assert study.read_lvs((CASES / "fingers_lvs_short.out").read_text()) is False


@pytest.mark.parametrize("cut", [
    lambda text: "",
    lambda text: text[:200],
    lambda text: text[: text.index("Final result:")],
])
def test_cut_netgen_report_fails(cut):
    with pytest.raises(study.StudyError):
        study.read_lvs(cut((CASES / "fingers_lvs_match.out").read_text()))


# verdict

@pytest.mark.parametrize("factor, holds", [(1.0201, False), (1.0199, True), (0.9799, True)])
def test_verdict_just_either_side_of_the_margin(factor, holds):
    rows = [row(10.0, "one", 5.0), row(20.0, "both", 5.0 * factor)]
    verdict = study.compare(rows, 2.0)
    assert verdict.change == pytest.approx(factor - 1)
    assert verdict.holds is holds


def test_verdict_is_the_same_with_the_rows_in_either_order():
    rows = [row(10.0, "one", 5.0), row(10.0, "both", 4.0), row(10.0, "open", 6.5),
            row(20.0, "one", 5.6), row(20.0, "open", 6.0), row(20.0, "both", 5.3),
            row(10.0, "one", 3.0, bus=4.4), row(20.0, "both", 3.2, bus=4.4)]
    for given in (rows, rows[::-1]):
        verdict = study.compare(given, 2.0)
        assert (verdict.reference.ron, verdict.candidate.ron) == (5.0, 5.3)
        assert verdict.change == pytest.approx(0.06) and not verdict.holds
        other = study.compare(given, 4.4)
        assert other.change == pytest.approx(3.2 / 3.0 - 1) and not other.holds


@pytest.mark.parametrize("rows", [
    [row(20.0, "both", 5.0)],
    [row(10.0, "one", 5.0)],
    [row(10.0, "one", 5.0), row(20.0, "both", 5.0), row(20.0, "both", 4.0)],
    [row(10.0, "one", 5.0), row(20.0, "both", 5.0, bus=4.4)],
])
def test_verdict_without_exactly_one_row_of_each_fails(rows):
    with pytest.raises(study.StudyError):
        study.compare(rows, 2.0)


@pytest.mark.parametrize("dirty", [dict(drc=1), dict(lvs=False)])
def test_verdict_refuses_a_row_that_is_not_clean(dirty):
    for rows in ([row(10.0, "one", 5.0, **dirty), row(20.0, "both", 4.0)],
                 [row(10.0, "one", 5.0), row(20.0, "both", 4.0, **dirty)]):
        assert not study.compare(rows, 2.0).holds


# tools

def test_missing_tools_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="magic"):
        study.extract(SMALL, tmp_path)
    with pytest.raises(study.StudyError, match="netgen"):
        study.lvs(CASES / "fingers_4x20.c.spice", "nsw_4x20_bus2_open", CASES / "fingers_nsw_4x20.spice",
                  "nsw_4x20", tmp_path)


def test_drc_count_sees_an_error(tmp_path):
    need_tools("magic")
    cell = magic.Cell("fingers_bad")
    cell.paint("metal1", 0.0, 0.0, 0.1, 2.0)
    cell.paint("metal1", 0.2, 0.0, 0.5, 2.0)
    gds = magic.run([cell], tmp_path)
    tcl = tmp_path / "drc.tcl"
    tcl.write_text(study.extract_script(gds, "fingers_bad"))
    magic._magic(tcl, tmp_path, tmp_path / "drc.log")
    assert study.read_drc((tmp_path / "drc.log").read_text()) == 2


@pytest.mark.parametrize("feed", ["open", "both"])
def test_both_ends_row_is_drc_clean_and_matches_its_schematic(tmp_path, feed):
    need_tools("magic", "netgen")
    case = study.Case(4, 20.0, 2.0, feed)
    drc, work = study.extract(case, tmp_path)
    assert drc == 0
    layout = work / "c" / f"{case.name}.lvs.spice"
    assert study.lvs(layout, case.name, CASES / "fingers_nsw_4x20.spice", "nsw_4x20", tmp_path)
    assert not study.lvs(layout, case.name, CASES / "fingers_nsw_4x20_short.spice", "nsw_4x20", tmp_path)


def test_recorded_row_simulates_to_its_recorded_figure(tmp_path):
    need_tools("ngspice")
    rc = study.read_extracted(CASES / "fingers_4x20.rc.spice", "nsw_4x20_bus2_open")
    c = study.read_extracted(CASES / "fingers_4x20.c.spice", "nsw_4x20_bus2_open")
    netlist = tmp_path / "row.spice"
    netlist.write_text(study.simulation_netlist(rc, c, "nsw_4x20_bus2_open"))
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.CORNERS["ss"]) + ".options klu\n")
    found = study.read_bench(switch.simulate(tmp_path, header, netlist, cell="nsw_4x20_bus2_open"))
    assert found == pytest.approx(study.read_bench((CASES / "fingers_switch_ss.out").read_text()), rel=1e-5)
