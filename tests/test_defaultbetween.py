"""Default groups between grid points."""

import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal

import pytest

from yocin import ROOT, SLOWEST_TIE, YocinError, cells
from yocin import defaultbetween as db
from yocin.waveform import RAIL, Edge

from common import bilinear, near, no_signoff

CELL = "sky130_fd_sc_hd__fa_1"
CORNER = "tt_025C_1v80"
COMMITTED = ROOT / "lib" / CORNER / f"{CELL}.lib"
PS = 1e-12
VDD = 1.8
RISE, FALL = "A-SUM-negative_unate-rise", "A-SUM-negative_unate-fall"

# A made-up Liberty of the cell: A -> SUM negative_unate, a default group and the states X and Y on 3 slews x
# 3 loads. None of these numbers is a measurement, and no two entries of the state tables are equal. X is the
# slowest rising SUM everywhere but at (2, 0), where Y is; X is the slowest falling SUM everywhere.
X, Y = "B&!CIN", "!B&CIN"
SLEWS_NS = ["0.01", "0.04", "0.16"]         # log-middles 0.02 and 0.08 ns
LOADS_PF = ["0.001", "0.004", "0.016"]      # log-middles 0.002 and 0.008 pF
STATES_NS = {
    (X, "cell_rise"): [["0.1010", "0.1230", "0.1870"],
                       ["0.1140", "0.1360", "0.2010"],
                       ["0.1450", "0.1680", "0.2330"]],
    (Y, "cell_rise"): [["0.0950", "0.1170", "0.1810"],
                       ["0.1090", "0.1310", "0.1960"],
                       ["0.1520", "0.1640", "0.2290"]],
    (X, "rise_transition"): [["0.0210", "0.0420", "0.1190"],
                             ["0.0280", "0.0480", "0.1250"],
                             ["0.0470", "0.0650", "0.1380"]],
    (Y, "rise_transition"): [["0.0230", "0.0450", "0.1220"],
                             ["0.0300", "0.0510", "0.1280"],
                             ["0.0440", "0.0620", "0.1350"]],
    (X, "cell_fall"): [["0.0880", "0.1070", "0.1630"],
                       ["0.1020", "0.1210", "0.1770"],
                       ["0.1330", "0.1530", "0.2090"]],
    (Y, "cell_fall"): [["0.0810", "0.0990", "0.1560"],
                       ["0.0960", "0.1150", "0.1710"],
                       ["0.1270", "0.1460", "0.2040"]],
    (X, "fall_transition"): [["0.0170", "0.0360", "0.1040"],
                             ["0.0240", "0.0410", "0.1100"],
                             ["0.0390", "0.0560", "0.1240"]],
    (Y, "fall_transition"): [["0.0190", "0.0380", "0.1080"],
                             ["0.0260", "0.0430", "0.1130"],
                             ["0.0370", "0.0540", "0.1180"]],
}
NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# the state whose entry the default group writes at each grid point: the slowest, unless a case says otherwise
RISE_SLOWEST = [[X, X, X], [X, X, X], [Y, X, X]]
FALL_SLOWEST = [[X, X, X], [X, X, X], [X, X, X]]
SLOWEST = {"cell_rise": RISE_SLOWEST, "rise_transition": RISE_SLOWEST,
           "cell_fall": FALL_SLOWEST, "fall_transition": FALL_SLOWEST}

# Y's rising delay at (2, 0) put below X's, so that no state changes anywhere (made up)
NO_CHANGE = {(Y, "cell_rise"): [["0.0950", "0.1170", "0.1810"],
                                ["0.1090", "0.1310", "0.1960"],
                                ["0.1400", "0.1640", "0.2290"]]}
NO_CHANGE_PICKS = {"cell_rise": FALL_SLOWEST, "rise_transition": FALL_SLOWEST}


def si(words, unit: str = "1e-9") -> list[float]:
    return [float(Decimal(w) * Decimal(unit)) for w in words]


SLEWS, LOADS = si(SLEWS_NS), si(LOADS_PF, "1e-12")


def table_text(name: str, rows: list[list[str]]) -> str:
    written = ", \\\n                        ".join('"' + ", ".join(r) + '"' for r in rows)
    return f"""                {name} ("made_up_3x3") {{
                    index_1 ("{", ".join(SLEWS_NS)}");
                    index_2 ("{", ".join(LOADS_PF)}");
                    values ({written});
                }}
"""


def default_rows(name: str, picks: dict, tables: dict) -> list[list[str]]:
    """The default group's table: at each point the entry of the state picks names."""
    chosen = picks.get(name, SLOWEST[name])
    return [[tables[(chosen[i][j], name)][i][j] for j in range(3)] for i in range(3)]


def liberty(picks: dict | None = None, tables: dict | None = None, whens: tuple = (X, Y)) -> str:
    """The made-up Liberty. picks: a default table's state per grid point by table name, replacing SLOWEST;
    tables: state tables replacing STATES_NS's; whens: the state groups' when, one group each, in file order."""
    picks, tables = picks or {}, STATES_NS | (tables or {})
    groups = ""
    for when in (None, *whens):
        # write the default group, then one group a state; a when of neither state takes X's tables
        state = when if when in (X, Y) else X
        body = "".join(table_text(n, default_rows(n, picks, tables) if when is None else tables[(state, n)])
                       for n in NAMES)
        line = "" if when is None else f'                when : "{when}";\n'
        groups += f"""            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
{line}{body}            }}
"""
    inputs = "".join(f'        pin ("{p}") {{\n            direction : "input";\n        }}\n'
                     for p in ("A", "B", "CIN"))
    return f"""library ("made_up") {{
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("made_up_3x3") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }}
    cell ("{CELL}") {{
{inputs}        pin ("COUT") {{
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
        }}
        pin ("SUM") {{
            direction : "output";
            function : "A^B^CIN";
{groups}        }}
    }}
}}
"""


def write(tmp_path, **change):
    path = tmp_path / f"{CELL}.lib"
    path.write_text(liberty(**change))
    return path


def arcs(tmp_path, **change) -> dict[str, db.Arc]:
    return {a.name: a for a in db.read_arcs(write(tmp_path, **change), cells.get_cell(CELL))}


def place_of(p: db.Place) -> tuple:
    """A place in ns and pF, rounded past the float noise of a log-middle."""
    return round(p.slew * 1e9, 9), round(p.load * 1e12, 9), p.between


def test_made_up_state_entries_all_differ():
    print("made-up Liberty: no two entries of its state tables are equal", flush=True)
    entries = [x for rows in STATES_NS.values() for r in rows for x in r]
    assert len(entries) == 8 * 9
    assert len({Decimal(x) for x in entries}) == len(entries)


# ------------------------------------------------------------------------------------------- when

def test_parse_when_reads_its_literals():
    print("parse_when: B&!CIN of A is B at 1 and CIN at 0, in either order and with spaces", flush=True)
    inputs = ["A", "B", "CIN"]
    assert db.parse_when("B&!CIN", inputs, "A", "made up") == {"B": 1, "CIN": 0}
    assert db.parse_when("!CIN & B", inputs, "A", "made up") == {"B": 1, "CIN": 0}
    assert db.state_text({"B": 1, "CIN": 0}) == "B&!CIN"


WHENS = {
    "garbled literal": ("B&~CIN", r"'~CIN' is not a literal of a side input"),
    "doubled not": ("!!B&CIN", r"'!!B' is not a literal of a side input"),
    "empty literal": ("B&&!CIN", r"'' is not a literal of a side input"),
    "or": ("B|!CIN", r"'B\|!CIN' is not a literal of a side input"),
    "unknown pin": ("B&!D", r"'!D' is not a literal of a side input"),
    "the related pin": ("A&B&!CIN", r"'A' is not a literal of a side input"),
    "a repeated pin": ("B&!CIN&!B", r"'!B' is not a literal of a side input"),
    "a side input left out": ("B", r'when "B" does not name every side input of A'),
}


@pytest.mark.parametrize("when, message", WHENS.values(), ids=WHENS.keys())
def test_parse_when_of_anything_else_fails(when, message):
    print(f"parse_when: {when} of A fails", flush=True)
    with pytest.raises(YocinError, match=rf"made up: .*{message}"):
        db.parse_when(when, ["A", "B", "CIN"], "A", "made up")


def test_read_arcs_names_a_state_group_of_a_bad_when(tmp_path):
    print("read_arcs: a state group's when B|!CIN fails, naming its group", flush=True)
    with pytest.raises(YocinError, match=r"A->SUM when B\|!CIN: when \"B\|!CIN\""):
        arcs(tmp_path, whens=(X, "B|!CIN"))


# ------------------------------------------------------------------------------------------- measures

RATIOS = {
    "5 % of 100 ps at the bound": (105.0, 100.0, 1.0),
    "5 % of 100 ps just inside": (104.99, 100.0, 0.998),
    "5 % of 100 ps just past": (105.01, 100.0, 1.002),
    "5 % of 100 ps just inside below": (95.01, 100.0, 0.998),
    "5 % of 100 ps just past below": (94.99, 100.0, 1.002),
    "2 ps floor at 10 ps just inside": (11.99, 10.0, 0.995),
    "2 ps floor at 10 ps just past": (12.01, 10.0, 1.005),
    "2 ps floor at 10 ps just inside below": (8.01, 10.0, 0.995),
    "2 ps floor at 10 ps just past below": (7.99, 10.0, 1.005),
    "5 % of 41 ps over the floor": (43.05, 41.0, 1.0),
    "floor over 5 % of 39 ps": (41.0, 39.0, 1.0),
}


@pytest.mark.parametrize("table, direct, ratio", RATIOS.values(), ids=RATIOS.keys())
def test_err_ratio_bound_and_floor(table, direct, ratio):
    print(f"err_ratio of table {table} ps against direct {direct} ps is {ratio}", flush=True)
    got = db.err_ratio(table * PS, direct * PS)
    assert got == near(ratio, rel=1e-9)
    if ratio != 1.0:
        assert (got > 1) == (ratio > 1)


def test_log_middle_by_hand():
    print("log_middle of 10 and 40 ps is 20 ps, of 1 and 4 fF 2 fF", flush=True)
    assert db.log_middle(10 * PS, 40 * PS) == near(20 * PS, rel=1e-12)
    assert db.log_middle(1e-15, 4e-15) == near(2e-15, rel=1e-12)


# ------------------------------------------------------------------------------------------- places

def test_read_arcs_of_the_made_up_liberty(tmp_path):
    print("read_arcs: A -> SUM negative_unate, rising and falling SUM, states X then Y", flush=True)
    found = arcs(tmp_path)
    assert list(found) == [RISE, FALL]
    rise = found[RISE]
    assert (rise.edge, found[FALL].edge) == ("fall", "rise")
    assert [(db.state_text(st), g.when) for st, g in rise.states] == [(X, X), (Y, Y)]
    t = rise.default.table("cell_rise")
    assert (t.slews, t.loads) == (near(SLEWS, rel=1e-12), near(LOADS, rel=1e-12))
    assert t.values[2][0] == near(0.1520e-9, rel=1e-12)


def test_a_default_group_with_one_state_group_is_not_an_arc(tmp_path):
    print("read_arcs: a default group with the one state group X is left out", flush=True)
    assert arcs(tmp_path, whens=(X,)) == {}


def test_places_are_where_the_slowest_state_changes(tmp_path):
    print("places: rising SUM changes from X to Y between (1,0)-(2,0) and (2,0)-(2,1); falling SUM nowhere",
          flush=True)
    found = arcs(tmp_path)
    assert [place_of(p) for p in db.places(found[RISE])] == [(0.08, 0.001, "(1,0)-(2,0)"),
                                                              (0.16, 0.002, "(2,0)-(2,1)")]
    assert db.places(found[FALL]) == []

    # check the labels either side of the slew pair
    assert db.grid_label(found[RISE], 1, 0) == ({X}, {X}, {X})
    assert db.grid_label(found[RISE], 2, 0) == ({Y}, {Y}, {Y})


CHANGES = {
    "transition from Y at (0,2)": (
        {"fall_transition": [[X, X, Y], [X, X, X], [X, X, X]]},
        [(0.01, 0.008, "(0,1)-(0,2)"), (0.02, 0.016, "(0,2)-(1,2)")], ({X}, {X}, {Y})),
    "delay from Y at (2,2)": (
        {"cell_fall": [[X, X, X], [X, X, X], [X, X, Y]]},
        [(0.08, 0.016, "(1,2)-(2,2)"), (0.16, 0.008, "(2,1)-(2,2)")], ({X}, {Y}, {X})),
}


@pytest.mark.parametrize("picks, expected, label", CHANGES.values(), ids=CHANGES.keys())
def test_places_are_where_the_default_follows_another_state(tmp_path, picks, expected, label):
    print(f"places: falling SUM, X slowest everywhere, its default's {next(iter(picks))} from Y at one corner",
          flush=True)
    fall = arcs(tmp_path, picks=picks)[FALL]
    assert [place_of(p) for p in db.places(fall)] == expected
    i, j = (int(k) for k in expected[0][2].split("-")[1].strip("()").split(","))
    assert db.grid_label(fall, i, j) == label


# ------------------------------------------------------------------------------------------- rows

PLACE = db.Place(80 * PS, 1e-15, "(1,0)-(2,0)")


def judged(direct_ps: dict, delay_ps: float, transition_ps: float) -> db.Row:
    """A row of made-up values in ps: state -> (delay, transition) and the table's two values."""
    return db.Row(RISE, PLACE, delay_ps * PS, transition_ps * PS,
                  {n: (d * PS, t * PS) for n, (d, t) in direct_ps.items()})


@pytest.mark.parametrize("table, state", [((100.0, 40.0), X), ((99.5, 48.0), Y)], ids=["X's", "Y's"])
def test_a_table_of_either_tied_state_passes(table, state):
    print(f"row: X 100 / 40 ps, Y 99.5 / 48 ps tie within 1 %; the table {table} ps is {state}'s", flush=True)
    r = judged({X: (100.0, 40.0), Y: (99.5, 48.0)}, *table)
    assert r.slowest == [X, Y]
    assert (r.state, r.ratio) == (state, 0.0)


@pytest.mark.parametrize("y_delay, tied", [(99.01, True), (98.99, False)], ids=["just inside", "just outside"])
def test_a_state_outside_the_tie_is_not_taken(y_delay, tied):
    print(f"row: Y at {y_delay} ps against X at 100 ps, the table Y's; Y is tied: {tied}", flush=True)
    assert SLOWEST_TIE == 0.01
    r = judged({X: (100.0, 40.0), Y: (y_delay, 48.0)}, y_delay, 48.0)
    assert r.slowest == ([X, Y] if tied else [X])
    if tied:
        assert (r.state, r.ratio) == (Y, 0.0)
    else:
        # check Y's matching transition does not help: 8 ps off X's 40 ps is 4 floors of 2 ps
        assert r.state == X
        assert r.ratio == near(4.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
def test_the_nearest_tied_state_in_either_order(order):
    print("row: table 99.8 / 30.6 ps lies 0.3 of the limit from X's 100 / 30 ps and 0.2 from Y's 99.6 / 31 ps",
          flush=True)
    direct = dict(list({X: (100.0, 30.0), Y: (99.6, 31.0)}.items())[::order])
    r = judged(direct, 99.8, 30.6)
    assert sorted(r.slowest) == sorted([X, Y])
    assert r.state == Y
    assert r.ratio == near(0.2, rel=1e-9)
    assert r.ratio_of(X) == near(0.3, rel=1e-9)


def test_a_table_just_past_every_tied_state_fails():
    print("row: table 105.05 ps is 1.01 of the limit past X's 100 ps and further past Y's 99.5 ps", flush=True)
    r = judged({X: (100.0, 40.0), Y: (99.5, 40.5)}, 105.05, 40.2)
    assert r.state == X
    assert r.ratio == near(1.01, rel=1e-9)
    assert r.ratio_of(Y) > r.ratio > 1


def test_tied_negative_delays_are_judged():
    print("row: X at -10 ps and Y at -10.05 ps, within 1 % of the larger, the table X's", flush=True)
    r = judged({X: (-10.0, 40.0), Y: (-10.05, 41.0)}, -10.0, 40.0)
    assert r.slowest == [X, Y]
    assert (r.state, r.ratio) == (X, 0.0)


def test_worst_is_the_largest_ratio_the_first_of_equals():
    print("worst: ratio 4 over 0.2 in both orders; the first of equals; no rows fails", flush=True)
    high, low = judged({X: (100.0, 40.0)}, 100.0, 48.0), judged({X: (100.0, 40.0)}, 101.0, 40.0)
    assert db.worst([high, low]) is high and db.worst([low, high]) is high
    twin = judged({X: (100.0, 40.0)}, 100.0, 48.0)
    assert db.worst([twin, high]) is twin
    with pytest.raises(YocinError, match="no place to judge"):
        db.worst([])


# ------------------------------------------------------------------------------------------- results

def made_up_direct(k: int) -> dict[str, float]:
    """A made-up run k of a rising SUM (s, V), different for each run."""
    return dict(t_in=130e-12 + k * 10e-12, t_out=260e-12 + k * 17e-12, o_a=250e-12 + k * 15e-12,
                o_b=285e-12 + k * 16e-12, v_pre=1.2e-9, v_end=1.8)


def result_line(k: int, **change) -> str:
    v = made_up_direct(k) | change
    return f"RESULT run={k} " + " ".join(f"{key}={v[key] if isinstance(v[key], str) else format(v[key], '.6G')}"
                                         for key in db.RESULT_KEYS)


def made_up_log(lines: dict | None = None) -> str:
    """A made-up ngspice log of four runs; lines replaces a run's RESULT line (None drops it)."""
    lines = lines or {}
    out = ["Circuit: * Default group between grid points (made up)", "No. of Data Rows : 2017"]
    for k in range(4):
        out += [f"t_in                =  {made_up_direct(k)['t_in']:e}"]
        line = lines.get(k, result_line(k))
        out += [line] if line is not None else []
    out += ["Note: Simulation executed from .control section"]
    return "\n".join(out) + "\n"


@pytest.fixture
def rise_runs(tmp_path):
    rise = arcs(tmp_path)[RISE]
    return rise, db.plan(rise, db.places(rise), 0.6)


def test_read_results_of_a_good_log(rise_runs):
    print("read_results: four made-up runs, delay t_out - t_in and transition o_b - o_a", flush=True)
    rise, runs = rise_runs
    assert len(runs) == 4
    got = db.read_results(made_up_log(), runs, rise, VDD)
    for k, (delay, transition) in enumerate(got):
        v = made_up_direct(k)
        assert delay == near(v["t_out"] - v["t_in"], rel=1e-6), k
        assert transition == near(v["o_b"] - v["o_a"], rel=1e-6), k


def test_read_results_takes_levels_just_inside_the_rails(rise_runs):
    print(f"read_results: an output from 0.17 V to 1.63 V lies within {RAIL:.0%} of vdd of its rails", flush=True)
    rise, runs = rise_runs
    assert len(db.read_results(made_up_log({1: result_line(1, v_pre=0.17, v_end=1.63)}), runs, rise, VDD)) == 4


BAD = {
    "garbled key": ({1: result_line(1).replace("o_a=", "oa=")}, r"unparsed RESULT line: RESULT run=1 "),
    "garbled run": ({1: result_line(1).replace("run=1", "run=one")}, r"unparsed RESULT line: RESULT run=one "),
    "a word too many": ({1: result_line(1) + " extra"}, r"unparsed RESULT line: RESULT run=1 "),
    "repeated run": ({2: result_line(1)}, r"run 1: two RESULT lines"),
    "a run the deck does not have": ({3: result_line(3) + "\n" + result_line(4)},
                                     r"run 4: a run the deck does not have"),
    "missing run": ({2: None}, r"run 2 \(B&!CIN at \(2,0\)-\(2,1\)\): no RESULT line"),
    "empty measure": ({1: result_line(1, t_out="")}, r"run 1: measure t_out failed \(empty value\)"),
    "non-numeric measure": ({1: result_line(1, o_b="2.8E-1O")}, r"run 1: o_b=2\.8E-1O is not a number"),
    "not a finite number": ({1: result_line(1, v_end="nan")}, r"run 1: v_end is nan"),
    "not starting at its rail": ({1: result_line(1, v_pre=0.19)},
                                 r"run 1 .*: the output goes from 0\.190 V to 1\.800 V, not from 0 V to 1\.8 V"),
    "not ending at its rail": ({1: result_line(1, v_end=1.61)}, r"run 1 .*: the output goes from 0\.000 V to "
                                                                r"1\.610 V"),
    "reversed window": ({1: result_line(1, o_a=300e-12, o_b=265e-12)}, r"run 1 .*: output window reversed"),
    "ngspice error": ({1: result_line(1) + "\nError: measure  t_out  when(WHEN) : out of interval"},
                      r"ngspice: Error: measure  t_out  when\(WHEN\) : out of interval"),
}


@pytest.mark.parametrize("lines, message", BAD.values(), ids=BAD.keys())
def test_read_results_of_a_bad_log_fails(rise_runs, lines, message):
    print(f"read_results: a made-up log fails with {message}", flush=True)
    rise, runs = rise_runs
    with pytest.raises(YocinError, match=message):
        db.read_results(made_up_log(lines), runs, rise, VDD)


def test_read_results_of_a_falling_output_reads_its_own_rails(tmp_path):
    print("read_results: a falling SUM starts at vdd; the rising SUM's log fails on it", flush=True)
    fall = arcs(tmp_path)[FALL]
    runs = db.plan(fall, [db.Place(20e-12, 1e-15, "made up")], 0.6)
    log = "\n".join(result_line(k, v_pre=1.8, v_end=1.2e-9) for k in range(2))
    assert len(db.read_results(log, runs, fall, VDD)) == 2
    with pytest.raises(YocinError, match=rf"{FALL} run 0 .*: the output goes from 0\.000 V to 1\.800 V, not from "
                                         r"1\.8 V to 0 V"):
        db.read_results("\n".join(result_line(k) for k in range(2)), runs, fall, VDD)


# ------------------------------------------------------------------------------------------- compare

def test_compare_reads_the_default_group_bilinearly(tmp_path):
    print("compare: each place's default tables against a hand bilinear reading, each state's direct values",
          flush=True)
    both = {"rise": arcs(tmp_path)[RISE], "fall": arcs(tmp_path, picks=CHANGES["transition from Y at (0,2)"][0])[FALL]}

    # add a made-up place off the grid in both axes, in the last interval of each
    inner = db.Place(80e-12, 8e-15, "made up")
    for edge, arc in both.items():
        found = db.places(arc) + [inner]
        runs = db.plan(arc, found, 0.6)
        direct = [((100 + 7 * k) * PS, (30 + 3 * k) * PS) for k in range(len(runs))]
        rows = db.compare(arc, runs, direct)
        assert [r.place for r in rows] == found
        for n, r in enumerate(rows):
            assert r.direct == {X: direct[2 * n], Y: direct[2 * n + 1]}
            for value, name in ((r.delay, f"cell_{edge}"), (r.transition, f"{edge}_transition")):
                rows_si = [si(w) for w in default_rows(name, CHANGES["transition from Y at (0,2)"][0], STATES_NS)]
                assert value == near(bilinear(SLEWS, LOADS, rows_si, r.place.slew, r.place.load), rel=1e-12), \
                    (edge, r.place.between, name)

    # check two rising places by hand: a third along 40 .. 160 ps, and a third along 4 .. 16 fF too
    rows = db.compare(both["rise"], db.plan(both["rise"], [*db.places(both["rise"]), inner], 0.6), [(1, 1)] * 6)
    assert (rows[0].delay, rows[0].transition) == near((126.6667 * PS, 33.33333 * PS), rel=1e-6)
    assert rows[2].delay == near(1515 / 9 * PS, rel=1e-12)


# ------------------------------------------------------------------------------------------- setup and run

def options(*argv: str) -> argparse.Namespace:
    parser = argparse.ArgumentParser()
    db.add_parser(parser.add_subparsers())
    return parser.parse_args(["defaultbetween", *argv])


def test_run_with_no_state_change_fails(no_signoff, tmp_path, capsys):
    print("run: a Liberty whose default groups all follow X, the slowest everywhere, has nothing to judge",
          flush=True)
    lib = write(tmp_path, tables=NO_CHANGE, picks=NO_CHANGE_PICKS)
    found = arcs(tmp_path, tables=NO_CHANGE, picks=NO_CHANGE_PICKS)
    assert [db.places(a) for a in found.values()] == [[], []]
    assert db.run(options("--lib", str(lib), "--work", str(tmp_path / "work"), "--jobs", "1")) == 1
    out, err = capsys.readouterr()
    assert "2 default tables with state groups" in out and "0 with places" in out
    assert re.search(rf"defaultbetween: .*{CELL}\.lib: no default group of {CELL} changes its state between grid "
                     r"points, so there is nothing to judge", err)
    assert "default_err_ratio" not in out


def test_run_with_a_missing_liberty_fails(no_signoff, tmp_path, capsys):
    print("run: a Liberty that is not there fails", flush=True)
    assert db.run(options("--lib", str(tmp_path / "none.lib"), "--work", str(tmp_path / "work"))) == 1
    out, err = capsys.readouterr()
    assert re.search(r"defaultbetween: Liberty .*none\.lib is missing", err)
    assert "default_err_ratio" not in out


def test_real_deck_measures_the_committed_grid_point(tmp_path):
    print(f"running the deck: {CELL} A -> SUM negative_unate, both SUM edges, at the committed grid's 2nd slew "
          f"and 2nd load, in states {X} and {Y}", flush=True)
    s = db.setup(options("--work", str(tmp_path)), env={})
    cell = cells.get_cell(CELL)
    arc_of = {a.name: a for a in db.read_arcs(COMMITTED, cell)}
    work = []
    for name in (RISE, FALL):
        arc = arc_of[name]
        t = arc.default.table(f"cell_{arc.out_edge}")
        place = db.Place(t.slews[1], t.loads[1], "(1,1)")
        work.append((arc, db.plan(arc, [place], Edge(arc.edge, s.bench.thresholds, s.bench.vdd).frac)))

    # run each edge's deck in its own ngspice
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda w: db.measure(s, cell, *w), work))

    # check each run against its state group's own grid entry
    for (arc, runs), direct in zip(work, done):
        assert len(runs) == 2
        for r, (delay, transition) in zip(runs, direct):
            group = next(g for st, g in arc.states if st == r.state)
            stored = (group.table(f"cell_{arc.out_edge}").values[1][1],
                      group.table(f"{arc.out_edge}_transition").values[1][1])
            print(f"{arc.name} {db.state_text(r.state)}: deck {delay * 1e12:.2f} / {transition * 1e12:.2f} ps, "
                  f"table {stored[0] * 1e12:.2f} / {stored[1] * 1e12:.2f} ps", flush=True)
            assert (delay, transition) == near(stored, rel=0.01), (arc.name, db.state_text(r.state))
