"""Known-answer tests of the model bench's readers and figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as bench  # noqa: E402


def test_echoed_keys_rows_by_code():
    text = "Doing analysis\nstim 0 1.65 1.35\nstim 7 1.66 1.34\nsetup_on 0 1.7 1.3\n"
    assert bench.echoed(text, "stim", 2) == {0: [1.65, 1.35], 7: [1.66, 1.34]}


def test_echoed_fails_on_a_garbled_value():
    with pytest.raises(bench.BenchError):
        bench.echoed("stim 3 1.65 nonsense\n", "stim", 2)


def test_echoed_skips_rows_of_another_width():
    assert bench.echoed("stim 3 1.65\n", "stim", 2) == {}


def test_read_sweep_names_the_swept_column(tmp_path):
    path = tmp_path / "force.dat"
    path.write_text(" v-sweep i(vforce)\n 1.60 5e-06\n 1.62 -1e-06\n")
    columns = bench.read_sweep(path)
    assert np.allclose(columns["sweep"], [1.60, 1.62])
    assert np.allclose(columns["i(vforce)"], [5e-6, -1e-6])


@pytest.mark.parametrize("text", ["", " v-sweep i(vforce)\n", " v-sweep i(vforce)\n 1.6 5e-6 9\n 1.7 1e-6 9\n",
                                  " v-sweep i(vforce)\n 1.6 oops\n 1.7 1e-6\n"])
def test_read_sweep_fails_on_short_or_garbled_data(tmp_path, text):
    path = tmp_path / "force.dat"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_sweep(path)


def test_read_sweep_fails_on_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_sweep(tmp_path / "none.dat")


def landing_wave(dip, late_bump):
    time = bench.ENTRY + np.linspace(0, bench.AFTER, 3001)
    after = time - bench.ENTRY
    vbp = 1.65 + dip * np.exp(-after / 100e-9) + late_bump * np.exp(-((after - 1e-6) / 50e-9) ** 2)
    return {"time": time, "v(vbp)": vbp}


def test_landing_keeps_the_sign_of_the_largest_deviation():
    # the dip has decayed to 4.1 mV by 20 ns, the bump is 2 mV
    assert bench.landing_mv(landing_wave(-5e-3, 2e-3)) == pytest.approx(-5 * np.exp(-0.2), rel=1e-2)
    assert bench.landing_mv(landing_wave(-1e-3, 3e-3)) == pytest.approx(3.0, rel=1e-2)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert bench.worst([1.0, -3.0, 2.0]) == -3.0
    assert bench.worst([-3.0, 1.0, 4.0]) == 4.0
