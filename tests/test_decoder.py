# ----------------------------------------------------------------------
# test_decoder.py  VGA gain-code decoder and its truth table
# ----------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import benchrun

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "decoder" / "truth_table_read.sp"
TREE_FILES = ("rtl/vga_decoder.v", "rtl/vga_decoder_tb.v", "rtl/truth_table.py",
              "designs/vga.toml", "benches/vga_truth_table.inc")
ENTRY = re.compile(r"^\.csparam s_c(\d+)\s+=\s+(\d+)$", re.MULTILINE)
READ_BACK = re.compile(r"^s_c(\d+) = (\S+)$", re.MULTILINE)
PIN = re.compile(r"^select c(\d+) s(\d) = (\S+)$", re.MULTILINE)


def load():
    spec = importlib.util.spec_from_file_location("truth_table", ROOT / "rtl" / "truth_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


truth_table = load()


def need(tool):
    if not shutil.which(tool):
        pytest.fail(f"{tool} is not on PATH")


def generator(folder, *options, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(folder / "rtl" / "truth_table.py"), *options],
                          capture_output=True, text=True, env=environment, timeout=120)


def copy_tree(folder):
    """The generator with its inputs and the committed table, under folder."""
    for name in TREE_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def swapped_decoder(text):
    """The decoder with S1 and S2 crossed."""
    for old, new in (("assign s[1] = code[1];", "assign s[1] = code[2];"),
                     ("assign s[2] = code[2];", "assign s[2] = code[1];")):
        assert text.count(old) == 1, f"vga_decoder.v has no single line {old!r}"
        text = text.replace(old, new)
    return text


def committed_table():
    text = (ROOT / "benches" / "vga_truth_table.inc").read_text()
    entries = [(int(code), int(pins)) for code, pins in ENTRY.findall(text)]
    assert [code for code, _ in entries] == list(range(truth_table.CODES))
    return [pins for _, pins in entries]


def good_output():
    lines = [f"code {code} s {code:04b} expected {code:04b} gain {2 + code} pass" for code in range(16)]
    return "\n".join(lines + ["PASS"]) + "\n"


# ---------------------------------------------------------------- decoder

def test_yosys_reads_decoder():
    need("yosys")
    result = subprocess.run(["yosys", "-q", "-p", "read_verilog rtl/vga_decoder.v; synth -top vga_decoder"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_testbench_passes_every_code(designs):
    need("iverilog")
    output = truth_table.simulate()
    table = truth_table.parse(output)

    fingers = {finger["name"]: finger["weight"]
               for finger in tomllib.loads((designs / "vga.toml").read_text())["fingers"]}
    for code, pins in enumerate(table):
        steered = sum(fingers[f"f{bit}"] for bit in range(truth_table.PINS) if pins >> bit & 1)
        assert steered == code, f"code {code} selects {pins:04b}"


def test_swapped_bits_fail_testbench(tmp_path):
    need("iverilog")
    decoder = tmp_path / "vga_decoder.v"
    decoder.write_text(swapped_decoder(truth_table.DECODER.read_text()))
    with pytest.raises(truth_table.TruthTableError) as error:
        truth_table.simulate(decoder=decoder)
    assert re.search(r"^code 2 s 0100 expected 0010 gain \d+ fail$", str(error.value), re.MULTILINE)
    assert "FAIL" in str(error.value)


def fingers_file(folder, weights):
    entries = ",\n".join(f'    {{ name = "{name}", weight = {weight} }}' for name, weight in weights.items())
    path = folder / "vga.toml"
    path.write_text(f"fingers = [\n{entries},\n]\n")
    return path


def test_unbinary_weights_fail_testbench(tmp_path):
    need("iverilog")
    design = fingers_file(tmp_path, {"base": 2, "f0": 1, "f1": 2, "f2": 3, "f3": 8})
    with pytest.raises(truth_table.TruthTableError, match="FAIL"):
        truth_table.simulate(design=design)


def test_binary_weights_file_passes(tmp_path):
    need("iverilog")
    design = fingers_file(tmp_path, {"base": 2, "f0": 1, "f1": 2, "f2": 4, "f3": 8})
    assert "PASS" in truth_table.simulate(design=design)


def test_missing_finger_refused(tmp_path):
    design = fingers_file(tmp_path, {"base": 2, "f0": 1, "f1": 2, "f2": 4})
    with pytest.raises(truth_table.TruthTableError, match="drives fingers"):
        truth_table.weights(design)


# ---------------------------------------------------------------- generator

def test_committed_table_is_current():
    need("iverilog")
    result = generator(ROOT, "--check")
    assert result.returncode == 0, result.stderr


def test_generator_refuses_swapped_bits(tmp_path):
    need("iverilog")
    folder = copy_tree(tmp_path)
    decoder = folder / "rtl" / "vga_decoder.v"
    decoder.write_text(swapped_decoder(decoder.read_text()))
    before = (folder / "benches" / "vga_truth_table.inc").read_text()

    for options in ((), ("--check",)):
        result = generator(folder, *options)
        assert result.returncode != 0
        assert "testbench failed" in result.stderr
    assert (folder / "benches" / "vga_truth_table.inc").read_text() == before


@pytest.mark.parametrize("edit", ["stale", "missing"])
def test_check_refuses_other_table(tmp_path, edit):
    need("iverilog")
    folder = copy_tree(tmp_path)
    table = folder / "benches" / "vga_truth_table.inc"
    if edit == "stale":
        text, count = re.subn(r"^(\.csparam s_c5\s+=\s+)(\d+)$",
                              lambda match: match[1] + str((int(match[2]) + 1) % 16), table.read_text(),
                              flags=re.MULTILINE)
        assert count == 1
        table.write_text(text)
    else:
        table.unlink()
    result = generator(folder, "--check")
    assert result.returncode != 0
    assert "out of date" in result.stderr


def test_generator_without_iverilog(tmp_path):
    folder = copy_tree(tmp_path / "tree")
    empty = tmp_path / "bin"
    empty.mkdir()
    result = generator(folder, path=str(empty))
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr


def test_generated_header():
    lines = (ROOT / "benches" / "vga_truth_table.inc").read_text().splitlines()
    assert "generated by rtl/truth_table.py from rtl/vga_decoder.v, do not edit" in lines[1]


# ---------------------------------------------------------------- parser

def test_parse_good_output():
    assert truth_table.parse(good_output()) == list(range(16))


def cut_line(text, code):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"code {code} "))


BAD_OUTPUTS = {
    "empty":        lambda text: "",
    "truncated":    lambda text: "\n".join(text.splitlines()[:9]),
    "cut mid-line": lambda text: text[:text.index("code 15") + 12],
    "no pass":      lambda text: text.replace("PASS", ""),
    "fail":         lambda text: text.replace("PASS", "FAIL"),
    "missing code": lambda text: cut_line(text, 7),
    "repeated":     lambda text: text.replace("code 8 ", "code 7 "),
    "garbled pins": lambda text: text.replace("s 0101", "s 01?1"),
    "unknown pins": lambda text: text.replace("s 0101 expected 0101", "s 01x1 expected 01x1"),
    "wrong pins":   lambda text: text.replace("s 0101", "s 0110"),
    "failed code":  lambda text: text.replace("gain 7 pass", "gain 7 fail"),
    "extra line":   lambda text: text.replace("PASS", "VCD info: dumpfile opened\nPASS"),
    "bad gain":     lambda text: text.replace("gain 7 ", "gain x "),
}


@pytest.mark.parametrize("case", sorted(BAD_OUTPUTS))
def test_parse_refuses(case):
    text = BAD_OUTPUTS[case](good_output())
    assert text != good_output()
    with pytest.raises(truth_table.TruthTableError):
        truth_table.parse(text)


# ---------------------------------------------------------------- ngspice read-back

def run_deck(deck, folder):
    need("ngspice")
    benchrun.spiceinit(folder)
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)


def test_deck_reads_table(tmp_path):
    table = committed_table()
    result = run_deck(DECK, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr

    values = [(int(code), float(value)) for code, value in READ_BACK.findall(result.stdout)]
    assert values == [(code, float(pins)) for code, pins in enumerate(table)]

    pins = [(int(code), int(bit), float(value)) for code, bit, value in PIN.findall(result.stdout)]
    assert pins == [(code, bit, float(table[code] >> bit & 1))
                    for code in range(truth_table.CODES) for bit in range(truth_table.PINS)]


@pytest.mark.parametrize("edit", ["missing line", "truncated"])
def test_deck_refuses_short_table(tmp_path, edit):
    folder = copy_tree(tmp_path)
    deck = folder / "tests" / "cases" / "decoder" / DECK.name
    deck.parent.mkdir(parents=True)
    shutil.copy(DECK, deck)

    table = folder / "benches" / "vga_truth_table.inc"
    text = table.read_text()
    if edit == "missing line":
        text = re.sub(r"^\.csparam s_c9\s.*\n", "", text, flags=re.MULTILINE)
    else:
        text = text[:text.index(".csparam s_c4 ")]
    assert text != table.read_text()
    table.write_text(text)

    result = run_deck(deck, tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stdout
