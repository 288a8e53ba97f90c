"""Liberty writer: units, attribute names, header thresholds, the ramp, and each edge in its place
(architecture 5.10)."""

import re
from pathlib import Path

import numpy as np
import pytest

from yocin import YocinError, cells, kit, liberty, pincap, session, timing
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
    # the NLDM slew index: its ends, and the middle of its last interval as printed (5 digits)
    assert [slews[0], slews[-1]] == near([0.01, 1.5]) and len(slews) == 3
    assert slews[1] == near((0.01 * 1.5) ** 0.5, rel=5e-5)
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
                 tables={"rise": tab(1), "fall": tab(10)}, states={"rise": {}, "fall": {}})]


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


# ----------------------------------------------------------------------------- when groups (review F6)

A221 = "sky130_fd_sc_hd__a221oi_2"


def tables_of(k):
    """Both output edges' tables, every value distinct per k, on a 2 x 2 grid."""
    slews, loads = [10e-12, 1.5e-9], [0.5e-15, 100e-15]
    tab = lambda m: dict(slews=slews, loads=loads,  # noqa: E731
                         delay=[[m * 1e-12, m * 2e-12], [m * 3e-12, m * 4e-12]],
                         transition=[[m * 5e-12, m * 6e-12], [m * 7e-12, m * 8e-12]])
    return {"rise": tab(k), "fall": tab(k + 100)}


STATES_A1 = [{"A2": 1, "B1": 0, "B2": 0, "C1": 0}, {"A2": 1, "B1": 0, "B2": 1, "C1": 0},
             {"A2": 1, "B1": 1, "B2": 0, "C1": 0}]


def a221_groups(states=STATES_A1):
    """A1->Y: a default group and one `when` group a state, as timing.build returns them."""
    base = dict(related_pin="A1", output="Y", timing_sense="negative_unate", timing_type="combinational")
    out = [dict(base, when=None, tables=tables_of(3), states={"rise": states[2], "fall": states[0]}, per_point={})]
    out += [dict(base, when=st, tables=tables_of(n), states={"rise": st, "fall": st}) for n, st in enumerate(states)]
    return out


def a221_caps():
    c = {"liberty": dict(mean=2.0e-15, range=(1.8e-15, 2.5e-15))}
    return {p: {"rise": c, "fall": c} for p in cells.get_cell(A221).inputs}


def render_a221(groups):
    k = kit.load_kit()
    return liberty.render(cells.get_cell(A221), kit.corner(CORNER), k.header(), AREA, k.supplies, a221_caps(),
                          groups, 0.1e-12, "test")


def timing_groups(text):
    """Each timing group's text, in file order."""
    return re.findall(r"^ *timing \(\) \{\n(.*?)^ {12}\}\n", text, re.S | re.M)


@pytest.mark.parametrize("state, when, sdf", [
    ({"A2": 1, "B1": 0, "B2": 0, "C1": 0}, "A2&!B1&!B2&!C1", "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0"),
    # given in another order: the cell's port order
    ({"C1": 0, "B2": 1, "A2": 1, "B1": 0}, "A2&!B1&B2&!C1", "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && C1 == 1'b0"),
    ({"A1": 0, "A2": 0, "B1": 0, "B2": 0}, "!A1&!A2&!B1&!B2", "A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b0")])
def test_when_and_sdf_cond_are_the_state_literals(state, when, sdf):
    cell = cells.get_cell(A221)
    assert liberty.when_text(cell, state) == when
    assert liberty.sdf_cond_text(cell, state) == sdf


def test_render_when_groups_each_its_state_and_tables():
    text = render_a221(a221_groups())
    groups = timing_groups(text)
    assert len(groups) == 4
    assert "when :" not in groups[0] and "default group" in groups[0]
    for body, st, n in zip(groups[1:], STATES_A1, range(3)):
        assert re.findall(r'when : "([^"]*)";', body) == [liberty.when_text(cells.get_cell(A221), st)]
        assert re.findall(r'sdf_cond : "([^"]*)";', body) == [liberty.sdf_cond_text(cells.get_cell(A221), st)]
        assert "block 3 of the session in side state " + " ".join(f"{k}={v}" for k, v in st.items()) in body
        # negative_unate: cell_rise from the rise tables, in ns
        assert values(body, "cell_rise") == near([[n * 1e-3, n * 2e-3], [n * 3e-3, n * 4e-3]])
        assert values(body, "fall_transition") == near([[(n + 100) * 5e-3, (n + 100) * 6e-3],
                                                       [(n + 100) * 7e-3, (n + 100) * 8e-3]])
    assert values(groups[0], "cell_rise") == near([[3e-3, 6e-3], [9e-3, 12e-3]])


@pytest.mark.parametrize("state, why", [
    ({"A2": 0, "B1": 0, "B2": 0, "C1": 0}, "does not sensitise the arc"),      # A2 low holds A1&A2 at 0
    ({"A2": 1, "B1": 1, "B2": 1, "C1": 0}, "does not sensitise the arc"),      # B1&B2 holds Y low
    ({"A2": 1, "B1": 0, "B2": 0}, "does not give each side input"),            # C1 missing
    ({"A2": 1, "B1": 0, "B2": 0, "C1": 0, "A1": 1}, "does not give each side input"),
    ({"A2": 1, "B1": 0, "B2": 0, "C1": 2}, "does not give each side input")])
def test_render_when_state_that_does_not_sensitise_fails_naming_both(state, why):
    groups = a221_groups()
    groups[2] = dict(groups[2], when=state)
    with pytest.raises(YocinError, match=rf"{A221}: A1->Y negative_unate: when state .*{why}"):
        render_a221(groups)


def test_render_when_state_of_the_other_sense_fails():
    """C1 = 0 and A2 = 1 sensitise A1 negative_unate; a group claiming positive_unate there fails."""
    groups = a221_groups()
    groups[1] = dict(groups[1], timing_sense="positive_unate")
    with pytest.raises(YocinError, match="A1->Y positive_unate: when state A2&!B1&!B2&!C1 does not sensitise"):
        render_a221(groups)


def test_without_when_is_the_library_of_the_default_groups():
    """Removing the `when` groups from the text gives, byte for byte, the library rendered without them."""
    groups = a221_groups()
    full = render_a221(groups)
    assert liberty.without_when(full) == render_a221([g for g in groups if g["when"] is None])
    assert liberty.without_when(render_a221(groups[:1])) == render_a221(groups[:1])


def test_without_when_unclosed_group_fails():
    text = render_a221(a221_groups())
    cut = text[:text.rindex("sdf_cond")]
    with pytest.raises(YocinError, match="a timing group is not closed"):
        liberty.without_when(cut)


# ------------------------------------------------------------------ left out (architecture 5.10)

def test_left_out_reads_only_this_cell_and_corner():
    keys = {"brief:left-out:sky130_fd_sc_hd__a221oi_2/tt_025C_1v80/A1-Y@A2&!B1&B2&!C1",
            "brief:left-out:sky130_fd_sc_hd__a221oi_2/ss_100C_1v60/A1-Y@A2&!B1&!B2&!C1",
            "brief:left-out:sky130_fd_sc_hd__nand4_1/tt_025C_1v80/A-Y@B&C&D", "brief:A6", "yocin:arcs:x"}
    assert liberty.left_out(A221, CORNER, keys) == {"A1-Y@A2&!B1&B2&!C1"}


@pytest.mark.parametrize("key", ["brief:left-out:sky130_fd_sc_hd__a221oi_2/tt_025C_1v80/A1-Y",
                                 "brief:left-out:sky130_fd_sc_hd__a221oi_2/A1-Y@A2&!B1&B2&!C1",
                                 "brief:left-out:sky130_fd_sc_hd__a221oi_2//A1-Y@A2"])
def test_left_out_garbled_key_fails(key):
    with pytest.raises(YocinError, match="is not brief:left-out:CELL/CORNER/PIN-OUT@WHEN"):
        liberty.left_out(A221, CORNER, {key})


def test_render_leaves_out_the_named_state_group_and_says_so():
    text = render_a221(a221_groups())
    left = {"A1-Y@A2&!B1&B2&!C1"}
    k = kit.load_kit()
    out = liberty.render(cells.get_cell(A221), kit.corner(CORNER), k.header(), AREA, k.supplies, a221_caps(),
                         a221_groups(), 0.1e-12, "test", left)
    whens = re.findall(r'when : "([^"]*)";', out)
    assert whens == ["A2&!B1&!B2&!C1", "A2&B1&!B2&!C1"]
    assert len(timing_groups(out)) == len(timing_groups(text)) - 1
    assert ("/* left out: the state group A1-Y@A2&!B1&B2&!C1 (its model missed a signoff gate: signoff/pending row "
            f"brief:left-out:{A221}/{CORNER}/A1-Y@A2&!B1&B2&!C1)") in out


@pytest.mark.parametrize("name", ["A1-Y@A2&!B1&B2&C1", "A1-Y", "A2-Y@A1&!B1&B2&!C1"])
def test_render_left_out_name_of_no_state_group_fails(name):
    k = kit.load_kit()
    with pytest.raises(YocinError, match=rf"leaves out brief:left-out:{A221}/{CORNER}/{re.escape(name)}, which is not"):
        liberty.render(cells.get_cell(A221), kit.corner(CORNER), k.header(), AREA, k.supplies, a221_caps(),
                       a221_groups(), 0.1e-12, "test", {name})


def test_capacitance_notes_of_a_cell_of_two_outputs():
    """fa_1: block 1's runs name both outputs; per pin and edge the outputs that switch in the table's state."""
    cell = cells.get_cell("sky130_fd_sc_hd__fa_1")
    caps = {p: {"rise": {"state": {}, "switching_outputs": ["COUT", "SUM"]},
                "fall": {"state": {}, "switching_outputs": ["SUM"]}} for p in cell.inputs}
    caps["A"]["fall"]["state"] = {"B": 1, "CIN": 1}
    caps["A"]["rise"]["state"] = {"B": 0, "CIN": 1}
    notes = liberty.capacitance_notes(cell, caps)
    assert len(notes) == 1 + 3 * 2
    assert notes[0] == ("pin capacitance (block 1 of the session): the switching run loads every output (COUT, SUM) "
                        "with the same load, and the held run holds every output (COUT, SUM) at its level before "
                        "the edge")
    assert "pin A rise: the capacitance table's side state is B=0 CIN=1, where COUT and SUM switch" in notes
    assert "pin A fall: the capacitance table's side state is B=1 CIN=1, where SUM switches and COUT does not" in notes


def test_capacitance_notes_of_a_cell_of_one_output_are_none():
    assert liberty.capacitance_notes(cells.get_cell(INV), {}) == []


@pytest.mark.parametrize("cell, pin, output, want", [
    ("sky130_fd_sc_hd__mux2i_1", "S", "Y", [("positive_unate", None), ("positive_unate", "A0&!A1"),
                                            ("negative_unate", None), ("negative_unate", "!A0&A1")]),
    ("sky130_fd_sc_hd__fa_1", "A", "SUM", [("positive_unate", None), ("positive_unate", "!B&!CIN"),
                                           ("positive_unate", "B&CIN"), ("negative_unate", None),
                                           ("negative_unate", "!B&CIN"), ("negative_unate", "B&!CIN")]),
    ("sky130_fd_sc_hd__fa_1", "A", "COUT", [("positive_unate", None), ("positive_unate", "!B&CIN"),
                                            ("positive_unate", "B&!CIN")]),
])
def test_committed_non_unate_and_two_output_arcs(cell, pin, output, want):
    """The committed Liberty of mux2i_1 and fa_1: a non-unate pin has a default group per sense and a `when`
    group per sensitising state with its state's sense; each group sits in its own output's pin group."""
    text = (Path(__file__).parents[1] / "lib" / CORNER / f"{cell}.lib").read_text()
    out = re.search(rf'^ {{8}}pin \("{output}"\) \{{\n(.*?)^ {{8}}\}}\n', text, re.S | re.M)
    assert out, output
    got = []
    for g in timing_groups(out.group(1)):
        if re.search(rf'related_pin : "{pin}";', g):
            sense = re.search(r'timing_sense : "(\w+)";', g).group(1)
            when = re.search(r'when : "([^"]*)";', g)
            got.append((sense, when.group(1) if when else None))
    assert got == want
