"""Three-state disable check tests."""

import re
from pathlib import Path

import pytest

from yocin import YocinError
from yocin import disablecheck as dc

DATA = Path(__file__).parent / "data"
LIB = DATA / "disablecheck_ebufn_4_tt_025C_1v80.lib"     # the group at 40 kOhm, from the fixture's runs
LOG = DATA / "disablecheck_ebufn_4_tt_025C_1v80.txt"     # one real run of the deck at 80, 160 and 40 kOhm
CELL = "sky130_fd_sc_hd__ebufn_4"
CORNER = "tt_025C_1v80"
VDD = 1.8
PULLS = dc.PULLS + (40e3,)
NOMINAL = (114.659e-12, 8.75776e-15)                     # the corner's nominal point, slew rising and load


def rows_of(tmp_path, lib_text: str, log_text: str | None = None) -> list:
    """The check's rows for a Liberty text against the fixture's runs (or log_text)."""
    path = tmp_path / f"{CELL}.lib"
    path.write_text(lib_text)
    group, note = dc.read_group(path, CELL)
    point = dc.pick_point(group, *NOMINAL)
    delays = dc.read_results(LOG.read_text() if log_text is None else log_text, PULLS, VDD)
    return dc.compare(group, point, note, delays)


def swap_tables(text: str) -> str:
    return text.replace("cell_rise (", "@@ (").replace("cell_fall (", "cell_rise (").replace("@@ (", "cell_fall (")


def scale_values(text: str, factor: float) -> str:
    def row(m):
        return '"' + ", ".join(f"{float(x) * factor:g}" for x in m.group(1).split(",")) + '"'
    return re.sub(r'"([0-9.]+(?:, [0-9.]+)+)"', row, text)


# ------------------------------------------------------------------------------------------ prediction

def test_prediction_is_the_line_through_two_pulls():
    # a line through (80k, 314.6) and (160k, 570.4): slope 255.8 ps / 80 kOhm, at 40k 314.6 - 127.9
    assert dc.predict(80e3, 314.6, 160e3, 570.4, 40e3) == pytest.approx(186.7, abs=1e-9)
    assert dc.predict(80e3, 238.9, 160e3, 496.0, 40e3) == pytest.approx(110.35, abs=1e-9)


@pytest.mark.parametrize("table, passes", [(115.01, False), (114.99, True), (84.99, False), (85.01, True)])
def test_limit_is_fifteen_percent_both_ways(table, passes):
    assert (dc.err_ratio(table, 100.0) <= 1) is passes


def test_non_positive_prediction_fails():
    with pytest.raises(YocinError, match="not a positive delay"):
        dc.err_ratio(100.0, -1.0)


# ---------------------------------------------------------------------------------------------- Liberty

def test_fixture_liberty_passes(tmp_path):
    rows = rows_of(tmp_path, LIB.read_text())
    for r in rows:
        print(f"{r.edge}: table {r.table * 1e12:.2f} ps, predicted {r.predicted * 1e12:.2f} ps", flush=True)
        # check the Liberty holds the fixture's own 40 kOhm delays
        assert r.table == pytest.approx(r.runs[40e3], rel=1e-5)
    assert dc.worst(rows).ratio < 1


def test_picked_point_is_the_grid_point_nearest_nominal(tmp_path):
    group, _ = dc.read_group(LIB, CELL)
    p = dc.pick_point(group, *NOMINAL)
    assert (p.i, p.j) == (0, 1)
    assert (p.slew, p.load) == pytest.approx((85.627e-12, 12.5935e-15), rel=1e-9)


def test_pull_and_move_come_from_the_comment(tmp_path):
    _, note = dc.read_group(LIB, CELL)
    assert (note.pull, note.move) == (40e3, 0.1)


@pytest.mark.parametrize("change", ["swapped", "scaled"])
def test_wrong_tables_fail(tmp_path, change):
    text = swap_tables(LIB.read_text()) if change == "swapped" else scale_values(LIB.read_text(), 2)
    assert dc.worst(rows_of(tmp_path, text)).ratio > 1


def test_liberty_without_disable_group_fails(tmp_path):
    text = LIB.read_text().replace('timing_type : "three_state_disable"', 'timing_type : "combinational"')
    with pytest.raises(YocinError, match=rf"{CELL}\.lib: cell {CELL} has 0 default three_state_disable groups"):
        rows_of(tmp_path, text)


@pytest.mark.parametrize("change, message", [
    (lambda t: re.sub(r"/\* three_state_disable:.*?\*/", "", t), "no comment"),
    (lambda t: t.replace("40 kOhm pull", "40 kohm pull"), "unparsed pull comment"),
    (lambda t: t.replace("a 10 % move", "a 10% move"), "unparsed pull comment"),
])
def test_liberty_without_its_pull_comment_fails(tmp_path, change, message):
    with pytest.raises(YocinError, match=rf"{CELL}\.lib, {CELL} TE_B->Z default group: {message}"):
        rows_of(tmp_path, change(LIB.read_text()))


def test_liberty_with_garbled_table_fails(tmp_path):
    text = LIB.read_text().replace('values ("0.200176, 0.200176"', 'values ("0.200176, 0.2OO176"')
    with pytest.raises(YocinError, match=rf"{CELL}\.lib, {CELL} TE_B->Z default group, cell_rise: values row 1"):
        rows_of(tmp_path, text)


# ---------------------------------------------------------------------------------------------- results

def first_result(log: str, edge: str, pull: int) -> str:
    return next(ln for ln in log.splitlines() if ln.startswith(f"RESULT edge={edge} pull={pull} "))


@pytest.mark.parametrize("change, message", [
    (lambda ln: ln.replace("t_mv=", "t_move="), "unparsed RESULT line"),
    (lambda ln: ln.replace("z0=", "z0=1.7x"), r"z0=1\.7x.* is not a number"),
    (lambda ln: re.sub(r"t_mv=\S+", "t_mv=", ln), "measure t_mv failed"),
    (lambda ln: "", "edge fall pull 80000 ohm: no RESULT line"),
    (lambda ln: ln + "\n" + ln, "edge fall pull 80000 ohm: two RESULT lines"),
    (lambda ln: ln + "\nError: measure  t_mv  when(WHEN) : out of interval", "ngspice: Error: measure"),
])
def test_bad_result_lines_fail(tmp_path, change, message):
    log = LOG.read_text()
    line = first_result(log, "fall", 80000)
    with pytest.raises(YocinError, match=message):
        dc.read_results(log.replace(line, change(line)), PULLS, VDD)


def test_output_off_its_rail_fails():
    log = LOG.read_text()
    line = first_result(log, "rise", 160000)
    with pytest.raises(YocinError, match="edge rise pull 160000 ohm: Z sits at 0.5 V"):
        dc.read_results(log.replace(line, re.sub(r"z0=\S+", "z0=0.5", line)), PULLS, VDD)


# ------------------------------------------------------------------------------------------------- deck

def test_real_deck_predicts_its_own_40k_run(tmp_path):
    s = dc.setup(CORNER)
    group, note = dc.read_group(LIB, CELL)
    point = dc.pick_point(group, *NOMINAL)
    print(f"running the deck at {point.slew * 1e12:.5g} ps, {point.load * 1e15:.6g} fF, pulls {PULLS}", flush=True)
    delays = dc.measure(s, point, note, PULLS, tmp_path)
    fixture = dc.read_results(LOG.read_text(), PULLS, VDD)
    for edge in dc.EDGES:
        direct = delays[(edge, 40e3)]
        predicted = dc.predict(80e3, delays[(edge, 80e3)], 160e3, delays[(edge, 160e3)], 40e3)
        print(f"{edge}: 40k run {direct * 1e12:.2f} ps, predicted {predicted * 1e12:.2f} ps", flush=True)
        assert dc.err_ratio(direct, predicted) <= 1

        # the committed runs are this deck's: else remake the fixture by its first lines' command
        for pull in PULLS:
            assert delays[(edge, pull)] == pytest.approx(fixture[(edge, pull)], rel=1e-3), (edge, pull)
