# ============================================================================
# corner.py  Corner, header and netlist of a bench run
# ============================================================================
"""The corner that signoff hands a command bench through SIGNOFF_* variables.

Outside signoff (make targets) the same values come from the locked limits
file, and the header and netlist are written here from the kit and spice/.
"""

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "flotik.limits.toml"
LEAF_CELLS = ("bias", "bbpd", "cp", "dac", "lpf", "vtoi", "ring_cell", "ring_replica",
              "outbuf", "clkgate", "div2", "divcnt")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    header: Path = None
    netlist: Path = None
    folder: Path = None

    @property
    def rscale(self):
        return float(self.params["rscale"])

    @property
    def cscale(self):
        return float(self.params["cscale"])


def from_environment():
    """The corner signoff names, or None when not run by signoff."""
    if "SIGNOFF_HEADER" not in os.environ:
        return None
    names = ("rscale", "cscale", "wire", "sigma_vt1", "mismatch_runs")
    params = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in names}
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ["SIGNOFF_PROCESS"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        params=params,
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )


def from_limits(name, folder, wire=None, cells=LEAF_CELLS):
    """A corner of the locked limits file, with a header and netlist written into folder."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    found = [entry for entry in limits["corner"] if entry["name"] == name]
    if not found:
        raise KeyError(f"no corner named {name} in {LIMITS}")
    entry = found[0]
    params = dict(entry["params"])
    if wire is not None:
        params["wire"] = wire
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    if not models.exists():
        raise FileNotFoundError(models)
    header = folder / "header.spice"
    header.write_text(
        f"* {name}\n.include {models}\n.temp {entry['temp']}\n.param vdd={entry['vdd']}\n"
        + "".join(f".param {key}={value}\n" for key, value in params.items()))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in cells))
    return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), params,
                  header, netlist, folder)
