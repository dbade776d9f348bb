import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from moiremodulator.phases import edges_from_log, write_table  # noqa: E402

CONFIG = "signoff/modulator.toml"
LIMITS = ROOT / "signoff" / "integrator1.limits.toml"
TABLE = ROOT / "benches" / "int1_phases.csv"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "phases"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    # CORNERS OF THE DRAWN INTEGRATOR
    with open(LIMITS, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]

    # CLOCK GENERATOR RUNS
    folder = Path(args.out)
    command = ["signoff", "sim", CONFIG, "clkgen_phases", "--corner", ",".join(corners),
               "-j", str(args.jobs), "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"signoff sim exited {result.returncode}, see {folder / 'signoff.log'}")

    # TABLE
    tables = {}
    for corner in corners:
        log = folder / "spec" / "clkgen_phases" / corner / "run.log"
        if not log.is_file():
            sys.exit(f"no run log at {log}")
        try:
            tables[corner] = edges_from_log(log.read_text())
        except ValueError as error:
            sys.exit(f"{log}: {error}")
    write_table(TABLE, tables, f"the clkgen_phases bench of {CONFIG}")
    print(f"wrote {TABLE.relative_to(ROOT)} for {', '.join(corners)}")


if __name__ == "__main__":
    main()
