"""Known-answer tests of the sizing arithmetic in tools/size.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import size  # noqa: E402

# square law, K' = 100 uA/V^2 for W/L = 1, threshold 0.8 V
K_PRIME = 100e-6
THRESHOLD = 0.8


def square_law_table(path, kind="pfet", corner="tt", lengths=(0.5, 1.0, 2.0)):
    rows = ["l_um,vgs,id,gm,gds,vth,vdsat,cgg"]
    for length in lengths:
        for vgs in np.arange(0.0, 3.31, 0.01):
            overdrive = max(vgs - THRESHOLD, 0.0)
            current = 0.5 * K_PRIME * (size.TABLE_WIDTH / length) * overdrive ** 2 + 1e-15
            rows.append(f"{length},{vgs:.3f},{current:.6e},0,0,{THRESHOLD},{overdrive:.3f},0")
    (path / f"{kind}_{corner}.csv").write_text("\n".join(rows) + "\n")


def test_density_follows_the_square_law(tmp_path):
    square_law_table(tmp_path)
    data = size.load("pfet", "tt", tmp_path)
    # 0.5 * 100u * (1/2) * 0.2^2 = 1 uA per um at L = 2
    assert size.density(data, 2.0, 0.2) == pytest.approx(1.0e-6, rel=0.01)
    # twice the overdrive gives four times the current, not two
    assert size.density(data, 2.0, 0.4) == pytest.approx(4.0e-6, rel=0.01)


def test_overdrive_is_the_inverse_of_density(tmp_path):
    square_law_table(tmp_path)
    data = size.load("pfet", "tt", tmp_path)
    assert size.overdrive_at(data, 1.0, 2.0e-6) == pytest.approx(0.2, abs=0.002)


def test_density_rejects_a_length_not_in_the_table(tmp_path):
    square_law_table(tmp_path)
    data = size.load("pfet", "tt", tmp_path)
    with pytest.raises(SystemExit, match="no rows"):
        size.density(data, 4.0, 0.2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing table"):
        size.load("pfet", "tt", tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "pfet_tt.csv").write_text("l_um,vgs\n1.0,abc\n")
    with pytest.raises(SystemExit, match="unreadable"):
        size.load("pfet", "tt", tmp_path)


def test_pre_bias_fraction_is_kick_times_gm_over_id():
    # 35 fC on 7 pF is 5 mV, at gm/ID of 8 /V that is a 4% wider diode
    assert size.pre_bias_fraction(35e-15, 7e-12, 8.0) == pytest.approx(0.04)
    # a larger capacitance needs a smaller share, not a larger one
    assert size.pre_bias_fraction(35e-15, 14e-12, 8.0) == pytest.approx(0.02)


def test_pre_bias_share_scales_width_and_keeps_the_minimum():
    sizes = {"md_w": 20.0, "mdc_w": 10.0, "m1_l": 2.0, "m2_l": 1.0}
    wide = size.pre_bias_share(sizes, 0.10)
    assert wide == {"share_w": 2.0, "share_l": 2.0, "share_c_w": 1.0, "share_c_l": 1.0}

    # 1% of 10 um is 0.1 um, under the 0.42 um minimum: both devices are
    # stretched by 4.2 in W and L, so W/L stays that of the share
    narrow = size.pre_bias_share(sizes, 0.01)
    assert narrow["share_c_w"] == pytest.approx(0.42)
    assert narrow["share_c_l"] == pytest.approx(4.2)
    assert narrow["share_w"] / narrow["share_l"] == pytest.approx(0.2 / 2.0)
