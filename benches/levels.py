# ----------------------------------------------------------------------
# levels.py  base-line levels of the VGA op bench
# ----------------------------------------------------------------------
"""Post of vga_op.sp. Reads the base levels that the deck printed into
run.log and refuses the run unless, at every code, each finger's selected
line sits at least --least volts above the other."""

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


def selected(finger, select):
    return finger == "base" or bool(select >> int(finger[1:]) & 1)


def figures(folder, table_path, least):
    table = truth_table(table_path)
    levels = read_levels(folder / "run.log")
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
    options = parser.parse_args(argv)
    try:
        found = figures(run_folder(options.dir), options.table, options.least)
    except MeasureError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
