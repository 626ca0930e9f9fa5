# ----------------------------------------------------------------------
# params.py  parameter files of blocks and primitives
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

from . import tech

# The kit's PCells lose their contacts on sizes off a 10 nm step.
PCELL_STEP = 0.01


class ParamError(ValueError):
    pass


def load(path, schema):
    """Read a designs/*.toml file against a schema of key: (type, check or None)."""
    return check(read(path), schema, str(path))


def read(path):
    """The tables of a parameter file, unchecked."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: parameter file does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"{path}: cannot be read: {error}") from None


def check(data, schema, where):
    unknown = sorted(set(data) - set(schema))
    if unknown:
        raise ParamError(f"{where}: unknown key '{unknown[0]}'")
    values = {}
    for key, (kind, test) in schema.items():
        if key not in data:
            raise ParamError(f"{where}: missing key '{key}'")
        value = data[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
            raise ParamError(f"{where}: key '{key}' must be {kind.__name__}, not {value!r}")
        if test is not None:
            problem = test(value)
            if problem:
                raise ParamError(f"{where}: key '{key}' {problem}")
        values[key] = value
    return values


# ---------------------------------------------------------------- checks

def at_least(low):
    return lambda value: None if value >= low else f"must be at least {low}, not {value}"


def between(low, high):
    return lambda value: None if low <= value <= high else f"must lie from {low} to {high}, not {value}"


def even(value):
    return None if value % 2 == 0 else f"must be even, not {value}"


def all_of(*tests):
    def test(value):
        for one in tests:
            problem = one(value)
            if problem:
                return problem
        return None
    return test


def on_step(value):
    units = value / PCELL_STEP
    return None if abs(units - round(units)) < 1e-6 else f"must be a multiple of {PCELL_STEP} um, not {value}"


def rule_between(name, high):
    """From the kit's minimum rule value to high."""
    def test(value):
        low = tech.rule(name)
        if low - 1e-9 <= value <= high:
            return None
        return f"must lie from {low:g} ({name}) to {high}, not {value}"
    return test
