"""Setup and hold check tests."""

import dataclasses
import re

import pytest

from yocin import YocinError, lookup
from yocin import constraintcheck as cc

from common import constraint_clock_pin, constraint_library_head, nominal_result

CELL = "sky130_fd_sc_hd__sdfxtp_1"
CORNER = "tt_025C_1v80"
VDD = 1.8

# A made-up grid: CLK's and D's indices differ, and every entry of every table differs, so that a read along the
# wrong axis gives other numbers. The middle entries are the values judged.
RELATED_NS = ["0.01", "0.1225", "1.5"]
CONSTRAINED_NS = ["0.02", "0.2", "1.1"]
TABLES_NS = {
    ("setup_rising", "rise"): [["0.101", "0.102", "0.103"], ["0.111", "0.1276", "0.113"], ["0.121", "0.122", "0.123"]],
    ("setup_rising", "fall"): [["0.201", "0.202", "0.203"], ["0.211", "0.2094", "0.213"], ["0.221", "0.222", "0.223"]],
    ("hold_rising", "rise"): [["-0.081", "-0.082", "-0.083"], ["-0.071", "-0.0908", "-0.073"],
                              ["-0.061", "-0.062", "-0.063"]],
    ("hold_rising", "fall"): [["-0.131", "-0.132", "-0.133"], ["-0.121", "-0.1113", "-0.123"],
                              ["-0.101", "-0.102", "-0.103"]],
}


def table(name: str, values: list[list[str]], transposed: bool) -> str:
    """One constraint table in the related-first template, or its transpose in the constrained-first one."""
    i1, i2, rows = RELATED_NS, CONSTRAINED_NS, values
    if transposed:
        i1, i2, rows = CONSTRAINED_NS, RELATED_NS, [list(r) for r in zip(*values)]
    text = ", \\\n                        ".join('"' + ", ".join(r) + '"' for r in rows)
    return f"""                {name} ("{'constrained_first' if transposed else 'related_first'}") {{
                    index_1 ("{', '.join(i1)}");
                    index_2 ("{', '.join(i2)}");
                    values ({text});
                }}
"""


def liberty(transposed: bool = False) -> str:
    """A made-up Liberty of the cell: D's setup_rising and hold_rising groups, CLK's min_pulse_width, Q's arc."""
    groups = ""
    for constraint in cc.CONSTRAINTS:
        tables = "".join(table(cc.TABLES[e], TABLES_NS[(constraint, e)], transposed) for e in cc.EDGES)
        groups += f"""            timing () {{
                related_pin : "CLK";
                timing_type : "{constraint}";
{tables}            }}
"""
    return constraint_library_head(3, 3) + f"""    cell ("{CELL}") {{
{constraint_clock_pin(RELATED_NS, ["0.31", "0.32", "0.33"])}        pin ("D") {{
            direction : "input";
{groups}        }}
        pin ("Q") {{
            direction : "output";
            function : "IQ";
        }}
    }}
}}
"""


def written(tmp_path, text: str):
    path = tmp_path / f"{CELL}.lib"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------------------------- Liberty

@pytest.mark.parametrize("transposed", [False, True])
def test_tables_read_along_the_related_pin_in_either_template_order(tmp_path, transposed):
    groups = lookup.read_constraints(written(tmp_path, liberty(transposed)), CELL)
    for (constraint, edge), values in TABLES_NS.items():
        t = lookup.find_constraint(groups, "D", "CLK", constraint).table(cc.TABLES[edge])
        print(f"{constraint} {edge}: related {t.related}, constrained {t.constrained}", flush=True)
        assert t.related == pytest.approx([float(x) * 1e-9 for x in RELATED_NS], rel=1e-12)
        assert t.constrained == pytest.approx([float(x) * 1e-9 for x in CONSTRAINED_NS], rel=1e-12)
        for i in range(3):
            for j in range(3):
                assert t.point(i, j) == pytest.approx(float(values[i][j]) * 1e-9, rel=1e-12), (i, j)


@pytest.mark.parametrize("transposed", [False, True])
def test_points_are_the_middle_of_the_grid(tmp_path, transposed):
    points = cc.read_points(written(tmp_path, liberty(transposed)), CELL)
    assert [(p.constraint, p.edge) for p in points] == list(TABLES_NS)
    for p in points:
        assert p.value == pytest.approx(float(TABLES_NS[(p.constraint, p.edge)][1][1]) * 1e-9, rel=1e-12)
        assert (p.related, p.constrained) == pytest.approx((122.5e-12, 200e-12), rel=1e-12)


def test_pulse_width_table_of_one_variable(tmp_path):
    groups = lookup.read_constraints(written(tmp_path, liberty()), CELL)
    t = lookup.find_constraint(groups, "CLK", "CLK", "min_pulse_width").table("rise_constraint")
    assert t.constrained == ()
    assert [t.point(i, 0) for i in range(3)] == pytest.approx([0.31e-9, 0.32e-9, 0.33e-9], rel=1e-12)


def test_pulse_width_table_one_short_fails(tmp_path):
    text = liberty().replace('values ("0.31, 0.32, 0.33")', 'values ("0.31, 0.32")')
    with pytest.raises(YocinError, match="rise_constraint: values has 2 numbers, index_1 has 3 points"):
        lookup.read_constraints(written(tmp_path, text), CELL)


def test_liberty_without_hold_group_fails_naming_it(tmp_path):
    text = liberty().replace('timing_type : "hold_rising"', 'timing_type : "hold_falling"')
    with pytest.raises(YocinError, match=rf"{CELL}\.lib: cell {CELL} has 0 default hold_rising groups of D related "
                                         r"to CLK"):
        cc.read_points(written(tmp_path, text), CELL)


def test_liberty_without_fall_constraint_fails_naming_it(tmp_path):
    text = re.sub(r'fall_constraint \("related_first"\) \{.*?\}\n', "", liberty(), count=1, flags=re.S)
    with pytest.raises(YocinError, match=rf"{CELL} D setup_rising related to CLK, default group: no fall_constraint"):
        cc.read_points(written(tmp_path, text), CELL)


def test_tables_whose_middle_points_differ_fail(tmp_path):
    print("one table of 2 x 3 among 3 x 3 ones: its middle point lies at another CLK transition")
    both = 'index_1 ("0.01, 0.1225, 1.5");\n                    index_2 ("0.02, 0.2, 1.1")'
    text = liberty().replace(both, both.replace("0.01, 0.1225, 1.5", "0.01, 1.5"), 1)
    text = text.replace('"0.101, 0.102, 0.103", \\\n                        ', "", 1)
    with pytest.raises(YocinError, match=r"the grid's middle point lies at 2 CLK transitions \(122.5, 1500 ps\)"):
        cc.read_points(written(tmp_path, text), CELL)


def test_garbled_table_fails(tmp_path):
    text = liberty().replace('"0.111, 0.1276, 0.113"', '"0.111, 0.12T6, 0.113"')
    with pytest.raises(YocinError, match="rise_constraint: values row 2 is not a list of numbers"):
        cc.read_points(written(tmp_path, text), CELL)


# ------------------------------------------------------------------------------------------------- runs

def point(constraint: str, edge: str, value: float) -> cc.Point:
    return cc.Point(constraint, edge, value, 122.5e-12, 200e-12, "made up")


@pytest.mark.parametrize("constraint, edge, stored, captured, relaxed, tight", [
    ("setup_rising", "rise", 0, 1, -105e-12, -95e-12),
    ("setup_rising", "fall", 1, 0, -105e-12, -95e-12),
    ("hold_rising", "rise", 1, 0, -95e-12, -105e-12),
    ("hold_rising", "fall", 0, 1, -95e-12, -105e-12),
])
def test_runs_move_the_value_by_five_percent_of_its_magnitude(constraint, edge, stored, captured, relaxed, tight):
    # a setup of +100 ps puts D 105 ps before CLK when relaxed; a hold of -100 ps puts D 95 ps before CLK
    value = 100e-12 if constraint == "setup_rising" else -100e-12
    runs = cc.point_runs(point(constraint, edge, value))
    for side, offset in (("relaxed", relaxed), ("tight", tight)):
        r = runs[side]
        assert (r.stored, r.captured, r.before, r.after) == (stored, captured, int(edge == "fall"), int(edge == "rise"))
        assert r.offset == pytest.approx(offset, rel=1e-12)


@pytest.mark.parametrize("offset", [-600e-12, -127.6e-12, 0.0, 91e-12, 300e-12])
def test_schedule_places_the_offset_after_the_prologue(offset):
    bench = cc.setup(CORNER, nominal_result())
    run = dataclasses.replace(cc.point_runs(point("setup_rising", "rise", 1e-10))["relaxed"], offset=offset)
    t = cc.schedule(bench, run)
    start = cc.prologue(bench)["start"]
    print(f"offset {offset * 1e12:g} ps: data {t.data_start:.6g}, clock {t.clock_start:.6g}, stop {t.stop:.6g}",
          flush=True)
    assert min(t.data_start, t.clock_start) == pytest.approx(start, abs=1e-15)
    assert cc.prologue(bench)["move"] < t.move_end < t.data_start < t.data_end < t.stop
    assert t.clock_start < t.clock_end < t.stop
    assert t.offset == pytest.approx(offset, abs=0.02e-12)


# ---------------------------------------------------------------------------------------------- verdict

REFERENCE = 100.0


@pytest.mark.parametrize("clock_to_q, settled, clean", [
    (110.0, True, True),      # 1.1 times the reference exactly
    (110.01, True, False),    # just over
    (105.0, False, False),    # in time, but Q ends off the captured level
    (None, False, False),     # no capture
])
def test_clean_capture_limit(clock_to_q, settled, clean):
    assert cc.clean(cc.Capture(clock_to_q, settled), REFERENCE) is clean


@pytest.mark.parametrize("relaxed, tight, passes", [
    ((110.0, True), (110.01, True), True),
    ((110.01, True), (None, False), False),   # relaxed just over the limit
    ((110.0, True), (110.0, True), False),    # tight still within it
    ((104.0, True), (None, False), True),
    ((104.0, False), (None, False), False),   # relaxed ends at the wrong level
    ((104.0, True), (104.0, False), True),    # tight ends at the wrong level
])
def test_row_verdict(relaxed, tight, passes):
    row = cc.Row(point("setup_rising", "rise", 1e-10), REFERENCE, cc.Capture(*relaxed), cc.Capture(*tight))
    print(f"relaxed {relaxed}, tight {tight}: {'pass' if row.passes else '; '.join(row.misses())}", flush=True)
    assert row.passes is passes
    assert bool(row.misses()) is not passes


def one_run(captured: int = 1):
    """A relaxed setup run, its times and a clean result of it."""
    edge = "rise" if captured else "fall"
    run = cc.point_runs(point("setup_rising", edge, 1e-10))["relaxed"]
    times = cc.schedule(cc.setup(CORNER, nominal_result()), run)
    result = cc.Result(q_pre=(1 - captured) * VDD, q_end=captured * VDD, offset=times.offset, clock_to_q=300e-12)
    return run, times, result


def test_capture_ending_at_the_stored_level_is_no_capture():
    run, times, result = one_run()
    got = cc.capture(run, times, dataclasses.replace(result, q_end=0.05, clock_to_q=None), VDD)
    assert (got.clock_to_q, got.settled) == (None, False)


def test_capture_ending_off_the_captured_level_is_unsettled():
    run, times, result = one_run()
    got = cc.capture(run, times, dataclasses.replace(result, q_end=VDD * (1 - cc.RAIL) - 0.01), VDD)
    assert (got.clock_to_q, got.settled) == (300e-12, False)
    assert cc.capture(run, times, dataclasses.replace(result, q_end=VDD * (1 - cc.RAIL) + 0.01), VDD).settled


def test_wrong_stored_state_fails_naming_pin_state_and_levels():
    run, times, result = one_run()
    with pytest.raises(YocinError, match=r"run setup_rise_relaxed: pin D in state !SCD&!SCE: Q stored 0 before the "
                                         r"clock edge, want 0 V, seen 0\.190 V"):
        cc.capture(run, times, dataclasses.replace(result, q_pre=cc.RAIL * VDD + 0.01), VDD)
    cc.capture(run, times, dataclasses.replace(result, q_pre=cc.RAIL * VDD - 0.01), VDD)


def test_misplaced_data_edge_fails():
    run, times, result = one_run()
    with pytest.raises(YocinError, match="D crosses .* from CLK, placed at"):
        cc.capture(run, times, dataclasses.replace(result, offset=times.offset + 0.11e-12), VDD)
    cc.capture(run, times, dataclasses.replace(result, offset=times.offset - 0.09e-12), VDD)


def test_captured_level_without_clock_to_q_fails():
    run, times, result = one_run()
    with pytest.raises(YocinError, match="the captured level, with no clock-to-Q"):
        cc.capture(run, times, dataclasses.replace(result, clock_to_q=None), VDD)


def test_reference_without_capture_fails():
    run = cc.reference_run(0, 122.5e-12)
    with pytest.raises(YocinError, match="run reference_fall: with D long settled Q does not capture 0"):
        cc.reference(run, cc.Capture(None, False))


# ---------------------------------------------------------------------------------------------- results

def made_up_log(runs) -> str:
    """A log of the deck with a clean line a run (fabricated numbers)."""
    lines = ["Circuit: made up"]
    for r in runs:
        offset = "none" if r.offset is None else f"{r.offset:.6g}"
        lines.append(f"RESULT block=constraint run={r.name} q_pre={(1 - r.captured) * VDD:g} "
                     f"q_end={r.captured * VDD:g} offset={offset} clock_to_q=3.8E-10")
    return "\n".join(lines + ["RESULT end", ""])


def made_up_runs(tmp_path):
    return cc.plan(cc.read_points(written(tmp_path, liberty()), CELL))


def test_made_up_log_reads(tmp_path):
    runs = made_up_runs(tmp_path)
    results = cc.read_results(made_up_log(runs), runs)
    assert len(results) == 10 and results["reference_fall"].offset is None
    assert results["hold_fall_tight"].offset == pytest.approx(-0.1113e-9 * 1.05, rel=1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("q_end=1.8 offset=-1.3398e-10", "q_end=1.8x offset=-1.3398e-10"),
     r"run setup_rise_relaxed: q_end = '1\.8x' is not a number"),
    (lambda t: t.replace("run=setup_rise_relaxed q_pre", "run=setup_rise_relaxed q_before"), "lacks q_pre"),
    (lambda t: t.replace("run=hold_fall_tight", "run=hold_fall_tighter"), "a run the deck does not have"),
    (lambda t: t.replace("run=hold_fall_tight", "run=hold_fall_relaxed"), "run hold_fall_relaxed has two RESULT"),
    (lambda t: re.sub(r"RESULT block=constraint run=hold_rise_tight .*\n", "", t), "no RESULT line for run hold_rise"),
    (lambda t: t.replace("RESULT end\n", ""), "did not reach its end"),
    (lambda t: t.replace("run=setup_rise_relaxed", "run setup_rise_relaxed"), "unparsed RESULT field"),
    (lambda t: t.replace("offset=-1.3398e-10", "offset=none", 1), "offset=none, and the run has a D edge"),
    (lambda t: t.replace("offset=none", "offset=0", 1), "offset=0, and the run has no D edge"),
    (lambda t: t.replace("block=constraint", "block=session", 1), "RESULT line of block 'session'"),
    (lambda t: t.replace("RESULT end", "Error: measure  t_q  when(WHEN) : out of interval\nRESULT end"),
     "ngspice: Error: measure"),
    (lambda t: t.replace("RESULT end", "doAnalyses: TRAN:  Timestep too small\nRESULT end"), "Timestep too small"),
])
def test_garbled_result_lines_fail(tmp_path, change, message):
    runs = made_up_runs(tmp_path)
    log = made_up_log(runs)
    assert "q_end=1.8 offset=-1.3398e-10" in log
    with pytest.raises(YocinError, match=message):
        cc.read_results(change(log), runs)


# ------------------------------------------------------------------------------------------------- deck

def test_real_deck_captures_one_setup_run(tmp_path):
    bench = cc.setup(CORNER, nominal_result())
    run = dataclasses.replace(cc.point_runs(point("setup_rising", "rise", 1e-10))["relaxed"], offset=-300e-12)
    print(f"running {run.name} with D rising 300 ps before CLK, Q on {bench.load * 1e15:.4g} fF", flush=True)
    times, results = cc.measure(bench, [run], tmp_path)
    got = cc.capture(run, times[run.name], results[run.name], bench.vdd)
    print(f"clock-to-Q {got.text} ps, D at {results[run.name].offset * 1e12:.4f} ps from CLK", flush=True)
    assert got.settled and got.clock_to_q > 0
    assert "ngspice -b constraint.sp" in (tmp_path / "constraint.sp").read_text()
