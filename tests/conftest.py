import shutil

import pytest

from mobile_bridge.kit import load_kit


@pytest.fixture
def ngspice():
    # A deck that can't run fails its test, never skips it
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the deck cannot run")


@pytest.fixture(scope="module")
def kit():
    return load_kit()
