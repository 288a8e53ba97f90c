"""NLDM measurement: delay and transition of one step, the slowest state, and the tables (architecture 5.9)."""

import numpy as np
import pytest

from yocin import YocinError, timing
from yocin.cells import Cell, Output
from yocin.session import Step

from common import near




VDD = 1.8
W = "inv_1: A->Y"


def rec(v_end, o_a=2e-10, o_b=3e-10, t_in=1e-10, t_out=2.5e-10):
    return dict(o_a=o_a, o_b=o_b, t_in=t_in, t_out=t_out, v_end=v_end)


def test_measure_values():
    assert timing.measure(rec(VDD), "rise", VDD, W) == near((1.5e-10, 1e-10), rel=1e-12)
    assert timing.measure(rec(0.0), "fall", VDD, W) == near((1.5e-10, 1e-10), rel=1e-12)


@pytest.mark.parametrize("o_a, o_b", [(3e-10, 3e-10), (3e-10, 2e-10)])
def test_measure_output_window_reversed_fails(o_a, o_b):
    with pytest.raises(YocinError, match=f"{W}: output window reversed"):
        timing.measure(rec(VDD, o_a, o_b), "rise", VDD, W)


@pytest.mark.parametrize("out_edge, rail", [("rise", VDD), ("fall", 0.0)])
def test_measure_settled_limit(out_edge, rail):
    inward = -1 if out_edge == "rise" else 1        # toward the other rail
    timing.measure(rec(rail + inward * 0.09 * VDD), out_edge, VDD, W)
    timing.measure(rec(rail - inward * 0.09 * VDD), out_edge, VDD, W)
    for v in (rail + inward * 0.11 * VDD, rail - inward * 0.11 * VDD):
        with pytest.raises(YocinError, match=f"{W}: output ends at"):
            timing.measure(rec(v), out_edge, VDD, W)


@pytest.mark.parametrize("cands, best", [([({"B": 0}, 50e-12), ({"B": 1}, 60e-12)], {"B": 1}),
                                         ([({"B": 1}, 60e-12), ({"B": 0}, 50e-12)], {"B": 1}),
                                         ([({"B": 0}, 60e-12), ({"B": 1}, 60e-12)], {"B": 0})])  # tie: first
def test_slowest(cands, best):
    assert timing.slowest(cands, W) == best


def test_slowest_empty_fails():
    with pytest.raises(YocinError, match=f"{W}: nothing to choose from"):
        timing.slowest([], W)


# --------------------------------------------------------------------------------------- build

S1, S2 = {"B": 1}, {"B": 0}
SLEWS, LOADS = [10e-12, 1.5e-9], [0.5e-15, 100e-15]
T_IN = 1e-9


# Y = !A whatever B: both side states B = 1 and B = 0 sensitise A->Y, negative_unate
TWO_STATES = Cell("cell", ["A", "B"], {"A": "switching", "B": "switching"}, {"Y": Output("Y", "!A")})


def synthetic(d_nom, grids, cell=TWO_STATES, states=(S1, S2), transitions=None):
    """Block-3 steps of arc A->Y negative_unate, two side states, a 2x2 grid each.
    d_nom: {input edge: (delay of S1, of S2)} at the nominal point; grids: {input edge: (S1 grid, S2 grid)};
    transitions: grids of the same form, else each transition is twice its delay."""
    steps, results = [], {}

    def add(edge, state, kind, d, i=-1, j=-1, sl=60e-12, ld=8e-15, t=None):
        out_edge = "fall" if edge == "rise" else "rise"
        s = Step(id=len(steps), block=3, pin="A", edge=edge, state=dict(state), k=0, sensitising=True,
                 output="Y", sense="negative_unate", kind=kind, i=i, j=j)
        results[s.id] = dict(sl=sl, ld=ld, t_in=T_IN, t_out=T_IN + d, o_a=T_IN, o_b=T_IN + (2 * d if t is None else t),
                             v_end=VDD if out_edge == "rise" else 0.0)
        steps.append(s)

    for edge in ("rise", "fall"):
        for k, st in enumerate(states):
            add(edge, st, "nominal", d_nom[edge][k])
            for i in range(2):
                for j in range(2):
                    t = None if transitions is None else transitions[edge][k][i][j]
                    add(edge, st, "grid", grids[edge][k][i][j], i, j, SLEWS[i], LOADS[j], t)
    return cell, steps, results


G1 = [[10e-12, 40e-12], [20e-12, 70e-12]]
G2 = [[15e-12, 50e-12], [30e-12, 90e-12]]
# crosses G2: slower at (1, 1) only
GX = [[10e-12, 40e-12], [20e-12, 95e-12]]


@pytest.mark.parametrize("d1, d2, state", [(50e-12, 60e-12, S2), (60e-12, 50e-12, S1)])
def test_build_slowest_state_at_every_point(d1, d2, state):
    """G2 is slower than G1 at every grid point: the table is G2's whichever state the nominal point picks;
    where the pick is S1, all four points are listed as taken from another state."""
    cell, steps, results = synthetic({"rise": (d1, d2), "fall": (d1, d2)}, {"rise": (G1, G2), "fall": (G1, G2)})
    groups = timing.build(cell, steps, results, VDD)
    assert len(groups) == 3                      # the default group, then one a state (tested below)
    g = groups[0]
    assert (g["related_pin"], g["output"], g["timing_sense"], g["timing_type"]) == \
        ("A", "Y", "negative_unate", "combinational")
    for out_edge in ("rise", "fall"):
        tb = g["tables"][out_edge]
        assert g["states"][out_edge] == state
        assert tb["delay"] == near(G2, rel=1e-9)
        assert tb["transition"] == near([[2 * x for x in r] for r in G2], rel=1e-9)
        assert tb["slews"] == SLEWS and tb["loads"] == LOADS
        assert len(g["per_point"][out_edge]) == (4 if state == S1 else 0)


@pytest.mark.parametrize("d1, d2, n_other", [(60e-12, 50e-12, 3), (50e-12, 60e-12, 1)])
def test_build_per_point_slowest_where_states_cross(d1, d2, n_other):
    """GX is slower than G2 at (1, 1) only: each point takes the slower state's delay and transition,
    in both orders of the nominal pick; the points not from the pick are listed with their state."""
    cell, steps, results = synthetic({"rise": (d1, d2), "fall": (d1, d2)}, {"rise": (GX, G2), "fall": (GX, G2)})
    g = timing.build(cell, steps, results, VDD)[0]
    want = [[15e-12, 50e-12], [30e-12, 95e-12]]
    for out_edge in ("rise", "fall"):
        assert g["tables"][out_edge]["delay"] == near(want, rel=1e-9)
        assert g["tables"][out_edge]["transition"] == near([[2 * x for x in r] for r in want], rel=1e-9)
        pts = g["per_point"][out_edge]
        assert len(pts) == n_other
        if d1 > d2:
            assert {(p["i"], p["j"]) for p in pts} == {(0, 0), (0, 1), (1, 0)} and all(p["state"] == S2 for p in pts)
        else:
            assert [(p["i"], p["j"], p["state"]) for p in pts] == [(1, 1, S1)]
            assert pts[0]["delay"] / pts[0]["nominal_pick"] == near(95 / 90, rel=1e-9)
    (note,) = [n for n in timing.per_point_notes([g]) if n.startswith("cell_rise")]
    assert f"not the slowest at {n_other} of 4 grid points" in note


def test_build_per_point_tie_keeps_the_nominal_pick():
    """Equal delays at a point: the pick stays, and the point is not listed."""
    tie = [[15e-12, 50e-12], [30e-12, 90e-12]]
    cell, steps, results = synthetic({"rise": (60e-12, 50e-12), "fall": (60e-12, 50e-12)},
                                     {"rise": (tie, G2), "fall": (tie, G2)})
    g = timing.build(cell, steps, results, VDD)[0]
    assert g["per_point"] == {"rise": [], "fall": []}
    assert timing.per_point_notes([g]) == []


# Made-up tied states: S1 and S2 trade places from point to point within 0.2 % in delay, while S2's transitions
# are 12 % larger. At (1, 1) S1's delay is 1.011 x S2's in D1_PAST, just past the 1 % tie, and 1.009 x in
# D1_INSIDE, just inside it.
D1 = [[100.2e-12, 200.0e-12], [300.4e-12, 400.0e-12]]
D2 = [[100.0e-12, 200.3e-12], [300.0e-12, 400.5e-12]]
T1 = [[20e-12, 40e-12], [60e-12, 80e-12]]
T2 = [[22.4e-12, 44.8e-12], [67.2e-12, 89.6e-12]]
D1_PAST = [[100.2e-12, 200.0e-12], [300.4e-12, 404.9e-12]]
D1_INSIDE = [[100.2e-12, 200.0e-12], [300.4e-12, 404.1e-12]]


@pytest.mark.parametrize("d1, d2, picked", [(60e-12, 50e-12, T1), (50e-12, 60e-12, T2)])
def test_build_tied_states_keep_the_nominal_picks_transition(d1, d2, picked):
    """Tied states trade places: the delay takes the slower at each point, the transition stays the nominal
    pick's at every point, in both orders of the pick."""
    cell, steps, results = synthetic({"rise": (d1, d2), "fall": (d1, d2)}, {"rise": (D1, D2), "fall": (D1, D2)},
                                     transitions={"rise": (T1, T2), "fall": (T1, T2)})
    g = timing.build(cell, steps, results, VDD)[0]
    for out_edge in ("rise", "fall"):
        assert g["tables"][out_edge]["delay"] == near([[100.2e-12, 200.3e-12], [300.4e-12, 400.5e-12]], rel=1e-9)
        assert g["tables"][out_edge]["transition"] == near(picked, rel=1e-9)
        assert all(p["transition_state"] == g["states"][out_edge] for p in g["per_point"][out_edge])
        assert len(g["per_point"][out_edge]) == 2
    notes = timing.per_point_notes([g])
    assert [n for n in notes if n.startswith("rise_transition")] == []
    assert len([n for n in notes if n.startswith("cell_rise")]) == 1


@pytest.mark.parametrize("d1, transition_11", [(D1_PAST, 80e-12), (D1_INSIDE, 89.6e-12)])
def test_build_state_past_the_tie_gives_its_transition(d1, transition_11):
    """S2 is the pick. At (1, 1) S1 is slower by 1.1 %, past the tie, and that point takes S1's transition; at
    0.9 % it keeps S2's. Every other point keeps S2's."""
    cell, steps, results = synthetic({"rise": (50e-12, 60e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (d1, D2), "fall": (d1, D2)},
                                     transitions={"rise": (T1, T2), "fall": (T1, T2)})
    g = timing.build(cell, steps, results, VDD)[0]
    assert g["tables"]["rise"]["delay"][1][1] == near(d1[1][1], rel=1e-9)
    assert g["tables"]["rise"]["transition"] == near([[22.4e-12, 44.8e-12], [67.2e-12, transition_11]], rel=1e-9)
    notes = [n for n in timing.per_point_notes([g]) if n.startswith("rise_transition")]
    if transition_11 == 80e-12:
        assert len(notes) == 1 and "faster than the slowest at 1 of 4 grid points" in notes[0] and "(1,1):B=1" in notes[0]
    else:
        assert notes == []


def test_build_each_output_edge_its_own_state():
    # input rise -> output fall slowest in S1 at the nominal point; input fall -> output rise in S2
    cell, steps, results = synthetic({"rise": (60e-12, 50e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (G2, G1), "fall": (G1, G2)})
    g = timing.build(cell, steps, results, VDD)[0]
    assert g["states"] == {"fall": S1, "rise": S2}
    assert g["tables"]["fall"]["delay"] == near(G2, rel=1e-9)
    assert g["tables"]["rise"]["delay"] == near(G2, rel=1e-9)
    assert g["per_point"] == {"rise": [], "fall": []}


def test_build_delay_not_rising_with_load_fails():
    flat = [[15e-12, 50e-12], [30e-12, 30e-12]]      # equal at the largest slew: not rising
    low = [[10e-12, 40e-12], [20e-12, 25e-12]]
    cell, steps, results = synthetic({"rise": (50e-12, 60e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (G1, G2), "fall": (low, flat)})
    with pytest.raises(YocinError, match="A->Y negative_unate output rise .* delay not rising with load"):
        timing.build(cell, steps, results, VDD)


def test_build_missing_grid_point_fails():
    cell, steps, results = synthetic({"rise": (50e-12, 60e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (G1, G2), "fall": (G1, G2)})
    gone = next(s for s in steps if s.edge == "rise" and s.state == S2 and (s.i, s.j) == (0, 1))
    with pytest.raises(YocinError, match=r"A->Y negative_unate output fall state \{'B': 0\}: grid has 3 points"):
        timing.build(cell, [s for s in steps if s is not gone], results, VDD)


def test_build_unsettled_output_names_the_arc():
    cell, steps, results = synthetic({"rise": (50e-12, 60e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (G1, G2), "fall": (G1, G2)})
    bad = next(s for s in steps if s.edge == "fall" and s.kind == "grid")
    results[bad.id]["v_end"] = 0.8 * VDD
    with pytest.raises(YocinError, match="A->Y negative_unate input fall .* output ends at"):
        timing.build(cell, steps, results, VDD)


def test_build_missing_output_edge_fails():
    cell, steps, results = synthetic({"rise": (50e-12, 60e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (G1, G2), "fall": (G1, G2)})
    with pytest.raises(YocinError, match="A->Y lacks a rise table"):
        timing.build(cell, [s for s in steps if s.edge == "rise"], results, VDD)


# ----------------------------------------------------------------------------------- state groups (review F6)

def by_when(groups):
    return {None if g["when"] is None else tuple(sorted(g["when"].items())): g for g in groups}


@pytest.mark.parametrize("states", [(S1, S2), (S2, S1)])
@pytest.mark.parametrize("d1, d2", [(60e-12, 50e-12), (50e-12, 60e-12)])
def test_build_each_state_its_own_group_where_states_cross(d1, d2, states):
    """GX is slower than G2 at (1, 1) only: the default group takes the slower state per point, and each state
    keeps its own whole table in its `when` group; in both orders of the nominal pick and of the steps."""
    first, second = (GX, G2) if states == (S1, S2) else (G2, GX)
    cell, steps, results = synthetic({"rise": (d1, d2), "fall": (d1, d2)},
                                     {"rise": (first, second), "fall": (first, second)}, states=states)
    groups = timing.build(cell, steps, results, VDD)
    assert [g["when"] for g in groups] == [None, S2, S1]       # default first, then the function's state order
    g = by_when(groups)
    want = [[15e-12, 50e-12], [30e-12, 95e-12]]
    for out_edge in ("rise", "fall"):
        assert g[None]["tables"][out_edge]["delay"] == near(want, rel=1e-9)
        assert g[(("B", 1),)]["tables"][out_edge]["delay"] == near(GX, rel=1e-9)
        assert g[(("B", 1),)]["tables"][out_edge]["transition"] == near([[2 * x for x in r] for r in GX], rel=1e-9)
        assert g[(("B", 0),)]["tables"][out_edge]["delay"] == near(G2, rel=1e-9)
        assert g[(("B", 0),)]["tables"][out_edge]["transition"] == near([[2 * x for x in r] for r in G2], rel=1e-9)
        for st in (S1, S2):
            w = g[tuple(st.items())]
            assert w["states"][out_edge] == st and "per_point" not in w
            assert (w["related_pin"], w["output"], w["timing_sense"]) == ("A", "Y", "negative_unate")


def test_build_one_sensitising_state_no_when_group():
    """Y = !(A&B): only B = 1 sensitises A; the arc has its default group alone."""
    nand = Cell("cell", ["A", "B"], {"A": "switching", "B": "switching"}, {"Y": Output("Y", "!(A&B)")})
    cell, steps, results = synthetic({"rise": (50e-12,), "fall": (50e-12,)}, {"rise": (G1,), "fall": (G1,)},
                                     cell=nand, states=(S1,))
    groups = timing.build(cell, steps, results, VDD)
    assert [g["when"] for g in groups] == [None]
    assert groups[0]["tables"]["rise"]["delay"] == near(G1, rel=1e-9)


def test_build_state_missing_from_stored_result_names_cell_arc_state():
    cell, steps, results = synthetic({"rise": (50e-12, 60e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (G1, G2), "fall": (G1, G2)})
    gone = next(s for s in steps if s.state == S2 and s.kind == "nominal" and s.edge == "fall")
    del results[gone.id]
    with pytest.raises(YocinError, match=r"cell: A->Y negative_unate input fall: the stored result lacks state B=0"):
        timing.build(cell, steps, results, VDD)


def test_build_state_missing_from_the_steps_names_cell_arc_state():
    cell, steps, results = synthetic({"rise": (50e-12, 60e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (G1, G2), "fall": (G1, G2)})
    with pytest.raises(YocinError, match=r"cell: A->Y negative_unate output (rise|fall): the stored result lacks "
                                         r"sensitising state B=0"):
        timing.build(cell, [s for s in steps if s.state != S2], results, VDD)


def test_build_state_that_does_not_sensitise_fails():
    """Y = !(A&B): B = 0 holds Y high; a result in that state is not one of the arc's."""
    nand = Cell("cell", ["A", "B"], {"A": "switching", "B": "switching"}, {"Y": Output("Y", "!(A&B)")})
    cell, steps, results = synthetic({"rise": (50e-12, 60e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (G1, G2), "fall": (G1, G2)}, cell=nand)
    with pytest.raises(YocinError, match=r"A->Y negative_unate output (rise|fall): state B=0 is not a sensitising "
                                         r"state of the arc"):
        timing.build(cell, steps, results, VDD)


def test_build_state_table_not_rising_with_load_fails():
    """A state's own table is checked as the default one is: here the slower state hides the flat one."""
    flat = [[15e-12, 15e-12], [30e-12, 60e-12]]
    cell, steps, results = synthetic({"rise": (50e-12, 60e-12), "fall": (50e-12, 60e-12)},
                                     {"rise": (flat, G2), "fall": (G1, G2)})
    with pytest.raises(YocinError, match=r"A->Y negative_unate output fall state B=1: delay not rising with load"):
        timing.build(cell, steps, results, VDD)


# ----------------------------------------------------------------------------------- non-unate arcs

# Y = A^B^C: A's side states B, C = 00 and 11 make Y follow A, 01 and 10 make it follow !A
XOR3 = Cell("xor3", ["A", "B", "C"], {p: "switching" for p in "ABC"}, {"Y": Output("Y", "A^B^C")})
POS = ({"B": 0, "C": 0}, {"B": 1, "C": 1})
NEG = ({"B": 0, "C": 1}, {"B": 1, "C": 0})


def non_unate(d_nom, grids, cell=XOR3, states=POS + NEG):
    """Block-3 steps of A->Y in every sensitising state, each with its own sense, a 2x2 grid each.
    d_nom: {state index: nominal delay}; grids: {state index: grid}, the same for both input edges."""
    from yocin.cells import sensitising_states
    sense = {tuple(sorted(st.side.items())): st.sense for st in sensitising_states(cell, "A", "Y")}
    steps, results = [], {}
    for edge in ("rise", "fall"):
        for k, st in enumerate(states):
            sn = sense[tuple(sorted(st.items()))]
            out_edge = edge if sn == "positive_unate" else ("fall" if edge == "rise" else "rise")
            pts = [("nominal", -1, -1, d_nom[k], 60e-12, 8e-15)]
            pts += [("grid", i, j, grids[k][i][j], SLEWS[i], LOADS[j]) for i in range(2) for j in range(2)]
            for kind, i, j, d, sl, ld in pts:
                s = Step(id=len(steps), block=3, pin="A", edge=edge, state=dict(st), k=k, sensitising=True,
                         output="Y", sense=sn, kind=kind, i=i, j=j)
                results[s.id] = dict(sl=sl, ld=ld, t_in=T_IN, t_out=T_IN + d, o_a=T_IN, o_b=T_IN + 2 * d,
                                     v_end=VDD if out_edge == "rise" else 0.0)
                steps.append(s)
    return steps, results


def scaled(grid, f):
    return [[f * x for x in r] for r in grid]


@pytest.mark.parametrize("slower", ["positive_unate", "negative_unate"])
def test_build_non_unate_each_sense_its_default_group_from_its_own_states(slower):
    """A^B^C: a default group per sense, each holding per point the slowest state of its own sense, never the
    other sense's, whichever sense is the slower; GX and G2 cross inside each sense."""
    f_pos, f_neg = (3.0, 1.0) if slower == "positive_unate" else (1.0, 3.0)
    grids = {0: scaled(GX, f_pos), 1: scaled(G2, f_pos), 2: scaled(G2, f_neg), 3: scaled(GX, f_neg)}
    d_nom = {0: 60e-12 * f_pos, 1: 50e-12 * f_pos, 2: 60e-12 * f_neg, 3: 50e-12 * f_neg}
    steps, results = non_unate(d_nom, grids)
    groups = timing.build(XOR3, steps, results, VDD)
    default = {g["timing_sense"]: g for g in groups if g["when"] is None}
    assert sorted(default) == ["negative_unate", "positive_unate"]
    want = [[15e-12, 50e-12], [30e-12, 95e-12]]
    for sense, f, pick in (("positive_unate", f_pos, POS[0]), ("negative_unate", f_neg, NEG[0])):
        g = default[sense]
        for out_edge in ("rise", "fall"):
            assert g["tables"][out_edge]["delay"] == near(scaled(want, f), rel=1e-9)
            assert g["states"][out_edge] == pick
            # the pick's partner of the same sense is slower at the three points where G2 beats GX (positive,
            # GX picked) or at (1, 1) alone (negative, G2 picked); the other sense's states never enter
            other = POS[1] if sense == "positive_unate" else NEG[1]
            cells = {(0, 0), (0, 1), (1, 0)} if sense == "positive_unate" else {(1, 1)}
            assert {(p["i"], p["j"]) for p in g["per_point"][out_edge]} == cells
            assert all(p["state"] == other for p in g["per_point"][out_edge])


def test_build_non_unate_each_state_group_has_its_states_sense():
    """Every sensitising state of A gets its `when` group, with the timing_sense of that state, its own
    tables, and a `when` the Liberty writer takes."""
    from yocin import liberty
    grids = {0: GX, 1: G2, 2: G1, 3: scaled(G1, 2.0)}
    steps, results = non_unate({0: 60e-12, 1: 50e-12, 2: 40e-12, 3: 45e-12}, grids)
    groups = timing.build(XOR3, steps, results, VDD)
    whens = {tuple(sorted(g["when"].items())): g for g in groups if g["when"] is not None}
    assert len(whens) == 4
    for k, st in enumerate(POS + NEG):
        g = whens[tuple(sorted(st.items()))]
        assert g["timing_sense"] == ("positive_unate" if st in POS else "negative_unate")
        assert g["tables"]["rise"]["delay"] == near(grids[k], rel=1e-9)
        liberty.check_when(XOR3, g)
        with pytest.raises(YocinError, match="does not sensitise the arc"):
            liberty.check_when(XOR3, dict(g, timing_sense="negative_unate" if st in POS else "positive_unate"))


def test_build_non_unate_one_state_a_sense_still_gets_state_groups():
    """Y = A^B (a select pin's shape): one state of each sense, so each default group holds one state, and the
    pin's two states still get their `when` groups, each with its own sense."""
    xor2 = Cell("xor2", ["A", "B"], {"A": "switching", "B": "switching"}, {"Y": Output("Y", "A^B")})
    steps, results = non_unate({0: 60e-12, 1: 50e-12}, {0: G2, 1: G1}, cell=xor2, states=({"B": 0}, {"B": 1}))
    groups = timing.build(xor2, steps, results, VDD)
    assert [(g["timing_sense"], g["when"]) for g in groups] == [
        ("positive_unate", None), ("positive_unate", {"B": 0}),
        ("negative_unate", None), ("negative_unate", {"B": 1})]
    assert groups[0]["tables"]["rise"]["delay"] == near(G2, rel=1e-9)
    assert groups[2]["tables"]["rise"]["delay"] == near(G1, rel=1e-9)
