"""ngspice runs for the command benches, under signoff or by hand at typical."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["tiq_clkbuf", "tiq_sample", "tiq_array", "tiq_latch", "tiq_encoder"]
TOP = ROOT / "spice" / "tiq_adc.sp"
WIRES = ROOT / "spice" / "tiq_adc_wires.sp"
# supply grid and bond between an ideal source and the drawn macro's vdd pin
GRID_OHMS = 5.0

# lines of a log that void a run
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|no such vector|could not find a valid modelname|undefined parameter")


# ngspice's fallback when gmin and source stepping both fail
FALLBACK = re.compile(r"(?i)transient op started|source stepping failed")


class SimulationError(RuntimeError):
    pass


def defines(netlist, name, depth=2):
    """Whether a netlist, or a file that it includes, holds .subckt name."""
    netlist = Path(netlist)
    text = netlist.read_text()
    if re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", text):
        return True
    if depth == 0:
        return False
    for found in re.finditer(r"(?im)^\s*\.include\s+\"?([^\"\s]+)\"?", text):
        path = Path(found.group(1))
        path = path if path.is_absolute() else netlist.parent / path
        if path.is_file() and defines(path, name, depth - 1):
            return True
    return False


def estimated_top(folder):
    """The top level's schematic with the wire estimates inside its subcircuit, written into folder."""
    text = TOP.read_text()
    end = re.search(r"(?m)^\.ends tiq_adc\b", text)
    if end is None:
        raise SimulationError(f"{TOP} has no .ends tiq_adc")
    wires = [line for line in WIRES.read_text().splitlines() if line.startswith("cwire_")]
    if not wires:
        raise SimulationError(f"{WIRES} holds no wire estimate")
    path = Path(folder) / "tiq_adc_estimated.sp"
    path.write_text(text[:end.start()] + "\n".join(wires) + "\n\n" + text[end.start():])
    return path


def simulator_options():
    """The options that signoff gives every simulation, so that a run by hand matches it."""
    with open(ROOT / "signoff" / "tiq_adc.toml", "rb") as config:
        return tomllib.load(config)["spice"]["options"]


class Setup:
    """Where a bench runs and what it simulates: signoff's corner, or typical when run by hand."""

    def __init__(self, name):
        self.signoff = "SIGNOFF_HEADER" in os.environ
        if self.signoff:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.environment = dict(os.environ)
        else:
            self.folder = ROOT / "build" / "run" / name
            self.folder.mkdir(parents=True, exist_ok=True)
            self.vdd, self.corner = 1.2, "tt_1p20V_27C"
            self.header = self.folder / "header.spice"
            self.netlist = self.folder / "cells.spice"
            self._write_typical()
            self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), PDK="ihp-sg13g2")
        # The macro's own configuration gives the converter drawn whole and extracted flat, with
        # its wires. Otherwise the top level is the schematic with its wire estimates.
        self.whole = defines(self.netlist, "tiq_adc")
        self.grid_ohms = GRID_OHMS if self.whole else 0.0
        self.top = None if self.whole else estimated_top(self.folder)

    def _write_typical(self):
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        models = pdk / "libs.tech/ngspice/models"
        self.header.write_text(
            f".lib {models}/cornerMOSlv.lib mos_tt\n"
            f".lib {models}/cornerCAP.lib cap_typ\n"
            f".option seed=1 {simulator_options()}\n.temp 27\n.param vdd=1.2\n")
        cells = [f'.include "{ROOT / "spice" / block}.sp"' for block in BLOCKS]
        cells.append(f'.include "{pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"')
        self.netlist.write_text("\n".join(cells) + "\n")
        init = (pdk / "libs.tech/ngspice/.spiceinit").read_text()
        init = init.replace("$PDK_ROOT/$PDK", str(pdk))
        (self.folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    def preamble(self, title):
        return "\n".join([
            title,
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            *([] if self.top is None else [f'.include "{self.top}"']),
            f".param vdd={self.vdd}",
            ""])

    def supply(self, deck):
        """A deck whose converter supply source feeds vdd through the grid resistance, if any."""
        line = "vdd vdd 0 {vdd}"
        if deck.count(line) != 1:
            raise SimulationError(f"the deck must hold the line '{line}' once")
        if not self.grid_ohms:
            return deck
        return deck.replace(line, f"vdd vdd_grid 0 {{vdd}}\nrgrid vdd_grid vdd {self.grid_ohms:g}")

    def run(self, name, deck, minutes):
        """Run one deck in the bench's folder and return its log. Any error in the log fails the bench."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=self.environment,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  timeout=minutes * 60)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes") from None
        log.write_text(done.stdout)
        bad = [line.strip() for line in done.stdout.splitlines() if FAILURE.search(line)]
        if done.returncode != 0 or bad:
            raise SimulationError(f"{name}: ngspice failed ({bad[0] if bad else f'exit code {done.returncode}'}); see {log}")
        return done.stdout

