"""The run folder and the corner: from signoff's environment, or built here for a hand run."""
import os
import tomllib
from pathlib import Path

from sim.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


class Setup:
    """Where the run's files are, and the corner's header, netlist and ngspice environment."""

    def __init__(self, corner, bench="lane"):
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench / corner).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.wire_load = float(os.environ.get("SIGNOFF_WIRE_LOAD", "1"))
            self.environment = dict(os.environ)
            self.hand_run = False
        else:
            self.corner = corner
            self._hand_run(corner)
            self.hand_run = True
        self.start = {}
        self.points = {}
        self.pads = (0.0, 0.0)

    def _hand_run(self, name):
        # corner header
        limits = tomllib.loads((ROOT / "signoff/anolat.limits.toml").read_text())
        corner = next((c for c in limits["corner"] if c["name"] == name), None)
        if corner is None:
            raise SimulationError(f"no corner {name} in signoff/anolat.limits.toml")
        pdk = Path(os.environ["PDK_ROOT"]) / "asap7/models"
        self.vdd = corner["vdd"]
        self.wire_load = corner["params"].get("wire_load", 1.0)
        params = " ".join(f"{key}={value}" for key, value in corner["params"].items())
        self.header = self.folder / "header.spice"
        self.header.write_text(f"* {name}, hand run\n.include {pdk}/ngspice/7nm_{corner['process'].upper()}.pm\n"
                               f".option seed=1\n.temp {corner['temp']}\n.param vdd={self.vdd}\n.param {params}\n")

        # cells and start-up file
        config = tomllib.loads((ROOT / "signoff/anolat.toml").read_text())
        cells = config["library"]["cells"]
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("".join((ROOT / f"rx/{cell}.sp").read_text() for cell in cells))
        init = self.folder / "init"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                         f"osdi {pdk}/osdi/bsimcmg.osdi\n")
        self.environment = dict(os.environ) | {"SPICE_USERINIT_DIR": str(init)}
