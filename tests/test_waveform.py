"""Input edges: windows in crossing order, the slew fraction, output edges and the ramp (architecture 5.5)."""

import numpy as np
import pytest

from yocin.waveform import Edge, Thresholds, driver_waveform

from common import near




VDD = 1.8
TH = Thresholds(20, 80, 20, 80, 50, 50, 50, 50)
# rise and fall thresholds differ, so an edge reading the other edge's thresholds shows
SKEW = Thresholds(10, 90, 30, 70, 40, 60, 45, 55)


def test_rise_window_in_order():
    e = Edge("rise", TH, VDD)
    assert e.window == near((0.36, 1.44))
    assert (e.v0, e.v1) == (0.0, VDD)
    assert e.frac == near(0.6)


def test_fall_window_in_order():
    e = Edge("fall", TH, VDD)
    assert e.window == near((1.44, 0.36))
    assert (e.v0, e.v1) == (VDD, 0.0)
    assert e.frac == near(0.6)


def test_each_edge_reads_its_own_thresholds():
    r, f = Edge("rise", SKEW, VDD), Edge("fall", SKEW, VDD)
    assert r.frac == near(0.8) and f.frac == near(0.4)
    assert r.window == near((0.18, 1.62))
    assert f.window == near((1.26, 0.54))
    assert (r.v_threshold_in, f.v_threshold_in) == near((0.72, 1.08))
    assert (r.v_threshold_out, f.v_threshold_out) == near((0.81, 0.99))


@pytest.mark.parametrize("sense, rise_out, fall_out", [("positive_unate", "rise", "fall"),
                                                       ("negative_unate", "fall", "rise")])
def test_output_edge(sense, rise_out, fall_out):
    assert Edge("rise", TH, VDD).output_edge(sense) == rise_out
    assert Edge("fall", TH, VDD).output_edge(sense) == fall_out


def test_output_edge_non_unate_raises():
    with pytest.raises(ValueError, match="non_unate"):
        Edge("rise", TH, VDD).output_edge("non_unate")


def test_unknown_edge_raises():
    with pytest.raises(ValueError, match="neither rise nor fall"):
        Edge("rising", TH, VDD)


@pytest.mark.parametrize("edge, th", [("rise", Thresholds(80, 80, 20, 80, 50, 50, 50, 50)),    # equal
                                      ("rise", Thresholds(80, 20, 20, 80, 50, 50, 50, 50)),    # reversed
                                      ("fall", Thresholds(20, 80, 50, 50, 50, 50, 50, 50)),
                                      ("fall", Thresholds(20, 80, 80.1, 80, 50, 50, 50, 50)),
                                      ("rise", Thresholds(-0.1, 80, 20, 80, 50, 50, 50, 50)),  # below 0
                                      ("fall", Thresholds(20, 80, 20, 100.1, 50, 50, 50, 50))])  # above 100
def test_bad_thresholds_raise(edge, th):
    with pytest.raises(ValueError, match="slew thresholds"):
        Edge(edge, th, VDD)


def test_thresholds_just_inside_pass():
    assert Edge("rise", Thresholds(79.9, 80, 0, 100, 50, 50, 50, 50), VDD).frac == near(0.001)
    assert Edge("fall", Thresholds(79.9, 80, 0, 100, 50, 50, 50, 50), VDD).frac == near(1.0)


def test_driver_waveform_ramp():
    # 20/80: 60 ps of slew is a 100 ps full swing, half of it at the 50 % point
    rows = driver_waveform([60e-12, 1.5e-9], 0.6)
    assert rows[0] == near([0.0, 50e-12, 100e-12], rel=1e-12)
    assert rows[1] == near([0.0, 1.25e-9, 2.5e-9], rel=1e-12)
    assert Edge("rise", TH, VDD).full_swing(60e-12) == near(100e-12, rel=1e-12)
