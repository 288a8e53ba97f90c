"""Pin capacitance tests."""

from types import SimpleNamespace

import numpy as np
import pytest

from yocin import YocinError, cells, pincap
from yocin.session import Step

from common import near




VDD, FRAC = 1.8, 0.6
TINY = 1e-30
W = "inv_1/A step 7"


@pytest.mark.parametrize("edge, q", [("rise", TINY), ("fall", -TINY)])
def test_sign_just_right_passes(edge, q):
    assert pincap.capacitance(q, 1e-10, 2e-10, edge, FRAC, VDD, W) > 0


@pytest.mark.parametrize("edge, q", [("rise", 0.0), ("rise", -TINY), ("fall", 0.0), ("fall", TINY)])
def test_sign_wrong_or_zero_fails(edge, q):
    with pytest.raises(YocinError, match=f"{W}: .* charge"):
        pincap.capacitance(q, 1e-10, 2e-10, edge, FRAC, VDD, W)


@pytest.mark.parametrize("t_a, t_b", [(2e-10, 2e-10), (2e-10, 1e-10)])
def test_window_empty_or_reversed_fails(t_a, t_b):
    for edge, q in (("rise", 1e-15), ("fall", -1e-15)):
        with pytest.raises(YocinError, match=f"{W}: window reversed or empty"):
            pincap.capacitance(q, t_a, t_b, edge, FRAC, VDD, W)


def test_unknown_edge_fails():
    with pytest.raises(YocinError, match="edge 'rising'"):
        pincap.capacitance(1e-15, 1e-10, 2e-10, "rising", FRAC, VDD, W)


def test_value():
    # 2.16 fC over 60 % of 1.8 V is 2 fF, on either edge
    assert pincap.capacitance(2.16e-15, 1e-10, 2e-10, "rise", FRAC, VDD, W) == near(2e-15, rel=1e-12)
    assert pincap.capacitance(-2.16e-15, 1e-10, 2e-10, "fall", FRAC, VDD, W) == near(2e-15, rel=1e-12)


def test_step_caps_miller_signed():
    rec = dict(w_a=1e-10, w_b=2e-10, wh_a=1e-10, wh_b=2e-10, q_sw=2.16e-15, q_hold=2.376e-15, v_pre=0.0)
    c_sw, c_hold, miller = pincap.step_caps(rec, "rise", FRAC, VDD, W)
    assert (c_sw, c_hold, miller) == near((2e-15, 2.2e-15, -0.2e-15), rel=1e-9)


def test_step_caps_names_the_instance():
    rec = dict(w_a=1e-10, w_b=2e-10, wh_a=2e-10, wh_b=1e-10, q_sw=2e-15, q_hold=2e-15, v_pre=0.0)
    with pytest.raises(YocinError, match=f"{W} X_hold: window reversed"):
        pincap.step_caps(rec, "rise", FRAC, VDD, W)


@pytest.mark.parametrize("v_pre", [0.0, 0.099 * VDD])
def test_step_caps_output_at_its_rail_passes(v_pre):
    rec = dict(w_a=1e-10, w_b=2e-10, wh_a=1e-10, wh_b=2e-10, q_sw=2.16e-15, q_hold=2.376e-15, v_pre=v_pre)
    pincap.step_caps(rec, "rise", FRAC, VDD, W)


@pytest.mark.parametrize("v_pre", [0.101 * VDD, 0.5 * VDD, VDD])
def test_step_caps_output_off_its_rail_fails(v_pre):
    """An output floating or between the rails before the edge (v_pre past 10 % of vdd): the held run would
    force it, so the step fails, named."""
    rec = dict(w_a=1e-10, w_b=2e-10, wh_a=1e-10, wh_b=2e-10, q_sw=2.16e-15, q_hold=2.376e-15, v_pre=v_pre)
    with pytest.raises(YocinError, match=f"{W}: an output sits {v_pre:.3f} V from its pre-edge rail"):
        pincap.step_caps(rec, "rise", FRAC, VDD, W)


@pytest.mark.parametrize("states, best", [([({"B": 0}, 1.0), ({"B": 1}, 2.0)], {"B": 1}),
                                          ([({"B": 1}, 2.0), ({"B": 0}, 1.0)], {"B": 1}),
                                          ([({"B": 0}, 2.0), ({"B": 1}, 2.0)], {"B": 0})])   # tie: first
def test_largest(states, best):
    assert pincap.largest(states, W) == best


def test_largest_empty_fails():
    with pytest.raises(YocinError, match=f"{W}: nothing to choose from"):
        pincap.largest([], W)


# --------------------------------------------------------------------------------------- build

S1, S2, S3 = {"B": 1, "C": 0}, {"B": 0, "C": 1}, {"B": 0, "C": 0}    # S3 does not sensitise A
SLEWS, LOADS = [10e-12, 1.5e-9], [0.5e-15, 100e-15]


def synthetic(c_nom, grids):
    """Block-1 steps and records for pin A. c_nom: {edge: [C of S1, S2, S3]} at the nominal point (fF);
    grids: {edge: {0: 2x2 C table of S1, 1: of S2}} (fF). C_held = C - 0.1 fF."""
    steps, results = [], {}
    cell = SimpleNamespace(name="cell")

    def add(edge, state, sens, kind, c, i=-1, j=-1, sl=60e-12, ld=8e-15):
        s = Step(id=len(steps), block=1, pin="A", edge=edge, state=dict(state), k=0, sensitising=sens,
                 output="Y", kind=kind, i=i, j=j, held={"Y": 1 if edge == "rise" else 0})
        sign = 1 if edge == "rise" else -1
        results[s.id] = dict(sl=sl, ld=ld, w_a=1e-10, w_b=2e-10, wh_a=1e-10, wh_b=2e-10, v_pre=1e-9,
                             q_sw=sign * c * 1e-15 * FRAC * VDD, q_hold=sign * (c - 0.1) * 1e-15 * FRAC * VDD)
        steps.append(s)

    for edge in ("rise", "fall"):
        for st, sens, c in zip((S1, S2, S3), (True, True, False), c_nom[edge]):
            add(edge, st, sens, "nominal", c)
        for k, st in enumerate((S1, S2)):
            for i in range(2):
                for j in range(2):
                    add(edge, st, True, "table", grids[edge][k][i][j], i, j, SLEWS[i], LOADS[j])
    return cell, steps, results


GRID_1 = [[1.5, 1.6], [2.2, 2.1]]
GRID_2 = [[2.8, 2.9], [3.6, 3.3]]


@pytest.mark.parametrize("c1, c2, state, grid", [(2.0, 3.0, S2, GRID_2), (3.0, 2.0, S1, GRID_1)])
def test_build_table_in_largest_sensitising_state(c1, c2, state, grid):
    # S3 has the largest C of all, but does not sensitise A: it never gives the table
    nom = {"rise": [c1, c2, 10.0], "fall": [c1 - 0.5, c2 - 0.5, 9.0]}
    cell, steps, results = synthetic(nom, {"rise": [GRID_1, GRID_2], "fall": [GRID_1, GRID_2]})
    caps = pincap.build(cell, steps, results, {"rise": FRAC, "fall": FRAC}, VDD)
    for edge in ("rise", "fall"):
        e = caps["A"][edge]
        assert e["state"] == state
        assert e["c_switching"] == near(grid, rel=1e-9)
        assert e["c_held"] == near([[x - 0.1 for x in r] for r in grid], rel=1e-9)
        assert e["miller"] == near([[0.1, 0.1], [0.1, 0.1]], rel=1e-6)
        assert e["slew_ps"] == near([10.0, 1500.0]) and e["load_ff"] == near([0.5, 100.0])
        assert [x["state"] for x in e["nominal_states"]] == [S1, S2, S3]


def test_build_liberty_mean_and_range():
    nom = {"rise": [2.0, 3.0, 10.0], "fall": [1.0, 1.4, 0.2]}
    grids = {"rise": [GRID_1, GRID_2], "fall": [[[0.9, 1.0], [1.1, 1.2]], [[1.3, 1.5], [1.7, 1.6]]]}
    cell, steps, results = synthetic(nom, grids)
    caps = pincap.build(cell, steps, results, {"rise": FRAC, "fall": FRAC}, VDD)
    r, f = caps["A"]["rise"]["liberty"], caps["A"]["fall"]["liberty"]
    # mean over the sensitising states S1, S2 only; range over every state and both states' grids
    assert r["mean"] == near(2.5e-15, rel=1e-9)
    assert r["range"] == near((1.5e-15, 10e-15), rel=1e-9)
    assert f["mean"] == near(1.2e-15, rel=1e-9)
    assert f["range"] == near((0.2e-15, 1.7e-15), rel=1e-9)


def test_build_wrong_sign_names_the_step():
    cell, steps, results = synthetic({"rise": [2, 3, 1], "fall": [2, 3, 1]},
                                     {"rise": [GRID_1, GRID_2], "fall": [GRID_1, GRID_2]})
    bad = next(s for s in steps if s.edge == "fall" and s.kind == "table")
    results[bad.id]["q_sw"] *= -1
    with pytest.raises(YocinError, match=r"pin A edge fall state B=1,C=0 table i=0 j=0 .* X_sw: falling input"):
        pincap.build(cell, steps, results, {"rise": FRAC, "fall": FRAC}, VDD)


def test_build_missing_table_point_fails():
    cell, steps, results = synthetic({"rise": [2, 3, 1], "fall": [2, 3, 1]},
                                     {"rise": [GRID_1, GRID_2], "fall": [GRID_1, GRID_2]})
    gone = next(s for s in steps if s.edge == "rise" and s.state == S2 and (s.i, s.j) == (0, 1))
    steps = [s for s in steps if s is not gone]
    with pytest.raises(YocinError, match="cell/A rise: table has 3 points"):
        pincap.build(cell, steps, results, {"rise": FRAC, "fall": FRAC}, VDD)


def test_build_output_off_its_rail_names_pin_edge_state():
    """A held run's state whose output sits between the rails before the edge fails naming pin, edge, state."""
    cell, steps, results = synthetic({"rise": [2, 3, 1], "fall": [2, 3, 1]},
                                     {"rise": [GRID_1, GRID_2], "fall": [GRID_1, GRID_2]})
    bad = next(s for s in steps if s.edge == "fall" and s.state == S3)
    results[bad.id]["v_pre"] = 0.5 * VDD
    with pytest.raises(YocinError, match=r"pin A edge fall state B=0,C=0 nominal .* an output sits 0.900 V"):
        pincap.build(cell, steps, results, {"rise": FRAC, "fall": FRAC}, VDD)


def test_build_takes_the_one_table_the_deck_ran():
    """The deck runs one table, in its pick (session.resolve_tables checks it against the charges within the
    printed digits): a near tie read the other way round here still takes that table, never fails on it."""
    cell, steps, results = synthetic({"rise": [3.0, 3.00001, 1], "fall": [2, 3, 1]},
                                     {"rise": [GRID_1, GRID_2], "fall": [GRID_1, GRID_2]})
    steps = [s for s in steps if not (s.edge == "rise" and s.kind == "table" and s.state == S2)]
    out = pincap.build(cell, steps, results, {"rise": FRAC, "fall": FRAC}, VDD)
    assert out["A"]["rise"]["state"] == S1 and out["A"]["fall"]["state"] == S2


def test_build_without_any_table_fails():
    cell, steps, results = synthetic({"rise": [2, 3, 1], "fall": [2, 3, 1]},
                                     {"rise": [GRID_1, GRID_2], "fall": [GRID_1, GRID_2]})
    steps = [s for s in steps if not (s.edge == "fall" and s.kind == "table")]
    with pytest.raises(YocinError, match="cell/A fall: no table in any sensitising state"):
        pincap.build(cell, steps, results, {"rise": FRAC, "fall": FRAC}, VDD)


# ------------------------------------------------------------------------------------------ by_output

FA = "sky130_fd_sc_hd__fa_1"
SIDES = [{"B": b, "CIN": c} for b in (0, 1) for c in (0, 1)]


def fa_caps(rise: list, fall: list, table: dict) -> dict:
    """fa_1 pin A with C (fF) at the nominal point in the side states B, CIN = 00, 01, 10, 11, and the tables'
    states; B and CIN left out."""
    def edge(cs, name):
        before = lambda st: {"COUT": int(st["B"] + st["CIN"] >= 2 - (name == "fall")),   # noqa: E731
                             "SUM": (st["B"] + st["CIN"] + (name == "fall")) % 2}
        return dict(state=table[name], nominal_states=[
            dict(state=st, sensitising=True, outputs_before=before(st), c_switching=c) for st, c in zip(SIDES, cs)])
    return {"A": {"rise": edge(rise, "rise"), "fall": edge(fall, "fall")}}


def test_by_output_fa_1_a_as_measured():
    """The tt run of 17:39: A fall's table state B=1 CIN=1 switches SUM alone; COUT's own largest C is at B=1
    CIN=0. A rise's table state B=0 CIN=1 is both outputs' own largest."""
    cell = cells.get_cell(FA)
    caps = fa_caps([7.16, 7.23, 7.21, 7.13], [6.81, 6.83, 6.84, 6.87],
                   {"rise": {"B": 0, "CIN": 1}, "fall": {"B": 1, "CIN": 1}})
    out = pincap.by_output(cell, caps)["A"]
    assert out["fall"]["switching_outputs"] == ["SUM"]
    assert out["fall"]["largest_by_output"] == {
        "COUT": dict(state={"B": 1, "CIN": 0}, outputs_before={"COUT": 1, "SUM": 0}, c_switching=6.84),
        "SUM": dict(state={"B": 1, "CIN": 1}, outputs_before={"COUT": 1, "SUM": 1}, c_switching=6.87)}
    assert out["rise"]["switching_outputs"] == ["COUT", "SUM"]
    assert {o: r["state"] for o, r in out["rise"]["largest_by_output"].items()} == {
        "COUT": {"B": 0, "CIN": 1}, "SUM": {"B": 0, "CIN": 1}}
    # the table's own entries pass through
    assert out["fall"]["nominal_states"] == caps["A"]["fall"]["nominal_states"]


@pytest.mark.parametrize("c01, c10, state", [(7.23, 7.21, {"B": 0, "CIN": 1}), (7.21, 7.23, {"B": 1, "CIN": 0}),
                                             (7.22, 7.22, {"B": 0, "CIN": 1})])
def test_by_output_largest_in_both_orders(c01, c10, state):
    """COUT rise follows A only where B != CIN: the larger of the two, the first on a tie; 00 and 11 never count,
    however large."""
    cell = cells.get_cell(FA)
    caps = fa_caps([9.0, c01, c10, 9.5], [6.81, 6.83, 6.84, 6.87], {"rise": state, "fall": {"B": 1, "CIN": 1}})
    rec = pincap.by_output(cell, caps)["A"]["rise"]["largest_by_output"]
    assert rec["COUT"]["state"] == state and rec["COUT"]["c_switching"] == max(c01, c10)
    assert rec["SUM"]["state"] == {"B": 1, "CIN": 1}


def test_by_output_missing_nominal_point_fails():
    cell = cells.get_cell(FA)
    caps = fa_caps([7.16, 7.23, 7.21, 7.13], [6.81, 6.83, 6.84, 6.87],
                   {"rise": {"B": 0, "CIN": 1}, "fall": {"B": 1, "CIN": 1}})
    del caps["A"]["fall"]["nominal_states"][2]
    with pytest.raises(YocinError, match="fa_1/A fall: 1 nominal points in the 2 states that sensitise COUT"):
        pincap.by_output(cell, caps)


def test_by_output_table_state_switching_nothing_fails():
    """A table in a state where no output follows the pin (S3 of a nand-like pin) is refused."""
    cell = cells.get_cell("sky130_fd_sc_hd__nand2_1")
    caps = {"A": {e: dict(state={"B": 0}, nominal_states=[
        dict(state={"B": b}, sensitising=bool(b), outputs_before={"Y": 1}, c_switching=2.0) for b in (0, 1)])
        for e in ("rise", "fall")}}
    with pytest.raises(YocinError, match="nand2_1/A rise: no output switches in the table's state"):
        pincap.by_output(cell, caps)


def test_by_output_quiet_pin_has_none():
    cell = cells.get_cell("sky130_fd_sc_hd__ebufn_4")
    caps = {"A": {e: dict(state={"TE_B": 1}, nominal_states=[]) for e in ("rise", "fall")}}
    out = pincap.by_output(cell, caps)["A"]
    assert all(out[e]["switching_outputs"] == [] and out[e]["largest_by_output"] == {} for e in ("rise", "fall"))
