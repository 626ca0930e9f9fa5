# ----------------------------------------------------------------------
# test_measure.py  wrdata reader, reductions and VGA post scripts
# ----------------------------------------------------------------------

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import benchrun

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES_DIR = ROOT / "tests" / "cases" / "measure"
ATTENUATOR = CASES_DIR / "attenuator.sp"
TIMEOUT_S = 120


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


measure = load("measure")
MeasureError = measure.MeasureError


# ---------------------------------------------------------------- writers

def write_data(path, scale_name, scale, vectors):
    """A file in the layout of ngspice's wrdata with wr_singlescale and
    wr_vecnames: a complex vector takes two columns under one name."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_script(name, folder, *options, env=None):
    """Return code, figures and stderr of a post script run as signoff runs it."""
    command = [sys.executable, str(BENCHES / f"{name}.py")] + list(options)
    if folder is not None:
        command += ["--dir", str(folder)]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment,
                            timeout=TIMEOUT_S)
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        found[match[1]] = float(match[2])
    return result.returncode, found, result.stderr


# ---------------------------------------------------------------- reader

def test_read_real_and_complex(tmp_path):
    freq = np.array([1e9, 2e9])
    h = np.array([0.5 - 0.25j, -0.125 + 1j])
    path = write_data(tmp_path / "h.data", "frequency", freq, {"h": h, "g": np.abs(h)})
    assert path.read_text().splitlines()[0] == " frequency       h               h               g              "
    scale, vectors = measure.read(path, scale="frequency")
    assert np.allclose(scale, freq)
    assert np.allclose(vectors["h"], h) and np.iscomplexobj(vectors["h"])
    assert np.allclose(vectors["g"], np.abs(h)) and not np.iscomplexobj(vectors["g"])


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("damage, problem", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(""), "empty"),
    (lambda path: path.write_text(path.read_text().splitlines()[0] + "\n"), "no rows"),
    (lambda path: path.write_text(path.read_text()[:-20]), "truncated"),
    (lambda path: cut_row(path), "fields"),
    (lambda path: garble(path, "2.50000000e-01", "2.5000000oe-01"), "not a number"),
    (lambda path: garble(path, "2.50000000e-01", "nan"), "not finite"),
    (lambda path: garble(path, "h               h               g", "h               g               h"),
     "heads two separate"),
    (lambda path: garble(path, "g  ", "h  "), "more than two"),
    (lambda path: garble(path, "frequency", "time     "), "first column"),
])
def test_read_fails(tmp_path, damage, problem):
    path = write_data(tmp_path / "h.data", "frequency", [1e9, 2e9, 3e9],
                      {"h": [0.25 + 0.5j, 0.5, 0.75], "g": [1.0, 2.0, 3.0]})
    damage(path)
    with pytest.raises(MeasureError, match=problem):
        measure.read(path, scale="frequency")


def test_vector_kind_and_presence(tmp_path):
    path = write_data(tmp_path / "h.data", "frequency", [1e9], {"h": [1 + 1j], "g": [1.0]})
    _, vectors = measure.read(path)
    with pytest.raises(MeasureError, match="no column 'x'"):
        measure.vector(vectors, "x", path)
    with pytest.raises(MeasureError, match="is real"):
        measure.vector(vectors, "g", path, complex_=True)
    with pytest.raises(MeasureError, match="is complex"):
        measure.vector(vectors, "h", path)


# ---------------------------------------------------------------- small-signal reductions

def rc_pole(freq, resistance, capacitance):
    return 1 / (1 + 2j * np.pi * freq * resistance * capacitance)


def test_rc_pole_bandwidth():
    resistance, capacitance = 50.0, 1e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    freq = np.logspace(8, 11, 61)
    found = measure.upper_3db(freq, rc_pole(freq, resistance, capacitance), 1e8)
    assert found == pytest.approx(pole, rel=0.01)


def test_divider_gain_and_phase():
    freq = np.logspace(8, 10, 21)
    ratio = 200.0 / (100.0 + 200.0)
    for sign, phase in ((1, 0.0), (-1, 180.0)):
        h = np.full(freq.shape, sign * ratio, dtype=complex)
        assert measure.gain_at(freq, h, 3.3e9) == pytest.approx(20 * math.log10(ratio), abs=1e-12)
        assert measure.phase_at(freq, h, 3.3e9) == pytest.approx(phase, abs=1e-9)


def test_phase_unwraps_from_lowest():
    freq = np.linspace(1e8, 1e10, 100)
    delay = 100e-12
    h = np.exp(-2j * np.pi * freq * delay)
    assert measure.phase_at(freq, h, freq[80]) == pytest.approx(-360 * freq[80] * delay, abs=1e-6)


def test_gain_interpolates_in_log_frequency():
    freq = np.array([1e9, 1e10])
    h = np.array([1.0, 0.1], dtype=complex)
    assert measure.gain_at(freq, h, math.sqrt(1e9 * 1e10)) == pytest.approx(-10.0)


@pytest.mark.parametrize("f0", [0.99e9, 1.01e10])
def test_gain_outside_sweep_fails(f0):
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.gain_at([1e9, 1e10], [1.0, 0.5], f0)


def test_bandwidth_sweep_ends_just_before():
    resistance, capacitance = 50.0, 1e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    freq = np.logspace(8, math.log10(pole * 0.999), 40)
    with pytest.raises(MeasureError, match="stays within 3 dB"):
        measure.upper_3db(freq, rc_pole(freq, resistance, capacitance), 1e8)
    freq = np.append(freq, pole * 1.001)
    assert measure.upper_3db(freq, rc_pole(freq, resistance, capacitance), 1e8) == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("gains, step", [
    ([-20.0, -18.5, -19.0, -16.0], -0.5),
    ([-16.0, -19.0, -18.5, -20.0], -3.0),
    ([-20.0, -19.0, -17.0, -14.0], 1.0),
    ([-20.0, -17.0, -15.0, -14.5], 0.5),
])
def test_range_and_least_step_either_order(gains, step):
    found = measure.code_figures(gains, [0.0] * 4, [5e9] * 4)
    assert found["range_db"] == pytest.approx(gains[-1] - gains[0])
    assert found["step_min_db"] == pytest.approx(step)


@pytest.mark.parametrize("phases", [[-30.0, -27.5, -31.25, -29.0], [-29.0, -31.25, -27.5, -30.0],
                                    [-27.5, -31.25, -30.0, -29.0]])
def test_phase_spread_either_order(phases):
    assert measure.code_figures([0, 1, 2, 3], phases, [5e9] * 4)["phase_spread_deg"] == pytest.approx(3.75)


@pytest.mark.parametrize("bandwidths", [[6e9, 4.5e9, 7e9], [4.5e9, 7e9, 6e9], [7e9, 6e9, 4.5e9]])
def test_least_bandwidth_either_order(bandwidths):
    assert measure.code_figures([0, 1, 2], [0, 0, 0], bandwidths)["bw_min_ghz"] == pytest.approx(4.5)


def test_one_code_fails():
    with pytest.raises(MeasureError, match="two or more"):
        measure.code_figures([1.0], [0.0], [1e9])


# ---------------------------------------------------------------- fundamental

def record(frequency, per_period, periods, start=0.0):
    step = 1 / (frequency * per_period)
    return start + step * np.arange(per_period * periods + 1)


@pytest.mark.parametrize("phase", [-150.0, -20.0, 0.0, 75.0, 179.0])
def test_fundamental_of_pure_sine(phase):
    frequency, amplitude = 1e9, 0.37
    time = record(frequency, 50, 7, start=0.3e-9)
    angle = 2 * np.pi * frequency * time
    y = 0.8 + amplitude * np.cos(angle + math.radians(phase)) + 0.2 * np.cos(2 * angle + 1) \
        + 0.05 * np.sin(3 * angle)
    found, found_phase = measure.fundamental(time, y, frequency, 4)
    assert found == pytest.approx(amplitude, rel=1e-9)
    assert found_phase == pytest.approx(phase, abs=1e-7)


def test_fundamental_from_printed_times(tmp_path):
    """A step of 1/37 ns printed to nine digits, 300 periods long, is still uniform."""
    frequency = 1e9
    time = record(frequency, 37, 300, start=2e-9)
    path = write_data(tmp_path / "tran.data", "time", time,
                      {"y": 0.5 * np.cos(2 * np.pi * frequency * time)})
    scale, vectors = measure.read(path, scale="time")
    assert measure.fundamental(scale, vectors["y"], frequency, 4)[0] == pytest.approx(0.5, rel=1e-6)


def test_window_one_sample_short_fails():
    frequency, per_period, periods = 1e9, 64, 4
    time = record(frequency, per_period, periods)[-per_period * periods:]
    y = np.cos(2 * np.pi * frequency * time)
    assert measure.fundamental(time, y, frequency, periods)[0] == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="4 periods need 256"):
        measure.fundamental(time[1:], y[1:], frequency, periods)


@pytest.mark.parametrize("error, whole", [(0.5e-6, True), (2e-6, False), (1e-3, False)])
def test_non_whole_samples_per_period_fails(error, whole):
    frequency = 1e9
    time = np.arange(600) / (frequency * 64 * (1 + error))
    y = np.cos(2 * np.pi * frequency * time)
    if whole:
        assert measure.fundamental(time, y, frequency, 4)[0] == pytest.approx(1.0, rel=1e-4)
    else:
        with pytest.raises(MeasureError, match="not a whole number"):
            measure.fundamental(time, y, frequency, 4)


@pytest.mark.parametrize("error, uniform", [(0.5e-6, True), (2e-6, False), (1e-2, False)])
def test_non_uniform_grid_fails(error, uniform):
    frequency = 1e9
    time = record(frequency, 64, 6)
    time[3:] += error * (time[1] - time[0])
    y = np.cos(2 * np.pi * frequency * time)
    if uniform:
        assert measure.fundamental(time, y, frequency, 4)[0] == pytest.approx(1.0, rel=1e-4)
    else:
        with pytest.raises(MeasureError, match="not uniform"):
            measure.fundamental(time, y, frequency, 4)


def ngspice(deck, folder):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    benchrun.spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M), result.stdout + result.stderr


def test_rc_pole_from_ngspice(tmp_path):
    """Transient fundamentals and ac sweep of the same pole, against the hand values."""
    deck = tmp_path / "rc_sine.sp"
    shutil.copy(CASES_DIR / "rc_sine.sp", deck)
    ngspice(deck, tmp_path)
    pole = 1 / (2 * math.pi * 50.0 * 1e-12)
    gain = -10 * math.log10(1 + (1e9 / pole) ** 2)
    phase = -math.degrees(math.atan(1e9 / pole))

    time, vectors = measure.read(tmp_path / "tran.data", scale="time")
    source, source_phase = measure.fundamental(time, vectors["vs"], 1e9, 4)
    output, output_phase = measure.fundamental(time, vectors["vout"], 1e9, 4)
    assert source == pytest.approx(0.2, rel=1e-3)
    assert source_phase == pytest.approx(-60.0, abs=0.1)
    assert 20 * math.log10(output / source) == pytest.approx(gain, abs=0.01)
    assert output_phase - source_phase == pytest.approx(phase, abs=0.1)

    freq, vectors = measure.read(tmp_path / "ac.data", scale="frequency")
    assert measure.gain_at(freq, vectors["h"], 1e9) == pytest.approx(gain, abs=1e-6)
    assert measure.phase_at(freq, vectors["h"], 1e9) == pytest.approx(phase, abs=1e-4)
    assert measure.upper_3db(freq, vectors["h"], 1e8) == pytest.approx(pole, rel=0.01)


def test_available_power():
    assert measure.available_dbm(1.0, 50.0) == pytest.approx(10 * math.log10(2.5))
    with pytest.raises(MeasureError):
        measure.available_dbm(0.0, 50.0)


# ---------------------------------------------------------------- compression

@pytest.mark.parametrize("drop, reached", [(0.99, False), (1.01, True)])
def test_compression_threshold(drop, reached):
    powers = [-40.0, -20.0, -10.0, 0.0]
    gains = [12.0, 12.0, 12.0 - drop / 2, 12.0 - drop]
    if reached:
        assert measure.compression_point(powers, gains) == pytest.approx(-10 + 10 * (1 - drop / 2) / (drop / 2))
    else:
        with pytest.raises(MeasureError, match="not reached"):
            measure.compression_point(powers, gains)


@pytest.mark.parametrize("powers", [[-40.0, -20.0, -20.0, 0.0], [-40.0, -10.0, -20.0, 0.0]])
def test_compression_powers_not_rising_fail(powers):
    with pytest.raises(MeasureError, match="do not rise"):
        measure.compression_point(powers, [12.0, 11.0, 10.0, 9.0])


# Cubic stage y = a1 x + a3 x^3 behind a matched source: vin is half of vs,
# and the 1 dB input amplitude is sqrt(0.145 a1 / |a3|).
FREQUENCY = 1e9
A1, A3    = 4.0, -29.0
POWERS    = [-40.0] + [float(power) for power in range(-30, -4)]


def cubic_folder(folder, per_period=64, periods=6, powers=POWERS, a3=A3):
    folder.mkdir(parents=True, exist_ok=True)
    time = record(FREQUENCY, per_period, periods)
    angle = 2 * np.pi * FREQUENCY * time + 0.4
    for run, power in enumerate(powers):
        source = math.sqrt(8 * 100.0 * 1e-3 * 10 ** (power / 10))
        vs = source * np.cos(angle)
        vin = vs / 2
        vout = 0.05 + A1 * vin + a3 * vin ** 3
        write_data(folder / f"tran{run}.data", "time", time,
                   {"vs": vs, "vin": vin, "vout": vout, "vbase": 0.9 * vin})
    write_data(folder / "powers.data", "index", np.arange(len(powers)), {"power_dbm": np.array(powers)})
    write_data(folder / "ac.data", "frequency", [FREQUENCY],
               {"hpin": np.array([A1 + 0j]), "hsrc": np.array([0.5 + 0.01j]),
                "hbase": np.array([0.9 * np.exp(-0.1j)])})
    return folder


def test_cubic_compression_point(tmp_path):
    code, found, stderr = run_script("fft", cubic_folder(tmp_path))
    assert code == 0, stderr
    amplitude = 2 * math.sqrt(0.145 * A1 / abs(A3))
    hand = 10 * math.log10(amplitude ** 2 / (8 * 100.0) / 1e-3)
    assert found["ip1db_dbm"] == pytest.approx(hand, abs=0.1)
    assert found["gain_ac_db"] == pytest.approx(20 * math.log10(A1))
    small = 0.5 * math.sqrt(8 * 100.0 * 1e-3 * 10 ** (POWERS[0] / 10))
    compression = 20 * math.log10(1 - 0.75 * abs(A3) / A1 * small ** 2)
    assert found["gain_diff_db"] == pytest.approx(compression, abs=1e-6)
    assert found["gain_diff_abs_db"] == pytest.approx(-compression, abs=1e-6)
    assert found["gain_tran_db"] == pytest.approx(found["gain_ac_db"] + compression, abs=1e-4)
    assert found["loss_source_pin_db"] == pytest.approx(-20 * math.log10(abs(0.5 + 0.01j)))
    assert found["loss_pin_base_db"] == pytest.approx(-20 * math.log10(0.9))
    assert found["compression_c0_db"] == 0.0
    assert found[f"compression_c{len(POWERS) - 1}_db"] > 1.0
    assert len([name for name in found if name.startswith("compression_c")]) == len(POWERS)


@pytest.mark.parametrize("offset, agrees", [(0.19, True), (-0.19, True), (0.21, False), (-0.21, False)])
def test_transient_must_agree_with_ac(tmp_path, offset, agrees):
    """The .ac gain moved by offset dB against the cubic's small-signal transient gain."""
    folder = cubic_folder(tmp_path)
    hpin = A1 * 10 ** (offset / 20)
    write_data(folder / "ac.data", "frequency", [FREQUENCY],
               {"hpin": np.array([hpin + 0j]), "hsrc": np.array([0.5 + 0.01j]),
                "hbase": np.array([0.9 * np.exp(-0.1j)])})
    code, found, stderr = run_script("fft", folder)
    if agrees:
        assert code == 0, stderr
        assert found["gain_diff_abs_db"] < 0.2
    else:
        assert code != 0 and not found
        assert "differ by more than 0.2 dB" in stderr


@pytest.mark.parametrize("offset, agrees", [(0.04, True), (-0.06, False), (0.06, False)])
def test_listed_power_against_measured(tmp_path, offset, agrees):
    folder = cubic_folder(tmp_path)
    listed = np.array(POWERS)
    listed[3] += offset
    write_data(folder / "powers.data", "index", np.arange(len(POWERS)), {"power_dbm": listed})
    code, found, stderr = run_script("fft", folder)
    if agrees:
        assert code == 0 and "ip1db_dbm" in found, stderr
    else:
        assert code != 0 and not found and "powers.data lists" in stderr


def test_powers_list_cut_at_a_row_fails(tmp_path):
    folder = cubic_folder(tmp_path)
    path = folder / "powers.data"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    code, found, stderr = run_script("fft", folder)
    assert code != 0 and not found and f"tran{len(POWERS) - 1}.data is there too" in stderr


# ---------------------------------------------------------------- short and full compression sweeps

def deck_powers(deck):
    """Input powers of a compression deck, in dBm, in their order."""
    text = (BENCHES / deck).read_text()
    count = int(re.search(r"^let powers = vector\((\d+)\)$", text, re.MULTILINE)[1])
    found = {int(index): float(value)
             for index, value in re.findall(r"^let powers\[(\d+)\]\s*=\s*(\S+)$", text, re.MULTILINE)}
    assert sorted(found) == list(range(count)), deck
    return [found[index] for index in range(count)]


def cubic_a3(p1db_dbm):
    """a3 of the cubic stage whose 1 dB point lies at p1db_dbm of available power."""
    pin = math.sqrt(8 * 100.0 * 1e-3 * 10 ** (p1db_dbm / 10)) / 2
    return -0.145 * A1 / pin ** 2


def both_sweeps(folder, p1db_dbm):
    """fft.py's results on the cubic with the powers of the short and the full deck."""
    found = {}
    for deck in ("vga_compression.sp", "vga_compression_full.sp"):
        found[deck] = run_script("fft", cubic_folder(folder / deck, powers=deck_powers(deck),
                                                     a3=cubic_a3(p1db_dbm)))
    return found["vga_compression.sp"], found["vga_compression_full.sp"]


def test_short_sweep_starts_small_signal():
    short, full = deck_powers("vga_compression.sp"), deck_powers("vga_compression_full.sp")
    assert short[0] == full[0] == -40.0
    assert len(short) < len(full)


# the schematic's tt and cold_mixed points, and the ends of the short sweep
@pytest.mark.parametrize("p1db", [-18.9, -16.73, -15.86, -13.1])
def test_short_sweep_equals_full_sweep(tmp_path, p1db):
    (code, short, stderr), (code_full, full, stderr_full) = both_sweeps(tmp_path, p1db)
    assert code == 0, stderr
    assert code_full == 0, stderr_full
    assert short["ip1db_dbm"] == pytest.approx(full["ip1db_dbm"], abs=0.05)
    assert short["ip1db_dbm"] == pytest.approx(p1db, abs=0.1)
    assert short["gain_diff_db"] == full["gain_diff_db"]


def test_short_sweep_reads_a_low_point_lower(tmp_path):
    """Under the short sweep's second power the point is read from the small-signal run, and comes out low."""
    (code, short, stderr), (code_full, full, stderr_full) = both_sweeps(tmp_path, -20.5)
    assert code == 0 and code_full == 0, stderr + stderr_full
    assert short["ip1db_dbm"] < full["ip1db_dbm"] < -20.0


def test_short_sweep_past_its_top_gives_no_figure(tmp_path):
    (code, short, stderr), (code_full, full, stderr_full) = both_sweeps(tmp_path, -12.5)
    assert code != 0 and not short and "not reached" in stderr
    assert code_full == 0 and full["ip1db_dbm"] == pytest.approx(-12.5, abs=0.1)


# ---------------------------------------------------------------- noise

def test_noise_figure_formula():
    freq = np.array([1e9, 2e9])
    gain = np.array([0.5, 0.5j])
    onoise = np.sqrt(4 * measure.BOLTZMANN * 290.0 * 100.0) * np.abs(gain)
    assert measure.noise_figure(freq, onoise, gain, 100.0) == pytest.approx([10 * math.log10(2)] * 2)


@pytest.mark.parametrize("nf_db, largest", [
    ([3.5, 2.0, 2.2, 2.1], 2.75),
    ([2.1, 2.2, 2.0, 3.5], 2.75),
    ([2.0, 3.5, 2.0, 2.0], 3.5),
])
def test_nf_max_either_order(nf_db, largest):
    freq = np.array([1e9, 2e9, 4e9, 8e9])
    assert measure.nf_max(freq, np.array(nf_db), math.sqrt(2) * 1e9, 4 * math.sqrt(2) * 1e9) \
        == pytest.approx(largest)


@pytest.mark.parametrize("low, high", [(0.9e9, 5e9), (1e9, 8.1e9)])
def test_nf_range_not_covered_fails(low, high):
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.nf_max([1e9, 2e9, 8e9], [2.0, 2.0, 2.0], low, high)


def attenuator(folder, loss_db, celsius):
    """Runs the matched pi attenuator deck in folder at one loss and temperature."""
    text = ATTENUATOR.read_text()
    for old, new in ((".param loss_db = 6\n", f".param loss_db = {loss_db}\n"),
                     (".temp 16.85\n", f".temp {celsius}\n")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    deck = folder / "attenuator.sp"
    deck.write_text(text)
    ngspice(deck, folder)
    _, vectors = measure.read(folder / "gain.data", scale="frequency")
    assert -20 * np.log10(2 * np.abs(vectors["h"])) == pytest.approx(loss_db, abs=1e-3)
    return folder


@pytest.mark.parametrize("loss_db", [6.0, 10.0])
def test_attenuator_noise_figure_is_its_loss(tmp_path, loss_db):
    code, found, stderr = run_script("noise", attenuator(tmp_path, loss_db, 16.85))
    assert code == 0, stderr
    for name in ("nf_db", "nf_low_db", "nf_high_db"):
        assert found[name] == pytest.approx(loss_db, abs=0.05)


@pytest.mark.parametrize("loss_db", [6.0, 10.0])
def test_attenuator_noise_figure_at_27c(tmp_path, loss_db):
    code, found, stderr = run_script("noise", attenuator(tmp_path, loss_db, 27))
    assert code == 0, stderr
    loss = 10 ** (loss_db / 10)
    hand = 10 * math.log10(1 + (loss - 1) * (27 + 273.15) / 290.0)
    assert found["nf_db"] == pytest.approx(hand, abs=0.01)
    assert found["nf_db"] - loss_db > 0.1


def noise_folder(folder, gain_freq=None):
    freq = np.linspace(0.5e9, 6e9, 12)
    gain = np.full(freq.shape, 2.0 + 1j)
    onoise = np.sqrt(4 * measure.BOLTZMANN * 290.0 * 100.0) * np.abs(gain) * np.linspace(1.0, 2.0, 12)
    write_data(folder / "noise.data", "frequency", freq, {"onoise_spectrum": onoise})
    write_data(folder / "gain.data", "frequency", freq if gain_freq is None else gain_freq, {"h": gain})
    return folder


def test_noise_grids_must_agree(tmp_path):
    freq = np.linspace(0.5e9, 6e9, 12)
    code, found, stderr = run_script("noise", noise_folder(tmp_path, freq * (1 + 1e-7)))
    assert code != 0 and not found and "different frequency grids" in stderr


# ---------------------------------------------------------------- codes script

def code_gain(code):
    return -10 + 1.5 * code


def code_pole(code):
    return (6.0 + 0.25 * code) * 1e9


def codes_folder(folder, codes=16, phases=None):
    freq = np.logspace(8, 10.5, 101)
    for code in range(codes):
        phase = math.radians(phases[code] if phases else 0.0)
        h = 10 ** (code_gain(code) / 20) * np.exp(1j * phase) / (1 + 1j * freq / code_pole(code))
        write_data(folder / f"code{code}.data", "frequency", freq, {"h": h})
    return folder


def test_codes_script(tmp_path):
    code, found, stderr = run_script("codes", codes_folder(tmp_path))
    assert code == 0, stderr
    names = [f"gain_c{code}_db" for code in range(16)] + ["range_db", "step_min_db", "phase_spread_deg",
                                                           "bw_min_ghz", "gain_max_db"]
    assert list(found) == names
    gains = [code_gain(code) - 10 * math.log10(1 + (1e9 / code_pole(code)) ** 2) for code in range(16)]
    assert [found[f"gain_c{code}_db"] for code in range(16)] == pytest.approx(gains, abs=1e-4)
    assert found["range_db"] == pytest.approx(gains[-1] - gains[0], abs=1e-4)
    assert found["step_min_db"] == pytest.approx(min(np.diff(gains)), abs=1e-4)
    spread = math.degrees(math.atan(5 / 6) - math.atan(5 / 9.75))
    assert found["phase_spread_deg"] == pytest.approx(spread, abs=0.05)
    # 3 dB below the level at 1 GHz, not at DC
    assert found["bw_min_ghz"] == pytest.approx(6.0 * math.sqrt(1 + 2 / 6.0 ** 2), rel=0.01)
    assert found["gain_max_db"] == found["gain_c15_db"]


def test_codes_count_and_environment(tmp_path):
    folder = codes_folder(tmp_path, codes=4)
    code, found, stderr = run_script("codes", None, "--codes", "4", env={"SIGNOFF_DIR": str(folder)})
    assert code == 0, stderr
    assert len(found) == 4 + 5
    code, found, stderr = run_script("codes", folder)
    assert code != 0 and not found and "code4.data" in stderr


def test_codes_file_beyond_count_fails(tmp_path):
    code, found, stderr = run_script("codes", codes_folder(tmp_path, codes=5), "--codes", "4")
    assert code != 0 and not found and "code4.data is there too" in stderr


@pytest.mark.parametrize("phases", [[-178.0, 179.5], [179.5, -178.0]])
def test_codes_phase_across_half_turn(tmp_path, phases):
    """Codes that start on either side of 180 degrees are a few degrees apart, not a turn."""
    code, found, stderr = run_script("codes", codes_folder(tmp_path, codes=2, phases=phases), "--codes", "2")
    assert code == 0, stderr
    at_5ghz = [phase - math.degrees(math.atan(5e9 / code_pole(code))) for code, phase in enumerate(phases)]
    assert found["phase_spread_deg"] == pytest.approx(360 - abs(at_5ghz[0] - at_5ghz[1]), abs=0.05)


def test_codes_bandwidth_beyond_sweep_fails(tmp_path):
    folder = codes_folder(tmp_path)
    freq = np.logspace(8, math.log10(5.9e9), 50)
    write_data(folder / "code0.data", "frequency", freq, {"h": 0.3 / (1 + 1j * freq / 6e9)})
    code, found, stderr = run_script("codes", folder)
    assert code != 0 and not found and "code0.data" in stderr


# ---------------------------------------------------------------- failing inputs of every script

def truncate(path):
    text = path.read_text()
    path.write_text(text[:len(text) * 3 // 5])


def cut_row(path):
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def garble_number(path):
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = fields[1].replace("e", "x")
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def rename_column(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    lines[0] = " ".join([names[0], "wrong"] + names[2:])
    path.write_text("\n".join(lines) + "\n")


DAMAGES = {"missing": lambda path: path.unlink(), "truncated": truncate, "short row": cut_row,
           "garbled": garble_number, "wrong column": rename_column}
CASES = [("codes", codes_folder, "code7.data"),
         ("fft", cubic_folder, "powers.data"),
         ("fft", cubic_folder, "tran5.data"),
         ("fft", cubic_folder, "ac.data"),
         ("noise", noise_folder, "noise.data"),
         ("noise", noise_folder, "gain.data")]


@pytest.mark.parametrize("script, make, file", CASES)
def test_script_passes_undamaged(tmp_path, script, make, file):
    code, found, stderr = run_script(script, make(tmp_path))
    assert code == 0 and found and not stderr


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("script, make, file", CASES)
def test_script_fails_on_damaged_file(tmp_path, script, make, file, damage):
    folder = make(tmp_path)
    DAMAGES[damage](folder / file)
    code, found, stderr = run_script(script, folder)
    assert code != 0
    assert not found
    assert file in stderr


@pytest.mark.parametrize("script", ["codes", "fft", "noise"])
def test_script_without_folder_fails(script):
    code, found, stderr = run_script(script, None)
    assert code != 0 and not found and "SIGNOFF_DIR" in stderr
