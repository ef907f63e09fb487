#!/usr/bin/env python3
"""Sweep the g5v0d10v5 devices into gm/ID tables at the sign-off corners."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_deck import kit_section

ROOT = Path(__file__).resolve().parent.parent

# process, temperature and VDDA of each sign-off corner
CORNERS = {"tt": ("tt", 27, 3.3), "ss": ("ss", -20, 3.0), "ff": ("ff", 85, 3.6)}
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0, 12.0, 20.0]
WIDTH = 10.0
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
QUANTITIES = ["id", "gm", "gds", "vth", "vdsat", "cgg"]


def deck(corner, kind, length):
    process, temp, vdda = CORNERS[corner]
    model = DEVICES[kind]
    kit = "\n".join(kit_section(process))
    probe = f"@m.x1.m{model}"
    saves = " ".join(f"{probe}[{q}]" for q in QUANTITIES)
    lets = "\n".join(f"let {q} = abs({probe}[{q}])" for q in QUANTITIES)
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)

    # the device sits with its source on the rail and VDS at 1 V, in saturation
    if kind == "nfet":
        bias = "Vs s 0 0\nVd d 0 1.0\nVg g 0 0\n"
        sweep = f"dc Vg 0 {vdda} 0.01"
        vov = "let vgs = v(g)"
    else:
        bias = f"Vs s 0 {vdda}\nVd d 0 {vdda - 1.0}\nVg g 0 {vdda}\n"
        sweep = f"dc Vg {vdda} 0 -0.01"
        vov = f"let vgs = {vdda} - v(g)"

    return f"""gm/ID sweep {kind} L={length} at {corner}
{kit}
.temp {temp}
.option num_threads=1
{bias}X1 d g s s {model} W={WIDTH} L={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
save v(g) {saves}
{sweep}
{vov}
{lets}
set wr_singlescale
set wr_vecnames
wrdata table.dat vgs {' '.join(QUANTITIES)}
.endc
.end
"""


def run(corner, kind, length, out):
    folder = out / f"{corner}_{kind}_L{length}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(corner, kind, length))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    table = folder / "table.dat"
    if result.returncode != 0 or not table.is_file():
        raise RuntimeError(f"sweep failed in {folder}")

    rows = table.read_text().split("\n")
    names = rows[0].split()
    body = []
    for row in rows[1:]:
        if row.strip():
            values = dict(zip(names, row.split()))
            body.append(",".join([f"{length}"] + [values[n] for n in ["vgs"] + QUANTITIES]))
    return corner, kind, body


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = Path(args.out)

    jobs = [(c, k, length) for c in CORNERS for k in DEVICES for length in LENGTHS]
    tables = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for corner, kind, body in pool.map(lambda job: run(*job, out / "runs"), jobs):
            tables.setdefault((corner, kind), []).extend(body)

    for (corner, kind), body in tables.items():
        path = out / f"{kind}_{corner}.csv"
        path.write_text("l_um,vgs," + ",".join(QUANTITIES) + "\n" + "\n".join(body) + "\n")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
