# ----------------------------------------------------------------------
# devices.py  kit PCells run in klayout, cached as GDS
# ----------------------------------------------------------------------

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import tech

LIBRARY = "SG13_dev"
CACHE = Path(os.environ.get("SG13RF_BUILD", Path(__file__).resolve().parents[1] / "build")) / "devices"
TIMEOUT_S = 600


class DeviceError(RuntimeError):
    pass


# ---------------------------------------------------------------- klayout side

# Runs inside klayout -zz. Each device is drawn in a layout of its own, flattened
# into a cell named after its key, and written under a temporary name, so that
# the caller only ever sees whole files.
SCRIPT = r'''
import json, os, sys
import pya

requests = json.load(open(os.environ["SG13RF_REQUESTS"]))
library = pya.Library.library_by_name(os.environ["SG13RF_LIBRARY"])
if library is None:
    print("ERROR library %s is not loaded" % os.environ["SG13RF_LIBRARY"])
    sys.exit(3)
failed = 0
for request in requests:
    name, params, path, cell_name = request["device"], request["params"], request["path"], request["cell"]
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        print("ERROR %s: no such PCell" % name)
        failed += 1
        continue
    known = [p.name for p in declaration.get_parameters()]
    unknown = sorted(set(params) - set(known))
    if unknown:
        print("ERROR %s: unknown parameters %s" % (name, ",".join(unknown)))
        failed += 1
        continue
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell_name)
    try:
        device = layout.create_cell(name, library.name(), params)
    except Exception as error:
        print("ERROR %s: %s" % (name, error))
        failed += 1
        continue
    if device is None or device.bbox().empty():
        print("ERROR %s: the PCell drew nothing" % name)
        failed += 1
        continue
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.format = "GDS2"
    partial = "%s.%d.tmp" % (path, os.getpid())
    layout.write(partial, options)
    os.replace(partial, path)
    print("OK %s %s" % (name, path))
sys.exit(1 if failed else 0)
'''


# ---------------------------------------------------------------- cache

def key(device, params):
    text = json.dumps([device, {k: str(v) for k, v in sorted(params.items())}])
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def cell_name(device, params):
    return f"{device}_{key(device, params)}"


def cache_path(device, params, cache=None):
    return Path(cache or CACHE) / f"{cell_name(device, params)}.gds"


def describe(device, params):
    return device + "(" + ", ".join(f"{k}={v}" for k, v in sorted(params.items())) + ")"


def klayout_command():
    program = shutil.which("klayout")
    if not program:
        raise DeviceError("klayout is not on PATH; the kit's PCells need it")
    return program


def fetch(requests, cache=None):
    """Draw each (device, params) pair that is not cached yet and return the GDS paths."""
    cache = Path(cache or CACHE)
    cache.mkdir(parents=True, exist_ok=True)
    paths, missing = [], []
    for device, params in requests:
        params = {k: str(v) for k, v in params.items()}
        path = cache_path(device, params, cache)
        paths.append(path)
        if not path.is_file() and (device, params) not in missing:
            missing.append((device, params))
    if missing:
        run(missing, cache)
    for (device, params), path in zip(requests, paths):
        if not path.is_file():
            raise DeviceError(f"{describe(device, params)}: klayout wrote no {path}")
    return paths


def fetch_one(device, params, cache=None):
    return fetch([(device, params)], cache)[0]


def run(requests, cache):
    table = [{"device": device, "params": params,
              "path": str(cache_path(device, params, cache).resolve()),
              "cell": cell_name(device, params)} for device, params in requests]
    names = "; ".join(describe(d, p) for d, p in requests)
    try:
        program = klayout_command()
    except DeviceError as error:
        raise DeviceError(f"cannot draw {names}: {error}") from None
    with tempfile.TemporaryDirectory(prefix="sg13rf_pcell_") as folder:
        script = Path(folder) / "pcells.py"
        script.write_text(SCRIPT)
        request_file = Path(folder) / "requests.json"
        request_file.write_text(json.dumps(table))
        environment = dict(os.environ,
                           KLAYOUT_PATH=str(tech.klayout_dir()),
                           KLAYOUT_HOME=folder,
                           SG13RF_REQUESTS=str(request_file),
                           SG13RF_LIBRARY=LIBRARY)
        try:
            result = subprocess.run([program, "-zz", "-r", str(script)],
                                    env=environment, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise DeviceError(f"klayout timed out drawing {names}") from None
    errors = [line[6:] for line in result.stdout.splitlines() if line.startswith("ERROR ")]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors) or (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise DeviceError(f"klayout failed drawing {names}: {detail}")
