# ----------------------------------------------------------------------
# fingercases.py  finger lists of the steering cells, as faults edit them
# ----------------------------------------------------------------------

import pytest

from sg13rf import params


def with_weights(values, **weights):
    """values with the named fingers at new weights."""
    return dict(values, fingers=[dict(finger, weight=weights.get(finger["name"], finger["weight"]))
                                 for finger in values["fingers"]])


def fault_fixtures(module):
    """Module fixtures shipped, seven and zero: the shipped file of the cell,
    and the cell built with f3 at 7 and at 0, as the VGA's faults set it."""
    cell = module.__name__.rsplit(".", 1)[-1]

    @pytest.fixture(scope="module")
    def shipped(designs):
        values = params.load(designs / f"{cell}.toml", module.SCHEMA)
        assert "f3" in [finger["name"] for finger in values["fingers"]], \
            "the shipped file needs a finger f3 for these cases"
        return values

    @pytest.fixture(scope="module")
    def seven(shipped):
        values = with_weights(shipped, f3=7)
        return values, module.build(values)

    @pytest.fixture(scope="module")
    def zero(shipped):
        values = with_weights(shipped, f3=0)
        return values, module.build(values)

    return shipped, seven, zero
