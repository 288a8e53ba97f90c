"""Session: the rendered deck's loops, the RESULT parser on a real inv_1 log and its garbled variants, and real
ngspice runs (architecture 5.4)."""

import re

import pytest

from yocin import ROOT, YocinError, cells, jobs, pincap, session
from yocin.waveform import Edge, Thresholds

from common import near, LOG, INV, nominal_result, step

NAND2 = "sky130_fd_sc_hd__nand2_1"
CORNER = "tt_025C_1v80"
VDD = 1.8
TH = Thresholds(20, 80, 20, 80, 50, 50, 50, 50)   # the kit header's (tt_025C_1v80)
MAX_TR = 1.5e-9


def steps_2x2(cell=INV):
    return session.build_steps(cells.get_cell(cell), TH, VDD, MAX_TR, nldm_points=2, cap_points=2)


def parse(text):
    return session.parse(text, steps_2x2(), INV)


def deck(cell=INV, n=None, shape=None):
    """The session deck on the test thresholds (TH, VDD, MAX_TR) and the fixture's nominal figures."""
    grids = dict(nldm_points=n, cap_points=n) if n else {}
    b = jobs.basis(cell, CORNER)
    return session.render(b.cell, b.corner, nominal_result(), TH, VDD, MAX_TR, b.kit.models, ROOT / "netlists",
                          b.kit.supplies, shape=shape, **grids)


def line_of(text, prefix):
    """The one log line that starts with prefix."""
    found = [ln for ln in text.splitlines() if ln.startswith(prefix)]
    assert len(found) == 1, prefix
    return found[0]


# --- the deck -------------------------------------------------------------------------------------

def test_deck_does_not_grow_with_the_grid():
    """The grids are foreach loops: the same cell with 5 x 5 and 8 x 8 grids renders as many lines, and
    the nand2_1 session (6 x 6 capacitance tables, 8 x 8 NLDM) stays under 600 lines (review F3: 13,895)."""
    five, eight = deck(NAND2, 5), deck(NAND2, 8)
    assert five != eight
    assert len(five.splitlines()) == len(eight.splitlines())
    assert len(deck(NAND2).splitlines()) < 600


def test_deck_loops_and_one_instance():
    """Pins, edges, states and grids loop in the control language; one instance, no FO4 chain (review F2)."""
    text = deck(NAND2)
    for loop in ("foreach pin $pins", "foreach edge rise fall", "foreach k 0 1", "foreach i 0 1 2 3 4 5",
                 "foreach j 0 1 2 3 4 5 6 7", "alter @vs_{$pin}[pwl]"):
        assert loop in text, loop
    # one transient statement a block body: block 2 line, block 1 (free and held, nominal and table), block 2
    # effort sweep, block 3 (nominal and grid)
    assert len(re.findall(r"^\s*tran ", text, re.M)) == 8
    assert "foreach j 0 1 2 3 4 5\n" in text and "compose effh values 1 2 3 4 6 8" in text
    assert len(re.findall(r"^X", text, re.M)) == 1 and "X_sw" in text
    assert "sky130_fd_sc_hd__inv_1" not in text
    # the nominal point comes from the nominal job as set variables
    for name in ("slew_nom_rise", "slew_nom_fall", "load_nom"):
        assert re.search(rf"^set {name} = \S+$", text, re.M), name


def test_deck_takes_the_nominal_figures():
    text = deck(NAND2)
    nom = nominal_result()
    assert f"set load_nom = {nom['load_nom']:.6e}" in text
    assert f"set slew_nom_rise = {nom['slew_nom_rise']:.6e}" in text


def test_pins_that_differ_only_in_case_fail():
    """ngspice reads every name in lower case, so A and a would be one source."""
    two = cells.Cell("twin", ["A", "a"], {"A": "switching", "a": "switching"},
                     {"Y": cells.Output("Y", "!(A&a)")})
    with pytest.raises(YocinError, match="differ only in case"):
        session.build_steps(two, TH, VDD, MAX_TR)


def test_deck_refuses_a_grid_of_one_point():
    with pytest.raises(YocinError, match="at least 2"):
        deck(NAND2, 1)


# --- the parser -----------------------------------------------------------------------------------

def test_parse_real_log():
    steps = steps_2x2()
    by_id, extra = parse(LOG.read_text())
    assert sorted(by_id) == [s.id for s in steps] and len(steps) == 24 + 12
    assert extra["cmax"] == 1.41589e-13 and extra["tra"] == 1.49747e-11 and extra["trb"] == 10488.3
    assert sorted(x["cmax"] for x in extra["lines"]) == [1.41589e-13, 3.53697e-13]
    nom_rise = step(steps, block=1, edge="rise", kind="nominal")
    assert by_id[nom_rise.id]["sl"] == 1.14659e-10 and by_id[nom_rise.id]["ld"] == 8.75776e-15
    last = step(steps, block=3, edge="fall", i=1, j=1)
    assert by_id[last.id]["v_end"] == pytest.approx(1.8, abs=0.01)


def drop(text, prefix):
    return text.replace(line_of(text, prefix) + "\n", "")


def sub(text, prefix, old, new):
    ln = line_of(text, prefix)
    assert re.search(old, ln), (old, ln)
    return text.replace(ln, re.sub(old, new, ln))


B1_NOM_RISE = "RESULT block=1 pin=a edge=rise state=0 i=nom j=nom "
B1_FALL_00 = "RESULT block=1 pin=a edge=fall state=0 i=0 j=0 "
B3_RISE_11 = "RESULT block=3 pin=a out=y edge=rise state=0 i=1 j=1 "
CMAX = "RESULT block=cmax "
B2_EFFORT_FALL_3 = "RESULT block=2 pin=a out=y edge=fall state=0 i=nom j=3 "

GARBLED = {
    "empty value": (lambda t: sub(t, B3_RISE_11, r"v_end=\S+", "v_end="),
                    r"block 3 pin A->Y edge rise state - grid i=1 j=1: v_end = '' is not a number"),
    "non-numeric": (lambda t: sub(t, B1_NOM_RISE, r"q_sw=\S+", "q_sw=2.4x"),
                    r"block 1 pin A edge rise state - nominal i=-1 j=-1: q_sw = '2.4x' is not a number"),
    "nan": (lambda t: sub(t, B3_RISE_11, r"t_out=\S+", "t_out=nan"), r"grid i=1 j=1: t_out is nan"),
    "Error line": (lambda t: t.replace(B3_RISE_11, "Error: measure  o_b  when(WHEN) : out of interval\n"
                                                   + B3_RISE_11), r"ngspice: Error: measure  o_b"),
    "failed line": (lambda t: t.replace(B3_RISE_11, " meas tran o_b when v(so_y)=0.36 fall=1 failed!\n"
                                                   + B3_RISE_11), r"ngspice: meas tran o_b .* failed!"),
    "missing point": (lambda t: drop(t, B1_FALL_00),
                      r"block 1 pin A edge fall state - table i=0 j=0: no RESULT line"),
    "point twice": (lambda t: t.replace(line_of(t, B1_FALL_00), line_of(t, B1_FALL_00) + "\n"
                                        + line_of(t, B1_FALL_00)),
                    r"block 1 pin A edge fall state - table i=0 j=0: printed twice"),
    "point not in the plan": (lambda t: sub(t, B1_FALL_00, r"i=0 j=0", "i=0 j=2"),
                              r"a point the session does not have: RESULT block=1 pin=a edge=fall state=0 i=0 j=2"),
    "state not in the plan": (lambda t: sub(t, B1_FALL_00, r"state=0", "state=1"),
                              r"a point the session does not have: .*state=1"),
    "unknown key": (lambda t: sub(t, B1_FALL_00, r" q_hold=", " qq=1 q_hold="), r"unknown key qq"),
    "missing key": (lambda t: sub(t, B1_FALL_00, r" edge=fall", ""), r"RESULT line lacks edge"),
    "missing value": (lambda t: sub(t, B1_FALL_00, r" wh_b=\S+", ""), r"RESULT line lacks wh_b"),
    "key twice": (lambda t: sub(t, B1_FALL_00, r" j=0 ", " j=0 j=0 "), r"RESULT field j twice"),
    "unknown block": (lambda t: sub(t, B1_FALL_00, r"block=1", "block=4"), r"unknown or missing block '4'"),
    "no block": (lambda t: sub(t, B1_FALL_00, r"block=1 ", ""), r"unknown or missing block None"),
    "no end": (lambda t: drop(t, "RESULT end"), r"did not reach its end"),
    "line after the end": (lambda t: t + B1_FALL_00 + "sl=1\n", r"RESULT line after the end line"),
    "field without =": (lambda t: sub(t, B3_RISE_11, r"v_end=(\S+)", r"v_end \1"), r"unparsed RESULT field 'v_end'"),
    "no C_max": (lambda t: drop(t, CMAX), r"printed no C_max"),
    "C_max twice": (lambda t: t.replace(line_of(t, CMAX), line_of(t, CMAX) + "\n" + line_of(t, CMAX)),
                    r"C_max printed twice"),
    "C_max line missing": (lambda t: drop(t, "RESULT block=2l pin=a out=y edge=fall"),
                           r"C_max lines do not match the line steps \(first: a y fall 0\)"),
    "effort point missing": (lambda t: drop(t, B2_EFFORT_FALL_3),
                             r"block 2 pin A->Y edge fall state - effort i=-1 j=3: no RESULT line"),
    "effort point not in the plan": (lambda t: sub(t, B2_EFFORT_FALL_3, r" j=3 ", " j=6 "),
                                     r"a point the session does not have: RESULT block=2 .*i=nom j=6"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_parse_garbled_fails(case):
    garble, message = GARBLED[case]
    text = garble(LOG.read_text())
    assert text != LOG.read_text()
    with pytest.raises(YocinError, match=f"^{INV}: .*{message}"):
        parse(text)


def test_parse_maps_lower_case_names_back():
    """ngspice prints pin and output names in lower case; the plan keys them so, and where() names the
    cell's own pin."""
    s = step(steps_2x2(NAND2), block=3, pin="B", edge="fall", i=0, j=1)
    assert s.key() == ("3", "b", "y", "fall", "1", "0", "1")
    assert "pin B->Y" in s.where()


# --- real runs ------------------------------------------------------------------------------------

def run_inv_2x2(tmp_path, shape=None):
    b = jobs.basis(INV, CORNER)
    steps = b.steps(nldm_points=2, cap_points=2)
    text = b.deck(nominal_result(), shape=shape, nldm_points=2, cap_points=2)
    by_id, extra = session.run(text, tmp_path / "run", steps, INV)
    return steps, by_id, extra, b.th, b.corner


def test_session_runs_inv_1(tmp_path):
    """One real ngspice session of inv_1 on 2 x 2 grids (~6 s): every point, at the nominal job's figures,
    C in range on each edge; the same figures as the committed fixture to 5 digits (same deck, same run)."""
    steps, by_id, extra, th, corner = run_inv_2x2(tmp_path)
    nom = nominal_result()
    fixture, fx = parse(LOG.read_text())
    assert extra["cmax"] == near(fx["cmax"], rel=1e-5)
    for s in steps:
        rec = by_id[s.id]
        assert rec == pytest.approx(fixture[s.id], rel=1e-5, abs=1e-21), s.where()
        if s.block == 1 and s.kind == "nominal":
            assert rec["sl"] == near(nom[f"slew_nom_{s.edge}"], rel=1e-5)
            assert rec["ld"] == near(nom["load_nom"], rel=1e-5)
            c_sw, _, _ = pincap.step_caps(rec, s.edge, Edge(s.edge, th, corner.vdd).frac, corner.vdd, s.where())
            assert 1e-15 < c_sw < 4e-15, (s.edge, c_sw)


def test_session_fo4_edge_study_runs(tmp_path):
    """The edge-shape study (never for lib/): every input edge is the FO4 stage's own shape, scaled so that
    its slew-threshold time is the step's slew; the measured input window must be that slew."""
    steps, by_id, _, _, _ = run_inv_2x2(tmp_path, shape="fo4")
    for s in steps:
        rec = by_id[s.id]
        assert rec["w_b"] - rec["w_a"] == near(rec["sl"], rel=2e-3), s.where()


def test_session_pin_capacitance_against_hand_calculation():
    """The session's own measurement of inv_1 A (block 1, table step at 10 ps and the grid's largest
    load, from the real session in the fixture) against the hand calculation of its gate capacitance
    (oxide capacitance and overlap of the two devices, plus the extracted wiring on A; tests/handcalc.py).
    At 10 ps the output barely moves inside the window, so the charge is gate and wiring alone. Band 0.6
    to 1.05 of the hand figure, as in the held-out test: a factor of 2 either way falls outside, and a
    swapped edge (rise charge read on the fall step) has the wrong sign, which pincap refuses."""
    from handcalc import hand_gate_capacitance_ff
    hand = hand_gate_capacitance_ff(ROOT / "netlists" / f"{INV}.spice", "A")
    by_id, _ = parse(LOG.read_text())
    steps = steps_2x2()
    fast_heavy = [s for s in steps if s.block == 1 and s.kind == "table" and s.i == 0 and s.j == 1]
    assert {s.edge for s in fast_heavy} == {"rise", "fall"}
    for s in fast_heavy:
        rec = by_id[s.id]
        c_sw, c_hold, _ = pincap.step_caps(rec, s.edge, 0.6, VDD, s.where())
        for c in (c_sw * 1e15, c_hold * 1e15):
            assert 0.6 * hand < c < 1.05 * hand, (s.edge, c, hand)
        for factor in (0.5, 2.0):
            assert not 0.6 * hand < factor * c_sw * 1e15 < 1.05 * hand
        other = "fall" if s.edge == "rise" else "rise"
        with pytest.raises(YocinError, match="charge"):
            pincap.step_caps(rec, other, 0.6, VDD, s.where())


def test_step_rule_by_hand_and_in_the_deck():
    """session.step_rule at one point by hand: 60 ps slew (ramp 100 ps from 100 ps), 10 fF, tra 20 ps,
    trb 1e4 s/F: settle 3 x (20 + 100) + 50 = 410 ps, stop 610 ps, max step min(100/20, 610/2000) = 0.305 ps;
    and the deck renders the same rule."""
    t = session.step_rule(60e-12, 10e-15, 0.6, 20e-12, 1e4)
    assert t == pytest.approx(dict(t1=200e-12, stop=610e-12, tmax=0.305e-12), rel=1e-12)
    text = deck(NAND2)
    for line in ("let tstop = t1 + 3*(tra + trb*ld) + 50p", "let tmax = tr/20", "if tmax > tstop/2000",
                 "let tmax = tstop/2000"):
        assert line in text, line
