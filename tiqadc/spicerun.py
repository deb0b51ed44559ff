"""ngspice runs for the command benches, under signoff or by hand at typical."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["tiq_clkbuf", "tiq_sample", "tiq_array", "tiq_latch", "tiq_encoder"]

# lines of a log that void a run
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|no such vector|could not find a valid modelname|undefined parameter")


# ngspice's fallback when gmin and source stepping both fail
FALLBACK = re.compile(r"(?i)transient op started|source stepping failed")


class SimulationError(RuntimeError):
    pass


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
            f'.include "{ROOT / "spice" / "tiq_adc.sp"}"',
            f".param vdd={self.vdd}",
            ""])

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

