"""OpenSTA on state-dependent timing groups."""

import re

import pytest

from yocin import cells, kit, liberty, sta

from common import bilinear, near

A221 = "sky130_fd_sc_hd__a221oi_2"
CORNER = "tt_025C_1v80"
SLEWS, LOADS = [10e-12, 1.5e-9], [0.5e-15, 100e-15]
DELAY = [[20e-12, 60e-12], [80e-12, 200e-12]]           # x the state's size
TRANS = [[10e-12, 90e-12], [150e-12, 300e-12]]
# A1's sensitising states (A2 = 1, C1 = 0, not B1 & B2) and each one's size; the default is the largest
STATES = [({"A2": 1, "B1": 0, "B2": 0, "C1": 0}, 2.0), ({"A2": 1, "B1": 0, "B2": 1, "C1": 0}, 1.0),
          ({"A2": 1, "B1": 1, "B2": 0, "C1": 0}, 3.0)]
SLEW_NS, LOAD_PF = 0.1, 0.01                             # inside the grid in both axes


def tables(k: float, fall_extra: float = 1.5) -> dict:
    """Both output edges' tables of size k; the fall edge another size again, so a swapped edge shows."""
    tab = lambda m: dict(slews=SLEWS, loads=LOADS, delay=[[m * x for x in r] for r in DELAY],  # noqa: E731
                         transition=[[m * x for x in r] for r in TRANS])
    return {"rise": tab(k), "fall": tab(k * fall_extra)}


def expect_ns(k: float, out_edge: str, what: str) -> float:
    base = DELAY if what == "delay" else TRANS
    m = k * (1.5 if out_edge == "fall" else 1.0)
    return bilinear(SLEWS, LOADS, [[m * x for x in r] for r in base], SLEW_NS * 1e-9, LOAD_PF * 1e-12) * 1e9


def write_lib(d, default_k: float):
    """a221oi_2 with its A1 -> Y arc as a default group of size default_k and the three states' `when` groups."""
    cell = cells.get_cell(A221)
    base = dict(related_pin="A1", output="Y", timing_sense="negative_unate", timing_type="combinational")
    groups = [dict(base, when=None, tables=tables(default_k), states={"rise": STATES[2][0], "fall": STATES[2][0]},
                   per_point={})]
    groups += [dict(base, when=st, tables=tables(k), states={"rise": st, "fall": st}) for st, k in STATES]
    c = {"liberty": dict(mean=2.0e-15, range=(1.8e-15, 2.5e-15))}
    k_ = kit.load_kit()
    text = liberty.render(cell, kit.corner(CORNER), k_.header(), 10.0, k_.supplies,
                          {p: {"rise": c, "fall": c} for p in cell.inputs}, groups, 0.1e-12, "tests/test_sta_when.py")
    assert len(re.findall(r"^\s*when : ", text, re.M)) == 3
    (d / f"{A221}.lib").write_text(text)
    return d


@pytest.fixture(scope="module")
def lib_dir(tmp_path_factory):
    """The default group the slowest state's table (x3), as timing.build makes it."""
    return write_lib(tmp_path_factory.mktemp("when_lib"), 3.0)


@pytest.fixture(scope="module")
def lib_dir_slow_default(tmp_path_factory):
    """The default group slower than every state (x4), so that a slew taken from it shows."""
    return write_lib(tmp_path_factory.mktemp("when_lib_x4"), 4.0)


def run(lib_dir, tmp_path, ties: dict | None, variables: dict | None = None):
    """The path in -> out through u1/A1, side inputs tied (ties) or free ports (None), OpenSTA's variables set
    (variables): u1/Y's point per (input edge, analysis)."""
    if ties is None:
        ports, conns = "in, a2, b1, b2, c1, out", ".A2(a2), .B1(b1), .B2(b2), .C1(c1)"
        decl = "  input in, a2, b1, b2, c1;\n"
    else:
        ports, decl = "in, out", "  input in;\n"
        conns = ", ".join(f".{p}(1'b{v})" for p, v in ties.items())
    v = tmp_path / "t.v"
    v.write_text(f"module t ({ports});\n{decl}  output out;\n"
                 f"  {A221} u1 (.A1(in), {conns}, .Y(out));\nendmodule\n")
    text = sta.run_dcalc(lib_dir, v, "t", "in", "out", [("u1/A1", "u1/Y")], SLEW_NS, SLEW_NS, LOAD_PF,
                         tmp_path / "sta.log", variables=variables)
    rep = sta.parse(text, "sta.log")
    out = {}
    for (edge, analysis), p in rep.paths.items():
        (pt,) = [x for x in p.points if x.pin == "u1/Y"]
        out[(edge, analysis)] = pt
    assert set(out) == {(e, a) for e in ("rise", "fall") for a in ("max", "min")}
    return out, rep


OUT_EDGE = {"rise": "fall", "fall": "rise"}             # A1 -> Y is negative_unate


@pytest.mark.parametrize("state, k", STATES, ids=["B1lo_B2lo", "B1lo_B2hi", "B1hi_B2lo"])
def test_tied_side_inputs_take_that_states_delay_in_max_and_min(lib_dir, tmp_path, state, k):
    pts, _ = run(lib_dir, tmp_path, state)
    for (edge, analysis), pt in pts.items():
        assert pt.edge == OUT_EDGE[edge]
        assert pt.delay == near(expect_ns(k, OUT_EDGE[edge], "delay"), rel=2e-5), (edge, analysis)


def test_free_side_inputs_take_the_slowest_in_max_and_the_fastest_in_min(lib_dir, tmp_path):
    pts, _ = run(lib_dir, tmp_path, None)
    slow, fast = max(k for _, k in STATES), min(k for _, k in STATES)
    for (edge, analysis), pt in pts.items():
        k = slow if analysis == "max" else fast
        assert pt.delay == near(expect_ns(k, OUT_EDGE[edge], "delay"), rel=2e-5), (edge, analysis)


def test_tied_output_slew_is_merged_over_every_state_group(lib_dir, tmp_path):
    """What OpenSTA does with the slew: tied in the middle state (x2), the max analysis carries the largest
    state's slew (x3) and the min analysis the smallest's (x1)."""
    pts, _ = run(lib_dir, tmp_path, STATES[0][0])
    for (edge, analysis), pt in pts.items():
        k = 3.0 if analysis == "max" else 1.0
        assert pt.slew == near(expect_ns(k, OUT_EDGE[edge], "slew"), rel=2e-5), (edge, analysis)


@pytest.mark.xfail(strict=True, reason="OpenSTA as installed merges the output slew over every `when` group of the "
                                       "arc, whatever the tied side inputs (test_tied_output_slew_is_merged_...)")
def test_tied_output_slew_is_that_states(lib_dir, tmp_path):
    """A listed miss: the slew a tied state's group gives, which a stage after a221oi_2 would need."""
    pts, _ = run(lib_dir, tmp_path, STATES[0][0])
    for (edge, analysis), pt in pts.items():
        assert pt.slew == near(expect_ns(STATES[0][1], OUT_EDGE[edge], "slew"), rel=2e-5), (edge, analysis)


def test_report_dcalc_prints_every_arc_set_of_the_arc(lib_dir, tmp_path):
    """Why the chains read stage delays from the path report: tied in the x2 state, report_dcalc prints all four
    arc sets (the default and each `when` group) in max analysis, not the one the path takes."""
    pts, rep = run(lib_dir, tmp_path, STATES[0][0])
    for analysis in ("max", "min"):
        printed = sorted(a.delay for a in rep.arcs[(analysis, "u1/A1", "rise")])
        want = sorted(expect_ns(k, "fall", "delay") for k in (3.0, 2.0, 1.0, 3.0))
        assert printed == near(want, rel=2e-5)
    assert pts[("rise", "max")].delay == near(expect_ns(2.0, "fall", "delay"), rel=2e-5)


COND_DEFAULT_OFF = {"sta_cond_default_arcs_enabled": 0}


@pytest.mark.xfail(strict=True, reason="OpenSTA as installed merges the output slew over every `when` group of the "
                                       "arc with sta_cond_default_arcs_enabled 0 too, whatever the tied side inputs "
                                       "(test_default_arcs_off_merge_the_slew_over_the_state_groups)")
def test_tied_output_slew_is_that_states_with_default_arcs_off(lib_dir, tmp_path):
    """A listed miss: the slew a tied state's group gives, the default groups disabled."""
    pts, _ = run(lib_dir, tmp_path, STATES[0][0], COND_DEFAULT_OFF)
    for (edge, analysis), pt in pts.items():
        assert pt.slew == near(expect_ns(STATES[0][1], OUT_EDGE[edge], "slew"), rel=2e-5), (edge, analysis)


@pytest.mark.parametrize("fixture", ["lib_dir", "lib_dir_slow_default"])
def test_default_arcs_off_merge_the_slew_over_the_state_groups(request, tmp_path, fixture):
    """What OpenSTA does with sta_cond_default_arcs_enabled 0, tied in the x2 state: the delay is that state's,
    and the slew the largest state group's (x3) in max analysis and the smallest's (x1) in min. The default
    group leaves the merge, so a default slower than every state (x4) no longer shows."""
    pts, _ = run(request.getfixturevalue(fixture), tmp_path, STATES[0][0], COND_DEFAULT_OFF)
    for (edge, analysis), pt in pts.items():
        k = 3.0 if analysis == "max" else 1.0
        assert pt.delay == near(expect_ns(STATES[0][1], OUT_EDGE[edge], "delay"), rel=2e-5), (edge, analysis)
        assert pt.slew == near(expect_ns(k, OUT_EDGE[edge], "slew"), rel=2e-5), (edge, analysis)


def test_slow_default_group_sets_the_max_slew(lib_dir_slow_default, tmp_path):
    """The contrast: with the default groups enabled, as OpenSTA starts, the x4 default gives the max analysis's
    slew, tied in the x2 state."""
    pts, _ = run(lib_dir_slow_default, tmp_path, STATES[0][0])
    for (edge, analysis), pt in pts.items():
        k = 4.0 if analysis == "max" else 1.0
        assert pt.delay == near(expect_ns(STATES[0][1], OUT_EDGE[edge], "delay"), rel=2e-5), (edge, analysis)
        assert pt.slew == near(expect_ns(k, OUT_EDGE[edge], "slew"), rel=2e-5), (edge, analysis)
