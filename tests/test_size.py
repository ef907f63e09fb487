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


def test_landing_is_the_one_sided_excursion():
    # vbp rises 3 mV above its final 2.0 V and never falls below it
    assert size.landing_mv(2.003, 2.0, 2.0) == pytest.approx(3.0)
    # falls 4 mV and never rises: the sign says which way it landed
    assert size.landing_mv(2.0, 1.996, 2.0) == pytest.approx(-4.0)
    # both ways, the larger wins and the smaller takes from it
    assert size.landing_mv(2.001, 1.995, 2.0) == pytest.approx(-4.0)
    assert size.landing_mv(2.005, 1.999, 2.0) == pytest.approx(4.0)


def test_zero_crossing_interpolates_in_either_order():
    # +6 mV at 3%, -2 mV at 1%: zero at 1.5%
    assert size.zero_crossing((0.03, 6.0), (0.01, -2.0)) == pytest.approx(0.015)
    assert size.zero_crossing((0.01, -2.0), (0.03, 6.0)) == pytest.approx(0.015)
    # outside the two points it extrapolates on the same line
    assert size.zero_crossing((0.01, 2.0), (0.02, 6.0)) == pytest.approx(0.005)


def test_zero_crossing_needs_a_slope():
    with pytest.raises(SystemExit, match="does not change"):
        size.zero_crossing((0.01, 3.0), (0.02, 3.0))


def test_centred_share_is_the_middle_of_the_extremes():
    assert size.centred([0.018, 0.016, 0.021]) == pytest.approx(0.0185)
    assert size.centred([0.021, 0.018, 0.016]) == pytest.approx(0.0185)


def test_pre_bias_share_keeps_its_length_and_scales_width():
    sizes = {"md_w": 20.0, "mdc_w": 10.0, "m1_l": 2.0, "m2_l": 1.0}
    share = size.pre_bias_share(sizes, 0.02)
    # 2% of MD's three 20 um fingers at twice the length is 2.4 um at 4 um, W/L 2% of MD's
    assert share["share_w"] == pytest.approx(2.4)
    assert share["share_l"] == pytest.approx(4.0)
    assert (share["share_w"] / share["share_l"]) / (size.MD_FINGERS * 20.0 / 2.0) == pytest.approx(0.02)
    assert share["share_c_w"] == pytest.approx(0.42)
    assert share["share_c_l"] == pytest.approx(1.0)
    # twice the share is twice the width, not twice the length
    assert size.pre_bias_share(sizes, 0.04)["share_w"] == pytest.approx(4.8)


def test_pre_bias_share_below_the_minimum_width_fails():
    sizes = {"md_w": 20.0, "mdc_w": 10.0, "m1_l": 2.0, "m2_l": 1.0}
    with pytest.raises(SystemExit, match="minimum"):
        size.pre_bias_share(sizes, 0.003)


# share redrawn in an extracted core
EXTRACTED_CORE = """* core, extracted
.subckt hoist_core vdda vbp
X1 vdda vbp a vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.986 pd=7.38 as=0.986 ps=7.38 w=3.4 l=4
X2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.986 pd=7.38 as=0 ps=0 w=3.4 l=4
X3 vdda vbp b vdda sky130_fd_pr__pfet_g5v0d10v5 ad=6.1915 pd=43.28 as=6.1915 ps=43.28 w=21.35 l=2
X4 b vbp c vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.99 pd=7.4 as=0.99 ps=7.4 w=3.4 l=1
C1 vbp vdda 1e-15
.ends hoist_core
"""


def test_redraw_share_scales_only_share_devices():
    text = size.redraw_share(EXTRACTED_CORE, {"share_w": 3.4, "share_l": 4.0}, {"share_w": 6.8})
    lines = text.splitlines()
    assert lines[2].endswith("ad=1.972 pd=14.18 as=1.972 ps=14.18 w=6.8 l=4")
    # an unconnected side keeps its zero area and perimeter
    assert lines[3].endswith("ad=1.972 pd=14.18 as=0 ps=0 w=6.8 l=4")
    # a unit finger and a device of the share's width at another length stay as drawn
    assert lines[4] == EXTRACTED_CORE.splitlines()[4]
    assert lines[5] == EXTRACTED_CORE.splitlines()[5]
    assert lines[6] == "C1 vbp vdda 1e-15"


def test_redraw_share_fails_without_share_devices():
    with pytest.raises(SystemExit):
        size.redraw_share(EXTRACTED_CORE, {"share_w": 2.5, "share_l": 4.0}, {"share_w": 5.0})


def test_committed_reads_params(tmp_path):
    path = tmp_path / "sizes.spice"
    path.write_text("* header\n.param m1_l = 2.0\n.param cbp_mf = 3\n")
    assert size.committed(path) == {"m1_l": 2.0, "cbp_mf": 3.0}
    assert size.committed(tmp_path / "none.spice") == {}
