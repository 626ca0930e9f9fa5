# ----------------------------------------------------------------------
# conftest.py  shared design paths and device cache
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def designs():
    return ROOT / "designs"


# One folder for every PCell run of the session, so that each parameter set
# is drawn by klayout once (about 8 s a run).
@pytest.fixture(scope="session")
def device_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")
