import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from layout.kit import read_schematic

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
PORTS = read_schematic(ROOT / "spice/tiq_adc.sp")["tiq_adc"]["ports"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

sys.path.insert(0, str(VIEWS))
import plot_symbol  # noqa: E402


def value(text):
    number, suffix = re.fullmatch(r"([-+.\deE]+?)(meg|[fpnumk])?", text.lower()).groups()
    return float(number) * SCALE.get(suffix, 1.0)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp("xschem")
    result = subprocess.run([xschem, "-q", "-x", "-n", "-s", "-o", str(folder),
                             "--tcl", f"append XSCHEM_LIBRARY_PATH :{VIEWS}", str(VIEWS / "tiq_adc_example.sch")],
                            cwd=folder, env=dict(os.environ, HOME=str(folder)), capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / "tiq_adc_example.spice"
    assert path.is_file(), f"xschem wrote no netlist: {result.stdout} {result.stderr}"
    text = path.read_text()
    assert "MISSING" not in text
    return [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]


def test_instance_in_port_order(netlist):
    instances = [words for words in netlist if words[0].lower().startswith("x") and words[-1] == "tiq_adc"]
    assert len(instances) == 1
    assert instances[0][1:-1] == PORTS


def test_vin_source_impedance(netlist):
    resistors = [words for words in netlist if words[0].lower().startswith("r") and "vin" in words[1:3]]
    assert len(resistors) == 1
    assert value(resistors[0][3]) == pytest.approx(1e3)
    source_node = next(node for node in resistors[0][1:3] if node != "vin")
    assert any(words[0].lower().startswith("v") and source_node in words[1:3] for words in netlist)
    assert not any(words[0].lower().startswith("v") and "vin" in words[1:3] for words in netlist)
    capacitors = [words for words in netlist if words[0].lower().startswith("c") and "vin" in words[1:3]]
    assert [value(words[3]) for words in capacitors] == [pytest.approx(1e-12)]


def test_supply_through_grid(netlist):
    resistors = [words for words in netlist if words[0].lower().startswith("r") and "vdd" in words[1:3]]
    assert [value(words[3]) for words in resistors] == [pytest.approx(5.0)]


def test_symbol_pins():
    pins = [(attributes["name"], attributes["dir"], (float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2)
            for x0, y0, x1, y1, block in re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}",
                                                   (VIEWS / "tiq_adc.sym").read_text(), re.M)
            for attributes in [dict(re.findall(r"(\w+)=(\S+)", block))]]
    assert [name for name, *_ in pins] == PORTS
    place = {name: (direction, x, y) for name, direction, x, y in pins}
    inputs, outputs = ["vin", "smp", "stb", "fast"], ["b3", "b2", "b1", "b0"]
    for names, direction, side in ((inputs, "in", -1), (outputs, "out", 1)):
        assert all(place[name][0] == direction and place[name][1] * side > 0 for name in names)
        heights = [place[name][2] for name in names]
        assert heights == sorted(heights) and len(set(heights)) == len(heights)
    assert place["vdd"][0] == place["vss"][0] == "inout"
    assert place["vdd"][2] < min(place[name][2] for name in inputs + outputs) < place["vss"][2]


def test_symbol_picture(tmp_path):
    output = tmp_path / "symbol.png"
    plot_symbol.plot(VIEWS / "tiq_adc.sym", output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 60_000
