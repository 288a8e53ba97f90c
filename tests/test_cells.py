"""Cell descriptions: side states, sensing, senses, arcs, the Liberty function evaluator, errors."""

import itertools
import os
import re
from pathlib import Path

import pytest

from yocin import YocinError
from yocin.cells import (DEFAULT, arc_edges, arcs, before_level, prologue_levels, evaluate, get_cell, load_cells,
                         measured_states, output_level, side_states, sensitising_states, three_state,
                         timing_sense)

HD = "sky130_fd_sc_hd__"


def test_inv_1():
    (s,) = sensitising_states(get_cell(HD + "inv_1"), "A", "Y")
    assert s.side == {} and s.sense == "negative_unate"
    assert (s.output_before("rise"), s.output_before("fall")) == (1, 0)


@pytest.mark.parametrize("pin, other", [("A", "B"), ("B", "A")])
def test_nand2_1(pin, other):
    cell = get_cell(HD + "nand2_1")
    assert side_states(cell, pin) == [{other: 0}, {other: 1}]
    (s,) = sensitising_states(cell, pin, "Y")
    assert s.side == {other: 1} and s.sense == "negative_unate"
    assert timing_sense(cell, pin, "Y") == "negative_unate"
    assert output_level(cell, "Y", {pin: 1, other: 0}) == 1  # held high by the other input


def test_a221oi_2_a1():
    # Y = !((A1&A2) | (B1&B2) | C1): A1 reaches Y only with A2 = 1, C1 = 0 and B1&B2 = 0.
    cell = get_cell(HD + "a221oi_2")
    states = side_states(cell, "A1")
    assert len(states) == 16
    assert states[0] == {"A2": 0, "B1": 0, "B2": 0, "C1": 0}
    assert states[1] == {"A2": 0, "B1": 0, "B2": 0, "C1": 1}  # last input least significant
    assert [s.side for s in sensitising_states(cell, "A1", "Y")] == [
        {"A2": 1, "B1": 0, "B2": 0, "C1": 0},
        {"A2": 1, "B1": 0, "B2": 1, "C1": 0},
        {"A2": 1, "B1": 1, "B2": 0, "C1": 0},
    ]


def test_mux2i_1_s_non_unate_two_arcs():
    cell = get_cell(HD + "mux2i_1")
    assert timing_sense(cell, "S", "Y") == "non_unate"
    s_arcs = [a for a in arcs(cell) if a.related_pin == "S"]
    assert [(a.timing_sense, [s.side for s in a.states]) for a in s_arcs] == [
        ("positive_unate", [{"A0": 1, "A1": 0}]),
        ("negative_unate", [{"A0": 0, "A1": 1}]),
    ]


def test_fa_1_a_sum_non_unate():
    cell = get_cell(HD + "fa_1")
    assert timing_sense(cell, "A", "SUM") == "non_unate"
    assert timing_sense(cell, "A", "COUT") == "positive_unate"


def test_ebufn_4_driver_off_is_not_sensitising():
    cell = get_cell(HD + "ebufn_4")
    assert [s.side for s in sensitising_states(cell, "A", "Z")] == [{"TE_B": 0}]
    types = {(a.related_pin, a.timing_type): a.timing_sense for a in arcs(cell)}
    assert types[("TE_B", "three_state_enable")] == "negative_unate"


def test_evaluator_precedence():
    v = {"A": 1, "B": 0, "C": 1}
    assert evaluate("A B", v) == 0 and evaluate("A B'", v) == 1  # space is AND, ' is NOT
    assert evaluate("A ^ C & B", v) == 0   # XOR binds tighter than AND
    assert evaluate("B & C + A", v) == 1   # AND tighter than OR
    assert evaluate("!(A*C) | 0", v) == 0


def test_errors_name_the_item():
    with pytest.raises(YocinError, match="nand3_9"):
        get_cell(HD + "nand3_9")
    with pytest.raises(YocinError, match="'Q'"):
        sensitising_states(get_cell(HD + "nand2_1"), "Q", "Y")
    with pytest.raises(YocinError, match=r"garbled.*'!\(A&'"):
        evaluate("!(A&", {"A": 1})
    with pytest.raises(YocinError, match="'C'"):
        evaluate("A&C", {"A": 1})
    with pytest.raises(YocinError, match="IQ"):  # a stored output needs the stored value
        output_level(get_cell(HD + "sdfxtp_1"), "Q", {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0})
    with pytest.raises(YocinError, match="nocells.toml"):
        load_cells(Path("nocells.toml"))


def _edited(tmp_path, old, new):
    text = DEFAULT.read_text()
    assert old in text
    p = tmp_path / "cells.toml"
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("old, new, named", [
    ('function = "!(A&B)"', 'function = "!(A&X)"', "'X'"),                         # unknown variable
    ('function = "!(A&B)"', 'function = "!(A&&B)"', "nand2_1"),                    # garbled
    ("quiet_states.A = [{ TE_B = 1 }]", "quiet_states.A = [{ TE_B = 0 }]", "follows A"),  # driver on
    ("{ D = 1, SCD = 0, SCE = 0, IQ = 1 }", "{ D = 0, SCD = 0, SCE = 0, IQ = 1 }", "follow the clock"),
    ('B = "switching" }', 'B = "fast" }', "class 'fast'"),
    # an ff whose next_state names a pin the cell lacks, or whose clock is no input: the cell and the name
    ('next_state = "(D&!SCE) | (SCD&SCE)"', 'next_state = "(D&!SCE) | (SCX&SCE)"',
     r"sdfxtp_1\.ff next_state: .*unknown variable 'SCX'"),
    ('clock = "CLK"', 'clock = "Q"', r"sdfxtp_1: clock 'Q' must be an input"),
])
def test_description_errors(tmp_path, old, new, named):
    with pytest.raises(YocinError, match=named):
        load_cells(_edited(tmp_path, old, new))


def _kit_functions(lib: str, cell: str) -> dict[str, str]:
    """Output function, three_state and ff next_state/clocked_on of one cell in the kit Liberty text."""
    start = lib.index(f'cell ("{cell}")')
    end = lib.find("\n    cell (", start + 1)
    body = lib[start:end]
    out = {}
    for m in re.finditer(r'pin \("(\w+)"\)', body):
        block = body[m.end():].split("pin (", 1)[0]
        for attr in ("function", "three_state"):
            f = re.search(rf'^\s*{attr}\s*:\s*"([^"]*)"', block, re.M)
            if f:
                out[f"{m.group(1)}.{attr}"] = f.group(1)
    ff = re.search(r'ff \("(\w+)","(\w+)"\)\s*\{([^}]*)\}', body)
    if ff:
        for attr in ("clocked_on", "next_state"):
            out[f"ff.{attr}"] = re.search(rf'{attr}\s*:\s*"([^"]*)"', ff.group(3)).group(1)
    return out


def test_functions_agree_with_kit_liberty():
    lib = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
           / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    for name, cell in load_cells().items():
        kitf = _kit_functions(lib, name)
        ours = {}
        for o in cell.outputs.values():
            ours[f"{o.name}.function"] = o.function.replace("IQN", "IQ_N")  # the kit's variable name
            if o.three_state:
                ours[f"{o.name}.three_state"] = o.three_state
        if cell.ff:
            ours["ff.clocked_on"], ours["ff.next_state"] = cell.ff.clocked_on, cell.ff.next_state
        assert set(ours) == set(kitf), name
        names = cell.inputs + (["IQ", "IQ_N"] if cell.ff else [])
        for bits in itertools.product((0, 1), repeat=len(names)):
            v = dict(zip(names, bits))
            for key in ours:
                assert evaluate(ours[key], v) == evaluate(kitf[key], v), (name, key, v)


# --- three-state cells -----------------------------------------------------------------------------

# A buffer whose enable is active high: Z = A while EN = 1, high impedance while EN = 0.
TRI_HIGH = """
[tri_high]
inputs = ["A", "EN"]
pin_class = { A = "quiet", EN = "switching" }
outputs.Z = { function = "A", three_state = "!EN" }
quiet_states.A = [{ EN = 0 }]
"""

# A gated three-state buffer, A measured off in both B states; {order} holds the listed states.
TRI_AND = """
[tri_and]
inputs = ["A", "B", "TE_B"]
pin_class = {{ A = "quiet", B = "switching", TE_B = "switching" }}
outputs.Z = {{ function = "A&B", three_state = "TE_B" }}
quiet_states.A = [{order}]
"""


def _written(tmp_path, text):
    p = tmp_path / "cells.toml"
    p.write_text(text)
    return p


def test_three_state_outputs():
    assert three_state(get_cell(HD + "ebufn_4")) == ["Z"]
    assert three_state(get_cell(HD + "nand2_1")) == []


# (pin, side, edge): (level before the edge, high impedance before it), from Z = A, off while TE_B = 1
EBUFN_BEFORE = {
    ("A", (("TE_B", 0),), "rise"): (0, False),    # driven: the function's level
    ("A", (("TE_B", 0),), "fall"): (1, False),
    ("A", (("TE_B", 1),), "rise"): (0, True),     # off through the edge: the function's level
    ("A", (("TE_B", 1),), "fall"): (1, True),
    ("TE_B", (("A", 0),), "rise"): (0, False),    # driven until the edge turns it off
    ("TE_B", (("A", 0),), "fall"): (1, True),     # turned on to 0: starts at the opposite rail
    ("TE_B", (("A", 1),), "rise"): (1, False),
    ("TE_B", (("A", 1),), "fall"): (0, True),     # turned on to 1: starts at 0
}


def test_before_level_ebufn_4():
    cell = get_cell(HD + "ebufn_4")

    # Cover every pin, side state and edge
    cases = {(pin, tuple(side.items()), edge) for pin in cell.inputs for side in side_states(cell, pin)
             for edge in ("rise", "fall")}
    assert cases == set(EBUFN_BEFORE)

    # Compare with the hand table
    for (pin, side, edge), want in EBUFN_BEFORE.items():
        got = before_level(cell, pin, "Z", dict(side), edge)
        print(f"ebufn_4 {pin} {edge} in {dict(side)}: Z before {got}")
        assert got == want, (pin, side, edge)


def test_before_level_without_three_state():
    cell = get_cell(HD + "nand2_1")

    # Match output_level, never high impedance
    for pin in cell.inputs:
        for side in side_states(cell, pin):
            for edge, start in (("rise", 0), ("fall", 1)):
                want = output_level(cell, "Y", {**side, pin: start})
                assert before_level(cell, pin, "Y", side, edge) == (want, False), (pin, side, edge)

    # Reject an unknown edge
    with pytest.raises(YocinError, match="'up'"):
        before_level(cell, "A", "Y", {"B": 1}, "up")


def test_measured_states_ebufn_4():
    cell = get_cell(HD + "ebufn_4")
    assert measured_states(cell, "A") == [{"TE_B": 1}]              # quiet: driver off only
    assert measured_states(cell, "TE_B") == [{"A": 0}, {"A": 1}]    # turns Z on or off in both


@pytest.mark.parametrize("name", ["nand2_1", "a221oi_2"])
def test_measured_states_are_sensitising(name):
    cell = get_cell(HD + name)
    for pin in cell.inputs:
        want = [s.side for s in sensitising_states(cell, pin, "Y")]
        print(f"{name} {pin}: {want}")
        assert measured_states(cell, pin) == want, pin


@pytest.mark.parametrize("order", [
    "{ B = 0, TE_B = 1 }, { B = 1, TE_B = 1 }",
    "{ B = 1, TE_B = 1 }, { B = 0, TE_B = 1 }",
])
def test_measured_states_quiet_listed(tmp_path, order):
    cell = load_cells(_written(tmp_path, TRI_AND.format(order=order)))["tri_and"]

    # Return side-state order whatever the listed order
    assert measured_states(cell, "A") == [{"B": 0, "TE_B": 1}, {"B": 1, "TE_B": 1}]

    # Drop a listed state that is no side state
    cell.quiet_states["A"] = [{"A": 0, "B": 0, "TE_B": 1}, {"B": 1}, {"B": 1, "TE_B": 1}]
    assert measured_states(cell, "A") == [{"B": 1, "TE_B": 1}]


def test_quiet_state_naming_its_pin_fails(tmp_path):
    # Refuse at load what measured_states would drop
    text = TRI_AND.format(order="{ A = 0, B = 0, TE_B = 1 }")
    with pytest.raises(YocinError, match=r"tri_and\.quiet_states\.A.*'A'"):
        load_cells(_written(tmp_path, text))


def _edges_by_side(arc):
    return {tuple(s.side.items()): arc_edges(arc, s) for s in arc.states}


def test_arc_edges_ebufn_4():
    cell = get_cell(HD + "ebufn_4")
    got = {(a.related_pin, a.timing_type): _edges_by_side(a) for a in arcs(cell)}
    print("ebufn_4 arcs:", got)
    assert got == {
        ("A", "combinational"): {(("TE_B", 0),): [("rise", "rise"), ("fall", "fall")]},
        ("TE_B", "three_state_enable"): {(("A", 0),): [("fall", "fall")], (("A", 1),): [("fall", "rise")]},
        # Liberty's 0 to Z is cell_rise, 1 to Z cell_fall
        ("TE_B", "three_state_disable"): {(("A", 0),): [("rise", "rise")], (("A", 1),): [("rise", "fall")]},
    }


def test_arc_edges_agree_with_before_level():
    # Start each output edge at the opposite level
    cell = get_cell(HD + "ebufn_4")
    for arc in arcs(cell):
        for state in arc.states:
            for in_edge, out_edge in arc_edges(arc, state):
                level, _ = before_level(cell, arc.related_pin, arc.output, state.side, in_edge)
                assert level == (0 if out_edge == "rise" else 1), (arc.timing_type, state.side, in_edge)


def test_arc_edges_negative_unate():
    (arc,) = [a for a in arcs(get_cell(HD + "nand2_1")) if a.related_pin == "A"]
    assert arc.timing_sense == "negative_unate"
    assert _edges_by_side(arc) == {(("B", 1),): [("rise", "fall"), ("fall", "rise")]}


def test_arc_edges_rising_edge():
    cell = get_cell(HD + "sdfxtp_1")
    (arc,) = arcs(cell)
    assert arc.timing_type == "rising_edge"
    got = {tuple(sorted(st.side.items())): arc_edges(arc, st) for st in arc.states}
    print("sdfxtp_1 CLK->Q edges:", got)
    # eight data states, each with the stored level opposite to its next state
    assert len(got) == 8
    assert got[(("D", 1), ("IQ", 0), ("SCD", 0), ("SCE", 0))] == [("rise", "rise")]
    assert got[(("D", 1), ("IQ", 1), ("SCD", 0), ("SCE", 1))] == [("rise", "fall")]
    for st in arc.states:
        (edge, out_edge), = arc_edges(arc, st)
        level, off = before_level(cell, "CLK", "Q", st.side, edge)
        assert (level, off) == (st.side["IQ"], False)
        assert out_edge == ("rise" if level == 0 else "fall")


def test_before_level_stored_output():
    cell = get_cell(HD + "sdfxtp_1")
    # without the stored level: the next state of the levels before the edge, which the prologue stores
    assert before_level(cell, "D", "Q", {"CLK": 1, "SCD": 0, "SCE": 0}, "rise") == (0, False)
    assert before_level(cell, "D", "Q", {"CLK": 1, "SCD": 0, "SCE": 0}, "fall") == (1, False)
    assert before_level(cell, "D", "Q", {"CLK": 0, "SCD": 1, "SCE": 1}, "rise") == (1, False)
    assert before_level(cell, "SCE", "Q", {"CLK": 0, "D": 1, "SCD": 0}, "rise") == (1, False)
    assert before_level(cell, "SCE", "Q", {"CLK": 0, "D": 1, "SCD": 0}, "fall") == (0, False)
    # with it: the stored level itself
    assert before_level(cell, "CLK", "Q", {"D": 1, "SCD": 0, "SCE": 0, "IQ": 0}, "rise") == (0, False)


FF_AND = """
[ff_and]
inputs = ["CLK", "D", "E"]
pin_class = { CLK = "clock", D = "quiet", E = "quiet" }
clock = "CLK"
ff = { variables = ["IQ", "IQN"], clocked_on = "CLK", next_state = "D&E" }
outputs.Q = { function = "IQ" }
quiet_states.D = [{ CLK = 0, E = 1 }]
quiet_states.E = [{ CLK = 0, D = 1 }]
quiet_states.CLK = [{ D = 0, E = 0, IQ = 0 }]
"""


def test_prologue_levels(tmp_path):
    cell = get_cell(HD + "sdfxtp_1")
    (arc,) = arcs(cell)
    by_side = {tuple(sorted(st.side.items())): st for st in arc.states}
    # SCE low: D selects, so D flips; SCE high: SCD selects, D flipped alone stores nothing new, SCD flips
    st = by_side[(("D", 1), ("IQ", 0), ("SCD", 0), ("SCE", 0))]
    assert prologue_levels(cell, st) == {"D": 0, "SCD": 0, "SCE": 0}
    st = by_side[(("D", 0), ("IQ", 0), ("SCD", 1), ("SCE", 1))]
    assert prologue_levels(cell, st) == {"D": 0, "SCD": 0, "SCE": 1}
    # a next state that no single flip reaches fails, naming the cell and the state
    ff = load_cells(_written(tmp_path, FF_AND))["ff_and"]
    (arc,) = arcs(ff)
    stuck = [st for st in arc.states if st.side == {"D": 0, "E": 0, "IQ": 1}]
    assert stuck
    with pytest.raises(YocinError, match=r"ff_and: no data input flipped alone stores IQ = 1"):
        prologue_levels(ff, stuck[0])


def test_inverted_enable(tmp_path):
    cell = load_cells(_written(tmp_path, TRI_HIGH))["tri_high"]
    got = {a.timing_type: (a.timing_sense, _edges_by_side(a)) for a in arcs(cell) if a.related_pin == "EN"}
    print("tri_high EN arcs:", got)
    assert got == {
        "three_state_enable": ("positive_unate", {(("A", 0),): [("rise", "fall")],
                                                  (("A", 1),): [("rise", "rise")]}),
        "three_state_disable": ("negative_unate", {(("A", 0),): [("fall", "rise")],
                                                   (("A", 1),): [("fall", "fall")]}),
    }
    assert measured_states(cell, "A") == [{"EN": 0}]
    assert before_level(cell, "EN", "Z", {"A": 1}, "rise") == (0, True)


def test_three_state_unknown_pin_fails(tmp_path):
    with pytest.raises(YocinError, match=r"ebufn_4 output Z three_state.*'EN'"):
        load_cells(_edited(tmp_path, 'three_state = "TE_B"', 'three_state = "EN"'))
