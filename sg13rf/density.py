# ----------------------------------------------------------------------
# density.py  current-density limits of wires and cuts
# ----------------------------------------------------------------------

import math

from . import tech

# SG13G2 Process Specification, section 2.15 (11 years at 105 C). The
# per-width figures are applied at every width, also under the widths that
# the specification gives them for (Metal1 over 0.36 um, Metal2 to Metal5
# over 0.3 um).
WIDTH_LIMITS = {
    "Metal1":    1.0,
    "Metal2":    2.0,
    "Metal3":    2.0,
    "Metal4":    2.0,
    "Metal5":    2.0,
    "TopMetal1": 15.0,
    "TopMetal2": 16.0,
}

CUT_LIMITS = {
    "Cont":    0.3,
    "Via1":    0.4,
    "Via2":    0.4,
    "Via3":    0.4,
    "Via4":    0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}


class DensityError(ValueError):
    pass


def least_width(layer, current_ma):
    """Narrowest wire on the layer that carries the current, snapped up to the grid (um)."""
    return tech.snap_up(current_ma / WIDTH_LIMITS[layer] - 1e-9)


def least_cuts(cut, current_ma):
    return max(1, math.ceil(current_ma / CUT_LIMITS[cut] - 1e-9))


def check_width(layer, current_ma, width, keys, what):
    """Refuse a wire narrower than its current needs, naming the designs keys behind it."""
    if current_ma / width > WIDTH_LIMITS[layer] * (1 + 1e-9):
        raise DensityError(f"{what}: {current_ma:.3g} mA in {width:g} um of {layer} is "
                           f"{current_ma / width:.3g} mA/um, over the {WIDTH_LIMITS[layer]:g} mA/um limit, "
                           f"which needs {least_width(layer, current_ma):g} um; change {keys}")


def check_cuts(cut, current_ma, count, keys, what):
    """Refuse a cut array with too few cuts for its current, naming the designs keys behind it."""
    if current_ma / count > CUT_LIMITS[cut] * (1 + 1e-9):
        raise DensityError(f"{what}: {current_ma:.3g} mA in {count} {cut} cut{'s' if count != 1 else ''} is "
                           f"{current_ma / count:.3g} mA per cut, over the {CUT_LIMITS[cut]:g} mA limit, "
                           f"which needs {least_cuts(cut, current_ma)} cuts; change {keys}")
