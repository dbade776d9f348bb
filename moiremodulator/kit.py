import os
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "modulator.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def model_header(corner):
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in names]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, workdir, name="run", init=None):
    """Run one batch deck in workdir and return its log; raise on an ngspice error."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # Decks may run side by side in one folder, so the shared .spiceinit is replaced whole
    # and never seen half written.
    staged = workdir / f".spiceinit.{name}"
    staged.write_text(init or spiceinit())
    os.replace(staged, workdir / ".spiceinit")
    (workdir / f"{name}.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    # No limit in seconds here: a run is bounded by its count of cycles, and signoff's
    # minutes for the bench are the one guard in time.
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log or "error:" in log.lower():
        raise RuntimeError(f"ngspice failed in {workdir}/{name}.log")
    return log
