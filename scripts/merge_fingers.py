import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator.netlist import merge_fingers  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="merge the MOS fingers of an extracted netlist")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()
    if not args.extracted.is_file():
        sys.exit(f"no extracted netlist {args.extracted}")
    text, before, after = merge_fingers(args.extracted.read_text())
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {args.merged.name}: {args.extracted} with its MOS fingers merged by scripts/merge_fingers.py\n"
    args.merged.write_text(header + text)
    print(f"{args.extracted}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main()
