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
    the nand2_1 session (10 x 10 capacitance tables, 9 x 8 NLDM) stays under 600 lines, where the deck unrolled
    over its grid points held 13,895."""
    five, eight = deck(NAND2, 5), deck(NAND2, 8)
    assert five != eight
    assert len(five.splitlines()) == len(eight.splitlines())
    assert len(deck(NAND2).splitlines()) < 600


def test_deck_loops_and_one_instance():
    """Pins, edges, states and grids loop in the control language; one instance, no FO4 chain (review F2)."""
    text = deck(NAND2)
    for loop in ("foreach pin $group", "foreach edge rise fall", "foreach k 0 1", "foreach i 0 1 2 3 4 5",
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


def test_deck_drives_each_h_at_its_effort_slew():
    text = deck(NAND2)
    nom = nominal_result()
    for e in ("rise", "fall"):
        assert f"compose effslew_{e} values {' '.join(f'{x:.6e}' for x in nom['effort_slew'][e])}\n" in text
    assert "let sl = effslew_{$edge}[$j]" in text


@pytest.mark.parametrize("garble, msg", [
    (lambda n: n.pop("effort_slew"), "holds no effort slews per edge"),
    (lambda n: n["effort_slew"].pop("fall"), "holds no effort slews per edge"),
    (lambda n: n["effort_slew"]["rise"].pop(), "effort slews of the rise edge are not 6 positive numbers"),
    (lambda n: n["effort_slew"]["fall"].__setitem__(2, -1e-11), "effort slews of the fall edge are not 6"),
    (lambda n: n["effort_slew"]["fall"].__setitem__(0, "x"), "effort slews of the fall edge are not 6"),
    (lambda n: n["effort_slew"]["rise"].__setitem__(5, float("nan")), "effort slews of the rise edge are not 6"),
])
def test_nominal_result_with_missing_or_garbled_effort_slews_fails(garble, msg):
    nom = nominal_result()
    garble(nom)
    b = jobs.basis(INV, CORNER)
    with pytest.raises(YocinError, match=f"inv_1 at {CORNER}: the nominal result.*{msg}"):
        session.render(b.cell, b.corner, nom, TH, VDD, MAX_TR, b.kit.models, ROOT / "netlists", b.kit.supplies)


def test_pins_that_differ_only_in_case_fail():
    """ngspice reads every name in lower case, so A and a would be one source."""
    two = cells.Cell("twin", ["A", "a"], {"A": "switching", "a": "switching"},
                     {"Y": cells.Output("Y", "!(A&a)")})
    with pytest.raises(YocinError, match="differ only in case"):
        session.build_steps(two, TH, VDD, MAX_TR)


def test_nldm_slew_index_adds_the_middle_of_its_last_interval():
    """10 ps to 1.5 ns in 8 geometric points, and sqrt(0.7332 ns x 1.5 ns) = 1.0487 ns between the last two: 9
    slews, the deck's loop and the plan's grid points alike."""
    slews = session.nldm_slew_grid(10e-12, 1.5e-9, 8)
    assert len(slews) == 9 and slews[0] == 10e-12 and slews[-1] == near(1.5e-9)
    assert slews[6] == near(10e-12 * 150 ** (6 / 7)) and slews[6] == near(0.7332e-9, rel=1e-4)
    assert slews[7] == near(1.0487e-9, rel=1e-4)
    assert slews == sorted(slews)
    steps = session.build_steps(cells.get_cell(INV), TH, VDD, MAX_TR)
    grid = {(s.i, s.j) for s in steps if s.block == 3 and s.kind == "grid"}
    assert grid == {(i, j) for i in range(9) for j in range(8)}
    text = deck(INV)
    assert "foreach i 0 1 2 3 4 5 6 7 8\n" in text and "foreach j 0 1 2 3 4 5 6 7\n" in text
    (line,) = [ln for ln in text.splitlines() if ln.startswith("compose nldmslew values")]
    assert [float(x) for x in line.split()[3:]] == near(slews, rel=1e-4)


def test_deck_refuses_a_grid_of_one_point():
    with pytest.raises(YocinError, match="at least 2"):
        deck(NAND2, 1)


# --- the parser -----------------------------------------------------------------------------------

def test_parse_real_log():
    steps = steps_2x2()
    by_id, extra = parse(LOG.read_text())
    assert sorted(by_id) == [s.id for s in steps] and len(steps) == 24 + 16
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
    "state not in the plan": (lambda t: sub(t, B1_NOM_RISE, r"state=0", "state=1"),
                              r"a point the session does not have: .*state=1"),
    "table state not an index": (lambda t: sub(t, B1_FALL_00, r"state=0", "state=x"),
                                 r"table state 'x' is not a state index"),
    "unknown key": (lambda t: sub(t, B1_FALL_00, r" q_hold=", " qq=1 q_hold="), r"unknown key qq"),
    "missing key": (lambda t: sub(t, B1_FALL_00, r" edge=fall", ""), r"RESULT line lacks edge"),
    "missing value": (lambda t: sub(t, B1_FALL_00, r" wh_b=\S+", ""), r"RESULT line lacks wh_b"),
    "key twice": (lambda t: sub(t, B1_FALL_00, r" j=0 ", " j=0 j=0 "), r"RESULT field j twice"),
    "unknown block": (lambda t: sub(t, B1_FALL_00, r"block=1", "block=9"), r"unknown or missing block '9'"),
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
    trb 1e4 s/F, tda 30 ps, tdb 5e3 s/F: settle 30 + 50 + 3 x (20 + 100) + 50 = 490 ps, stop 690 ps, max step
    min(100/20, 690/2000) = 0.345 ps; and the deck renders the same rule."""
    t = session.step_rule(60e-12, 10e-15, 0.6, 20e-12, 1e4, 30e-12, 5e3)
    assert t == pytest.approx(dict(t1=200e-12, stop=690e-12, tmax=0.345e-12), rel=1e-12)
    text = deck(NAND2)
    for line in ("let tstop = t1 + tda + tdb*ld + 3*(tra + trb*ld) + 50p", "let tmax = tr/20", "if tmax > tstop/2000",
                 "let tmax = tstop/2000"):
        assert line in text, line


# --- bad input: the cells file against the netlist, an output off its rail in a held run ---------------

@pytest.mark.parametrize("inputs, outputs", [(["A", "B"], ["Y"]), ([], ["Y"]), (["A"], ["Y", "Z"]),
                                             (["B"], ["Y"])])
def test_cells_entry_unlike_subckt_ports_fails_naming_both(inputs, outputs):
    """An input the netlist lacks, one it has and the file lacks, an extra output, a renamed input."""
    from types import SimpleNamespace
    b = jobs.basis(INV, CORNER)
    nl = ROOT / "netlists" / f"{INV}.spice"
    ports = session.subckt_ports(nl, INV)
    cell = SimpleNamespace(name=INV, inputs=inputs, outputs={o: None for o in outputs})
    with pytest.raises(YocinError, match=re.escape(f"inputs {inputs} and outputs {outputs} differ from the ports")
                       + r".*\['A', 'Y'\]"):
        session.check_ports(cell, ports, b.kit.supplies, nl)
    session.check_ports(SimpleNamespace(name=INV, inputs=["A"], outputs={"Y": None}), ports, b.kit.supplies, nl)


def test_cells_entry_unlike_subckt_ports_fails_in_render(tmp_path):
    """The deck is never rendered for an entry whose pins are not the subckt's: a cells file naming inv_1
    with an input B."""
    f = tmp_path / "cells.toml"
    f.write_text(f'[{INV}]\ninputs = ["A", "B"]\npin_class = {{ A = "switching", B = "switching" }}\n'
                 'outputs.Y = { function = "!(A&B)" }\n')
    cell = cells.load_cells(f)[INV]
    b = jobs.basis(INV, CORNER)
    with pytest.raises(YocinError, match=r"inputs \['A', 'B'\] .* differ from the ports of \.subckt "
                                         rf"{INV} in .*: \['A', 'Y'\]"):
        session.render(cell, b.corner, nominal_result(), TH, VDD, MAX_TR, b.kit.models, ROOT / "netlists",
                       b.kit.supplies, nldm_points=2, cap_points=2)


def test_session_output_between_rails_stops_at_the_level_check(tmp_path):
    """A real 2 x 2 session (~6 s) of inv_1 with an 8 kOhm pull-up added on Y in a copy of its netlist: with A high
    Y sits more than 10 % of vdd above ground, off the rail the function gives, so the deck stops after its
    level lines and the check names pin, state, output and both levels (block 1's v_pre check would be next)."""
    nl_dir = tmp_path / "netlists"
    nl_dir.mkdir()
    text = (ROOT / "netlists" / f"{INV}.spice").read_text()
    text = text.replace("\n.ends", "\nRPULL Y VPWR 8k\n.ends")
    assert "RPULL" in text
    (nl_dir / f"{INV}.spice").write_text(text)
    b = jobs.basis(INV, CORNER)
    steps = b.steps(nldm_points=2, cap_points=2)
    deck_text = b.deck(nominal_result(), nl_dir, nldm_points=2, cap_points=2, run_dir=tmp_path / "run")
    with pytest.raises(YocinError, match=rf"^{INV}/A: in side state no side input with A = 1, output Y sits at "
                                         r"0\.\d+ V, but the function !A gives 0 \(0 V\)"):
        session.run(deck_text, tmp_path / "run", steps, INV,
                    levels=lambda log: session.check_levels(b.cell, log, VDD, list(b.cell.inputs)))
    assert "RESULT block=2" not in (tmp_path / "run" / "session.log").read_text()


# --- block 1's table state: the deck's pick, checked against the nominal charges -------------------------

A221 = "sky130_fd_sc_hd__a221oi_2"


def picked(charges, pick, other_pick=None):
    """a221oi_2's plan on 2 x 2 grids with synthetic records: nominal charges of pin A1 rise by state
    index (C proportional), every other nominal point 1 fC; each table point of A1 rise names `pick`
    (its first one `other_pick` when given), every other table the pin's first sensitising state."""
    cell = cells.get_cell(A221)
    steps = session.build_steps(cell, TH, VDD, MAX_TR, nldm_points=2, cap_points=2)
    lay = session.layout(cell)
    res, first = {}, True
    for s in steps:
        if s.block != 1:
            res[s.id] = {}
            continue
        sign = 1 if s.edge == "rise" else -1
        mine = (s.pin, s.edge) == ("A1", "rise")
        if s.kind == "nominal":
            res[s.id] = dict(q_sw=sign * (charges.get(s.k, 1e-15) if mine else 1e-15))
        else:
            k = pick if mine else min(lay.tables[s.pin])
            if mine and first and other_pick is not None:
                k, first = other_pick, False
            res[s.id] = dict(q_sw=sign * 1e-15, k=k)
    return cell, steps, res


def test_resolve_tables_fills_in_the_picked_state():
    """A1's sensitising states are those with A2 = 1 and neither B1 & B2 nor C1: the pick of the largest
    charge among them is taken, its state, output and outputs before the edge filled in."""
    lay = session.layout(cells.get_cell(A221))
    sens = sorted(lay.tables["A1"])
    assert len(sens) == 3
    cell, steps, res = picked({sens[0]: 4.0e-15, sens[1]: 4.2e-15, sens[2]: 4.1e-15}, sens[1])
    out = session.resolve_tables(cell, steps, res)
    tab = [s for s in out if s.block == 1 and s.kind == "table" and (s.pin, s.edge) == ("A1", "rise")]
    assert len(tab) == 4 and all(s.k == sens[1] for s in tab)
    assert all(s.state == lay.states["A1"][sens[1]] and s.output == "Y" and s.held == {"Y": 1} for s in tab)
    assert all(s.k >= 0 for s in out)


@pytest.mark.parametrize("order", [(4.2e-15, 4.0e-15), (4.0e-15, 4.2e-15)])
def test_resolve_tables_pick_not_largest_fails(order):
    """Unequal charges in both orders: a pick of the smaller one fails, naming both states."""
    sens = sorted(session.layout(cells.get_cell(A221)).tables["A1"])
    ch = {sens[0]: order[0], sens[1]: order[1], sens[2]: 1e-15}
    small = sens[0] if order[0] < order[1] else sens[1]
    big = sens[1] if small == sens[0] else sens[0]
    cell, steps, res = picked(ch, small)
    with pytest.raises(YocinError, match=rf"A1 rise: the deck's table state {small} .* is not the largest C "
                                         rf"at the nominal point \(state {big},"):
        session.resolve_tables(cell, steps, res)
    cell, steps, res = picked(ch, big)
    session.resolve_tables(cell, steps, res)


def test_resolve_tables_near_tie_within_printed_digits_passes():
    """The deck compares unrounded charges; within REPICK_TOL of the largest, its pick stands."""
    sens = sorted(session.layout(cells.get_cell(A221)).tables["A1"])
    q = 4.0e-15
    cell, steps, res = picked({sens[0]: q, sens[1]: q * (1 - 0.5 * session.REPICK_TOL), sens[2]: 1e-15}, sens[1])
    session.resolve_tables(cell, steps, res)
    cell, steps, res = picked({sens[0]: q, sens[1]: q * (1 - 2 * session.REPICK_TOL), sens[2]: 1e-15}, sens[1])
    with pytest.raises(YocinError, match="is not the largest C"):
        session.resolve_tables(cell, steps, res)


def test_resolve_tables_two_states_or_a_non_sensitising_one_fails():
    lay = session.layout(cells.get_cell(A221))
    sens = sorted(lay.tables["A1"])
    quiet = next(k for k in range(len(lay.states["A1"])) if k not in lay.tables["A1"])
    ch = {sens[0]: 4.2e-15, sens[1]: 4.0e-15, sens[2]: 4.1e-15}
    cell, steps, res = picked(ch, sens[0], other_pick=sens[1])
    with pytest.raises(YocinError, match=rf"A1 rise: table points in states \[{sens[0]}, {sens[1]}\], not one"):
        session.resolve_tables(cell, steps, res)
    cell, steps, res = picked(ch, quiet)
    with pytest.raises(YocinError, match=f"A1 rise: the deck's table state {quiet} does not sensitise A1"):
        session.resolve_tables(cell, steps, res)


# --- one_record: the reader of a second simulation's single RESULT line ----------------------------------

ONE = "RESULT block=b x=1.5E-11 y=2E-12\nRESULT end\n"


def test_one_record_reads_its_line():
    assert session.one_record(ONE, "w", "deck", "b", ("x", "y")) == {"x": 1.5e-11, "y": 2e-12}


@pytest.mark.parametrize("garble, msg", [
    (lambda t: t.replace("RESULT end\n", ""), "the deck did not reach its end"),
    (lambda t: t.splitlines()[0] + "\n" + t, "deck figures printed twice"),
    (lambda t: t.replace(" y=", " z=1 y="), "unknown key z"),
    (lambda t: t.replace(" y=2E-12", ""), "lacks y"),
    (lambda t: t.replace("x=1.5E-11", "x="), "x = '' is not a number"),
    (lambda t: t.replace("x=1.5E-11", "x=nan"), "x is nan"),
    (lambda t: t.replace("x=1.5E-11", "x=-1.5E-11"), "x = -1.5000e-11 is not positive"),
    (lambda t: t.replace("x=1.5E-11", "x=0"), r"x = 0.0000e\+00 is not positive"),
    (lambda t: t.replace("block=b", "block=c"), "unknown or missing block 'c'"),
    (lambda t: "RESULT end\n", "no deck figures"),
    (lambda t: "Error: something\n" + t, "ngspice: Error: something"),
])
def test_one_record_garbled_fails(garble, msg):
    with pytest.raises(YocinError, match=msg):
        session.one_record(garble(ONE), "w", "deck", "b", ("x", "y"))


# --- side-state levels against the function ---------------------------------------------------------------

def level_text(cell, vdd=1.8, change=None):
    """The level lines a deck prints for every pin of cell, each output at the function's rail; change maps
    (pin, state, level, out) to another measured voltage."""
    lines = []
    for pin in cell.inputs:
        for k, side in enumerate(cells.side_states(cell, pin)):
            for level in (0, 1):
                for out in cell.outputs:
                    want = cells.output_level(cell, out, {**side, pin: level})
                    v = (change or {}).get((pin, k, level, out), want * vdd)
                    lines.append(f"RESULT block=lv pin={pin.lower()} state={k} level={level} out={out.lower()} "
                                 f"want={want} v={v}")
    return "\n".join(lines) + "\n"


def check(cell, text):
    session.check_levels(cell, text, 1.8, list(cell.inputs))


@pytest.mark.parametrize("want, v, ok", [(1, 1.8 - 0.179, True), (1, 1.8 - 0.181, False),
                                         (0, 0.179, True), (0, 0.181, False)])
def test_levels_just_inside_and_just_past_the_rail(want, v, ok):
    """nand2_1, A = 1 in state B = 1 gives Y = 0, A = 0 gives 1: 10 % of 1.8 V is 0.18 V."""
    nand = cells.get_cell(NAND2)
    level = 0 if want else 1
    text = level_text(nand, change={("A", 1, level, "Y"): v})
    if ok:
        check(nand, text)
    else:
        with pytest.raises(YocinError, match=rf"{NAND2}/A: in side state B=1 with A = {level}, output Y sits at "
                                             rf"{v:.3f} V, but the function !\(A&B\) gives {want}"):
            check(nand, text)


LEVEL_GARBLED = {
    "line missing": (lambda t: "\n".join(x for x in t.splitlines() if not x.startswith("RESULT block=lv pin=b state=0 "
                                                                                         "level=1")),
                     r"no level line for Y at B = 1 in state A=0"),
    "line twice": (lambda t: t + t.splitlines()[0] + "\n", r"level of Y at A = 0 in state 0 printed twice"),
    "value garbled": (lambda t: t.replace("v=1.8", "v=abc", 1), r"v = 'abc' is not a number"),
    "unknown pin": (lambda t: t.replace("pin=b ", "pin=c ", 1), r"level line for a point the deck does not have"),
    "state past the last": (lambda t: t.replace("state=1 ", "state=2 ", 1),
                            r"level line for a point the deck does not have"),
    "key missing": (lambda t: t.replace(" want=1", "", 1), r"RESULT line lacks want"),
    "another function": (lambda t: t.replace("want=1 v=1.8", "want=0 v=1.8", 1),
                         r"the deck's level of Y at A = 0 in state 0 is 0, the function's 1"),
    "no line at all": (lambda t: "", r"no level line for Y at A = 0 in state B=0"),
}


@pytest.mark.parametrize("case", list(LEVEL_GARBLED))
def test_levels_missing_or_garbled_fails(case):
    nand = cells.get_cell(NAND2)
    garble, message = LEVEL_GARBLED[case]
    text = garble(level_text(nand))
    with pytest.raises(YocinError, match=message):
        check(nand, text)


def test_levels_of_two_outputs_name_the_one_that_disagrees():
    """fa_1: SUM wrong in one state, COUT right; the message names SUM, the state and both levels."""
    fa = cells.get_cell("sky130_fd_sc_hd__fa_1")
    check(fa, level_text(fa))
    with pytest.raises(YocinError, match=r"fa_1/CIN: in side state A=1 B=0 with CIN = 1, output SUM sits at 1.800 V, "
                                         r"but the function A\^B\^CIN gives 0"):
        check(fa, level_text(fa, change={("CIN", 2, 1, "SUM"): 1.8}))


def test_levels_only_the_jobs_pins():
    """A pin group's deck checks its own pins; a line job and a bench job's one session every pin; each pin
    runs an operating point a side state and pin level."""
    a221 = cells.get_cell("sky130_fd_sc_hd__a221oi_2")
    assert session.level_pins(a221, "B1+C1") == ["B1", "C1"]
    assert session.level_pins(a221, session.LINE) == a221.inputs == session.level_pins(a221, "")
    assert session.level_ops(a221, "B1+C1") == 2 * 16 * 2
    assert session.level_ops(a221, session.LINE) == 5 * 16 * 2
    assert session.level_ops(cells.get_cell(NAND2), "") == 8


def test_levels_real_run_stops_at_a_function_the_netlist_contradicts(tmp_path):
    """Two real line jobs of nand2_1 (~7 s each): described as nand2 its levels pass; described as nor2 the deck
    stops after its level lines, before block 2, and the check names pin, state, output and both levels."""
    import dataclasses
    b = jobs.basis(NAND2, CORNER)
    nor = cells.Cell(b.cell.name, b.cell.inputs, b.cell.pin_class, {"Y": cells.Output("Y", "!(A|B)")})
    for cell, ok, name in ((b.cell, True, "nand"), (nor, False, "nor")):
        text = dataclasses.replace(b, cell=cell).deck(nominal_result(), group=())
        log = session.run_ngspice(text, tmp_path / name, "session", NAND2)
        pins = session.level_pins(cell, session.LINE)
        assert log.count("RESULT block=lv ") == 8
        if ok:
            session.check_levels(cell, log, b.corner.vdd, pins)
            assert "RESULT block=2l" in log
            continue
        assert "RESULT block=2l" not in log and "RESULT end" in log
        with pytest.raises(YocinError, match=rf"{NAND2}/A: in side state B=0 with A = 1, output Y sits at 1.800 V, "
                                             r"but the function !\(A\|B\) gives 0 \(0 V\): the cells file and the "
                                             r"netlist disagree"):
            session.check_levels(cell, log, b.corner.vdd, pins)


def test_ngspice_runs_line_buffered(monkeypatch):
    """Both of ngspice's streams go line-buffered into one pipe, so a model warning on stderr never lands inside
    a RESULT line (a fa_1 bench job at ss_125C_1v80 printed 4464 of them and had a level line cut by them); a
    machine without stdbuf fails, naming it."""
    cmd = session.line_buffered()
    assert cmd[1:3] == ["-oL", "-eL"] and cmd[0].endswith("stdbuf") and cmd[3].endswith("ngspice")
    import shutil
    real = shutil.which
    monkeypatch.setattr(shutil, "which", lambda name: None if name == "stdbuf" else real(name))
    with pytest.raises(YocinError, match="stdbuf is not on PATH"):
        session.line_buffered()
