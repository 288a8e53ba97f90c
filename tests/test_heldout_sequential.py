"""Held-out check on a flip-flop."""

import json
import math
import re
from pathlib import Path

import pytest

from yocin import ROOT, YocinError, capmodel, cells
from yocin import heldout as h
from yocin.session import prologue_times

SDF = "sky130_fd_sc_hd__sdfxtp_1"
SDF_NETLIST = ROOT / "netlists" / f"{SDF}.spice"
SLEWS = [10.0, 17.45, 30.449, 53.133, 92.715, 161.79, 282.31, 492.62, 859.61, 1500.0]
LOADS = [round(0.5 * (140 / 0.5) ** (j / 9), 5) for j in range(10)]
VDD = 1.8


def sdfxtp() -> dict:
    """A made-up sdfxtp_1 model: each pin edge measured in the cells file's listed states, its last state the
    largest C and the table's, smooth tables, Q before the edge the stored level. The thresholds and nominal
    slews are the committed inv_1 model's, so the prologue has this corner's ramps."""
    inv = json.loads((ROOT / "lib" / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.cap.json").read_text())
    cell = cells.get_cell(SDF)
    pins = {}
    for k, pin in enumerate(cell.inputs):
        edges = {}
        for m, edge in enumerate(h.EDGES):
            listed = [dict(state=s, sensitising=True, c_switching=round(1.7 + 0.2 * k + 0.05 * n - 0.1 * m, 5),
                           miller=capmodel.MILLER_NA) for n, s in enumerate(cells.measured_states(cell, pin))]
            table = listed[-1]["state"]
            c0 = listed[-1]["c_switching"]
            edges[edge] = dict(
                slew_ps=SLEWS, load_ff=LOADS,
                c_switching=[[round(c0 + 0.03 * math.log(s / 10) + 0.002 * math.log(c / 0.5), 5) for c in LOADS]
                             for s in SLEWS],
                miller=capmodel.MILLER_NA, state=table,
                outputs_before={"Q": cells.before_level(cell, pin, "Q", table, edge)[0]},
                switching_outputs=[], largest_by_output={}, nominal_states=listed)
        pins[pin] = {"class": cell.pin_class[pin], "edges": edges}
    return dict(generator="tests/test_heldout_sequential.py: made up, not a measurement", cell=SDF,
                corner="tt_025C_1v80", process="tt", vdd=VDD, temp=25, units=inv["units"],
                thresholds=inv["thresholds"], nominal=dict(inv["nominal"], cmax_ff=140.0),
                block_1=dict(switching_run_loads=["Q"], held_run_holds=["Q"]), pins=pins)


def save(tmp_path, data, name="sdf") -> Path:
    path = tmp_path / f"{name}.cap.json"
    path.write_text(json.dumps(dict(data, schema=capmodel.SCHEMA)))
    return path


def render(model, points, header="header.spice", netlist="cells.spice"):
    return h.render_deck(SDF, h.subckt_ports(SDF_NETLIST, SDF), model, points, VDD, corner="tt_025C_1v80",
                         process="tt", temp=25, seed=7, header=header, netlist=netlist)


def ramps(model) -> dict:
    """The prologue's full ramps (s), from the model's nominal slews and thresholds."""
    th = model["thresholds"]
    return {e: model["nominal"][f"slew_{e}_ps"] * 1e-12 * 100 / (th[f"slew_upper_{e}"] - th[f"slew_lower_{e}"])
            for e in h.EDGES}


def pwl_points(block: str, source: str) -> list[float]:
    """A source's PWL in a step's block, time (s) and level (V) in turn."""
    line = next(ln for ln in block.splitlines() if ln.startswith(f"alter @{source}[pwl]"))
    return [float(w[:-1]) * 1e-12 if w.endswith("p") else float(w) for w in line.split("[ ")[1].rstrip(" ]").split()]


def same_wave(got: list[float], pairs: list[tuple[float, float]]):
    """True when a PWL read by pwl_points is the (s, V) pairs, to the 7 digits the deck prints."""
    return got == pytest.approx([x for pair in pairs for x in pair], rel=1e-6, abs=0)


# ------------------------------------------------------------------------------------------ planning

def test_model_plans_four_points_a_pin_edge_in_its_table_state(tmp_path):
    print("planning sdfxtp_1's points", flush=True)
    model = h.load_model(save(tmp_path, sdfxtp()), SDF)
    points = h.plan_points(model, 7)
    assert points == h.plan_points(model, 7)
    assert len(points) == 4 * 2 * 4
    for pin in ("CLK", "D", "SCD", "SCE"):
        for edge in h.EDGES:
            e = model["pins"][pin]["edges"][edge]
            ours = [p for p in points if (p.pin, p.edge) == (pin, edge)]
            assert [p.kind for p in ours] == ["off-grid"] * 4
            assert {(dict(p.state) == e["state"], p.outputs_before, p.outputs) for p in ours} == \
                {(True, (("Q", e["outputs_before"]["Q"]),), ())}
            assert all(not h.on_grid_line(SLEWS, p.slew_ps) and not h.on_grid_line(LOADS, p.load_ff) for p in ours)
    # the clock's table state stores 1 (D = 1), a data pin's is its own listed state with the clock high
    assert model["pins"]["CLK"]["edges"]["rise"]["outputs_before"] == {"Q": 1}
    assert h.model_figures(model, "CLK", "rise", 100, 5).keys() == {"C"}


@pytest.mark.parametrize("garble, says", [
    (lambda c: c.update({"class": "clocked"}), "pin CLK has class 'clocked'"),
    (lambda c: c["edges"]["rise"].update(miller=c["edges"]["rise"]["c_switching"]), "CLK rise miller is '[[1.75, "),
    (lambda c: c["edges"]["rise"]["state"].update(IQ=1), "CLK rise state {'D': 1, 'SCD': 0, 'SCE': 0, 'IQ': 1} is "
                                                          "not the side inputs ['D', 'SCD', 'SCE']"),
    (lambda c: c["edges"]["fall"]["nominal_states"][0]["state"].update(IQ=0),
     "CLK fall nominal state 0 {'D': 0, 'SCD': 0, 'SCE': 0, 'IQ': 0} is not the side inputs"),
    (lambda c: c["edges"]["fall"]["nominal_states"].pop(), "CLK fall: the table's state D&!SCD&!SCE is not one of"),
    (lambda c: c["edges"]["fall"].update(nominal_states=[]), "CLK fall: no nominal state, though a clock pin"),
    (lambda c: c["edges"]["rise"]["nominal_states"].append(c["edges"]["rise"]["nominal_states"][0]),
     "CLK rise nominal state !D&!SCD&!SCE: given twice"),
    (lambda c: c["edges"]["rise"]["nominal_states"][1].update(c_switching=-1.0),
     "CLK rise nominal state D&!SCD&!SCE c_switching -1.0 is not a positive number"),
    (lambda c: c["edges"]["rise"].update(outputs_before={"Q": 2}), "CLK rise outputs_before {'Q': 2}"),
    (lambda c: c["edges"]["rise"].update(switching_outputs=["Q"]), "CLK rise switching_outputs ['Q'] is not empty"),
    (lambda c: c["edges"]["rise"]["c_switching"].pop(), "CLK rise c_switching is not a 10 x 10 table"),
    (lambda c: c["edges"]["fall"].pop("state"), "CLK fall lacks state"),
])
def test_garbled_clock_pin_fails_naming_it(tmp_path, garble, says):
    d = sdfxtp()
    garble(d["pins"]["CLK"])
    path = save(tmp_path, d)
    with pytest.raises(YocinError, match=re.escape(str(path))) as e:
        h.load_model(path, SDF)
    print(e.value)
    assert says in str(e.value)


def test_model_whose_q_is_not_the_stored_level_fails():
    """The cells file stores the next state of the levels before the edge; a model that says otherwise was made
    with another prologue."""
    model = sdfxtp()
    e = model["pins"]["D"]["edges"]["fall"]
    assert e["outputs_before"] == {"Q": 0}          # D = 1 before the edge, but SCE = 1 selects SCD = 0
    e["outputs_before"] = {"Q": 1}
    points = [p for p in h.plan_points(model, 7) if (p.pin, p.edge) == ("D", "fall")]
    with pytest.raises(YocinError, match=r"sdfxtp_1/D fall in state CLK&!SCD&SCE: the model gives the outputs "
                                         r"\{'Q': 1\} before the edge, the stored levels are \{'Q': 0\}"):
        render(model, points)


def test_model_with_another_pin_class_fails():
    model = sdfxtp()
    model["pins"]["SCE"]["class"] = "switching"
    with pytest.raises(YocinError, match="pin SCE is switching in the model, quiet in the cells file"):
        render(model, h.plan_points(sdfxtp(), 7)[:1])


# --------------------------------------------------------------------------------------------- deck

def test_every_step_holds_the_prologue():
    """Each step: the clock's pulse at session.prologue_times with this check's wait at the point's load, the data
    at their levels before the edge throughout, the clock high again from `move` where the edge needs it, the
    measured edge from `start`, the window searched from there and Q read there. No held instance."""
    print("rendering sdfxtp_1's deck", flush=True)
    model = sdfxtp()
    points = h.plan_points(model, 7)
    text, steps = render(model, points)
    assert "X_hold" not in text and "vhold_" not in text and "q_hold" not in text
    r = ramps(model)
    blocks = text.split("\necho STEP ")[1:]
    assert len(blocks) == len(steps) == 32
    for p, step, block in zip(points, steps, blocks):
        t = prologue_times(r["rise"], r["fall"], h.WAIT_FLOOR + h.WAIT_PER_FF * p.load_ff)
        state = dict(p.state)
        before = {**state, p.pin: 0 if p.edge == "rise" else 1}
        ramp = p.slew_ps * 1e-12 / 0.6
        stop = t["start"] + 1.1 * ramp
        assert step.start == pytest.approx(t["start"], rel=1e-6) and step.stored == p.outputs_before
        high = before["CLK"] == 1
        clock = [(0, 0), (t["rise"], 0), (t["rise"] + r["rise"], VDD), (t["fall"], VDD), (t["fall"] + r["fall"], 0)]
        clock += [(t["move"], 0), (t["move"] + r["rise"], VDD)] if high else []
        if p.pin == "CLK":
            end = VDD if p.edge == "rise" else 0
            clock += [(t["start"], VDD - end), (t["start"] + ramp, end), (stop, end)]
        else:
            clock += [(stop, VDD if high else 0)]
        assert same_wave(pwl_points(block, "vsw_clk"), clock)
        for pin in ("D", "SCD", "SCE"):
            v = before[pin] * VDD
            wave = [(0, v), (t["move"], v), (t["move"] + max(r.values()), v)]
            if pin == p.pin:
                wave += [(t["start"], v), (t["start"] + ramp, VDD - v), (stop, VDD - v)]
            else:
                wave += [(stop, v)]
            assert same_wave(pwl_points(block, f"vsw_{pin.lower()}"), wave)
        start = f"{t['start'] * 1e12:.7g}p"
        assert f"{p.edge}=1 td={start}\n" in block and f"meas tran v_q find v(sw_q) at={start}\n" in block
        assert " v_q=$&v_q\n" in block and "save v(sw_{}) i(vsw_{}) v(sw_q)\n".format(p.pin.lower(), p.pin.lower()) \
            in block
    assert re.search(r"\n\*   prologue: data D=[01] SCD=[01] SCE=[01], CLK pulse 100p to \d", text)


@pytest.mark.parametrize("load", [0.5, 140.0, 300.0])
def test_clock_falls_after_q_has_settled(load):
    """The clock's high time grows with the load, past sdfxtp_1's Q settle time: within 1 % of vdd 0.35 ns +
    26.7 ps/fF after the capturing clock's mid-swing (tt)."""
    model = sdfxtp()
    point = h.Point("D", "rise", "test", 100.0, load, (("CLK", 0), ("SCD", 0), ("SCE", 0)), (("Q", 0),), ())
    (block,) = render(model, [point])[0].split("\necho STEP ")[1:]
    clock = pwl_points(block, "vsw_clk")
    rise, high, fall = clock[2], clock[4], clock[6]
    r = ramps(model)
    assert high - rise == pytest.approx(r["rise"], rel=1e-6)
    assert fall - (rise + high) / 2 > 0.35e-9 + 26.7e-12 * load
    assert fall - high == pytest.approx(h.WAIT_FLOOR + h.WAIT_PER_FF * load, rel=1e-6)


# ------------------------------------------------------------------------------------------ results

def _steps():
    clk = h.Point("CLK", "rise", "test", 50.0, 5.0, (("D", 0), ("SCD", 0), ("SCE", 0)), (("Q", 0),), ())
    d = h.Point("D", "fall", "test", 50.0, 5.0, (("CLK", 1), ("SCD", 0), ("SCE", 0)), (("Q", 1),), ())
    return [h.Step(0, clk, 20, 80, held=False, stored=(("Q", 0),), start=1e-9),
            h.Step(1, d, 20, 80, held=False, stored=(("Q", 1),), start=1e-9)]


GOOD = ("STEP 0 CLK rise\nRESULT step=0 t1=1.01e-9 t2=1.06e-9 q_sw=-1.8e-15 v_q=0.0001\n"
        "STEP 1 D fall\nRESULT step=1 t1=1.01e-9 t2=1.06e-9 q_sw=1.6e-15 v_q=1.7999\n")


def test_results_read_without_held_run():
    clk, d = h.read_results(GOOD, _steps(), VDD, "sdf")
    assert clk.c_sw_ff == pytest.approx(1.8 / 1.08) and d.c_sw_ff == pytest.approx(1.6 / 1.08)
    assert clk.c_held_ff is None and clk.miller_ff is None


@pytest.mark.parametrize("v_q, seen", [("1.62", "level 1"),                      # 90 % of vdd: at the rail's edge
                                       ("1.6199", "neither level"),             # just inside the swing
                                       ("0.1801", "neither level"),
                                       ("0.18", None)])                         # 10 % of vdd: level 0, stored
def test_stored_level_read_at_the_rail_margin(v_q, seen):
    text = GOOD.replace("v_q=0.0001", f"v_q={v_q}")
    if seen is None:
        h.read_results(text, _steps(), VDD, "sdf")
        return
    with pytest.raises(YocinError) as e:
        h.read_results(text, _steps(), VDD, "sdf")
    print(e.value)
    assert str(e.value) == (f"sdf/CLK rise at slew 50 ps load 5 fF in state !D&!SCD&!SCE: Q shows {seen} "
                            f"({float(v_q):.4g} V) at the edge's start, the stored level is 0: the prologue stored "
                            "another state")


@pytest.mark.parametrize("broken, says", [
    (GOOD.replace("v_q=1.7999", "v_q=0.0002"), "sdf/D fall at slew 50 ps load 5 fF in state CLK&!SCD&!SCE: Q shows "
                                               "level 0 (0.0002 V) at the edge's start, the stored level is 1"),
    (GOOD.replace(" v_q=1.7999", ""), "sdf/D fall at slew 50 ps load 5 fF: RESULT lacks v_q"),
    (GOOD.replace("v_q=1.7999", "v_q="), "sdf/D fall at slew 50 ps load 5 fF: measure v_q failed"),
    (GOOD.replace("t1=1.01e-9 t2=1.06e-9 q_sw=1.6e-15", "t1=0.99e-9 t2=1.04e-9 q_sw=1.6e-15"),
     "sdf/D fall at slew 50 ps load 5 fF: the window starts at 9.9e-10 s, before the measured edge at 1e-09 s"),
    (GOOD.replace("q_sw=1.6e-15", "q_sw=-1.6e-15"), "wrong charge sign on X_sw"),
])
def test_results_fail_naming_the_step(broken, says):
    with pytest.raises(YocinError) as e:
        h.read_results(broken, _steps(), VDD, "sdf")
    print(e.value)
    assert says in str(e.value)


def test_worst_line_of_a_pin_no_output_follows():
    row = h.Row(SDF, "SCE", "rise", "C", "off-grid", 170, 97.79, 2.5, 2.6, (), "CLK&D&!SCD")
    assert h.worst_line(row) == (f"worst: {SDF}/SCE rise C (no output follows the pin) in state CLK&D&!SCD at slew "
                                 "170 ps load 97.79 fF: model 2.5000 fF -> direct 2.6000 fF")


# ------------------------------------------------------------------------------- one real ngspice run

def hand_deck(tmp_path, pin: str, edge: str, slew_ps: float) -> float:
    """A hand-made second deck: the transistors whose gate is the pin, copied from the netlist as a plain inverter
    (sources on their rails, drains on one node with 2 fF), and the pin's extracted capacitors, the one to the
    drains' node kept there and the others to ground. The same ramp; C = |Q| / (0.6 vdd) over the 20-80 % window,
    written here and not by the check's template."""
    lines = SDF_NETLIST.read_text().splitlines()
    fets = [ln.split() for ln in lines if ln.startswith("X") and ln.split()[2] == pin]
    # take the node the pin's transistors share as the output, and put each one's other end on its rail
    (shared,) = set.intersection(*({w[1], w[3]} for w in fets))
    body = []
    for w in fets:
        rail = "vpwr" if "pfet" in w[5] else "0"
        ends = ["out" if x == shared else rail for x in (w[1], w[3])]
        body.append(" ".join([w[0], ends[0], "in", ends[1], rail, *w[5:]]))
    for ln in lines:
        w = ln.split()
        if ln.startswith("C") and pin in w[1:3]:
            other = w[2] if w[1] == pin else w[1]
            body.append(f"{w[0]} in {'out' if other == shared else '0'} {w[3]}")
    ramp = slew_ps / 0.6
    lo, hi = (0, VDD) if edge == "rise" else (VDD, 0)
    (tmp_path / "hand.sp").write_text("\n".join([
        f"* hand-made: {pin}'s own transistors as a plain inverter", ".include \"header.spice\"",
        f"Vvpwr vpwr 0 {VDD}", *body, "Cout out 0 2f",
        f"Vin in 0 pwl(0 {lo} 100p {lo} {100 + ramp:.6g}p {hi} {200 + 1.1 * ramp:.6g}p {hi})",
        ".control", "set num_threads=1", f"tran 0.1p {200 + 1.1 * ramp:.6g}p",
        f"meas tran t1 when v(in)={0.2 * VDD:g} cross=1", f"meas tran t2 when v(in)={0.8 * VDD:g} cross=1",
        f"meas tran q integ i(Vin) from=$&t1 to=$&t2" if edge == "rise" else
        f"meas tran q integ i(Vin) from=$&t2 to=$&t1", "echo HAND q=$&q", ".endc", ".end", ""]))
    log = h.simulate(tmp_path / "hand.sp")
    q = float(re.search(r"^HAND q=(\S+)", log, re.M).group(1))
    return abs(q) / (0.6 * VDD) * 1e15


def test_clock_and_data_pin_direct_on_ngspice(tmp_path):
    """CLK rise with 0 stored and D fall with the clock high and 1 stored, 50 ps at 5 fF, against a hand-made deck
    of each pin's own transistors. The band is 0.8 to 1.25 of the hand figure: the flop's devices see the same
    gate charge, their drains a load that differs from the hand deck's 2 fF and, for D, a stack in series. A factor
    of 2 either way falls outside. Then a copy of the deck with D at 1 through step 0's prologue stores 1, and the
    step fails naming pin, state and both levels."""
    print("ngspice: sdfxtp_1 CLK rise and D fall through the prologue", flush=True)
    models, _ = h._kit_models()
    (tmp_path / "header.spice").write_text(f'.lib "{models}" tt\n.temp 25\n.param vdd={VDD}\n')
    model = sdfxtp()
    steps_in = _steps()
    text, steps = render(model, [s.point for s in steps_in], netlist=h._include(SDF_NETLIST, tmp_path))
    assert [(s.stored, s.held) for s in steps] == [(s.stored, s.held) for s in steps_in]
    (tmp_path / "heldout.sp").write_text(text)
    clk, d = h.read_results(h.simulate(tmp_path / "heldout.sp"), steps, VDD, SDF)
    print("ngspice: the hand-made decks", flush=True)
    hand = {"CLK": hand_deck(tmp_path, "CLK", "rise", 50.0), "D": hand_deck(tmp_path, "D", "fall", 50.0)}
    print(f"CLK rise {clk.c_sw_ff:.4f} fF against {hand['CLK']:.4f} fF; D fall {d.c_sw_ff:.4f} fF against "
          f"{hand['D']:.4f} fF", flush=True)
    for got, want in ((clk.c_sw_ff, hand["CLK"]), (d.c_sw_ff, hand["D"])):
        assert 0.8 * want < got < 1.25 * want

    print("ngspice: a copy of the deck that stores the wrong state", flush=True)
    block = text.split("\necho STEP 0 ")[1].split("\necho STEP 1 ")[0]
    line = next(ln for ln in block.splitlines() if ln.startswith("alter @vsw_d[pwl] = [ 0 0 "))
    words = line.split()
    assert words[5] == words[7] == words[9] == "0"
    words[5] = words[7] = str(VDD)
    bad = ("* deliberate test bug: D sits at 1 through step 0's prologue, so its clock pulse stores 1, not 0\n"
           + text.replace(line, " ".join(words)))
    assert bad.count(" ".join(words)) == 1
    (tmp_path / "wrong.sp").write_text(bad)
    with pytest.raises(YocinError) as e:
        h.read_results(h.simulate(tmp_path / "wrong.sp"), steps, VDD, SDF)
    print(e.value)
    assert re.fullmatch(rf"{SDF}/CLK rise at slew 50 ps load 5 fF in state !D&!SCD&!SCE: Q shows level 1 "
                        r"\(1\.\d+ V\) at the edge's start, the stored level is 0: the prologue stored another state",
                        str(e.value))
