# ----------------------------------------------------------------------
# levels.py  base-line levels of the VGA benches
# ----------------------------------------------------------------------
"""Post of vga_op.sp, vga_levels.sp and the compression decks. Reads the
base levels that the deck printed into run.log and refuses the run unless,
at every code checked, each finger's selected line sits at least --least
volts above the other."""

import argparse
import re
import sys
from pathlib import Path

from measure import MeasureError, run_folder

LEVEL = re.compile(r"^(bo|bd)_(base|f\d+)_v_c(\d+) = (\S+)$")
ENTRY = re.compile(r"^\.csparam s_c(\d+)\s*=\s*(\d+)\s*$")


def truth_table(path):
    """Select pins of every code, as a number, from benches/vga_truth_table.inc."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    table = {}
    for line in path.read_text().splitlines():
        if not line.startswith(".csparam"):
            continue
        match = ENTRY.match(line)
        if not match:
            raise MeasureError(f"{path}: cannot read '{line}'")
        table[int(match[1])] = int(match[2])
    if sorted(table) != list(range(len(table))) or not table:
        raise MeasureError(f"{path} does not list the codes from 0 in order")
    return table


def read_levels(path):
    """(line, finger, code) to volts, from every bo_ and bd_ line of the log."""
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    levels = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith(("bo_", "bd_")):
            continue
        match = LEVEL.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: cannot read '{line}'")
        try:
            value = float(match[4])
        except ValueError:
            raise MeasureError(f"{path}: '{match[4]}' is not a number in '{line}'") from None
        key = (match[1], match[2], int(match[3]))
        if key in levels:
            raise MeasureError(f"{path} gives {line.split(' =')[0]} twice")
        levels[key] = value
    if not levels:
        raise MeasureError(f"{path} holds no base level")
    return levels


def code_list(text, table):
    """The codes of --codes, each once and in the truth table."""
    try:
        codes = [int(word) for word in text.split(",")]
    except ValueError:
        raise MeasureError(f"--codes {text!r} is not a comma-separated list of codes") from None
    if len(set(codes)) != len(codes):
        raise MeasureError(f"--codes {text!r} names a code twice")
    unknown = [code for code in codes if code not in table]
    if unknown:
        raise MeasureError(f"--codes {text!r}: the truth table has no code {unknown[0]}")
    return codes


def selected(finger, select):
    return finger == "base" or bool(select >> int(finger[1:]) & 1)


def figures(folder, table_path, least, codes=None):
    table = truth_table(table_path)
    if codes is not None:
        table = {code: table[code] for code in code_list(codes, table)}
    levels = read_levels(folder / "run.log")

    # A level of a code that is not checked means that the deck and this
    # script's --codes disagree, so the run is refused.
    extra = sorted({code for _, _, code in levels} - set(table))
    if extra:
        raise MeasureError(f"run.log gives levels of code {extra[0]}, which is not among the codes checked")

    fingers = sorted({finger for _, finger, _ in levels}, key=lambda name: (name != "base", name))
    worst = None
    for finger in fingers:
        for code, select in table.items():
            try:
                output, dump = levels[("bo", finger, code)], levels[("bd", finger, code)]
            except KeyError as missing:
                raise MeasureError(f"run.log has no level {missing.args[0][0]}_{finger}_v_c{code}") from None
            split = output - dump if selected(finger, select) else dump - output
            if worst is None or split < worst[0]:
                worst = (split, finger, code, output, dump)
    split, finger, code, output, dump = worst
    if split < least:
        raise MeasureError(f"finger {finger} at code {code}: BO {output:.3f} V and BD {dump:.3f} V, the selected "
                           f"line {split:.3f} V above the other, under {least:g} V")
    return {"base_pairs_checked": len(fingers) * len(table), "base_split_sensed_min_v": split}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Base-line levels of the VGA op bench.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--table", default="benches/vga_truth_table.inc", help="truth table of the decoder")
    parser.add_argument("--least", type=float, default=0.2, help="least distance of a pair, V (default 0.2)")
    parser.add_argument("--codes", help="codes that the deck ran, comma-separated (default every code of the table)")
    options = parser.parse_args(argv)
    try:
        found = figures(run_folder(options.dir), options.table, options.least, options.codes)
    except MeasureError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
