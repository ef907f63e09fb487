"""Known-answer tests of the model's equations and of the entry figures that compare it."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import hoist_measure as measure  # noqa: E402
import hoist_model as model  # noqa: E402
from hoist_measure import MeasureError, Waveform  # noqa: E402

US = 1e-6
NS = 1e-9
UA = 1e-6
ENTRY = 1 * US
END = 3 * US


# Entry figures

def entry_wave(overshoot, tau, settled=350 * UA, terminal_extra=None):
    """Resistor current stepping to settled at ENTRY with a decaying overshoot (a fraction of it)."""
    time = np.concatenate([np.linspace(0, ENTRY, 50), ENTRY + np.geomspace(0.01 * NS, END - ENTRY, 4000)])
    after = np.clip(time - ENTRY, 0, None)
    resistor = np.where(time > ENTRY, settled * (1 + overshoot * np.exp(-after / tau)), 0.0)
    terminal = resistor.copy() if terminal_extra is None else resistor + terminal_extra(after) * (time > ENTRY)
    return Waveform({"time": time, "v(term)": resistor * 5e3, "i(vterm)": terminal})


def test_entry_overshoot_and_charge_known_answer():
    figures = measure.entry_figures(entry_wave(0.05, 40 * NS), ENTRY, END, 5e3)
    assert figures["overshoot_pct"] == pytest.approx(5.0, rel=1e-3)
    # terminal equals the resistor here: 5% of 350 uA over 40 ns is 0.7 pC
    assert figures["terminal_excess_pc"] == pytest.approx(0.7, rel=1e-2)
    assert figures["settled_ua"] == pytest.approx(350, rel=1e-6)


def test_entry_charge_takes_its_sign_from_a_late_start():
    # terminal current missing for 10 ns at 350 uA: -3.5 pC
    figures = measure.entry_figures(
        entry_wave(0.0, 40 * NS, terminal_extra=lambda after: -350 * UA * (after < 10 * NS)), ENTRY, END, 5e3)
    assert figures["terminal_excess_pc"] == pytest.approx(-3.5, rel=2e-2)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_entry_overshoot_is_the_peak_not_the_first_sample():
    small, large = entry_wave(0.02, 40 * NS), entry_wave(0.08, 40 * NS)
    assert measure.entry_figures(small, ENTRY, END, 5e3)["overshoot_pct"] < \
        measure.entry_figures(large, ENTRY, END, 5e3)["overshoot_pct"]


def test_entry_fails_without_its_columns_or_its_window():
    wave = entry_wave(0.05, 40 * NS)
    with pytest.raises(MeasureError):
        measure.entry_figures(Waveform({"time": wave.time, "v(term)": wave["v(term)"]}), ENTRY, END, 5e3)
    with pytest.raises(MeasureError):
        measure.entry_figures(wave, ENTRY, 2 * END, 5e3)


def test_entry_fails_with_no_settled_current():
    wave = entry_wave(0.05, 40 * NS, settled=0.0)
    with pytest.raises(MeasureError):
        measure.entry_figures(wave, ENTRY, END, 5e3)


# Static model

def test_inl_dnl_of_one_long_unit():
    currents = np.array([[50, 50, 50, 57, 50, 50, 50]]) * UA
    inl, dnl = model.inl_dnl(currents)
    lsb = 357 / 7
    assert dnl[0] == pytest.approx(57 / lsb - 1)
    # code 3 is the worst point: 150 uA against 3 LSB
    assert inl[0] == pytest.approx(abs(150 / lsb - 3))


def test_inl_dnl_of_equal_units_is_zero():
    inl, dnl = model.inl_dnl(np.full((2, 7), 50 * UA))
    assert np.allclose(inl, 0) and np.allclose(dnl, 0)


def test_full_scale_error_against_35_references():
    currents = np.full((1, 7), 51 * UA)
    assert model.full_scale_error_pct(currents, 10 * UA)[0] == pytest.approx(2.0)


def corner_for_draws(sigma_unit, sigma_md, sigma_pair):
    lines = {code: {"iarr": 50 * UA * code} for code in range(8)}
    return model.Corner(name="tt", reference=10 * UA, lines=lines, restoring={}, units={}, held={},
                        mismatch={"sigma_unit": sigma_unit, "sigma_md": sigma_md, "sigma_pair": sigma_pair})


def test_die_currents_spread_follows_each_sigma():
    spread = np.std(model.full_scale_error_pct(model.die_currents(corner_for_draws(0, 0.01, 0), 20000, 1),
                                               10 * UA))
    assert spread == pytest.approx(1.0, rel=0.05)
    units_only = model.full_scale_error_pct(model.die_currents(corner_for_draws(0.01, 0, 0), 20000, 1), 10 * UA)
    # seven independent units: the sum spreads by 1/sqrt(7)
    assert np.std(units_only) == pytest.approx(1 / np.sqrt(7), rel=0.05)


def test_die_currents_repeat_with_the_seed():
    corner = corner_for_draws(0.01, 0.01, 0.01)
    assert np.array_equal(model.die_currents(corner, 10, 3), model.die_currents(corner, 10, 3))


# Turn-on pieces

def test_line_response_decays_with_its_time_constant():
    capacitance, conductance = 10e-12, 100e-6
    offsets = np.linspace(-0.1, 0.1, 21)
    voltage = model.line_response(0.01, np.zeros(model.GRID.size - 1), capacitance, offsets, conductance * offsets)
    at = np.searchsorted(model.GRID, 100 * NS)
    assert voltage[at] == pytest.approx(0.01 * np.exp(-model.GRID[at] / 100e-9), rel=1e-2)


def test_line_response_takes_injected_charge():
    capacitance = 10e-12
    inflow = np.zeros(model.GRID.size - 1)
    inflow[10] = -100e-15
    voltage = model.line_response(0.0, inflow, capacitance, [-1, 1], [0, 0])
    assert voltage[-1] == pytest.approx(-10e-3)


def test_output_response_is_the_load_rc():
    current = np.full(model.GRID.size, 100 * UA)
    voltage, terminal = model.output_response(current, "rc", 0.0)
    tau = model.LOAD_R * model.LOAD_C
    at = np.searchsorted(model.GRID, tau)
    assert voltage[at] == pytest.approx(0.5 * (1 - np.exp(-model.GRID[at] / tau)), rel=1e-2)
    assert np.allclose(terminal, current)


def test_unit_current_is_bilinear_in_its_table():
    units = {"p_offsets": [-0.01, 0.01], "c_offsets": [0.0, 0.1],
             "unit_current": [[60 * UA, 50 * UA], [40 * UA, 30 * UA]]}
    corner = model.Corner(name="tt", reference=10 * UA, lines={}, restoring={}, units=units, held={}, mismatch={})
    assert model.unit_current(corner, 0.0, 0.05) == pytest.approx(45 * UA)
    assert model.unit_current(corner, -0.01, 0.1) == pytest.approx(50 * UA)
    assert model.unit_current(corner, 0.01, 0.0) == pytest.approx(40 * UA)
