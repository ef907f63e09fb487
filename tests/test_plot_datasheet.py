"""Known-answer tests of the curves that the datasheet plots take from the runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plot_datasheet as plots  # noqa: E402
from hoist_measure import MeasureError, Waveform  # noqa: E402

US = 1e-6
UA = 1e-6


# INL and DNL by code

def test_transfer_errors_of_one_long_step():
    currents = np.array([0, 50, 100, 157, 200, 250, 300, 350]) * UA
    inl, dnl = plots.transfer_errors(currents)
    assert inl == pytest.approx([0, 0, 0, 0.14, 0, 0, 0, 0], abs=1e-12)
    assert dnl == pytest.approx([0, 0, 0.14, -0.14, 0, 0, 0], abs=1e-12)


def test_transfer_errors_are_endpoint_and_keep_their_sign():
    # a gain error alone is no INL, and a short step gives a negative DNL
    inl, _ = plots.transfer_errors(np.arange(8) * 52 * UA + 1 * UA)
    assert np.max(np.abs(inl)) == pytest.approx(0, abs=1e-12)
    _, dnl = plots.transfer_errors(np.array([0, 50, 90, 150, 200, 250, 300, 350]) * UA)
    assert dnl[1] == pytest.approx(-0.2)
    assert dnl[2] == pytest.approx(0.2)


@pytest.mark.parametrize("currents", [
    np.arange(7) * 50 * UA,
    np.array([0, 50, 100, np.nan, 200, 250, 300, 350]) * UA,
    np.arange(8)[::-1] * 50 * UA,
])
def test_transfer_errors_refuse_a_bad_set_of_currents(currents):
    with pytest.raises(MeasureError):
        plots.transfer_errors(currents)


def test_linearity_samples_are_taken_in_numeric_order(tmp_path):
    for sample in (10, 2, 1):
        folder = tmp_path / "spec" / "linearity" / f"slow_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "linearity.dat").write_text("time iout code\n")
    names = [path.parent.name for path in plots.linearity_files(tmp_path)]
    assert names == ["slow_sample_1", "slow_sample_2", "slow_sample_10"]


def test_garbled_linearity_file_fails(tmp_path):
    path = tmp_path / "linearity.dat"
    path.write_text(" time iout code\n 0 1e-6 0\n 1e-6 oops 0\n")
    with pytest.raises(MeasureError):
        plots.sample_currents(path)


# Turn-on

def entry_wave(entry=1.1 * US, level=1.75, terminal=400 * UA):
    time = np.linspace(0, 3.1 * US, 3101)
    on = time >= entry
    return Waveform({"time": time, "v(term)": np.where(on, level, 0.0), "i(vterm)": np.where(on, terminal, 0.0)})


def test_turn_on_curves_known_answer():
    curves = plots.turn_on_curves(entry_wave(), 1.1 * US, span=1.0 * US)
    assert curves["time_ns"][0] == pytest.approx(0)
    assert curves["time_ns"][-1] == pytest.approx(1000)
    # 1.75 V across 5 kOhm is 350 uA, and the terminal current is not divided by the load
    assert curves["resistor_ua"][-1] == pytest.approx(350)
    assert curves["terminal_ua"][-1] == pytest.approx(400)


def test_turn_on_curves_fail_without_the_terminal_or_past_the_data():
    wave = entry_wave()
    with pytest.raises(MeasureError):
        plots.turn_on_curves(Waveform({"time": wave.time, "v(term)": wave["v(term)"]}), 1.1 * US)
    with pytest.raises(MeasureError):
        plots.turn_on_curves(wave, 2.5 * US, span=1.0 * US)


# Compliance

def compliance_wave(slope_per_volt, ramp_starts=True):
    time = np.linspace(0, 50 * US, 5001)
    ramp = np.where(time >= 10 * US, 1.0, 0.0) if ramp_starts else np.zeros_like(time)
    vout = np.clip((time - 10 * US) / (40 * US), 0, None) * 2.35
    iout = 350 * UA * (1 + slope_per_volt * (vout - 0.5))
    return Waveform({"time": time, "vout": vout, "iout": iout, "vdda": np.full_like(time, 3.0), "ramp": ramp})


def test_compliance_curve_known_answer():
    curve = plots.compliance_curve(compliance_wave(-0.002))
    at_top = float(np.interp(2.3, curve["vout"], curve["deviation_pct"]))
    assert at_top == pytest.approx(-0.36, abs=1e-6)
    assert float(np.interp(0.5, curve["vout"], curve["deviation_pct"])) == pytest.approx(0, abs=1e-9)
    assert curve["droop_pct"] == pytest.approx(0.36, abs=1e-3)
    assert curve["vmax_v"] == pytest.approx(2.3)


def test_compliance_curve_keeps_the_sign_of_a_rise():
    curve = plots.compliance_curve(compliance_wave(+0.002))
    assert float(np.interp(2.3, curve["vout"], curve["deviation_pct"])) == pytest.approx(0.36, abs=1e-6)


def test_compliance_curve_fails_without_a_sweep():
    with pytest.raises(MeasureError):
        plots.compliance_curve(compliance_wave(-0.002, ramp_starts=False))


# Inputs

def test_missing_runs_fail_with_every_input_named(tmp_path, capsys):
    code = plots.main([str(tmp_path / "signoff"), str(tmp_path / "model"), "--out", str(tmp_path / "out")])
    message = capsys.readouterr().err
    assert code == 1
    assert "compliance.dat" in message and "linearity.dat" in message
    assert message.count("model_parameters.json") == 3
    assert message.count("entry.dat") == 9
    assert not (tmp_path / "out").exists()


def test_garbled_model_parameters_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"name": "tt", "lines": ')
    with pytest.raises(plots.PlotError):
        plots.load_corner(path)


# Running mean of the terminal current

def test_spread_refuses_one_value_or_a_gap():
    with pytest.raises(MeasureError):
        plots.spread([350 * UA])
    with pytest.raises(MeasureError):
        plots.spread([350 * UA, np.nan])
