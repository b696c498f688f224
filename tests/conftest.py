# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the test suite
# ---------------------------------------------------------------------------

import shutil

import pytest

from pindo import tech


@pytest.fixture(scope="module")
def ngspice():
    """ngspice and the PDK's set-up for it; a test that needs them fails
    when either is missing."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    spiceinit = tech.ngspice_dir() / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"{spiceinit} not found, the PDK's ngspice set-up is missing")
