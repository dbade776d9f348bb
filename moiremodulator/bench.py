import os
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
