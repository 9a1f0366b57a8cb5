from pathlib import Path

import pytest

from cahtune import spice

FIXTURES = Path(__file__).parent / "fixtures"


def test_values_take_the_last_of_each_name():
    assert spice.values("a = 1\nb = 2e-3\na = 3\n", ["a", "b"]) == {"a": 3.0, "b": 2e-3}


def test_values_missing_name_fails():
    with pytest.raises(spice.SimulationError, match="no value of b"):
        spice.values("a = 1\n", ["a", "b"])


@pytest.mark.parametrize("text", ["a = nan\n", "a = 1.2.3\n", "a = \n", "a = 4,5\n"])
def test_values_garbled_number_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.values(text, ["a"])


def test_header_names_the_corner_models():
    text = spice.header(spice.CORNERS["ss"])
    assert "cornerMOSlv.lib mos_ss" in text and "res_wcs" in text and "cap_wcs" in text
    assert ".temp 85" in text and ".param vdd=1.08" in text


def _sections(text):
    """(library file, section) of every .lib line, and the seed, of a header."""
    libs = {(Path(words[1]).name, words[2]) for words in (line.split() for line in text.splitlines())
            if len(words) == 3 and words[0] == ".lib"}
    seeds = [line.split("=")[1].strip() for line in text.splitlines() if line.startswith(".option seed")]
    return libs, seeds


def test_header_of_a_sample_takes_the_mismatch_sections_and_seed_of_signoff():
    # the fixture is the header that signoff wrote for the compress run of sample 3 at tt
    signoff_libs, signoff_seeds = _sections((FIXTURES / "signoff_header_tt_sample_3.spice").read_text())
    libs, seeds = _sections(spice.header(spice.CORNERS["tt"], 3))
    assert libs <= signoff_libs
    assert {name for name, _ in libs} == {"cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"}
    assert seeds == signoff_seeds == ["3"]
    nominal, _ = _sections(spice.header(spice.CORNERS["tt"]))
    assert not nominal & signoff_libs - {("cornerDIO.lib", "dio_tt")}


@pytest.mark.parametrize("sample", [0, -1, 2.5, True, "3"])
def test_header_of_a_garbled_sample_fails(sample):
    with pytest.raises(spice.SimulationError):
        spice.header(spice.CORNERS["tt"], sample)


def test_header_without_pdk_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SimulationError):
        spice.header(spice.CORNERS["tt"])


def test_render_refuses_an_undefined_value(tmp_path):
    with pytest.raises(Exception, match="header"):
        spice.render("switch.sp.j2", tmp_path / "x.sp", netlist="n", cell="nsw", freq=2e9)


def test_run_fails_on_a_broken_deck(tools, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nx1 a b nokit_cell\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck)


def test_run_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    deck = tmp_path / "any.sp"
    deck.write_text("* any\n.end\n")
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        spice.run(deck)


def test_corners_follow_the_specification_table():
    found = spice.corners()
    assert found["ss"] == spice.Corner("ss", "ss", 1.08, 85.0, "wcs", "wcs")
    assert found["ff"] == spice.Corner("ff", "ff", 1.32, -40.0, "bcs", "bcs")
    assert found["ss_cold"].temp == -40 and found["ff_hot_low"].vdd == 1.08
    assert (found["ss_passive_bcs"].res, found["ff_passive_wcs"].cap) == ("bcs", "wcs")


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = 'tt'\n", "[[corner\nname = 'tt'\n"])
def test_corners_missing_or_garbled_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.corners(limits)
    with pytest.raises(spice.SimulationError):
        spice.corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("value, fails", [("1.08", False), ("0.49", True), ("0.51", False), ("1.99", False),
                                          ("2.01", True), ("1.08x", True), ("nan", True), ("{vdd}", True)])
def test_header_vdd_takes_the_last_number_within_the_range(tmp_path, value, fails):
    header = tmp_path / "header.spice"
    header.write_text(f".temp 85\n.param vdd=9\n.param vdd={value}\n")
    if fails:
        with pytest.raises(spice.SimulationError):
            spice.header_vdd(header)
    else:
        assert spice.header_vdd(header) == float(value)


def test_header_vdd_of_a_missing_file_or_line_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no header"):
        spice.header_vdd(tmp_path / "none.spice")
    (tmp_path / "header.spice").write_text(".temp 27\n")
    with pytest.raises(spice.SimulationError, match="sets no vdd"):
        spice.header_vdd(tmp_path / "header.spice")


RC = "* rc\nv1 a 0 dc 1\nr1 a b 1k\nc1 b 0 1p\n.end\n"


def test_session_keeps_its_circuit_between_commands(tools, tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC)
    with spice.Session(deck) as session:
        assert spice.values(session.command(["op", "let vb = v(b)", "print vb"]), ["vb"])["vb"] == pytest.approx(1.0)
        session.command(["alter v1 dc=0.25"])
        assert spice.values(session.command(["op", "let vb = v(b)", "print vb"]), ["vb"])["vb"] == pytest.approx(0.25)
    assert "alter v1" in (tmp_path / "rc.log").read_text()


def test_session_fails_on_an_error_and_on_a_broken_deck(tools, tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC)
    with spice.Session(deck) as session:
        with pytest.raises(spice.SimulationError, match="rc.sp"):
            session.command(["op", "print v(nokit)"])
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken\nx1 a b nokit_cell\n.end\n")
    with pytest.raises(spice.SimulationError):
        with spice.Session(broken) as session:
            session.command(["op"])


def test_session_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    deck = tmp_path / "rc.sp"
    deck.write_text(RC)
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        spice.Session(deck)


def test_session_past_its_time_out_fails(tools, tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC)
    with spice.Session(deck, timeout=3) as session:
        with pytest.raises(spice.SimulationError, match="ran past"):
            session.command(["tran 1p 20u"])


def test_crossings_are_the_corners_outside_the_specification():
    assert spice.SPECIFIED == ("tt", "ss", "ff")
    assert spice.CROSSINGS == ("ss_cold", "ff_hot_low", "ss_passive_bcs", "ff_passive_wcs")
    assert spice.run_folder("ff temp=27 sample 3") == "ff_temp_27_sample_3"
