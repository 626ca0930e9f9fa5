# ----------------------------------------------------------------------
# noise.py  noise figure of the VGA over the band
# ----------------------------------------------------------------------
"""Post of vga_noise.sp. Reads noise.data (onoise_spectrum, with the source
resistors noiseless) and gain.data (h = v(outp,outn) over the source EMF)."""

import sys

import numpy as np

from measure import MATCH, MeasureError, arguments, at_log, nf_max, noise_figure, post, read, run_folder, vector

OPTIONS = (("--resistance", 100.0, "total source resistance, ohm"),
           ("--low", 1e9, "lowest frequency of the band, Hz"),
           ("--high", 5e9, "highest frequency of the band, Hz"))


def figures(folder, resistance, low, high):
    noise_path, gain_path = folder / "noise.data", folder / "gain.data"
    freq, vectors = read(noise_path, scale="frequency")
    onoise = vector(vectors, "onoise_spectrum", noise_path)
    gain_freq, vectors = read(gain_path, scale="frequency")
    gain = vector(vectors, "h", gain_path, complex_=True)
    if len(freq) != len(gain_freq) or np.any(np.abs(freq - gain_freq) > MATCH * np.abs(freq)):
        raise MeasureError(f"{noise_path} and {gain_path} are on different frequency grids")

    nf_db = noise_figure(freq, onoise, gain, resistance)
    return {"nf_db": nf_max(freq, nf_db, low, high),
            "nf_low_db": at_log(freq, nf_db, low),
            "nf_high_db": at_log(freq, nf_db, high)}


def main(argv=None):
    options = arguments("Noise figure of the VGA noise bench.", OPTIONS).parse_args(argv)
    return post("noise", lambda: figures(run_folder(options.dir), options.resistance, options.low, options.high))


if __name__ == "__main__":
    sys.exit(main())
