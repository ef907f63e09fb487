#!/usr/bin/env python3
"""Print the figures of one HOIST-stim testbench as name = value lines."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import hoist_measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(hoist_measure.BENCHES))
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{args.bench}: no run folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2

    try:
        figures = hoist_measure.measure_bench(args.bench, Path(folder) / f"{args.bench}.dat")
    except hoist_measure.MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {hoist_measure.format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
