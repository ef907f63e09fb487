#!/usr/bin/env python3
"""Pick device sizes from the gm/ID tables and write spice/hoist_sizes.spice."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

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
MIRROR_LENGTH = 12.0         # NMOS pair, for its share of the random budget and the sinks' VDS


# vbp and vbc decoupling as three 30 um MIM squares each (5.4 pF). vbc kick cancellation is one
# 4.8 um square (40 fF) per unit share, set on the extracted core, whose long gate lines add to the
# charge that the M2 gates give vbc.
FIXED = {
    "cbp_side": 30, "cbp_mf": 3,
    "cbc_side": 30, "cbc_mf": 3,
    "cq_side": 4.8,
    "sw_n_w": 2.0, "sw_p_w": 2.0, "pu_w": 1.0,
    "osw_n_w": 30.0, "osw_p_w": 60.0, "short_w": 10.0,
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

# Wire loads of the drawn core, rounded from its capacitance extraction under signoff. Each unit
# column's node X couples to vbp and to iarr, and X falls by M1's source-drain voltage at switch-on,
# so those two are kept as coupling capacitors, the rest go to VDDA.
UNIT_COLUMNS = [f"xcore.xarray.x{unit}{finger}" for unit in range(7) for finger in "abcde"]
UNIT_COLUMNS += [f"xcore.xd{finger}" for finger in "abc"]
CORE_WIRES = [("vbp", "vdda", 158e-15), ("iarr", "vdda", 67e-15), ("vbc", "vdda", 41e-15), ("vbcd", "vdda", 22e-15)]
CORE_WIRES += [(column, "vbp", 55e-15 / len(UNIT_COLUMNS)) for column in UNIT_COLUMNS]
CORE_WIRES += [(column, "iarr", 86e-15 / len(UNIT_COLUMNS)) for column in UNIT_COLUMNS]
CORE_WIRES += [(f"xcore.xarray.g{unit}", "iarr", 5e-15) for unit in range(7)]
CORE_WIRES += [(f"xcore.xarray.g{unit}", "vdda", 35e-15) for unit in range(7)]
CORE_WIRES += [(f"xcore.xprebias.gr{segment}", "vdda", 14e-15) for segment in range(3)]


def switch_on_deck(sizes, corner):
    """Code 7 entering STIM from SETUP: mirror, core, output switch and shifters, logic driven directly."""
    process, temp, vdda, vddd = CORNERS[corner]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    includes = "".join(f".include {ROOT}/spice/{name}.spice\n" for name in
                       ("hoist_ls", "hoist_mirror", "hoist_array", "hoist_prebias", "hoist_core", "hoist_outsw"))
    shifters = [(f"on{k}", "stim", f"on_h{k}", f"on_hb{k}") for k in range(7)]
    shifters += [(f"pre{k}", "setup", f"pre_h{k}", f"pre_hb{k}") for k in range(3)]
    shifters += [("oen", "stim", "oen_h", "oen_hb"), ("shtn", "shtn", "shtn_h", "shtn_hb")]
    shifter_lines = "".join(f"Xls_{name} vdda vddd 0 {drive} 0 {out} {outb} hoist_ls\n"
                            for name, drive, out, outb in shifters)
    wire_lines = "".join(f"Cw{index} {node} {other} {value:.4g}\n"
                         for index, (node, other, value) in enumerate(CORE_WIRES))
    return f"""switch-on of code 7 at {corner}
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temp}
.option num_threads=1
{params(sizes)}{includes}
Vdda vdda 0 {vdda}
Vddd vddd 0 {vddd}
Iref vdda iref 10u
Xmirror vdda 0 iref vbp vbc vbcd ibg pre_h0 pre_h1 pre_h2 hoist_mirror
Vibg ibg 0 1.5
Xcore vdda 0 vbp vbc vbcd on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6
+ pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2 iarr hoist_core
Xoutsw vdda 0 iarr iout oen_h oen_hb shtn_h shtn_hb hoist_outsw
{wire_lines}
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


def landings(sizes, fractions, folder, jobs=6):
    """vbp landing in mV for each (corner, fraction), one switch-on transient each."""
    def run(job):
        corner, fraction = job
        trial = dict(sizes, **pre_bias_share(sizes, fraction))
        values = simulate(folder / f"{corner}_{fraction:.4f}", "switch_on", switch_on_deck(trial, corner),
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
    # a long L keeps the sinks' VDS (up to 1.4 V above the diode's) within 1% of full scale
    sizes["mn_l"] = MIRROR_LENGTH
    # ten fingers carry the reference, so the 1 uA guard bias is one finger of the same width
    sizes["mn_f"] = snap(REFERENCE / 10 / density(nfet, MIRROR_LENGTH, MIRROR_OVERDRIVE))

    # fixed choices: decoupling, switches
    sizes.update(FIXED)

    # pre-bias share from the whole switch-on, two trial shares and secant steps at three corners
    folder = Path(tables).parent / "size"
    trials = landings(sizes, SHARE_TRIALS, folder)
    points = {corner: [(share, trials[(corner, share)]) for share in SHARE_TRIALS] for corner in CORNERS}
    fraction = SHARE_TRIALS[-1]
    for _ in range(SHARE_STEPS):
        zeros = {corner: zero_crossing(*points[corner][-2:]) for corner in CORNERS}
        step = centred(zeros.values())
        # a step within the 10 nm width grid draws the same share again
        if pre_bias_share(sizes, step) == pre_bias_share(sizes, fraction):
            break
        fraction = step
        check = landings(sizes, (fraction,), folder)
        for corner in CORNERS:
            points[corner].append((fraction, check[(corner, fraction)]))
    sizes.update(pre_bias_share(sizes, fraction))

    notes = {
        "fraction": fraction, "zeros": zeros,
        "landing": {corner: points[corner][-1][1] for corner in CORNERS},
        "m1_vov": overdrive_at(pfet, M1_LENGTH, UNIT_CURRENT / sizes["m1_w"]),
        "vsd_replica": vsd_replica,
        "crowding": crowding,
    }
    return sizes, notes


def write(sizes, notes, path):
    lines = [
        "* Generated by make size (tools/size.py) from the gm/ID tables at tt; do not edit by hand.",
        f"* M1 overdrive {notes['m1_vov']:.3f} V, vbc replica M1 copy VSD {notes['vsd_replica']:.3f} V,"
        f" M2 copy current density x{notes['crowding']:.2f}",
        f"* one share {notes['fraction'] * 100:.2f}% of MD, centred between the shares that land vbp at"
        f" tt {notes['zeros']['tt'] * 100:.2f}%, ss {notes['zeros']['ss'] * 100:.2f}%, ff {notes['zeros']['ff'] * 100:.2f}%",
        f"* vbp landing with it: tt {notes['landing']['tt']:+.1f} mV, ss {notes['landing']['ss']:+.1f} mV,"
        f" ff {notes['landing']['ff']:+.1f} mV (code 7 switch-on transients, schematic)",
    ]
    for name, value in sizes.items():
        lines.append(f".param {name} = {value}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build/tables"))
    parser.add_argument("--out", default=str(ROOT / "spice/hoist_sizes.spice"))
    args = parser.parse_args(argv)
    sizes, notes = pick(args.tables)
    write(sizes, notes, args.out)
    for name, value in sizes.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
