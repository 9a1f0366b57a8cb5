from cahtune.markdown import table


def test_table_escapes_a_bar_inside_a_cell():
    text = table(["row", "about"], [("real_codes", "|phase(Zin)| <= 8 deg"), (1, 2.5)])
    assert text.splitlines() == ["| row | about |", "|---|---|", "| real_codes | \\|phase(Zin)\\| <= 8 deg |",
                                 "| 1 | 2.5 |"]
