#!/usr/bin/env python3
"""Pick device sizes from the gm/ID tables and write spice/hoist_sizes.spice."""

import argparse
import os
import subprocess
import sys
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


# vbp and vbc decoupling as 30 um MIM squares (about 1.8 pF each)
FIXED = {
    "cbp_side": 30, "cbp_mf": 3,
    "cbc_side": 30, "cbc_mf": 3,
    "sw_n_w": 2.0, "sw_p_w": 2.0, "pu_w": 1.0,
    "osw_n_w": 30.0, "osw_p_w": 60.0, "short_w": 10.0,
}
def kit_header(process="tt", temp=27, vdda=3.3):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
            f".temp {temp}\n.param vdd={vdda}\n.option num_threads=1\n")


def blocks():
    return "".join(f".include {ROOT}/spice/{name}.spice\n" for name in ("hoist_mirror", "hoist_array"))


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


def unit_charge(sizes, folder):
    """Charge one unit takes from vbp at switch-on, with vbp held at its bias (one-unit transient)."""
    off = " ".join(["vdda"] * 6)
    text = f"""one-unit switch-on charge
{kit_header()}{params(sizes)}{blocks()}
Vdda vdda 0 3.3
Iref vdda iref 10u
Xmir vdda 0 iref vbp_bias vbc ibg hoist_mirror
Vibg ibg 0 1.5
* vbp is held at the mirror's bias, so the charge taken is the holding source's
Ehold vbp 0 vbp_bias 0 1
Von on 0 pwl(0 0 1u 0 1.005u 3.3)
Vonb onb 0 pwl(0 3.3 1u 3.3 1.005u 0)
Xarray vdda 0 vbp vbc on {" ".join(["0"] * 6)} onb {off} iarr hoist_array
Vout iarr 0 1.75
.control
tran 1n 3u 0 2n
let ihold = i(ehold)
meas tran base avg ihold from=0.5u to=0.99u
meas tran total integ ihold from=0.99u to=2.99u
let q_unit = total - base*2u
print q_unit
.endc
.end
"""
    return abs(simulate(folder, "unit_charge", text, ["q_unit"])["q_unit"])


def vbp_capacitance(sizes, folder):
    """Total capacitance on vbp with every unit off, and gm/ID of MD (small signal at 10 MHz)."""
    off = " ".join(["0"] * 7) + " " + " ".join(["vdda"] * 7)
    text = f"""vbp capacitance
{kit_header()}{params(sizes)}{blocks()}
.include {ROOT}/spice/hoist_prebias.spice
Vdda vdda 0 3.3
Iref vdda iref 10u
Xmir vdda 0 iref vbp vbc ibg hoist_mirror
Vibg ibg 0 1.5
Xarray vdda 0 vbp vbc {off} iarr hoist_array
Xprebias vdda 0 vbp vbc 0 0 0 vdda vdda vdda hoist_prebias
Vout iarr 0 1.75
Iprobe 0 vbp dc 0 ac 1
.control
op
let gm_id = @m.xmir.xmd.msky130_fd_pr__pfet_g5v0d10v5[gm] / @m.xmir.xmd.msky130_fd_pr__pfet_g5v0d10v5[id]
print gm_id
ac lin 1 10meg 10meg
let c_vbp = imag(1 / v(vbp)) / (2 * pi * 10meg)
print c_vbp
.endc
.end
"""
    values = simulate(folder, "vbp_capacitance", text, ["gm_id", "c_vbp"])
    return values["c_vbp"], abs(values["gm_id"])


def pre_bias_fraction(charge, capacitance, gm_id):
    """MD width fraction whose extra diode width lifts vbp by one unit's kick, charge / capacitance."""
    kick = charge / capacitance
    return kick * gm_id


def pre_bias_share(sizes, fraction):
    """One unit share of the MD branch; below the minimum width it is made longer instead."""
    width = sizes["md_w"] * fraction
    cascode_width = sizes["mdc_w"] * fraction
    stretch = max(1.0, 0.42 / width, 0.42 / cascode_width)
    return {
        "share_w": round(width * stretch, 3), "share_l": round(sizes["m1_l"] * stretch, 3),
        "share_c_w": round(cascode_width * stretch, 3), "share_c_l": round(sizes["m2_l"] * stretch, 3),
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

    # MD branch at a fifth of a unit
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
    # L = 8 um keeps the sinks' VDS (up to 1.4 V above the diode's) within 1% of full scale
    sizes["mn_l"] = 8.0
    # ten fingers carry the reference, so the 1 uA guard bias is one finger of the same width
    sizes["mn_f"] = snap(REFERENCE / 10 / density(nfet, 8.0, MIRROR_OVERDRIVE))

    # fixed choices: decoupling, switches
    sizes.update(FIXED)
    folder = Path(tables).parent / "size"
    sizes.update(pre_bias_share(sizes, 0.05))
    charge = unit_charge(sizes, folder)
    capacitance, gm_id = vbp_capacitance(sizes, folder)
    fraction = pre_bias_fraction(charge, capacitance, gm_id)
    sizes.update(pre_bias_share(sizes, fraction))

    notes = {
        "charge": charge, "capacitance": capacitance, "gm_id": gm_id, "fraction": fraction,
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
        f"* one-unit switch-on charge {notes['charge'] * 1e15:.1f} fC on {notes['capacitance'] * 1e12:.2f} pF,"
        f" MD gm/ID {notes['gm_id']:.1f} /V, one share {notes['fraction'] * 100:.2f}% of MD",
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
