# ----------------------------------------------------------------------
# fft.py  compression and gain checks of the VGA
# ----------------------------------------------------------------------
"""Post of vga_compression.sp and vga_compression_full.sp. Reads
powers.data, tran0.data to tranN.data and ac.data from the run folder."""

import math
import sys

from measure import (MeasureError, arguments, available_dbm, compression_point, fundamental, gain_at, post,
                     read, run_folder, vector)

OPTIONS = (("--frequency", 1e9, "test frequency, Hz"),
           ("--periods", 4, "whole periods at the end of each record"),
           ("--resistance", 100.0, "total source resistance, ohm"),
           ("--agreement", 0.2, "largest difference of the transient and .ac gains, dB"))

# largest difference of the measured and listed source power, dB
POWER_MATCH_DB = 0.05


def amplitude(path, time, vectors, name, frequency, periods):
    try:
        peak = fundamental(time, vector(vectors, name, path), frequency, periods)[0]
    except MeasureError as error:
        raise MeasureError(f"{path} {name}: {error}") from None
    if not peak > 0:
        raise MeasureError(f"{path}: {name} holds nothing at {frequency:g} Hz")
    return peak


def figures(folder, frequency, periods, resistance, agreement=0.2):
    # listed powers
    path = folder / "powers.data"
    _, vectors = read(path, scale="index")
    asked = vector(vectors, "power_dbm", path)
    if len(asked) < 2:
        raise MeasureError(f"{path} lists {len(asked)} run, two or more needed")
    if (folder / f"tran{len(asked)}.data").exists():
        raise MeasureError(f"{path} lists {len(asked)} runs, but tran{len(asked)}.data is there too")

    # every transient run
    powers, gains = [], []
    for run, power in enumerate(asked):
        path = folder / f"tran{run}.data"
        time, vectors = read(path, scale="time")
        source = amplitude(path, time, vectors, "vs", frequency, periods)
        output = amplitude(path, time, vectors, "vout", frequency, periods)
        if run == 0:
            pin = amplitude(path, time, vectors, "vin", frequency, periods)
            gain_tran = 20 * math.log10(output / pin)
        measured = available_dbm(source, resistance)
        if abs(measured - power) > POWER_MATCH_DB:
            raise MeasureError(f"{path}: vs gives {measured:.3f} dBm, powers.data lists {power:.3f} dBm")
        powers.append(measured)
        gains.append(20 * math.log10(output / source))

    # small-signal transfers
    path = folder / "ac.data"
    freq, vectors = read(path, scale="frequency")
    transfers = {name: vector(vectors, name, path, complex_=True) for name in ("hpin", "hsrc", "hbase")}
    try:
        gain_ac = gain_at(freq, transfers["hpin"], frequency)
        loss_source = -gain_at(freq, transfers["hsrc"], frequency)
        loss_base = -gain_at(freq, transfers["hbase"], frequency)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    # A transient that disagrees with the .ac gain at small signal is not
    # trusted for compression either, so no figure is given.
    if abs(gain_tran - gain_ac) > agreement:
        raise MeasureError(f"the small-signal transient gain {gain_tran:.3f} dB and the .ac gain {gain_ac:.3f} dB "
                           f"differ by more than {agreement:g} dB")

    # figures
    found = {"ip1db_dbm": compression_point(powers, gains),
             "gain_tran_db": gain_tran,
             "gain_ac_db": gain_ac,
             "gain_diff_db": gain_tran - gain_ac,
             "gain_diff_abs_db": abs(gain_tran - gain_ac),
             "loss_source_pin_db": loss_source,
             "loss_pin_base_db": loss_base}
    for run, gain in enumerate(gains):
        found[f"compression_c{run}_db"] = gains[0] - gain
    return found


def main(argv=None):
    options = arguments("Figures of the VGA compression bench.", OPTIONS).parse_args(argv)
    return post("fft", lambda: figures(run_folder(options.dir), options.frequency, options.periods,
                                       options.resistance, options.agreement))


if __name__ == "__main__":
    sys.exit(main())
