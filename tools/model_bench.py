#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model fitted to them, and its turn-on against transistors."""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import hoist_measure  # noqa: E402
import hoist_model  # noqa: E402
from size import MD_FINGERS  # noqa: E402

REFERENCE = 10e-6
SHORT_OPEN = 0.1e-6          # the short opens a clock before the stimulation edge
ENTRY = hoist_model.ENTRY
AFTER = hoist_model.AFTER
EDGE = 1e-9
CODES = (1, 4, 7)
LOAD_R = hoist_model.LOAD_R
LOAD_C = hoist_model.LOAD_C
FORCE_SPAN = {"p": (-0.06, 0.06, 0.002), "c": (-0.15, 0.45, 0.005)}
TABLE_SPAN = {"p": (-0.06, 0.06, 0.01), "c": (-0.15, 0.45, 0.025)}
HELD = ((0, False), (1, False), (1, True))
MISMATCH_COPIES = 40
# ngspice's parse time grows faster than the instance count, so the copies run in decks of ten
MISMATCH_CHUNK = 10
MD_COPIES = 400
MD_CHUNK = 60
PARALLEL = 2


class BenchError(Exception):
    """A block run or a transient failed."""


# Deck pieces

CORE = ("Xcore vdda 0 vbp vbc vbcd on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 "
        "on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6 pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2 "
        "iarr_core hoist_core\nViarr iarr_core iarr 0\n")
MIRROR = "Xmirror vdda 0 iref vbp vbc vbcd ibg pre_h0 pre_h1 pre_h2 hoist_mirror\nVibg ibg 0 1.5\n"
OUTSW = "Xoutsw vdda 0 iarr iout oen_h oen_hb shtn_h shtn_hb hoist_outsw\nVterm iout term 0\n"


def preamble(title, env):
    return f"""{title}
.include {env['header']}
.include {env['netlist']}
Vdda vdda 0 {env['vdda']}
Vddd vddd 0 {env['vddd']}
"""


def reference():
    """10 uA from the bench's rail with its 50 MOhm source impedance, measured where it enters iref."""
    return f"Vrail rail 0 dc {{vdd}}\nIref rail iref_src {REFERENCE}\nRref rail iref_src 50Meg\nVmref iref_src iref 0\n"


def load_lines(load):
    lines = f"Rload term 0 {LOAD_R}\n"
    if load == "rc":
        lines += f"Cload term 0 {LOAD_C}\n"
    return lines


def step(vddd, rises, at):
    if rises:
        return f"pwl(0 0 {at} 0 {at + EDGE} {vddd})"
    return f"pwl(0 {vddd} {at} {vddd} {at + EDGE} 0)"


def controls(vddd, code, prebias, stim_at):
    """Source waveform of each shifter input: SETUP at the code, then STIM at stim_at."""
    waves = {}
    for unit in range(7):
        waves[f"on{unit}"] = step(vddd, True, stim_at) if unit < code else "dc 0"
    for segment in range(3):
        used = prebias and (code >> segment) & 1
        waves[f"pre{segment}"] = step(vddd, False, stim_at) if used else "dc 0"
    waves["oen"] = step(vddd, True, stim_at)
    waves["shtn"] = step(vddd, True, SHORT_OPEN)
    return waves


def static_controls():
    waves = {f"on{unit}": "dc 0" for unit in range(7)}
    waves.update({f"pre{segment}": "dc 0" for segment in range(3)})
    waves.update({"oen": "dc 0", "shtn": "dc {vddd}"})
    return waves


def shifters(waves):
    """One hoist_ls per control, each input driven through 100 ohm."""
    outputs = {f"on{unit}": (f"on_h{unit}", f"on_hb{unit}") for unit in range(7)}
    outputs.update({f"pre{segment}": (f"pre_h{segment}", f"pre_hb{segment}") for segment in range(3)})
    outputs.update({"oen": ("oen_h", "oen_hb"), "shtn": ("shtn_h", "shtn_hb")})
    lines = []
    for name, wave in waves.items():
        high, low = outputs[name]
        lines += [f"V{name} {name}_src 0 {wave}", f"R{name} {name}_src {name}_in 100",
                  f"Xls_{name} vdda vddd 0 {name}_in 0 {high} {low} hoist_ls"]
    return "\n".join(lines) + "\n"


def set_state(vddd, code, prebias, stim):
    """alter lines that put the static drives into SETUP or STIM at a code."""
    levels = {f"von{unit}": vddd if (stim and unit < code) else 0 for unit in range(7)}
    levels.update({f"vpre{segment}": vddd if (prebias and not stim and (code >> segment) & 1) else 0
                   for segment in range(3)})
    levels["voen"] = vddd if stim else 0
    return "".join(f"alter {name} = {level}\n" for name, level in levels.items())


def echo(label, names):
    lets = "".join(f"let m_{index} = {name}\n" for index, name in enumerate(names))
    values = " ".join(f"$&m_{index}" for index in range(len(names)))
    return f"{lets}echo \"{label} {values}\"\n"


# Block runs

def operating_deck(env):
    """SETUP and STIM operating points at every code, and the line admittances in STIM."""
    vddd = env["vddd"]
    control = ""
    for code in range(8):
        control += set_state(vddd, code, True, False) + "op\n"
        control += echo(f"setup_on {code}", ["v(vbp)", "v(vbc)"])
        control += set_state(vddd, code, False, False) + "op\n"
        control += echo(f"setup_off {code}", ["v(vbp)", "v(vbc)"])
        control += set_state(vddd, code, False, True) + "op\n"
        control += echo(f"stim {code}", ["v(vbp)", "v(vbc)", "i(viarr)", "v(term)", "v(vbcd)", "i(vmref)"])
        for line, node in (("p", "vbp"), ("c", "vbc"), ("o", "term")):
            control += f"alter @iac{line}[acmag] = 1\nac lin 1 1meg 1meg\nalter @iac{line}[acmag] = 0\n"
            control += f"let y = 1/v({node})\n" + echo(f"ac_{line} {code}", ["real(y)", "imag(y)"])
    return f"""{preamble('model block run: operating points', env)}{reference()}{MIRROR}{CORE}{OUTSW}{load_lines('r')}
Iacp 0 vbp dc 0 ac 0
Iacc 0 vbc dc 0 ac 0
Iaco 0 term dc 0 ac 0
{shifters(static_controls())}
.control
set num_threads=1
{control}.endc
.end
"""


def force_deck(env, bias):
    """Current that the mirror returns when vbp or vbc is forced off its STIM value (code 7)."""
    vddd = env["vddd"]
    lines = {"p": "vbp", "c": "vbc"}
    low, high, increment = FORCE_SPAN[bias]
    return f"""{preamble('model block run: bias line restoring current', env)}{reference()}{MIRROR}{CORE}{OUTSW}{load_lines('r')}
{shifters(static_controls())}
Vforce {lines[bias]} 0 dc 0
.control
set num_threads=1
{set_state(vddd, 7, False, True)}alter vforce = {env['stim'][7][lines[bias]]}
dc vforce {env['stim'][7][lines[bias]] + low} {env['stim'][7][lines[bias]] + high} {increment}
wrdata force.dat i(vforce)
.endc
.end
"""


def units_deck(env):
    """Array current at code 7 against vbp and vbc held by sources, and against the output voltage."""
    vddd, stim = env["vddd"], env["stim"][7]
    (p_low, p_high, p_step), (c_low, c_high, c_step) = TABLE_SPAN["p"], TABLE_SPAN["c"]
    return f"""{preamble('model block run: unit current table', env)}{CORE}{OUTSW}
Vhp vbp 0 dc {stim['vbp']}
Vhc vbc 0 dc {stim['vbc']}
Vbcd vbcd 0 dc {env['vbcd']}
Vout term 0 dc {stim['term']}
{shifters(static_controls())}
.control
set num_threads=1
{set_state(vddd, 7, False, True)}dc vhc {stim['vbc'] + c_low} {stim['vbc'] + c_high} {c_step} vhp {stim['vbp'] + p_low} {stim['vbp'] + p_high} {p_step}
wrdata table.dat i(viarr)
dc vout 0 {env['vdda'] - 0.7} 0.05
wrdata output.dat i(viarr)
.endc
.end
"""


def entry_run(data, columns):
    """Transient through the STIM edge, written to data.

    Gear integration, because with the trapezoidal rule the current through the 0 V probe ahead
    of the load rings from sample to sample by a few uA, and the model multiplies the held run's
    ringing by the code."""
    return f""".options method=gear
.option klu
.control
set num_threads=1
tran 0.25n {ENTRY + AFTER} 0 2n
wrdata {data} {' '.join(columns)}
.endc
.end
"""


def held_deck(env, code, prebias, load):
    """STIM entry with vbp, vbc and vbcd held at their STIM values: the charge that each line must give.

    The mirror stays in, since the vbc cancellation capacitors sit in it, and code 0 gives what
    the output switch does alone."""
    vddd, stim = env["vddd"], env["stim"][1]
    return f"""{preamble('model block run: switch-on with the bias lines held', env)}{reference()}{MIRROR}{CORE}{OUTSW}{load_lines(load)}
Vhp vbp 0 dc {stim['vbp']}
Vhc vbc 0 dc {stim['vbc']}
Vhd vbcd 0 dc {stim['vbcd']}
{shifters(controls(vddd, code, prebias, ENTRY))}
{entry_run("held.dat", ["v(term)", "i(vterm)", "i(viarr)", "i(vhp)", "i(vhc)"])}"""


def mismatch_deck(env, copies, seed, groups=("unit", "md", "pair")):
    """Separate copies of a unit, of MD with its cascodes, and of the NMOS pair, each with its own draw.

    The first seed option of a deck is the one ngspice uses, so each chunk's own seed goes ahead of
    the header's. The probes are echoed group by group, in the order of groups."""
    stim = env["stim"][7]
    lines = []
    probes = {"unit": [], "md": [], "pair": []}
    for copy in copies:
        if "unit" in groups:
            for finger in range(5):
                node = f"u{copy}_{finger}"
                lines.append(f"Xu1_{node} x{node} bp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={{md_w}} L={{m1_l}} "
                             "ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}")
                lines.append(f"Xu2_{node} du{copy} bc x{node} vdda sky130_fd_pr__pfet_g5v0d10v5 W={{mdc_w}} L={{m2_l}} "
                             "ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}")
            lines.append(f"Vu{copy} out du{copy} 0")
            probes["unit"].append(f"i(vu{copy})")
        if "md" in groups:
            for finger in range(MD_FINGERS):
                node = f"d{copy}_{finger}"
                lines.append(f"Xd1_{node} x{node} bp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W={{md_w}} L={{m1_l}} "
                             "ad={md_w*0.29} as={md_w*0.29} pd={2*md_w+0.58} ps={2*md_w+0.58}")
                lines.append(f"Xd2_{node} dd{copy} bc x{node} vdda sky130_fd_pr__pfet_g5v0d10v5 W={{mdc_w}} L={{m2_l}} "
                             "ad={mdc_w*0.29} as={mdc_w*0.29} pd={2*mdc_w+0.58} ps={2*mdc_w+0.58}")
            lines.append(f"Vd{copy} bpd dd{copy} 0")
            probes["md"].append(f"i(vd{copy})")
        if "pair" in groups:
            lines.append(f"Ir{copy} vdda r{copy} {REFERENCE}")
            for finger in range(10):
                lines.append(f"Xna{copy}_{finger} r{copy} r{copy} 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={{mn_f}} L={{mn_l}} "
                             "ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}")
            for finger in range(10 * MD_FINGERS):
                lines.append(f"Xnb{copy}_{finger} s{copy} r{copy} 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={{mn_f}} L={{mn_l}} "
                             "ad={mn_f*0.29} as={mn_f*0.29} pd={2*mn_f+0.58} ps={2*mn_f+0.58}")
            lines.append(f"Vs{copy} bpd s{copy} 0")
            probes["pair"].append(f"i(vs{copy})")
    names = [name for group in groups for name in probes[group]]
    title = f"model block run: mismatch of {', '.join(groups)}\n.option seed={seed}"
    return f"""{preamble(title, env)}.param MC_MM_SWITCH=1
Vbp bp 0 dc {stim['vbp']}
Vbc bc 0 dc {stim['vbc']}
Vout out 0 dc {stim['term']}
Vbpd bpd 0 dc {stim['vbp']}
{chr(10).join(lines)}
.control
set num_threads=1
op
{''.join(echo(f'mismatch {index}', [name]) for index, name in enumerate(names))}.endc
.end
"""


def entry_deck(env, code, prebias, load):
    """Transistor transient of the STIM entry: mirror, core, output switch and shifters."""
    return f"""{preamble(f"model entry, code {code}, pre-bias {'on' if prebias else 'off'}, load {load}", env)}{reference()}{MIRROR}{CORE}{OUTSW}{load_lines(load)}
{shifters(controls(env['vddd'], code, prebias, ENTRY))}
{entry_run("entry.dat", ["v(term)", "i(vterm)", "i(viarr)", "v(vbp)", "v(vbc)"])}"""


# Running

def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("set wr_singlescale\nset wr_vecnames\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")
              or "simulation interrupted" in line.lower() or "doanalyses" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed in {folder} ({errors[0] if errors else result.returncode})")
    return result.stdout


def echoed(text, label, count):
    """Values echoed under one label, keyed by the label's first word after it."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == count + 2 and words[0] == label:
            try:
                rows[int(words[1])] = [float(word) for word in words[2:]]
            except ValueError:
                raise BenchError(f"unreadable line: {line}") from None
    return rows


def operating_points(env):
    text = run_ngspice(env["dir"] / "blocks", "operating", operating_deck(env))
    setup_on, setup_off = echoed(text, "setup_on", 2), echoed(text, "setup_off", 2)
    stim = echoed(text, "stim", 6)
    admittance = {line: echoed(text, f"ac_{line}", 2) for line in "pco"}
    codes = range(8)
    for table in [setup_on, setup_off, stim] + list(admittance.values()):
        if sorted(table) != list(codes):
            raise BenchError("operating points: a code is missing from the block run")
    omega = 2 * np.pi * 1e6
    lines = {}
    for code in codes:
        lines[code] = {
            "vbp_setup_on": setup_on[code][0], "vbc_setup_on": setup_on[code][1],
            "vbp_setup_off": setup_off[code][0], "vbc_setup_off": setup_off[code][1],
            "vbp": stim[code][0], "vbc": stim[code][1], "iarr": stim[code][2], "term": stim[code][3],
            "vbcd": stim[code][4], "reference": stim[code][5],
            "c_p": admittance["p"][code][1] / omega, "c_c": admittance["c"][code][1] / omega,
            "c_out": admittance["o"][code][1] / omega,
        }
    return lines


def read_sweep(path):
    """Columns of a DC sweep written by wrdata, the swept value first under the name sweep."""
    try:
        lines = Path(path).read_text().split("\n")
        header = lines[0].split()
        table = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"unreadable sweep {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise BenchError(f"unreadable sweep {path}")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    columns["sweep"] = table[:, 0]
    return columns


def read(folder, name, columns):
    try:
        return hoist_measure.read_wrdata(folder / name, columns)
    except hoist_measure.MeasureError as error:
        raise BenchError(str(error)) from None


def restoring(env, bias):
    folder = env["dir"] / "blocks" / f"force_{bias}"
    run_ngspice(folder, "force", force_deck(env, bias))
    data = read_sweep(folder / "force.dat")
    node = {"p": "vbp", "c": "vbc"}[bias]
    offset = data["sweep"] - env["stim"][7][node]
    # current the source sinks from the line = the line's restoring current toward its bias
    return {"offset": offset.tolist(), "current": (-data["i(vforce)"]).tolist()}


def unit_table(env):
    folder = env["dir"] / "blocks" / "units"
    run_ngspice(folder, "units", units_deck(env))
    table = read_sweep(folder / "table.dat")
    output = read_sweep(folder / "output.dat")
    stim = env["stim"][7]
    (p_low, p_high, p_step), (c_low, c_high, c_step) = TABLE_SPAN["p"], TABLE_SPAN["c"]
    p_offsets = np.arange(p_low, p_high + p_step / 2, p_step)
    c_offsets = np.arange(c_low, c_high + c_step / 2, c_step)
    current = -table["i(viarr)"] if np.mean(table["i(viarr)"]) < 0 else table["i(viarr)"]
    if current.size != p_offsets.size * c_offsets.size:
        raise BenchError(f"unit table: {current.size} points, expected {p_offsets.size * c_offsets.size}")
    grid = current.reshape(p_offsets.size, c_offsets.size) / 7
    return {
        "p_offsets": p_offsets.tolist(), "c_offsets": c_offsets.tolist(), "unit_current": grid.tolist(),
        "output_voltage": output["sweep"].tolist(), "output_current": np.abs(output["i(viarr)"]).tolist(),
        "table_output_voltage": stim["term"],
    }


def held_runs(env):
    runs = {}
    jobs = [(code, prebias, load) for code, prebias in HELD for load in ("rc", "r")]

    def one(job):
        folder = env["dir"] / "blocks" / f"held_{case_name(*job)}"
        run_ngspice(folder, "held", held_deck(env, *job))
        return job, read(folder, "held.dat", ["v(term)", "i(vterm)", "i(viarr)", "i(vhp)", "i(vhc)"])

    with ThreadPoolExecutor(PARALLEL) as pool:
        for job, data in pool.map(one, jobs):
            runs[job] = data
    return runs


def mismatch_chunks():
    """(group names, copies) of each mismatch deck: every group for the first copies, then MD alone.

    MD carries most of the random full-scale error and is the cheapest copy, so it gets ten times the
    copies, which brings its one sigma within about 3.5% of its true value."""
    chunks = [(("unit", "md", "pair"), range(first, min(first + MISMATCH_CHUNK, MISMATCH_COPIES)))
              for first in range(0, MISMATCH_COPIES, MISMATCH_CHUNK)]
    chunks += [(("md",), range(first, min(first + MD_CHUNK, MD_COPIES)))
               for first in range(MISMATCH_COPIES, MD_COPIES, MD_CHUNK)]
    return chunks


def mismatch(env):
    base = int(os.environ.get("SIGNOFF_SEED") or 1)
    groups = {"unit": [], "md": [], "pair": []}
    for index, (names, copies) in enumerate(mismatch_chunks()):
        seed = base + 1000 * (index + 1)
        folder = env["dir"] / "blocks" / f"mismatch_{copies[0]}"
        text = run_ngspice(folder, "mismatch", mismatch_deck(env, copies, seed, names))
        values = echoed(text, "mismatch", 1)
        count = len(names) * len(copies)
        if sorted(values) != list(range(count)):
            raise BenchError("mismatch: a copy is missing from the block run")
        currents = np.abs([values[probe][0] for probe in range(count)])
        for name, part in zip(names, np.split(currents, len(names))):
            groups[name].extend(part)
    relative = lambda group: float(np.std(group, ddof=1) / np.mean(group))  # noqa: E731
    return {"sigma_unit": relative(groups["unit"]), "sigma_md": relative(groups["md"]),
            "sigma_pair": relative(groups["pair"]), "copies": MISMATCH_COPIES, "md_copies": MD_COPIES}


# Fit and comparison

def fit(env):
    """Block runs of one corner, kept as the model's parameters."""
    stim = operating_points(env)
    env["stim"] = stim
    env["vbcd"] = stim[7]["vbcd"]
    with ThreadPoolExecutor(PARALLEL) as pool:
        force_p = pool.submit(restoring, env, "p")
        force_c = pool.submit(restoring, env, "c")
        units = pool.submit(unit_table, env)
        spread = pool.submit(mismatch, env)
        restoring_lines = {"p": force_p.result(), "c": force_c.result()}
        unit_data, mismatch_data = units.result(), spread.result()
    held = {case_name(*job): {name: data[name].tolist() for name in data.columns}
            for job, data in held_runs(env).items()}
    return hoist_model.Corner(name=env["corner"], reference=stim[hoist_model.UNITS]["reference"], lines=stim, restoring=restoring_lines,
                              units=unit_data, held=held, mismatch=mismatch_data)


def case_name(code, prebias, load):
    return f"code{code}_{'on' if prebias else 'off'}_{load}"


def transistor_cases(env):
    jobs = [(code, prebias, load) for code in CODES for prebias in (True, False) for load in ("rc", "r")]

    def one(job):
        folder = env["dir"] / "entry" / case_name(*job)
        run_ngspice(folder, "entry", entry_deck(env, *job))
        return job, read(folder, "entry.dat", ["v(term)", "i(vterm)", "v(vbp)", "v(vbc)"])

    with ThreadPoolExecutor(PARALLEL) as pool:
        return dict(pool.map(one, jobs))


def figures_of(wave):
    return hoist_measure.entry_figures(wave, ENTRY, ENTRY + AFTER, LOAD_R)


def compare(corner, transistors):
    """Model against transistors in every case; the worst differences are the bench's figures."""
    rows = []
    for (code, prebias, load), wave in transistors.items():
        model = hoist_measure.Waveform(hoist_model.turn_on(corner, code, prebias, load), "model")
        measured, predicted = figures_of(wave), figures_of(model)
        rows.append({
            "case": case_name(code, prebias, load),
            "transistor_overshoot_pct": measured["overshoot_pct"], "model_overshoot_pct": predicted["overshoot_pct"],
            "transistor_excess_pc": measured["terminal_excess_pc"], "model_excess_pc": predicted["terminal_excess_pc"],
        })
    return rows


def landing_mv(wave):
    """Largest deviation of vbp from its final value, 20 ns to 2 us after the edge, with its sign."""
    time = wave["time"] - ENTRY
    vbp = np.asarray(wave["v(vbp)"])
    inside = (time >= hoist_measure.LANDING_START) & (time <= hoist_measure.LANDING_END)
    deviation = vbp[inside] - vbp[-1]
    return 1e3 * float(deviation[np.argmax(np.abs(deviation))])


def predictions(corner):
    """The model's turn-on at every code with the pre-bias, into the bench load."""
    rows = []
    for code in range(1, hoist_model.UNITS + 1):
        wave = hoist_model.turn_on(corner, code, True, "rc")
        figures = figures_of(hoist_measure.Waveform(wave, "model"))
        rows.append({"code": code, "vbp_landing_mv": landing_mv(wave),
                     "overshoot_pct": figures["overshoot_pct"], "terminal_excess_pc": figures["terminal_excess_pc"]})
    return rows


def worst(values):
    return max(values, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        env = environment()
        corner = fit(env)
        corner.save(env["dir"] / "model_parameters.json")
        transistors = transistor_cases(env)
        rows = compare(corner, transistors)
        codes = predictions(corner)
    except (BenchError, hoist_measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (env["dir"] / "model_cases.json").write_text(json.dumps({"cases": rows, "codes": codes}, indent=1))
    for row in rows:
        print(f"# {row['case']}: overshoot {row['transistor_overshoot_pct']:.3f} % transistors, "
              f"{row['model_overshoot_pct']:.3f} % model; terminal charge {row['transistor_excess_pc']:.3f} pC "
              f"transistors, {row['model_excess_pc']:.3f} pC model")
    for row in codes:
        print(f"# model, code {row['code']}: vbp landing {row['vbp_landing_mv']:.2f} mV, "
              f"terminal charge {row['terminal_excess_pc']:.2f} pC")

    lines = corner.lines[hoist_model.UNITS]
    figures = {
        "overshoot_error_pp": max(abs(row["model_overshoot_pct"] - row["transistor_overshoot_pct"]) for row in rows),
        "excess_charge_error_pc": max(abs(row["model_excess_pc"] - row["transistor_excess_pc"]) for row in rows),
        "landing_all_codes_mv": worst([row["vbp_landing_mv"] for row in codes]),
        "terminal_charge_all_codes_pc": worst([row["terminal_excess_pc"] for row in codes]),
        "sigma_unit_pct": 100 * corner.mismatch["sigma_unit"],
        "sigma_md_pct": 100 * corner.mismatch["sigma_md"],
        "sigma_pair_pct": 100 * corner.mismatch["sigma_pair"],
        "vbp_tau_ns": 1e9 * lines["c_p"] / hoist_model.restoring_conductance(corner, "p"),
        "vbc_tau_ns": 1e9 * lines["c_c"] / hoist_model.restoring_conductance(corner, "c"),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}; the bench runs under signoff")
    return {
        "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]), "vdda": float(os.environ["SIGNOFF_VDD"]),
        "vddd": float(os.environ["SIGNOFF_VDDD"]), "corner": os.environ.get("SIGNOFF_CORNER", "corner"),
    }


if __name__ == "__main__":
    sys.exit(main())
