#!/usr/bin/env python3
"""Pick device sizes from the gm/ID tables and write spice/hoist_sizes.spice."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from run_deck import kit_section

ROOT = Path(__file__).resolve().parent.parent
TABLE_WIDTH = 10.0

# targets
M1_LENGTH = 2.0              # matching and output resistance, at four times the gate charge of 1 um
M2_LENGTH = 1.0              # cascode gain for compliance
UNIT_CURRENT = 50e-6
REFERENCE = 10e-6
UNIT_OVERDRIVE = 0.20        # M1, about 0.2 V in the headroom budget
CASCODE_OVERDRIVE = 0.20     # M2
MIRROR_OVERDRIVE = 0.25      # NMOS input pair, long for matching
M1_MARGIN = 0.10             # M1 source-drain above its saturation voltage
REPLICA_WIDTH_FACTOR = 2.0   # M1 copy in the vbc branch, wide so it sits in triode
M2_BODY_EFFECT = 0.08        # threshold rise of the unit M2, whose source sits below VDDA
MD_FINGERS = 3               # MD at three times the reference, for its share of the random budget
MIRROR_LENGTH = 20.0         # NMOS pair: each sink within 0.5% of its ratio at its own VDS, and the random budget


# vbp and vbc decoupling as three 30 um MIM squares each (5.4 pF). vbc kick cancellation is one
# 4.8 um square (40 fF) per unit share, set on the extracted core, whose long gate lines add to the
# charge that the M2 gates give vbc.
FIXED = {
    "cbp_side": 30, "cbp_mf": 3,
    "cbc_side": 30, "cbc_mf": 3,
    "cq_side": 4.8,
    "sw_n_w": 2.0, "sw_p_w": 2.0, "pu_w": 1.0,
    "osw_n_w": 30.0, "osw_p_w": 140.0, "short_w": 10.0,
}


def params(sizes):
    return "".join(f".param {name} = {value}\n" for name, value in sizes.items())


def simulate(folder, name, text, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0] in figures:
            values[words[0]] = float(words[1])
    missing = [f for f in figures if f not in values]
    if result.returncode != 0 or missing:
        raise SystemExit(f"size: {name} simulation failed ({', '.join(missing)} missing), see {folder}")
    return values


# process, temperature, VDDA and VDD of the corners that the share is centred over
CORNERS = {"tt": ("tt", 27, 3.3, 1.8), "ss": ("ss", -20, 3.0, 1.62), "ff": ("ff", 85, 3.6, 1.98)}
SHARE_TRIALS = (0.010, 0.018)
SHARE_STRETCH = 2.0          # share at twice MD's length, so a share of 1% of MD is 1.28 um wide
MIN_WIDTH = 0.42
SHARE_STEPS = 2
ENTRY = 1.0e-6

# The switch-on transient runs the drawn blocks as signoff extracts them for the whole-circuit
# rows (capacitance), so every wire load is the layout's own. A trial share is tried by redrawing
# the core's share devices at the trial width in its extracted netlist.
CONFIG = "signoff/hoist_stim.toml"
EXTRACTED = ROOT / "build/extracted"
SCHEMATICS = ("hoist_ls", "hoist_mirror", "hoist_array", "hoist_prebias", "hoist_core", "hoist_outsw")
DEVICE = re.compile(r"^(X\S+ .* sky130_fd_pr__pfet_g5v0d10v5 )ad=(\S+) pd=(\S+) as=(\S+) ps=(\S+) w=(\S+) l=(\S+)\s*$")


def drawn_cells():
    """Cells of the sign-off configuration that have a layout, in their order there."""
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def extract(cells):
    """Extracted netlists of the drawn cells, from signoff's own extraction."""
    if not cells:
        return {}
    result = subprocess.run(["signoff", "extract", CONFIG, *cells], cwd=ROOT, capture_output=True, text=True)
    missing = [cell for cell in cells if not (EXTRACTED / f"{cell}.spice").is_file()]
    if result.returncode != 0 or missing:
        raise SystemExit(f"size: extraction of {', '.join(cells)} failed\n{result.stdout}{result.stderr}")
    return {cell: (EXTRACTED / f"{cell}.spice").read_text() for cell in cells}


def redraw_share(core, drawn, trial):
    """The extracted core with every share device at the trial width; areas and perimeters follow."""
    lines, count = [], 0
    for line in core.splitlines():
        match = DEVICE.match(line)
        if match and float(match[6]) == drawn["share_w"] and float(match[7]) == drawn["share_l"]:
            ratio = trial["share_w"] / drawn["share_w"]
            widen = 2 * (trial["share_w"] - drawn["share_w"])
            area = [float(match[index]) * ratio for index in (2, 4)]
            perimeter = [float(match[index]) + widen if float(match[index]) > 0 else 0.0 for index in (3, 5)]
            line = (f"{match[1]}ad={area[0]:.4g} pd={perimeter[0]:.4g} as={area[1]:.4g} ps={perimeter[1]:.4g} "
                    f"w={trial['share_w']} l={match[7]}")
            count += 1
        lines.append(line)
    if count == 0:
        raise SystemExit(f"size: no share device of w={drawn['share_w']} l={drawn['share_l']} in the extracted core")
    return "\n".join(lines) + "\n"


def switch_on_deck(sizes, corner, netlists):
    """Code 7 entering STIM from SETUP: mirror, core, output switch and shifters, logic driven directly."""
    process, temp, vdda, vddd = CORNERS[corner]
    kit = "\n".join(kit_section(process))
    includes = "".join(f".include {path}\n" for path in netlists)
    shifters = [(f"on{k}", "stim", f"on_h{k}", f"on_hb{k}") for k in range(7)]
    shifters += [(f"pre{k}", "setup", f"pre_h{k}", f"pre_hb{k}") for k in range(3)]
    shifters += [("oen", "stim", "oen_h", "oen_hb"), ("shtn", "shtn", "shtn_h", "shtn_hb")]
    shifter_lines = "".join(f"Xls_{name} vdda vddd 0 {drive} 0 {out} {outb} hoist_ls\n"
                            for name, drive, out, outb in shifters)
    return f"""switch-on of code 7 at {corner}
{kit}
.temp {temp}
.option num_threads=1
.option klu
{params(sizes)}{includes}
Vdda vdda 0 {vdda}
Vddd vddd 0 {vddd}
Iref vdda iref 10u
Xmirror vdda 0 iref vbp vbc vbcd ibg pre_h0 pre_h1 pre_h2 hoist_mirror
Vibg ibg 0 1.5
Xcore vdda 0 vbp vbc vbcd on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6
+ pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2 iarr hoist_core
Xoutsw vdda 0 iarr iout oen_h oen_hb shtn_h shtn_hb hoist_outsw

* SETUP until ENTRY, short opened one clock before
Vstim stim 0 pwl(0 0 {ENTRY} 0 {ENTRY + 2e-9} {vddd})
Vsetup setup 0 pwl(0 {vddd} {ENTRY} {vddd} {ENTRY + 2e-9} 0)
Vshtn shtn 0 pwl(0 0 {ENTRY - 0.5e-6} 0 {ENTRY - 0.5e-6 + 2e-9} {vddd})
{shifter_lines}
* bench load
Cload iout 0 10p
Rload iout 0 5k

.control
save v(vbp)
tran 1n {ENTRY + 4e-6} 0 5n
meas tran vbp_max max v(vbp) from={ENTRY + 20e-9} to={ENTRY + 2e-6}
meas tran vbp_min min v(vbp) from={ENTRY + 20e-9} to={ENTRY + 2e-6}
meas tran vbp_final avg v(vbp) from={ENTRY + 3e-6} to={ENTRY + 4e-6}
print vbp_max vbp_min vbp_final
.endc
.end
"""


def landing_mv(vbp_max, vbp_min, vbp_final):
    """Signed landing of vbp after the kick: the sum of its excursions above and below its final value.

    Where vbp only rises or only falls this is that excursion, and it passes through zero smoothly
    where the two meet, which the interpolation of the share needs."""
    return 1e3 * ((vbp_max - vbp_final) + (vbp_min - vbp_final))


def zero_crossing(first, second):
    """Share fraction at which the landing is zero, on the line through two (fraction, landing) points."""
    (fraction_a, landing_a), (fraction_b, landing_b) = first, second
    if landing_a == landing_b:
        raise SystemExit("size: the landing does not change with the share, cannot interpolate")
    return fraction_a - landing_a * (fraction_b - fraction_a) / (landing_b - landing_a)


def centred(fractions):
    """Middle of the corner fractions, so the landing errors at the extreme corners are balanced."""
    return 0.5 * (min(fractions) + max(fractions))


def landings(sizes, fractions, folder, blocks, jobs=6):
    """vbp landing in mV for each (corner, fraction), one switch-on transient each.

    blocks holds the extracted netlists of the drawn cells and the share the core was drawn with."""
    def run(job):
        corner, fraction = job
        trial = dict(sizes, **pre_bias_share(sizes, fraction))
        run_folder = folder / f"{corner}_{fraction:.4f}"
        run_folder.mkdir(parents=True, exist_ok=True)
        netlists = []
        for name in SCHEMATICS:
            if name in blocks["netlists"]:
                text = blocks["netlists"][name]
                if name == "hoist_core":
                    text = redraw_share(text, blocks["drawn"], trial)
                path = run_folder / f"{name}.extracted.spice"
                path.write_text(text)
                netlists.append(path)
            elif not (name in ("hoist_array", "hoist_prebias") and "hoist_core" in blocks["netlists"]):
                netlists.append(ROOT / "spice" / f"{name}.spice")
        values = simulate(run_folder, "switch_on", switch_on_deck(trial, corner, netlists),
                          ["vbp_max", "vbp_min", "vbp_final"])
        return job, landing_mv(values["vbp_max"], values["vbp_min"], values["vbp_final"])

    jobs_list = [(corner, fraction) for corner in CORNERS for fraction in fractions]
    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(run, jobs_list))


def pre_bias_share(sizes, fraction):
    """One unit share of the MD branch, at a fixed multiple of MD's length so that its width stays
    above the minimum and the landing moves smoothly with the share."""
    width = round(MD_FINGERS * sizes["md_w"] * fraction * SHARE_STRETCH, 2)
    if width < MIN_WIDTH:
        raise SystemExit(f"size: a share of {fraction:.4f} is {width} um wide, under the {MIN_WIDTH} um minimum")
    return {
        "share_w": width, "share_l": sizes["m1_l"] * SHARE_STRETCH,
        "share_c_w": MIN_WIDTH, "share_c_l": sizes["m2_l"],
    }


def load(kind, corner, tables):
    path = Path(tables) / f"{kind}_{corner}.csv"
    if not path.is_file():
        raise SystemExit(f"size: missing table {path}, run make tables first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0 or "id" not in data.dtype.names:
        raise SystemExit(f"size: unreadable table {path}")
    return data


def density(data, length, overdrive):
    """Drain current per um of width at the given overdrive and length, in saturation."""
    rows = data[np.isclose(data["l_um"], length)]
    if rows.size == 0:
        raise SystemExit(f"size: no rows for L = {length} um")
    vov = rows["vgs"] - rows["vth"]
    order = np.argsort(vov)
    return float(np.interp(overdrive, vov[order], rows["id"][order])) / TABLE_WIDTH


def overdrive_at(data, length, current_density):
    rows = data[np.isclose(data["l_um"], length)]
    vov = rows["vgs"] - rows["vth"]
    order = np.argsort(vov)
    return float(np.interp(current_density, rows["id"][order] / TABLE_WIDTH, vov[order]))


def snap(width):
    return round(max(width, 0.42), 2)


def pick(tables, corner="tt"):
    pfet = load("pfet", corner, tables)
    nfet = load("nfet", corner, tables)
    sizes = {}

    # unit: M1 current source, M2 cascode switch
    sizes["m1_l"] = M1_LENGTH
    sizes["m1_w"] = snap(UNIT_CURRENT / density(pfet, M1_LENGTH, UNIT_OVERDRIVE))
    sizes["m2_l"] = M2_LENGTH
    sizes["m2_w"] = snap(UNIT_CURRENT / density(pfet, M2_LENGTH, CASCODE_OVERDRIVE))

    # MD finger at a fifth of a unit, MD_FINGERS of them
    ratio = REFERENCE / UNIT_CURRENT
    sizes["md_w"] = snap(sizes["m1_w"] * ratio)
    sizes["mdc_w"] = snap(sizes["m2_w"] * ratio)

    # vbc replica: M1 copy in triode at a small VSD, M2 copy narrow so that
    # the unit's M1 keeps M1_MARGIN above saturation
    triode_share = 1.0 / REPLICA_WIDTH_FACTOR
    vsd_replica = UNIT_OVERDRIVE * (1.0 - np.sqrt(1.0 - triode_share))
    target_vov = CASCODE_OVERDRIVE + (UNIT_OVERDRIVE + M1_MARGIN) - vsd_replica + M2_BODY_EFFECT
    crowding = density(pfet, M2_LENGTH, target_vov) / density(pfet, M2_LENGTH, CASCODE_OVERDRIVE)
    sizes["mb1_w"] = snap(sizes["md_w"] * REPLICA_WIDTH_FACTOR)
    sizes["mb2_w"] = snap(sizes["mdc_w"] / crowding)

    # NMOS input pair
    # a long L keeps each sink, whose VDS is up to 1.4 V above the diode's, within 0.5% of its ratio
    sizes["mn_l"] = MIRROR_LENGTH
    # ten fingers carry the reference, so the 1 uA guard bias is one finger of the same width
    sizes["mn_f"] = snap(REFERENCE / 10 / density(nfet, MIRROR_LENGTH, MIRROR_OVERDRIVE))

    # fixed choices: decoupling, switches
    sizes.update(FIXED)
    notes = {
        "m1_vov": overdrive_at(pfet, M1_LENGTH, UNIT_CURRENT / sizes["m1_w"]),
        "vsd_replica": vsd_replica,
        "crowding": crowding,
    }
    return sizes, notes


def committed(path):
    """The parameters of a sizes file, or none where there is no file yet."""
    values = {}
    if Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            words = line.replace("=", " ").split()
            if len(words) == 3 and words[0] == ".param":
                values[words[1]] = float(words[2])
    return values


def refresh_layouts():
    result = subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"size: the layouts could not be drawn\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def size_share(sizes, drawn, folder):
    """Pre-bias share from the whole switch-on at three corners: two trial shares, then secant steps.

    drawn holds the share that the core was drawn with, which the trials redraw."""
    cells = [cell for cell in drawn_cells() if cell in SCHEMATICS]
    blocks = {"netlists": extract(cells), "drawn": drawn}
    trials = landings(sizes, SHARE_TRIALS, folder, blocks)
    points = {corner: [(share, trials[(corner, share)]) for share in SHARE_TRIALS] for corner in CORNERS}
    fraction = SHARE_TRIALS[-1]
    for _ in range(SHARE_STEPS):
        zeros = {corner: zero_crossing(*points[corner][-2:]) for corner in CORNERS}
        step = centred(zeros.values())
        # a step within the 10 nm width grid draws the same share again
        if pre_bias_share(sizes, step) == pre_bias_share(sizes, fraction):
            break
        fraction = step
        check = landings(sizes, (fraction,), folder, blocks)
        for corner in CORNERS:
            points[corner].append((fraction, check[(corner, fraction)]))
    notes = {
        "fraction": fraction, "zeros": zeros, "cells": cells,
        "landing": {corner: points[corner][-1][1] for corner in CORNERS},
    }
    return pre_bias_share(sizes, fraction), notes


def write(sizes, notes, path):
    """Write the sizes file, leaving it untouched where nothing changed so the layouts stay built."""
    drawn = ", ".join(notes["cells"]) if notes["cells"] else "no drawn block"
    lines = [
        "* Generated by make size (tools/size.py) from the gm/ID tables at tt; do not edit by hand.",
        f"* M1 overdrive {notes['m1_vov']:.3f} V, vbc replica M1 copy VSD {notes['vsd_replica']:.3f} V,"
        f" M2 copy current density x{notes['crowding']:.2f}",
        f"* one share {notes['fraction'] * 100:.2f}% of MD, centred between the shares that land vbp at"
        f" tt {notes['zeros']['tt'] * 100:.2f}%, ss {notes['zeros']['ss'] * 100:.2f}%, ff {notes['zeros']['ff'] * 100:.2f}%",
        f"* vbp landing with it: tt {notes['landing']['tt']:+.1f} mV, ss {notes['landing']['ss']:+.1f} mV,"
        f" ff {notes['landing']['ff']:+.1f} mV (code 7 switch-on transients, extracted {drawn})",
    ]
    for name, value in sizes.items():
        lines.append(f".param {name} = {value}")
    text = "\n".join(lines) + "\n"
    if not Path(path).is_file() or Path(path).read_text() != text:
        Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build/tables"))
    parser.add_argument("--out", default=str(ROOT / "spice/hoist_sizes.spice"))
    args = parser.parse_args(argv)
    sizes, notes = pick(args.tables)

    # The layouts are drawn from the sizes file, so a change of the fixed sizes is written and
    # drawn ahead of the share, which is then sized on the new extraction.
    before = committed(args.out)
    share_names = ("share_w", "share_l", "share_c_w", "share_c_l")
    if any(before.get(name) != value for name, value in sizes.items()) or not all(name in before for name in share_names):
        first = dict(sizes, **{name: before[name] for name in share_names if name in before})
        if not all(name in first for name in share_names):
            first.update(pre_bias_share(sizes, SHARE_TRIALS[-1]))
        lines = "".join(f".param {name} = {value}\n" for name, value in first.items())
        Path(args.out).write_text("* Generated by make size (tools/size.py); share not sized yet.\n" + lines)
        before = committed(args.out)
    refresh_layouts()

    drawn = {"share_w": before["share_w"], "share_l": before["share_l"]}
    share, share_notes = size_share(sizes, drawn, Path(args.tables).parent / "size")
    sizes.update(share)
    notes.update(share_notes)
    write(sizes, notes, args.out)
    for name, value in sizes.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
