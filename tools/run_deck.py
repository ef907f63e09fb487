#!/usr/bin/env python3
"""Run one HOIST-stim deck at one process, supply and temperature point, outside sign-off."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_lib():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"run_deck: no kit library at {path}")
    return path


def hd_cells():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_section(process, rc="nom"):
    """The files of the kit's .lib section for a process, with the resistor and capacitor corner
    chosen apart.

    They are included one by one, because ngspice's .lib call reads the whole library and takes
    about 8 s for what the includes load in 0.4 s."""
    combined = kit_lib().parent
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[rc]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{rc}.spice",
             f"continuous/parameters_cap_{rc}.spice"]
    files += [f"continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    return lines + [f".include {combined / name}" for name in files]


# children that an extracted parent carries inside its own netlist
CHILDREN = {"hoist_core": ("hoist_array", "hoist_prebias")}


def netlist_for(target, extracted):
    """The include to use for a block file: its extracted netlist where there is one, none for a
    child of an extracted block, else the file itself."""
    if extracted is None:
        return target
    name = Path(target).stem
    if (extracted / f"{name}.spice").is_file():
        return str(extracted / f"{name}.spice")
    if any(name in children and (extracted / f"{parent}.spice").is_file() for parent, children in CHILDREN.items()):
        return None
    return target


def prepare(deck_text, process, temp, params, rc="nom", extracted=None):
    lines = deck_text.splitlines()
    title, body = lines[0], lines[1:]

    header = kit_section(process, rc) + [
        f".include {hd_cells()}",
        f".temp {temp}",
    ]
    header += [f".param {name}={value}" for name, value in params.items()]

    out = [title] + header
    for line in body:
        word = line.split()[0].lower() if line.split() else ""
        if word in (".lib", ".temp"):
            continue
        if word == ".include":
            target = line.split(None, 1)[1].strip().strip('"')
            if not os.path.isabs(target):
                target = str(ROOT / target)
            target = netlist_for(target, extracted)
            if target is None:
                continue
            line = f".include {target}"
        if word == ".end":
            # signoff appends its parameters last, so we do the same
            out += [f".param {name}={value}" for name, value in params.items()]
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdda", type=float, default=3.3)
    parser.add_argument("--vddd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--rc", choices=["nom", "high", "low"], default="nom",
                        help="resistor and capacitor corner")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--out", required=True)
    parser.add_argument("--post", help="bench name for tools/bench_post.py")
    parser.add_argument("--extracted", type=Path,
                        help="folder of extracted block netlists (signoff extract) to simulate in place of the schematics")
    args = parser.parse_args(argv)

    params = {"vdd": args.vdda, "vddd": args.vddd}
    for item in args.param:
        name, _, value = item.partition("=")
        if not value:
            raise SystemExit(f"run_deck: bad --param {item!r}")
        params[name] = value

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    deck = Path(args.deck).read_text()
    (out / "run.sp").write_text(prepare(deck, args.process, args.temp, params, args.rc,
                                             args.extracted.resolve() if args.extracted else None))

    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    text = (out / "run.log").read_text(errors="replace")
    figures = [line.strip() for line in text.splitlines() if FIGURE.match(line)]
    for line in figures:
        print(line)
    # a co-simulation that failed to load is only a warning in ngspice
    failed = re.search(r"^Error|fatal|Unable to open input file|mismatched XSPICE/co-simulator", text, re.M)
    if result.returncode != 0 or failed:
        print(f"run_deck: ngspice failed, see {out / 'run.log'}", file=sys.stderr)
        return 1

    if args.post:
        post = subprocess.run([sys.executable, str(ROOT / "tools/bench_post.py"), args.post, "--dir", str(out)])
        return post.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
