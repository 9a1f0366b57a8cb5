import io
from pathlib import Path

import docutils.core

DOC = Path(__file__).resolve().parent.parent / "doc"


def test_review_of_the_plan_parses_without_a_warning():
    messages = io.StringIO()
    docutils.core.publish_doctree((DOC / "design_review.rst").read_text(),
                                  settings_overrides={"warning_stream": messages, "report_level": 2,
                                                      "halt_level": 5})
    assert messages.getvalue() == ""


def test_a_table_row_short_of_a_cell_is_reported():
    text = ".. list-table::\n   :header-rows: 1\n\n   * - a\n     - b\n   * - 1\n"
    messages = io.StringIO()
    docutils.core.publish_doctree(text, settings_overrides={"warning_stream": messages, "report_level": 2,
                                                            "halt_level": 5})
    assert "ERROR" in messages.getvalue()
