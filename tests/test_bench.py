"""Bench mode."""

import csv
import math
import re
from pathlib import Path

import pytest

from yocin import YocinError, bench, cells, cli, jobs, session
from yocin.waveform import Thresholds as EdgeThresholds

from common import DATA, INV, near, nominal_result

NAND2 = "sky130_fd_sc_hd__nand2_1"
MUX = "sky130_fd_sc_hd__mux2i_1"
FA = "sky130_fd_sc_hd__fa_1"
A221 = "sky130_fd_sc_hd__a221oi_2"
PT = "tt_025C_1v80"
SS = "ss_025C_1v80"            # a process corner among the bench points
COLD = "tt_n40C_1v80"          # a temperature among the bench points
LIBERTY_ONLY = "ss_100C_1v60"  # a Liberty corner, not a bench point
THR = bench.Thresholds(2.0, 3.0)
NOTE = "not written: no tau_fall: inv_1 fall fit residual 8.83% over 5%"
TH = EdgeThresholds(20, 80, 20, 80, 50, 50, 50, 50)   # the kit header's (tt_025C_1v80)
VDD = 1.8
MAX_TR = 1.5e-9

# A synthetic pin (fF; g no unit), binary-exact so that a delta of exactly a threshold lands on it: C_nom
# rise and fall average 3.125 fF, the basis of every C figure of the pin (2 % of it: 0.0625 fF); 3 % of
# g mean 1.5625 is 0.046875. Miller_sl is far below the basis, so a basis taken from the figure itself shows.
FIG = {("C_nom", "rise"): 3.0, ("C_nom", "fall"): 3.25, ("C_sl", "rise"): 3.5, ("C_sl", "fall"): 3.375,
       ("Miller_sl", "rise"): 0.5, ("Miller_sl", "fall"): 0.625,
       ("g", "rise"): 1.0, ("g", "fall"): None, ("g", "mean"): 1.5625}
# pins and points scaled by powers of two: unequal figures, the same exact arithmetic
SCALE = {"A": 1.0, "B": 2.0, "A0": 4.0, "A1": 0.5, "S": 8.0, "CIN": 0.25, "CLK": 16.0, "D": 0.125, "SCD": 32.0,
         "SCE": 0.0625}
PSCALE = {PT: 1.0, SS: 2.0, COLD: 0.5}


def baseline(cell_names=(INV, NAND2), points=(PT,)) -> dict:
    """A baseline of every bench figure of the cells at the points, keys from bench.figure_keys."""
    rows = {}
    for c in cell_names:
        for pin, edge, fig in bench.figure_keys(cells.get_cell(c)):
            for p in points:
                v = FIG[("g" if bench.is_g(fig) else fig, edge)]
                rows[(c, pin, edge, fig, p)] = (bench.Row(None, NOTE, "test") if v is None
                                                else bench.Row(v * SCALE[pin] * PSCALE[p], "", "test"))
    return rows


def same(base: dict) -> dict:
    """A rerun that gives the baseline back."""
    return {k: (r.value, r.note) for k, r in base.items()}


def moved(base: dict, moves: dict) -> dict:
    """A rerun with some figures moved: key -> a delta, or (value, note) as written."""
    m = same(base)
    for k, d in moves.items():
        m[k] = d if isinstance(d, tuple) else (base[k].value + d, "")
    return m


def basis(key) -> float:
    """The synthetic pin's C (mean of its C_nom rows) or |g|: what a delta is a share of."""
    cell, pin, edge, fig, p = key
    if bench.is_g(fig):
        return abs(FIG[("g", edge)]) * SCALE[pin] * PSCALE[p]
    return (FIG[("C_nom", "rise")] + FIG[("C_nom", "fall")]) / 2 * SCALE[pin] * PSCALE[p]


def compare(base, measured, cell_names=(INV, NAND2), points=(PT,)):
    return bench.compare(base, measured, list(cell_names), list(points), THR)


def by_key(deltas):
    return {d.key: d for d in deltas}


# --- verdict: thresholds of the pin's C and of |g| ------------------------------------------------------

def test_committed_thresholds_are_2_and_3_percent():
    """bench/thresholds.toml reads as cap_pct 2 and g_pct 3."""
    assert bench.load_thresholds() == bench.Thresholds(near(2.0), near(3.0))


@pytest.mark.parametrize("text, msg", [
    (None, "is missing"),
    ("cap_pct = 2.0\n", "keys \\['cap_pct'\\], expected cap_pct and g_pct"),
    ("cap_pct = 2.0\ng_pct = 3.0\nmiller_pct = 1.0\n", "expected cap_pct and g_pct"),
    ("cap_pct = 0\ng_pct = 3.0\n", "cap_pct = 0 is not a percentage"),
    ("cap_pct = 2.0\ng_pct = true\n", "g_pct = True is not a percentage"),
    ("cap_pct = 2.0\ng_pct = 3.0 %\n", "is not TOML"),
])
def test_thresholds_garbled_fail(tmp_path, text, msg):
    """A missing, short, longer, zero, bool or garbled thresholds file fails naming it."""
    f = tmp_path / "thresholds.toml"
    if text is not None:
        f.write_text(text)
    with pytest.raises(YocinError, match=f"bench thresholds .*{msg}"):
        bench.load_thresholds(f)


C_CASES = [(NAND2, "A", "rise", "C_nom"), (NAND2, "B", "fall", "C_sl"), (NAND2, "A", "fall", "Miller_sl"),
           (INV, "A", "rise", "Miller_sl")]
G_CASES = [(NAND2, "A", "mean", "g"), (NAND2, "B", "rise", "g")]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, flagged", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("key4", C_CASES + G_CASES, ids=lambda k: " ".join(k[1:]) + " " + bench.short(k[0]))
def test_figure_just_past_its_threshold_flags_just_inside_passes(key4, factor, flagged, sign):
    """A C figure moved 2.002 % or 1.998 % of the pin's C, a g 3.003 % or 2.997 % of |g|, up and down."""
    key = (*key4, PT)
    limit = THR.g_pct if key[3] == "g" else THR.cap_pct
    ds = by_key(compare(baseline(), moved(baseline(), {key: sign * factor * limit / 100 * basis(key)})))
    d = ds[key]
    assert d.basis == near(basis(key)) and d.limit_pct == limit
    assert d.pct == near(sign * factor * limit)
    assert d.flagged is flagged
    assert [k for k, x in ds.items() if x.flagged] == ([key] if flagged else [])
    lines = bench.verdict(list(ds.values()))
    if flagged:
        assert lines == [bench.flag_line(d)]
        assert lines[0].startswith(f"FLAG {bench.short(key[0])}/{key[1]} {key[2]} {key[3]} {PT} ")
    else:
        assert lines == ["PASS"]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("key, delta, pct", [((NAND2, "A", "rise", "Miller_sl", PT), 0.0625, 2.0),
                                             ((NAND2, "A", "mean", "g", PT), 0.046875, 3.0)])
def test_delta_exactly_at_the_threshold_passes(key, delta, pct, sign):
    """The rule is strictly greater: a delta of exactly 2 % of the pin's C, or 3 % of |g|, passes."""
    ds = by_key(compare(baseline(), moved(baseline(), {key: sign * delta})))
    assert ds[key].pct == sign * pct          # lands on the threshold, to the last bit
    assert not ds[key].flagged and bench.verdict(list(ds.values())) == ["PASS"]


def test_flag_line_names_pin_edge_figure_point_and_delta():
    """FLAG <cell>/<pin> <edge> <figure> <point> <baseline> -> <value> (<delta %>), the delta in % of the pin's C."""
    key = (NAND2, "A", "rise", "Miller_sl", PT)
    (d,) = [d for d in compare(baseline(), moved(baseline(), {key: 0.07})) if d.flagged]
    assert bench.flag_line(d) == "FLAG nand2_1/A rise Miller_sl tt_025C_1v80 0.5000 -> 0.5700 (+2.24 %)"


@pytest.mark.parametrize("key, rerun, word", [
    ((NAND2, "A", "mean", "g", PT), (None, NOTE), "no longer written"),
    ((NAND2, "B", "fall", "g", PT), (1.0, ""), "now written"),
])
def test_g_written_on_one_side_only_is_flagged(key, rerun, word):
    """A g written in the baseline and not in the rerun, and the reverse, is flagged; no delta to print."""
    ds = by_key(compare(baseline(), moved(baseline(), {key: rerun})))
    d = ds[key]
    assert not d.compared and d.flagged and math.isnan(d.pct) and d.ratio == math.inf
    assert bench.verdict(list(ds.values())) == [bench.flag_line(d)]
    assert bench.flag_line(d).endswith(f"({word})")


def test_g_written_on_neither_side_passes_and_is_not_compared():
    """g fall, written by neither baseline nor rerun: not compared, not flagged, ratio 0."""
    key = (NAND2, "A", "fall", "g", PT)
    ds = compare(baseline(), same(baseline()))
    d = by_key(ds)[key]
    assert d.base is None and d.value is None
    assert not d.compared and not d.flagged and d.ratio == 0.0
    assert bench.verdict(ds) == ["PASS"]


# --- the worst delta ------------------------------------------------------------------------------------

A_CNOM = (NAND2, "A", "rise", "C_nom", PT)
A_G = (NAND2, "A", "mean", "g", PT)
B_CSL = (NAND2, "B", "fall", "C_sl", PT)
B_CNOM = (NAND2, "B", "rise", "C_nom", PT)


@pytest.mark.parametrize("moves, want", [
    ({A_CNOM: 1.5, B_CSL: 1.0}, A_CNOM),       # the larger first in row order
    ({A_CNOM: 1.0, B_CSL: 1.5}, B_CSL),        # the larger last
    ({A_G: 2.0, B_CSL: 1.5}, B_CSL),           # g 2 % of 3 (0.67) under C 1.5 % of 2 (0.75): by ratio, not %
    ({A_G: 2.4, B_CSL: 1.5}, A_G),             # g 2.4 % of 3 (0.8) over C 1.5 % of 2 (0.75)
])
def test_worst_is_the_largest_delta_over_its_threshold_in_either_order(moves, want):
    """Unequal deltas, the larger first or last: the same worst, in row order and reversed."""
    ds = compare(baseline(), moved(baseline(), {k: pct / 100 * basis(k) for k, pct in moves.items()}))
    assert bench.worst(ds).key == want
    assert bench.worst(ds[::-1]).key == want


def test_worst_tie_keeps_the_first_in_row_order():
    """A and B each moved 1 % of their C (ratios equal to the last bit): A, first in row order."""
    ds = compare(baseline(), moved(baseline(), {k: basis(k) / 100 for k in (A_CNOM, B_CNOM)}))
    a, b = by_key(ds)[A_CNOM], by_key(ds)[B_CNOM]
    assert a.ratio == b.ratio == near(0.5)
    assert bench.worst(ds).key == A_CNOM
    assert bench.worst([b, a]).key == B_CNOM        # the first in the order given


@pytest.mark.parametrize("order", [1, -1])
def test_worst_one_side_written_g_is_worst(order):
    """A g no longer written (ratio inf) is worse than a C moved 10 % of the pin's C, in either order."""
    ds = compare(baseline(), moved(baseline(), {A_G: (None, NOTE), B_CSL: 0.1 * basis(B_CSL)}))
    assert by_key(ds)[B_CSL].ratio == near(5.0)
    assert bench.worst(ds[::order]).key == A_G


def test_worst_of_nothing_compared_is_none():
    """Only g fall rows, written on neither side: no worst."""
    ds = [d for d in compare(baseline(), same(baseline())) if d.key[2:4] == ("fall", "g")]
    assert ds and bench.worst(ds) is None and bench.worst([]) is None


# --- the baseline's scope in a comparison -------------------------------------------------------------

@pytest.mark.parametrize("key", [(NAND2, "B", "fall", "Miller_sl", PT), (NAND2, "A", "fall", "g", PT),
                                 (INV, "A", "rise", "C_nom", PT)])
def test_compare_baseline_row_missing_in_scope_fails_naming_it(key):
    """A baseline lacking one row of a figure in scope: an error naming it, no verdict."""
    base = baseline()
    del base[key]
    with pytest.raises(YocinError, match=re.escape(f"bench baseline lacks 1 rows in scope, first {' '.join(key)}")):
        compare(base, same(baseline()))


def test_compare_extra_baseline_row_in_scope_fails_naming_it():
    """A baseline row the plan does not make (a g of inv_1, the reference): an error naming it."""
    key = (INV, "A", "mean", "g", PT)
    base = baseline()
    base[key] = bench.Row(1.0, "", "test")
    with pytest.raises(YocinError, match=re.escape(f"bench baseline has 1 rows the bench does not make, first "
                                                   f"{' '.join(key)}")):
        compare(base, same(baseline()))


@pytest.mark.parametrize("key", [(NAND2, "C", "rise", "C_nom", PT), (NAND2, "A", "mean", "C_nom", PT)])
def test_compare_extra_row_of_a_pin_or_edge_the_cell_lacks_fails_naming_it(key):
    """A baseline row of a pin nand2_1 lacks, or of edge mean on a C figure: an error naming it, not a crash."""
    base = baseline()
    base[key] = bench.Row(1.0, "", "test")
    with pytest.raises(YocinError, match=re.escape(f"bench baseline has 1 rows the bench does not make, first "
                                                   f"{' '.join(key)}")):
        compare(base, same(baseline()))


def test_compare_asks_nothing_of_other_cells_or_points():
    """Rows at another point and a few rows of a cell out of scope are not asked for, nor compared."""
    base = baseline(points=(PT, SS))
    base[("sky130_fd_sc_hd__nand4_1", "A", "rise", "C_nom", PT)] = bench.Row(2.0, "", "test")
    rerun = {k: v for k, v in same(base).items() if k[4] == PT and k[0] in (INV, NAND2)}
    ds = compare(base, rerun)
    assert {d.key for d in ds} == set(rerun) and len(ds) == 6 + 18
    assert bench.verdict(ds) == ["PASS"]


@pytest.mark.parametrize("change", ["lacks", "adds"])
def test_compare_rerun_lacking_or_adding_a_figure_has_no_verdict(change):
    """A measurement that lacks a figure in scope, or holds one out of it: an error, no verdict."""
    key = (NAND2, "B", "rise", "C_sl", PT)
    rerun = same(baseline())
    if change == "lacks":
        del rerun[key]
    else:
        key = (NAND2, "B", "rise", "C_sl", SS)
        rerun[key] = (2.0, "")
    with pytest.raises(YocinError, match=re.escape(f"the rerun lacks or adds figures, first {' '.join(key)}: "
                                                   "no verdict")):
        compare(baseline(), rerun)


# --- the baseline file ----------------------------------------------------------------------------------

HEADER = ["a synthetic bench baseline (tests/test_bench.py)"]


def baseline_lines(points=(PT,)) -> list[str]:
    return bench.baseline_text(baseline(points=points), HEADER).splitlines()


def write(tmp_path, lines) -> Path:
    f = tmp_path / "baseline.csv"
    f.write_text("\n".join(lines) + "\n")
    return f


def at(lines, cell, pin, edge, fig, point=PT) -> int:
    """Index of the line of that row."""
    (n,) = [i for i, ln in enumerate(lines) if ln.startswith(f"{cell},{pin},{edge},{fig},{point},")]
    return n


def edit(key, **fields):
    """A garble: the fields of one row replaced; returns the 1-based line number it sits on."""
    def garble(lines):
        n = at(lines, *key)
        f = dict(zip(bench.COLUMNS, next(csv.reader([lines[n]]))), **fields)
        lines[n] = ",".join(f[c] for c in bench.COLUMNS)
        return n + 1
    return garble


def cut_run(lines):
    n = at(lines, NAND2, "B", "fall", "C_sl")
    lines[n] = lines[n].rsplit(",", 1)[0]
    return n + 1


def twice(lines):
    n = at(lines, NAND2, "B", "fall", "C_sl")
    lines.insert(n + 1, lines[n])
    return n + 2


def comment_before(lines):
    """A comment line ahead of the garbled row: it counts in the line number."""
    n = at(lines, NAND2, "B", "fall", "C_sl")
    lines.insert(n, "# a comment between rows")
    lines[n + 1] = lines[n + 1].replace(",test", ",", 1)
    return n + 2


B_CSL_ROW = (NAND2, "B", "fall", "C_sl")
A_GFALL_ROW = (NAND2, "A", "fall", "g")
BASELINE_GARBLED = {
    "wrong field count": (cut_run, "7 fields, not 8"),
    "not a number": (edit(B_CSL_ROW, value="2.1x"), "value '2.1x' is not a number"),
    "nan": (edit(B_CSL_ROW, value="nan"), "value 'nan'"),
    "unknown cell": (edit(B_CSL_ROW, cell="sky130_fd_sc_hd__nosuch_1"), "unknown cell 'sky130_fd_sc_hd__nosuch_1'"),
    "Liberty corner only": (edit(B_CSL_ROW, point=LIBERTY_ONLY), f"'{LIBERTY_ONLY}' is not a bench point"),
    "g of inv_1": (edit((INV, "A", "rise", "C_sl"), figure="g"),
                   f"A rise g is not a bench figure of {INV}"),
    "edge mean of a C figure": (edit(B_CSL_ROW, edge="mean"), f"B mean C_sl is not a bench figure of {NAND2}"),
    "pin the cell lacks": (edit(B_CSL_ROW, pin="C"), f"C fall C_sl is not a bench figure of {NAND2}"),
    "repeated row": (twice, f"a second row for {NAND2} B fall C_sl {PT}"),
    "C figure empty": (edit(B_CSL_ROW, value=""), "no value, and not a g that effort does not write"),
    "C figure empty, not-written note": (edit(B_CSL_ROW, value="", note=NOTE),
                                         "no value, and not a g that effort does not write"),
    "g empty, other note": (edit(A_GFALL_ROW, note="fit missed"), "no value, and not a g that effort does not write"),
    "value and note": (edit(B_CSL_ROW, note="remeasured"), "value '6.75' with note 'remeasured'"),
    "g value and its note": (edit(A_GFALL_ROW, value="1.0"), f"value '1.0' with note '{NOTE}'"),
    "empty run": (edit(B_CSL_ROW, run=""), "no run"),
    "empty run after a comment": (comment_before, "no run"),
}


@pytest.mark.parametrize("case", list(BASELINE_GARBLED))
def test_read_baseline_garbled_line_fails_naming_its_number(tmp_path, case):
    """Each garbled row fails, naming the file's line number (comment lines counted) and what is wrong."""
    garble, msg = BASELINE_GARBLED[case]
    lines = baseline_lines()
    n = garble(lines)
    f = write(tmp_path, lines)
    with pytest.raises(YocinError, match=f"bench baseline .*baseline.csv line {n}: {re.escape(msg)}"):
        bench.read_baseline(f)


def test_read_baseline_missing_file_fails(tmp_path):
    """No file: an error naming it and the command that writes it."""
    with pytest.raises(YocinError, match=r"bench baseline .*nosuch\.csv is missing \(yocin bench --write-baseline\)"):
        bench.read_baseline(tmp_path / "nosuch.csv")


@pytest.mark.parametrize("case", ["no header", "comments only", "columns swapped", "empty"])
def test_read_baseline_without_its_header_line_fails(tmp_path, case):
    """A file whose first line that is not a comment is not the column line fails naming the columns."""
    lines = baseline_lines()
    head = lines.index(",".join(bench.COLUMNS))
    if case == "no header":
        del lines[head]
    elif case == "comments only":
        lines = lines[:head]
    elif case == "columns swapped":
        lines[head] = lines[head].replace("value,note", "note,value")
    else:
        lines = [""]
    with pytest.raises(YocinError, match="the first line that is not a comment must be "
                                         "cell,pin,edge,figure,point,value,note,run"):
        bench.read_baseline(write(tmp_path, lines))


def test_read_baseline_skips_comment_and_blank_lines(tmp_path):
    """Comment lines (#) and blank lines anywhere are skipped."""
    lines = baseline_lines()
    n = at(lines, NAND2, "A", "rise", "C_nom")
    lines[n:n] = ["# a comment between rows", "", "#cell,pin,edge,figure,point,value,note,run"]
    assert bench.read_baseline(write(tmp_path, lines)) == baseline()


def test_baseline_round_trip(tmp_path):
    """baseline_text of what read_baseline read is the same text; the rows are those written, in row order."""
    text = bench.baseline_text(baseline(points=(SS, PT)), HEADER)
    f = write(tmp_path, text.splitlines())
    rows = bench.read_baseline(f)
    assert rows == baseline(points=(PT, SS))
    assert bench.baseline_text(rows, HEADER) == text
    first = text.splitlines()[len(HEADER) + 1]
    assert first == f"{INV},A,rise,C_nom,{PT},3,,test"          # the first point, the cells file's first cell
    assert f"{NAND2},A,fall,g,{PT},,{NOTE},test" in text.splitlines()


def test_merge_baseline_replaces_a_cell_at_a_point_and_keeps_the_rest():
    """New rows of nand2_1 at tt replace all of its old rows there (one dropped); other cells and points stay."""
    old = baseline(points=(PT, SS))
    new = {k: bench.Row(r.value * 1.5 if r.value is not None else None, r.note, "new")
           for k, r in baseline(cell_names=(NAND2,)).items()}
    gone = (NAND2, "B", "rise", "C_sl", PT)
    del new[gone]
    merged = bench.merge_baseline(old, new)
    assert {k: r for k, r in merged.items() if (k[0], k[4]) == (NAND2, PT)} == new
    assert gone not in merged
    assert {k: r for k, r in merged.items() if (k[0], k[4]) != (NAND2, PT)} == \
           {k: r for k, r in old.items() if (k[0], k[4]) != (NAND2, PT)}


# --- the change sets --------------------------------------------------------------------------------------

GOOD_SET = '[tight]\nabout = "reltol a tenth"\nreltol = 1e-5\npoints = ["tt_025C_1v80"]\nexpect = "pass"\n'

CHANGESETS_GARBLED = {
    "unknown key": (GOOD_SET + "step = 1\n", "change set tight in .*: unknown key step"),
    "method euler": (GOOD_SET + 'method = "euler"\n',
                     "change set tight in .*: method 'euler' is not one of trap, gear"),
    "reltol 0": (GOOD_SET.replace("1e-5", "0.0"), "reltol 0.0 is not a number between 0 and 1"),
    "reltol 1": (GOOD_SET.replace("1e-5", "1"), "reltol 1 is not a number between 0 and 1"),
    "reltol negative": (GOOD_SET.replace("1e-5", "-1e-4"), "reltol -0.0001 is not a number between 0 and 1"),
    "reltol a bool": (GOOD_SET.replace("1e-5", "true"), "reltol True is not a number between 0 and 1"),
    "reltol a string": (GOOD_SET.replace("1e-5", '"1e-5"'), "reltol '1e-5' is not a number between 0 and 1"),
    "expect maybe": (GOOD_SET.replace('"pass"', '"maybe"'), "expect 'maybe' is neither pass nor flag"),
    "no expect": (GOOD_SET.replace('expect = "pass"\n', ""), "change set tight in .*: no expect"),
    "Liberty corner only": (GOOD_SET.replace("tt_025C_1v80", LIBERTY_ONLY),
                            f"{LIBERTY_ONLY} is not a bench point of corners.toml"),
    "points a string": (GOOD_SET.replace('["tt_025C_1v80"]', '"tt_025C_1v80"'),
                        'points is neither "all" nor a list of bench points'),
    "points empty": (GOOD_SET.replace('["tt_025C_1v80"]', "[]"), 'points is neither "all" nor a list'),
    "points of numbers": (GOOD_SET.replace('["tt_025C_1v80"]', "[25]"), 'points is neither "all" nor a list'),
    "named baseline": (GOOD_SET.replace("[tight]", "[baseline]"), "change set baseline in .*: the name baseline "
                                                                  "is the baseline's own"),
    "not a table": ('tight = "reltol 1e-5"\n', "change set tight in .* is not a table"),
    "empty file": ("", "change set file .* names no change set"),
    "comments only": ("# nothing yet\n", "change set file .* names no change set"),
    "requirement a number": (GOOD_SET + "requirement = 6\n", "change set tight in .*: requirement 6 is not a name"),
    "garbled TOML": (GOOD_SET.replace("reltol = 1e-5", "reltol = 1e-5 1e-6"), "change set file .* is not TOML"),
}


@pytest.mark.parametrize("case", list(CHANGESETS_GARBLED))
def test_load_changesets_garbled_fails_naming_it(tmp_path, case):
    """Each wrong key, method, reltol, expect, point list or name, an empty or garbled file: an error naming it."""
    text, msg = CHANGESETS_GARBLED[case]
    f = tmp_path / "changesets.toml"
    f.write_text(text)
    with pytest.raises(YocinError, match=msg):
        bench.load_changesets(f)


def test_load_changesets_missing_file_fails(tmp_path):
    """No change set file: an error naming it."""
    with pytest.raises(YocinError, match=r"change set file .*nosuch\.toml is missing"):
        bench.load_changesets(tmp_path / "nosuch.toml")


def test_load_changesets_defaults_are_the_reference_numerics(tmp_path):
    """method and reltol left out: trap and reltol 1e-4; "all" is every bench point in corners.toml's order."""
    f = tmp_path / "changesets.toml"
    f.write_text('[again]\nabout = "again"\npoints = "all"\nexpect = "pass"\n' + GOOD_SET)
    sets = bench.load_changesets(f)
    assert list(sets) == ["again", "tight"]
    assert sets["again"].method == "trap" and sets["again"].reltol == near(session.REFTOL)
    assert sets["again"].points == tuple(bench.bench_points())
    assert sets["tight"].reltol == near(1e-5) and sets["tight"].points == (PT,)


def test_committed_changesets():
    """bench/changesets.toml: rerun, gear, reltol_tight, reltol_loose with their numerics and expectations."""
    sets = bench.load_changesets()
    assert list(sets) == ["rerun", "gear", "reltol_tight", "reltol_loose"]
    assert [s.method for s in sets.values()] == ["trap", "gear", "trap", "trap"]
    assert [s.reltol for s in sets.values()] == [near(1e-4), near(1e-4), near(1e-5), near(1e-2)]
    assert [s.expect for s in sets.values()] == ["pass", "pass", "pass", "flag"]
    points = bench.bench_points()
    assert len(points) == 15 and LIBERTY_ONLY not in points and {PT, SS, COLD} <= set(points)
    assert sets["rerun"].points == tuple(points)
    assert all(s.points == (PT,) for n, s in sets.items() if n != "rerun")


# --- the command line: refusals before any simulation ------------------------------------------------------

@pytest.mark.parametrize("argv, msg", [
    (["--changesets", "nosuch"], "unknown change set nosuch"),
    (["--changesets", "rerun", "nosuch"], "unknown change set nosuch"),
    (["--points", "nosuch_025C_1v80"], "unknown bench point nosuch_025C_1v80"),
    (["--points", LIBERTY_ONLY], f"unknown bench point {LIBERTY_ONLY}"),
    (["--cells", "sky130_fd_sc_hd__nosuch_1"], "unknown cell sky130_fd_sc_hd__nosuch_1"),
    (["--write-baseline", "--points", LIBERTY_ONLY], f"unknown bench point {LIBERTY_ONLY}"),
    (["--drift-case", LIBERTY_ONLY], f"unknown bench point {LIBERTY_ONLY}"),
])
def test_command_line_unknown_name_exits_2_naming_it(argv, msg, capsys, monkeypatch):
    """An unknown change set, point (a Liberty-only corner too) or cell: exit 2 naming it, no job started."""
    def no_jobs(*a, **kw):
        pytest.fail("a bench job was started")
    monkeypatch.setattr(bench, "run_jobs", no_jobs)
    assert cli.main(["bench", *argv]) == 2
    err = capsys.readouterr().err
    assert f"yocin: error: {msg} (known: " in err


# --- A5: the drift case -------------------------------------------------------------------------------

AS_EXPECTED = lambda p: [("past, up", [p], True), ("past, down", [p], True),  # noqa: E731
                         ("short, up", [], True), ("short, down", [], True)]


@pytest.mark.parametrize("point", [SS, COLD, PT])
def test_drift_case_on_a_synthetic_baseline(point):
    """Three points: past each threshold by 0.1 % up and down flags that point alone; short of it, nothing."""
    base = baseline(points=(PT, SS, COLD))
    assert bench.drift_case(base, point, THR) == AS_EXPECTED(point)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_past_flags_every_compared_figure_of_its_point(sign):
    """Past the thresholds every written figure of the point moves 2.1 % of its pin's C or 3.1 % of |g|, all flagged."""
    base = baseline(points=(PT, SS, COLD))
    ds = compare(base, bench.drifted(base, SS, sign, bench.DRIFT_STEP_PCT, THR), points=(PT, SS, COLD))
    at_ss = [d for d in ds if d.key[4] == SS]
    assert {d.key for d in ds if d.flagged} == {d.key for d in at_ss if d.compared}
    assert len([d for d in at_ss if d.compared]) == 6 + 18 - 2
    for d in at_ss:
        if d.compared:
            limit = THR.g_pct if d.key[3] == "g" else THR.cap_pct
            assert d.pct == near(sign * (limit + bench.DRIFT_STEP_PCT)), d.key
    assert all(d.pct == 0 for d in ds if d.key[4] != SS and d.compared)


def test_drift_case_at_a_point_without_rows_fails():
    """A drift case at a bench point the baseline has no rows at: an error naming the point."""
    with pytest.raises(YocinError, match="drift case: the baseline has no rows at ff_125C_1v80"):
        bench.drift_case(baseline(points=(PT, SS, COLD)), "ff_125C_1v80", THR)


@pytest.mark.parametrize("point", [SS, COLD])
def test_drift_case_on_the_committed_baseline(point):
    """A5 on bench/baseline.csv at a process corner and at a temperature: all four cases as expected."""
    assert bench.drift_case(bench.read_baseline(), point, bench.load_thresholds()) == AS_EXPECTED(point)


# --- the bench plan and its deck ------------------------------------------------------------------------

def plan(cell=NAND2, p="bench"):
    return session.build_steps(cells.get_cell(cell), TH, VDD, MAX_TR, plan=p)


def what(s):
    return (s.block, s.pin, s.edge, s.k, s.kind, s.output, s.i, s.j)


@pytest.mark.parametrize("cell", [NAND2, "sky130_fd_sc_hd__a221oi_2", "sky130_fd_sc_hd__sdfxtp_1"])
def test_bench_plan_is_the_full_plan_cut_to_the_bench_figures(cell):
    """Sensitising nominal points, a table point a pin and edge at i = 9, j = 0, block 2 as in full, no block 3."""
    bench_steps, full = plan(cell), plan(cell, "full")
    lay = session.layout(cells.get_cell(cell))
    nom = [s for s in bench_steps if s.block == 1 and s.kind == "nominal"]
    assert all(s.sensitising for s in nom)
    assert sorted((s.pin, s.edge, s.k) for s in nom) == \
           sorted((p, e, k) for p in lay.tables for e in session.EDGES for k in lay.tables[p])
    assert [what(s) for s in nom] == [what(s) for s in full if s.block == 1 and s.kind == "nominal" and s.sensitising]
    tab = [s for s in bench_steps if s.block == 1 and s.kind == "table"]
    assert [(s.pin, s.edge, s.i, s.j) for s in tab] == \
           [(p, e, session.CAP_POINTS - 1, 0) for p in cells.get_cell(cell).inputs for e in session.EDGES]
    for kind in ("line", "effort"):
        assert [what(s) for s in bench_steps if s.kind == kind] == [what(s) for s in full if s.kind == kind], kind
    assert any(s.kind == "line" for s in bench_steps) and any(s.kind == "effort" for s in bench_steps)
    assert not [s for s in bench_steps if s.block == 3] and [s for s in full if s.block == 3]
    assert [s.id for s in bench_steps] == list(range(len(bench_steps)))


def test_bench_plan_of_nand2_1_counts():
    """nand2_1: 8 C_max line points, 4 nominal and 4 table points, 24 effort points: 40 steps, 45 RESULT lines."""
    steps = plan()
    kinds = [s.kind for s in steps]
    assert (kinds.count("line"), kinds.count("nominal"), kinds.count("table"), kinds.count("effort")) == (8, 4, 4, 24)
    assert len(steps) == 40 and session.result_lines(steps) == 40 + 4 + 2


def test_table_points_of_each_plan():
    """The full plan's table is the whole grid; the bench's, its largest slew at its smallest load."""
    assert session.table_points(10, "bench") == ([9], [0])
    assert session.table_points(10, "full") == (list(range(10)), list(range(10)))
    with pytest.raises(YocinError, match="session plan 'nosuch' is not one of full, bench"):
        session.table_points(10, "nosuch")
    with pytest.raises(YocinError, match="session plan 'nosuch' is not one of full, bench"):
        plan(p="nosuch")


def deck(p="bench", **kw):
    return jobs.basis(NAND2, PT).deck(nominal_result(), plan=p, **kw)


def numerics(text):
    """(method, reltol) of the deck's .options line and of its control block's option line."""
    out = []
    for prefix in (r"\.options", "option"):
        (m,) = re.findall(rf"^{prefix} method=(\S+) reltol=(\S+)$", text, re.M)
        out.append((m[0], float(m[1])))
    return out


def test_bench_deck_cuts_block_1_and_drops_block_3():
    """No block 3, the table looped over i = 9 and j = 0, the nominal loop gated on tab_<pin>, trap at 1e-4."""
    text = deck()
    assert "block=3" not in text and "* block 3" not in text
    assert "    foreach i 9\n      foreach j 0\n" in text
    assert "foreach i 0 1 2 3 4 5 6 7 8 9" not in text
    assert "let ontab = tab_{$pin}[$k]" in text
    assert "generated by yocin bench" in text
    assert numerics(text) == [("trap", near(1e-4))] * 2


def test_bench_deck_takes_the_change_sets_numerics():
    """method gear and reltol 1e-5 stand in both the .options line and the control block's option line."""
    assert numerics(deck(method="gear", reltol=1e-5)) == [("gear", near(1e-5))] * 2


@pytest.mark.parametrize("kw, msg", [
    (dict(method="euler"), "integration method 'euler' is not one of trap, gear"),
    (dict(p="nosuch"), "session plan 'nosuch' is not one of full, bench"),
    (dict(reltol=1.0), "reltol 1.0 is not a number between 0 and 1"),
    (dict(reltol=0.0), "reltol 0.0 is not a number between 0 and 1"),
])
def test_deck_with_a_bad_method_plan_or_reltol_fails(kw, msg):
    """An unknown integration method or plan, a reltol of 1 or 0: no deck, an error naming it."""
    with pytest.raises(YocinError, match=msg):
        deck(**kw)


def test_full_deck_keeps_every_block():
    """The full plan's deck still has block 3, the whole 10 x 10 table, no bench gate, trap at reltol 1e-4."""
    text = deck("full")
    assert "block=3" in text and "* block 3" in text
    assert "    foreach i 0 1 2 3 4 5 6 7 8 9\n      foreach j 0 1 2 3 4 5 6 7 8 9\n" in text
    assert "let ontab = tab_" not in text and "plan bench" not in text
    assert "generated by yocin characterize" in text
    assert numerics(text) == [("trap", near(1e-4))] * 2


def test_bench_job_fingerprint_follows_the_numerics():
    """Same change set, same print; another method or reltol, another print (--resume never takes it)."""
    nom = nominal_result()
    a = jobs.setup(INV, PT, nominal=nom, plan="bench", job="bench/gear", method="gear")
    assert jobs.setup(INV, PT, nominal=nom, plan="bench", job="bench/gear", method="gear").fingerprint == a.fingerprint
    assert jobs.setup(INV, PT, nominal=nom, plan="bench", job="bench/gear", method="trap").fingerprint != a.fingerprint
    assert jobs.setup(INV, PT, nominal=nom, plan="bench", job="bench/gear", method="gear",
                      reltol=1e-5).fingerprint != a.fingerprint


# --- a real bench job: the committed fixtures -----------------------------------------------------------------

FIXTURE = {c: DATA / f"bench_{bench.short(c)}_{PT}.txt" for c in (INV, NAND2, MUX, FA)}


@pytest.fixture(scope="module")
def real():
    """Setups, parsed results and figures of the bench jobs of inv_1 and nand2_1 at tt_025C_1v80."""
    setups, results = {}, {}
    for c in (INV, NAND2):
        su = jobs.setup(c, PT, nominal=nominal_result(), plan="bench", job="bench/rerun")
        by_id, _ = session.parse(FIXTURE[c].read_text(), su.steps, c)
        setups[c] = su
        results[c] = {"fingerprint": su.fingerprint, "steps": {str(k): v for k, v in by_id.items()}}
    return setups, results, bench.point_figures(setups, results)


def test_fixture_holds_one_result_line_a_point():
    """Each fixture prints what its plan does: one RESULT line a point, a C_max line a line pair, C_max, end;
    and before them a level line for every output at every side state of each pin at 0 and at 1."""
    for c, f in FIXTURE.items():
        su = jobs.setup(c, PT, nominal=nominal_result(), plan="bench", job="bench/rerun")
        assert su.steps == plan(c)
        lines = f.read_text().splitlines()
        levels = sum(ln.startswith(f"RESULT block={session.LEVELS} ") for ln in lines)
        assert levels == 2 * len(su.cell.outputs) * sum(len(cells.side_states(su.cell, p)) for p in su.cell.inputs)
        session.check_levels(su.cell, f.read_text(), su.corner.vdd, list(su.cell.inputs))
        assert sum(ln.startswith("RESULT ") for ln in lines) - levels == session.result_lines(su.steps), c


def test_real_bench_figures_are_the_plans(real):
    """Every figure bench.figure_keys names, nothing more; inv_1 has no g row."""
    _, _, figs = real
    want = {(c, *k) for c in (INV, NAND2) for k in bench.figure_keys(cells.get_cell(c))}
    assert set(figs) == want and len(figs) == 6 + 18
    assert not [k for k in figs if k[0] == INV and k[3] == "g"]


@pytest.mark.parametrize("cell", [INV, NAND2])
def test_real_bench_c_figures_equal_the_characterisation(real, cell):
    """Second simulation: C_nom, C_sl and Miller_sl of the bench job equal the committed cap.json's within 1e-5."""
    import json
    from yocin import ROOT
    _, _, figs = real
    cap = json.loads((ROOT / "lib" / PT / f"{cell}.cap.json").read_text())
    assert cap["units"]["capacitance"] == "fF"
    n = 0
    for pin, p in cap["pins"].items():
        for edge, e in p["edges"].items():
            sens = [s["c_switching"] for s in e["nominal_states"] if s["sensitising"]]
            assert figs[(cell, pin, edge, "C_nom")] == (near(sum(sens) / len(sens), rel=1e-5), "")
            assert figs[(cell, pin, edge, "C_sl")] == (near(e["c_switching"][-1][0], rel=1e-5), "")
            assert figs[(cell, pin, edge, "Miller_sl")] == (near(e["miller"][-1][0], rel=1e-5), "")
            n += 3
    assert n == len([k for k in figs if k[0] == cell and k[3] != "g"])


def test_real_bench_g_equals_the_effort_report(real):
    """g on each output edge and on the mean of nand2_1 A and B as the effort report for tt_025C_1v80 gives them."""
    _, _, figs = real
    for pin, mean, rise, fall in (("A", 1.102, 0.987, 1.262), ("B", 1.100, 1.022, 1.208)):
        assert figs[(NAND2, pin, "mean", "g")] == (near(mean, rel=5e-4), "")
        assert figs[(NAND2, pin, "rise", "g")] == (near(rise, rel=5e-4), "")
        assert figs[(NAND2, pin, "fall", "g")] == (near(fall, rel=5e-4), "")


def test_real_bench_figures_against_themselves_pass(real):
    """The fixture's figures as baseline and rerun: PASS, every figure compared."""
    _, _, figs = real
    base = {(*k, PT): bench.Row(v, note, "fixture") for k, (v, note) in figs.items()}
    ds = compare(base, {(*k, PT): x for k, x in figs.items()})
    assert bench.verdict(ds) == ["PASS"]
    assert all(d.compared for d in ds)


def test_result_of_another_fingerprint_is_not_read(real):
    """A result made by another deck (here: another method) is refused, naming cell and corner."""
    setups, results, _ = real
    gear = jobs.setup(NAND2, PT, nominal=nominal_result(), plan="bench", job="bench/rerun", method="gear")
    with pytest.raises(YocinError, match=f"{NAND2} at {PT}: stored result is from another deck"):
        bench.point_figures({INV: setups[INV], NAND2: gear}, results)
    with pytest.raises(YocinError, match=f"{INV} at {PT}: stored result is from another deck"):
        bench.point_figures(setups, dict(results, **{INV: dict(results[INV], fingerprint="0" * 64)}))


def test_g_needs_the_inv_1_job(real):
    """nand2_1 alone: its g has no tau, an error naming inv_1."""
    setups, results, _ = real
    with pytest.raises(YocinError, match=f"g needs the bench job of {INV}"):
        bench.point_figures({NAND2: setups[NAND2]}, {NAND2: results[NAND2]})


@pytest.mark.parametrize("line, where", [
    ("RESULT block=1 pin=b edge=fall state=1 i=9 j=0 ", "block 1 pin B edge fall state - table i=9 j=0"),
    ("RESULT block=1 pin=a edge=rise state=1 i=nom j=nom ", "block 1 pin A edge rise state B=1 nominal i=-1 j=-1"),
    ("RESULT block=2 pin=a out=y edge=fall state=1 i=nom j=5 ", "block 2 pin A->Y edge fall state B=1 effort i=-1 j=5"),
])
def test_garbled_fixture_fails_naming_the_point(real, line, where):
    """A RESULT line dropped from the nand2_1 fixture: the parse fails naming the point."""
    setups, _, _ = real
    text = FIXTURE[NAND2].read_text()
    (ln,) = [x for x in text.splitlines() if x.startswith(line)]
    with pytest.raises(YocinError, match=re.escape(f"{NAND2}: {where}: no RESULT line")):
        session.parse(text.replace(ln + "\n", ""), setups[NAND2].steps, NAND2)


# --- the histogram and the per-pin table ------------------------------------------------------------------------

def pct_delta(pct, fig="C_nom", point=PT, pin="A", edge="rise", written=True):
    """A delta of exactly pct % (a base of 0 on a basis of 100 lands on every bin edge to the last bit)."""
    return bench.Delta((NAND2, pin, edge, fig, point), 0.0, pct if written else None, "", "", 100.0,
                       THR.g_pct if fig == "g" else THR.cap_pct)


def test_histogram_bins_are_closed_below():
    """A delta on a bin edge falls in the bin above; C and g in their own columns; not-compared deltas not counted."""
    edges = bench.HIST_EDGES
    ds = [pct_delta(e, fig="Miller_sl") for e in edges]
    ds += [pct_delta(-0.1, fig="g", edge="mean"), pct_delta(3.0, fig="g", edge="mean"),
           pct_delta(2.0 - 1e-9), pct_delta(-50.0), pct_delta(50.0),
           pct_delta(1.0, fig="g", edge="fall", written=False)]
    assert [d.pct for d in ds[:len(edges)]] == list(edges)           # exactly on the edges
    hist = bench.histogram(ds)
    labels = [h[0] for h in hist]
    assert len(hist) == len(edges) + 1
    assert labels[0] == "(-inf, -10)" and labels[-1] == "[10, inf)" and "[2, 3)" in labels
    c = {lab: n for lab, n, _ in hist}
    g = {lab: n for lab, _, n in hist}
    assert c == {lab: 1 for lab in labels} | {"(-inf, -10)": 1, "[10, inf)": 2, "[1, 2)": 2}
    assert c["(-inf, -10)"] == 1 and sum(c.values()) == len(edges) + 3
    assert g == {lab: 0 for lab in labels} | {"[-0.1, 0.1)": 1, "[3, 5)": 1}


@pytest.mark.parametrize("moves, want", [((1.0, -1.5, 0.5), "-1.500"), ((-1.0, 1.5, -0.5), "+1.500"),
                                         ((0.5, 1.0, -1.5), "-1.500")])
def test_pin_table_gives_the_worst_signed_delta_over_the_points(moves, want):
    """nand2_1 A C_nom rise moved at three points: its cell is the largest |delta|, with its sign."""
    pts = (PT, SS, COLD)
    base = baseline(points=pts)
    keys = [(NAND2, "A", "rise", "C_nom", p) for p in pts]
    ds = compare(base, moved(base, {k: m / 100 * basis(k) for k, m in zip(keys, moves)}), points=pts)
    head, rows = bench.pin_table(ds)
    assert head[0] == "cell/pin" and head[-1] == "points"
    row = {r[0]: dict(zip(head, r)) for r in rows}
    assert row["nand2_1/A"]["C_nom rise"] == want
    assert row["nand2_1/A"]["C_nom fall"] == "+0.000" and row["nand2_1/A"]["points"] == "3"
    assert row["nand2_1/A"]["g fall"] == "not written"       # on neither side, at no point
    assert row["inv_1/A"]["g mean"] == ""                    # inv_1 has no g row


def test_pin_table_names_a_g_no_longer_written():
    """A g written in the baseline and not in the rerun is the worst of its column: named, not a number."""
    pts = (PT, SS)
    base = baseline(points=pts)
    ds = compare(base, moved(base, {(NAND2, "B", "mean", "g", SS): (None, NOTE),
                                    (NAND2, "B", "mean", "g", PT): 0.5 / 100 * basis((NAND2, "B", "mean", "g", PT))}),
                 points=pts)
    head, rows = bench.pin_table(ds)
    row = {r[0]: dict(zip(head, r)) for r in rows}
    assert row["nand2_1/B"]["g mean"] == "no longer written"


# --- unexpected verdicts ----------------------------------------------------------------------------------

def outcome(expect, flagged: bool | None):
    """A change set expecting `expect` whose rerun flags (True), passes (False) or has no verdict (None)."""
    cs = bench.ChangeSet(f"expects_{expect}", "a test", "trap", 1e-4, (PT,), expect)
    if flagged is None:
        return bench.Outcome(cs, [PT], None, "bench job inv_1 at tt_025C_1v80 failed")
    key = (NAND2, "A", "rise", "C_sl", PT)
    rerun = moved(baseline(), {key: 0.05 * basis(key)}) if flagged else same(baseline())
    return bench.Outcome(cs, [PT], compare(baseline(), rerun))


@pytest.mark.parametrize("expect, flagged, count", [
    ("flag", False, 1), ("pass", True, 1), ("pass", None, 1), ("flag", None, 1),
    ("pass", False, 0), ("flag", True, 0),
])
def test_unexpected_counts_a_verdict_other_than_expected(expect, flagged, count):
    """Expected flag and passes, expected pass and flags, no verdict: one each; as expected: none."""
    o = outcome(expect, flagged)
    assert o.verdict == (None if flagged is None else ("flag" if flagged else "pass"))
    assert bench.unexpected([o]) == count
    if flagged is not None and count:
        assert f"UNEXPECTED (expected {expect})" in bench.summary_lines(o)[0]


def test_unexpected_sums_over_change_sets():
    """Two unexpected among four change sets, in either order: 2."""
    os_ = [outcome("pass", False), outcome("flag", False), outcome("flag", True), outcome("pass", None)]
    assert bench.unexpected(os_) == 2 and bench.unexpected(os_[::-1]) == 2


# --- a verdict that differs from its expectation, and signoff/pending ---------------------------------------

def _outcome(name: str, expect: str, flagged: bool | None, requirement: str = "") -> bench.Outcome:
    cs = bench.ChangeSet(name, "test", "trap", 1e-4, ("tt_025C_1v80",), expect, requirement)
    o = bench.Outcome(cs, ["tt_025C_1v80"])
    if flagged is not None:
        key = ("sky130_fd_sc_hd__nand2_1", "A", "rise", "C_nom", "tt_025C_1v80")
        o.deltas = [bench.Delta(key, 2.0, 2.0 * (1.03 if flagged else 1.0), "", "", 2.0, 2.0)]
    return o


def test_pending_key_is_the_requirement_else_the_change_sets_own():
    """reltol_loose stands under brief:A6 (its requirement); a change set without one under brief:R5:<name>."""
    sets = bench.load_changesets()
    assert sets["reltol_loose"].pending_key == "brief:A6"
    assert sets["gear"].pending_key == "brief:R5:gear"


@pytest.mark.parametrize("expect, flagged", [("flag", False), ("pass", True)])
def test_unexpected_verdict_fails_unless_listed(expect, flagged):
    """A verdict other than expected, either way, is a problem until its key stands on signoff/pending."""
    o = _outcome("x", expect, flagged)
    (msg,) = bench.pending_problems([o], set())
    assert "x: verdict" in msg and "brief:R5:x" in msg
    assert bench.pending_problems([o], {"brief:R5:x"}) == []
    assert bench.unexpected([o]) == 1      # still counted as unexpected in the figure signoff reads


def test_listed_row_whose_verdict_is_as_expected_must_go():
    """A change set on signoff/pending whose verdict now meets its expectation: the row is stale."""
    o = _outcome("reltol_loose", "flag", True, "A6")
    (msg,) = bench.pending_problems([o], {"brief:A6"})
    assert "drop the row" in msg and "brief:A6" in msg
    assert bench.pending_problems([o], set()) == []


def test_no_verdict_is_always_a_problem_listed_or_not():
    """A change set whose jobs failed has no verdict: never a listed miss."""
    o = _outcome("x", "pass", None)
    assert bench.pending_problems([o], {"brief:R5:x"}) == ["x: no verdict"]


def test_nominal_command_prints_the_nominal_point(capsys, monkeypatch):
    """yocin nominal runs (or takes) the corner's nominal job and prints slew_nom per edge and load_nom."""
    from yocin import cli, nominal
    monkeypatch.setattr(nominal, "obtain", lambda corner, run_if_needed: dict(
        nominal_result(), corner=corner))
    assert cli.main(["nominal", "--corner", "tt_025C_1v80"]) == 0
    out = capsys.readouterr().out
    assert "nominal job tt_025C_1v80: slew_nom rise" in out and "load_nom" in out


def _stand_in_jobs(shift_pct: float | None):
    """run_jobs as a stand-in: the committed baseline's tt rows, every written figure moved by shift_pct of its
    threshold basis (None: the change set's jobs failed)."""
    def run_jobs(work, cells, n_jobs, resume):
        base = bench.read_baseline()
        thr = bench.load_thresholds()
        figs, failed = {}, {}
        for cs, _, _, p in work:
            if shift_pct is None:
                failed[(cs, p)] = f"bench job sky130_fd_sc_hd__nand2_1 at {p} ({cs}): stand-in failure"
                continue
            moved = bench.drifted(base, p, 1, shift_pct - thr.cap_pct, thr)
            figs[(cs, p)] = {k: v for k, v in moved.items() if k[4] == p and k[0] in cells}
        return figs, failed
    return run_jobs


@pytest.mark.parametrize("shift, plain, figure", [(0.0, 0, 0), (2.1, 1, 0), (None, 2, 2)])
def test_exit_status_plain_and_for_signoff(shift, plain, figure, monkeypatch, capsys):
    """The main job exits 1 on a verdict other than expected (rerun flagged); with --figure (signoff's [[bench]],
    whose row judges the printed count) it exits 0 once every verdict is made; a change set with no verdict
    exits 2 either way."""
    monkeypatch.setattr(bench, "run_jobs", _stand_in_jobs(shift))
    argv = ["bench", "--changesets", "rerun", "--points", "tt_025C_1v80"]
    assert cli.main(argv) == plain
    out = capsys.readouterr().out
    if shift is not None:
        assert f"bench_unexpected_verdicts = {int(shift > 2)}" in out
    assert cli.main([*argv, "--figure"]) == figure


# --- g rows per arc ----------------------------------------------------------------------------------------

ARCS = (INV, NAND2, MUX, FA)   # inv_1, a pin with one arc, a pin with two (mux2i_1 S), pins with three (fa_1)
FA_G = ("g@COUT/positive_unate", "g@SUM/positive_unate", "g@SUM/negative_unate")
MUX_G = ("g@Y/positive_unate", "g@Y/negative_unate")


def g_rows(cell) -> list[tuple[str, str, str]]:
    return [k for k in bench.figure_keys(cells.get_cell(cell)) if bench.is_g(k[2])]


@pytest.mark.parametrize("cell", [NAND2, "sky130_fd_sc_hd__nand4_1", A221])
def test_a_pin_with_one_arc_keeps_the_figure_g(cell):
    """The four cells' pins each have one arc: their g rows keep the name g, three a pin (rise, fall, mean)."""
    c = cells.get_cell(cell)
    assert g_rows(cell) == [(p, e, "g") for p in c.inputs for e in bench.G_EDGES]


def test_mux2i_1_s_has_a_g_row_per_arc():
    """mux2i_1: A0 and A1 keep g; S, non-unate, gets g@Y/positive_unate and g@Y/negative_unate, each on three edges."""
    assert g_rows(MUX) == [("A0", e, "g") for e in bench.G_EDGES] + [("A1", e, "g") for e in bench.G_EDGES] + \
           [("S", e, f) for f in MUX_G for e in bench.G_EDGES]


def test_fa_1_pin_with_three_arcs_gives_three_rows_per_output_edge():
    """fa_1: every input drives COUT (positive) and SUM (both senses), so three g figures a pin on each output
    edge and no plain g; the C figures as for any switching pin."""
    keys = bench.figure_keys(cells.get_cell(FA))
    for pin in ("A", "B", "CIN"):
        mine = [k for k in keys if k[0] == pin]
        assert mine[:6] == [(pin, e, f) for f in bench.CAP_FIGURES for e in bench.IN_EDGES]
        assert mine[6:] == [(pin, e, f) for f in FA_G for e in bench.G_EDGES]
        for e in bench.G_EDGES:
            assert [k[2] for k in mine if k[1] == e and bench.is_g(k[2])] == list(FA_G)
    assert not [k for k in keys if k[2] == "g"]


@pytest.mark.parametrize("name, want", [("g", True), ("g@SUM/negative_unate", True), ("C_nom", False),
                                        ("Miller_sl", False), ("gain", False), ("G@SUM/negative_unate", False)])
def test_is_g(name, want):
    assert bench.is_g(name) is want


def fits(b_rise, b_fall, residual=0.01):
    from yocin.effort import Fit
    return {"rise": Fit(2e-12, b_rise, residual, 6), "fall": Fit(3e-12, b_fall, 0.01, 6),
            "mean": Fit(2.5e-12, (b_rise + b_fall) / 2, 0.01, 6)}


INV_FITS = fits(4e-12, 2e-12)


def effort_arcs(cell, skip=(), extra=(), residual=None):
    """Synthetic effort arcs of a cell, one per (pin, output, sense), each arc's slopes its own: the n-th arc's
    b is (n + 1) x tau on output rise and (n + 2) x tau on fall. residual: (arc, residual of its rise fit)."""
    arcs = [(a.related_pin, a.output, a.timing_sense) for a in cells.arcs(cells.get_cell(cell))]
    out = []
    for n, (p, o, s) in enumerate([a for a in arcs if a not in skip] + list(extra)):
        r = residual[1] if residual and residual[0] == (p, o, s) else 0.01
        out.append(dict(cell=cell, pin=p, output=o, sense=s, fits=fits((n + 1) * 4e-12, (n + 2) * 2e-12, r)))
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_g_figures_name_each_arc_and_take_its_own_fit(order):
    """fa_1 and mux2i_1 arcs in either order: each arc's g under its own name, b(arc) / b(inv_1) per edge."""
    arcs = {INV: [dict(cell=INV, pin="A", output="Y", sense="negative_unate", fits=INV_FITS)],
            FA: effort_arcs(FA)[::order], MUX: effort_arcs(MUX)[::order], NAND2: effort_arcs(NAND2)[::order]}
    g = bench.g_figures(arcs)
    assert {k[:4] for k in g} == {(c, *k) for c in (FA, MUX, NAND2) for k in g_rows(c)}
    for cell in (FA, MUX, NAND2):
        for a in arcs[cell]:
            name = bench.g_names(cells.get_cell(cell))[(a["pin"], a["output"], a["sense"])]
            f = a["fits"]
            assert g[(cell, a["pin"], "rise", name)] == (near(f["rise"].b / 4e-12), "")
            assert g[(cell, a["pin"], "fall", name)] == (near(f["fall"].b / 2e-12), "")
            assert g[(cell, a["pin"], "mean", name)] == (near(f["mean"].b / 3e-12), "")
    assert g[(FA, "A", "rise", "g@SUM/negative_unate")] == (near(5.0), "")     # fa_1's fifth arc
    assert g[(MUX, "S", "fall", "g@Y/negative_unate")] == (near(5.0), "")      # mux2i_1's fourth arc


def test_g_of_one_arc_not_written_leaves_the_pins_other_arcs():
    """fa_1 A->SUM negative_unate's rise fit over 5 %: that figure's rise alone is not written, with effort's
    reason; the same pin's other arcs, and the arc's own fall and mean, are."""
    arcs = {INV: [dict(cell=INV, pin="A", output="Y", sense="negative_unate", fits=INV_FITS)],
            FA: effort_arcs(FA, residual=(("A", "SUM", "negative_unate"), 0.06))}
    g = bench.g_figures(arcs)
    missing = {k for k, (v, _) in g.items() if v is None}
    assert missing == {(FA, "A", "rise", "g@SUM/negative_unate")}
    assert g[(FA, "A", "rise", "g@SUM/negative_unate")][1] == "not written: rise fit: residual 6.00% over 5%"


@pytest.mark.parametrize("skip, extra, at", [
    ((("A", "SUM", "negative_unate"),), (), "A->SUM negative_unate"),
    ((), (("CIN", "COUT", "negative_unate"),), "CIN->COUT negative_unate"),
    ((("B", "SUM", "positive_unate"),), (("B", "SUM", "non_unate"),), "B->SUM non_unate"),
])
def test_g_figures_effort_arcs_other_than_the_cells_fail(skip, extra, at):
    """An effort arc missing, one the cell lacks, or one under another sense: an error naming it."""
    arcs = {INV: [dict(cell=INV, pin="A", output="Y", sense="negative_unate", fits=INV_FITS)],
            FA: effort_arcs(FA, skip, extra)}
    with pytest.raises(YocinError, match=re.escape(f"{FA}: the effort arcs differ from the cell's at {at}")):
        bench.g_figures(arcs)


def test_baseline_of_arcs_round_trips_in_row_order(tmp_path):
    """Rows of the four cells in either insertion order: the same text, fa_1 A's g figures in arc order after its C
    figures, each on rise, fall, mean; read back equal."""
    rows = baseline(cell_names=ARCS, points=(PT, SS))
    text = bench.baseline_text(rows, HEADER)
    assert bench.baseline_text(dict(reversed(list(rows.items()))), HEADER) == text
    assert bench.read_baseline(write(tmp_path, text.splitlines())) == rows
    fa_a = [ln.split(",")[2:4] for ln in text.splitlines() if ln.startswith(f"{FA},A,") and ln.split(",")[4] == PT]
    assert fa_a == [[e, f] for f in bench.CAP_FIGURES for e in bench.IN_EDGES] + \
           [[e, f] for f in FA_G for e in bench.G_EDGES]
    pins = [ln.split(",")[1] for ln in text.splitlines() if ln.startswith(f"{FA},") and ln.split(",")[4] == PT]
    assert list(dict.fromkeys(pins)) == ["A", "B", "CIN"]
    assert f"{FA},A,fall,g@SUM/negative_unate,{PT},,{NOTE},test" in text.splitlines()


ARC_GARBLED = {
    "g on a pin with three arcs": ((FA, "A", "rise", "g@SUM/negative_unate"), "g", FA),
    "g on a pin with two arcs": ((MUX, "S", "mean", "g@Y/positive_unate"), "g", MUX),
    "an arc name on a pin with one arc": ((NAND2, "A", "rise", "g"), "g@Y/negative_unate", NAND2),
    "an arc name on mux2i_1 A0": ((MUX, "A0", "rise", "g"), "g@Y/negative_unate", MUX),
    "a sense the arc lacks": ((FA, "A", "rise", "g@COUT/positive_unate"), "g@COUT/negative_unate", FA),
    "non_unate": ((FA, "B", "mean", "g@SUM/positive_unate"), "g@SUM/non_unate", FA),
    "an output the cell lacks": ((FA, "A", "rise", "g@SUM/positive_unate"), "g@Y/positive_unate", FA),
    "no sense": ((FA, "CIN", "rise", "g@SUM/positive_unate"), "g@SUM", FA),
    "capital G": ((FA, "A", "rise", "g@SUM/negative_unate"), "G@SUM/negative_unate", FA),
    "a trailing space": ((FA, "A", "rise", "g@SUM/negative_unate"), "g@SUM/negative_unate ", FA),
    "output in lower case": ((FA, "A", "rise", "g@SUM/negative_unate"), "g@sum/negative_unate", FA),
    "a C figure per arc": ((FA, "A", "rise", "C_sl"), "C_sl@SUM/negative_unate", FA),
}


@pytest.mark.parametrize("case", list(ARC_GARBLED))
def test_read_baseline_unknown_figure_name_fails(tmp_path, case):
    """A row whose figure name is not one the cell's pin makes fails, naming the line, the row and the cell."""
    key, name, cell = ARC_GARBLED[case]
    lines = bench.baseline_text(baseline(cell_names=ARCS), HEADER).splitlines()
    n = edit(key, figure=name)(lines)
    msg = f"line {n}: {key[1]} {key[2]} {name} is not a bench figure of {cell}"
    with pytest.raises(YocinError, match=re.escape(msg)):
        bench.read_baseline(write(tmp_path, lines))


@pytest.mark.parametrize("field, msg", [
    (dict(note="fit missed"), "no value, and not a g that effort does not write"),
    (dict(value="1.0"), f"value '1.0' with note '{NOTE}'"),
])
def test_read_baseline_arc_g_empty_rule_is_gs(tmp_path, field, msg):
    """An empty g@ row reads only with effort's not-written note; a value with that note fails, as for g."""
    key = (FA, "B", "fall", "g@SUM/positive_unate")
    lines = bench.baseline_text(baseline(cell_names=ARCS), HEADER).splitlines()
    n = edit(key, **field)(lines)
    with pytest.raises(YocinError, match=re.escape(f"line {n}: {msg}")):
        bench.read_baseline(write(tmp_path, lines))


ARC_CASES = [(FA, "CIN", "mean", "g@SUM/negative_unate"), (FA, "A", "rise", "g@COUT/positive_unate"),
             (MUX, "S", "mean", "g@Y/positive_unate"), (MUX, "A0", "rise", "g")]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, flagged", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("key4", ARC_CASES, ids=lambda k: " ".join(k[1:]) + " " + bench.short(k[0]))
def test_arc_g_just_past_the_g_threshold_flags_just_inside_passes(key4, factor, flagged, sign):
    """A g@ figure moved 3.003 % or 2.997 % of its |g|, up and down: the g threshold, the FLAG line names the arc."""
    key = (*key4, PT)
    base = baseline(cell_names=ARCS)
    ds = by_key(compare(base, moved(base, {key: sign * factor * THR.g_pct / 100 * basis(key)}), cell_names=ARCS))
    d = ds[key]
    assert d.limit_pct == THR.g_pct and d.basis == near(basis(key))
    assert d.pct == near(sign * factor * THR.g_pct)
    assert [k for k, x in ds.items() if x.flagged] == ([key] if flagged else [])
    want = [f"FLAG {bench.short(key[0])}/{key[1]} {key[2]} {key[3]} {PT} "] if flagged else ["PASS"]
    assert [ln[:len(want[0])] for ln in bench.verdict(list(ds.values()))] == want


def test_flag_line_of_an_arc():
    """fa_1 A's SUM negative_unate g on the edge mean, 1.5625 -> 1.625: +4.00 % of its |g|."""
    key = (FA, "A", "mean", "g@SUM/negative_unate", PT)
    base = baseline(cell_names=ARCS)
    (d,) = [d for d in compare(base, moved(base, {key: 0.0625}), cell_names=ARCS) if d.flagged]
    assert bench.flag_line(d) == "FLAG fa_1/A mean g@SUM/negative_unate tt_025C_1v80 1.5625 -> 1.6250 (+4.00 %)"


SUM_P = (FA, "A", "mean", "g@SUM/positive_unate", PT)
SUM_N = (FA, "A", "mean", "g@SUM/negative_unate", PT)


@pytest.mark.parametrize("moves, want", [({SUM_P: 2.0, SUM_N: 2.5}, SUM_N), ({SUM_P: 2.5, SUM_N: 2.0}, SUM_P)])
def test_worst_of_two_arcs_of_one_pin_in_either_order(moves, want):
    """Two arcs of fa_1 A moved unequally, the larger first or last: the larger is the worst, given in row order
    and reversed."""
    base = baseline(cell_names=ARCS)
    ds = compare(base, moved(base, {k: pct / 100 * basis(k) for k, pct in moves.items()}), cell_names=ARCS)
    assert bench.worst(ds).key == want and bench.worst(ds[::-1]).key == want


@pytest.mark.parametrize("moves, want", [((1.0, -2.5), "-2.500"), ((-2.5, 1.0), "-2.500"), ((2.5, -1.0), "+2.500")])
def test_pin_table_has_a_row_per_arc_with_its_worst_over_the_points(moves, want):
    """fa_1 A: a row of its C figures, then a row per arc labelled with its figure; fa_1 A->SUM negative_unate
    moved at two points, the larger |delta| first or last: its row's g mean is that delta, signed."""
    pts = (PT, SS)
    base = baseline(cell_names=ARCS, points=pts)
    keys = [(FA, "A", "mean", "g@SUM/negative_unate", p) for p in pts]
    ds = compare(base, moved(base, {k: m / 100 * basis(k) for k, m in zip(keys, moves)}), cell_names=ARCS,
                 points=pts)
    head, rows = bench.pin_table(ds)
    labels = [r[0] for r in rows]
    assert labels[labels.index("fa_1/A"):labels.index("fa_1/B")] == \
           ["fa_1/A", *(f"fa_1/A {f}" for f in FA_G)]
    assert labels[labels.index("mux2i_1/A0"):labels.index("fa_1/A")] == \
           ["mux2i_1/A0", "mux2i_1/A1", "mux2i_1/S", *(f"mux2i_1/S {f}" for f in MUX_G)]
    row = {r[0]: dict(zip(head, r)) for r in rows}
    assert row["fa_1/A g@SUM/negative_unate"]["g mean"] == want
    assert row["fa_1/A g@SUM/negative_unate"]["C_nom rise"] == ""
    assert row["fa_1/A g@SUM/negative_unate"]["points"] == "2"
    assert row["fa_1/A g@SUM/positive_unate"]["g mean"] == "+0.000"
    assert row["fa_1/A"]["C_sl fall"] == "+0.000" and row["fa_1/A"]["g mean"] == ""
    assert row["mux2i_1/A0"]["g mean"] == "+0.000" and row["mux2i_1/A0"]["C_nom rise"] == "+0.000"


def test_histogram_counts_arc_g_as_g():
    """A g@ delta lands in the g column, a C delta in the C column, the plain g too."""
    ds = [pct_delta(0.2, fig="g@SUM/negative_unate", edge="mean"), pct_delta(0.2, fig="g", edge="rise"),
          pct_delta(0.2, fig="C_sl")]
    (row,) = [h for h in bench.histogram(ds) if h[0] == "[0.1, 0.5)"]
    assert row[1:] == (1, 2)
    assert "g = g and g@<output>/<sense>" in bench.histogram_text(ds, THR)[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_moves_arc_g_by_the_g_threshold(sign):
    """The drift case moves every written g@ figure by 3.1 % of its |g|, so each is flagged; short of it, none."""
    base = baseline(cell_names=ARCS, points=(PT, SS))
    ds = compare(base, bench.drifted(base, SS, sign, bench.DRIFT_STEP_PCT, THR), cell_names=ARCS, points=(PT, SS))
    arc = [d for d in ds if d.key[4] == SS and d.key[3].startswith("g@") and d.compared]
    assert len(arc) == 2 * (3 * 3 + 2)            # rise and mean written; fa_1 3 pins x 3 arcs, mux2i_1 S 2 arcs
    assert all(d.flagged and d.pct == near(sign * (THR.g_pct + bench.DRIFT_STEP_PCT)) for d in arc)
    assert bench.drift_case(base, SS, THR) == AS_EXPECTED(SS)


def test_report_names_arc_figures():
    """The report's definitions name g@<output>/<sense>; a flagged arc's FLAG line and worst line name it."""
    key = (FA, "B", "mean", "g@COUT/positive_unate", PT)
    base = baseline(cell_names=ARCS)
    cs = bench.ChangeSet("rerun", "a test", "trap", 1e-4, (PT,), "pass")
    o = bench.Outcome(cs, [PT], compare(base, moved(base, {key: 0.05 * basis(key)}), cell_names=ARCS))
    text = bench.report([o], THR, "test", None)
    assert "g@<output>/<sense>, one per arc, on a pin with more than one arc" in text
    assert "FLAG fa_1/B mean g@COUT/positive_unate tt_025C_1v80 " in text
    assert "worst: fa_1/B mean g@COUT/positive_unate tt_025C_1v80 +5.000 %" in text
    assert "| fa_1/B g@COUT/positive_unate |" in text


# --- the rise_fall_swap fault -------------------------------------------------------------------------------

def test_rise_fall_swap_flags_a221oi_2_c1_on_the_committed_baseline():
    """The fault's rerun: the committed tt rows with a221oi_2 C1's C_nom, C_sl and Miller_sl swapped between rise
    and fall, as the fault's patch swaps them. Both C_nom rows (a split of 19 % of the pin's C) are flagged, and nothing
    outside C1's C figures, so the rerun's verdict (expected pass) differs and bench_unexpected_verdicts is 1."""
    base = bench.read_baseline()
    cells_ = sorted({k[0] for k in base if k[4] == PT})
    rerun = {k: (r.value, r.note) for k, r in base.items() if k[4] == PT}
    for f in bench.CAP_FIGURES:
        rise, fall = (A221, "C1", "rise", f, PT), (A221, "C1", "fall", f, PT)
        rerun[rise], rerun[fall] = rerun[fall], rerun[rise]
    ds = bench.compare(base, rerun, cells_, [PT], bench.load_thresholds())
    flagged = {d.key for d in ds if d.flagged}
    assert {(A221, "C1", e, "C_nom", PT) for e in bench.IN_EDGES} <= flagged
    assert flagged <= {(A221, "C1", e, f, PT) for f in bench.CAP_FIGURES for e in bench.IN_EDGES}
    cs = bench.load_changesets()["rerun"]
    assert bench.unexpected([bench.Outcome(cs, [PT], ds)]) == 1


def test_rise_fall_swap_patch_lands_in_cap_figures(tmp_path):
    """The patch applies to the tree's bench.py without fuzz, and its swap sits in cap_figures before the return."""
    import ast
    import shutil
    import subprocess
    from yocin import ROOT
    (tmp_path / "src" / "yocin").mkdir(parents=True)
    shutil.copy(ROOT / "src" / "yocin" / "bench.py", tmp_path / "src" / "yocin" / "bench.py")
    patch = ROOT / "tests" / "faults" / "rise_fall_swap.patch"
    r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and "fuzz" not in r.stdout and "FAILED" not in r.stdout, r.stdout + r.stderr
    tree = ast.parse((tmp_path / "src" / "yocin" / "bench.py").read_text())
    (fn,) = [n for n in tree.body if isinstance(n, ast.FunctionDef) and n.name == "cap_figures"]
    body = [ast.unparse(s) for s in fn.body]
    (at,) = [i for i, s in enumerate(body) if s.startswith(f"if su.cell.name == '{A221}'")]
    assert at == len(body) - 2 and body[-1] == "return out"
    assert "out['C1', 'rise', f], out['C1', 'fall', f] = (out['C1', 'fall', f], out['C1', 'rise', f])" in body[at]


# --- real bench jobs of pins with more than one arc: the committed fixtures ------------------------------------

@pytest.fixture(scope="module")
def real_arcs():
    """Figures of the bench jobs of inv_1, mux2i_1 and fa_1 at tt_025C_1v80."""
    setups, results = {}, {}
    for c in (INV, MUX, FA):
        su = jobs.setup(c, PT, nominal=nominal_result(), plan="bench", job="bench/rerun")
        by_id, _ = session.parse(FIXTURE[c].read_text(), su.steps, c)
        setups[c] = su
        results[c] = {"fingerprint": su.fingerprint, "steps": {str(k): v for k, v in by_id.items()}}
    return bench.point_figures(setups, results)


def test_real_arc_figures_are_the_plans(real_arcs):
    """Every figure figure_keys names for mux2i_1 and fa_1, nothing more: S two g figures, each fa_1 input three,
    on every output edge."""
    want = {(c, *k) for c in (INV, MUX, FA) for k in bench.figure_keys(cells.get_cell(c))}
    assert set(real_arcs) == want
    for pin in ("A", "B", "CIN"):
        for e in bench.G_EDGES:
            assert sorted(k[3] for k in real_arcs if k[:3] == (FA, pin, e) and bench.is_g(k[3])) == sorted(FA_G)
    assert sorted(k[3] for k in real_arcs if k[:3] == (MUX, "S", "mean") and bench.is_g(k[3])) == sorted(MUX_G)


def test_real_arc_g_lies_between_its_own_edges(real_arcs):
    """Each written g figure is positive, and its edge mean lies between its own rise and fall (b and tau on the
    mean are the edges' means, so g on the mean is their mediant): a figure that took another arc's edge shows."""
    figs = {k: v for k, (v, _) in real_arcs.items() if bench.is_g(k[3])}
    names = {k[:2] + k[3:] for k in figs}
    assert len(names) == 2 + 2 + 9
    for cell, pin, name in names:
        r, f, m = (figs[(cell, pin, e, name)] for e in bench.G_EDGES)
        assert None not in (r, f, m), (cell, pin, name)
        assert r > 0 and f > 0 and min(r, f) <= m <= max(r, f), (cell, pin, name, r, f, m)


def test_real_mux2i_1_s_arcs_differ(real_arcs):
    """mux2i_1 S's positive_unate and negative_unate arcs are different paths: their g differ on every edge."""
    for e in bench.G_EDGES:
        pos, neg = (real_arcs[(MUX, "S", e, f)][0] for f in MUX_G)
        assert abs(pos / neg - 1) > 1e-3, e


def test_real_arc_figures_against_themselves_pass(real_arcs):
    """The fixtures' figures as baseline and rerun: PASS, every figure compared, one row per figure in the text."""
    base = {(*k, PT): bench.Row(v, note, "fixture") for k, (v, note) in real_arcs.items()}
    ds = bench.compare(base, {(*k, PT): x for k, x in real_arcs.items()}, [INV, MUX, FA], [PT], THR)
    assert bench.verdict(ds) == ["PASS"] and all(d.compared for d in ds)
    assert len(bench.baseline_text(base, HEADER).splitlines()) == len(HEADER) + 1 + len(base)


# --- sdfxtp_1: quiet and clock pins, a stored output ------------------------------------------------------------

SDF = "sky130_fd_sc_hd__sdfxtp_1"
SDF_FIXTURE = DATA / f"bench_{bench.short(SDF)}_{PT}.txt"


def test_sdfxtp_1_has_c_nom_alone():
    """Every pin of sdfxtp_1 is quiet or the clock: C_nom on each input edge, no slow-light figure, no g."""
    c = cells.get_cell(SDF)
    assert {c.pin_class[p] for p in c.inputs} == {"quiet", "clock"}
    assert bench.g_names(c) == {}
    assert bench.figure_keys(c) == [(p, e, "C_nom") for p in ("CLK", "D", "SCD", "SCE") for e in bench.IN_EDGES]


def test_bench_plan_of_sdfxtp_1_measures_every_listed_state():
    """Block 1 at the nominal point in each pin's listed states (four a data pin, stored 0 and 1 for CLK), a
    slow-light point a pin and edge, CLK -> Q in the line and the effort sweep, no block 3: 100 steps."""
    c = cells.get_cell(SDF)
    steps = plan(SDF)
    nom = [s for s in steps if s.block == 1 and s.kind == "nominal"]
    for pin in c.inputs:
        listed = cells.measured_states(c, pin)
        print(f"{pin}: {len(listed)} listed states")
        for e in session.EDGES:
            assert [s.state for s in nom if s.pin == pin and s.edge == e] == listed
    assert [len(cells.measured_states(c, p)) for p in c.inputs] == [2, 4, 4, 4]
    assert [(s.pin, s.edge) for s in steps if s.kind == "table"] == [(p, e) for p in c.inputs for e in session.EDGES]
    assert {(s.pin, s.output, s.timing_type) for s in steps if s.block == 2} == {("CLK", "Q", "rising_edge")}
    assert all(s.stored for s in steps if s.block == 2)
    assert not [s for s in steps if s.block == 3]
    kinds = [s.kind for s in steps]
    assert (kinds.count("line"), kinds.count("nominal"), kinds.count("table"), kinds.count("effort")) == \
           (16, 28, 8, 48)


@pytest.fixture(scope="module")
def real_sdf():
    """Setups, parsed results and figures of the bench jobs of inv_1 and sdfxtp_1 at tt_025C_1v80."""
    setups, results = {}, {}
    for c, f in ((INV, FIXTURE[INV]), (SDF, SDF_FIXTURE)):
        su = jobs.setup(c, PT, nominal=nominal_result(), plan="bench", job="bench/rerun")
        text = f.read_text()
        session.check_levels(su.cell, text, su.corner.vdd, list(su.cell.inputs))
        by_id, _ = session.parse(text, su.steps, c)
        setups[c] = su
        results[c] = {"fingerprint": su.fingerprint, "steps": {str(k): v for k, v in by_id.items()}}
    return setups, results, bench.point_figures(setups, results)


def with_record(results, cell, step_id, **fields):
    """The results with one record's fields changed (None: the field dropped)."""
    rec = {k: v for k, v in results[cell]["steps"][str(step_id)].items() if k not in fields or fields[k] is not None}
    rec.update({k: v for k, v in fields.items() if v is not None})
    steps = dict(results[cell]["steps"], **{str(step_id): rec})
    return dict(results, **{cell: dict(results[cell], steps=steps)})


def test_real_sdfxtp_1_figures_are_the_plans(real_sdf):
    """Eight C_nom figures of sdfxtp_1 beside inv_1's: the slow-light points of its pins ran and serve none."""
    setups, _, figs = real_sdf
    assert set(figs) == {(c, *k) for c in (INV, SDF) for k in bench.figure_keys(cells.get_cell(c))}
    assert len([k for k in figs if k[0] == SDF]) == 8
    assert len([s for s in setups[SDF].steps if s.kind == "table"]) == 8


def test_real_sdfxtp_1_c_nom_is_the_mean_over_the_listed_states(real_sdf):
    """Second path: each C_nom is the mean of |q_sw| / (frac x vdd) over the pin's listed states, from the records."""
    from yocin import waveform
    setups, results, figs = real_sdf
    su = setups[SDF]
    recs = results[SDF]["steps"]
    for pin in su.cell.inputs:
        for e in bench.IN_EDGES:
            frac = waveform.Edge(e, su.th, VDD).frac
            cs = [abs(recs[str(s.id)]["q_sw"]) / (frac * VDD) * 1e15 for s in su.steps
                  if s.block == 1 and s.kind == "nominal" and s.pin == pin and s.edge == e]
            assert len(cs) == len(cells.measured_states(su.cell, pin))
            value, note = figs[(SDF, pin, e, "C_nom")]
            print(f"{pin} {e}: C_nom {value:.4f} fF over {len(cs)} states, {min(cs):.4f} to {max(cs):.4f} fF")
            assert note == "" and value == near(sum(cs) / len(cs), rel=1e-9)
            assert 0.5 < value < 10


def test_real_sdfxtp_1_c_nom_is_liberty_s_capacitance(real_sdf):
    """Second simulation: each C_nom equals Liberty's rise/fall_capacitance of the full session's own run (the
    2 x 2 session fixture of sdfxtp_1) within 1e-5."""
    from yocin import pincap, waveform
    _, _, figs = real_sdf
    b = jobs.basis(SDF, PT)
    steps = b.steps(nldm_points=2, cap_points=2)
    by_id, _ = session.parse((DATA / "session_sdfxtp_1_2x2.txt").read_text(), steps, SDF)
    frac = {e: waveform.Edge(e, b.th, VDD).frac for e in bench.IN_EDGES}
    caps = pincap.build(b.cell, steps, by_id, frac, VDD)
    for pin in b.cell.inputs:
        for e in bench.IN_EDGES:
            assert figs[(SDF, pin, e, "C_nom")] == (near(caps[pin][e]["liberty"]["mean"] * 1e15, rel=1e-5), "")


@pytest.mark.parametrize("factor, fails", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("level", [0, 1])
def test_real_sdfxtp_1_block_1_stored_level(real_sdf, level, factor, fails):
    """A block-1 step whose Q sits just past RAIL from its stored level before the edge fails, naming pin, edge,
    state, the level seen and the level stored; just inside, it passes."""
    from yocin.waveform import RAIL
    setups, results, _ = real_sdf
    s = next(s for s in setups[SDF].steps if s.block == 1 and s.kind == "nominal" and s.pin == "CLK"
             and s.edge == "rise" and s.held["Q"] == level)
    bad = with_record(results, SDF, s.id, v_pre=factor * RAIL * VDD)
    if not fails:
        bench.point_figures(setups, bad)
        return
    seen = factor * RAIL * VDD if level == 0 else VDD - factor * RAIL * VDD
    st = ", ".join(f"{k}={v}" for k, v in s.state.items())
    with pytest.raises(YocinError, match=re.escape(f"{SDF}/CLK rise, state {st}: Q shows {seen:.3f} V before the "
                                                   f"edge, but the prologue stored {level}")):
        bench.point_figures(setups, bad)


@pytest.mark.parametrize("factor, fails", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("kind, want", [("line", 0), ("line", 1), ("effort", 0), ("effort", 1)])
def test_real_sdfxtp_1_block_2_stored_level(real_sdf, kind, want, factor, fails):
    """A line or effort step of CLK -> Q whose q0 lies just past RAIL from its stored level, toward the other rail,
    fails naming the step; just inside, it passes."""
    from yocin.waveform import RAIL
    setups, results, _ = real_sdf
    s = next(s for s in setups[SDF].steps if s.block == 2 and s.kind == kind and s.held["Q"] == want)
    q0 = abs(want * VDD - factor * RAIL * VDD)
    bad = with_record(results, SDF, s.id, q0=q0)
    if not fails:
        bench.point_figures(setups, bad)
        return
    with pytest.raises(YocinError, match=re.escape(f"{SDF}: {s.where()}: the stored output is at {q0:.3f} V before "
                                                   f"the edge, but the prologue stored {want}")):
        bench.point_figures(setups, bad)


def test_real_sdfxtp_1_missing_stored_level_fails(real_sdf):
    """A stored result whose effort step lacks q0 fails, naming the step: never read as a pass."""
    setups, results, _ = real_sdf
    s = next(s for s in setups[SDF].steps if s.block == 2 and s.kind == "effort")
    with pytest.raises(YocinError, match=re.escape(f"{SDF}: {s.where()}: no stored level q0 in the record")):
        bench.point_figures(setups, with_record(results, SDF, s.id, q0=None))


def test_real_sdfxtp_1_against_itself_passes(real_sdf):
    """The fixture's figures as baseline and rerun: PASS, all eight of sdfxtp_1 compared against the pin's C."""
    _, _, figs = real_sdf
    base = {(*k, PT): bench.Row(v, note, "fixture") for k, (v, note) in figs.items()}
    ds = bench.compare(base, {(*k, PT): x for k, x in figs.items()}, [INV, SDF], [PT], THR)
    assert bench.verdict(ds) == ["PASS"] and all(d.compared for d in ds)
    assert len([d for d in ds if d.key[0] == SDF]) == 8


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, flagged", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("pin", ["CLK", "SCE"])
def test_sdfxtp_1_c_nom_just_past_the_threshold_flags(pin, factor, flagged, sign):
    """The clock's and a quiet pin's C_nom moved 2.002 % or 1.998 % of the pin's C, up and down: flagged past it."""
    key = (SDF, pin, "fall", "C_nom", PT)
    base = baseline(cell_names=(INV, SDF))
    ds = by_key(compare(base, moved(base, {key: sign * factor * THR.cap_pct / 100 * basis(key)}),
                        cell_names=(INV, SDF)))
    assert ds[key].basis == near(basis(key)) and ds[key].pct == near(sign * factor * THR.cap_pct)
    assert [k for k, d in ds.items() if d.flagged] == ([key] if flagged else [])


@pytest.mark.parametrize("figure", ["C_sl", "Miller_sl", "g", "g@Q/non_unate"])
def test_read_baseline_sdfxtp_1_row_other_than_c_nom_fails(tmp_path, figure):
    """A slow-light, Miller or g row of sdfxtp_1 is no bench figure of it: the reader fails, naming the line."""
    lines = bench.baseline_text(baseline(cell_names=(INV, SDF)), HEADER).splitlines()
    assert bench.read_baseline(write(tmp_path, lines)) == baseline(cell_names=(INV, SDF))
    n = edit((SDF, "SCD", "rise", "C_nom"), figure=figure)(lines)
    with pytest.raises(YocinError, match=re.escape(f"line {n}: SCD rise {figure} is not a bench figure of {SDF}")):
        bench.read_baseline(write(tmp_path, lines))


def test_committed_baseline_holds_sdfxtp_1_at_every_bench_point():
    """sdfxtp_1's eight C_nom rows at each of the 15 bench points, each with a value and a clean commit."""
    rows = {k: r for k, r in bench.read_baseline().items() if k[0] == SDF}
    want = {(SDF, *k, p) for k in bench.figure_keys(cells.get_cell(SDF)) for p in bench.bench_points()}
    print(f"sdfxtp_1 baseline rows: {len(rows)}")
    assert set(rows) == want and len(rows) == 8 * 15
    assert all(r.value is not None and r.run and not r.run.endswith("+uncommitted") for r in rows.values())
