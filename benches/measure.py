# ----------------------------------------------------------------------
# measure.py  wrdata reader and reductions of the VGA benches
# ----------------------------------------------------------------------
"""Reads the files that ngspice's wrdata writes (after set wr_singlescale
and set wr_vecnames) and reduces their vectors to figures. Every function
raises MeasureError where a figure cannot be measured."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0_K      = 290.0
DB_3      = 20 * math.log10(math.sqrt(2))
MATCH     = 1e-9

# wrdata prints nine significant digits, so a time value carries up to
# 5e-9 of itself in rounding; a step between two printed times can be off by
# twice that without the grid being non-uniform.
UNIFORM   = 1e-6
PRINTED   = 1e-8
WHOLE     = 1e-6


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read(path, scale=None):
    """The scale and a dict of name to vector of one wrdata file. A name
    that heads two adjacent columns is a complex vector (real, imaginary).
    With scale given, the first column must carry that name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path} ends inside a row (truncated)")

    lines = [line for line in text.splitlines() if line.strip()]
    names = lines[0].split()
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not {scale!r}")
    columns = columns_of(names[1:], path)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds a header and no rows")

    table = np.array(rows)
    vectors = {}
    for name, first, width in columns:
        if width == 2:
            vectors[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            vectors[name] = table[:, first]
    return table[:, 0], vectors


def columns_of(names, path):
    """(name, first column, 1 or 2) for every vector of a header."""
    if not names:
        raise MeasureError(f"{path}: the header names no vectors")
    columns = []
    index = 0
    while index < len(names):
        name = names[index]
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        if index + width < len(names) and names[index + width] == name:
            raise MeasureError(f"{path}: {name!r} heads more than two adjacent columns")
        if any(name == seen for seen, _, _ in columns):
            raise MeasureError(f"{path}: {name!r} heads two separate columns")
        columns.append((name, index + 1, width))
        index += width
    return columns


def vector(vectors, name, path, complex_=False):
    """One vector of a file read by read(), of the kind asked for."""
    if name not in vectors:
        raise MeasureError(f"{path} has no column {name!r} (it has {', '.join(vectors)})")
    value = vectors[name]
    if complex_ and not np.iscomplexobj(value):
        raise MeasureError(f"{path}: {name!r} is real, a complex vector (two columns) is needed")
    if not complex_ and np.iscomplexobj(value):
        raise MeasureError(f"{path}: {name!r} is complex, a real vector (one column) is needed")
    return value


# ---------------------------------------------------------------- interpolation

def paired(first, second, what, least):
    """first as floats and second as given, one-dimensional, of one length of at least least."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second)
    if first.ndim != 1 or first.shape != second.shape:
        raise MeasureError(f"the {what} differ in length")
    if len(first) < least:
        raise MeasureError(f"the {what} hold {len(first)} points, {least} or more needed")
    return first, second


def check_sweep(freq, values, least=1):
    freq, values = paired(freq, values, "sweep and its values", least)
    if np.any(freq <= 0):
        raise MeasureError("the sweep holds a frequency that is not positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep frequencies do not rise")
    return freq, values


def at_log(freq, values, f0):
    """values at f0, linear in log f. A point within 1e-9 of f0 is taken as it is."""
    freq, values = check_sweep(freq, values)
    close = np.flatnonzero(np.abs(freq - f0) <= MATCH * f0)
    if close.size:
        return float(values[close[0]])
    if not freq[0] < f0 < freq[-1]:
        raise MeasureError(f"{f0:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(math.log(f0), np.log(freq), values))


def crossing_log(f_a, y_a, f_b, y_b, level):
    """Frequency where a line in log f from (f_a, y_a) to (f_b, y_b) meets level."""
    share = (level - y_a) / (y_b - y_a)
    return math.exp(math.log(f_a) + share * (math.log(f_b) - math.log(f_a)))


def db(h):
    magnitude = np.abs(np.asarray(h))
    if np.any(magnitude <= 0):
        raise MeasureError("a transfer of zero has no level in dB")
    return 20 * np.log10(magnitude)


# ---------------------------------------------------------------- small-signal figures

def gain_at(freq, h, f0):
    """20log10|h| at f0, in dB."""
    return at_log(freq, db(h), f0)


def phase_at(freq, h, f0):
    """Phase of h at f0 in degrees, unwrapped upwards from the lowest frequency."""
    freq, h = check_sweep(freq, h)
    return at_log(freq, np.degrees(np.unwrap(np.angle(h))), f0)


def upper_3db(freq, h, f_ref):
    """First frequency above f_ref where |h| lies 3.0103 dB below its level at f_ref."""
    freq, h = check_sweep(freq, h, least=2)
    level = db(h)
    last_f, last_y = f_ref, gain_at(freq, h, f_ref)
    limit = last_y - DB_3
    for frequency, value in zip(freq, level):
        if frequency <= f_ref * (1 + MATCH):
            continue
        if value <= limit:
            return crossing_log(last_f, last_y, frequency, value, limit)
        last_f, last_y = frequency, value
    raise MeasureError(f"|h| stays within 3 dB of its level at {f_ref:g} Hz up to {freq[-1]:g} Hz")


def code_figures(gains_db, phases_deg, bandwidths_hz):
    """Range, least step, phase spread and least bandwidth over the codes (code 0 first)."""
    gains = np.asarray(gains_db, dtype=float)
    phases = np.asarray(phases_deg, dtype=float)
    bandwidths = np.asarray(bandwidths_hz, dtype=float)
    if not len(gains) == len(phases) == len(bandwidths):
        raise MeasureError("the codes' gains, phases and bandwidths differ in count")
    if len(gains) < 2:
        raise MeasureError(f"{len(gains)} code given, two or more needed")
    return {"range_db": float(gains[-1] - gains[0]),
            "step_min_db": float(np.min(np.diff(gains))),
            "phase_spread_deg": float(np.max(phases) - np.min(phases)),
            "bw_min_ghz": float(np.min(bandwidths)) / 1e9}


# ---------------------------------------------------------------- large-signal figures

def fundamental(time, y, frequency, periods):
    """Peak amplitude and phase in degrees (y = A cos(2 pi f t + phase), t from
    zero) of the component at frequency, over the last whole periods."""
    time, y = paired(time, y, "record's time and values", 2)
    y = y.astype(float)
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"{periods} is not a whole count of periods")
    periods = int(periods)
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency:g} Hz is not positive")

    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise MeasureError("the record's time does not rise")
    allowed = UNIFORM * step + PRINTED * np.maximum(np.abs(time[:-1]), np.abs(time[1:]))
    worst = int(np.argmax(np.abs(steps - step) - allowed))
    if abs(steps[worst] - step) > allowed[worst]:
        raise MeasureError(f"the time grid is not uniform: step {steps[worst]:.6g} s at "
                           f"{time[worst]:.6g} s against a mean of {step:.6g} s")

    per_period = 1 / (frequency * step)
    whole = round(per_period)
    if abs(per_period - whole) > WHOLE * per_period:
        raise MeasureError(f"a period holds {per_period:.9g} samples, not a whole number")
    if whole < 3:
        raise MeasureError(f"a period holds {whole} samples, three or more needed")
    count = whole * periods
    if count > len(time):
        raise MeasureError(f"the record holds {len(time)} samples, {periods} periods need {count}")

    window = y[-count:]
    spectrum = np.fft.rfft(window)
    component = spectrum[periods]
    amplitude = 2 * abs(component) / count
    start = time[-count]
    phase = math.degrees(np.angle(component) - 2 * math.pi * frequency * start)
    return float(amplitude), (phase + 180.0) % 360.0 - 180.0


def available_dbm(amplitude, resistance):
    """Available power in dBm of a source of peak EMF amplitude and resistance."""
    if not amplitude > 0:
        raise MeasureError(f"source amplitude {amplitude:g} V has no power in dBm")
    if not resistance > 0:
        raise MeasureError(f"source resistance {resistance:g} ohm is not positive")
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def compression_point(power_dbm, gain_db, drop_db=1.0):
    """Input power where the gain falls drop_db below the first (small-signal) gain."""
    power, gain = paired(power_dbm, gain_db, "powers and gains", 2)
    gain = gain.astype(float)
    if np.any(np.diff(power) <= 0):
        raise MeasureError("the input powers do not rise")
    drop = gain[0] - gain
    for index in range(1, len(power)):
        if drop[index] >= drop_db:
            share = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
            return float(power[index - 1] + share * (power[index] - power[index - 1]))
    raise MeasureError(f"the gain falls at most {np.max(drop):.3f} dB up to {power[-1]:g} dBm, "
                       f"{drop_db:g} dB not reached")


# ---------------------------------------------------------------- noise

def noise_figure(freq, onoise, gain, resistance, t0=T0_K):
    """Noise figure in dB at each frequency, from the output noise density with
    the source resistors noiseless and the gain from the source EMF."""
    freq, onoise = check_sweep(freq, onoise)
    gain = np.asarray(gain)
    if gain.shape != freq.shape:
        raise MeasureError("the noise and the gain differ in length")
    if np.iscomplexobj(onoise) or np.any(onoise < 0):
        raise MeasureError("the output noise density must be real and not negative")
    if not resistance > 0:
        raise MeasureError(f"source resistance {resistance:g} ohm is not positive")
    if np.any(np.abs(gain) <= 0):
        raise MeasureError("a gain of zero gives no noise figure")
    source = 4 * BOLTZMANN * t0 * resistance * np.abs(gain) ** 2
    return 10 * np.log10(1 + onoise ** 2 / source)


def nf_max(freq, nf_db, f_low, f_high):
    """Largest noise figure over [f_low, f_high], the ends interpolated in log f."""
    freq, nf_db = check_sweep(freq, nf_db)
    if not f_low <= f_high:
        raise MeasureError(f"the range {f_low:g} to {f_high:g} Hz is empty")
    ends = [at_log(freq, nf_db, f_low), at_log(freq, nf_db, f_high)]
    inside = nf_db[(freq >= f_low) & (freq <= f_high)]
    return float(max(ends + list(inside)))


# ---------------------------------------------------------------- post scripts

def arguments(description, options=()):
    """Parser with --dir and the script's own (flag, default, help) options."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    for flag, default, text in options:
        kind = int if isinstance(default, int) else float
        parser.add_argument(flag, type=kind, default=default, help=f"{text} (default {default:g})")
    return parser


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def post(name, figures):
    """Runs figures() and prints its result as name = number lines; 0 or 1."""
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            found = figures()
        for figure, value in found.items():
            if not math.isfinite(value):
                raise MeasureError(f"{figure} came out as {value}")
    except (MeasureError, FloatingPointError, ZeroDivisionError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0
