"""HOIST-stim behavioural model: unit currents with mismatch and output resistance, and the turn-on.

The parameters of one corner come from block runs of the transistors (tools/model_bench.py) and are
kept as one JSON file per corner.
"""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UNITS = 7
UNIT_RATIO = 5               # a unit mirrors the reference five times
LOAD_R = 5e3
LOAD_C = 10e-12
ENTRY = 1.1e-6               # STIM edge in the model bench's runs
AFTER = 2.0e-6               # run time after it

# time grid after the STIM edge: fine through the switch-on, coarse once the lines recover
GRID = np.unique(np.concatenate([
    np.arange(0, 50e-9, 0.05e-9),
    np.arange(50e-9, 500e-9, 0.25e-9),
    np.arange(500e-9, AFTER + 0.5e-9, 1e-9),
]))


@dataclass
class Corner:
    """Parameters of one corner, named as in the block runs."""
    name: str
    reference: float
    lines: dict          # per code: SETUP and STIM bias values, line capacitances
    restoring: dict      # per line: offset from its STIM value and the current that pulls it back
    units: dict          # unit current against vbp and vbc offsets, and against the output voltage
    held: dict           # per (pre-bias, load): one unit's switch-on with both bias lines held
    mismatch: dict       # relative one-sigma current error of a unit, of MD and of the NMOS pair

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data["lines"] = {int(code): values for code, values in data["lines"].items()}
        return cls(**data)

    def save(self, path):
        Path(path).write_text(json.dumps(self.__dict__, indent=1))


# Static currents

def unit_currents(corner):
    """Systematic current of each unit, from the array current at successive codes."""
    array = [abs(corner.lines[code]["iarr"]) for code in range(UNITS + 1)]
    return np.diff(array)


def draw_errors(corner, draws, seed):
    """Relative errors of the units, of MD and of the NMOS pair, one row a die."""
    generator = np.random.default_rng(seed)
    sigma = corner.mismatch
    return (generator.normal(0, sigma["sigma_unit"], (draws, UNITS)),
            generator.normal(0, sigma["sigma_md"], draws),
            generator.normal(0, sigma["sigma_pair"], draws))


def die_currents(corner, draws, seed):
    """Unit currents of each die: MD and the NMOS pair scale every unit, each unit has its own error."""
    unit_error, md_error, pair_error = draw_errors(corner, draws, seed)
    common = (1 + pair_error) / (1 + md_error)
    return unit_currents(corner)[None, :] * (1 + unit_error) * common[:, None]


def full_scale_error_pct(currents, reference):
    return 100 * (currents.sum(axis=-1) / (UNITS * UNIT_RATIO * reference) - 1)


def inl_dnl(currents):
    """Endpoint INL and DNL in LSB of each die, codes 0 to 7."""
    levels = np.concatenate([np.zeros(currents.shape[:-1] + (1,)), np.cumsum(currents, axis=-1)], axis=-1)
    lsb = levels[..., -1:] / UNITS
    ideal = lsb * np.arange(UNITS + 1)
    inl = (levels - ideal) / lsb
    dnl = np.diff(levels, axis=-1) / lsb - 1
    return np.max(np.abs(inl), axis=-1), np.max(np.abs(dnl), axis=-1)


def output_current(corner, voltage):
    """Code 7 current at an output voltage, vbp and vbc at their STIM values."""
    units = corner.units
    return np.interp(voltage, units["output_voltage"], units["output_current"])


# Turn-on

def unit_current(corner, vbp_offset, vbc_offset):
    """One unit's current at offsets of vbp and vbc from their STIM values (bilinear in the table)."""
    table = corner.units
    p_axis, c_axis = np.asarray(table["p_offsets"]), np.asarray(table["c_offsets"])
    grid = np.asarray(table["unit_current"])
    p = np.clip(vbp_offset, p_axis[0], p_axis[-1])
    c = np.clip(vbc_offset, c_axis[0], c_axis[-1])
    i = min(max(int(np.searchsorted(p_axis, p)) - 1, 0), p_axis.size - 2)
    j = min(max(int(np.searchsorted(c_axis, c)) - 1, 0), c_axis.size - 2)
    fp = (p - p_axis[i]) / (p_axis[i + 1] - p_axis[i])
    fc = (c - c_axis[j]) / (c_axis[j + 1] - c_axis[j])
    return ((1 - fp) * (1 - fc) * grid[i, j] + fp * (1 - fc) * grid[i + 1, j]
            + (1 - fp) * fc * grid[i, j + 1] + fp * fc * grid[i + 1, j + 1])


def before_edge(held, column):
    """Mean of a held run's column over the 0.3 us before the edge."""
    time = np.asarray(held["time"]) - ENTRY
    inside = (time > -0.3e-6) & (time < -10e-9)
    return float(np.mean(np.asarray(held[column])[inside]))


def restoring_conductance(corner, line):
    """Small-signal slope of a bias line's restoring current at its STIM value."""
    offsets = np.asarray(corner.restoring[line]["offset"])
    current = np.asarray(corner.restoring[line]["current"])
    near = np.argsort(np.abs(offsets))[:3]
    return float(np.polyfit(offsets[near], current[near], 1)[0])


def charge_steps(held, column, grid, baseline):
    """Charge that one held line took in each step of the grid, above a steady current.

    MD sits in the core, so the held vbp line carries MD's 10 uA in every state, and only the
    change from it is the units' and shares' charge."""
    time = np.asarray(held["time"]) - ENTRY
    current = np.asarray(held[column]) - baseline
    charge = np.concatenate([[0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.diff(np.interp(grid, time, charge))


def on_fraction(unit, switch, grid):
    """Share of its final current that a switching unit carries, from the held runs."""
    time = np.asarray(unit["time"]) - ENTRY
    current = np.asarray(unit["i(viarr)"]) - np.interp(time, np.asarray(switch["time"]) - ENTRY, switch["i(viarr)"])
    final = np.mean(current[time > AFTER - 0.5e-6])
    return np.clip(np.interp(grid, time, current) / final, 0, 1)


def line_response(start, inflow, capacitance, offsets, restoring):
    """Bias line after the edge: C dv/dt = inflow - restoring(v), stepped on the grid."""
    voltage = np.empty(GRID.size)
    voltage[0] = start
    for index, (charge, width) in enumerate(zip(inflow, np.diff(GRID))):
        pull = np.interp(voltage[index], offsets, restoring)
        voltage[index + 1] = voltage[index] + (charge - pull * width) / capacitance
    return voltage


def output_response(current, load, c_out):
    """Output voltage and terminal current for a current step into the output node and the load."""
    c_total = c_out + (LOAD_C if load == "rc" else 0)
    voltage = np.zeros(GRID.size)
    for index, width in enumerate(np.diff(GRID)):
        tau = LOAD_R * c_total
        target = current[index] * LOAD_R
        voltage[index + 1] = target + (voltage[index] - target) * np.exp(-width / tau)
    terminal = current - c_out * np.gradient(voltage, GRID)
    return voltage, terminal


def turn_on(corner, code, prebias, load):
    """Terminal voltage and current, vbp and vbc after the STIM edge at a code.

    Each switching unit, and with the pre-bias each share, gives the bias lines the charge measured
    for one of them with the lines held (code 1 less code 0, so that the output switch counts once).
    The lines start from their SETUP values and the mirror's restoring current pulls them back. The
    units' current follows the lines through the unit table, and its change from the held run flows
    into the output node and the load."""
    lines = corner.lines[code]
    switch = corner.held[f"code0_off_{load}"]
    unit = corner.held[f"code1_off_{load}"]
    share = corner.held[f"code1_{'on' if prebias else 'off'}_{load}"]

    state = "on" if prebias else "off"
    start_p = lines[f"vbp_setup_{state}"] - lines["vbp"]
    start_c = lines[f"vbc_setup_{state}"] - lines["vbc"]
    inflow = {}
    for line, column in (("p", "i(vhp)"), ("c", "i(vhc)")):
        baseline = before_edge(switch, column)
        alone = charge_steps(switch, column, GRID, baseline)
        inflow[line] = alone + code * (charge_steps(share, column, GRID, baseline) - alone)

    restoring_p, restoring_c = corner.restoring["p"], corner.restoring["c"]
    vbp = line_response(start_p, inflow["p"], lines["c_p"], restoring_p["offset"], restoring_p["current"])
    vbc = line_response(start_c, inflow["c"], lines["c_c"], restoring_c["offset"], restoring_c["current"])

    settled = unit_current(corner, 0.0, 0.0)
    deviation = np.array([unit_current(corner, p, c) for p, c in zip(vbp, vbc)]) - settled
    extra = code * on_fraction(unit, switch, GRID) * deviation
    extra_voltage, extra_terminal = output_response(extra, load, lines["c_out"])

    def held(column):
        alone = np.interp(GRID, np.asarray(switch["time"]) - ENTRY, switch[column])
        one = np.interp(GRID, np.asarray(unit["time"]) - ENTRY, unit[column])
        return alone + code * (one - alone)

    return {
        "time": GRID + ENTRY,
        "v(term)": held("v(term)") + extra_voltage,
        "i(vterm)": held("i(vterm)") + extra_terminal,
        "v(vbp)": lines["vbp"] + vbp,
        "v(vbc)": lines["vbc"] + vbc,
    }


def summary(corner):
    """One line of the fitted parameters of a corner."""
    lines = corner.lines[UNITS]
    currents = unit_currents(corner)
    return (f"{corner.name:5s} unit {1e6 * np.mean(currents):6.2f} uA, full scale "
            f"{float(full_scale_error_pct(currents, corner.reference)):+.2f} %, "
            f"sigma unit {100 * corner.mismatch['sigma_unit']:.2f} %, MD {100 * corner.mismatch['sigma_md']:.2f} %, "
            f"pair {100 * corner.mismatch['sigma_pair']:.2f} %, vbp {1e12 * lines['c_p']:.1f} pF "
            f"{1e9 * lines['c_p'] / restoring_conductance(corner, 'p'):.0f} ns, vbc {1e12 * lines['c_c']:.1f} pF "
            f"{1e9 * lines['c_c'] / restoring_conductance(corner, 'c'):.0f} ns, "
            f"pre-bias lift {1e3 * (lines['vbp_setup_on'] - lines['vbp']):.1f} mV at code 7")


if __name__ == "__main__":
    import sys

    paths = sorted(Path(sys.argv[1]).glob("*/model_parameters.json")) if len(sys.argv) > 1 else []
    if not paths:
        sys.exit("hoist_model: no model_parameters.json under the folder given, run make model")
    for path in paths:
        print(summary(Corner.load(path)))
