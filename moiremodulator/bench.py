import os
import re
from pathlib import Path

from moiremodulator.kit import ROOT, run_ngspice, spiceinit


class Context:
    """What signoff hands a command bench through its environment."""

    def __init__(self):
        missing = [name for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
                   if not os.environ.get(name)]
        if missing:
            raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        for path in [self.header, self.netlist]:
            if not path.is_file():
                raise RuntimeError(f"signoff file {path} is missing")

    @property
    def cap_corner(self):
        """typ, wcs or bcs: the MIM capacitor corner that the header loads."""
        match = re.search(r"^\.lib\s+\S*cornerCAP\.lib\s+cap_(typ|wcs|bcs)\s*$", self.header.read_text(), re.M)
        if not match:
            raise RuntimeError(f"{self.header} loads no cap_cmim corner")
        return match.group(1)

    @property
    def temperature(self):
        """Kelvin."""
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15

    def run(self, name, title, body):
        """Run a deck of ours under signoff's models and cells; return its log."""
        deck = "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            body,
            ".end",
        ]) + "\n"
        init = spiceinit() + f"setcs sourcepath = ( $sourcepath {ROOT} )\n"
        return run_ngspice(deck, self.folder, name=name, init=init)
