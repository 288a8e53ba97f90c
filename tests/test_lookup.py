"""NLDM table lookup."""

import shutil
from decimal import Decimal

import pytest

from yocin import ROOT, YocinError, cells, liberty, lookup, sta

from common import bilinear, constraint_clock_pin, constraint_library_head, near

CELL = "made_up_inv"
SLEWS_NS = ["0.01", "0.1", "1.5"]
LOADS_PF = ["0.001", "0.01", "0.1"]
# every entry differs, so each corner of each interval weighs in
DELAY_NS = [["0.02", "0.05", "0.31"], ["0.04", "0.09", "0.37"], ["0.23", "0.29", "0.83"]]
TRANS_NS = [["0.011", "0.052", "0.47"], ["0.036", "0.07", "0.49"], ["0.38", "0.41", "0.97"]]
SLEW_VARIABLE, LOAD_VARIABLE = "input_net_transition", "total_output_net_capacitance"

NAND2 = "sky130_fd_sc_hd__nand2_1"
A221 = "sky130_fd_sc_hd__a221oi_2"
LIB = ROOT / "lib" / "tt_025C_1v80"


def scaled(words, factor: int) -> list[str]:
    """The words in a unit factor times smaller; as written at factor 1, garbled ones too."""
    return list(words) if factor == 1 else [str(Decimal(w) * factor) for w in words]


def rows(table, factor: int = 1) -> str:
    return ", \\\n                        ".join('"' + ", ".join(scaled(r, factor)) + '"' for r in table)


def timing(when: str | None = None, delay: str | None = None, index_1: str | None = None, time: int = 1,
           cap: int = 1, transposed: bool = False) -> str:
    """One timing group of made_up_inv's A -> Y; delay and index_1 replace the written text when given."""
    i1, i2 = ", ".join(scaled(SLEWS_NS, time)), ", ".join(scaled(LOADS_PF, cap))
    d, t = rows(DELAY_NS, time), rows(TRANS_NS, time)
    if transposed:
        i1, i2 = i2, i1
        d = rows([list(r) for r in zip(*DELAY_NS)], time)
        t = rows([list(r) for r in zip(*TRANS_NS)], time)
    head = f'                when : "{when}";\n' if when else ""
    return f"""            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
{head}                cell_rise ("t3x3") {{
                    index_1 ("{index_1 or i1}");
                    index_2 ("{i2}");
                    values ({delay or d});
                }}
                rise_transition ("t3x3") {{
                    index_1 ("{index_1 or i1}");
                    index_2 ("{i2}");
                    values ({t});
                }}
            }}
"""


def library(groups: str | None = None, time_unit: str = "1ns", cap_unit: str = "pf",
            variables=(SLEW_VARIABLE, LOAD_VARIABLE)) -> str:
    return f"""library ("made_up") {{
    time_unit : "{time_unit}";
    capacitive_load_unit (1, "{cap_unit}");
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    lu_table_template ("t3x3") {{
        variable_1 : "{variables[0]}";
        variable_2 : "{variables[1]}";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }}
    cell ("{CELL}") {{
        pin ("A") {{
            direction : "input";
            capacitance : 0.002;
        }}
        pin ("Y") {{
            direction : "output";
            function : "!(A)";
{timing() if groups is None else groups}        }}
    }}
}}
"""


def group(tmp_path, text: str, when: str | None = None, name: str = "a.lib") -> lookup.TimingGroup:
    path = tmp_path / name
    path.write_text(text)
    return lookup.timing_group(path, CELL, "A", "Y", when)


def si(words, factor: str) -> list[float]:
    return [float(Decimal(w) * Decimal(factor)) for w in words]


def hand(slew: float, load: float, table=DELAY_NS) -> float:
    """The oracle: the written table in SI, read between its grid lines (tests/common.py)."""
    return bilinear(si(SLEWS_NS, "1e-9"), si(LOADS_PF, "1e-12"), [si(r, "1e-9") for r in table], slew, load)


# ------------------------------------------------------------------------------------------- interpolation

POINTS = {
    "off the grid in both axes": (0.05e-9, 0.004e-12),
    "in the last interval of each axis": (0.8e-9, 0.05e-12),
    "on a grid point": (0.1e-9, 0.01e-12),
    "on the last slew line": (1.5e-9, 0.03e-12),
    "on the last load line": (0.05e-9, 0.1e-12),
    "on the last corner": (1.5e-9, 0.1e-12),
}


@pytest.mark.parametrize("point", POINTS.values(), ids=POINTS.keys())
def test_interpolation_matches_the_hand_calculation(tmp_path, point):
    g = group(tmp_path, library())
    slew, load = point
    assert g.delay("rise", slew, load, "test") == near(hand(slew, load), rel=1e-12)
    assert g.transition("rise", slew, load, "test") == near(hand(slew, load, TRANS_NS), rel=1e-12)


def test_interpolation_by_hand(tmp_path):
    """Written out: the middle of the first interval is the mean of its four corners; a third of the way along
    the last slew interval on the 0.01 pF line is 0.09 + (0.29 - 0.09) / 3 ns; a grid point is its entry."""
    g = group(tmp_path, library())
    assert g.delay("rise", 0.055e-9, 0.0055e-12, "test") == near((0.02 + 0.05 + 0.04 + 0.09) / 4 * 1e-9, rel=1e-12)
    assert g.delay("rise", (0.1 + 1.4 / 3) * 1e-9, 0.01e-12, "test") == near((0.09 + 0.2 / 3) * 1e-9, rel=1e-12)
    assert g.delay("rise", 0.1e-9, 0.01e-12, "test") == near(0.09e-9, rel=1e-15)
    assert g.delay("rise", 1.5e-9, 0.1e-12, "test") == near(0.83e-9, rel=1e-15)


def test_template_with_load_first_gives_the_same_values(tmp_path):
    plain = group(tmp_path, library(), name="plain.lib")
    turned = group(tmp_path, library(timing(transposed=True), variables=(LOAD_VARIABLE, SLEW_VARIABLE)),
                   name="turned.lib")
    for slew, load in POINTS.values():
        assert turned.delay("rise", slew, load, "test") == near(plain.delay("rise", slew, load, "test"), rel=1e-15)
        assert turned.transition("rise", slew, load, "test") == near(plain.transition("rise", slew, load, "test"),
                                                                      rel=1e-15)


def test_units_ps_ff_give_the_same_si_values(tmp_path):
    ns = group(tmp_path, library(), name="ns_pf.lib")
    ps = group(tmp_path, library(timing(time=1000, cap=1000), time_unit="1ps", cap_unit="ff"), name="ps_ff.lib")
    assert ps.table("cell_rise").slews == ns.table("cell_rise").slews
    assert ps.table("cell_rise").loads == ns.table("cell_rise").loads
    for slew, load in POINTS.values():
        assert ps.delay("rise", slew, load, "test") == ns.delay("rise", slew, load, "test")
        assert ps.transition("rise", slew, load, "test") == ns.transition("rise", slew, load, "test")
        assert ns.delay("rise", slew, load, "test") == near(hand(slew, load), rel=1e-12)


# ------------------------------------------------------------------------------------------------ failures

def test_slew_just_below_the_first_index_point_fails(tmp_path):
    g = group(tmp_path, library())
    with pytest.raises(YocinError, match=r"^chain c1_fastest stage u2 rise: input_net_transition 9\.99e-12 s "
                                         r"is outside cell_rise's index 1e-11 \.\. 1\.5e-09 s"):
        g.delay("rise", 0.00999e-9, 0.01e-12, "chain c1_fastest stage u2 rise")


def test_load_just_above_the_last_index_point_fails(tmp_path):
    g = group(tmp_path, library())
    with pytest.raises(YocinError, match=r"^chain c1 stage u1 fall: total_output_net_capacitance 1\.001e-13 F "
                                         r"is outside rise_transition's index 1e-15 \.\. 1e-13 F"):
        g.transition("rise", 0.1e-9, 0.1001e-12, "chain c1 stage u1 fall")


def test_missing_group_fails_naming_cell_arc_and_when(tmp_path):
    with pytest.raises(YocinError, match=r"made_up_inv A->Y when A&B: 0 timing groups match"):
        group(tmp_path, library(), when="A&B")
    with pytest.raises(YocinError, match=r"made_up_inv A->Y the default group: 0 timing groups match"):
        group(tmp_path, library(timing(when="A")))
    with pytest.raises(YocinError, match="no cell_fall table"):
        group(tmp_path, library()).delay("fall", 0.1e-9, 0.01e-12, "test")
    with pytest.raises(YocinError, match="missing"):
        lookup.timing_group(tmp_path / "none.lib", CELL, "A", "Y", None)


def test_several_groups_with_the_same_when_fail(tmp_path):
    text = library(timing(when="A") + timing(when="A") + timing())
    with pytest.raises(YocinError, match=r"made_up_inv A->Y when A: 2 timing groups match"):
        group(tmp_path, text, when="A")
    assert group(tmp_path, text).when is None


GARBLED = {
    "a word in a row": (dict(delay=rows([["0.02", "0.05", "0.31"], ["0.04", "x", "0.37"], ["0.23", "0.29", "0.83"]])),
                        r"cell_rise: values row 2 is not a list of numbers"),
    "a short row": (dict(delay=rows([["0.02", "0.05", "0.31"], ["0.04", "0.37"], ["0.23", "0.29", "0.83"]])),
                    r"cell_rise: values row 2 has 2 numbers, index_2 has 3 points"),
    "a missing row": (dict(delay=rows(DELAY_NS[:2])), r"cell_rise: 2 rows of values, index_1 has 3 points"),
    "an unsorted index": (dict(index_1="0.01, 1.5, 0.1"), r"cell_rise index_1: not strictly increasing"),
    "text outside the rows": (dict(delay=rows(DELAY_NS) + ", 7"), r"cell_rise: values text outside its quoted rows"),
}


@pytest.mark.parametrize("change, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_table_fails_naming_it(tmp_path, change, message):
    with pytest.raises(YocinError, match=message):
        group(tmp_path, library(timing(**change)))


def test_unknown_template_variable_fails(tmp_path):
    with pytest.raises(YocinError, match=r"cell_rise: its template t3x3 has variables input_net_transition, "
                                         r"input_transition_time"):
        group(tmp_path, library(variables=(SLEW_VARIABLE, "input_transition_time")))


def test_unknown_time_unit_fails(tmp_path):
    with pytest.raises(YocinError, match="time_unit .1h. .* is not a unit"):
        group(tmp_path, library(time_unit="1h"))


# ------------------------------------------------------------------------------------------------ OpenSTA

NAND2_SLEW_NS, NAND2_LOAD_PF = 0.13, 0.02       # off nand2_1's grid in both axes
PRINTED_NS = 0.5 * 10 ** -sta.STA_DIGITS          # half a unit of OpenSTA's last printed digit
FLOAT_NS = 1e-7                                   # OpenSTA's single-precision tables, for values under 1 ns


def test_nand2_default_group_agrees_with_opensta(tmp_path):
    """report_dcalc of nand2_1's A -> Y (B tied high) at one input slew and load, against the lookup of the
    committed Liberty for both output edges; a swapped edge or a factor of 2 lies far outside the agreement."""
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    shutil.copy(LIB / f"{NAND2}.lib", lib_dir)
    g = lookup.timing_group(lib_dir / f"{NAND2}.lib", NAND2, "A", "Y", None)
    table = g.table("cell_rise")
    assert NAND2_SLEW_NS * 1e-9 not in table.slews and NAND2_LOAD_PF * 1e-12 not in table.loads

    # run OpenSTA on one instance
    verilog = tmp_path / "t.v"
    verilog.write_text(f"module t (in, out);\n  input in;\n  output out;\n"
                       f"  {NAND2} u1 (.A(in), .B(1'b1), .Y(out));\nendmodule\n")
    text = sta.run_dcalc(lib_dir, verilog, "t", "in", "out", [("u1/A", "u1/Y")], NAND2_SLEW_NS, NAND2_SLEW_NS,
                         NAND2_LOAD_PF, tmp_path / "sta.log")
    report = sta.parse(text, "sta.log")

    # compare each arc set with the lookup
    tolerance = PRINTED_NS + FLOAT_NS
    compared = 0
    for analysis in ("max", "min"):
        for in_edge, out_edge in (("rise", "fall"), ("fall", "rise")):
            (arc,) = report.arcs[(analysis, "u1/A", in_edge)]
            assert arc.out_edge == out_edge
            assert (arc.in_slew, arc.load) == (NAND2_SLEW_NS, NAND2_LOAD_PF)
            other = "rise" if out_edge == "fall" else "fall"
            for what, printed in (("delay", arc.delay), ("transition", arc.slew)):
                read = getattr(g, what)
                ours = read(out_edge, NAND2_SLEW_NS * 1e-9, NAND2_LOAD_PF * 1e-12, f"nand2_1 {what}") * 1e9
                swapped = read(other, NAND2_SLEW_NS * 1e-9, NAND2_LOAD_PF * 1e-12, "swapped") * 1e9
                print(f"{analysis} A {in_edge}, Y {out_edge} {what}: OpenSTA {printed:.6f} ns, "
                      f"lookup {ours:.9f} ns", flush=True)
                assert abs(ours - printed) <= tolerance, (analysis, in_edge, what)
                assert abs(swapped - printed) > 100 * tolerance
                assert abs(2 * ours - printed) > 100 * tolerance
                compared += 1
    assert compared == 8


# ------------------------------------------------------------------------------------------- multi-state cell

A1_STATES = [{"A2": 1, "B1": 0, "B2": 0, "C1": 0}, {"A2": 1, "B1": 0, "B2": 1, "C1": 0},
             {"A2": 1, "B1": 1, "B2": 0, "C1": 0}]


def test_a221oi_when_groups_found_by_their_when_strings():
    path = LIB / f"{A221}.lib"
    groups = lookup.read_groups(path, A221)
    default = lookup.find_group(groups, "A1", "Y", None)
    cell = cells.get_cell(A221)
    whens = [liberty.when_text(cell, state) for state in A1_STATES]
    assert whens == ["A2&!B1&!B2&!C1", "A2&!B1&B2&!C1", "A2&B1&!B2&!C1"]
    assert sorted(g.when for g in groups if g.related_pin == "A1" and g.when) == sorted(whens)
    for when in whens:
        g = lookup.find_group(groups, "A1", "Y", when)
        assert (g.when, g.related_pin, g.timing_sense) == (when, "A1", "negative_unate")
        assert sorted(g.tables) == sorted(lookup.TABLES)
        assert any(g.table(name).values != default.table(name).values for name in lookup.TABLES), when


# ---------------------------------------------------------------------------------------------- constraints

FLOP = "made_up_dff"
RELATED_NS = ["0.01", "0.1", "1.5"]
CONSTRAINED_NS = ["0.02", "0.08", "0.3", "1.2"]
# made up: D's setup_rising rise_constraint, 3 x 4, every entry differs; CLK's min_pulse_width rise_constraint
SETUP_NS = [["0.101", "0.117", "0.163", "0.412"], ["0.089", "0.108", "0.151", "0.397"],
            ["0.052", "0.074", "0.129", "0.356"]]
PULSE_NS = ["0.21", "0.26", "0.47"]


def constraint_library(transposed: bool = False) -> str:
    """A made-up flip-flop: D's setup_rising related to CLK, in the related-first template or its transpose in the
    constrained-first one, and CLK's min_pulse_width of one variable."""
    i1, i2, table = RELATED_NS, CONSTRAINED_NS, SETUP_NS
    if transposed:
        i1, i2, table = CONSTRAINED_NS, RELATED_NS, [list(r) for r in zip(*SETUP_NS)]
    return constraint_library_head(3, 4) + f"""    cell ("{FLOP}") {{
{constraint_clock_pin(RELATED_NS, PULSE_NS)}        pin ("D") {{
            direction : "input";
            timing () {{
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("{'constrained_first' if transposed else 'related_first'}") {{
                    index_1 ("{', '.join(i1)}");
                    index_2 ("{', '.join(i2)}");
                    values ({rows(table)});
                }}
            }}
        }}
        pin ("Q") {{
            direction : "output";
            function : "IQ";
        }}
    }}
}}
"""


def constraint_table(tmp_path, pin: str, timing_type: str, transposed: bool = False) -> lookup.ConstraintTable:
    path = tmp_path / ("turned.lib" if transposed else "plain.lib")
    path.write_text(constraint_library(transposed))
    groups = lookup.read_constraints(path, FLOP)
    return lookup.find_constraint(groups, pin, "CLK", timing_type).table("rise_constraint")


def setup_hand(related: float, constrained: float) -> float:
    """The oracle: the written setup table in s, read between its grid lines (tests/common.py)."""
    return bilinear(si(RELATED_NS, "1e-9"), si(CONSTRAINED_NS, "1e-9"), [si(r, "1e-9") for r in SETUP_NS],
                    related, constrained)


CONSTRAINT_POINTS = {
    "off the grid in both axes": (0.05e-9, 0.15e-9),
    "in the last interval of both axes": (0.8e-9, 0.9e-9),
    "in the first related and the middle constrained interval": (0.03e-9, 0.1e-9),
}


@pytest.mark.parametrize("point", CONSTRAINT_POINTS.values(), ids=CONSTRAINT_POINTS.keys())
def test_constraint_table_matches_the_hand_calculation(tmp_path, point):
    print(f"setup_rising at CLK {point[0]:.3g} s, D {point[1]:.3g} s against the hand bilinear value", flush=True)
    t = constraint_table(tmp_path, "D", "setup_rising")
    assert t.at(*point, "test") == near(setup_hand(*point), rel=1e-12)


def test_constraint_table_by_hand_in_the_last_intervals(tmp_path):
    """Written out: CLK 0.8 ns lies (0.8 - 0.1) / 1.4 = 1/2 along its last interval, D 0.9 ns (0.9 - 0.3) / 0.9 =
    2/3 along its own; the four corners are 0.151, 0.397, 0.129 and 0.356 ns."""
    print("setup_rising in the last interval of both axes, written out", flush=True)
    t = constraint_table(tmp_path, "D", "setup_rising")
    want = (0.5 * (1 / 3) * 0.151 + 0.5 * (2 / 3) * 0.397 + 0.5 * (1 / 3) * 0.129 + 0.5 * (2 / 3) * 0.356) * 1e-9
    assert t.at(0.8e-9, 0.9e-9, "test") == near(want, rel=1e-12)


def test_constraint_template_with_constrained_first_gives_the_same_values(tmp_path):
    print("setup_rising in the constrained-first template reads as the related-first one", flush=True)
    plain = constraint_table(tmp_path, "D", "setup_rising")
    turned = constraint_table(tmp_path, "D", "setup_rising", transposed=True)
    assert (turned.related, turned.constrained) == (plain.related, plain.constrained)
    for point in CONSTRAINT_POINTS.values():
        assert turned.at(*point, "test") == near(plain.at(*point, "test"), rel=1e-15)


OUTSIDE = {
    "related below": ((0.00999e-9, 0.1e-9), r"related_pin_transition 9\.99e-12 s is outside rise_constraint's index "
                                            r"1e-11 \.\. 1\.5e-09 s"),
    "related above": ((1.5001e-9, 0.1e-9), r"related_pin_transition 1\.5001e-09 s is outside"),
    "constrained below": ((0.1e-9, 0.01999e-9), r"constrained_pin_transition 1\.999e-11 s is outside rise_constraint's "
                                                r"index 2e-11 \.\. 1\.2e-09 s"),
    "constrained above": ((0.1e-9, 1.2001e-9), r"constrained_pin_transition 1\.2001e-09 s is outside"),
}


@pytest.mark.parametrize("point, message", OUTSIDE.values(), ids=OUTSIDE.keys())
def test_constraint_point_just_outside_an_index_fails_naming_the_axis(tmp_path, point, message):
    print(f"setup_rising at CLK {point[0]:.5g} s, D {point[1]:.5g} s fails", flush=True)
    t = constraint_table(tmp_path, "D", "setup_rising")
    with pytest.raises(YocinError, match=r"^D setup at \(1, 1\): " + message):
        t.at(*point, "D setup at (1, 1)")


def test_pulse_table_of_one_variable_is_linear_in_related(tmp_path):
    """Written out: CLK 0.05 ns lies 4/9 along the first interval, 0.8 ns 1/2 along the last."""
    print("min_pulse_width of one variable, linear along CLK's transition", flush=True)
    t = constraint_table(tmp_path, "CLK", "min_pulse_width")
    assert t.at(0.05e-9, None, "test") == near((0.21 + 4 / 9 * (0.26 - 0.21)) * 1e-9, rel=1e-12)
    assert t.at(0.8e-9, None, "test") == near((0.26 + 0.5 * (0.47 - 0.26)) * 1e-9, rel=1e-12)
    assert t.at(1.5e-9, None, "test") == near(0.47e-9, rel=1e-15)
    with pytest.raises(YocinError, match="related_pin_transition 1.5001e-09 s is outside"):
        t.at(1.5001e-9, None, "test")


def test_pulse_table_given_a_constrained_value_fails(tmp_path):
    print("min_pulse_width of one variable given a constrained transition fails", flush=True)
    t = constraint_table(tmp_path, "CLK", "min_pulse_width")
    with pytest.raises(YocinError, match="^pulse: rise_constraint has no constrained_pin_transition axis"):
        t.at(0.05e-9, 0.1e-9, "pulse")


def test_two_variable_table_without_constrained_value_fails(tmp_path):
    print("setup_rising of two variables given no constrained transition fails", flush=True)
    t = constraint_table(tmp_path, "D", "setup_rising")
    with pytest.raises(YocinError, match="^setup: rise_constraint needs a constrained_pin_transition"):
        t.at(0.05e-9, None, "setup")
