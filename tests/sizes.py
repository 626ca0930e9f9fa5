# ----------------------------------------------------------------------
# sizes.py  shipped and second design files of each cell
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from sg13rf import params

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = {"shipped": ROOT / "designs", "second": ROOT / "tests" / "cases" / "sizes"}


def values_fixture(cell, schema):
    """A module fixture that gives the values of designs/CELL.toml, then of tests/cases/sizes/CELL.toml."""
    @pytest.fixture(scope="module", params=list(FOLDERS))
    def values(request):
        return params.load(FOLDERS[request.param] / f"{cell}.toml", schema)
    return values


def miss(request, size, reason):
    """Marks the running test as a listed miss at one size only."""
    if request.node.callspec.params.get("values") == size:
        request.applymarker(pytest.mark.xfail(strict=False, reason=reason))
