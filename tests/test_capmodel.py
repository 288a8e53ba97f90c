"""Capacitance model tests."""

import json
import math

import numpy as np
import pytest

from yocin import YocinError, capmodel

from common import near




SLEWS = [10e-12, 30e-12, 100e-12]                 # s
LOADS = [0.5e-15, 2e-15, 8e-15, 40e-15]           # F
# corners all differ and the table is not separable in (i, j)
T = [[1 + i + 10 * j + 0.37 * i * j + i * i for j in range(4)] for i in range(3)]


def geo(a, b, w):
    """The point at weight w between a and b in log space."""
    return a ** (1 - w) * b ** w


def by_hand(i, u, j, v):
    return ((1 - u) * (1 - v) * T[i][j] + u * (1 - v) * T[i + 1][j]
            + (1 - u) * v * T[i][j + 1] + u * v * T[i + 1][j + 1])


@pytest.mark.parametrize("i, u, j, v", [(0, 0.5, 1, 0.25),    # off the grid in both axes
                                        (1, 0.3, 2, 0.8),     # last interval of both axes
                                        (1, 0.9, 0, 0.6)])    # last slew interval, first load one
def test_interpolate_off_grid(i, u, j, v):
    s, c = geo(SLEWS[i], SLEWS[i + 1], u), geo(LOADS[j], LOADS[j + 1], v)
    assert capmodel.interpolate(SLEWS, LOADS, T, s, c) == near(by_hand(i, u, j, v), rel=1e-12)


def test_interpolate_is_in_log_space():
    # the arithmetic midpoint of slews sits at u = ln(2)/ln(3) in ln slew, not at 0.5
    s = (SLEWS[1] + SLEWS[2]) / 2
    u = math.log(s / SLEWS[1]) / math.log(SLEWS[2] / SLEWS[1])
    got = capmodel.interpolate(SLEWS, LOADS, T, s, LOADS[3])
    assert got == near((1 - u) * T[1][3] + u * T[2][3], rel=1e-12)
    assert got != near((T[1][3] + T[2][3]) / 2, rel=1e-6)


def test_interpolate_grid_points():
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS):
            assert capmodel.interpolate(SLEWS, LOADS, T, s, c) == near(T[i][j], rel=1e-12)


@pytest.mark.parametrize("s, c, name", [(SLEWS[0] * (1 - 1e-9), LOADS[1], "slew"),
                                        (SLEWS[-1] * (1 + 1e-9), LOADS[1], "slew"),
                                        (SLEWS[1], LOADS[0] * (1 - 1e-9), "load"),
                                        (SLEWS[1], LOADS[-1] * (1 + 1e-9), "load"),
                                        (math.nan, LOADS[1], "slew")])
def test_interpolate_outside_fails(s, c, name):
    with pytest.raises(YocinError, match=f"{name} .* outside the table"):
        capmodel.interpolate(SLEWS, LOADS, T, s, c)


def test_interpolate_nan_in_table_fails():
    bad = [row[:] for row in T]
    bad[2][3] = math.nan
    with pytest.raises(YocinError, match="NaN"):
        capmodel.interpolate(SLEWS, LOADS, bad, SLEWS[0], LOADS[0])


def test_interpolate_shape_mismatch_fails():
    transposed = [list(r) for r in zip(*T)]
    with pytest.raises(YocinError, match="shape"):
        capmodel.interpolate(SLEWS, LOADS, transposed, SLEWS[0], LOADS[0])
    with pytest.raises(YocinError, match="shape"):
        capmodel.interpolate(SLEWS, LOADS[:3], T, SLEWS[0], LOADS[0])


# --------------------------------------------------------------------------------------- cap.json

def edge():
    return dict(slew_ps=[s * 1e12 for s in SLEWS], load_ff=[c * 1e15 for c in LOADS], c_switching=T,
                miller=[[0.0] * 4 for _ in range(3)], state={"B": 1}, outputs_before={"Y": 1, "Z": 0},
                switching_outputs=["Y"],
                largest_by_output={"Y": dict(state={"B": 1}, outputs_before={"Y": 1, "Z": 0}, c_switching=2.0),
                                   "Z": dict(state={"B": 0}, outputs_before={"Y": 1, "Z": 1}, c_switching=1.9)},
                nominal_states=[dict(state={"B": 0}, sensitising=True, c_switching=1.9, miller=0.0),
                                dict(state={"B": 1}, sensitising=True, c_switching=2.0, miller=0.0)])


def model():
    return {"generator": "test", "cell": "c", "corner": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25.0,
            "units": {"capacitance": "fF", "time": "ps"},
            "thresholds": {"slew_lower_rise": 20.0, "slew_upper_rise": 80.0, "slew_lower_fall": 20.0,
                           "slew_upper_fall": 80.0},
            "nominal": {"slew_rise_ps": 100.0, "slew_fall_ps": 50.0, "load_ff": 8.0, "cmax_ff": 40.0},
            "block_1": {"switching_run_loads": ["Y", "Z"], "held_run_holds": ["Y", "Z"]},
            "pins": {"A": {"class": "switching", "edges": {"rise": edge(), "fall": edge()}}}}


def test_save_load_round_trip(tmp_path):
    p = tmp_path / "c.cap.json"
    capmodel.save(p, model())
    got = capmodel.load(p)
    assert got["schema"] == capmodel.SCHEMA
    # written to capmodel.DIGITS significant digits
    assert got["pins"]["A"]["edges"]["fall"]["c_switching"] == [[float(f"{x:.7g}") for x in r] for r in T]
    assert got["pins"]["A"]["edges"]["rise"]["largest_by_output"]["Z"]["state"] == {"B": 0}


def test_load_missing_file(tmp_path):
    with pytest.raises(YocinError, match="nothere.cap.json is missing"):
        capmodel.load(tmp_path / "nothere.cap.json")


def test_load_not_json(tmp_path):
    p = tmp_path / "c.cap.json"
    p.write_text('{"schema": "yocin-cap-3", "pins": ')
    with pytest.raises(YocinError, match="c.cap.json is not JSON"):
        capmodel.load(p)


@pytest.mark.parametrize("text", ['{"schema": "yocin-cap-2", "pins": {}}', '{"pins": {}}', "[1, 2]"])
def test_load_wrong_schema(tmp_path, text):
    p = tmp_path / "c.cap.json"
    p.write_text(text)
    with pytest.raises(YocinError, match="c.cap.json"):
        capmodel.load(p)


def test_load_model_of_the_previous_schema_fails(tmp_path):
    """A cap.json written before the outputs' records (schema 2) is refused by name, never read half."""
    d = dict(model(), schema="yocin-cap-2")
    p = tmp_path / "c.cap.json"
    p.write_text(json.dumps(d))
    with pytest.raises(YocinError, match="schema is 'yocin-cap-2', not 'yocin-cap-3'"):
        capmodel.load(p)


def _at(d, path):
    for k in path:
        d = d[k]
    return d


# every level of the file: (path to the object, one of its keys, how the error names the object)
LEVELS = [((), "nominal", "the model"), ((), "block_1", "the model"), (("units",), "time", "units"),
          (("thresholds",), "slew_upper_fall", "thresholds"), (("nominal",), "cmax_ff", "nominal"),
          (("block_1",), "held_run_holds", "block_1"), (("pins", "A"), "class", "pin A"),
          (("pins", "A", "edges"), "fall", "pin A edges"),
          (("pins", "A", "edges", "rise"), "miller", "A rise"),
          (("pins", "A", "edges", "rise"), "outputs_before", "A rise"),
          (("pins", "A", "edges", "fall"), "switching_outputs", "A fall"),
          (("pins", "A", "edges", "fall"), "largest_by_output", "A fall"),
          (("pins", "A", "edges", "rise", "nominal_states", 1), "sensitising", "A rise nominal state 1"),
          (("pins", "A", "edges", "fall", "largest_by_output", "Z"), "outputs_before", "A fall largest_by_output Z")]


@pytest.mark.parametrize("path, key, where", LEVELS)
def test_load_key_missing_fails(tmp_path, path, key, where):
    d = model()
    del _at(d, path)[key]
    p = tmp_path / "c.cap.json"
    p.write_text(json.dumps(dict(d, schema=capmodel.SCHEMA)))
    with pytest.raises(YocinError, match=f"c.cap.json: {where} lacks {key}$"):
        capmodel.load(p)


@pytest.mark.parametrize("path, key, where", LEVELS)
def test_load_key_unknown_fails(tmp_path, path, key, where):
    d = model()
    _at(d, path)["c_held"] = 1.0
    p = tmp_path / "c.cap.json"
    p.write_text(json.dumps(dict(d, schema=capmodel.SCHEMA)))
    with pytest.raises(YocinError, match=f"c.cap.json: {where} has an unknown key c_held$"):
        capmodel.load(p)


def test_load_old_output_key_fails(tmp_path):
    d = model()
    d["pins"]["A"]["edges"]["rise"]["output"] = "Y"
    p = tmp_path / "c.cap.json"
    p.write_text(json.dumps(dict(d, schema=capmodel.SCHEMA)))
    with pytest.raises(YocinError, match="A rise has an unknown key output"):
        capmodel.load(p)


@pytest.mark.parametrize("garble, says", [
    (lambda d: d["pins"]["A"]["edges"].update(rise=[1]), "A rise is not an object"),
    (lambda d: d["pins"]["A"]["edges"]["fall"].update(nominal_states={}), "A fall nominal_states is not a list"),
    (lambda d: d["pins"]["A"]["edges"]["fall"].update(largest_by_output=[]),
     "A fall largest_by_output is not an object"),
    (lambda d: d.update(pins={}), "the model has no pins"),
])
def test_load_garbled_level_fails(tmp_path, garble, says):
    d = model()
    garble(d)
    p = tmp_path / "c.cap.json"
    p.write_text(json.dumps(dict(d, schema=capmodel.SCHEMA)))
    with pytest.raises(YocinError, match=says):
        capmodel.load(p)


def test_save_refuses_what_load_would(tmp_path):
    d = model()
    del d["block_1"]
    p = tmp_path / "c.cap.json"
    with pytest.raises(YocinError, match="c.cap.json not written: the model lacks block_1"):
        capmodel.save(p, d)
    assert not p.exists() and not list(tmp_path.iterdir())


def test_save_writes_rows_on_a_line_and_seven_digits(tmp_path):
    """A table row a line, every float to 7 significant digits, and load() reads it back within that."""
    data = model()
    data["nominal"] = {"slew_rise_ps": 100.0, "slew_fall_ps": 50.0, "load_ff": 8.757760000000001, "cmax_ff": 109.574}
    for e in data["pins"]["A"]["edges"].values():
        e.update(slew_ps=[10.0, 1500.0], load_ff=[0.5, 109.57400000000001],
                 c_switching=[[2.0517314814814813, 2.06], [2.1, 2.2]], miller=[[0.0, 0.1], [0.2, 0.3]])
    p = tmp_path / "x.cap.json"
    capmodel.save(p, data)
    text = p.read_text()
    assert '"nominal": {"slew_rise_ps": 100.0, "slew_fall_ps": 50.0, "load_ff": 8.75776, "cmax_ff": 109.574}' in text
    assert "[2.051731, 2.06]," in text and "109.574]" in text
    back = capmodel.load(p)
    assert back["pins"]["A"]["edges"]["rise"]["c_switching"][0][0] == pytest.approx(2.0517314814814813, rel=5e-7)
    assert back["pins"]["A"]["edges"]["fall"]["state"] == {"B": 1}
