"""Behavioural Verilog models"""

import shutil
import subprocess
from pathlib import Path

import pytest

from siksize.views.verilog import TEMPLATES, VerilogError, read_timing, render, schematic_ports, write_verilog

ROOT = Path(__file__).resolve().parents[1]
VARIANT = "encoder-5v"
NETLISTS = ROOT / "designs" / VARIANT / "netlists"
TIMING = ROOT / "tests" / "cases" / "views" / "timing.toml"
BENCHES = ROOT / "tests" / "verilog"
FAULTS = ROOT / "tests" / "faults"
CELLS = ("sense_latch", "level_shifter")
MODES = {"logic": (), "power": ("-DUSE_POWER_PINS",)}
RUN_TIMEOUT_S = 60

# Planted bugs in the templates and the cell whose testbench must catch each
TEMPLATE_FAULTS = {
    "verilog_q_qb_swapped": "sense_latch",
    "verilog_rise_fall_swapped": "level_shifter",
}


def program(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH; these tests need Icarus Verilog 13 (iverilog and vvp) and patch")
    return found


def run(arguments, folder):
    try:
        return subprocess.run(arguments, capture_output=True, text=True, timeout=RUN_TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{Path(arguments[0]).name} did not finish in {RUN_TIMEOUT_S} s in {folder}")


def model(cell, folder, templates=None):
    """Render the cell's model from the real netlist and the test timing into folder."""
    netlist = NETLISTS / f"{cell}.spice"
    text = render(cell, schematic_ports(netlist, cell), read_timing(TIMING), templates=templates,
                  sources=(netlist.relative_to(ROOT).as_posix(), TIMING.relative_to(ROOT).as_posix()))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.v"
    path.write_text(text)
    print(f"rendered {path}", flush=True)
    return path


def simulate(path, cell, defines=(), timing=TIMING):
    """Compile the model with its testbench in the model's folder and run it; returns vvp's output."""
    folder = path.parent
    compiled = folder / f"{cell}.vvp"
    expected = [f"tb.{key.upper()}={value!r}" for key, value in read_timing(timing, [cell])[cell].items()]
    arguments = [program("iverilog"), "-g2012", *defines]
    for parameter in expected:
        arguments += ["-P", parameter]
    arguments += ["-o", str(compiled), str(path), str(BENCHES / f"{cell}_tb.v")]
    print(f"compiling {path.name} with {cell}_tb.v, {' '.join([*defines, *expected])}", flush=True)
    result = run(arguments, folder)
    assert result.returncode == 0, f"iverilog failed on {path}:\n{result.stdout}{result.stderr}"

    print(f"running {compiled}", flush=True)
    result = run([program("vvp"), "-n", str(compiled)], folder)
    output = result.stdout + result.stderr
    print(output, flush=True)
    return result.returncode, output


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("cell", CELLS)
def test_model_passes(tmp_path, cell, mode):
    path = model(cell, tmp_path / f"{cell}-{mode}")
    status, output = simulate(path, cell, MODES[mode])
    assert status == 0, f"vvp exited with status {status}:\n{output}"
    assert "PASS" in output.splitlines(), f"the {cell} testbench did not pass in {mode} mode:\n{output}"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_model_passes(tmp_path, cell):
    committed = ROOT / "views" / VARIANT / f"{cell}.v"
    assert committed.is_file(), f"{committed} does not exist; siksize views {VARIANT} writes it after sign-off"
    path = tmp_path / f"{cell}.v"
    shutil.copy(committed, path)
    status, output = simulate(path, cell, MODES["power"], timing=ROOT / "views" / VARIANT / "timing.toml")
    assert status == 0 and "PASS" in output.splitlines(), f"the committed {cell} model failed:\n{output}"


def test_committed_model_of_mcu_variant_passes(tmp_path):
    committed = ROOT / "views" / "mcu-3v3" / "level_shifter.v"
    assert committed.is_file(), f"{committed} does not exist; siksize views mcu-3v3 writes it after sign-off"
    path = tmp_path / "level_shifter.v"
    shutil.copy(committed, path)
    status, output = simulate(path, "level_shifter", MODES["power"], timing=ROOT / "views" / "mcu-3v3" / "timing.toml")
    assert status == 0 and "PASS" in output.splitlines(), f"the committed mcu-3v3 level shifter model failed:\n{output}"


@pytest.mark.parametrize("fault", TEMPLATE_FAULTS)
def test_testbench_catches_fault(tmp_path, fault):
    cell = TEMPLATE_FAULTS[fault]
    copy = tmp_path / "copy"
    shutil.copytree(TEMPLATES, copy / "siksize" / "views" / "templates")

    # Apply the planted bug to the copied templates
    patch = FAULTS / f"{fault}.patch"
    print(f"applying {patch.name}", flush=True)
    result = run([program("patch"), "-p1", "--batch", "-i", str(patch)], copy)
    assert result.returncode == 0, f"{patch.name} does not apply to the templates:\n{result.stdout}{result.stderr}"

    path = model(cell, tmp_path / "run", templates=copy / "siksize" / "views" / "templates")
    status, output = simulate(path, cell)
    failed = any(line.startswith("FAIL: ") for line in output.splitlines())
    assert failed, f"the {cell} testbench missed the planted bug {fault}:\n{output}"


def test_write_verilog_repeats(tmp_path):
    """Two builds from the same files are equal byte for byte and say that they are generated."""
    (tmp_path / "cfg").mkdir()
    shutil.copy(ROOT / "cfg" / f"{VARIANT}.toml", tmp_path / "cfg")
    shutil.copytree(NETLISTS, tmp_path / "designs" / VARIANT / "netlists")
    (tmp_path / "views" / VARIANT).mkdir(parents=True)
    shutil.copy(TIMING, tmp_path / "views" / VARIANT / "timing.toml")

    first = write_verilog(VARIANT, tmp_path, "first")
    second = write_verilog(VARIANT, tmp_path, tmp_path / "second")
    print(f"wrote {', '.join(path.name for path in first)} twice", flush=True)
    assert [path.name for path in first] == [f"{cell}.v" for cell in CELLS]
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes(), f"{one.name} differs between two builds"
        cell = one.stem
        assert one.read_text().splitlines()[0] == (
            f"// Generated by siksize views from designs/{VARIANT}/netlists/{cell}.spice and "
            f"views/{VARIANT}/timing.toml; edits are overwritten")


def test_ports_follow_netlist(tmp_path):
    netlist = tmp_path / "sense_latch.spice"
    netlist.write_text(".subckt sense_latch CLK LEFT\n* split port list\n+ RIGHT Q QB\n+ VDD VSS\n"
                       "XMF FOOT CLKB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42\n.ends\n")
    assert schematic_ports(netlist, "sense_latch") == ["CLK", "LEFT", "RIGHT", "Q", "QB", "VDD", "VSS"]
    assert schematic_ports(NETLISTS / "level_shifter.spice", "level_shifter") == ["A", "Y", "VDD", "VDDIO", "VSS"]


def test_missing_subckt(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt level_shifter A Y VDD VDDIO VSS\n.ends\n")
    with pytest.raises(VerilogError, match="no .subckt sense_latch"):
        schematic_ports(netlist, "sense_latch")
    with pytest.raises(VerilogError, match="can't read"):
        schematic_ports(tmp_path / "absent.spice", "sense_latch")


def test_ports_in_another_order():
    ports = schematic_ports(NETLISTS / "sense_latch.spice", "sense_latch")
    reordered = [ports[1], ports[0], *ports[2:]]
    with pytest.raises(VerilogError, match="LEFT CLK RIGHT"):
        render("sense_latch", reordered, read_timing(TIMING))


def test_delay_is_written_as_its_value(tmp_path):
    path = tmp_path / "timing.toml"
    path.write_text(TIMING.read_text().replace("resolve_ns = 20.15", "resolve_ns = 20.10"))
    ports = schematic_ports(NETLISTS / "sense_latch.spice", "sense_latch")
    text = render("sense_latch", ports, read_timing(path))
    assert "parameter real RESOLVE_NS = 20.1\n" in text


def test_missing_timing_file(tmp_path):
    with pytest.raises(VerilogError, match="absent.toml"):
        read_timing(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new, key", [
    ("[level_shifter]", "[level_shifter", "timing.toml"),
    ("fall_ns = 1.99\n", "", "level_shifter.fall_ns"),
    ("resolve_ns = 20.15", "resolve_ns = -20.15", "sense_latch.resolve_ns"),
    ("rise_ns = 2.44", "rise_ns = 0.0", "level_shifter.rise_ns"),
    ("rise_ns = 2.44", "rise_ns = inf", "level_shifter.rise_ns"),
    ("resolve_ns = 20.15", 'resolve_ns = "20.15"', "sense_latch.resolve_ns"),
], ids=["garbled", "missing", "negative", "zero", "infinite", "text"])
def test_bad_timing(tmp_path, old, new, key):
    text = TIMING.read_text()
    assert old in text
    path = tmp_path / "timing.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(VerilogError, match=key) as raised:
        read_timing(path)
    assert str(path) in str(raised.value)
    print(f"refused: {raised.value}", flush=True)
