# ----------------------------------------------------------------------
# codes.py  gain, phase and bandwidth over the VGA codes
# ----------------------------------------------------------------------
"""Post of vga_codes.sp. Reads code0.data to codeN.data, each holding the
complex transfer h = v(outp,outn)/v(inp,inn) over frequency."""

import sys

from measure import MeasureError, arguments, code_figures, gain_at, phase_at, post, read, run_folder, upper_3db, vector

OPTIONS = (("--codes", 16, "number of codes"),
           ("--reference", 1e9, "frequency of the gains and of the bandwidth's level, Hz"),
           ("--phase-frequency", 5e9, "frequency of the phase spread, Hz"))


def aligned(phases):
    """Phases moved by whole turns to lie within 180 degrees of code 0's.

    Each code is unwrapped from its own lowest frequency, so two codes that
    start on either side of +-180 degrees would differ by a full turn.
    """
    first = phases[0]
    return [phase - 360.0 * round((phase - first) / 360.0) for phase in phases]


def figures(folder, codes, reference, phase_frequency):
    if codes < 2:
        raise MeasureError(f"--codes {codes}: two or more codes needed")
    if (folder / f"code{codes}.data").exists():
        raise MeasureError(f"--codes is {codes}, but code{codes}.data is there too")
    gains, phases, bandwidths = [], [], []
    for code in range(codes):
        path = folder / f"code{code}.data"
        freq, vectors = read(path, scale="frequency")
        h = vector(vectors, "h", path, complex_=True)
        try:
            gains.append(gain_at(freq, h, reference))
            phases.append(phase_at(freq, h, phase_frequency))
            bandwidths.append(upper_3db(freq, h, reference))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None

    found = {f"gain_c{code}_db": gain for code, gain in enumerate(gains)}
    found.update(code_figures(gains, aligned(phases), bandwidths))
    found["gain_max_db"] = gains[-1]
    return found


def main(argv=None):
    options = arguments("Figures of the VGA codes bench.", OPTIONS).parse_args(argv)
    return post("codes", lambda: figures(run_folder(options.dir), options.codes, options.reference,
                                         options.phase_frequency))


if __name__ == "__main__":
    sys.exit(main())
