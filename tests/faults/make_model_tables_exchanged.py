"""Writes tests/faults/model_tables_exchanged.patch against the committed views/tunebank.va.

Run it again after python3 -m cahtune.model rewrites the view.
"""

import difflib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
VIEW = "views/tunebank.va"
PATCH = ROOT / "tests" / "faults" / "model_tables_exchanged.patch"
HEAD = """deliberate test bug: the R and C tables of the two banks are exchanged in the Verilog-A view of tunebank,
so the Cvar code selects the values of the Cpar bank at RFV and the other way round. The latch and the
network are unchanged. spec:model_zin must fail.
Written by tests/faults/make_model_tables_exchanged.py.

"""


def exchanged(text):
    """The view with the right-hand sides of rvar and rpar, and of cvar and cpar, exchanged."""
    sides = {}
    for name in ("rvar", "cvar", "rpar", "cpar"):
        match = re.search(rf"^        {name} = (.*?);$", text, re.M | re.S)
        if not match:
            raise SystemExit(f"{VIEW} has no table {name}")
        sides[name] = match
    swapped = text
    for ours, theirs in (("rvar", "rpar"), ("cvar", "cpar"), ("rpar", "rvar"), ("cpar", "cvar")):
        body = sides[theirs].group(1)
        # the other bank's bits select its values
        body = re.sub(r"b(\d)", lambda m: f"b{(int(m.group(1)) + 3) % 6}", body)
        swapped = swapped.replace(sides[ours].group(0), f"        {ours} = {body};", 1)
    return swapped


def main():
    text = (ROOT / VIEW).read_text()
    diff = difflib.unified_diff(text.splitlines(keepends=True), exchanged(text).splitlines(keepends=True),
                                f"a/{VIEW}", f"b/{VIEW}")
    PATCH.write_text(HEAD + "".join(diff))
    print(f"wrote {PATCH.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
