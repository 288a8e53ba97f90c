"""Held-out check tests."""

import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from yocin import ROOT, YocinError, capmodel
from yocin import heldout as h

DATA = Path(__file__).parent / "data"
NAND2 = DATA / "heldout_nand2_1.cap.json"      # made-up smooth tables, corners all different
NAND2_CELL = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_1"
INV_NETLIST = ROOT / "netlists" / f"{INV}.spice"


def nand2():
    return json.loads(NAND2.read_text())


def two_outputs(z_state: dict | None = None, y_state: dict | None = None, switching: list | None = None) -> dict:
    """The fixture as a cell of two outputs, Y and Z. A fall: Z's own largest-C state is z_state, Y's y_state
    (default the table's state B=1); the outputs that switch in the table's state are those whose own state it
    is, or switching where given."""
    d = nand2()
    d["block_1"] = {"switching_run_loads": ["Y", "Z"], "held_run_holds": ["Y", "Z"]}
    for pin, p in d["pins"].items():
        for e in p["edges"].values():
            e["outputs_before"] = dict(e["outputs_before"], Z=0)
            e["switching_outputs"] = ["Y", "Z"]
            y = e["largest_by_output"]["Y"]
            y["outputs_before"] = e["outputs_before"]
            e["largest_by_output"]["Z"] = dict(y)
    e = d["pins"]["A"]["edges"]["fall"]
    for o, state in (("Z", z_state), ("Y", y_state)):
        if state is not None and state != e["state"]:
            e["largest_by_output"][o] = dict(state=state, outputs_before={"Y": 1, "Z": 1}, c_switching=2.0)
            e["switching_outputs"].remove(o)
    if switching is not None:
        e["switching_outputs"] = switching
    return d


def make_quiet(d: dict, pin: str = "B") -> dict:
    """The fixture with a pin made quiet: no Miller, no output following it, measured in its table's state."""
    d["pins"][pin]["class"] = "quiet"
    for e in d["pins"][pin]["edges"].values():
        e.update(miller=capmodel.MILLER_NA, switching_outputs=[], largest_by_output={},
                 nominal_states=[dict(state=e["state"], sensitising=True, c_switching=2.0, miller=capmodel.MILLER_NA)])
    return d


def save(tmp_path, data, name="m") -> Path:
    path = tmp_path / f"{name}.cap.json"
    capmodel.save(path, data)
    return path


def point(pin="A", edge="rise", kind="off-grid", slew=100.0, load=5.0, state=(), before=(("Y", 1),), outputs=("Y",)):
    return h.Point(pin, edge, kind, slew, load, state, before, outputs)


# ------------------------------------------------------------------------------------------ ratio

@pytest.mark.parametrize("direct, bound", [(10.0, 0.5),     # 5 % of |direct| decides
                                           (1.0, 0.1),      # the 0.1 fF floor decides
                                           (-0.3, 0.1)])    # a negative Miller: |direct|, floor
def test_err_ratio_just_past_and_below_the_limit(direct, bound):
    assert h.err_ratio(direct + 1.01 * bound, direct) > 1
    assert h.err_ratio(direct - 1.01 * bound, direct) > 1
    assert h.err_ratio(direct + 0.99 * bound, direct) < 1
    assert h.err_ratio(direct - 0.99 * bound, direct) < 1


def test_worst_in_both_orders():
    a = h.Row("c", "A", "rise", "C", "off-grid", 100, 5, 2.1, 2.0, ("SUM",), "B&CIN")              # ratio 1.0
    b = h.Row("c", "A", "rise", "Miller", "slow-light", 900, 0.5, 0.9, 0.7, ("COUT",), "B&!CIN")   # ratio 2.0
    assert h.worst([a, b]) is b and h.worst([b, a]) is b
    assert a.ratio == pytest.approx(1.0) and b.ratio == pytest.approx(2.0)
    assert h.worst_line(b) == ("worst: c/A rise Miller for COUT in state B&!CIN at slew 900 ps load 0.5 fF: "
                               "model 0.9000 fF -> direct 0.7000 fF")
    assert h.worst_line(h.worst([h.Row("c", "A", "rise", "C", "off-grid", 100, 5, 3.0, 2.0, ("COUT", "SUM"),
                                       "!B&CIN"), a])).startswith("worst: c/A rise C for COUT/SUM in state !B&CIN ")
    no_side = h.Row("i", "A", "fall", "C", "off-grid", 100, 5, 2.0, 2.0, ("Y",), "")
    assert h.worst_line(no_side).startswith("worst: i/A fall C for Y with no side input at slew 100 ps")
    with pytest.raises(YocinError, match="no figure"):
        h.worst([])


def test_state_text_is_liberty_when_without_equals():
    assert h.state_text({"B": 1, "CIN": 0}) == "B&!CIN"
    assert h.state_text((("A0", 0), ("A1", 1))) == "!A0&A1"
    assert h.state_text({}) == ""


# ----------------------------------------------------------------------------------------- points

def _interval(axis, x):
    return int(np.searchsorted(axis, x)) - 1


def test_points_fixed_seed_off_grid_inside_and_two_in_each_last_interval():
    model = h.load_model(NAND2, "sky130_fd_sc_hd__nand2_1")
    points = h.plan_points(model, 7)
    assert points == h.plan_points(model, 7)
    assert points != h.plan_points(model, 8)
    for pin in ("A", "B"):
        for edge in h.EDGES:
            e = model["pins"][pin]["edges"][edge]
            s, c = e["slew_ps"], e["load_ff"]
            ours = [p for p in points if (p.pin, p.edge) == (pin, edge)]
            drawn = [p for p in ours if p.kind == "off-grid"]
            assert len(drawn) == 4
            for p in drawn:
                assert s[0] < p.slew_ps < s[-1] and c[0] < p.load_ff < c[-1]
                assert not h.on_grid_line(s, p.slew_ps) and not h.on_grid_line(c, p.load_ff)
            assert sum(_interval(s, p.slew_ps) == len(s) - 2 for p in drawn) >= 2
            assert sum(_interval(c, p.load_ff) == len(c) - 2 for p in drawn) >= 2
            (slow,) = [p for p in ours if p.kind == "slow-light"]
            assert (slow.slew_ps, slow.load_ff) == (s[-1], c[0])
            assert {(p.state, p.outputs_before, p.outputs) for p in ours} == {
                (tuple(e["state"].items()), tuple(sorted(e["outputs_before"].items())), ("Y",))}


def _states(points, pin="A", edge="fall"):
    """The (state, outputs) a pin edge was driven in, in order, with the points of each."""
    out: dict = {}
    for p in points:
        if (p.pin, p.edge) == (pin, edge):
            out.setdefault((p.state, p.outputs), []).append(p)
    return out


def test_outputs_whose_states_differ_draw_both(tmp_path):
    """A fall: table state B=1 switches Y; Z's own largest-C state is B=0. Four off-grid points and the
    slow-light point in each, each state with its own draw, off the grid, two in each last interval; the table
    state's points are those of the cell of one output (the draw there does not move)."""
    model = h.load_model(save(tmp_path, two_outputs(z_state={"B": 0})), NAND2_CELL)
    points = h.plan_points(model, 7)
    assert points == h.plan_points(model, 7)
    states = _states(points)
    assert list(states) == [((("B", 1),), ("Y",)), ((("B", 0),), ("Z",))]
    e = model["pins"]["A"]["edges"]["fall"]
    s, c = e["slew_ps"], e["load_ff"]
    table, other = states.values()
    assert [p.kind for p in other] == ["off-grid"] * 4 + ["slow-light"]
    assert other[0].outputs_before == (("Y", 1), ("Z", 1))
    drawn = [p for p in other if p.kind == "off-grid"]
    for p in drawn:
        assert not h.on_grid_line(s, p.slew_ps) and not h.on_grid_line(c, p.load_ff)
    assert sum(_interval(s, p.slew_ps) == len(s) - 2 for p in drawn) >= 2
    assert sum(_interval(c, p.load_ff) == len(c) - 2 for p in drawn) >= 2
    assert {(p.slew_ps, p.load_ff) for p in drawn}.isdisjoint({(p.slew_ps, p.load_ff) for p in table})
    one = [(p.slew_ps, p.load_ff) for p in h.plan_points(h.load_model(NAND2, "sky130_fd_sc_hd__nand2_1"), 7)
           if (p.pin, p.edge) == ("A", "fall")]
    assert [(p.slew_ps, p.load_ff) for p in table] == one
    # the other pin edges are driven in their table state alone
    assert len(_states(points, "A", "rise")) == 1 and len(_states(points, "B", "fall")) == 1


def test_outputs_whose_states_coincide_draw_once(tmp_path):
    model = h.load_model(save(tmp_path, two_outputs()), NAND2_CELL)
    states = _states(h.plan_points(model, 7))
    assert list(states) == [((("B", 1),), ("Y", "Z"))]
    assert len(states[((("B", 1),), ("Y", "Z"))]) == 5


def test_two_outputs_in_one_other_state_draw_it_once_naming_both(tmp_path):
    """Y and Z switch in the table's state B=1, and both have their own largest C at B=0 (a tie at B=1)."""
    d = two_outputs(z_state={"B": 0}, y_state={"B": 0}, switching=["Y", "Z"])
    states = _states(h.plan_points(h.load_model(save(tmp_path, d), NAND2_CELL), 7))
    assert list(states) == [((("B", 1),), ("Y", "Z")), ((("B", 0),), ("Y", "Z"))]


def test_records_in_either_order_draw_the_same_points(tmp_path):
    d = two_outputs(z_state={"B": 0})
    e = d["pins"]["A"]["edges"]["fall"]
    flipped = json.loads(json.dumps(d))
    flipped["pins"]["A"]["edges"]["fall"]["largest_by_output"] = dict(reversed(list(e["largest_by_output"].items())))
    assert h.plan_points(h.load_model(save(tmp_path, d), NAND2_CELL), 3) == \
        h.plan_points(h.load_model(save(tmp_path, flipped, "f"), NAND2_CELL), 3)


def test_one_state_with_two_output_levels_fails(tmp_path):
    d = two_outputs(z_state={"B": 0}, y_state={"B": 0}, switching=["Y"])
    d["pins"]["A"]["edges"]["fall"]["largest_by_output"]["Y"]["outputs_before"] = {"Y": 0, "Z": 1}
    with pytest.raises(YocinError, match="nand2_1/A fall: state !B has two sets of output levels"):
        h.plan_points(h.load_model(save(tmp_path, d), NAND2_CELL), 3)


def test_state_lines_name_the_output_and_both_states():
    d = two_outputs(z_state={"B": 0})
    d["pins"]["A"]["edges"]["fall"]["nominal_states"] = [
        dict(state={"B": 0}, sensitising=True, c_switching=2.0, miller=0.0),
        dict(state={"B": 1}, sensitising=True, c_switching=2.25, miller=0.0)]
    (line,) = h.state_lines(d)
    assert line == ("A fall: also driven in Z's own largest-C state !B (2 fF at the nominal point), beside the "
                    "table's state B, 2.25 fF")
    assert h.state_lines(two_outputs()) == []


def test_on_grid_line_margin():
    axis = [10, 100, 1000]
    assert h.on_grid_line(axis, 100) and h.on_grid_line(axis, 10) and h.on_grid_line(axis, 5)
    assert h.on_grid_line(axis, 100 * 10 ** 0.049) and not h.on_grid_line(axis, 100 * 10 ** 0.051)


def test_quiet_pin_has_no_miller_and_no_slow_light_point():
    model = make_quiet(nand2())
    points = h.plan_points(model, 1)
    assert not [p for p in points if p.pin == "B" and p.kind == "slow-light"]
    assert set(h.model_figures(model, "B", "rise", 100, 5)) == {"C"}
    e = model["pins"]["A"]["edges"]["fall"]
    got = h.model_figures(model, "A", "fall", 100, 5)
    assert got == {"C": capmodel.interpolate(e["slew_ps"], e["load_ff"], e["c_switching"], 100, 5),
                   "Miller": capmodel.interpolate(e["slew_ps"], e["load_ff"], e["miller"], 100, 5)}


# ------------------------------------------------------------------------------------------ model

def test_missing_model_fails(tmp_path):
    with pytest.raises(YocinError, match="missing.cap.json is missing"):
        h.load_model(tmp_path / "missing.cap.json", "sky130_fd_sc_hd__nand2_1")


@pytest.mark.parametrize("garble, says", [
    (lambda t, d: t[:len(t) // 2], "is not JSON"),
    (lambda t, d: "[1, 2]", "garbled"),
    (lambda t, d: d["pins"]["A"].pop("class") and json.dumps(d), "pin A lacks class"),
    (lambda t, d: d["pins"]["A"].update({"class": "clocked"}) or json.dumps(d), "pin A has class 'clocked'"),
    (lambda t, d: d["pins"]["B"]["edges"]["fall"]["miller"].pop() and json.dumps(d), "B fall miller is not a 6 x 6"),
    (lambda t, d: d["thresholds"].update(slew_upper_fall=10) or json.dumps(d), "fall edge"),
    (lambda t, d: d["pins"]["A"]["edges"]["rise"].update(outputs_before={"Y": 2}) or json.dumps(d), "A rise outputs_before"),
])
def test_garbled_model_fails(tmp_path, garble, says):
    path = tmp_path / "g.cap.json"
    path.write_text(garble(NAND2.read_text(), nand2()))
    with pytest.raises(YocinError, match=re.escape(str(path))) as e:
        h.load_model(path, "sky130_fd_sc_hd__nand2_1")
    assert says in str(e.value)


def _fall(d):
    return d["pins"]["A"]["edges"]["fall"]


@pytest.mark.parametrize("garble, says", [
    (lambda d: d["block_1"].update(held_run_holds=["Y"]), "block 1 loaded the outputs ['Y', 'Z'] and held ['Y']"),
    (lambda d: d["block_1"].update(switching_run_loads=[]), "block_1 switching_run_loads [] is not a list"),
    (lambda d: d["block_1"].update(switching_run_loads=["Y", "Y"], held_run_holds=["Y", "Y"]),
     "is not a list of distinct output names"),
    (lambda d: _fall(d).update(switching_outputs=[]), "A fall switching_outputs [] is not outputs of the cell"),
    (lambda d: _fall(d).update(switching_outputs=["Y", "W"]), "A fall switching_outputs ['Y', 'W'] is not outputs"),
    (lambda d: _fall(d).update(outputs_before={"Y": 0}), "A fall outputs_before {'Y': 0} is not the outputs ['Y', 'Z']"),
    (lambda d: _fall(d)["largest_by_output"].pop("Y"), "A fall: Y switches in the table's state but has no "
                                                        "largest_by_output record"),
    (lambda d: _fall(d)["largest_by_output"].update(W=_fall(d)["largest_by_output"]["Z"]),
     "A fall largest_by_output names ['W'], not outputs"),
    (lambda d: _fall(d)["largest_by_output"]["Z"].update(state={"B": 0, "C": 1}),
     "A fall largest_by_output Z state {'B': 0, 'C': 1} is not the side inputs ['B']"),
    (lambda d: _fall(d)["largest_by_output"]["Z"].update(state={"B": 2}), "largest_by_output Z state {'B': 2}"),
    (lambda d: _fall(d)["largest_by_output"]["Z"].update(outputs_before={"Y": 1}),
     "A fall largest_by_output Z outputs_before {'Y': 1} is not the outputs"),
    (lambda d: _fall(d)["largest_by_output"]["Z"].update(c_switching=0), "Z c_switching 0 is not a positive number"),
    (lambda d: _fall(d)["largest_by_output"]["Z"].update(c_switching="2"), "Z c_switching '2' is not a positive"),
])
def test_garbled_outputs_fail(tmp_path, garble, says):
    d = two_outputs(z_state={"B": 0})
    garble(d)
    path = tmp_path / "g.cap.json"
    path.write_text(json.dumps(dict(d, schema=capmodel.SCHEMA)))
    with pytest.raises(YocinError, match=re.escape(str(path))) as e:
        h.load_model(path, NAND2_CELL)
    assert says in str(e.value)


def test_quiet_pin_switches_no_output(tmp_path):
    d = make_quiet(nand2())
    h.load_model(save(tmp_path, d), NAND2_CELL)
    d["pins"]["B"]["edges"]["rise"]["switching_outputs"] = ["Y"]
    with pytest.raises(YocinError, match=r"B rise switching_outputs \['Y'\] is not empty, as no output follows"):
        h.load_model(save(tmp_path, d), NAND2_CELL)


def test_model_of_another_corner_fails(tmp_path):
    args = h_args(model=NAND2, corner="tt_100C_1v80", temp=100.0)
    s = h.setup(args, env={})
    with pytest.raises(YocinError, match="for corner 'tt_025C_1v80', the run is at tt_100C_1v80"):
        h._conditions(s, h.load_model(NAND2, "sky130_fd_sc_hd__nand2_1"))


def h_args(**given):
    fields = dict(cell="sky130_fd_sc_hd__nand2_1", model=None, seed=None, corner=None, netlist=None, models=None,
                  process=None, corner_vdd=None, temp=None, work=None)
    return type("Args", (), fields | given)()


def test_signoff_environment_incomplete_or_mixed_with_hand_flags_fails(tmp_path):
    env = {h.ENV["dir"]: str(tmp_path), h.ENV["netlist"]: "cells.spice", h.ENV["corner"]: "tt_025C_1v80",
           h.ENV["process"]: "tt", h.ENV["vdd"]: "1.8", h.ENV["temp"]: "25"}
    with pytest.raises(YocinError, match="SIGNOFF_HEADER is not set"):
        h.setup(h_args(), env)
    env[h.ENV["header"]] = "header.spice"
    assert h.setup(h_args(), env).seed == h.DEFAULT_SEED
    assert h.setup(h_args(), env | {h.ENV["seed"]: "3"}).seed == 3
    with pytest.raises(YocinError, match="--netlist is for runs by hand"):
        h.setup(h_args(netlist="x.spice"), env)
    with pytest.raises(YocinError, match="SIGNOFF_VDD='1v8' is not a number"):
        h.setup(h_args(), env | {h.ENV["vdd"]: "1v8"})


# ---------------------------------------------------------------------------------------- results

def _steps():
    return [h.Step(0, point("A", "rise", slew=100.0, load=5.0, state=(("B", 1),)), 20, 80),
            h.Step(1, point("B", "fall", slew=50.0, load=2.0, state=(("A", 1),), before=(("Y", 0),)), 20, 80)]


GOOD = ("STEP 0 A rise\nRESULT step=0 t1=1e-10 t2=2e-10 q_sw=-2.4e-15 q_hold=-2.2e-15\n"
        "STEP 1 B fall\nRESULT step=1 t1=1e-10 t2=1.5e-10 q_sw=2.3e-15 q_hold=2.2e-15\n")


def test_results_read():
    a, b = h.read_results(GOOD, _steps(), 1.8, "nand2")
    assert a.c_sw_ff == pytest.approx(2.4 / 1.08) and a.miller_ff == pytest.approx(0.2 / 1.08)
    assert b.c_held_ff == pytest.approx(2.2 / 1.08)


@pytest.mark.parametrize("broken, says", [
    (GOOD.replace("t2=1.5e-10", "t2="), "measure t2 failed"),
    (GOOD.replace("STEP 1 B fall\n", "STEP 1 B fall\nError: measure  t1  when(WHEN) : out of interval\n"), "ngspice: Error"),
    (GOOD.replace("q_hold=2.2e-15", "q_hold=nan"), "q_hold is nan"),
    (GOOD.replace("q_sw=2.3e-15", "q_sw=-2.3e-15"), "wrong charge sign on X_sw"),
    (GOOD.replace("q_hold=2.2e-15", "q_hold=0"), "wrong charge sign on X_hold"),
    (GOOD.replace("t1=1e-10 t2=1.5e-10", "t1=1.5e-10 t2=1e-10"), "reversed window"),
    (GOOD.replace("t2=1.5e-10", "t2=1.6e-10"), "is not the point's slew"),
    (GOOD.replace("RESULT step=1", "RESULT step=9"), "no RESULT line"),
])
def test_results_fail_naming_the_item(broken, says):
    with pytest.raises(YocinError) as e:
        h.read_results(broken, _steps(), 1.8, "nand2")
    assert says in str(e.value) and "nand2/B fall at slew 50 ps load 2 fF" in str(e.value)


def test_subckt_ports(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text("* x\n.SUBCKT sky130_fd_sc_hd__nand2_1 A B\n+ VGND VNB VPB VPWR Y\nX0 a b c\n.ends\n")
    assert h.subckt_ports(net, "sky130_fd_sc_hd__nand2_1") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(YocinError, match="has no .subckt sky130_fd_sc_hd__inv_1"):
        h.subckt_ports(net, INV)


# ------------------------------------------------------------------------------- one real ngspice run

from handcalc import hand_gate_capacitance_ff  # noqa: E402


def test_inv_1_direct_against_hand_calculation(tmp_path):
    """inv_1 A at 10 ps slew and 50 fF: the output barely moves inside the 10 ps window, so Miller is
    nil and C_sw, C_held are the gate and wiring charge alone. The hand figure (2.79 fF) counts both
    channels inverted over the whole 20-80 % window; the pfet (|Vth| about 1 V) is inverted over only part
    of it, and BSIM4's charge sits below the oxide, so the direct C lies below: 2.13 fF rise, 2.07 fF fall.
    Band: 0.6 to 1.05 of the hand figure (1.05 covers the fringe and light-doped overlaps left out). A
    factor of 2 either way (0.38 or 1.52) falls outside. A swapped edge cannot reach the band: its charge
    has the wrong sign, which read_results refuses; the fall step here checks that sign path on a real run."""
    hand = hand_gate_capacitance_ff(INV_NETLIST, "A")
    assert 2.7 < hand < 2.9
    model = {"thresholds": {"slew_lower_rise": 20, "slew_upper_rise": 80, "slew_lower_fall": 20,
                            "slew_upper_fall": 80},
             "block_1": {"switching_run_loads": ["Y"], "held_run_holds": ["Y"]},
             "pins": {"A": {"class": "switching", "edges": {
                 "rise": {"state": {}, "outputs_before": {"Y": 1}}, "fall": {"state": {}, "outputs_before": {"Y": 0}}}}}}
    points = [point("A", "rise", "test", 10.0, 50.0, before=(("Y", 1),)),
              point("A", "fall", "test", 10.0, 50.0, before=(("Y", 0),))]
    models, _ = h._kit_models()
    (tmp_path / "header.spice").write_text(f'.lib "{models}" tt\n.temp 25\n.param vdd=1.8\n')
    text, steps = h.render_deck(INV, h.subckt_ports(INV_NETLIST, INV), model, points, 1.8, corner="tt_025C_1v80",
                                process="tt", temp=25, seed=0, header="header.spice",
                                netlist=h._include(INV_NETLIST, tmp_path))
    (tmp_path / "heldout.sp").write_text(text)
    rise, fall = h.read_results(h.simulate(tmp_path / "heldout.sp"), steps, 1.8, INV)
    for d in (rise, fall):
        for c in (d.c_sw_ff, d.c_held_ff):
            assert 0.6 * hand < c < 1.05 * hand, (c, hand)
        assert abs(d.miller_ff) < 0.02


def test_run_under_signoff_environment(tmp_path, monkeypatch, capsys):
    """The whole command as signoff starts it, on inv_1 with the fixture's A tables (made up, so the ratio
    is whatever it is): one deck in SIGNOFF_DIR, the table, one figure line, the worst; then a missing model."""
    data = nand2()
    data["cell"] = INV
    data["pins"] = {"A": data["pins"]["A"]}
    for e in data["pins"]["A"]["edges"].values():
        e["state"] = e["largest_by_output"]["Y"]["state"] = {}
    model = tmp_path / "inv.cap.json"
    model.write_text(json.dumps(data))
    models, _ = h._kit_models()
    (tmp_path / "header.spice").write_text(f'.lib "{models}" tt\n.temp 25\n.param vdd=1.8\n')
    (tmp_path / "cells.spice").write_text(INV_NETLIST.read_text())
    env = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
           "corner": "tt_025C_1v80", "process": "tt", "vdd": "1.8", "temp": "25", "seed": ""}
    for key, value in env.items():
        monkeypatch.setenv(h.ENV[key], str(value))
    assert h.main(["--cell", INV, "--model", str(model)]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = [line for line in out if " = " in line]
    assert len(figures) == 1 and figures[0].startswith("cap_err_ratio = ")
    rows = [line.split() for line in out if line.startswith("A ")]
    assert len(rows) == 2 * (4 + 1) * 2                     # edges x (4 drawn + slow-light) x (C, Miller)
    assert all(r[-2:] == ["Y", "-"] for r in rows)
    assert float(figures[0].split()[-1]) == pytest.approx(max(float(r[8]) for r in rows), abs=1e-3)
    assert out[0] == f"heldout {INV} at tt_025C_1v80: 10 points in one ngspice deck"
    assert out[-1].startswith(f"worst: {INV}/A ") and " for Y with no side input at slew " in out[-1]
    assert '.include "header.spice"' in (tmp_path / "heldout.sp").read_text()

    assert h.main(["--cell", INV, "--model", str(tmp_path / "none.cap.json")]) == 1
    assert "none.cap.json is missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------------------- deck

TWO_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"]


def _render(model, points, ports=TWO_PORTS):
    return h.render_deck(NAND2_CELL, ports, model, points, 1.8, corner="tt_025C_1v80", process="tt", temp=25,
                         seed=7, header="header.spice", netlist="cells.spice")


def test_deck_drives_each_point_in_its_own_state():
    """A fall in the table's state B=1 (Y and Z held at 0) and in Z's own state B=0 (Y and Z held at 1)."""
    model = two_outputs(z_state={"B": 0})
    points = [p for p in h.plan_points(model, 7) if (p.pin, p.edge) == ("A", "fall")]
    text, steps = _render(model, points)
    blocks = text.split("\necho STEP ")[1:]
    assert len(blocks) == len(steps) == 10
    for p, block in zip(points, blocks):
        b = dict(p.state)["B"] * 1.8
        assert f"alter @vsw_b[pwl] = [ 0 {b:.7g} " in block and f"alter @vhold_b[pwl] = [ 0 {b:.7g} " in block
        for o, level in {"B": {"Y": 0, "Z": 0}, "!B": {"Y": 1, "Z": 1}}[h.state_text(p.state)].items():
            assert f"alter vh_{o.lower()} dc = {level * 1.8:.7g}\n" in block
    assert "side inputs B=0,\n*   for the arcs to Z" in text and "side inputs B=1,\n*   for the arcs to Y" in text


def test_deck_of_a_model_loaded_otherwise_fails():
    """A model whose block 1 loaded other outputs than the netlist has is not what this deck measures."""
    model = two_outputs()
    with pytest.raises(YocinError, match="block 1 loaded the outputs Y Z, the netlist's outputs are Y$"):
        _render(model, h.plan_points(model, 7), ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])


@pytest.mark.parametrize("miller, ok", [(capmodel.MILLER_NA, True), ("table", False)])
def test_quiet_pin_model_holds_no_miller_table(tmp_path, miller, ok):
    """A quiet pin's Miller is written as not applicable; a table there is a model from another method."""
    model = make_quiet(nand2())
    if miller != capmodel.MILLER_NA:
        for edge, e in model["pins"]["B"]["edges"].items():
            e["miller"] = nand2()["pins"]["B"]["edges"][edge]["miller"]
    path = tmp_path / "model.cap.json"
    path.write_text(json.dumps(model))
    if ok:
        h.load_model(path, "sky130_fd_sc_hd__nand2_1")
        return
    with pytest.raises(YocinError, match="a quiet pin has no Miller part"):
        h.load_model(path, "sky130_fd_sc_hd__nand2_1")


# ------------------------------------------------------------------------- three-state output's own C

EBUFN = DATA / "heldout_ebufn_4.cap.json"      # made-up smooth tables; Z's own C in two off states an edge
EBUFN_CELL = "sky130_fd_sc_hd__ebufn_4"
EBUFN_PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]


def ebufn():
    return json.loads(EBUFN.read_text())


def test_interpolate_1d_off_grid_in_the_last_interval_on_the_ends_and_outside():
    """Values all differ and do not rise in step with the axis, so a wrong interval or weight shows."""
    axis, values = [10, 30, 80, 200], [1.0, 2.5, 2.0, 4.0]
    # by hand: 20 ps lies ln(20/10)/ln(30/10) = 0.6309 of the way from 10 to 30 ps
    assert capmodel.interpolate_1d(axis, values, 20) == pytest.approx(1.0 + 0.630930 * 1.5, rel=1e-6)
    # last interval: ln(150/80)/ln(200/80) = 0.6860 of the way from 80 to 200 ps
    assert capmodel.interpolate_1d(axis, values, 150) == pytest.approx(2.0 + 0.686036 * 2.0, rel=1e-6)
    assert capmodel.interpolate_1d(axis, values, 10) == 1.0
    assert capmodel.interpolate_1d(axis, values, 200) == 4.0
    for x in (9.9, 201):
        with pytest.raises(YocinError, match="outside the table .*no extrapolation"):
            capmodel.interpolate_1d(axis, values, x)
    with pytest.raises(YocinError, match="3 values do not match an axis of 4"):
        capmodel.interpolate_1d(axis, values[:3], 20)


def test_output_points_four_an_edge_and_state_off_grid_two_in_the_last_interval():
    print("planning ebufn_4's points", flush=True)
    model = h.load_model(EBUFN, EBUFN_CELL)
    points = h.plan_points(model, 7)
    assert points == h.plan_points(model, 7)
    for edge in h.EDGES:
        e = model["outputs"]["Z"]["edges"][edge]
        s = e["slew_ps"]
        for st in e["states"]:
            ours = [p for p in points if (p.pin, p.edge, dict(p.state)) == ("Z", edge, st["state"])]
            assert len(ours) == 4 and all(p.own and p.load_ff == 0 and p.kind == "off-grid" for p in ours)
            assert all(s[0] < p.slew_ps < s[-1] and not h.on_grid_line(s, p.slew_ps) for p in ours)
            assert sum(_interval(s, p.slew_ps) == len(s) - 2 for p in ours) >= 2
    # check that the outputs entry moves no input pin's point
    without = ebufn()
    del without["outputs"]
    assert [p for p in points if not p.own] == h.plan_points(without, 7)
    assert [p.pin for p in points[-16:]] == ["Z"] * 16


@pytest.mark.parametrize("garble, says", [
    (lambda z: z["rise"]["states"][1]["state"].pop("A"), "output Z rise state 1 {'TE_B': 1} is not the inputs"),
    (lambda z: z["fall"]["states"][0]["state"].update(A=2), "output Z fall state 0 {'A': 2, 'TE_B': 1} is not"),
    (lambda z: z["rise"]["states"][1]["c"].pop(), "output Z rise state A&TE_B c is not a list of 6 numbers"),
    (lambda z: z["fall"]["states"][1].update(c_nominal=0), "output Z fall state A&TE_B c_nominal 0 is not a positive"),
    (lambda z: z["fall"]["states"].append(z["fall"]["states"][0]), "output Z fall state !A&TE_B: given twice"),
    (lambda z: z["rise"].update(slew_ps=[10, 30]), "output Z rise slew_ps is not a rising list"),
])
def test_garbled_output_entry_fails_naming_output_edge_and_state(tmp_path, garble, says):
    d = ebufn()
    garble(d["outputs"]["Z"]["edges"])
    path = tmp_path / "g.cap.json"
    path.write_text(json.dumps(d))
    with pytest.raises(YocinError, match=re.escape(str(path))) as e:
        h.load_model(path, EBUFN_CELL)
    assert says in str(e.value)


def _own_steps():
    state = (("A", 1), ("TE_B", 1))
    return [h.Step(0, h.Point("Z", "rise", "off-grid", 100.0, 0.0, state, (), (), own=True), 20, 80),
            h.Step(1, h.Point("Z", "fall", "off-grid", 50.0, 0.0, state, (), (), own=True), 20, 80)]


OWN_GOOD = ("STEP 0 Z rise own\nRESULT step=0 t1=1e-10 t2=2e-10 q_own=-8.64e-15\n"
            "STEP 1 Z fall own\nRESULT step=1 t1=1e-10 t2=1.5e-10 q_own=9.72e-15\n")


def test_output_results_read():
    rise, fall = h.read_results(OWN_GOOD, _own_steps(), 1.8, "ebufn")
    assert rise.c_sw_ff == pytest.approx(8.64 / 1.08) and fall.c_sw_ff == pytest.approx(9.72 / 1.08)
    assert rise.c_held_ff is None and rise.miller_ff is None


@pytest.mark.parametrize("broken, says", [
    (OWN_GOOD.replace("q_own=9.72e-15", "q_own=-9.72e-15"), "wrong charge sign on Z: +9.72 fC into the output"),
    (OWN_GOOD.replace("t1=1e-10 t2=1.5e-10", "t1=1.5e-10 t2=1e-10"), "reversed window"),
    (OWN_GOOD.replace("t2=1.5e-10", "t2=1.6e-10"), "is not the point's slew"),
    (OWN_GOOD.replace(" q_own=9.72e-15", ""), "RESULT lacks q_own"),
])
def test_output_results_fail_naming_the_output(broken, says):
    with pytest.raises(YocinError) as e:
        h.read_results(broken, _own_steps(), 1.8, "ebufn")
    assert says in str(e.value) and "ebufn/Z fall with the driver off in state A&TE_B at slew 50 ps" in str(e.value)


def test_deck_without_outputs_has_no_own_instance():
    model = nand2()
    text, _ = h.render_deck(NAND2_CELL, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], model,
                            h.plan_points(model, 7), 1.8, corner="tt_025C_1v80", process="tt", temp=25, seed=7,
                            header="header.spice", netlist="cells.spice")
    assert "vz_" not in text and "X_own" not in text and "vown_" not in text


def test_deck_drives_the_output_straight_in_its_state():
    """A Z step ramps vz_z on X_own's Z with the inputs at the state's levels; the pins' steps leave X_own idle
    and their own circuit as in a cell without the outputs entry."""
    model = ebufn()
    points = h.plan_points(model, 7)
    text, steps = h.render_deck(EBUFN_CELL, EBUFN_PORTS, model, points, 1.8, corner="tt_025C_1v80", process="tt",
                                temp=25, seed=7, header="header.spice", netlist="cells.spice")
    assert "X_own own_a own_te_b 0 0 vpwr vpwr own_z sky130_fd_sc_hd__ebufn_4\n" in text
    blocks = text.split("\necho STEP ")[1:]
    assert len(blocks) == len(steps) == len(points)
    for p, block in zip(points, blocks):
        ramp = next(line for line in block.splitlines() if line.startswith("alter @vz_z[pwl]"))
        if not p.own:
            assert ramp.startswith("alter @vz_z[pwl] = [ 0 0 ") and ramp.endswith(" 0 ]")
            continue
        start, end = ("0", "1.8") if p.edge == "rise" else ("1.8", "0")
        assert ramp.startswith(f"alter @vz_z[pwl] = [ 0 {start} ") and ramp.endswith(f" {end} ]")
        a = dict(p.state)["A"] * 1.8
        assert f"alter @vown_a[pwl] = [ 0 {a:.7g} " in block and "alter @vown_te_b[pwl] = [ 0 1.8 " in block
        assert "alter cl_z = 1e-18\n" in block and "q_own integ i(vz_z)" in block and "v(own_z)" in block


def test_output_rows_compare_table_and_worst_line():
    model = h.load_model(EBUFN, EBUFN_CELL)
    (p,) = [p for p in h.plan_points(model, 7) if p.own][:1]
    e = model["outputs"]["Z"]["edges"]["rise"]
    c = e["states"][0]["c"]
    (row,) = h.compare(model, [p], [h.Direct(9.0, None)])
    assert row.own and (row.pin, row.figure, row.load_ff) == ("Z", "C", 0.0)
    assert row.model_ff == capmodel.interpolate_1d(e["slew_ps"], c, p.slew_ps)
    assert h.table([row])[1].split()[5] == "-"
    assert h.worst_line(row).startswith(f"worst: {EBUFN_CELL}/Z rise C of the output itself, driver off in state "
                                        f"!A&TE_B, at slew {p.slew_ps:.4g} ps: model ")


def test_output_own_capacitance_direct_on_a_plain_capacitor(tmp_path):
    """A stand-in cell whose Z is a 5 fF capacitor and whose A is 1 fF: the deck's Z steps must give 5 fF and A's
    steps 1 fF, each edge (the sign, the window and the swing on a real ngspice run, no device model)."""
    print("ngspice on a stand-in ebufn_4 of plain capacitors", flush=True)
    net = tmp_path / "cells.spice"
    net.write_text(".subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z\n"
                   "C1 Z VGND 5f\nC2 A VGND 1f\nC3 TE_B VGND 2f\n.ends\n")
    (tmp_path / "header.spice").write_text(".temp 25\n.param vdd=1.8\n")
    model = ebufn()
    state = (("A", 0), ("TE_B", 1))
    points = [point("A", "rise", "test", 60.0, 5.0, (("TE_B", 1),), (("Z", 0),), ()),
              h.Point("Z", "rise", "test", 60.0, 0.0, state, (), (), own=True),
              h.Point("Z", "fall", "test", 300.0, 0.0, state, (), (), own=True)]
    text, steps = h.render_deck(EBUFN_CELL, EBUFN_PORTS, model, points, 1.8, corner="tt_025C_1v80", process="tt",
                                temp=25, seed=0, header="header.spice", netlist="cells.spice")
    (tmp_path / "heldout.sp").write_text(text)
    a, z_rise, z_fall = h.read_results(h.simulate(tmp_path / "heldout.sp"), steps, 1.8, EBUFN_CELL)
    assert a.c_sw_ff == pytest.approx(1.0, rel=2e-3) and a.c_held_ff == pytest.approx(1.0, rel=2e-3)
    assert z_rise.c_sw_ff == pytest.approx(5.0, rel=2e-3) and z_fall.c_sw_ff == pytest.approx(5.0, rel=2e-3)
