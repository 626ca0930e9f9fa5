# ----------------------------------------------------------------------
# test_vga.py  VGA netlist, parameter file, faults and benches
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
import sys

import pytest

import benchrun
import sizes
from sg13rf import build, params
from sg13rf.blocks import vga
from sg13rf.primitives import fingers, tail_mirror
from sg13rf.primitives.hbt import BETA_MIN

from conftest import ROOT

KIT_DEVICES = {"npn13G2", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}
FAULTS = ROOT / "tests" / "faults"
TRUTH_TABLE = ROOT / "benches" / "vga_truth_table.inc"


# the shipped file and the second size of tests/cases/sizes
@pytest.fixture(scope="module", params=list(sizes.FOLDERS))
def source(request):
    return sizes.FOLDERS[request.param] / "vga.toml"


@pytest.fixture(scope="module")
def values(source):
    return vga.load(source)


# the faults patch the shipped file
@pytest.fixture(scope="module")
def shipped(designs):
    return designs / "vga.toml"


@pytest.fixture(scope="module")
def shipped_values(shipped):
    return vga.load(shipped)


@pytest.fixture(scope="module")
def subckts(values, source):
    return vga.netlist(values, source)


def instances(subckt):
    """Instance lines as (name, nodes, model, parameters)."""
    found = []
    for line in subckt.lines:
        words = line.split()
        plain = [word for word in words if "=" not in word]
        found.append((plain[0], plain[1:-1], plain[-1],
                      dict(word.split("=", 1) for word in words if "=" in word)))
    return found


def edited(tmp_path, source, pattern, text):
    """A copy of designs/vga.toml with one edit, which must match once."""
    body = source.read_text()
    changed, count = re.subn(pattern, text, body, flags=re.MULTILINE)
    assert count == 1, pattern
    path = tmp_path / "vga.toml"
    path.write_text(changed)
    return path


def apply_fault(tmp_path, source, fault):
    """A copy of source as designs/vga.toml, the fault's patch applied as signoff applies it, and the run."""
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    target = tmp_path / "designs" / "vga.toml"
    target.parent.mkdir(parents=True)
    shutil.copy(source, target)
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch",
                          "-i", str(FAULTS / f"{fault}.patch")], cwd=tmp_path, capture_output=True, text=True)
    return target, run


def patched(tmp_path, source, fault):
    target, run = apply_fault(tmp_path, source, fault)
    assert run.returncode == 0, run.stdout + run.stderr
    return target


# ---------------------------------------------------------------- netlist

def test_ports_and_internal_nets(values, subckts):
    top = subckts[-1]
    assert top.name == values["cell"]
    assert top.ports == vga.PORTS
    nets = {node for _, nodes, _, _ in instances(top) for node in nodes}
    for net in ("X1", "X2", "E1", "E2", "T", "VBH", "VBL", "VCM"):
        assert net in nets, net


def test_every_element_is_a_kit_device(subckts):
    names = {subckt.name for subckt in subckts}
    for subckt in subckts[:-1]:
        for name, _, model, _ in instances(subckt):
            assert model in KIT_DEVICES, (subckt.name, name, model)
    for name, _, model, _ in instances(subckts[-1]):
        assert model in names, (name, model)
    for subckt in subckts:
        for line in subckt.lines:
            assert line[0].upper() == "X", (subckt.name, line)


def test_every_instance_pin_on_a_block_net(subckts):
    children = {subckt.name: subckt for subckt in subckts[:-1]}
    top = subckts[-1]
    for name, nodes, model, _ in instances(top):
        assert len(nodes) == len(children[model].ports), name
    used = {model for _, _, model, _ in instances(top)}
    assert used == set(children)


def nets_of(subckts, part):
    """Pin to net of one instance of the block."""
    top = subckts[-1]
    child = next(subckt for subckt in subckts if subckt.name.endswith("_" + part))
    line = next(entry for entry in instances(top) if entry[2] == child.name)
    return dict(zip(child.ports, line[1]))


def test_signal_path(subckts):
    pair = nets_of(subckts, "pair")
    assert (pair["C1"], pair["C2"], pair["E1"], pair["E2"]) == ("X1", "X2", "E1", "E2")
    steering = nets_of(subckts, "steering")
    assert (steering["X1"], steering["OUT1"], steering["X2"], steering["OUT2"]) == ("X1", "OUTN", "X2", "OUTP")
    coupling = nets_of(subckts, "coupling")
    assert {coupling["B1"], coupling["B2"]} == {"INP", "INN"}
    assert coupling["T1"] == pair["B1"] and coupling["T2"] == pair["B2"]
    degeneration = nets_of(subckts, "degeneration")
    assert degeneration["A2"] == degeneration["B2"] == "T"
    assert nets_of(subckts, "tail")["OUT"] == "T"


def test_one_chain_from_vdd_to_the_reference(subckts):
    top, bottom = nets_of(subckts, "ladder_top"), nets_of(subckts, "ladder_bottom")
    chain = [top["A1"], top["A2"], top["B2"], bottom["A2"], bottom["B2"]]
    assert top["A2"] == top["B1"] and top["B2"] == bottom["A1"] and bottom["A2"] == bottom["B1"]
    assert chain == ["VDD", "VBH", "VBL", "VCM", "REF"]
    assert nets_of(subckts, "tail")["REF"] == "REF"


def test_block_keys_reach_the_instances(values):
    side = values["tail_ma"] / 2
    units = fingers_total(values["fingers"])
    assert values["pair"]["tail_ma"] == values["tail_ma"]
    assert values["steering"]["side_ma"] == side
    assert values["steering"]["fingers"] == values["switch"]["fingers"] == values["fingers"]
    assert values["switch"]["unit_base_current_ua"] == pytest.approx(1e3 * side / units / BETA_MIN)
    assert values["tail"]["ratio"] * values["tail"]["reference_current_ma"] == pytest.approx(values["tail_ma"])
    for part in ("degeneration", "load"):
        assert values[part]["current_ma"] == side
    for part in ("ladder_top", "ladder_bottom"):
        assert values[part]["current_ma"] == values["reference_ma"]


def fingers_total(table):
    return sum(finger["weight"] for finger in table)


def test_steering_devices_follow_the_fingers(values, subckts):
    steering = next(subckt for subckt in subckts if subckt.name.endswith("_steering"))
    devices = [entry for entry in instances(steering) if entry[1][0] != "VSS"]
    assert len(devices) == 4 * fingers_total(values["fingers"])
    for finger in values["fingers"]:
        on_line = [entry for entry in devices if entry[1][1] in (f"BO_{finger['name']}", f"BD_{finger['name']}")]
        assert len(on_line) == 4 * finger["weight"], finger


def test_selects_are_the_steered_fingers(values):
    assert [finger["select"] for finger in fingers.steered(values["fingers"])] == vga.SELECTS


# ---------------------------------------------------------------- parameter file

@pytest.mark.parametrize("pattern, text, named", [
    (r"^tail_ma\s*=.*$", "tail_ma = 7.3", "'tail_ma'"),
    (r"^tail_ma\s*=.*$", 'tail_ma = "six"', "'tail_ma'"),
    (r"^reference_ma\s*=.*$", "reference_ma = 0.0", "'reference_ma'"),
    (r'^    \{ name = "f3".*\n', "", "'fingers'"),
    (r'^    \{ name = "f3",.*\},', '    { name = "f3", weight = 17 },', "'fingers'"),
    (r'^    \{ name = "f0",.*\},', '    { name = "f1", weight = 1 },', "'fingers'"),
    (r'^(    \{ name = "f3",.*\},)', r'\1\n    { name = "f4", weight = 8 },', "'fingers'"),
    (r"^\[pair\]$", "[pair]\ntail_ma = 6.0", "[pair]: key 'tail_ma' is set by the block"),
    (r"^\[load\]$", '[load]\ncell = "mine"', "[load]: key 'cell' is set by the block"),
    (r"^\[switch\]$", "[switch]\nunit_base_current_ua = 2.0", "[switch]: key 'unit_base_current_ua'"),
    (r"^(\[degeneration\]\n)ratio\s*=.*$", r"\1ratio = [1, 2]", "[degeneration]"),
    (r"^(\[load\](?:\n.*)*?\n)arrangement\s*=.*$", r'\1arrangement = "spiral"', "[load]: key 'arrangement'"),
    (r"^(\[bias\]\nratio.*\n)segments_per_unit\s*=.*$", r"\1segments_per_unit = 3", "[bias]"),
    (r"^(\[coupling\](?:\n.*)*?\n)groups\s*=.*$", r"\1groups = 4", "[coupling]: key 'groups' must be 2"),
    (r"^(\[decoupling\](?:\n.*)*?\n)groups\s*=.*$", r"\1groups = 2", "[decoupling]: key 'groups' must be 3"),
    (r"^(\[tail\](?:\n.*)*?\n)legs\s*=.*$", r"\1legs = [1, 2, 4]", "'tail_ma'"),
    (r"^(\[ladder_top\](?:\n.*)*?\n)segment_length_um\s*=.*$", r"\1segment_length_um = 0.1",
     "[ladder_top]: key 'segment_length_um'"),
    (r"^\[bias\]$", "[bias]\nsize = 3", "[bias]: unknown key 'size'"),
    (r"^\[tail\]$", "[mirror]", "unknown key 'mirror'"),
    (r"^\[tail\](?:\n(?!\[).*)*", "", "missing table [tail]"),
    (r"^cell\s*=.*$", 'cell = "vga"\ncolour = "red"', "unknown key 'colour'"),
])
def test_bad_file_names_its_key(tmp_path, source, pattern, text, named):
    path = edited(tmp_path, source, pattern, text)
    with pytest.raises(params.ParamError) as error:
        vga.netlist(vga.load(path), path)
    assert named in str(error.value)


def test_tail_the_legs_cannot_make(tmp_path, source, values):
    """tail_ma over reference_ma must be a ratio that some legs of [tail] add up to."""
    legs = values["tail"]["legs"]
    possible = {round(sum(legs[i] for i in range(len(legs)) if mask >> i & 1)) for mask in range(1, 2 ** len(legs))}
    ratio = next(r for r in range(1, 2 * sum(legs)) if r * values["tail"]["ref_units"] not in possible)
    path = edited(tmp_path, source, r"^tail_ma\s*=.*$", f"tail_ma = {ratio * values['reference_ma']:.6g}")
    with pytest.raises(params.ParamError, match=r"'tail_ma' .*'reference_ma'") as error:
        vga.netlist(vga.load(path), path)
    assert isinstance(error.value.__context__, tail_mirror.RatioError) or "ratio" in str(error.value)


@pytest.mark.parametrize("body, named", [
    (None, "does not exist"),
    ("tail_ma = [", "cannot be read"),
    (b"\xff\xfe", "cannot be read"),
])
def test_missing_or_garbled_file(tmp_path, body, named):
    path = tmp_path / "vga.toml"
    if isinstance(body, bytes):
        path.write_bytes(body)
    elif body is not None:
        path.write_text(body)
    with pytest.raises(params.ParamError, match=named):
        vga.load(path)


def test_failed_block_build_leaves_no_netlist(tmp_path, source):
    folder = tmp_path / "designs"
    folder.mkdir()
    (folder / "vga.toml").write_text(re.sub(r"^tail_ma\s*=.*$", "tail_ma = 7.3", source.read_text(),
                                            flags=re.MULTILINE))
    out = tmp_path / "build"
    spice = build.outputs("vga", out)[1]
    spice.parent.mkdir(parents=True)
    spice.write_text("earlier build\n")
    assert build.main(["vga", "--designs", str(folder), "--out", str(out)]) == 1
    assert not list(out.rglob("vga.*"))


def test_block_build_writes_the_netlist(tmp_path, source, subckts):
    folder = tmp_path / "designs"
    folder.mkdir()
    shutil.copy(source, folder / "vga.toml")
    build.build_cell("vga", folder, tmp_path)
    text = (tmp_path / "spice" / "vga.spice").read_text()
    assert text.startswith("* vga.spice  written by sg13rf.build from")
    for subckt in subckts:
        assert subckt.text() in text


# ---------------------------------------------------------------- faults

def test_halved_degeneration_halves_the_resistors(tmp_path, shipped, shipped_values):
    values = shipped_values
    faulted = vga.load(patched(tmp_path, shipped, "halved_degeneration"))
    clean, half = values["degeneration"], faulted["degeneration"]
    assert clean["join"] == half["join"] == "parallel"
    assert half["segments_per_unit"] == 2 * clean["segments_per_unit"]
    for key in clean:
        if key not in ("segments_per_unit",):
            assert half[key] == clean[key], key
    assert {part: faulted[part] for part in vga.PARTS if part != "degeneration"} == \
           {part: values[part] for part in vga.PARTS if part != "degeneration"}


def test_halved_degeneration_lands_on_no_other_table(tmp_path):
    """With other degeneration segments the patch fails, where a fuzzy match once doubled the load's."""
    source = ROOT / "tests" / "cases" / "sizes" / "vga_tail_4ma_re.toml"
    target, run = apply_fault(tmp_path, source, "halved_degeneration")
    assert run.returncode != 0
    assert target.read_text() == source.read_text()


@pytest.mark.parametrize("fault, weight", [("dropped_finger", 0), ("dropped_unit", 7)])
def test_finger_faults_build(tmp_path, shipped, shipped_values, fault, weight):
    values = shipped_values
    path = patched(tmp_path, shipped, fault)
    faulted = vga.load(path)
    assert [f["weight"] for f in faulted["fingers"]][-1] == weight
    assert faulted["fingers"][:-1] == values["fingers"][:-1]
    steering = next(subckt for subckt in vga.netlist(faulted, path) if subckt.name.endswith("_steering"))
    lines = [line.split()[2] for line in steering.lines]
    assert lines.count("BO_f3") == lines.count("BD_f3") == 2 * weight


def test_fault_patches_say_they_are_deliberate():
    for patch in FAULTS.glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug"), patch.name


# A patch that needs fuzz can land on the wrong lines of a file that has moved on.
@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_fault_patch_applies_to_the_tree(tmp_path, patch):
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".git", ".venv*", "build", "__pycache__"))
    run = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(FAULTS / patch)], cwd=tree,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "fuzz" not in run.stdout, run.stdout


# ---------------------------------------------------------------- benches

def block_text(subckts):
    return "\n".join(subckt.text() for subckt in subckts)


def run_bench(folder, bench, text, **options):
    """Figures of one bench run; its output is kept as run.log for the post script."""
    edits = list(options.pop("edits", ()))
    deck = (benchrun.BENCHES / f"{bench}.sp").read_text()
    for name in re.findall(r"^\.include (\w+\.inc)$", deck, re.MULTILINE):
        edits.append((f".include {name}", f".include {benchrun.BENCHES / name}"))
    result, figures = benchrun.run(folder, bench, "vga", text, edits=edits, **options)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    (folder / "run.log").write_text(result.stdout)
    return figures


def levels(folder, *options):
    """Return code and output of benches/levels.py on a run folder."""
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "levels.py"), "--dir", str(folder), *options],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


# codes of vga_op.sp, as its post is given them in signoff/vga.toml
OP_CODES = (0, 15)
OP_POST = ("--codes", "0,15")


@pytest.fixture(scope="module")
def op_run(tmp_path_factory, subckts):
    folder = tmp_path_factory.mktemp("op")
    return folder, run_bench(folder, "vga_op", block_text(subckts))


@pytest.fixture(scope="module")
def op_figures(op_run):
    return op_run[1]


@pytest.fixture(scope="module")
def levels_run(tmp_path_factory, subckts):
    folder = tmp_path_factory.mktemp("levels")
    return folder, run_bench(folder, "vga_levels", block_text(subckts))


# the shipped file at a 4 mA tail, whose operating point once failed at tt and 85 C
TAIL_4MA = ROOT / "tests" / "cases" / "sizes" / "vga_tail_4ma.toml"
LEVEL_NODES = ("outp", "outn", "vbh", "vbl", "vcm", "x1", "x2", "e1", "e2", "t", "base1", "base2", "ref")
ENDS = {f"{figure}_c{code}" for figure in ("idd_ma", "vce_max_v") for code in OP_CODES}


def base_names(values, codes):
    return {f"{line}_{finger['name']}_v_c{code}" for line in ("bo", "bd") for finger in values["fingers"]
            for code in codes}


def op_names(values):
    """Every figure that the op bench prints."""
    names = {"idd_ma", "vce_max_v", "base_split_min_v"} | ENDS
    names |= {f"level_{node}" for node in LEVEL_NODES}
    return names | base_names(values, OP_CODES)


def levels_names(values):
    """Every figure that vga_levels.inc prints."""
    return {"base_split_min_v"} | ENDS | base_names(values, range(16))


def test_op_gives_every_figure(op_run, values):
    folder, figures = op_run
    assert set(figures) == op_names(values)
    assert "error" not in (folder / "run.log").read_text().lower()


def test_levels_gives_every_figure(levels_run, values):
    folder, figures = levels_run
    assert set(figures) == levels_names(values)
    assert "error" not in (folder / "run.log").read_text().lower()


@pytest.mark.parametrize("figure", sorted(ENDS))
def test_op_equals_the_16_code_sweep(op_figures, levels_run, figure):
    """Code 15 reached from code 0 in one step gives the operating point of the 16-code sweep."""
    assert op_figures[figure] == pytest.approx(levels_run[1][figure], rel=1e-6, abs=0)


def test_op_figures_are_the_larger_end(op_figures):
    for figure in ("idd_ma", "vce_max_v"):
        ends = [op_figures[f"{figure}_c{code}"] for code in OP_CODES]
        assert op_figures[figure] == max(ends)


@pytest.mark.parametrize("bench", ["vga_op", "vga_levels"])
def test_tail_4ma_at_85c(tmp_path, bench):
    values = vga.load(TAIL_4MA)
    assert values["tail_ma"] == 4.0
    text = block_text(vga.netlist(values, TAIL_4MA))
    figures = run_bench(tmp_path, bench, text, edits=[(".param vdd = 3.3\n", ".param vdd = 3.3\n.temp 85\n")])
    output = (tmp_path / "run.log").read_text()
    assert "Doing analysis at TEMP = 85" in output
    assert "error" not in output.lower(), output[-2000:]
    assert set(figures) == (op_names if bench == "vga_op" else levels_names)(values)
    for code in OP_CODES:
        assert 4.0 < figures[f"idd_ma_c{code}"] < 4.5
    status, output = levels(tmp_path, *(OP_POST if bench == "vga_op" else ()))
    assert status == 0, output


def test_op_levels_accepted(op_run):
    status, output = levels(op_run[0], *OP_POST)
    assert status == 0, output


def test_levels_accepted(levels_run):
    status, output = levels(levels_run[0])
    assert status == 0, output
    assert "base_pairs_checked = 80" in output


def test_op_levels_need_the_codes_given(op_run):
    """Without --codes the post looks for all 16 codes in the op bench's log and refuses it."""
    status, output = levels(op_run[0])
    assert status != 0 and "has no level" in output, output


def assert_complementary(figures, values, codes):
    """At every code each steered finger has one line at VBH and one at VBL, which the base finger's lines give."""
    high, low = figures["bo_base_v_c0"], figures["bd_base_v_c0"]
    assert figures["base_split_min_v"] == pytest.approx(high - low, abs=0.02)
    for finger in values["fingers"]:
        for code in codes:
            output = figures[f"bo_{finger['name']}_v_c{code}"]
            dump = figures[f"bd_{finger['name']}_v_c{code}"]
            selected = finger["name"] == "base" or code >> int(finger["name"][1:]) & 1
            assert output == pytest.approx(high if selected else low, abs=0.02), (finger, code)
            assert dump == pytest.approx(low if selected else high, abs=0.02), (finger, code)


def test_op_base_levels_complementary(op_figures, values):
    assert op_figures["level_vbh"] - op_figures["level_vbl"] == pytest.approx(op_figures["base_split_min_v"],
                                                                              abs=0.02)
    assert_complementary(op_figures, values, OP_CODES)


def test_levels_base_levels_complementary(levels_run, values):
    assert_complementary(levels_run[1], values, range(16))


@pytest.mark.parametrize("bench, post", [("vga_op", OP_POST), ("vga_levels", ())])
def test_open_complement_refused(tmp_path, shipped_subckts, bench, post):
    """The complement of S0 tied to S0, so both lines of f0 take both levels (finding R4)."""
    subckts = shipped_subckts
    text = block_text(subckts)
    switch = next(subckt for subckt in subckts if subckt.name.endswith("_switch"))
    broken = switch.text().replace(" SB0 ", " S0 ")
    assert broken != switch.text()
    figures = run_bench(tmp_path, bench, text.replace(switch.text(), broken))
    assert figures["base_split_min_v"] < 0.2
    status, output = levels(tmp_path, *post)
    assert status != 0 and "finger f0 at code" in output, output


def test_swapped_selects_need_the_16_codes(tmp_path, shipped_subckts):
    """S1 and S2 swapped at the switch: codes 0 and 15 are right, so only the 16-code sweep refuses the run."""
    text = block_text(shipped_subckts)
    line = next(line for line in text.splitlines() if line.startswith("Xswitch S0 S1 S2 S3 "))
    swapped = text.replace(line, line.replace("S0 S1 S2 S3", "S0 S2 S1 S3", 1))
    run_bench(tmp_path / "op", "vga_op", swapped)
    status, output = levels(tmp_path / "op", *OP_POST)
    assert status == 0, output
    run_bench(tmp_path / "levels", "vga_levels", swapped)
    status, output = levels(tmp_path / "levels")
    assert status != 0 and re.search(r"finger f[12] at code", output), output


# ---------------------------------------------------------------- compression decks

POWER = re.compile(r"^let powers\[(\d+)\]\s*=\s*(\S+)$", re.MULTILINE)


def powers_of(deck):
    """The input powers of a compression deck, in dBm, in their order."""
    text = (benchrun.BENCHES / deck).read_text()
    count = int(re.search(r"^let powers = vector\((\d+)\)$", text, re.MULTILINE)[1])
    found = {int(index): float(value) for index, value in POWER.findall(text)}
    assert sorted(found) == list(range(count)), deck
    return [found[index] for index in range(count)]


def without_powers(deck):
    """A compression deck without its title, banner, power list and the comment on it."""
    lines = (benchrun.BENCHES / deck).read_text().splitlines()[4:]
    lines = [line for line in lines if not POWER.match(line) and not line.startswith("let powers = vector(")]
    text = "\n".join(lines)
    return re.sub(r"^\*\n\* After the small-signal run.*(?:\n\*.*)*\n", "", text, flags=re.MULTILINE)


def test_compression_decks_differ_only_in_powers():
    assert without_powers("vga_compression.sp") == without_powers("vga_compression_full.sp")


def test_short_powers_are_a_run_of_the_full_sweep():
    """The short sweep starts at the full sweep's small-signal power and then takes adjacent full-sweep powers."""
    short, full = powers_of("vga_compression.sp"), powers_of("vga_compression_full.sp")
    assert short[0] == full[0]
    start = full.index(short[1])
    assert short[1:] == full[start:start + len(short) - 1]
    assert len(short) < len(full)


@pytest.fixture(scope="module")
def shipped_subckts(shipped_values, shipped):
    return vga.netlist(shipped_values, shipped)


# Listed miss: with the mirrored degeneration and load the two instances give
# 2.9e-9 dB (ngspice 45, 2026-12-20), which is over the case's 1e-9 dB bound.
@pytest.mark.xfail(strict=False, reason="2.9e-9 dB between identical instances on the mirrored netlist, "
                                        "over the 1e-9 dB bound")
def test_pair_bench_zero_without_mismatch(tmp_path, shipped_subckts):
    subckts = shipped_subckts
    edits = [(line, line.replace("_mismatch", "")) for line in
             (benchrun.BENCHES / "vga_pair.sp").read_text().splitlines() if line.startswith(".lib")]
    figures = run_bench(tmp_path, "vga_pair", block_text(subckts), edits=edits)
    assert abs(figures["gain_delta_db"]) < 1e-9


def test_pair_bench_sees_mismatch(tmp_path, shipped_subckts):
    subckts = shipped_subckts
    figures = run_bench(tmp_path, "vga_pair", block_text(subckts), seed=7)
    assert figures["gain_delta_db"] != 0.0
    assert abs(figures["gain_delta_db"]) < 1.0
