"""Benchmark: the rusage parser on a real session log and garbled variants, the overhead arithmetic, and the
transient count of nand2_1."""

import pytest

from yocin import YocinError, benchmark, cells, session
from yocin.waveform import Thresholds

from common import near

# the rusage lines of a real nand2_1 session at tt_025C_1v80 (yocin benchmark, ngspice-45), with the lines
# around them; the middle is cut
LOG = """
Note: No compatibility mode selected!


Circuit: 

Netlist loading time= 3.06201

Netlist parsing time= 0.00387207
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
RESULT block=3 pin=b out=y edge=fall state=1 i=7 j=7 sl=1.5E-09 ld=1.40391E-13 w_a=6E-10 w_b=2.1E-09 t_in=1.35E-09 t_out=3.11695E-09 o_a=2.44745E-09 o_b=3.95922E-09 v_end=1.79778
Transient analysis time = 24.0017
RESULT end
ngspice-45 done
"""


def test_real_log():
    t = benchmark.session_times(LOG, "fixture")
    assert t == dict(load=near(3.06201 + 0.00387207), analysis=24.0017)


def test_last_analysis_time_is_the_sum():
    # ngspice sums the analysis time over the process: a marked copy prints it twice, the last is the whole
    text = LOG.replace("RESULT block=3", "Transient analysis time = 13.0711\nRESULT block=3")
    assert benchmark.rusage(text, benchmark.TRAN, "fixture") == [13.0711, 24.0017]
    assert benchmark.session_times(text, "fixture")["analysis"] == 24.0017


@pytest.mark.parametrize("old, new", [
    ("Netlist loading time= 3.06201", "Netlist loading time= 3.06,201"),     # garbled
    ("Netlist parsing time= 0.00387207", "Netlist parsing time= "),          # no value
    ("Transient analysis time = 24.0017", "Transient analysis time = nan"),
    ("Transient analysis time = 24.0017", "Transient analysis time = -1"),
    ("Netlist parsing time= 0.00387207\n", ""),                              # missing
    ("Transient analysis time = 24.0017\n", ""),
    ("Netlist loading time= 3.06201\n", "Netlist loading time= 3.06201\nNetlist loading time= 1\n"),  # twice
])
def test_garbled_or_missing_line_fails(old, new):
    assert old in LOG
    with pytest.raises(YocinError):
        benchmark.session_times(LOG.replace(old, new), "fixture")


def test_overhead():
    """wall 40 s, load 3 s, analysis 35 s: overhead 40 - 3 - 35 = 2 s, 2 / 40 = 5 % of wall."""
    ov, share = benchmark.overhead(40.0, 3.0, 35.0)
    assert (ov, share) == (near(2.0), near(0.05))


def test_transients_nand2_1():
    """nand2_1 (Y = !(A & B)): arcs A->Y with B=1 and B->Y with A=1, each pin two side states (the other
    input 0 or 1), one of which sensitises Y; two edges.
    block 2 (C_max line):       2 arcs x 1 state x 2 edges x 2 line loads                    =   8 runs
    block 1 (pin capacitance):  2 pins x 2 edges x (2 states at the nominal point
                                + the table in the deck's pick, CAP_POINTS^2 = 100) = 408 points x 2 = 816 runs
    block 2 (effort sweep):     2 arcs x 1 state x 2 edges x 6 efforts h                     =  24 runs
    block 3 (NLDM):             2 arcs x 1 state x 2 edges x (1 nominal + (NLDM_POINTS + 1) x NLDM_POINTS = 72)
                                                                                             = 292 runs
    total 1140."""
    assert (session.CAP_POINTS, session.NLDM_POINTS, session.LINE_LOADS) == (10, 8, (20e-15, 80e-15))
    assert session.EFFORT_H == (1, 2, 3, 4, 6, 8)
    th = Thresholds(20, 80, 20, 80, 50, 50, 50, 50)    # the kit header's (tt_025C_1v80)
    steps = session.build_steps(cells.get_cell("sky130_fd_sc_hd__nand2_1"), th, 1.8, 1.5e-9)
    assert [sum(s.block == b for s in steps) for b in (1, 2, 3)] == [408, 8 + 24, 292]
    assert sum(s.kind == "effort" for s in steps) == 24
    assert session.transients(steps) == 1140


def test_transients_a221oi_2():
    """a221oi_2 (Y = !((A1&A2) | (B1&B2) | C1)): 5 pins of 16 side states; A1, A2, B1, B2 each sensitised in 3
    of them (its partner at 1, the other pair not both 1, C1 = 0), C1 in 9: 21 arc states.
    block 2 (C_max line):       21 states x 2 edges x 2 line loads                            =   84 runs
    block 1 (pin capacitance):  5 pins x 2 edges x (16 nominal + one table of 100) = 1160 points x 2 = 2320 runs
    block 2 (effort sweep):     21 states x 2 edges x 6 efforts                                =  252 runs
    block 3 (NLDM):             21 states x 2 edges x 73                                       = 3066 runs
    total 5722."""
    th = Thresholds(20, 80, 20, 80, 50, 50, 50, 50)
    steps = session.build_steps(cells.get_cell("sky130_fd_sc_hd__a221oi_2"), th, 1.8, 1.5e-9)
    assert [sum(s.block == b for s in steps) for b in (1, 2, 3)] == [1160, 84 + 252, 3066]
    assert session.transients(steps) == 5722


@pytest.mark.parametrize("cell, minutes", [("sky130_fd_sc_hd__nand4_1", 10), ("sky130_fd_sc_hd__a221oi_2", 20),
                                           ("sky130_fd_sc_hd__inv_1", 5), ("sky130_fd_sc_hd__mux2i_1", 10),
                                           ("sky130_fd_sc_hd__fa_1", 30)])
def test_budget_per_cell_just_inside_and_just_past(cell, minutes):
    assert benchmark.within_budget(cell, minutes * 60 - 0.1, 100)
    assert not benchmark.within_budget(cell, minutes * 60 + 0.1, 100)
    assert not benchmark.within_budget(cell, 1.0, benchmark.BUDGET_MB + 1)


def test_budget_of_a_cell_without_one_fails():
    with pytest.raises(YocinError, match="sky130_fd_sc_hd__ebufn_4: no wall budget"):
        benchmark.within_budget("sky130_fd_sc_hd__ebufn_4", 1.0, 1.0)


# --- pin groups side by side (review F11) ---------------------------------------------------------------

def job(cell, part, wall, start=0.0):
    return dict(cell=cell, part=part, wall=wall, start=start, end=start + wall)


@pytest.mark.parametrize("walls", [(300.0, 200.0), (200.0, 300.0)])
def test_critical_path_takes_the_longest_job_and_chain_in_both_orders(walls):
    a, b = walls
    parts = [job("c", "line", 90.0), job("c", "A1", a), job("c", "C1", b), job("n", "A", 250.0), job("n", "line", 5.0)]
    cp = benchmark.critical_path(parts)
    top = "A1" if a > b else "C1"
    assert cp["longest"]["part"] == top and cp["longest"]["wall"] == 300.0
    assert cp["chain"] == 390.0 and [r["part"] for r in cp["chain_jobs"]] == ["line", top]


@pytest.mark.parametrize("order", [1, -1])
def test_critical_path_as_run_is_the_last_end_with_its_wait(order):
    """Cell c's line ends at 90 s and its C1 group waits for a thread until 300 s: the run ends at 500 s, past the
    longest chain (n's lone 300 s job); in either order of the parts."""
    parts = [job("c", "line", 90.0), job("c", "A1", 150.0, 90.0), job("c", "C1", 200.0, 300.0), job("n", "A", 300.0)]
    cp = benchmark.critical_path(parts[::order])
    assert (cp["last"]["part"], cp["last"]["end"], cp["waited"]) == ("C1", 500.0, 210.0) and cp["chain"] == 300.0
    one = benchmark.critical_path([job("c", "A", 50.0, 0.5), job("n", "A", 600.0, 0.8)])
    assert (one["last"]["cell"], one["waited"]) == ("n", 0.8)


def test_critical_path_chain_beats_a_longer_lone_job():
    """A cell whose line job and group together outlast another cell's longer job sets the path."""
    parts = [job("c", "line", 100.0), job("c", "C1", 250.0), job("i", "A", 300.0)]
    cp = benchmark.critical_path(parts)
    assert cp["longest"]["cell"] == "i" and cp["chain"] == 350.0 and cp["chain_jobs"][0]["cell"] == "c"


def test_group_targets_just_inside_and_just_past():
    assert benchmark.targets(400.0, 1000.0, 2.99, 100.0)[1:] == (True, True)
    assert benchmark.targets(400.1, 1000.0, 3.0, 100.0)[1:] == (False, False)
    with pytest.raises(YocinError, match="must be positive"):
        benchmark.targets(1.0, 0.0, 1.0, 1.0)


def test_records_equal_counts_value_for_value():
    one = {"0": {"q": 1.0}, "1": {"q": 2.0}, "2": {"q": 3.0}}
    assert benchmark.records_equal(one, dict(one)) == (3, 3)
    assert benchmark.records_equal(one, {"0": {"q": 1.0}, "1": {"q": 2.000001}}) == (1, 3)   # one differs, one lost


def test_groups_report_from_a_run():
    """The pin-group section from a made-up run: per cell jobs, span, CPU, loads, records and budget in groups;
    the critical path before and after; both targets, one met and one not."""
    import argparse
    cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a221oi_2"]
    args = argparse.Namespace(cells=cells, jobs=8)
    rows = [dict(cell=cells[0], wall=50.0, cpu=49.0, rss=77.0), dict(cell=cells[1], wall=2000.0, cpu=1990.0, rss=77.0)]

    def part(cell, name, start, wall, load, cpu):
        return dict(cell=cell, part=name, n=100, cpu=cpu, rss=77.0, start=start, end=start + wall, wall=wall,
                    load=load, analysis=cpu - load)

    parts = [part(cells[0], "A", 0.0, 60.0, 10.0, 59.0), part(cells[1], "line", 0.0, 100.0, 10.0, 99.0),
             part(cells[1], "A1", 100.0, 700.0, 10.0, 690.0), part(cells[1], "C1", 100.0, 1300.0, 10.0, 1290.0)]
    g = dict(wall=1400.0, cpu=2200.0, parts=parts, equal={cells[0]: (348, 348), cells[1]: (4225, 4226)})
    text = benchmark.groups_report(args, rows, g)
    assert "| sky130_fd_sc_hd__a221oi_2 | 3 | 2000.0 | 1990.0 | 1400.0 | 2079.0 | 30.00 | 4225 of 4226 | 20 | OVER |" \
        in text
    assert "| sky130_fd_sc_hd__inv_1 | 1 | 50.0 | 49.0 | 60.0 | 59.0 | 10.00 | 348 of 348 | 5 | within |" in text
    assert "before: the longest one-session job, sky130_fd_sc_hd__a221oi_2, 2000.0 s wall" in text
    assert "after: the longest job, sky130_fd_sc_hd__a221oi_2/C1, 1300.0 s wall; the longest chain, " \
           "sky130_fd_sc_hd__a221oi_2/line then sky130_fd_sc_hd__a221oi_2/C1, 1400.0 s" in text
    assert "as run: the last job, sky130_fd_sc_hd__a221oi_2/C1, ends 1400.0 s after the pool's start, having " \
           "waited 0.0 s for a thread" in text
    assert "65.0% (NOT MET)" in text and "40.0 s of 2138.0 s, 1.9% (met)" in text


def test_marked_deck_marks_block_3_and_the_closing_end_only():
    """A real nand2_1 session deck: the rusage lines go before block 3 and before the closing end line, not before
    the level check's early end inside its `if`; a deck without block 3 fails."""
    from common import nominal_result
    from yocin import jobs
    b = jobs.basis(benchmark.NAND2, "tt_025C_1v80")
    deck = b.deck(nominal_result())
    assert deck.count(benchmark.END_MARK) == 2
    lines = benchmark.marked(deck).splitlines()
    n3 = next(n for n, ln in enumerate(lines) if ln.startswith(benchmark.BLOCK3_MARK))
    assert lines[n3 - 1] == "rusage trantime tranpoints"
    end = [n for n, ln in enumerate(lines) if ln == benchmark.END_MARK]
    assert len(end) == 1 and lines[end[0] - 1] == "rusage tranpoints"
    assert lines.count("rusage tranpoints") == 1
    with pytest.raises(YocinError, match="0 '\\* block 3:'"):
        benchmark.marked(deck.replace(benchmark.BLOCK3_MARK, "* the last block:"))
