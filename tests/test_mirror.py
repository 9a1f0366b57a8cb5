from dataclasses import replace
from pathlib import Path

import pytest

from cahtune import spice
from cahtune.benches import mirror

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SEED = 3


def figure(lines, name):
    return spice.values("\n".join(lines), [name])[name]


def output(iin, iout, vin=0.46):
    return f"iin = {iin!r}\niout = {iout!r}\nvin_v = {vin!r}\n"


def sample_header(folder, seed=SEED):
    """A tt header with the kit's mismatch models and a fixed seed, as signoff writes for a sample."""
    header = Path(folder) / "header.spice"
    corner = replace(spice.CORNERS["tt"], name=f"tt sample {seed}", process="tt_mismatch")
    header.write_text(spice.header(corner) + f".option seed={seed}\n")
    return header


def test_figure_from_a_recorded_run():
    lines = mirror.report((CASES / "mirror_tt.out").read_text())
    assert figure(lines, "iout_ua") == pytest.approx(10.241652152, rel=1e-5)
    assert figure(lines, "ratio_error_pct") == pytest.approx(100 * (1.0241652152 - 1), rel=1e-5)


@pytest.mark.parametrize("iout, sign", [(10.1e-6, 1), (9.9e-6, -1)])
def test_sign_follows_the_larger_current(iout, sign):
    error = figure(mirror.report(output(10e-6, iout)), "ratio_error_pct")
    assert error == pytest.approx(sign * 1.0, rel=1e-9)


@pytest.mark.parametrize("name", ["mirror_missing.out", "mirror_garbled.out"])
def test_missing_or_garbled_output_fails(name):
    with pytest.raises(spice.SimulationError):
        mirror.report((CASES / name).read_text())


@pytest.mark.parametrize("iin, iout", [(10e-6, -10e-6), (10e-6, 0.0), (10e-6, float("nan")), (5e-6, 5e-6)])
def test_unphysical_or_wrong_reference_fails(iin, iout):
    with pytest.raises(spice.SimulationError):
        mirror.report(output(iin, iout))


def test_known_load_on_out_adds_its_current(tools, tmp_path):
    """600 kohm from OUT to VSS draws 0.6 V / 600 kohm = 1 uA at tt, 10 points of a 10 uA reference."""
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.CORNERS["tt"]))
    loaded = tmp_path / "loaded.spice"
    loaded.write_text(f".include {ROOT / 'cells' / 'mirror.spice'}\n.subckt loaded IN OUT VSS\n"
                      "x1 IN OUT VSS mirror\nrload OUT VSS 600k\n.ends loaded\n")
    plain = figure(mirror.report(mirror.simulate(tmp_path, header, ROOT / "cells" / "mirror.spice")),
                   "ratio_error_pct")
    more = figure(mirror.report(mirror.simulate(tmp_path, header, loaded, cell="loaded")), "ratio_error_pct")
    assert more - plain == pytest.approx(10.0, abs=0.01)


def test_second_run_reading_the_pins_agrees_on_a_mismatch_sample(tools, tmp_path):
    """IN current as the VSS pin current less the OUT pin current, against the bench, on one seeded sample."""
    header = sample_header(tmp_path)
    netlist = ROOT / "cells" / "mirror.spice"
    error = figure(mirror.report(mirror.simulate(tmp_path, header, netlist)), "ratio_error_pct")

    deck = spice.render("mirror_check.sp.j2", tmp_path / "check.sp", search=CASES, header=header,
                        netlist=netlist, cell="mirror", current=mirror.CURRENT)
    pins = spice.values(spice.run(deck), ["iout_pin", "ivss_pin"])
    second = 100 * (pins["iout_pin"] / (pins["ivss_pin"] - pins["iout_pin"]) - 1)
    assert second == pytest.approx(error, abs=1e-3)

    nominal = tmp_path / "nominal"
    nominal.mkdir()
    nominal_header = nominal / "header.spice"
    nominal_header.write_text(spice.header(spice.CORNERS["tt"]))
    typical = figure(mirror.report(mirror.simulate(nominal, nominal_header, netlist)), "ratio_error_pct")
    assert abs(error - typical) > 0.5, "the sample carries no mismatch"
