"""Known-answer tests of the figures in model/records.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import hoist_model as model  # noqa: E402
import records  # noqa: E402
from records import RecordError  # noqa: E402

UA = 1e-6


def flat_corner(unit=50.5 * UA, sigma=0.0):
    """A corner whose units all carry the same current, 1% above 35 times 10 uA at 50.5 uA."""
    lines = {code: {"iarr": code * unit} for code in range(model.UNITS + 1)}
    return model.Corner(name="flat", reference=10 * UA, lines=lines, restoring={}, units={}, held={},
                        mismatch={"sigma_unit": sigma, "sigma_md": sigma, "sigma_pair": sigma})


# Shares, percentiles and worst values

def test_share_within_counts_the_bound_itself():
    assert records.share_within([-3.0, 1.0, 2.0, -2.0, 6.0], 2.0) == pytest.approx(0.6)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 2.0]], ["a", "b"], None])
def test_share_within_fails_on_garbled_values(values):
    with pytest.raises(RecordError):
        records.share_within(values, 2.0)


@pytest.mark.parametrize("bound", [0.0, -1.0, np.nan])
def test_share_within_fails_on_a_bound_that_is_not_positive(bound):
    with pytest.raises(RecordError):
        records.share_within([1.0, 2.0], bound)


def test_percentiles_known_answer():
    levels = records.percentiles(np.arange(1001) / 10, (50, 99, 99.9))
    assert levels == pytest.approx({50: 50.0, 99: 99.0, 99.9: 99.9})


def test_percentiles_fail_on_a_level_past_100_or_missing_values():
    with pytest.raises(RecordError):
        records.percentiles([1.0, 2.0], (50, 101))
    with pytest.raises(RecordError):
        records.percentiles([], (50,))


def test_worst_keeps_its_sign():
    assert records.worst([0.5, -3.0, 2.9]) == -3.0


# Summaries

def test_full_scale_summary_known_answer():
    summary = records.full_scale_summary([-6.0, -1.0, 0.0, 1.0, 3.0, 5.5])
    assert summary["mean"] == pytest.approx(2.5 / 6)
    assert summary["within_5"] == pytest.approx(4 / 6)
    assert summary["within_2"] == pytest.approx(3 / 6)
    assert summary["worst"] == -6.0
    assert summary["sigma"] == pytest.approx(np.std([-6.0, -1.0, 0.0, 1.0, 3.0, 5.5], ddof=1))


def test_full_scale_summary_needs_two_finite_draws():
    with pytest.raises(RecordError):
        records.full_scale_summary([1.0])
    with pytest.raises(RecordError):
        records.full_scale_summary([1.0, np.inf])


def test_linearity_summary_known_answer():
    summary = records.linearity_summary(np.linspace(0, 0.4, 401), "INL")
    assert summary["p50"] == pytest.approx(0.2)
    assert summary["worst"] == pytest.approx(0.4)
    assert summary["within"] == pytest.approx(301 / 401)


def test_linearity_summary_fails_on_signed_values():
    with pytest.raises(RecordError):
        records.linearity_summary([0.1, -0.2], "DNL")


def test_mismatch_record_without_mismatch_is_the_systematic_error():
    record = records.mismatch_record(flat_corner())
    assert record["systematic"] == pytest.approx(1.0)
    assert record["full_scale"]["mean"] == pytest.approx(1.0)
    assert record["full_scale"]["sigma"] == pytest.approx(0.0, abs=1e-9)
    assert record["full_scale"]["within_2"] == 1.0
    assert record["inl"]["worst"] == pytest.approx(0.0, abs=1e-9)
    assert record["dnl"]["within"] == 1.0


def test_mismatch_record_spread_follows_md():
    # MD alone at 1% one sigma sets the full scale's sigma, near 1% of the 101% mean
    corner = flat_corner()
    corner.mismatch = {"sigma_unit": 0.0, "sigma_md": 0.01, "sigma_pair": 0.0}
    record = records.mismatch_record(corner)
    assert record["full_scale"]["sigma"] == pytest.approx(1.01, rel=0.05)


# DC runs

def test_sweep_error_against_each_reference():
    assert records.sweep_error_pct([-353.5 * UA], 10 * UA) == pytest.approx([1.0])
    errors = records.sweep_error_pct([353.5 * UA, 350 * UA], [10.1 * UA, 10 * UA])
    assert errors == pytest.approx([0.0, 0.0], abs=1e-9)


@pytest.mark.parametrize("currents, reference", [
    ([0.0], 10 * UA), ([np.nan], 10 * UA), ([350 * UA], 0.0), ([350 * UA, 351 * UA], [10 * UA, 10 * UA, 10 * UA]),
])
def test_sweep_error_fails_on_missing_current_or_reference(currents, reference):
    with pytest.raises(RecordError):
        records.sweep_error_pct(currents, reference)


def test_read_sweep_known_answer_and_wrong_points(tmp_path):
    path = tmp_path / "vdda.dat"
    path.write_text("v-sweep i(viarr) i(vmref)\n3.0 -3.535e-4 1.01e-5\n3.3 -3.535e-4 1.0e-5\n")
    assert records.read_sweep(path, np.array([3.0, 3.3])) == pytest.approx([0.0, 1.0], abs=1e-9)
    with pytest.raises(RecordError):
        records.read_sweep(path, np.array([3.0, 3.3, 3.6]))


def test_read_sweep_fails_on_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "temp.dat"
    path.write_text("temp-sweep i(viarr)\n-20 -3.5e-4\n0 -3.5e-4\n")
    with pytest.raises(RecordError):
        records.read_sweep(path, np.array([-20.0, 0.0]))
    path.write_text("temp-sweep i(viarr) i(vmref)\n-20 -3.5e-4 oops\n0 -3.5e-4 1e-5\n")
    with pytest.raises(RecordError):
        records.read_sweep(path, np.array([-20.0, 0.0]))
    with pytest.raises(RecordError):
        records.read_sweep(tmp_path / "none.dat", np.array([-20.0, 0.0]))


def test_rail_follows_vdda():
    text = records.rail_on_vdda()
    assert "Vrail rail vdda dc 0" in text
    assert "{vdd}" not in text


# Inputs

HEADER = """* slow
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.temp -20
.param vdd=3.0
.param vddd=1.62
"""


def test_corner_conditions_known_answer():
    assert records.corner_conditions(HEADER) == {"process": "ss", "vdda": 3.0, "vddd": 1.62, "temp": -20.0}


def test_corner_conditions_fail_without_a_temperature():
    with pytest.raises(RecordError):
        records.corner_conditions(HEADER.replace(".temp -20\n", ""))


def test_missing_parameters_ask_for_make_model(tmp_path, capsys):
    with pytest.raises(RecordError, match="make model"):
        records.corner_inputs(tmp_path)
    assert records.main([str(tmp_path)]) == 1
    assert "run make model first" in capsys.readouterr().err


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"name": "tt", "reference": 1e-05')
    with pytest.raises(RecordError):
        records.load_corner(path)
    path.write_text('{"name": "tt", "reference": 1e-05}')
    with pytest.raises(RecordError):
        records.load_corner(path)
