"""Liberty writer: units, attribute names, header thresholds, the ramp, and each edge in its place
(architecture 5.10)."""

import re
from pathlib import Path

import numpy as np
import pytest

from yocin import cells, kit, liberty, pincap, session, timing
from yocin.waveform import Edge, Thresholds

from common import near, DATA, LOG, INV, step




CORNER = "tt_025C_1v80"
AREA = 3.7536
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")


def test_to_unit():
    assert liberty.to_unit(2.2e-15, 1e-12) == near(0.0022, rel=1e-12)   # fF in pF, not 2.2 or 2.2e-6
    assert liberty.to_unit(1.5e-9, 1e-9) == near(1.5, rel=1e-12)


def attr(text, name):
    """The number of `name : x;` in the text (exactly one such line)."""
    found = re.findall(rf"^\s*{name} : ([-\d.e+]+);", text, re.M)
    assert len(found) == 1, name
    return float(found[0])


def pair(text, name):
    found = re.findall(rf"^\s*{name} \(([-\d.e+]+), ([-\d.e+]+)\);", text, re.M)
    assert len(found) == 1, name
    return tuple(float(x) for x in found[0])


def values(text, table):
    """Rows of the values of the one `table (...)` group in the text."""
    m = re.search(rf"{table} \(\"\w+\"\) \{{.*?values \((.*?)\);", text, re.S)
    assert m, table
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', m.group(1))]


def from_log():
    """Liberty of inv_1 built from the fixture log, as jobs.models_from builds it."""
    k = kit.load_kit()
    h = k.header()
    corner = kit.corner(CORNER)
    cell = cells.get_cell(INV)
    th = Thresholds.from_header(h)
    steps = session.build_steps(cell, th, corner.vdd, h.default_max_transition * h.time_scale,
                                nldm_points=2, cap_points=2)
    by_id, nom = session.parse(LOG.read_text(), steps, INV)
    frac = {e: Edge(e, th, corner.vdd).frac for e in ("rise", "fall")}
    caps = pincap.build(cell, steps, by_id, frac, corner.vdd)
    groups = timing.build(cell, steps, by_id, corner.vdd)
    text = liberty.render(cell, corner, h, AREA, k.supplies, caps, groups, nom["cmax"], "test")
    return text, h, by_id, steps


def test_render_from_session_log():
    text, h, by_id, steps = from_log()
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "related_pin", "timing_sense",
                 "timing_type", "cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_capacitance_range", "fall_capacitance_range", "pg_pin", "normalized_driver_waveform"):
        assert re.search(rf"^\s*{name} [:(]", text, re.M), name
    for name in THRESHOLDS:
        assert attr(text, name) == getattr(h, name), name
    assert re.search(r'normalized_driver_waveform \("\w+"\) \{\s*driver_waveform_name : "ramp";', text)
    assert h.driver_waveform_name == "ramp"
    assert 'timing_sense : "negative_unate";' in text and 'related_pin : "A";' in text
    # by hand from the log: rise_capacitance = q_sw of A rising at the nominal point / (0.6 x 1.8 V), in pF
    rec = lambda **kw: by_id[step(steps, **kw).id]   # noqa: E731
    rise, fall = attr(text, "rise_capacitance"), attr(text, "fall_capacitance")
    assert rise == near(rec(block=1, edge="rise", kind="nominal")["q_sw"] / 1.08 / 1e-12, rel=1e-6)
    assert fall == near(-rec(block=1, edge="fall", kind="nominal")["q_sw"] / 1.08 / 1e-12, rel=1e-6)
    assert attr(text, "capacitance") == near((rise + fall) / 2, rel=1e-6)
    assert attr(text, "max_capacitance") == near(0.141589, rel=1e-6)
    # negative unate: cell_fall comes from A rising, cell_rise from A falling, in ns
    d = lambda r: (r["t_out"] - r["t_in"]) * 1e9   # noqa: E731
    assert values(text, "cell_fall")[0][0] == near(d(rec(block=3, edge="rise", i=0, j=0)), rel=1e-6)
    assert values(text, "cell_rise")[0][0] == near(d(rec(block=3, edge="fall", i=0, j=0)), rel=1e-6)
    last = rec(block=3, edge="fall", i=1, j=1)
    assert values(text, "rise_transition")[1][1] == near((last["o_b"] - last["o_a"]) * 1e9, rel=1e-6)


def test_render_driver_waveform_is_the_ramp():
    text, _, _, _ = from_log()
    m = re.search(r"normalized_driver_waveform .*?index_1 \(\"([^\"]*)\"\)", text, re.S)
    slews = [float(x) for x in m.group(1).split(",")]
    assert slews == near([0.01, 1.5])
    assert values(text, "normalized_driver_waveform") == near([[0, s / 1.2, s / 0.6] for s in slews],
                                                                       rel=1e-6)


def synthetic_caps():
    """rise != fall in every figure, so a swapped edge shows."""
    return {"A": {"rise": {"liberty": dict(mean=2.0e-15, range=(1.8e-15, 2.5e-15))},
                  "fall": {"liberty": dict(mean=1.0e-15, range=(0.9e-15, 1.2e-15))}}}


def synthetic_groups():
    slews, loads = [10e-12, 1.5e-9], [0.5e-15, 100e-15]
    tab = lambda k: dict(slews=slews, loads=loads, delay=[[k * 1e-12, k * 2e-12], [k * 3e-12, k * 4e-12]],  # noqa: E731
                         transition=[[k * 5e-12, k * 6e-12], [k * 7e-12, k * 8e-12]])
    return [dict(related_pin="A", output="Y", timing_sense="negative_unate", timing_type="combinational",
                 tables={"rise": tab(1), "fall": tab(10)}, states={})]


def test_render_each_edge_in_its_place():
    k = kit.load_kit()
    text = liberty.render(cells.get_cell(INV), kit.corner(CORNER), k.header(), AREA, k.supplies,
                          synthetic_caps(), synthetic_groups(), 0.1e-12, "test")
    assert attr(text, "rise_capacitance") == near(0.002)
    assert attr(text, "fall_capacitance") == near(0.001)
    assert attr(text, "capacitance") == near(0.0015)
    assert pair(text, "rise_capacitance_range") == near((0.0018, 0.0025))
    assert pair(text, "fall_capacitance_range") == near((0.0009, 0.0012))
    assert values(text, "cell_rise") == near([[0.001, 0.002], [0.003, 0.004]])
    assert values(text, "cell_fall") == near([[0.01, 0.02], [0.03, 0.04]])
    assert values(text, "rise_transition") == near([[0.005, 0.006], [0.007, 0.008]])
    assert values(text, "fall_transition") == near([[0.05, 0.06], [0.07, 0.08]])
    assert attr(text, "max_capacitance") == near(0.1)
    assert attr(text, "area") == near(AREA)
