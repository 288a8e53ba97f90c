"""Capacitance model: bilinear interpolation in (ln slew, ln load), no extrapolation, and the cap.json
reader (architecture 5.7)."""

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
                c_held=T, miller=[[0.0] * 4 for _ in range(3)], state={"B": 1}, output="Y",
                outputs_before={"Y": 1})


def model():
    return {"cell": "c", "pins": {"A": {"class": "switching", "edges": {"rise": edge(), "fall": edge()}}}}


def test_save_load_round_trip(tmp_path):
    p = tmp_path / "c.cap.json"
    capmodel.save(p, model())
    got = capmodel.load(p)
    assert got["schema"] == capmodel.SCHEMA
    # written to capmodel.DIGITS significant digits
    assert got["pins"]["A"]["edges"]["fall"]["c_switching"] == [[float(f"{x:.7g}") for x in r] for r in T]


def test_load_missing_file(tmp_path):
    with pytest.raises(YocinError, match="nothere.cap.json is missing"):
        capmodel.load(tmp_path / "nothere.cap.json")


def test_load_not_json(tmp_path):
    p = tmp_path / "c.cap.json"
    p.write_text('{"schema": "yocin-cap-2", "pins": ')
    with pytest.raises(YocinError, match="c.cap.json is not JSON"):
        capmodel.load(p)


@pytest.mark.parametrize("text", ['{"schema": "yocin-cap-0", "pins": {}}', '{"pins": {}}', "[1, 2]"])
def test_load_wrong_schema(tmp_path, text):
    p = tmp_path / "c.cap.json"
    p.write_text(text)
    with pytest.raises(YocinError, match="c.cap.json"):
        capmodel.load(p)


def test_load_pin_without_edge(tmp_path):
    d = model()
    del d["pins"]["A"]["edges"]["fall"]
    p = tmp_path / "c.cap.json"
    capmodel.save(p, d)
    with pytest.raises(YocinError, match="pin A has no fall edge"):
        capmodel.load(p)


@pytest.mark.parametrize("key", ["miller", "load_ff", "outputs_before"])
def test_load_edge_without_key(tmp_path, key):
    d = model()
    del d["pins"]["A"]["edges"]["rise"][key]
    p = tmp_path / "c.cap.json"
    capmodel.save(p, d)
    with pytest.raises(YocinError, match=f"A rise lacks {key}"):
        capmodel.load(p)


def test_load_no_pins(tmp_path):
    p = tmp_path / "c.cap.json"
    p.write_text(json.dumps({"schema": capmodel.SCHEMA, "pins": {}}))
    with pytest.raises(YocinError, match="no pins"):
        capmodel.load(p)


def test_save_writes_rows_on_a_line_and_seven_digits(tmp_path):
    """A table row a line, every float to 7 significant digits, and load() reads it back within that."""
    data = {"cell": "x", "nominal": {"load_ff": 8.757760000000001, "n": 3},
            "pins": {"A": {"edges": {e: {"slew_ps": [10.0, 1500.0], "load_ff": [0.5, 109.57400000000001],
                                         "c_switching": [[2.0517314814814813, 2.06], [2.1, 2.2]],
                                         "c_held": [[1.0, 1.0], [1.0, 1.0]], "miller": [[0.0, 0.1], [0.2, 0.3]],
                                         "state": {"B": 1}, "output": "Y", "outputs_before": {"Y": 1}}
                                     for e in ("rise", "fall")}}}}
    p = tmp_path / "x.cap.json"
    capmodel.save(p, data)
    text = p.read_text()
    assert '"nominal": {"load_ff": 8.75776, "n": 3}' in text
    assert "[2.051731, 2.06]," in text and "109.574]" in text
    back = capmodel.load(p)
    assert back["pins"]["A"]["edges"]["rise"]["c_switching"][0][0] == pytest.approx(2.0517314814814813, rel=5e-7)
    assert back["pins"]["A"]["edges"]["fall"]["state"] == {"B": 1}
