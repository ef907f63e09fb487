#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the specified ranges, outside CI."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name: process, VDDA, VDD, temperature, resistor and capacitor corner
CROSSINGS = {
    "tt": ("tt", 3.3, 1.8, 27, "nom"),
    "slow": ("ss", 3.0, 1.62, -20, "high"),
    "fast": ("ff", 3.6, 1.98, 85, "low"),
    "slow_cold_low_rc": ("ss", 3.0, 1.62, -20, "low"),
    "fast_hot_3v0": ("ff", 3.0, 1.62, 85, "nom"),
    "fast_hot_high_rc": ("ff", 3.0, 1.62, 85, "high"),
    "ss_cold_3v6_1v62": ("ss", 3.6, 1.62, -20, "nom"),
    "sf_cold_3v6_1v62": ("sf", 3.6, 1.62, -20, "nom"),
    "fs_cold_3v6_1v62": ("fs", 3.6, 1.62, -20, "nom"),
}

# deck, post-processing bench (or None), crossings it runs at
BENCHES = {
    "hoist_ls": ("benches/blocks/hoist_ls.sp", None, list(CROSSINGS)),
    "hoist_guard": ("benches/blocks/hoist_guard.sp", None, list(CROSSINGS)),
    "compliance": ("benches/compliance.sp", "compliance",
                   ["tt", "slow", "slow_cold_low_rc", "fast_hot_3v0", "fast_hot_high_rc"]),
}


def run(bench, crossing, out):
    deck, post, _ = BENCHES[bench]
    process, vdda, vddd, temp, rc = CROSSINGS[crossing]
    command = [sys.executable, str(ROOT / "tools/run_deck.py"), str(ROOT / deck),
               "--process", process, "--vdda", str(vdda), "--vddd", str(vddd), "--temp", str(temp),
               "--rc", rc, "--out", str(out / bench / crossing)]
    if post:
        command += ["--post", post]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    status = "ok" if result.returncode == 0 else "FAILED"
    return bench, crossing, status, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args(argv)
    out = Path(args.out)

    jobs = [(bench, crossing) for bench in args.benches for crossing in BENCHES[bench][2]]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, out), jobs))

    lines = ["| bench | crossing | run | figures |", "|---|---|---|---|"]
    for bench, crossing, status, figures in results:
        lines.append(f"| {bench} | {crossing} | {status} | {', '.join(figures)} |")
    table = "\n".join(lines) + "\n"
    (out / "table.md").write_text(table)
    print(table)
    return 0 if all(status == "ok" for _, _, status, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
