import shutil

import pytest


@pytest.fixture
def tools():
    """The tools that a real run needs; a missing one fails the test rather than skipping it."""
    missing = [name for name in ("magic", "ngspice") if shutil.which(name) is None]
    assert not missing, f"not on PATH: {', '.join(missing)}"
