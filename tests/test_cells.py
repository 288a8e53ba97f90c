"""Cell descriptions: side states, sensing, senses, arcs, the Liberty function evaluator, errors."""

import itertools
import os
import re
from pathlib import Path

import pytest

from yocin import YocinError
from yocin.cells import (DEFAULT, arcs, evaluate, get_cell, load_cells, output_level, side_states,
                         sensitising_states, timing_sense)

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
