# ----------------------------------------------------------------------
# generators.py  case generators of tests/cases, loaded by path
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def load(folder):
    """The make_cases.py module of tests/cases/FOLDER."""
    spec = importlib.util.spec_from_file_location(f"{folder}_cases", CASES / folder / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
