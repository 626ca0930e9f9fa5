# ----------------------------------------------------------------------
# test_switch_beta.py  npn13G2 beta behind the switch bench loads
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

import benchrun
from sg13rf import tech

# operating point of finding R12: Nx = 1, Ic = 176 uA, Vce = 1.3 V
CORNERS = {
    "tt":        ("hbt_typ", 27,  815.0),
    "slow_hot":  ("hbt_wcs", 85,  316.0),
    "fast_cold": ("hbt_bcs", -40, 3150.0),
}
TOLERANCE = 0.10

DECK = """npn13G2 beta at one operating point
.lib cornerHBT.lib {section}
.temp {temp}

* Vce follows the emitter, and the emitter carries Ic + Ib
Vce    collector  copy  1.3
Ecopy  copy       0     emitter 0 1
Vbase  0          base  0
Xq     collector  base  emitter 0 npn13G2 Nx=1
Bemit  emitter    0     I = 176u + i(vbase)

.control
set num_threads = 1
op
let beta = -i(vce) / i(vbase)
print beta
.endc

.end
"""

BETA = re.compile(r"^beta\s*=\s*(\S+)\s*$", re.MULTILINE)


def beta(folder, section, temp):
    """Beta of one npn13G2 at the R12 operating point, from ngspice."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    kit = tech.kit_root()
    folder.mkdir(parents=True, exist_ok=True)
    benchrun.spiceinit(folder, kit)
    (folder / "beta.sp").write_text(DECK.format(section=section, temp=temp))

    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name)
    result = subprocess.run(["ngspice", "-b", "beta.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    found = BETA.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1 or re.search(r"^\s*error", result.stdout + result.stderr,
                                                              re.MULTILINE | re.IGNORECASE):
        pytest.fail(f"ngspice beta run in {folder} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return float(found[0])


def near(value, expected):
    return abs(value / expected - 1) <= TOLERANCE


# ---------------------------------------------------------------- tolerance

@pytest.mark.parametrize("ratio, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_tolerance_edges(ratio, inside):
    assert near(ratio * 500.0, 500.0) is inside


def test_tolerance_catches_factor_of_two_and_swapped_corners():
    values = [expected for _, _, expected in CORNERS.values()]
    for value in values:
        assert not near(2 * value, value) and not near(value / 2, value)
        for other in values:
            assert near(value, other) is (value == other)


# ---------------------------------------------------------------- model

@pytest.mark.parametrize("corner", list(CORNERS))
def test_beta_at_corner(tmp_path, corner):
    section, temp, expected = CORNERS[corner]
    value = beta(tmp_path, section, temp)
    assert near(value, expected), f"{corner}: beta {value:.1f}, expected {expected:.0f} within 10 %"


# Either extreme corner run at the other's temperature lands outside the
# bands of both, so a swapped HBT corner or temperature is caught.
@pytest.mark.parametrize("section, temp", [("hbt_wcs", -40), ("hbt_bcs", 85)])
def test_swapped_corner_is_caught(tmp_path, section, temp):
    value = beta(tmp_path, section, temp)
    assert not near(value, CORNERS["slow_hot"][2]) and not near(value, CORNERS["fast_cold"][2]), value


def test_unknown_library_section_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="failed"):
        beta(tmp_path, "hbt_nokit", 27)
