"""Figures of the HOIST-stim testbenches, measured from ngspice wrdata files."""

from pathlib import Path

import numpy as np

MICRO = 1e-6
PICO = 1e-12

UNIT_CURRENT = 50e-6
UNIT_TO_REFERENCE = 5
SETUP_CLOCKS = 17
GAP_CLOCKS = 10
SHORT_MIN_CLOCKS = 100

OFF_CURRENT = 1e-6
SETTLE_BAND = 0.01
LEVEL_TOLERANCE = 0.10
SHORT_GATE_MARGIN = 0.3
GUARD_CLOCK_THRESHOLD = 0.9
POWERUP_VDDA = 1.5

# Window edges may sit this close outside the data and are clamped to it, so that a run
# stopped exactly at a computed edge is not rejected for rounding.
TIME_TOLERANCE = 1e-12


class MeasureError(Exception):
    """A figure cannot be measured from the data."""


# Data files

class Waveform:
    """Columns of one transient run, sharing an increasing time axis."""

    def __init__(self, columns, source="data"):
        self.source = source
        if "time" not in columns:
            raise MeasureError(f"{source}: no time column")
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        self.time = self.columns["time"]

        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise MeasureError(f"{source}: column {name} has {values.size} samples, "
                                   f"time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{source}: column {name} holds a value that is not a finite number")
        if self.time.size < 2:
            raise MeasureError(f"{source}: fewer than two samples")

        # ngspice can write one time point twice at a breakpoint. The later sample is kept.
        repeated = np.flatnonzero(np.diff(self.time) == 0)
        if repeated.size:
            keep = np.ones(self.time.size, dtype=bool)
            keep[repeated] = False
            self.columns = {name: values[keep] for name, values in self.columns.items()}
            self.time = self.columns["time"]

        if np.any(np.diff(self.time) <= 0):
            where = int(np.flatnonzero(np.diff(self.time) <= 0)[0]) + 1
            raise MeasureError(f"{source}: time does not increase at sample {where} "
                               f"(t = {self.time[where]:.6g} s)")

    def __getitem__(self, name):
        return self.columns[name]

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise MeasureError(f"{self.source}: missing column {', '.join(missing)}")


def read_wrdata(path, names=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None

    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    header = [name.lower() for name in numbered[0][1].split()]
    rows = numbered[1:]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in the header")
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    try:
        table = np.loadtxt([line for _, line in rows], ndmin=2, comments=None)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {bad_row(rows, len(header))}")

    wave = Waveform({name: table[:, index] for index, name in enumerate(header)}, str(path))
    wave.require(names)
    return wave


def bad_row(rows, width):
    """Describe the first data line that is not a row of width numbers."""
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            return f"line {number} has {len(fields)} fields, the header names {width}"
        try:
            [float(field) for field in fields]
        except ValueError:
            return f"line {number} holds a field that is not a number ({line.strip()!r})"
    return "data rows cannot be read"


# Windows and crossings

def window(time, values, start, end, label):
    """Samples of values on [start, end], with values interpolated at both edges."""
    if not end > start:
        raise MeasureError(f"{label} window is empty ({start:.6g} to {end:.6g} s)")
    if start < time[0] - TIME_TOLERANCE or end > time[-1] + TIME_TOLERANCE:
        raise MeasureError(f"data from {time[0]:.6g} to {time[-1]:.6g} s does not cover "
                           f"the {label} window ({start:.6g} to {end:.6g} s)")
    start = max(start, time[0])
    end = min(end, time[-1])

    inside = (time > start) & (time < end)
    edge_values = np.interp([start, end], time, values)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_values = np.concatenate(([edge_values[0]], values[inside], [edge_values[1]]))
    return window_time, window_values


def integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def window_mean(time, values, start, end, label):
    window_time, window_values = window(time, values, start, end, label)
    return integral(window_time, window_values) / (window_time[-1] - window_time[0])


def rising_crossings(time, values):
    """Times at which values rises through zero, interpolated between samples."""
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    before, after = values[index], values[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-before) / (after - before)


def first_rise_above(time, values, level):
    """First time at which values exceeds level, or None if it never does."""
    above = np.flatnonzero(values > level)
    if above.size == 0:
        return None
    index = int(above[0])
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def last_exit_from_band(time, values, center, half_width):
    """Time at which values last enters center +- half_width, or None if never outside."""
    outside = np.flatnonzero(np.abs(values - center) > half_width)
    if outside.size == 0:
        return None
    index = int(outside[-1])
    if index == values.size - 1:
        return float(time[-1])
    boundary = center + np.copysign(half_width, values[index] - center)
    fraction = (boundary - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def constant_code(values, lowest, highest):
    codes = np.unique(np.rint(values).astype(int))
    if codes.size != 1:
        raise MeasureError(f"code column is not constant (takes {', '.join(map(str, codes))})")
    code = int(codes[0])
    if not lowest <= code <= highest:
        raise MeasureError(f"code {code} is outside {lowest} to {highest}")
    return code


# Stimulation pulse

class PulseTiming:
    """Clock edges of one pulse: the start edge, stimulation entry and the stop edge."""

    def __init__(self, wave):
        time = wave.time
        half_logic = wave["vddd"] / 2

        self.edges = rising_crossings(time, wave["clk"] - half_logic)
        if self.edges.size < 2:
            raise MeasureError(f"{self.edges.size} rising clock edge(s), too few to time the pulse")
        self.period = float(np.median(np.diff(self.edges)))

        start_level = wave["start"] - half_logic
        low = np.flatnonzero(start_level < 0)
        if low.size == 0:
            raise MeasureError("start is never low")
        start_at_edges = np.interp(self.edges, time, start_level)
        taken = np.flatnonzero((self.edges > time[low[0]]) & (start_at_edges > 0))
        if taken.size == 0:
            raise MeasureError("start never goes high at a clock edge")
        self.start_index = int(taken[0])

        self.stim_index = self.start_index + SETUP_CLOCKS
        if self.stim_index >= self.edges.size:
            raise MeasureError(f"the clock stops before the {SETUP_CLOCKS} setup clocks end")

        stop_at_edges = np.interp(self.edges, time, wave["stop"] - half_logic)
        stopped = np.flatnonzero(stop_at_edges[self.stim_index + 1:] > 0)
        if stopped.size == 0:
            raise MeasureError("no stop edge after stimulation starts")
        self.stop_index = self.stim_index + 1 + int(stopped[0])

        self.n_stim = self.stop_index - self.stim_index
        self.short_clocks = max(SHORT_MIN_CLOCKS, self.n_stim)

    def edge(self, index):
        """Time of edge index, extended with the clock period past the last edge seen."""
        last = self.edges.size - 1
        if index <= last:
            return float(self.edges[index])
        return float(self.edges[last] + (index - last) * self.period)

    @property
    def e0(self):
        return self.edge(self.start_index)

    @property
    def e17(self):
        return self.edge(self.stim_index)

    @property
    def es(self):
        return self.edge(self.stop_index)

    @property
    def short_start(self):
        return self.edge(self.stop_index + GAP_CLOCKS)

    @property
    def short_end(self):
        return self.edge(self.stop_index + GAP_CLOCKS + self.short_clocks)


STIM_COLUMNS = ("time", "iload", "iterm", "iref", "clk", "start", "stop", "vddd", "vdda", "idd",
                "shortgate", "tmo", "code", "vbp", "vbc")
CODES_COLUMNS = tuple(name for name in STIM_COLUMNS if name != "shortgate")

TERMINAL_CHARGE_TIME = 5 * MICRO
PULSE_TAIL = 3 * MICRO
LANDING_START = 20e-9
LANDING_END = 2 * MICRO
CODES_OFF_START = 2 * MICRO
CODES_OFF_END = 4 * MICRO


def stim_figures(wave):
    """Figures of one whole pulse, through the end of the short (stim bench)."""
    wave.require(STIM_COLUMNS)
    time, iload = wave.time, wave["iload"]
    pulse = PulseTiming(wave)
    figures, checks = pulse_figures(wave, pulse)

    # Supply current in the gap
    iq_gap = window_mean(time, wave["idd"], pulse.es + 2 * MICRO, pulse.short_start - 0.1 * MICRO, "gap")
    figures["iq_gap_ua"] = iq_gap / MICRO
    figures["iq_off_ua"] = max(figures["iq_idle_ua"], figures["iq_setup_ua"], figures["iq_gap_ua"])

    # Gap and short
    _, off_load = window(time, iload, pulse.es + 2 * MICRO, pulse.short_end, "off after stop")
    _, gate_margin = window(time, wave["shortgate"] - wave["vdda"] + SHORT_GATE_MARGIN,
                            pulse.short_start + 0.2 * MICRO, pulse.short_end - 0.2 * MICRO, "short")
    checks["off_after_stop"] = np.max(np.abs(off_load)) <= OFF_CURRENT
    checks["short_closed"] = np.min(gate_margin) >= 0
    return with_checks(figures, checks)


def codes_figures(wave):
    """Figures of a short pulse whose run ends a few microseconds into the gap (codes bench).

    The run never reaches the short, so the short's gate, the load current during the short and
    the mean supply current of the gap cannot be checked here, and are left to the stim bench,
    which runs through the whole short. The load current after stop is checked from 2 us to 4 us
    after the stop edge only.
    """
    wave.require(CODES_COLUMNS)
    pulse = PulseTiming(wave)
    figures, checks = pulse_figures(wave, pulse)
    _, off_load = window(wave.time, wave["iload"], pulse.es + CODES_OFF_START,
                         pulse.es + CODES_OFF_END, "off after stop")
    checks["off_after_stop"] = np.max(np.abs(off_load)) <= OFF_CURRENT
    figures["code"] = constant_code(wave["code"], 1, 7)
    return with_checks(figures, checks)


def pulse_figures(wave, pulse):
    """Figures and checks from idle to the end of stimulation, shared by stim and codes."""
    time, iload = wave.time, wave["iload"]
    code = constant_code(wave["code"], 1, 7)
    level = code * UNIT_CURRENT
    e0, e17, es = pulse.e0, pulse.e17, pulse.es

    # Settled level
    i_set = window_mean(time, iload, es - 10 * MICRO, es, "settled level")
    i_ref = window_mean(time, wave["iref"], es - 10 * MICRO, es, "settled level")
    if i_set <= 0:
        raise MeasureError(f"no stimulation current (settled level {i_set:.6g} A)")
    if i_ref <= 0:
        raise MeasureError(f"no reference current ({i_ref:.6g} A)")

    # Turn-on in the resistor
    stim_time, stim_load = window(time, iload, e17, es, "stimulation")
    _, late_load = window(time, iload, e17 + 1 * MICRO, es, "stimulation after 1 us")
    entered = last_exit_from_band(stim_time, stim_load, i_set, SETTLE_BAND * i_set)
    charge_time, charge_load = window(time, iload - i_set, e17, e17 + 5 * MICRO, "excess charge")

    # Supply current with the output off
    idd = wave["idd"]
    iq_idle = window_mean(time, idd, e0 - 3 * MICRO, e0 - 0.1 * MICRO, "idle")
    iq_setup = window_mean(time, idd, e0 + 1 * MICRO, e17 - 0.1 * MICRO, "setup")

    # Function checks up to stop
    _, setup_load = window(time, iload, e0, e17, "setup")
    rise_time, rise_load = window(time, iload, e0, time[-1], "after start")
    rise = first_rise_above(rise_time, rise_load, level / 2)
    checks = {
        "setup_current": np.max(np.abs(setup_load)) <= OFF_CURRENT,
        "stim_start": rise is not None and e17 <= rise <= e17 + 1 * MICRO,
        "stim_level": abs(i_set / level - 1) <= LEVEL_TOLERANCE,
        # half the settled VDD: at power-up vddd / 2 is zero and a low tmo is not below it
        "tmo_low": bool(np.all(wave["tmo"] < np.max(wave["vddd"]) / 2)),
    }

    figures = {
        "i_set_ua": i_set / MICRO,
        "t_stim_us": e17 / MICRO,
        "n_stim": pulse.n_stim,
        "fs_error_pct": 100 * (i_set / (code * UNIT_TO_REFERENCE * i_ref) - 1),
        "overshoot_pct": 100 * (np.max(stim_load) - i_set) / i_set,
        "undershoot_pct": 100 * (i_set - np.min(late_load)) / i_set,
        "settle_us": 0.0 if entered is None else (entered - e17) / MICRO,
        "excess_charge_pc": integral(charge_time, charge_load) / PICO,
        "iq_idle_ua": iq_idle / MICRO,
        "iq_setup_ua": iq_setup / MICRO,
    }
    figures.update(terminal_figures(wave, pulse, i_set))
    return figures, checks


def terminal_figures(wave, pulse, i_set):
    """Turn-on seen at the DAC terminal (resistor plus capacitor) and on vbp and vbc."""
    time, iterm = wave.time, wave["iterm"]
    e17, es = pulse.e17, pulse.es

    charge_time, charge = window(time, iterm - i_set, e17, e17 + TERMINAL_CHARGE_TIME, "terminal charge")
    _, stim_terminal = window(time, iterm, e17, es, "stimulation")

    # Whole pulse: what the electrode gets against the settled current times the STIM length
    pulse_time, pulse_current = window(time, iterm, e17, es + PULSE_TAIL, "whole pulse")
    delivered = integral(pulse_time, pulse_current)
    figures = {
        "terminal_excess_pc": integral(charge_time, charge) / PICO,
        "terminal_peak_pct": 100 * (np.max(stim_terminal) - i_set) / i_set,
        "pulse_charge_pc": (delivered - i_set * (es - e17)) / PICO,
        "pulse_charge_pct": 100 * (delivered / (i_set * (es - e17)) - 1),
    }

    # Largest deviation from the settled bias, with its sign
    for name, figure in (("vbp", "vbp_landing_mv"), ("vbc", "vbc_step_mv")):
        settled = window_mean(time, wave[name], es - 10 * MICRO, es, f"settled {name}")
        _, deviation = window(time, wave[name] - settled, e17 + LANDING_START, e17 + LANDING_END,
                              f"{name} landing")
        figures[figure] = float(deviation[np.argmax(np.abs(deviation))]) * 1e3
    return figures


def with_checks(figures, checks):
    figures.update({f"check_{name}": int(not passed) for name, passed in checks.items()})
    figures["function_errors"] = sum(int(not passed) for passed in checks.values())
    return figures


# Charge balance on a series capacitor

BALANCE_COLUMNS = ("time", "iterm", "clk", "start", "stop", "vddd")
ELECTRODE_RC = 5e3 * 100e-9
GAP_SETTLE = 1 * MICRO
OEN_TAIL_CLOCKS = 1


def balance_figures(wave):
    """Charge left on the series capacitor at the end of the short, against an ideal short.

    All of the terminal current flows through the capacitor and the run starts with every supply
    at 0 V, so its charge is the integral of that current from the first sample. An ideal short
    leaves exp(-T/RC) of the pulse charge, because the electrode discharges through the 5 kOhm,
    with T the length of SHORT between its clock edges. The output switch opens one clock after
    stop, so the pulse charge runs to a microsecond after that edge and takes in the turn-off, and
    the gap is read from there.
    """
    wave.require(BALANCE_COLUMNS)
    time, iterm = wave.time, wave["iterm"]
    pulse = PulseTiming(wave)
    released = pulse.edge(pulse.stop_index + OEN_TAIL_CLOCKS) + GAP_SETTLE

    stim_time, stim_current = window(time, iterm, pulse.e17, released, "stimulation")
    stim_charge = integral(stim_time, stim_current)
    if stim_charge <= 0:
        raise MeasureError(f"no stimulation charge ({stim_charge:.6g} C)")
    held_time, held_current = window(time, iterm, time[0], pulse.short_end, "run to the end of the short")
    residual = integral(held_time, held_current)

    short_length = pulse.short_end - pulse.short_start
    residual_pct = 100 * residual / stim_charge
    ideal_pct = 100 * np.exp(-short_length / ELECTRODE_RC)
    _, gap_current = window(time, iterm, released, pulse.short_start - 0.1 * MICRO, "gap")
    return {
        "stim_charge_nc": stim_charge / 1e-9,
        "short_us": short_length / MICRO,
        "residual_pct": residual_pct,
        "ideal_residual_pct": float(ideal_pct),
        "residual_error_pp": float(residual_pct - ideal_pct),
        "gap_terminal_ua": float(np.max(np.abs(gap_current))) / MICRO,
    }


# Static linearity

LINEARITY_COLUMNS = ("time", "iout", "code")
CODES = range(8)


def linearity_figures(wave):
    """Endpoint INL and DNL from one settled window per code."""
    wave.require(LINEARITY_COLUMNS)
    time, iout = wave.time, wave["iout"]
    codes = np.rint(wave["code"]).astype(int)

    changes = np.flatnonzero(np.diff(codes)) + 1
    firsts = np.concatenate(([0], changes))
    lasts = np.concatenate((changes, [codes.size])) - 1
    sequence = [int(code) for code in codes[firsts]]
    if sequence != list(CODES):
        raise MeasureError(f"code must step through 0 to 7 once, in order (found {sequence})")

    currents = []
    for code, first, last in zip(CODES, firsts, lasts):
        span_end = time[last]
        span = span_end - time[first]
        if span <= 0:
            raise MeasureError(f"code {code} window holds a single sample")
        currents.append(window_mean(time, iout, span_end - 0.25 * span, span_end, f"code {code}"))
    currents = np.array(currents)

    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise MeasureError(f"non-positive LSB ({lsb:.6g} A)")
    steps = np.arange(len(currents))
    inl = (currents - currents[0] - steps * lsb) / lsb
    dnl = np.diff(currents) / lsb - 1

    figures = {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "lsb_ua": lsb / MICRO,
    }
    figures.update({f"i{code}_ua": current / MICRO for code, current in zip(CODES, currents)})
    return figures


# Output compliance

COMPLIANCE_COLUMNS = ("time", "vout", "iout", "vdda", "ramp")
COMPLIANCE_LOW = 0.05
COMPLIANCE_HEADROOM = 0.7
COMPLIANCE_REFERENCE = 0.5


def compliance_figures(wave):
    """Largest deviation of the output current from its value at 0.5 V over the sweep."""
    wave.require(COMPLIANCE_COLUMNS)
    sweeping = wave["ramp"] > 0.5
    if np.count_nonzero(sweeping) < 2:
        raise MeasureError("fewer than two samples with the ramp running")
    vout, iout = wave["vout"][sweeping], wave["iout"][sweeping]
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("vout does not rise monotonically during the ramp")

    vmax = float(np.mean(wave["vdda"][sweeping])) - COMPLIANCE_HEADROOM
    if vout[0] > COMPLIANCE_LOW or vout[-1] < vmax:
        raise MeasureError(f"sweep from {vout[0]:.4g} to {vout[-1]:.4g} V does not cover "
                           f"{COMPLIANCE_LOW} to {vmax:.4g} V")
    if vmax <= COMPLIANCE_REFERENCE:
        raise MeasureError(f"VDDA - 0.7 V = {vmax:.4g} V is below the 0.5 V reference point")

    i_ref = float(np.interp(COMPLIANCE_REFERENCE, vout, iout))
    if i_ref <= 0:
        raise MeasureError(f"no output current at 0.5 V ({i_ref:.6g} A)")

    # The window runs in vout, so the edges are interpolated along the sweep.
    _, swept = window(vout, iout, max(0.0, vout[0]), vmax, "compliance")
    return {
        "droop_pct": 100 * float(np.max(np.abs(swept - i_ref))) / i_ref,
        "i_ref_ua": i_ref / MICRO,
        "vmax_v": vmax,
    }


# Guards

GUARD_COLUMNS = ("time", "clk", "vddd", "iload", "force", "vdda")
POWERUP_COLUMNS = ("time", "vdda", "vddd", "iload", "force")


def guard_figures(wave):
    """Trip of the clock or supply guard after the last clock edge."""
    wave.require(GUARD_COLUMNS)
    time, force_margin = wave.time, wave["force"] - wave["vdda"] / 2

    # The nominal 1.8 V sets the clock threshold because vddd may be collapsing.
    edges = rising_crossings(time, wave["clk"] - GUARD_CLOCK_THRESHOLD)
    if edges.size == 0:
        raise MeasureError("no rising clock edge")
    last_edge = float(edges[-1])
    if time[-1] < last_edge + 10 * MICRO:
        raise MeasureError(f"data ends {(time[-1] - last_edge) / MICRO:.3g} us after the last "
                           "clock edge, 10 us are needed")

    trips = rising_crossings(time, force_margin)
    trips = trips[trips > last_edge]
    figures = {}
    if trips.size:
        trip = float(trips[0])
        _, load = window(time, wave["iload"], trip + 1 * MICRO, time[-1], "after trip")
        figures["trip_us"] = (trip - last_edge) / MICRO
        figures["load_after_trip_ua"] = float(np.max(np.abs(load))) / MICRO
        checks = {"tripped": True, "stays_safe": bool(np.all(force_margin[time > trip] > 0))}
    else:
        checks = {"tripped": False, "stays_safe": False}

    figures.update({f"check_{name}": int(not passed) for name, passed in checks.items()})
    figures["errors"] = sum(int(not passed) for passed in checks.values())
    return figures


def powerup_figures(wave):
    """Load current and guard output while the supplies come up."""
    wave.require(POWERUP_COLUMNS)
    vdda = wave["vdda"]
    load_max = float(np.max(np.abs(wave["iload"]))) / MICRO
    force_errors = int(np.count_nonzero((vdda > POWERUP_VDDA) & (wave["force"] < vdda / 2)))
    return {
        "powerup_load_max_ua": load_max,
        "powerup_force_errors": force_errors,
        "errors": int(force_errors > 0 or load_max > OFF_CURRENT / MICRO),
    }


# Benches

BENCHES = {
    "stim": (STIM_COLUMNS, stim_figures),
    "codes": (CODES_COLUMNS, codes_figures),
    "balance": (BALANCE_COLUMNS, balance_figures),
    "linearity": (LINEARITY_COLUMNS, linearity_figures),
    "compliance": (COMPLIANCE_COLUMNS, compliance_figures),
    "guard_clock": (GUARD_COLUMNS, guard_figures),
    "guard_supply": (GUARD_COLUMNS, guard_figures),
    "guard_powerup": (POWERUP_COLUMNS, powerup_figures),
}


ENTRY_SETTLED = 0.5 * MICRO


def entry_figures(wave, entry, end, load_r):
    """Overshoot of the resistor current and excess terminal charge after the STIM edge at entry.

    Both are taken against the mean over the last 0.5 us of the run, which ends at end."""
    wave.require(["v(term)", "i(vterm)"])
    time = wave.time
    resistor = wave["v(term)"] / load_r
    settled_resistor = window_mean(time, resistor, end - ENTRY_SETTLED, end, "settled resistor")
    settled_terminal = window_mean(time, wave["i(vterm)"], end - ENTRY_SETTLED, end, "settled terminal")
    if not settled_resistor > 0:
        raise MeasureError("no settled load current after the edge")

    _, turn_on = window(time, resistor, entry, end - ENTRY_SETTLED, "turn-on")
    charge_time, charge = window(time, wave["i(vterm)"] - settled_terminal, entry, end - ENTRY_SETTLED,
                                 "terminal charge")
    return {
        "overshoot_pct": 100 * (np.max(turn_on) - settled_resistor) / settled_resistor,
        "terminal_excess_pc": integral(charge_time, charge) / PICO,
        "settled_ua": settled_resistor / MICRO,
    }


def measure_bench(bench, path):
    """Figures of one bench from its data file, every one a finite number."""
    columns, measure = BENCHES[bench]
    figures = measure(read_wrdata(path, columns))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return figures


def format_value(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    return f"{float(value):.7g}"
