#!/usr/bin/env python3
"""Model records of HOIST-stim under doc/records, written by `make records` (needs matplotlib)."""

import argparse
import datetime
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import hoist_measure  # noqa: E402
import hoist_model  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MODEL_RUNS = ROOT / "build" / "model" / "signoff" / "spec" / "model"
RUN_DIR = ROOT / "build" / "records"
OUT_DIR = ROOT / "doc" / "records"

# One seed for every corner, so that a draw is the same die at the three corners.
DRAWS = 10_000
SEED = 1

FULL_SCALE_BOUNDS = (5.0, 2.0)
RANDOM_BUDGET = 1.1
LINEARITY_BOUND = 0.3
LEVELS = (50, 99, 99.9)
CHARGE_BUDGET = 2.0
LANDING_ROW = 5.0
CHARGE_WINDOW = hoist_model.AFTER - hoist_measure.ENTRY_SETTLED
VDDA_SWEEP = (3.0, 3.6, 0.05)
TEMP_SWEEP = (-20.0, 85.0, 5.0)
SPICE_JOBS = 2

COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


class RecordError(Exception):
    """A record cannot be made from its inputs."""


# Figures

def checked(values, label):
    """Values as a flat array of finite numbers, at least one."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{label}: values are not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise RecordError(f"{label}: expected a non-empty list of values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise RecordError(f"{label}: {int(np.sum(~np.isfinite(array)))} values are not finite numbers")
    return array


def share_within(values, bound, label="values"):
    """Share of the values whose magnitude is at most bound."""
    array = checked(values, label)
    if not (np.isfinite(bound) and bound > 0):
        raise RecordError(f"{label}: bound must be a positive number, got {bound}")
    return float(np.mean(np.abs(array) <= bound))


def percentiles(values, levels=LEVELS, label="values"):
    array = checked(values, label)
    if not all(0 <= level <= 100 for level in levels):
        raise RecordError(f"{label}: percentile levels must lie within 0 to 100, got {levels}")
    return {level: float(np.percentile(array, level)) for level in levels}


def worst(values, label="values"):
    """The value of largest magnitude, with its sign."""
    array = checked(values, label)
    return float(array[np.argmax(np.abs(array))])


def full_scale_summary(errors):
    """Mean, one sigma, shares within the bounds and worst draw of full-scale errors in percent."""
    array = checked(errors, "full scale")
    if array.size < 2:
        raise RecordError("full scale: one sigma needs at least two draws")
    summary = {"mean": float(np.mean(array)), "sigma": float(np.std(array, ddof=1)), "worst": worst(array)}
    for bound in FULL_SCALE_BOUNDS:
        summary[f"within_{bound:g}"] = share_within(array, bound, "full scale")
    return summary


def linearity_summary(worst_per_die, label):
    """Percentiles, worst and share within the bound of the worst |INL| or |DNL| of each die."""
    array = checked(worst_per_die, label)
    if np.any(array < 0):
        raise RecordError(f"{label}: expected magnitudes, found negative values")
    summary = {f"p{level:g}": value for level, value in percentiles(array, LEVELS, label).items()}
    summary["worst"] = float(np.max(array))
    summary["within"] = share_within(array, LINEARITY_BOUND, label)
    return summary


def sweep_error_pct(currents, references):
    """Full-scale error of code 7 array currents against 35 times the reference of each point, in percent."""
    array = np.abs(checked(currents, "array current"))
    try:
        reference = np.abs(checked(np.broadcast_to(references, array.shape), "reference current"))
    except ValueError:
        raise RecordError(f"reference current: {np.shape(references)} values for {array.size} points") from None
    if not np.all(array > 0):
        raise RecordError("array current: a point carries no current")
    if not np.all(reference > 0):
        raise RecordError("reference current: a point carries no current")
    return hoist_model.full_scale_error_pct(array[:, None], reference)


# Inputs

def load_corner(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no model parameters at {path}; run make model first")
    try:
        corner = hoist_model.Corner.load(path)
        hoist_model.unit_currents(corner)
        sigma = corner.mismatch
        for name in ("sigma_unit", "sigma_md", "sigma_pair"):
            if not (np.isfinite(sigma[name]) and sigma[name] >= 0):
                raise RecordError(f"{path}: {name} is not a non-negative number")
    except (ValueError, TypeError, KeyError, AttributeError) as error:
        raise RecordError(f"{path}: unreadable model parameters ({error!r}); run make model again") from None
    return corner


def corner_conditions(text, label="header"):
    """Process, VDDA, VDD and temperature of a corner's header.spice."""
    patterns = {
        "process": r"corners/(\w+)\.spice",
        "vdda": r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)",
        "vddd": r"^\.param\s+vddd\s*=\s*([-+0-9.eE]+)",
        "temp": r"^\.temp\s+([-+0-9.eE]+)",
    }
    values = {}
    for name, pattern in patterns.items():
        found = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise RecordError(f"{label}: no {name} found")
        values[name] = found.group(1) if name == "process" else float(found.group(1))
    return values


def corner_inputs(runs):
    """Parameters, header and netlist of every corner, failing before any work if one is missing."""
    runs = Path(runs)
    missing = [str(runs / corner / name) for corner in CORNERS
               for name in ("model_parameters.json", "header.spice", "cells.spice")
               if not (runs / corner / name).is_file()]
    if missing:
        raise RecordError("missing " + ", ".join(missing) + "; run make model first")
    inputs = {}
    for corner in CORNERS:
        folder = runs / corner
        header = folder / "header.spice"
        inputs[corner] = {
            "model": load_corner(folder / "model_parameters.json"),
            "header": header.resolve(), "cells": (folder / "cells.spice").resolve(),
            "conditions": corner_conditions(header.read_text(), str(header)),
            "fitted": datetime.datetime.fromtimestamp((folder / "model_parameters.json").stat().st_mtime,
                                                      datetime.timezone.utc),
        }
    return inputs


# Model records

def mismatch_record(corner):
    currents = hoist_model.die_currents(corner, DRAWS, SEED)
    errors = hoist_model.full_scale_error_pct(currents, corner.reference)
    inl, dnl = hoist_model.inl_dnl(currents)
    return {
        "full_scale": full_scale_summary(errors), "errors": errors,
        "inl": linearity_summary(inl, "INL"), "dnl": linearity_summary(dnl, "DNL"),
        "inl_values": inl, "dnl_values": dnl,
        "systematic": float(hoist_model.full_scale_error_pct(hoist_model.unit_currents(corner), corner.reference)),
    }


def turn_on_record(corner):
    try:
        rows = model_bench.predictions(corner)
    except hoist_measure.MeasureError as error:
        raise RecordError(f"{corner.name} turn-on: {error}") from None
    for row in rows:
        checked([row["terminal_excess_pc"], row["vbp_landing_mv"]], f"{corner.name} turn-on, code {row['code']}")
    return rows


# DC block runs

def rail_on_vdda():
    """The bench reference, its rail tied to VDDA by a 0 V source so that the VDDA sweep moves it."""
    text = model_bench.reference()
    fixed = "Vrail rail 0 dc {vdd}"
    if fixed not in text:
        raise RecordError("the model bench's reference no longer has its rail at {vdd}; update rail_on_vdda")
    return text.replace(fixed, "Vrail rail vdda dc 0")


def points(sweep):
    low, high, increment = sweep
    return np.round(np.arange(low, high + increment / 2, increment), 6)


def sweep_deck(inputs):
    conditions = inputs["conditions"]
    vdda, vddd = conditions["vdda"], conditions["vddd"]
    env = {"header": inputs["header"], "netlist": inputs["cells"], "vdda": vdda, "vddd": vddd}
    return f"""{model_bench.preamble('records: full scale against VDDA and temperature at code 7', env)}{rail_on_vdda()}{model_bench.MIRROR}{model_bench.CORE}{model_bench.OUTSW}{model_bench.load_lines('r')}
{model_bench.shifters(model_bench.static_controls())}
.control
set num_threads=1
{model_bench.set_state(vddd, 7, False, True)}op
{model_bench.echo('corner 7', ['i(viarr)', 'i(vmref)'])}dc vdda {VDDA_SWEEP[0]} {VDDA_SWEEP[1]} {VDDA_SWEEP[2]}
wrdata vdda.dat i(viarr) i(vmref)
alter vdda = {vdda}
dc temp {TEMP_SWEEP[0]} {TEMP_SWEEP[1]} {TEMP_SWEEP[2]}
wrdata temp.dat i(viarr) i(vmref)
.endc
.end
"""


def read_sweep(path, expected):
    try:
        columns = model_bench.read_sweep(path)
    except model_bench.BenchError as error:
        raise RecordError(str(error)) from None
    missing = [name for name in ("i(viarr)", "i(vmref)") if name not in columns]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} column")
    if columns["sweep"].size != expected.size or not np.allclose(columns["sweep"], expected, atol=1e-6):
        raise RecordError(f"{path}: swept {columns['sweep'].size} points, expected {expected.size} "
                          f"from {expected[0]:g} to {expected[-1]:g}")
    return sweep_error_pct(columns["i(viarr)"], columns["i(vmref)"])


def supply_record(name, inputs):
    folder = RUN_DIR / name
    try:
        text = model_bench.run_ngspice(folder, "sweep", sweep_deck(inputs))
    except model_bench.BenchError as error:
        raise RecordError(f"{name}: {error}") from None
    try:
        found = model_bench.echoed(text, "corner", 2)
    except model_bench.BenchError as error:
        raise RecordError(f"{name}: {error}") from None
    if 7 not in found:
        raise RecordError(f"{name}: the operating point at the corner was not printed")
    array, reference = found[7]
    vdda, temp = points(VDDA_SWEEP), points(TEMP_SWEEP)
    return {
        "corner_reference": abs(reference), "corner_array": abs(array),
        "corner_pct": float(sweep_error_pct([array], [reference])[0]),
        "corner_nominal_pct": float(sweep_error_pct([array], model_bench.REFERENCE)[0]),
        "vdda": vdda, "vdda_pct": read_sweep(folder / "vdda.dat", vdda),
        "temp": temp, "temp_pct": read_sweep(folder / "temp.dat", temp),
    }


def at(axis, values, where):
    index = np.flatnonzero(np.isclose(axis, where))
    if index.size != 1:
        raise RecordError(f"{where:g} is not a point of the sweep")
    return float(values[index[0]])


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise RecordError("make records needs matplotlib for python3") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT_DIR / name, dpi=100)
    pyplot().close(figure)


def plot_full_scale(mismatch):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 5))
    span = max(FULL_SCALE_BOUNDS[0] + 1, max(np.max(np.abs(record["errors"])) for record in mismatch.values()))
    bins = np.arange(-np.ceil(span), np.ceil(span) + 0.125, 0.25)
    for corner, record in mismatch.items():
        summary = record["full_scale"]
        axes.hist(record["errors"], bins=bins, histtype="step", linewidth=1.5, color=COLORS[corner],
                  label=f"{corner}: mean {summary['mean']:+.2f} %, sigma {summary['sigma']:.2f} %")
    for bound, style in zip(FULL_SCALE_BOUNDS, ("--", ":")):
        for sign in (-1, 1):
            axes.axvline(sign * bound, color="gray", linestyle=style, linewidth=1)
    axes.set_xlabel("full-scale error at code 7 (%)")
    axes.set_ylabel(f"dies of {DRAWS:,}")
    axes.set_title(f"Full scale over mismatch (model), limits {FULL_SCALE_BOUNDS[0]:g} % dashed, "
                   f"{FULL_SCALE_BOUNDS[1]:g} % dotted")
    axes.legend(loc="upper left", fontsize=9)
    save(figure, "full_scale.png")


def plot_linearity(mismatch):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=(8, 5), sharey=True)
    span = 1.1 * max(np.max(record[key]) for record in mismatch.values() for key in ("inl_values", "dnl_values"))
    bins = np.linspace(0, span, 61)
    for axes, key, label in ((panels[0], "inl_values", "|INL|"), (panels[1], "dnl_values", "|DNL|")):
        for corner, record in mismatch.items():
            axes.hist(record[key], bins=bins, histtype="step", linewidth=1.5, color=COLORS[corner], label=corner)
        if span > LINEARITY_BOUND:
            axes.axvline(LINEARITY_BOUND, color="gray", linestyle="--", linewidth=1)
        axes.set_yscale("log")
        axes.set_xlabel(f"worst {label} of a die (LSB)")
        axes.set_title(label)
    panels[0].set_ylabel(f"dies of {DRAWS:,}")
    figure.suptitle(f"Worst INL and DNL of each die over mismatch (model), limit {LINEARITY_BOUND} LSB")
    panels[1].legend(fontsize=9)
    save(figure, "linearity.png")


def plot_turn_on(turn_on):
    plt = pyplot()
    figure, (charge_axes, landing_axes) = plt.subplots(1, 2, figsize=(8, 5))
    for corner, rows in turn_on.items():
        codes = [row["code"] for row in rows]
        charge_axes.plot(codes, [row["terminal_excess_pc"] for row in rows], "o-", color=COLORS[corner], label=corner)
        landing_axes.plot(codes, [row["vbp_landing_mv"] for row in rows], "o-", color=COLORS[corner], label=corner)
    for axes, limit in ((charge_axes, CHARGE_BUDGET), (landing_axes, LANDING_ROW)):
        for sign in (-1, 1):
            axes.axhline(sign * limit, color="gray", linestyle="--", linewidth=1)
        axes.axhline(0, color="black", linewidth=0.5)
        axes.set_xlabel("code")
        axes.set_xticks(range(1, hoist_model.UNITS + 1))
    charge_axes.set_ylabel(f"terminal charge, first {1e6 * CHARGE_WINDOW:g} us (pC)")
    charge_axes.set_title(f"Terminal charge (model), budget {CHARGE_BUDGET:g} pC")
    landing_axes.set_ylabel("vbp landing (mV)")
    landing_axes.set_title(f"vbp landing (model), row {LANDING_ROW:g} mV")
    charge_axes.legend(fontsize=9)
    save(figure, "turn_on.png")


def plot_supply(supply, inputs):
    plt = pyplot()
    figure, (vdda_axes, temp_axes) = plt.subplots(1, 2, figsize=(8, 5), sharey=True)
    for corner, record in supply.items():
        conditions = inputs[corner]["conditions"]
        vdda_axes.plot(record["vdda"], record["vdda_pct"], color=COLORS[corner],
                       label=f"{corner} ({conditions['process']}, {conditions['temp']:g} C)")
        temp_axes.plot(record["temp"], record["temp_pct"], color=COLORS[corner],
                       label=f"{corner} ({conditions['process']}, {conditions['vdda']:.1f} V)")
    values = np.concatenate([np.concatenate([record["vdda_pct"], record["temp_pct"]]) for record in supply.values()])
    stretch = FULL_SCALE_BOUNDS[1]
    low, high = min(-stretch, np.min(values)) - 0.25, max(stretch, np.max(values)) + 0.25
    for axes in (vdda_axes, temp_axes):
        for bound in FULL_SCALE_BOUNDS:
            for sign in (-1, 1):
                if low <= sign * bound <= high:
                    axes.axhline(sign * bound, color="gray", linestyle="--" if bound == stretch else "-", linewidth=1)
        axes.axhline(0, color="black", linewidth=0.5)
        axes.set_ylim(low, high)
        axes.legend(fontsize=9, loc="lower right")
    vdda_axes.set_xlabel("VDDA (V)")
    vdda_axes.set_ylabel("full-scale error at code 7 (%)")
    vdda_axes.set_title("against VDDA")
    temp_axes.set_xlabel("temperature (C)")
    temp_axes.set_title("against temperature")
    figure.suptitle(f"Full scale in DC runs of the extracted blocks, stretch {stretch:g} % dashed")
    save(figure, "supply_temperature.png")


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def percent(share):
    return f"{100 * share:.2f} %"


def document(inputs, mismatch, turn_on, supply, run_date, seconds):
    fitted = sorted({inputs[corner]["fitted"].strftime("%Y-%m-%d %H:%M UTC") for corner in CORNERS})
    conditions = [[corner, inputs[corner]["conditions"]["process"], f"{inputs[corner]['conditions']['vdda']:.1f} V",
                   f"{inputs[corner]['conditions']['vddd']:g} V", f"{inputs[corner]['conditions']['temp']:g} C"]
                  for corner in CORNERS]

    full_scale_rows = []
    for corner in CORNERS:
        summary = mismatch[corner]["full_scale"]
        full_scale_rows.append([corner, f"{1e6 * inputs[corner]['model'].reference:.3f} uA",
                                f"{mismatch[corner]['systematic']:+.2f} %", f"{summary['mean']:+.2f} %",
                                f"{summary['sigma']:.2f} %", percent(summary["within_5"]),
                                percent(summary["within_2"]), f"{summary['worst']:+.2f} %"])

    linearity_rows = []
    for corner in CORNERS:
        for key, label in (("inl", "INL"), ("dnl", "DNL")):
            summary = mismatch[corner][key]
            linearity_rows.append([corner, label] + [f"{summary[f'p{level:g}']:.3f}" for level in LEVELS]
                                  + [f"{summary['worst']:.3f}", percent(summary["within"])])

    turn_on_rows = []
    for code in range(1, hoist_model.UNITS + 1):
        row = [str(code)]
        for corner in CORNERS:
            figures = turn_on[corner][code - 1]
            row += [f"{figures['terminal_excess_pc']:+.2f}", f"{figures['vbp_landing_mv']:+.2f}"]
        turn_on_rows.append(row)

    vdda_rows, temp_rows = [], []
    for corner in CORNERS:
        record = supply[corner]
        vdda_rows.append([corner, f"{inputs[corner]['conditions']['temp']:g} C"]
                         + [f"{at(record['vdda'], record['vdda_pct'], where):+.2f} %" for where in (3.0, 3.3, 3.6)]
                         + [f"{np.ptp(record['vdda_pct']):.2f} %"])
        temp_rows.append([corner, f"{inputs[corner]['conditions']['vdda']:.1f} V"]
                         + [f"{at(record['temp'], record['temp_pct'], where):+.2f} %" for where in (-20, 25, 85)]
                         + [f"{np.ptp(record['temp_pct']):.2f} %"])
    corner_rows = [[corner, f"{1e6 * supply[corner]['corner_reference']:.3f} uA", f"{supply[corner]['corner_pct']:+.3f} %",
                    f"{supply[corner]['corner_nominal_pct']:+.3f} %", f"{1e6 * inputs[corner]['model'].reference:.3f} uA",
                    f"{mismatch[corner]['systematic']:+.3f} %"] for corner in CORNERS]

    copies = inputs[CORNERS[0]]["model"].mismatch
    copies_text = (f"{copies.get('copies', 0)} separate copies of a unit and of the NMOS pair, and "
                   f"{copies.get('md_copies', copies.get('copies', 0))} of MD with its cascodes, each with its own draw")

    return f"""<!-- Written by `make records` (model/records.py, needs matplotlib). Edit the script, not this file. -->
# Model records

These are the HOIST-stim records that take too long for CI. They were made by `make records` on {run_date}, a run of {seconds:.0f} s. The first three come from the Python model (`model/hoist_model.py`) with the parameters that `make model` fitted to block runs of the extracted core at each corner ({', '.join(fitted)}). The last comes from DC block runs of the extracted blocks that `make records` writes and runs itself under `build/records/`. Every analog block is simulated as extracted from its layout.

{table(['corner', 'process', 'VDDA', 'VDD', 'temperature'], conditions)}
## Full scale over mismatch

Each corner has {DRAWS:,} dies drawn from the model's one-sigma errors of the units, of MD and of the NMOS pair (seed {SEED} at every corner, so a draw is the same die at each corner). Those errors come from the model bench's mismatch block runs: {copies_text}. The full-scale error is the array current at code 7 into the 5 kOhm load against 35 times the reference current of the model's parameters. The specification holds it within {FULL_SCALE_BOUNDS[0]:g} % (stretch {FULL_SCALE_BOUNDS[1]:g} %), and the random budget is {RANDOM_BUDGET:g} % one sigma. The systematic column is the model without mismatch.

{table(['corner', 'reference', 'systematic', 'mean', 'one sigma', 'within 5 %', 'within 2 %', 'worst draw'], full_scale_rows)}
![Full-scale error over mismatch at each corner](full_scale.png)

## INL and DNL over mismatch

The same dies give endpoint INL and DNL over codes 0 to 7. Each die is represented by its worst |INL| and worst |DNL| in LSB, and the table gives their percentiles over the dies. Both must be at most {LINEARITY_BOUND} LSB.

{table(['corner', 'figure', 'median', '99 %', '99.9 %', 'worst', f'within {LINEARITY_BOUND} LSB'], linearity_rows)}
![Worst INL and DNL of each die](linearity.png)

## Turn-on against code

This is the model's turn-on at each code with the pre-bias in use, into 5 kOhm parallel 10 pF. The terminal charge is the DAC terminal current against its settled value, integrated over the first {1e6 * CHARGE_WINDOW:g} us after the STIM edge, and its budget is {CHARGE_BUDGET:g} pC. The vbp landing is the largest deviation of vbp from its final value between 20 ns and 2 us after the edge (model_landing row: within {LANDING_ROW:g} mV).

{table(['code', 'tt charge (pC)', 'tt landing (mV)', 'slow charge (pC)', 'slow landing (mV)', 'fast charge (pC)', 'fast landing (mV)'], turn_on_rows)}
![Terminal charge and vbp landing against code](turn_on.png)

## Full scale against VDDA and temperature

Each corner's process is run in DC on the extracted core, mirror, output switch and twelve level shifters, set to STIM at code 7, a 10 uA reference whose rail follows VDDA, and the 5 kOhm load. VDDA is swept from {VDDA_SWEEP[0]:.1f} to {VDDA_SWEEP[1]:.1f} V in {1e3 * VDDA_SWEEP[2]:g} mV steps at the corner's temperature, and the temperature from {TEMP_SWEEP[0]:g} to {TEMP_SWEEP[1]:g} C in {TEMP_SWEEP[2]:g} C steps at the corner's VDDA. The error is the array current at code 7 against 35 times the reference current that enters iref at the same point, which includes the bench source's 50 MOhm, and the span is its full range over the sweep.

{table(['corner', 'temperature', 'VDDA 3.0 V', '3.3 V', '3.6 V', 'span'], vdda_rows)}
{table(['corner', 'VDDA', '-20 C', '25 C', '85 C', 'span'], temp_rows)}
At each corner's own VDDA and temperature, the DC run is compared below with the model's systematic full scale, each against its own reference current. The DC run is also given against the nominal 10 uA.

{table(['corner', 'DC reference', 'DC error', 'DC error against 10 uA', 'model reference', 'model error'], corner_rows)}
![Full-scale error against VDDA and temperature](supply_temperature.png)
"""


def summary_json(mismatch, turn_on, supply):
    return {
        corner: {
            "full_scale": mismatch[corner]["full_scale"], "systematic_pct": mismatch[corner]["systematic"],
            "inl": mismatch[corner]["inl"], "dnl": mismatch[corner]["dnl"], "turn_on": turn_on[corner],
            "supply": {name: np.asarray(value).tolist() if np.ndim(value) else value
                       for name, value in supply[corner].items()},
        } for corner in CORNERS
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default=str(MODEL_RUNS), help="folder of the model runs of every corner")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        inputs = corner_inputs(arguments.runs)
        pyplot()
        OUT_DIR.mkdir(parents=True, exist_ok=True)

        # DC runs in the background while the model records are made
        with ThreadPoolExecutor(SPICE_JOBS) as pool:
            runs = {corner: pool.submit(supply_record, corner, inputs[corner]) for corner in CORNERS}
            mismatch = {corner: mismatch_record(inputs[corner]["model"]) for corner in CORNERS}
            turn_on = {corner: turn_on_record(inputs[corner]["model"]) for corner in CORNERS}
            supply = {corner: runs[corner].result() for corner in CORNERS}

        plot_full_scale(mismatch)
        plot_linearity(mismatch)
        plot_turn_on(turn_on)
        plot_supply(supply, inputs)
        run_date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        text = document(inputs, mismatch, turn_on, supply, run_date, time.monotonic() - start)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    (OUT_DIR / "README.md").write_text(text)
    (RUN_DIR / "records.json").write_text(json.dumps(summary_json(mismatch, turn_on, supply), indent=1))
    print(f"records: doc/records written in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
