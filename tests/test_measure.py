"""Known-answer tests of the bench measurements on synthetic waveforms."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import hoist_measure as measure  # noqa: E402
from hoist_measure import MeasureError, Waveform  # noqa: E402

US = 1e-6
NS = 1e-9
UA = 1e-6

PERIOD = 1 * US
FIRST_EDGE = 0.3 * US
EDGE = 5 * NS


# Synthetic signals

def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def step_grid(end, breakpoints, fine=7 * NS, coarse=13 * NS):
    """Non-uniform time axis from 0 to end that holds every breakpoint."""
    steps = np.resize([fine, coarse], int(end / (fine + coarse) * 2) + 2)
    background = np.concatenate(([0.0], np.cumsum(steps)))
    breakpoints = np.unique(breakpoints)

    # Background points next to a breakpoint are dropped, so the axis still increases
    # after it is written with nine significant digits.
    after = np.clip(np.searchsorted(breakpoints, background), 1, breakpoints.size - 1)
    nearest = np.minimum(np.abs(background - breakpoints[after - 1]),
                         np.abs(background - breakpoints[after]))
    points = np.concatenate((background[nearest > 0.1 * NS], breakpoints))
    return np.unique(points[(points >= 0) & (points <= end)])


def clock_points(count, amplitude=1.8):
    points = [(0.0, 0.0)]
    for index in range(count):
        rise = FIRST_EDGE + index * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, amplitude), (fall, amplitude), (fall + EDGE, 0.0)]
    return points


def edge_time(index):
    return FIRST_EDGE + index * PERIOD + EDGE / 2


def level_step(at, low, high, ramp=10 * NS):
    return [(at, low), (at + ramp, high)]


def stim_case(code=7, level=357 * UA, iref=10 * UA, overshoot=0.06, tau=0.4 * US,
              delay=5 * NS, ramp=10 * NS, n_stim=30, start_edge=6, end=170 * US,
              iq=(20 * UA, 30 * UA, 25 * UA), stop=True, extra_breakpoints=()):
    """One stimulation pulse with a first-order turn-on overshoot."""
    e0 = edge_time(start_edge)
    e17 = edge_time(start_edge + 17)
    es = edge_time(start_edge + 17 + n_stim)
    short_start = edge_time(start_edge + 27 + n_stim)
    short_end = edge_time(start_edge + 27 + n_stim + max(100, n_stim))
    on = e17 + delay
    off = es + 20 * NS

    clock = clock_points(int(end / PERIOD) + 1)
    start = [(0.0, 0.0), (e0 - PERIOD / 2, 0.0), (e0 - PERIOD / 2 + EDGE, 1.8)]
    stop_level = 1.8 if stop else 0.0
    stop_points = [(0.0, 0.0), (es - PERIOD / 2, 0.0), (es - PERIOD / 2 + EDGE, stop_level),
                   (es + 2 * US, stop_level), (es + 2 * US + EDGE, 0.0)]
    idle, setup, gap = iq
    idd = ([(0.0, idle)] + level_step(e0 + 0.2 * US, idle, setup)
           + level_step(e17 + 20 * NS, setup, 420 * UA) + level_step(es + 0.5 * US, 420 * UA, gap)
           + level_step(short_start + 0.2 * US, gap, 5 * UA))
    shortgate = [(0.0, 0.0)] + level_step(short_start + 50 * NS, 0.0, 3.3) + \
        level_step(short_end + 50 * NS, 3.3, 0.0)
    breakpoints = [t for t, _ in clock + start + stop_points + idd + shortgate]
    breakpoints += [on, on + ramp, off, off + ramp, e17, *extra_breakpoints]
    time = step_grid(end, np.array(breakpoints))

    decay = level * (1 + overshoot * np.exp(-(time - on - ramp) / tau))
    rising = level * (1 + overshoot) * (time - on) / ramp
    iload = np.where(time < on, 0.0, np.where(time < on + ramp, rising, decay))
    iload = np.where(time < off, iload, np.interp(time, [off, off + ramp], [level, 0.0]))

    columns = {
        "time": time,
        "iload": iload,
        "iterm": iload.copy(),
        "iref": np.where(time < e17, 1.1 * iref, iref),
        "clk": pwl(time, clock),
        "start": pwl(time, start),
        "stop": pwl(time, stop_points),
        "vddd": np.full_like(time, 1.8),
        "vdda": np.full_like(time, 3.3),
        "idd": pwl(time, idd),
        "shortgate": pwl(time, shortgate),
        "tmo": np.zeros_like(time),
        "code": np.full_like(time, float(code)),
        "vbp": np.where(time < e17, 2.1, 2.0),
        "vbc": np.where(time < e17, 1.2, 1.3),
    }
    marks = {"e0": e0, "e17": e17, "es": es, "short_start": short_start, "short_end": short_end,
             "on": on}
    return columns, marks


def pulse(time, start, end, height):
    return np.where((time >= start) & (time <= end), height, 0.0)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


# Data files

def test_reads_wrdata_columns(tmp_path):
    time = np.linspace(0, 1 * US, 5)
    path = write_wrdata(tmp_path / "x.dat", {"time": time, "iload": 2 * time})
    wave = measure.read_wrdata(path, ["time", "iload"])
    assert np.allclose(wave["iload"], 2 * time)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time iload\n", "no data"),
    ("time iload\n0 1\n1e-9 2 3\n", "line 3"),
    ("time iload\n0 1\n1e-9 2.0.1\n", "line 3"),
    ("time iload\n0 1\n1e-9 nan\n", "finite"),
    ("time iload\n0 1\n2e-9 2\n1e-9 3\n", "does not increase"),
    ("time vdda\n0 1\n1e-9 2\n", "missing column iload"),
])
def test_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["time", "iload"])


def test_keeps_later_sample_of_a_repeated_time(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("time iload\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    wave = measure.read_wrdata(path, ["time", "iload"])
    assert wave["time"].tolist() == [0, 1e-9, 2e-9]
    assert wave["iload"].tolist() == [1, 3, 4]


def test_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "stim.dat")


def test_window_interpolates_both_edges():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 3.0, 4.0])
    window_time, window_values = measure.window(time, values, 0.5, 2.0, "test")
    assert window_time.tolist() == [0.5, 1.0, 2.0]
    assert window_values.tolist() == [0.5, 1.0, 2.0]
    assert measure.window_mean(time, values, 0.5, 3.5, "test") == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.window(time, values, 3.0, 4.5, "test")


# Stimulation pulse

def turn_on_charge(level=357 * UA, overshoot=0.06, tau=0.4 * US, delay=5 * NS, ramp=10 * NS):
    """Excess charge of stim_case's load current over the first 5 us."""
    tail = 5 * US - delay - ramp
    return level * (-delay + (1 + overshoot) * ramp / 2 - ramp
                    + overshoot * tau * (1 - math.exp(-tail / tau)))


def test_stim_turn_on_figures():
    columns, marks = stim_case()
    figures = measure.stim_figures(Waveform(columns))
    overshoot, tau, delay, ramp = 0.06, 0.4 * US, 5 * NS, 10 * NS

    charge = turn_on_charge()
    settle = delay + ramp + tau * math.log(overshoot / 0.01)

    assert figures["t_stim_us"] == pytest.approx(marks["e17"] / US, abs=1e-6)
    assert figures["n_stim"] == 30
    assert figures["i_set_ua"] == pytest.approx(357.0, abs=1e-3)
    assert figures["fs_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(100 * overshoot, abs=1e-3)
    assert figures["undershoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(settle / US, abs=2e-3)
    assert figures["excess_charge_pc"] == pytest.approx(charge * 1e12, abs=5e-3)
    assert figures["function_errors"] == 0


def test_stim_start_edge_follows_start_low():
    columns, marks = stim_case(start_edge=9)
    figures = measure.stim_figures(Waveform(columns))
    assert figures["t_stim_us"] == pytest.approx(edge_time(26) / US, abs=1e-6)


def test_stim_undershoot_ignores_first_microsecond():
    columns, marks = stim_case(overshoot=0.0)
    time = columns["time"]
    early = np.exp(-((time - marks["e17"] - 0.5 * US) / (0.1 * US)) ** 2)
    late = np.exp(-((time - marks["e17"] - 3 * US) / (0.1 * US)) ** 2)
    columns["iload"] = columns["iload"] * (1 - 0.10 * early - 0.03 * late)
    figures = measure.stim_figures(Waveform(columns))
    assert figures["undershoot_pct"] == pytest.approx(3.0, abs=0.02)


def test_stim_never_outside_band_settles_at_zero():
    columns, marks = stim_case(overshoot=0.0)
    columns["iload"] = np.where(columns["time"] < marks["on"] + 20 * NS, 357 * UA, columns["iload"])
    figures = measure.stim_figures(Waveform(columns))
    assert figures["settle_us"] == 0.0


@pytest.mark.parametrize("iq", [(50, 20, 30), (20, 50, 30), (20, 30, 50)])
def test_stim_quiescent_takes_worst_window(iq):
    columns, _ = stim_case(iq=tuple(value * UA for value in iq))
    figures = measure.stim_figures(Waveform(columns))
    measured = (figures["iq_idle_ua"], figures["iq_setup_ua"], figures["iq_gap_ua"])
    assert measured == pytest.approx(iq, abs=1e-6)
    assert figures["iq_off_ua"] == pytest.approx(50.0, abs=1e-6)


def break_setup_current(columns, marks):
    columns["iload"] += pulse(columns["time"], marks["e0"] + 5 * US, marks["e0"] + 6 * US, 5 * UA)


def break_stim_start(columns, marks):
    columns["iload"] = np.interp(columns["time"] - 1.5 * US, columns["time"], columns["iload"])


def break_stim_level(columns, marks):
    columns["iload"] *= 0.85


def break_off_after_stop(columns, marks):
    columns["iload"] += pulse(columns["time"], marks["short_start"] + 10 * US,
                              marks["short_start"] + 11 * US, -3 * UA)


def break_short_closed(columns, marks):
    dip = pulse(columns["time"], marks["short_start"] + 40 * US, marks["short_start"] + 41 * US, 1)
    columns["shortgate"] = np.where(dip > 0, 2.9, columns["shortgate"])


def break_tmo_low(columns, marks):
    columns["tmo"] = pulse(columns["time"], columns["time"][-1] - 2 * US, columns["time"][-1], 1.8)


def test_tmo_low_holds_through_a_vdd_ramp():
    columns, marks = stim_case()
    ramp = np.clip(columns["time"] / (1 * US), 0.0, 1.0)
    columns["vddd"] = 1.8 * ramp
    figures = measure.stim_figures(Waveform(columns))
    assert figures["check_tmo_low"] == 0


@pytest.mark.parametrize("check, breaker", [
    ("setup_current", break_setup_current),
    ("stim_start", break_stim_start),
    ("stim_level", break_stim_level),
    ("off_after_stop", break_off_after_stop),
    ("short_closed", break_short_closed),
    ("tmo_low", break_tmo_low),
])
def test_stim_each_function_check_fails_alone(check, breaker):
    columns, marks = stim_case()
    breaker(columns, marks)
    figures = measure.stim_figures(Waveform(columns))
    failed = [name for name in figures if name.startswith("check_") and figures[name]]
    assert failed == [f"check_{check}"]
    assert figures["function_errors"] == 1


def test_codes_scale_with_the_code(tmp_path):
    columns, _ = stim_case(code=4, level=204 * UA)
    path = write_wrdata(tmp_path / "codes.dat", columns)
    figures = measure.measure_bench("codes", path)
    assert figures["fs_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["check_stim_level"] == 0
    assert figures["check_stim_start"] == 0


@pytest.mark.parametrize("changes, message", [
    ({"start_edge": 2}, "does not cover the idle window"),
    ({"end": 120 * US}, "does not cover the off after stop window"),
    ({"stop": False}, "no stop edge"),
])
def test_stim_uncovered_or_missing_events(changes, message):
    columns, _ = stim_case(**changes)
    with pytest.raises(MeasureError, match=message):
        measure.stim_figures(Waveform(columns))


def test_stim_start_never_high():
    columns, _ = stim_case()
    columns["start"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="start never goes high"):
        measure.stim_figures(Waveform(columns))


# Turn-on at the terminal and on the bias lines

def triangle(time, at, height, half_width):
    return np.interp(time, [at - half_width, at, at + half_width], [0.0, height, 0.0])


def rectangle(time, start, end, height, edge=1 * NS):
    return np.interp(time, [start, start + edge, end, end + edge], [0.0, height, height, 0.0])


def triangle_points(at, half_width):
    return [at - half_width, at, at + half_width]


def rectangle_points(start, end, edge=1 * NS):
    return [start, start + edge, end, end + edge]


def terminal_case(**changes):
    """stim_case with a switch-on spike and a dip at the terminal, and features outside the windows."""
    _, marks = stim_case(**changes)
    e17, es = marks["e17"], marks["es"]
    spike = e17 + 2 * NS
    dip = (e17 + 1 * US, e17 + 1.5 * US)
    before, late, after = e17 - 0.3 * US, (e17 + 6 * US, e17 + 7 * US), es + 1 * US
    points = (triangle_points(spike, 1 * NS) + rectangle_points(*dip) + triangle_points(before, 1 * NS)
              + rectangle_points(*late) + triangle_points(after, 1 * NS))
    columns, marks = stim_case(extra_breakpoints=points, **changes)
    time = columns["time"]
    columns["iterm"] = (columns["iload"] + triangle(time, spike, 2.5e-3, 1 * NS)
                        + rectangle(time, *dip, -20 * UA) + triangle(time, before, 4e-3, 1 * NS)
                        + rectangle(time, *late, 100 * UA) + triangle(time, after, 5e-3, 1 * NS))
    return columns, marks


def test_terminal_charge_and_peak():
    columns, _ = terminal_case()
    figures = measure.stim_figures(Waveform(columns))
    expected = turn_on_charge() + 2.5e-3 * 1 * NS - 20 * UA * 0.5 * US
    assert figures["terminal_excess_pc"] == pytest.approx(expected * 1e12, abs=5e-3)
    assert figures["terminal_peak_pct"] == pytest.approx(100 * (2.5e-3 / (357 * UA) - 1), abs=1e-3)
    assert figures["excess_charge_pc"] == pytest.approx(turn_on_charge() * 1e12, abs=5e-3)


def bias_case(name, first, second, **changes):
    """A bias line that moves by first and second (mV) at 0.3 us and 1.2 us after the stim edge.

    A -30 mV kick 10 ns after the edge and a +40 mV one 2.5 us after it fall outside the landing
    window, and the line sits 100 mV off before the edge and 50 mV off after stop.
    """
    _, marks = stim_case(**changes)
    e17, es = marks["e17"], marks["es"]
    moves = [(10 * NS, -30.0), (0.3 * US, first), (1.2 * US, second), (2.5 * US, 40.0)]
    half_width = 5 * NS
    points = [t for offset, _ in moves for t in triangle_points(e17 + offset, half_width)]
    points += [e17 - 0.5 * US, e17 - 0.5 * US + 10 * NS, es + 0.5 * US, es + 0.5 * US + 10 * NS]
    columns, marks = stim_case(extra_breakpoints=points, **changes)
    time = columns["time"]
    base = {"vbp": 2.0, "vbc": 1.3}[name]
    line = pwl(time, [(0.0, base + 0.1), (e17 - 0.5 * US, base + 0.1), (e17 - 0.5 * US + 10 * NS, base),
                      (es + 0.5 * US, base), (es + 0.5 * US + 10 * NS, base + 0.05), (time[-1], base + 0.05)])
    for offset, height in moves:
        line += triangle(time, e17 + offset, height * 1e-3, half_width)
    columns[name] = line
    return columns, marks


@pytest.mark.parametrize("name, figure", [("vbp", "vbp_landing_mv"), ("vbc", "vbc_step_mv")])
@pytest.mark.parametrize("first, second, expected", [
    (8.0, -5.0, 8.0),
    (-5.0, 8.0, 8.0),
    (-8.0, 5.0, -8.0),
    (5.0, -8.0, -8.0),
])
def test_bias_landing_takes_worst_with_sign(name, figure, first, second, expected):
    columns, _ = bias_case(name, first, second)
    figures = measure.stim_figures(Waveform(columns))
    assert figures[figure] == pytest.approx(expected, abs=1e-6)
    other = {"vbp_landing_mv": "vbc_step_mv", "vbc_step_mv": "vbp_landing_mv"}[figure]
    assert figures[other] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("measure_figures", [measure.stim_figures, measure.codes_figures])
@pytest.mark.parametrize("name", ["iterm", "vbp", "vbc"])
def test_turn_on_needs_its_columns(measure_figures, name):
    columns, _ = stim_case()
    del columns[name]
    with pytest.raises(MeasureError, match=f"missing column {name}"):
        measure_figures(Waveform(columns))


# Codes bench, ending in the gap

def codes_case(code=4, end_after_stop=4.5 * US):
    """A 20-clock pulse whose data end in the gap."""
    end = edge_time(6 + 17 + 20) + end_after_stop
    return stim_case(code=code, level=code * 51 * UA, n_stim=20, end=end)


@pytest.mark.parametrize("code", [1, 4])
def test_codes_run_ending_in_gap(code):
    columns, _ = codes_case(code)
    del columns["shortgate"]
    figures = measure.codes_figures(Waveform(columns))
    assert figures["code"] == code
    assert figures["n_stim"] == 20
    assert figures["fs_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(6.0, abs=1e-3)
    assert figures["terminal_excess_pc"] == pytest.approx(turn_on_charge(code * 51 * UA) * 1e12, abs=5e-3)
    assert figures["function_errors"] == 0
    assert "check_short_closed" not in figures and "iq_gap_ua" not in figures


@pytest.mark.parametrize("at, failed", [(1.8 * US, 0), (2.2 * US, 1), (3.75 * US, 1), (4.1 * US, 0)])
def test_codes_checks_load_two_to_four_us_after_stop(at, failed):
    columns, marks = codes_case()
    columns["iload"] += pulse(columns["time"], marks["es"] + at, marks["es"] + at + 0.1 * US, -3 * UA)
    figures = measure.codes_figures(Waveform(columns))
    assert figures["check_off_after_stop"] == failed
    assert figures["function_errors"] == failed


def whole_pulse_charge(level, n_stim, overshoot=0.06, tau=0.4 * US, ramp=10 * NS):
    """Charge of stim_case's pulse against level times the STIM length.

    The current starts 5 ns after the entry edge and stops 20 ns after the stop edge, so the
    pulse runs 15 ns longer than its clocks, plus the overshoot and half of each ramp's excess.
    """
    length = n_stim * PERIOD + 15 * NS
    return level * (overshoot * ramp / 2 + 15 * NS
                    + overshoot * tau * (1 - math.exp(-(length - ramp) / tau)))


@pytest.mark.parametrize("code", [1, 4, 7])
def test_pulse_charge_counts_to_three_us_after_stop(code):
    columns, marks = codes_case(code)
    time, es = columns["time"], marks["es"]
    level = code * 51 * UA
    # 2 pC 2 us after stop is counted, 3 pC from 3.2 us is not
    columns["iterm"] = (columns["iterm"] + rectangle(time, es + 2 * US, es + 2.1 * US, 20 * UA)
                        + rectangle(time, es + 3.2 * US, es + 3.3 * US, 30 * UA))
    figures = measure.codes_figures(Waveform(columns))
    expected = whole_pulse_charge(level, 20) + 2e-12
    assert figures["pulse_charge_pc"] == pytest.approx(expected * 1e12, abs=0.02)
    assert figures["pulse_charge_pct"] == pytest.approx(100 * expected / (level * 20 * US), rel=0.01)


def test_pulse_charge_short_pulse_reads_negative():
    columns, marks = codes_case(4)
    time, es = columns["time"], marks["es"]
    # the current stops 100 ns before the stop edge instead of 20 ns after it
    columns["iterm"] = np.where(time > es - 0.1 * US, 0.0, columns["iterm"])
    figures = measure.codes_figures(Waveform(columns))
    expected = whole_pulse_charge(204 * UA, 20) - 204 * UA * 125 * NS
    assert expected < 0
    # the cut falls between samples, which blurs it by about a nanosecond
    assert figures["pulse_charge_pc"] == pytest.approx(expected * 1e12, abs=0.5)


def test_pulse_charge_needs_three_us_after_stop():
    columns, _ = codes_case(end_after_stop=2.5 * US)
    with pytest.raises(MeasureError, match="does not cover the whole pulse window"):
        measure.codes_figures(Waveform(columns))


def test_codes_needs_four_us_after_stop():
    columns, _ = codes_case(end_after_stop=3.5 * US)
    with pytest.raises(MeasureError, match="does not cover the off after stop window"):
        measure.codes_figures(Waveform(columns))


# Static linearity

def linearity_case(units, leakage=0.5 * UA, dwell=10 * US):
    """Code steps 0 to 7 with one current per code and a glitch mid-way in each window."""
    currents = leakage + np.concatenate(([0.0], np.cumsum(units)))
    points_code, points_current = [(0.0, 0.0)], [(0.0, currents[0])]
    for code in range(1, 8):
        at = code * dwell
        points_code += level_step(at, code - 1, code)
        points_current += level_step(at + 20 * NS, currents[code - 1], currents[code], 0.5 * US)
    breakpoints = [t for t, _ in points_code + points_current]
    time = step_grid(8 * dwell, np.array(breakpoints), fine=40 * NS, coarse=90 * NS)
    code = pwl(time, points_code)
    iout = pwl(time, points_current)
    for index in range(8):
        iout += pulse(time, index * dwell + 5.5 * US, index * dwell + 6.5 * US, 20 * UA)
    return {"time": time, "iout": iout, "code": code}


def test_linearity_one_unit_error():
    units = np.full(7, 50 * UA)
    units[3] *= 1.1
    figures = measure.linearity_figures(Waveform(linearity_case(units)))
    assert figures["lsb_ua"] == pytest.approx(355 / 7, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(3 / 71, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(6 / 71, abs=1e-6)
    assert figures["i0_ua"] == pytest.approx(0.5, abs=1e-6)
    assert figures["i4_ua"] == pytest.approx(205.5, abs=1e-6)
    assert figures["i7_ua"] == pytest.approx(355.5, abs=1e-6)


@pytest.mark.parametrize("unit", [0, 6])
def test_linearity_worst_code_first_and_last(unit):
    units = np.full(7, 50 * UA)
    units[unit] *= 1.2
    figures = measure.linearity_figures(Waveform(linearity_case(units)))
    assert figures["inl_lsb"] == pytest.approx(1.2 / 7.2, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(1.2 / 7.2, abs=1e-6)


def test_linearity_missing_code():
    columns = linearity_case(np.full(7, 50 * UA))
    columns["code"] = np.where(np.rint(columns["code"]) == 5, 4.0, columns["code"])
    with pytest.raises(MeasureError, match="once, in order"):
        measure.linearity_figures(Waveform(columns))


def test_linearity_falling_output():
    columns = linearity_case(np.full(7, -5 * UA), leakage=50 * UA)
    with pytest.raises(MeasureError, match="non-positive LSB"):
        measure.linearity_figures(Waveform(columns))


# Output compliance

def compliance_case(slope=0.0, low=0.0, high=0.0, vdda=3.0, first=-0.1, last=3.0):
    """Swept output with a linear slope, a droop near 0 V and a droop near VDDA - 0.7 V."""
    vmax = vdda - 0.7
    steps = np.resize([1.7e-3, 2.3e-3], int((last - first) / 2e-3) + 2)
    vout = np.concatenate(([first], first + np.cumsum(steps)))
    vout = vout[vout <= last]
    time = 1 * US + np.arange(vout.size) * 50 * NS
    shape = lambda v: 1 + slope * (v - 0.5) - low * np.exp(-v / 0.03) - high * np.exp((v - vmax) / 0.05)
    columns = {
        "time": np.concatenate(([0.0], time)),
        "vout": np.concatenate(([first], vout)),
        "iout": 350 * UA * shape(np.concatenate(([first], vout))),
        "vdda": np.full(vout.size + 1, vdda),
        "ramp": np.concatenate(([0.0], np.ones(vout.size))),
    }
    return columns, shape, vmax


def test_compliance_linear_droop():
    columns, _, _ = compliance_case(slope=0.004)
    figures = measure.compliance_figures(Waveform(columns))
    assert figures["droop_pct"] == pytest.approx(0.72, abs=1e-4)
    assert figures["i_ref_ua"] == pytest.approx(350.0, abs=1e-6)
    assert figures["vmax_v"] == pytest.approx(2.3, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.03, 0.01), (0.01, 0.03)])
def test_compliance_worst_end(low, high):
    columns, shape, vmax = compliance_case(low=low, high=high)
    worst = max(abs(shape(0.0) - shape(0.5)), abs(shape(vmax) - shape(0.5))) / shape(0.5)
    figures = measure.compliance_figures(Waveform(columns))
    assert figures["droop_pct"] == pytest.approx(100 * worst, abs=2e-3)


@pytest.mark.parametrize("changes", [{"first": 0.1}, {"last": 2.2}])
def test_compliance_sweep_not_covered(changes):
    columns, _, _ = compliance_case(**changes)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.compliance_figures(Waveform(columns))


# Guards

def guard_case(trip_delay=4.2 * US, force_back=None, end=40 * US, collapse=False):
    """A clock that stops (or loses its supply) and a guard output that forces the DAC off.

    The clock runs 20 edges, or 23 with vddd falling from 1.8 V at 20 us to 0 V at 22 us,
    where the edge at 20.3 us is the last to reach 0.9 V.
    """
    clock_count = 23 if collapse else 20
    last = edge_time(20 if collapse else 19)
    trip = last + (trip_delay or 10 * US)
    force = [(0.0, 0.0)] + level_step(10 * US, 0.0, 3.3) + level_step(11 * US, 3.3, 0.0)
    if trip_delay is not None:
        force += level_step(trip - 5 * NS, 0.0, 3.3)
        if force_back is not None:
            force += level_step(trip + force_back, 3.3, 0.0)
    load = [(0.0, 350 * UA), (trip + 0.3 * US, 350 * UA), (trip + 0.4 * US, 0.2 * UA)]
    clock = clock_points(clock_count)
    supply = [(0.0, 1.8), (20 * US, 1.8), (22 * US, 0.0)] if collapse else [(0.0, 1.8)]
    breakpoints = [t for t, _ in force + load + clock + supply]
    time = step_grid(end, np.array(breakpoints))
    vddd = pwl(time, supply + [(end, supply[-1][1])])
    columns = {
        "time": time,
        "clk": pwl(time, clock) * vddd / 1.8,
        "vddd": vddd,
        "iload": pwl(time, load) + pulse(time, trip + 5 * US, trip + 5.1 * US, -0.9 * UA),
        "force": pwl(time, force),
        "vdda": np.full_like(time, 3.3),
    }
    return columns, last


def test_guard_trip_and_load():
    columns, _ = guard_case()
    figures = measure.guard_figures(Waveform(columns))
    assert figures["trip_us"] == pytest.approx(4.2, abs=1e-4)
    assert figures["load_after_trip_ua"] == pytest.approx(0.7, abs=1e-6)
    assert figures["errors"] == 0


def test_guard_supply_uses_fixed_clock_threshold():
    columns, _ = guard_case(collapse=True)
    figures = measure.guard_figures(Waveform(columns))
    assert figures["trip_us"] == pytest.approx(4.2, abs=2e-3)


def test_guard_never_trips():
    columns, _ = guard_case(trip_delay=None)
    figures = measure.guard_figures(Waveform(columns))
    assert (figures["check_tripped"], figures["check_stays_safe"], figures["errors"]) == (1, 1, 2)
    assert "trip_us" not in figures


def test_guard_releases_after_trip():
    columns, _ = guard_case(force_back=3 * US)
    figures = measure.guard_figures(Waveform(columns))
    assert (figures["check_tripped"], figures["check_stays_safe"], figures["errors"]) == (0, 1, 1)


def test_guard_needs_clock_and_time_after_it():
    columns, _ = guard_case()
    short = {name: values[columns["time"] < 27 * US] for name, values in columns.items()}
    with pytest.raises(MeasureError, match="10 us are needed"):
        measure.guard_figures(Waveform(short))
    columns["clk"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="no rising clock edge"):
        measure.guard_figures(Waveform(columns))


@pytest.mark.parametrize("force_glitch, load, expected", [
    (False, 0.4, (0, 0)),
    (True, 0.4, (5, 1)),
    (False, -1.3, (0, 1)),
])
def test_powerup(force_glitch, load, expected):
    time = np.arange(200) * 0.1 * US
    vdda = np.minimum(3.3 * time / (10 * US), 3.3)
    force = np.where(time < 4 * US, 0.0, vdda)
    if force_glitch:
        force[60:65] = 0.2
    iload = np.zeros_like(time)
    iload[120] = load * UA
    columns = {"time": time, "vdda": vdda, "vddd": vdda * 1.8 / 3.3, "iload": iload, "force": force}
    figures = measure.powerup_figures(Waveform(columns))
    assert figures["powerup_load_max_ua"] == pytest.approx(abs(load), abs=1e-9)
    assert (figures["powerup_force_errors"], figures["errors"]) == expected


# Charge balance

def balance_case(level=350 * UA, tau=1.02 * 5e3 * 100e-9, gap=(-0.7 * UA, 0.4 * UA), end_after_short=0.5 * US):
    """A 20-clock pulse into a series capacitor, then a short that discharges it with time constant tau.

    A turn-off tail of 20 uA lies within 1 us of stop, inside the stim charge and outside the gap
    window, and the gap holds two 1 us pulses of gap current.
    """
    start_edge, n_stim = 6, 20
    e0 = edge_time(start_edge)
    e17 = edge_time(start_edge + 17)
    es = edge_time(start_edge + 17 + n_stim)
    short_start = edge_time(start_edge + 27 + n_stim)
    short_end = edge_time(start_edge + 27 + n_stim + 100)
    end = short_end + end_after_short
    on, off, ramp = e17 + 5 * NS, es + 20 * NS, 10 * NS
    tail = (es + 0.5 * US, es + 0.8 * US)
    pulses = [(es + 3 * US, es + 4 * US, gap[0]), (es + 6 * US, es + 7 * US, gap[1])]

    clock = clock_points(int(end / PERIOD) + 1)
    start = [(0.0, 0.0), (e0 - PERIOD / 2, 0.0), (e0 - PERIOD / 2 + EDGE, 1.8)]
    stop = [(0.0, 0.0), (es - PERIOD / 2, 0.0), (es - PERIOD / 2 + EDGE, 1.8),
            (es + 2 * US, 1.8), (es + 2 * US + EDGE, 0.0)]
    breakpoints = [t for t, _ in clock + start + stop] + [on, on + ramp, off, off + ramp, short_start]
    breakpoints += rectangle_points(*tail)
    breakpoints += [t for first, last, _ in pulses for t in rectangle_points(first, last)]
    time = step_grid(end, np.array(breakpoints), fine=20 * NS, coarse=30 * NS)

    iterm = np.interp(time, [on, on + ramp, off, off + ramp], [0.0, level, level, 0.0])
    iterm += rectangle(time, *tail, 20 * UA)
    for first, last, height in pulses:
        iterm += rectangle(time, first, last, height)
    held = level * (off - on) + 20 * UA * 0.3 * US + (gap[0] + gap[1]) * 1 * US
    iterm += np.where(time >= short_start, -held / tau * np.exp(-(time - short_start) / tau), 0.0)

    columns = {
        "time": time,
        "iterm": iterm,
        "clk": pwl(time, clock),
        "start": pwl(time, start),
        "stop": pwl(time, stop),
        "vddd": np.full_like(time, 1.8),
    }
    stim_charge = level * (off - on) + 20 * UA * 0.3 * US
    residual = held * math.exp(-(short_end - short_start) / tau) / stim_charge
    return columns, {"stim_charge": stim_charge, "residual": residual}


def test_balance_residual_against_ideal_short():
    columns, known = balance_case()
    figures = measure.balance_figures(Waveform(columns))
    ideal = 100 * math.exp(-100 * US / (5e3 * 100e-9))
    assert figures["stim_charge_nc"] == pytest.approx(known["stim_charge"] * 1e9, abs=1e-5)
    assert figures["short_us"] == pytest.approx(100.0, abs=1e-6)
    assert figures["ideal_residual_pct"] == pytest.approx(ideal, abs=1e-9)
    assert figures["residual_pct"] == pytest.approx(100 * known["residual"], abs=2e-3)
    assert figures["residual_error_pp"] == pytest.approx(100 * known["residual"] - ideal, abs=2e-3)
    assert figures["residual_error_pp"] == pytest.approx(0.32, abs=0.01)


def test_balance_fast_short_reads_below_ideal():
    columns, known = balance_case(tau=0.9 * 5e3 * 100e-9)
    figures = measure.balance_figures(Waveform(columns))
    assert figures["residual_error_pp"] == pytest.approx(100 * known["residual"] - 81.873075, abs=2e-3)
    assert figures["residual_error_pp"] < -1.5


@pytest.mark.parametrize("gap, expected", [
    ((-0.7 * UA, 0.4 * UA), 0.7),
    ((0.4 * UA, -0.7 * UA), 0.7),
    ((0.9 * UA, -0.2 * UA), 0.9),
])
def test_balance_gap_current_takes_largest_magnitude(gap, expected):
    columns, _ = balance_case(gap=gap)
    figures = measure.balance_figures(Waveform(columns))
    assert figures["gap_terminal_ua"] == pytest.approx(expected, abs=1e-6)


def test_balance_needs_the_whole_short(tmp_path):
    columns, _ = balance_case(end_after_short=-2 * US)
    with pytest.raises(MeasureError, match="does not cover the run to the end of the short"):
        measure.balance_figures(Waveform(columns))

    columns, _ = balance_case()
    del columns["iterm"]
    path = write_wrdata(tmp_path / "balance.dat", columns)
    with pytest.raises(MeasureError, match="missing column iterm"):
        measure.measure_bench("balance", path)


# Command line

def run_post(*args, env=None):
    return subprocess.run([sys.executable, str(TOOLS / "bench_post.py"), *args],
                          capture_output=True, text=True, env=env, timeout=60)


def test_bench_post_prints_figures(tmp_path):
    columns, _ = stim_case()
    write_wrdata(tmp_path / "stim.dat", columns)
    result = run_post("stim", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["fs_error_pct"]) == pytest.approx(2.0, abs=1e-3)
    assert figures["function_errors"] == "0"


def test_bench_post_fails_on_bad_data(tmp_path):
    result = run_post("compliance", "--dir", str(tmp_path))
    assert result.returncode != 0 and "cannot read" in result.stderr and not result.stdout

    columns, _, _ = compliance_case()
    path = write_wrdata(tmp_path / "compliance.dat", columns)
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:20] + "x" + lines[40][21:]
    path.write_text("\n".join(lines) + "\n")
    result = run_post("compliance", "--dir", str(tmp_path))
    assert result.returncode != 0 and "line 41" in result.stderr and not result.stdout
