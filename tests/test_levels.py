# ----------------------------------------------------------------------
# test_levels.py  post script of the VGA base levels
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "levels.py"
TABLE = ROOT / "benches" / "vga_truth_table.inc"
FINGERS = ["base", "f0", "f1", "f2", "f3"]
HIGH, LOW = 2.76, 2.46


def codes():
    return [int(code) for code in re.findall(r"^\.csparam s_c(\d+)", TABLE.read_text(), re.MULTILINE)]


def select(code):
    return int(re.search(rf"^\.csparam s_c{code}\s*=\s*(\d+)", TABLE.read_text(), re.MULTILINE)[1])


def log_lines(change=None):
    """bo_ and bd_ lines of a good op run, with change(line, finger, code, value) applied to each."""
    lines = ["Circuit: VGA operating point at every gain code", "Doing analysis at TEMP = 27.000000"]
    for code in codes():
        for finger in FINGERS:
            on = finger == "base" or select(code) >> int(finger[1:]) & 1
            for line, value in (("bo", HIGH if on else LOW), ("bd", LOW if on else HIGH)):
                if change:
                    value = change(line, finger, code, value)
                if value is not None:
                    lines.append(f"{line}_{finger}_v_c{code} = {value}")
    return lines


def run(folder, lines, *options):
    folder.mkdir(parents=True, exist_ok=True)
    if lines is not None:
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), *options], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=60)
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in found.items()}, result.stderr


def test_good_levels_pass(tmp_path):
    status, found, error = run(tmp_path, log_lines())
    assert status == 0, error
    assert found["base_pairs_checked"] == len(FINGERS) * len(codes())
    assert found["base_split_sensed_min_v"] == pytest.approx(HIGH - LOW)


@pytest.mark.parametrize("gap, passes", [(0.201, True), (0.199, False)])
def test_just_past_the_least_distance(tmp_path, gap, passes):
    """f2's lines at code 5 only gap volts apart, in the right sense."""
    def change(line, finger, code, value):
        if finger == "f2" and code == 5:
            on = select(code) >> 2 & 1
            return LOW + gap if (line == "bo") == bool(on) else LOW
        return value
    status, found, error = run(tmp_path, log_lines(change))
    assert (status == 0) == passes, error
    if passes:
        assert found["base_split_sensed_min_v"] == pytest.approx(gap)
    else:
        assert "finger f2 at code 5" in error and not found


@pytest.mark.parametrize("finger, code", [("f0", 0), ("f0", 1), ("f3", 15), ("base", 7)])
def test_swapped_sense_fails(tmp_path, finger, code):
    def change(line, name, at, value):
        if name == finger and at == code:
            return LOW if value == HIGH else HIGH
        return value
    status, found, error = run(tmp_path, log_lines(change))
    assert status != 0 and not found
    assert f"finger {finger} at code {code}" in error


@pytest.mark.parametrize("level", [LOW, HIGH, (HIGH + LOW) / 2])
def test_both_lines_at_one_level_fail(tmp_path, level):
    """Both lines of f1 held at one level at code 9, as a missing complement gives (finding R4)."""
    def change(line, finger, code, value):
        return level if finger == "f1" and code == 9 else value
    status, found, error = run(tmp_path, log_lines(change))
    assert status != 0 and not found
    assert "finger f1 at code 9" in error


def test_worst_pair_named_in_both_orders(tmp_path):
    """Two bad pairs: the one further under the limit is named, whichever comes first."""
    def bad(first, second):
        def change(line, finger, code, value):
            for name, split in ((first, 0.05), (second, 0.10)):
                if finger == name and code == 3:
                    on = finger == "base" or select(code) >> int(finger[1:]) & 1
                    return LOW + split if (line == "bo") == bool(on) else LOW
            return value
        return change
    for first, second in (("f0", "f3"), ("f3", "f0")):
        status, _, error = run(tmp_path / first, log_lines(bad(first, second)))
        assert status != 0
        assert f"finger {first} at code 3" in error


@pytest.mark.parametrize("what", ["missing code", "garbled value", "garbled name", "twice", "empty", "no file"])
def test_bad_log_fails(tmp_path, what):
    lines = log_lines()
    if what == "missing code":
        lines = [line for line in lines if not line.startswith("bd_f2_v_c11 ")]
    elif what == "garbled value":
        lines = [line.replace("= 2.46", "= 2.4x6", 1) if line.startswith("bd_f1_v_c2 ") else line for line in lines]
    elif what == "garbled name":
        lines.append("bo_f1_v_cX = 2.76")
    elif what == "twice":
        lines.append(lines[-1])
    elif what == "empty":
        lines = ["Circuit: nothing printed"]
    elif what == "no file":
        lines = None
    status, found, error = run(tmp_path, lines)
    assert status != 0 and not found, what
    assert error.startswith("levels: ")


@pytest.mark.parametrize("body", [None, "* nothing\n", ".csparam s_c0 = 0\n.csparam s_c2 = 2\n",
                                  ".csparam s_c0 = zero\n"])
def test_bad_truth_table_fails(tmp_path, body):
    table = tmp_path / "table.inc"
    if body is not None:
        table.write_text(body)
    status, found, error = run(tmp_path / "run", log_lines(), "--table", str(table))
    assert status != 0 and not found


# ---------------------------------------------------------------- codes given

def only(codes):
    """A change that drops every level outside codes."""
    return lambda line, finger, code, value: value if code in codes else None


def test_given_codes_pass(tmp_path):
    status, found, error = run(tmp_path, log_lines(only({0, 15})), "--codes", "0,15")
    assert status == 0, error
    assert found["base_pairs_checked"] == len(FINGERS) * 2


@pytest.mark.parametrize("gap, passes", [(0.201, True), (0.199, False)])
def test_given_code_just_past_the_least_distance(tmp_path, gap, passes):
    def change(line, finger, code, value):
        if code not in (0, 15):
            return None
        if finger == "f3" and code == 15:
            return LOW + gap if line == "bo" else LOW
        return value
    status, found, error = run(tmp_path, log_lines(change), "--codes", "0,15")
    assert (status == 0) == passes, error
    if not passes:
        assert "finger f3 at code 15" in error and not found


def test_given_code_missing_fails(tmp_path):
    status, found, error = run(tmp_path, log_lines(only({0})), "--codes", "0,15")
    assert status != 0 and not found
    assert "no level bo_base_v_c15" in error


def test_code_not_given_fails(tmp_path):
    """Levels of a code that --codes leaves out mean that the deck and its post disagree."""
    status, found, error = run(tmp_path, log_lines(only({0, 7, 15})), "--codes", "0,15")
    assert status != 0 and not found
    assert "code 7, which is not among the codes checked" in error


@pytest.mark.parametrize("codes, problem", [("0,x", "not a comma-separated list"), ("", "not a comma-separated list"),
                                            ("0,0", "names a code twice"), ("0,16", "no code 16")])
def test_bad_codes_fail(tmp_path, codes, problem):
    status, found, error = run(tmp_path, log_lines(only({0, 15})), "--codes", codes)
    assert status != 0 and not found
    assert problem in error
