"""Sessions of a cell with an ff group."""

import re
from dataclasses import replace

import pytest

from common import DATA
from yocin import YocinError, jobs, pincap, session, timing
from yocin.waveform import Edge

CELL = "sky130_fd_sc_hd__sdfxtp_1"
CORNER = "tt_025C_1v80"
LOG = DATA / "session_sdfxtp_1_2x2.txt"
NOMINAL = dict(slew_nom_rise=1.2e-10, slew_nom_fall=6e-11, load_nom=8e-15, fingerprint="f" * 64,
               effort_slew={"rise": [1e-10] * 6, "fall": [5e-11] * 6})


def _basis():
    return jobs.basis(CELL, CORNER)


def _parsed(text=None):
    b = _basis()
    steps = b.steps(nldm_points=2, cap_points=2)
    res, _ = session.parse(text or LOG.read_text(), steps, CELL)
    return b, steps, res


def test_plan_counts():
    b = _basis()
    steps = b.steps()
    count = lambda **kw: sum(all(getattr(s, k) == v for k, v in kw.items()) for s in steps)  # noqa: E731
    print("sdfxtp_1 plan:", len(steps), "steps,", session.transients(steps), "transients")
    # quiet and clock pins: their listed states at the nominal point, both edges
    assert count(block=1, kind="nominal", pin="CLK") == 4
    assert count(block=1, kind="nominal", pin="D") == 8
    # CLK -> Q: the line and the effort sweep in every state, block 3 at the nominal point in every state and
    # the grid in one picked state an output edge
    assert count(block=2, kind="line") == 16
    assert count(block=2, kind="effort") == 48
    assert count(block=3, kind="nominal") == 8
    grid = [s for s in steps if s.block == 3 and s.kind == "grid"]
    assert len(grid) == 2 * 9 * 8 and all(s.k == -1 and s.stored for s in grid)
    assert {s.out_edge for s in grid} == {"rise", "fall"}
    assert len({s.key() for s in steps}) == len(steps)


def test_deck_holds_the_prologue():
    b = _basis()
    deck = b.deck(NOMINAL)
    print("sdfxtp_1 deck:", len(deck.splitlines()), "lines")
    for text in ("let tfirst = tstart", "let p2 = p1e + pw", "let tpre = tstart", "td=$&tpre", "q0=$&q0",
                 "alter @vs_clk[pwl] = [ 0 0 $&p1 0 $&p1e $&vdd $&p2 $&vdd $&p2e 0 $&p3 0 $&p3e $&lc ]",
                 "compose pa_clk_d values", "let krise = $k"):
        assert text in deck, text
    # the prologue's times are prologue_times' at the deck's waits
    assert "let p3 = p2e + 5e-10" in deck and "let tstart = p3e + 5e-10" in deck
    t = session.prologue_times(1.0, 0.5, 4.0, 0.25)
    assert t == dict(rise=session.T_START, fall=session.T_START + 5.0, move=session.T_START + 5.75,
                     start=session.T_START + 7.0)
    # a cell without an ff group renders none of it
    inv = jobs.basis("sky130_fd_sc_hd__inv_1", CORNER).deck(NOMINAL)
    assert "tfirst" not in inv and "td=$&tpre" not in inv and "q0" not in inv


def test_prologue_levels_of_the_rising_edge_states():
    b = _basis()
    deck = b.deck(NOMINAL)
    # states count D, SCD, SCE in binary; the prologue flips the selected data input (D where SCE = 0, else SCD)
    got = {q: re.search(rf"compose pa_clk_{q} values (.*)", deck).group(1) for q in ("d", "scd", "sce")}
    print("prologue levels:", got)
    assert got == {"d": "1 0 1 0 0 1 0 1", "scd": "0 1 1 0 0 1 1 0", "sce": "0 1 0 1 0 1 0 1"}


def test_fixture_parses_into_caps_and_one_rising_edge_group():
    b, steps, res = _parsed()
    session.check_levels(b.cell, LOG.read_text(), 1.8, list(b.cell.inputs))
    frac = {e: Edge(e, b.th, 1.8).frac for e in ("rise", "fall")}
    caps = pincap.build(b.cell, steps, res, frac, 1.8)
    for pin in ("CLK", "D", "SCD", "SCE"):
        for edge in ("rise", "fall"):
            c = caps[pin][edge]["liberty"]["mean"] * 1e15
            print(f"{pin} {edge}: {c:.3f} fF")
            assert 0.5 < c < 10
    groups = timing.build(b.cell, steps, res, 1.8)
    assert [(g["timing_type"], g["when"]) for g in groups] == [("rising_edge", None)]
    (g,) = groups
    for out_edge in ("rise", "fall"):
        d = g["tables"][out_edge]["delay"]
        assert d[0][1] > d[0][0] and d[-1][0] > d[0][0]


def _pick_lines(text, out_edge, new_k):
    """The fixture with one output edge's grid lines renamed to another state."""
    b, steps, res = _parsed()
    grid = [s for s in session.resolve_picks(b.cell, steps, res) if s.block == 3 and s.kind == "grid"
            and s.out_edge == out_edge]
    old_k = grid[0].k
    lines = []
    for ln in text.splitlines():
        if ln.startswith("RESULT block=3 ") and f" state={old_k} " in ln and " i=nom " not in ln:
            ln = ln.replace(f" state={old_k} ", f" state={new_k} ")
        lines.append(ln)
    return "\n".join(lines) + "\n", old_k


def test_resolve_picks_fills_in_the_slowest_state():
    b, steps, res = _parsed()
    out = session.resolve_picks(b.cell, steps, res)
    for s in out:
        if s.block == 3 and s.kind == "grid":
            assert s.k >= 0 and s.state and s.held == {"Q": 0 if s.out_edge == "rise" else 1}


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_resolve_picks_not_the_slowest_fails(out_edge):
    b, steps, res = _parsed()
    nominal = {s.k: res[s.id]["t_out"] - res[s.id]["t_in"] for s in steps
               if s.block == 3 and s.kind == "nominal" and s.out_edge == out_edge}
    fastest = min(nominal, key=nominal.get)
    text, old_k = _pick_lines(LOG.read_text(), out_edge, fastest)
    assert fastest != old_k
    b, steps, res = _parsed(text)
    with pytest.raises(YocinError, match=rf"output {out_edge}: the deck's grid state {fastest} .* is not the slowest"):
        session.resolve_picks(b.cell, steps, res)


def test_resolve_picks_two_states_fails():
    b, steps, res = _parsed()
    grid = [s for s in steps if s.block == 3 and s.kind == "grid" and s.out_edge == "rise"]
    res = dict(res)
    res[grid[0].id] = dict(res[grid[0].id], k=res[grid[0].id]["k"] ^ 1)
    with pytest.raises(YocinError, match="output rise: grid points in states"):
        session.resolve_picks(b.cell, steps, res)


@pytest.mark.parametrize("q0, ok", [(0.179, True), (0.181, False)])
def test_stored_level_just_inside_and_past_the_rail(q0, ok):
    rec = dict(q0=q0)
    if ok:
        timing.stored_level(rec, 0, 1.8, "here")
    else:
        with pytest.raises(YocinError, match=r"here: the stored output is at 0.181 V before the edge, but the "
                                             r"prologue stored 0 \(0 V\)"):
            timing.stored_level(rec, 0, 1.8, "here")


def test_wrong_stored_level_on_an_arc_fails_naming_pin_state_and_levels():
    text = LOG.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("RESULT block=3 ") and " i=nom " in ln
                and " q0=1.8 " not in ln + " ")
    bad = re.sub(r"q0=\S+", "q0=1.8", line)
    b, steps, res = _parsed(text.replace(line, bad))
    with pytest.raises(YocinError, match=r"sdfxtp_1/CLK state D=\d, SCD=\d, SCE=\d: the stored output is at 1.800 V"):
        timing.build(b.cell, steps, res, 1.8)


def test_wrong_stored_level_in_block_1_fails_naming_pin_state_and_levels():
    text = LOG.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("RESULT block=1 pin=d edge=rise "))
    bad = re.sub(r"v_pre=\S+", "v_pre=1.75", line)
    b, steps, res = _parsed(text.replace(line, bad))
    frac = {e: Edge(e, b.th, 1.8).frac for e in ("rise", "fall")}
    with pytest.raises(YocinError, match=r"sdfxtp_1/D rise, state CLK=\d, SCD=\d, SCE=\d: Q shows 1.750 V before the "
                                         r"edge, but the prologue stored 0 \(0 V\)"):
        pincap.build(b.cell, steps, res, frac, 1.8)


@pytest.mark.parametrize("case", ["missing", "extra"])
def test_q0_missing_or_on_a_cell_without_ff_fails(case):
    text = LOG.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("RESULT block=3 "))
    if case == "missing":
        with pytest.raises(YocinError, match="the stored level q0 is missing from its line"):
            _parsed(text.replace(line, re.sub(r" q0=\S+", "", line)))
    else:
        b = _basis()
        steps = [replace(s, stored=False) for s in b.steps(nldm_points=2, cap_points=2)]
        with pytest.raises(YocinError, match="the stored level q0 on its line, but the cell has no ff group"):
            session.parse(text, steps, CELL)
