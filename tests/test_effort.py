"""Logical effort."""

import math
import re

import pytest

from yocin import ROOT, YocinError, cells, effort, session, waveform
from yocin.waveform import Thresholds

from common import DATA, near, nominal_result

TH = Thresholds(20, 80, 20, 80, 50, 50, 50, 50)     # the kit header's (tt_025C_1v80)
VDD = 1.8
INV = "sky130_fd_sc_hd__inv_1"
HS = list(session.EFFORT_H)
ps = 1e-12


# --- the fit ----------------------------------------------------------------------------------------

def test_fit_recovers_a_known_line():
    f = effort.fit(HS, [40 * ps + 12 * ps * h for h in HS], "line")
    assert f.a == near(40 * ps, rel=1e-9) and f.b == near(12 * ps, rel=1e-9)
    assert f.residual < 1e-9 and f.points == 6 and f.ok()


def bent(target: float) -> list[float]:
    """Delays on d = 40 + 12 h ps plus a bend orthogonal to (1, h), so the least-squares line stays
    40 + 12 h and the residuals are the bend; scaled so that max |residual| / d is target."""
    mh = sum(HS) / len(HS)
    v = [(h - mh) ** 2 for h in HS]
    # remove v's projection on 1 and on h - mh
    mv = sum(v) / len(v)
    v = [x - mv for x in v]
    c = sum(x * (h - mh) for x, h in zip(v, HS)) / sum((h - mh) ** 2 for h in HS)
    v = [x - c * (h - mh) for x, h in zip(v, HS)]
    line = [40 * ps + 12 * ps * h for h in HS]
    lo, hi = 0.0, 1.0
    for _ in range(200):
        eps = (lo + hi) / 2
        r = max(abs(eps * x * ps) / (d + eps * x * ps) for x, d in zip(v, line))
        lo, hi = (eps, hi) if r < target else (lo, eps)
    return [d + lo * x * ps for x, d in zip(v, line)]


def test_fit_residual_just_inside_and_just_past_the_bound():
    inside = effort.fit(HS, bent(effort.MAX_RESIDUAL - 1e-4), "inside")
    past = effort.fit(HS, bent(effort.MAX_RESIDUAL + 1e-4), "past")
    assert inside.residual == near(0.0499, rel=1e-6) and inside.ok()
    assert past.residual == near(0.0501, rel=1e-6) and not past.ok()
    assert "residual 5.01% over 5%" in past.why()
    # the bend leaves the line where it was
    assert past.a == near(40 * ps, rel=1e-6) and past.b == near(12 * ps, rel=1e-6)


def test_fit_of_fewer_than_four_points_is_no_fit():
    three = effort.fit(HS[:3], [40 * ps + 12 * ps * h for h in HS[:3]], "three")
    four = effort.fit(HS[:4], [40 * ps + 12 * ps * h for h in HS[:4]], "four")
    assert not three.ok() and "3 points, fewer than 4" in three.why()
    assert four.ok()


@pytest.mark.parametrize("ds, msg", [
    ([40 * ps] * 5 + [math.nan], "not a positive finite delay"),
    ([40 * ps] * 5 + [-1 * ps], "not a positive finite delay"),
    ([40 * ps] * 5, "6 efforts and 5 delays"),
])
def test_fit_garbled_input_fails(ds, msg):
    with pytest.raises(YocinError, match=msg):
        effort.fit(HS, ds, "garbled")


# --- the slowest state --------------------------------------------------------------------------------

def sweep(k: int, b_ps: float, a_ps: float = 40.0) -> effort.Sweep:
    d = [(a_ps + b_ps * h) * ps for h in HS]
    return effort.Sweep("A", "Y", "negative_unate", {"B": k}, k, tuple(HS), {"rise": d, "fall": d},
                        {"rise": d, "fall": d}, {"rise": 50 * ps, "fall": 50 * ps})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_is_the_largest_slope_in_either_order(order):
    sw = [sweep(0, 10.0, a_ps=60.0), sweep(1, 12.0, a_ps=40.0)]
    cands = [(s, s.fits("t")) for s in (sw[order[0]], sw[order[1]])]
    s, f = effort.slowest(cands, "t")
    assert s.k == 1 and f["mean"].b == near(12 * ps)


def test_slowest_state_tie_keeps_the_first_side_state():
    sw = [sweep(1, 12.0), sweep(0, 12.0)]
    s, _ = effort.slowest([(x, x.fits("t")) for x in sw], "t")
    assert s.k == 0


# --- the sweep's own checks ---------------------------------------------------------------------------

def sweep_records(name: str, c_in: float, nominal: dict, d_of):
    """A cell's plan with a record for each effort point: the load h x C_in, the FO-h slew of its input
    edge and the delay d_of(step, output edge, h)."""
    cell = cells.get_cell(name)
    steps = session.build_steps(cell, TH, VDD, 1.5e-9, nldm_points=2, cap_points=2)
    results = {}
    for s in steps:
        if s.kind != "effort":
            continue
        h = session.EFFORT_H[s.j]
        oe = waveform.output_edge(s.edge, s.sense)
        d = d_of(s, oe, h)
        results[s.id] = dict(sl=nominal["effort_slew"][s.edge][s.j], ld=h * c_in, w_a=1e-10, w_b=2e-10,
                             t_in=1.5e-10, t_out=1.5e-10 + d, o_a=1.6e-10, o_b=1.6e-10 + 2 * d,
                             v_end=VDD if oe == "rise" else 0.0)
    caps = {p: {"rise": {"liberty": {"mean": c_in * 1.1}}, "fall": {"liberty": {"mean": c_in * 0.9}}}
            for p in cell.inputs}
    return cell, steps, results, caps


def inv_sweep_records(c_in: float, nominal: dict, d_of=lambda e, h: (40 + 12 * h) * ps):
    return sweep_records(INV, c_in, nominal, lambda s, e, h: d_of(e, h))


# the nominal job at tt_025C_1v80: slew_nom and the effort sweep's input slew at each h (tests/data)
NOM = {"slew_nom_rise": 114.659e-12, "slew_nom_fall": 65.712e-12,
       "effort_slew": {"rise": [40.402e-12, 65.403e-12, 90.391e-12, 114.659e-12, 165.365e-12, 215.351e-12],
                       "fall": [21.5857e-12, 35.4244e-12, 49.4119e-12, 65.712e-12, 91.5542e-12, 119.705e-12]}}


def test_nom_holds_the_nominal_fixture_slews():
    assert NOM["effort_slew"] == nominal_result()["effort_slew"]


def test_sweeps_take_output_edges_and_efforts():
    cell, steps, results, caps = inv_sweep_records(2.2e-15, NOM, d_of=lambda e, h: ((40 if e == "rise" else 30)
                                                                                  + 12 * h) * ps)
    (sw,) = effort.sweeps(cell, steps, results, caps, NOM, VDD)
    assert sw.hs == tuple(HS)
    # output rise comes from the falling input of the inverter, and keeps its own delays
    assert sw.d["rise"][0] == near(52 * ps) and sw.d["fall"][0] == near(42 * ps)


@pytest.mark.parametrize("field, factor, msg", [
    ("ld", 1 + 2 * effort.LOAD_MATCH, "load is not h x C_in"),
    ("ld", 2.0, "load is not h x C_in"),
    ("sl", 1 + 2 * effort.SLEW_MATCH, "slew is not the FO-4 stage slew of a fall edge"),
])
def test_sweep_point_off_its_load_or_slew_fails(field, factor, msg):
    cell, steps, results, caps = inv_sweep_records(2.2e-15, NOM)
    sid = next(s.id for s in steps if s.kind == "effort" and s.j == 3 and s.edge == "fall")
    results[sid][field] *= factor
    with pytest.raises(YocinError, match=f"input fall .*h=4 .*{msg}"):
        effort.sweeps(cell, steps, results, caps, NOM, VDD)


@pytest.mark.parametrize("j", range(len(HS)))
def test_sweep_point_at_another_h_slew_fails(j):
    """Each h's input slew is its own: the slew of the next h (the previous at the last) fails."""
    cell, steps, results, caps = inv_sweep_records(2.2e-15, NOM)
    sid = next(s.id for s in steps if s.kind == "effort" and s.j == j and s.edge == "rise")
    results[sid]["sl"] = NOM["effort_slew"]["rise"][j + 1 if j + 1 < len(HS) else j - 1]
    with pytest.raises(YocinError, match=f"input rise .*h={HS[j]} .*slew is not the FO-{HS[j]} stage slew"):
        effort.sweeps(cell, steps, results, caps, NOM, VDD)


def test_sweep_point_with_the_other_edges_slew_fails():
    cell, steps, results, caps = inv_sweep_records(2.2e-15, NOM)
    sid = next(s.id for s in steps if s.kind == "effort" and s.j == 0 and s.edge == "fall")
    results[sid]["sl"] = NOM["effort_slew"]["rise"][0]
    with pytest.raises(YocinError, match="input fall .*h=1 .*slew is not the FO-1 stage slew of a fall edge"):
        effort.sweeps(cell, steps, results, caps, NOM, VDD)


def test_sweep_keeps_the_input_slew_of_each_h():
    cell, steps, results, caps = inv_sweep_records(2.2e-15, NOM)
    (sw,) = effort.sweeps(cell, steps, results, caps, NOM, VDD)
    # an inverter's output fall follows its rising input
    assert sw.slew["fall"] == NOM["effort_slew"]["rise"] and sw.slew["rise"] == NOM["effort_slew"]["fall"]


def test_sweep_point_just_inside_its_load_passes():
    cell, steps, results, caps = inv_sweep_records(2.2e-15, NOM)
    sid = next(s.id for s in steps if s.kind == "effort" and s.j == 3)
    results[sid]["ld"] *= 1 + effort.LOAD_MATCH / 2
    assert effort.sweeps(cell, steps, results, caps, NOM, VDD)


def test_sweep_point_whose_output_did_not_settle_fails():
    cell, steps, results, caps = inv_sweep_records(2.2e-15, NOM)
    sid = next(s.id for s in steps if s.kind == "effort" and s.edge == "rise")
    results[sid]["v_end"] = 0.9
    with pytest.raises(YocinError, match="output ends at 0.900 V"):
        effort.sweeps(cell, steps, results, caps, NOM, VDD)


# --- a non-unate input: a row per sense ------------------------------------------------------------------

FA = "sky130_fd_sc_hd__fa_1"
MUX = "sky130_fd_sc_hd__mux2i_1"


@pytest.mark.parametrize("slopes", [
    {"positive_unate": (10.0, 16.0), "negative_unate": (13.0, 12.0)},
    {"positive_unate": (13.0, 12.0), "negative_unate": (10.0, 16.0)},
])
def test_slowest_state_is_chosen_within_each_sense(slopes):
    """fa_1 A -> SUM is non-unate with two sensitising states a sense. Whichever sense holds the pin's largest
    slope, each sense gives one row, from the largest slope among its own states."""
    # rank each sense's states in side-state order
    steps = session.build_steps(cells.get_cell(FA), TH, VDD, 1.5e-9, nldm_points=2, cap_points=2)
    ks = {sense: sorted({s.k for s in steps
                         if s.kind == "effort" and (s.pin, s.output, s.sense) == ("A", "SUM", sense)})
          for sense in slopes}
    assert [len(v) for v in ks.values()] == [2, 2]

    def d_of(s, e, h):
        if (s.pin, s.output) != ("A", "SUM"):
            return (40 + 12 * h) * ps
        return (40 + slopes[s.sense][ks[s.sense].index(s.k)] * h) * ps

    cell, steps, results, caps = sweep_records(FA, 2.2e-15, NOM, d_of)
    print(f"fa_1 A -> SUM slopes by sense and state: {slopes}")
    rows = [r for r in effort.arcs(FA, effort.sweeps(cell, steps, results, caps, NOM, VDD))
            if (r["pin"], r["output"]) == ("A", "SUM")]
    assert sorted(r["sense"] for r in rows) == ["negative_unate", "positive_unate"]
    for r in rows:
        want = max(slopes[r["sense"]])
        k = ks[r["sense"]][slopes[r["sense"]].index(want)]
        assert r["fits"]["mean"].b == near(want * ps) and r["states"] == 2
        assert r["sweep"].k == k and r["sweep"].sense == r["sense"]
        assert r["state"] == next(s.state for s in steps if s.kind == "effort" and s.pin == "A" and s.k == k)


def test_a_non_unate_input_of_one_state_a_sense_gives_two_rows():
    """mux2i_1 S -> Y: one state a sense, each its own row; A0 and A1 one negative_unate row each."""
    cell, steps, results, caps = sweep_records(MUX, 2.2e-15, NOM, lambda s, e, h: (40 + 12 * h) * ps)
    rows = effort.arcs(MUX, effort.sweeps(cell, steps, results, caps, NOM, VDD))
    got = sorted((r["pin"], r["sense"], r["states"]) for r in rows)
    assert got == [("A0", "negative_unate", 2), ("A1", "negative_unate", 2), ("S", "negative_unate", 1),
                   ("S", "positive_unate", 1)]


# --- figures and what a missed fit holds back ---------------------------------------------------------

def fits(a_ps, b_ps, bend=0.0):
    ds = bent(bend) if bend else None
    out = {}
    for e in effort.FITS:
        d = [x * (a_ps + b_ps * h) / (40 + 12 * h) for x, h in zip(ds, HS)] if ds else \
            [(a_ps + b_ps * h) * ps for h in HS]
        out[e] = effort.fit(HS, d, e)
    return out


def test_figures_against_a_hand_calculation():
    """tau = 10 ps, a(inv) = 30 ps; the gate d = 60 + 14 h ps: g = 1.4, p = 6, p_inv = 3."""
    inv = fits(30, 10)
    gate = dict(fits=fits(60, 14), cell="x", pin="A")
    f = effort.figures(inv, gate)
    assert f["ok"] and f["g"] == near(1.4) and f["p"] == near(6.0)
    assert f["g_rise"] == near(1.4) and f["p_fall"] == near(6.0)
    assert effort.taus(inv)["rise"] == dict(tau=near(10 * ps), p_inv=near(3.0))


def test_a_missed_fit_writes_no_figure_and_names_its_input():
    inv = fits(30, 10)
    inv["fall"] = effort.fit(HS, bent(0.06), "bent")
    gate = dict(fits=fits(60, 14), cell="sky130_fd_sc_hd__nand2_1", pin="A")
    f = effort.figures(inv, gate)
    assert not f["ok"] and "g_fall" not in f and "p_fall" not in f and f["g_rise"] == near(1.4)
    assert f["missing"]["fall"][1] == f"brief:R3:{INV}/A"
    assert effort.taus(inv)["fall"] is None
    gate["fits"]["rise"] = effort.fit(HS[:3], [1e-11, 2e-11, 3e-11], "three")
    f = effort.figures(inv, gate)
    assert f["missing"]["rise"][1] == "brief:R3:sky130_fd_sc_hd__nand2_1/A"


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("residual, written", [(effort.MAX_RESIDUAL - 1e-4, True), (effort.MAX_RESIDUAL + 1e-4, False)])
def test_an_edge_fit_just_past_the_bound_writes_nothing_of_that_edge(edge, residual, written):
    """The gate's fit of one edge just inside and just past 5 %: that edge's g and p, and nothing else, go."""
    other = "fall" if edge == "rise" else "rise"
    gate = dict(fits=fits(60, 14), cell="sky130_fd_sc_hd__nand2_1", pin="A")
    gate["fits"][edge] = effort.fit(HS, bent(residual), "bent")
    f = effort.figures(fits(30, 10), gate)
    assert (f"g_{edge}" in f, f"p_{edge}" in f) == (written, written)
    assert f[f"g_{other}"] == near(1.4) and f["g"] == near(1.4)
    assert f["ok"] is written
    if not written:
        assert f["missing"][edge][1] == "brief:R3:sky130_fd_sc_hd__nand2_1/A"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inv_fit_just_past_the_bound_writes_no_tau_of_that_edge(edge):
    inv = fits(30, 10)
    inv[edge] = effort.fit(HS, bent(effort.MAX_RESIDUAL + 1e-4), "bent")
    tp = effort.taus(inv)
    assert tp[edge] is None and tp["rise" if edge == "fall" else "fall"]["tau"] == near(10 * ps)


def test_pending_rows_follow_the_missed_fits():
    pend = {f"brief:R3:{INV}/A": ["inv_1/A g_fall, p_fall (fall fit: residual 8.83% over 5%)"]}
    assert effort.pending_problems(pend, {f"brief:R3:{INV}/A", "brief:R3:quiet-clock-arcs"}) == []
    (msg,) = effort.pending_problems(pend, {"brief:R3"})
    assert f"needs the row brief:R3:{INV}/A" in msg
    (msg,) = effort.pending_problems({}, {f"brief:R3:{INV}/A"})
    assert "nothing is held back under it: drop the row" in msg


# --- second simulation: FO4 inv_1 chain ---------------------------------------------------------------

# measured at tt_025C_1v80 (the effort report for tt_025C_1v80): inv_1 fits and the FO4 chain's delays
TP = {"rise": dict(tau=22.599 * ps, p_inv=20.33 / 22.599), "fall": dict(tau=16.157 * ps, p_inv=14.11 / 16.157)}
FO4 = {"rise": 116.92 * ps, "fall": 77.77 * ps}


def test_fo4_check_passes_on_the_measured_figures():
    chk = effort.fo4_check(FO4, TP)
    assert chk["rise"]["ok"] and chk["fall"]["ok"]
    assert chk["rise"]["predicted"] == near(110.726 * ps, rel=1e-4)
    assert chk["fall"]["predicted"] == near(78.738 * ps, rel=1e-4)


def test_fo4_check_fails_a_factor_of_two_in_tau():
    """tau doubled, a(inv_1) as measured (p_inv halved): tau (4 + p_inv) grows by 4 tau."""
    doubled = {e: dict(tau=2 * v["tau"], p_inv=v["p_inv"] / 2) for e, v in TP.items()}
    chk = effort.fo4_check(FO4, doubled)
    assert not chk["rise"]["ok"] and not chk["fall"]["ok"]
    halved = {e: dict(tau=v["tau"] / 2, p_inv=2 * v["p_inv"]) for e, v in TP.items()}
    chk = effort.fo4_check(FO4, halved)
    assert not chk["rise"]["ok"] and not chk["fall"]["ok"]


def test_fo4_check_fails_a_swapped_edge():
    chk = effort.fo4_check({"rise": FO4["fall"], "fall": FO4["rise"]}, TP)
    assert not chk["rise"]["ok"] and not chk["fall"]["ok"]


@pytest.mark.parametrize("ratio, ok", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fo4_check_at_its_bound(ratio, ok, edge):
    meas = TP[edge]["tau"] * (4 + TP[edge]["p_inv"]) / ratio
    chk = effort.fo4_check(dict(FO4, **{edge: meas}), TP)
    assert chk[edge]["ok"] is ok


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fo4_check_fails_a_factor_of_two_in_one_edges_tau(edge):
    """tau of one edge doubled, a(inv_1) as measured: that edge fails and the other still passes."""
    other = "fall" if edge == "rise" else "rise"
    tp = dict(TP, **{edge: dict(tau=2 * TP[edge]["tau"], p_inv=TP[edge]["p_inv"] / 2)})
    chk = effort.fo4_check(FO4, tp)
    assert chk[edge]["ok"] is False and chk[other]["ok"] is True


def test_fo4_edge_without_tau_is_not_compared_and_stands_pending():
    tp = dict(TP, fall=None, mean=None)
    chk = effort.fo4_check(FO4, tp)
    assert chk["fall"]["ok"] is None and chk["rise"]["ok"]
    inv = fits(30, 10)
    inv["fall"] = effort.fit(HS, bent(0.06), "bent")
    pend = effort.causes([], chk, inv)
    assert list(pend) == [f"brief:R3:{INV}/A"] and "FO4 second simulation, output fall" in pend[f"brief:R3:{INV}/A"][0]


# the FO4 chain's own stage input slews at tt_025C_1v80 (its RESULT line below), named by the input edge
FO4_SLEW_IN = {"rise": 114.713e-12, "fall": 62.941e-12}


def test_fanout_check_against_a_hand_calculation():
    """h = 4 between h = 3 and 6: rise 90.391 + (165.365 - 90.391) / 3 = 115.382 ps against 114.713 ps."""
    chk = effort.fanout_check(dict(FO4, slew_in=FO4_SLEW_IN), NOM["effort_slew"])
    assert chk["rise"]["chains"] == near(115.3823e-12, rel=1e-5) and chk["rise"]["error"] == near(0.005834, rel=1e-3)
    assert chk["fall"]["chains"] == near(63.4593e-12, rel=1e-5) and chk["fall"]["error"] == near(0.008234, rel=1e-3)
    assert chk["rise"]["ok"] and chk["fall"]["ok"] and (chk["rise"]["low"], chk["rise"]["high"]) == (3, 6)


def test_fanout_check_reads_only_the_neighbours_of_fo4():
    """Every h's slew differs; those at h = 1, 2, 4 and 8 moved leave the check alone, h = 3 or 6 moved do not."""
    base = effort.fanout_check(dict(FO4, slew_in=FO4_SLEW_IN), NOM["effort_slew"])
    for j, h in enumerate(HS):
        moved = {e: list(v) for e, v in NOM["effort_slew"].items()}
        moved["rise"][j] *= 1.5
        chk = effort.fanout_check(dict(FO4, slew_in=FO4_SLEW_IN), moved)
        assert (chk["rise"]["chains"] == base["rise"]["chains"]) == (h not in (3, 6)), h


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fanout_check_fails_a_factor_of_two_on_one_edge(edge):
    other = "fall" if edge == "rise" else "rise"
    slews = dict(NOM["effort_slew"], **{edge: [2 * x for x in NOM["effort_slew"][edge]]})
    chk = effort.fanout_check(dict(FO4, slew_in=FO4_SLEW_IN), slews)
    assert chk[edge]["ok"] is False and chk[other]["ok"] is True


def test_fanout_check_fails_swapped_edges():
    slews = {"rise": NOM["effort_slew"]["fall"], "fall": NOM["effort_slew"]["rise"]}
    chk = effort.fanout_check(dict(FO4, slew_in=FO4_SLEW_IN), slews)
    assert chk["rise"]["ok"] is False and chk["fall"]["ok"] is False


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("ratio, ok", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_fanout_check_at_its_bound(edge, ratio, ok):
    at4 = effort.fanout_check(dict(FO4, slew_in=FO4_SLEW_IN), NOM["effort_slew"])[edge]["chains"]
    chk = effort.fanout_check(dict(FO4, slew_in=dict(FO4_SLEW_IN, **{edge: at4 / ratio})), NOM["effort_slew"])
    assert chk[edge]["ok"] is ok


def test_fanout_check_refuses_a_slew_not_above_zero():
    with pytest.raises(YocinError, match="FO-h chains fall: .* must be positive"):
        effort.fanout_check(dict(FO4, slew_in=dict(FO4_SLEW_IN, fall=0.0)), NOM["effort_slew"])


FO4_LOG = ("RESULT block=fo4 d_rise=1.16921E-10 d_fall=7.77696E-11 s_in_rise=1.14713E-10 s_in_fall=6.2941E-11\n"
           "RESULT end\n")


def test_fo4_parse():
    r = effort.fo4_parse(FO4_LOG, "fo4")
    assert r["rise"] == 1.16921e-10 and r["fall"] == 7.77696e-11 and r["slew_in"]["fall"] == 6.2941e-11


# the reader's own failures (end line, repeats, keys, numbers, signs) are session.one_record's
# (test_session.py::test_one_record_garbled_fails); here the FO4 deck's own names
@pytest.mark.parametrize("garble, msg", [
    (lambda t: t.replace(" s_in_fall=6.2941E-11", ""), "lacks s_in_fall"),
    (lambda t: t.replace("d_fall=7.77696E-11", "d_fall=-7.7E-11"), "d_fall = -7.7000e-11 is not positive"),
    (lambda t: t.replace("block=fo4", "block=selfload"), "unknown or missing block 'selfload'"),
])
def test_fo4_parse_garbled_fails(garble, msg):
    with pytest.raises(YocinError, match=msg):
        effort.fo4_parse(garble(FO4_LOG), "fo4")


def fo4_deck():
    from yocin import kit as kitmod
    from yocin import ROOT
    kit = kitmod.load_kit()
    return effort.fo4_render(kitmod.corner("tt_025C_1v80"), TH, nominal_result(), kit.models,
                             ROOT / "netlists" / f"{INV}.spice", kit.supplies)


def test_fo4_deck_is_five_stages_of_fan_out_four():
    text = fo4_deck()
    xs = re.findall(r"^(X\S+) (.*) sky130_fd_sc_hd__inv_1$", text, re.M)
    assert len(xs) == 5 + 3 * 4 + 4
    # every stage output n1..n5 is the input of four inv_1 (the next stage and side copies)
    for k in range(1, 6):
        assert sum(f" n{k} " in f" {nets} " and not nets.split()[-1] == f"n{k}"
                   for _, nets in xs) >= 4, k
    assert text.count("CD") == 3 * 4 + 4


def test_fo4_chain_runs(tmp_path):
    """One real run (~4 s): the measured stage sees the chain's own edges, whose slews lie near the
    nominal job's FO4 slews (same stage, other loading of the stage before: within 10 %), and its rising
    output is the slower, as in the nominal job."""
    from yocin import ROOT
    nom = nominal_result()
    from yocin import kit as kitmod
    kit = kitmod.load_kit()
    deck = effort.fo4_render(kitmod.corner("tt_025C_1v80"), TH, nom, kit.models,
                             ROOT / "netlists" / f"{INV}.spice", kit.supplies, run_dir=tmp_path)
    r = effort.fo4_parse(session.run_ngspice(deck, tmp_path, "fo4chain", "fo4"), "fo4")
    for e in ("rise", "fall"):
        assert r["slew_in"][e] == near(nom[f"slew_nom_{e}"], rel=0.10), e
    assert r["rise"] > r["fall"] > 0


# --- the stack each input sits in ----------------------------------------------------------------------

SUPPLIES = {"VGND": "ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "power"}


def test_stacks_heights_positions_and_fingers(tmp_path):
    """A hand-made AOI21-like netlist: NMOS A (two parallel fingers) over B to ground, C alone; PMOS A and B
    in parallel under C. Fingers between the same nets are one step; positions count from the output."""
    nl = tmp_path / "x.spice"
    nl.write_text(".subckt x A B C VGND VNB VPB VPWR Y\n"
                  "X0 Y A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                  "X1 m A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                  "X2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                  "X3 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                  "X4 VPWR A q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                  "X5 q B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                  "X6 Y C q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    st = effort.stacks(nl, "x", "Y", SUPPLIES)
    assert st["A"] == {"n": {(2, 1)}, "p": {(2, 2)}}
    assert st["B"] == {"n": {(2, 2)}, "p": {(2, 2)}}
    assert st["C"] == {"n": {(1, 1)}, "p": {(2, 1)}}
    assert effort.stack_words(st["A"]) == "NMOS 2-high at 1, PMOS 2-high at 2"


def test_stacks_of_the_committed_netlists():
    """nand4_1: A next to the output, D next to ground; a221oi_2: the PMOS three-high, C1 next to Y."""
    n4 = effort.stacks(ROOT / "netlists" / "sky130_fd_sc_hd__nand4_1.spice", "sky130_fd_sc_hd__nand4_1", "Y", SUPPLIES)
    assert [n4[p]["n"] for p in "ABCD"] == [{(4, 1)}, {(4, 2)}, {(4, 3)}, {(4, 4)}]
    a2 = effort.stacks(ROOT / "netlists" / "sky130_fd_sc_hd__a221oi_2.spice", "sky130_fd_sc_hd__a221oi_2", "Y",
                       SUPPLIES)
    assert a2["C1"] == {"n": {(1, 1)}, "p": {(3, 1)}} and a2["A2"] == {"n": {(2, 2)}, "p": {(3, 3)}}


def test_stacks_without_a_path_fails(tmp_path):
    nl = tmp_path / "x.spice"
    nl.write_text(".subckt x A VGND VNB VPB VPWR Y\nX0 Y A m VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(YocinError, match="no transistor path from Y to a rail"):
        effort.stacks(nl, "x", "Y", SUPPLIES)


# --- the self-load second simulation in the effort command ----------------------------------------------

def test_selfload_check_without_its_row_fails():
    """The gate's own second simulation can't run without its effort row: an error, never a silent pass."""
    with pytest.raises(YocinError, match="self-load second simulation needs the effort row of "
                                         "sky130_fd_sc_hd__a221oi_2 A1"):
        effort.selfload_check("tt_025C_1v80", [dict(cell="sky130_fd_sc_hd__nand2_1", pin="A")],
                              {"rise": None, "fall": None, "mean": None}, nominal_result())


def test_selfload_edges_not_compared_stand_pending():
    """An edge without tau stands under inv_1's key; one whose row lacks g and p under the gate's own key;
    a compared edge holds nothing back."""
    c = lambda tau, ok: dict(tau=tau, g_ok=ok, why="why")  # noqa: E731
    pend = effort.causes([], {e: dict(ok=True) for e in effort.EDGES}, {},
                         {"rise": c(16e-12, True), "fall": c(None, None), "mean": c(12e-12, None)})
    assert pend[effort.inv_key()] == ["a221oi_2/A1 self-load second simulation, output fall (why)"]
    assert pend["brief:R3:sky130_fd_sc_hd__a221oi_2/A1"] == ["a221oi_2/A1 self-load second simulation, edge mean (why)"]
    assert len(pend) == 2


# --- the report ------------------------------------------------------------------------------------------

def report_rows(mux: bool = False):
    """inv_1 and nand2_1 A rows on straight lines, each edge its own, as effort.evaluate gives them; with mux,
    mux2i_1 S -> Y in both senses, the positive one through its inner inverter."""
    def row(cell, pin, lines, sense="negative_unate", path=None):
        d = {e: [(a + b * h) * ps for h in HS] for e, (a, b) in lines.items()}
        sw = effort.Sweep(pin, "Y", sense, {}, 0, tuple(HS), d, {e: [50 * ps] * len(HS) for e in d},
                          {e: NOM["effort_slew"]["fall" if e == "rise" else "rise"] for e in d})
        return dict(cell=cell, pin=pin, output="Y", sense=sense, state={}, states=1, c_in=2.2e-15,
                    sweep=sw, fits=sw.fits(cell), stack={"n": {(2, 1)}, "p": {(1, 1)}}, stages=path or (pin, "Y"))
    inv = row(INV, "A", {"rise": (20, 22), "fall": (14, 16)})
    nand = row("sky130_fd_sc_hd__nand2_1", "A", {"rise": (24, 22), "fall": (22, 20)})
    by_cell = {INV: [inv], "sky130_fd_sc_hd__nand2_1": [nand]}
    if mux:
        by_cell[MUX] = [row(MUX, "S", {"rise": (60, 30), "fall": (50, 20)}, "positive_unate", ("S", "a_283_205#", "Y")),
                        row(MUX, "S", {"rise": (30, 25), "fall": (28, 18)})]
    return effort.evaluate(by_cell)


def test_report_shows_both_edges_and_the_slew_at_each_h():
    inv_fits, tp, rows = report_rows()
    chk = effort.fo4_check(FO4, tp)
    fo4 = dict(FO4, slew_in={"rise": 114.71 * ps, "fall": 62.94 * ps})
    fan = effort.fanout_check(fo4, NOM["effort_slew"])
    text = effort.report("tt_025C_1v80", inv_fits, tp, rows, fo4, chk, {}, "a test", nominal=NOM, fan=fan)
    print(text)

    # check the input slews per edge and h, named by the input edge
    assert "| rise | 40.40 | 65.40 | 90.39 | 114.66 | 165.37 | 215.35 |" in text
    assert "| fall | 21.59 | 35.42 | 49.41 | 65.71 | 91.55 | 119.70 |" in text

    # check tau and p_inv of each edge: rise 22 ps, 20/22; fall 16 ps, 14/16
    assert "| output rise | 22.00 | 0.909 |" in text and "| output fall | 16.00 | 0.875 |" in text

    # check nand2_1 per edge against (n + 2)/3 and n: g 22/22, 20/16, 21/19 and p 24/22, 22/16, 23/19
    assert "| A | 1.000 | 1.250 | 1.105 | 1.333 | 1.091 | 1.375 | 1.211 | 2 |" in text
    assert "fall 62.94 ps against 65.71 ps (-4.22%)" in text
    assert "| fall | 63.46 | 62.94 | +0.83% | within bound |" in text
    assert "not written" not in text


def test_report_names_each_rows_sense_and_stages():
    """mux2i_1 S -> Y: a row per sense, each naming it; the positive one multi-stage through its inner node,
    with the sentence that says what its g and p are. Its g from its own sense's line: 30/22, 20/16."""
    inv_fits, tp, rows = report_rows(mux=True)
    fo4 = dict(FO4, slew_in={"rise": 114.71 * ps, "fall": 62.94 * ps})
    text = effort.report("tt_025C_1v80", inv_fits, tp, rows, fo4, effort.fo4_check(FO4, tp), {}, "a test")
    print(text)
    assert "| mux2i_1 | S -> Y | positive_unate | multi-stage, 2 via `a_283_205#` | none (of 1) | 2.200 | 1.364 | " \
           "1.250 |" in text
    assert "| mux2i_1 | S -> Y | negative_unate | 1 | none (of 1) | 2.200 | 1.136 | 1.125 |" in text
    assert "| nand2_1 | A -> Y | negative_unate | 1 |" in text
    assert "names the inner nodes of a multi-stage row, whose g and p fit the same line" in text
    assert "| mux2i_1 | S -> Y | positive_unate | rise | 60.00 | 30.000 |" in text

    # the nand2_1 comparison keeps its columns
    assert "| A | 1.000 | 1.250 | 1.105 | 1.333 | 1.091 | 1.375 | 1.211 | 2 |" in text


def test_missed_fit_of_a_non_unate_row_names_its_sense():
    inv_fits, tp, rows = report_rows(mux=True)
    (r,) = [r for r in rows if r["cell"] == MUX and r["sense"] == "positive_unate"]
    r["missing"] = {"fall": ("fall fit: residual 6.00% over 5%", effort.pending_key(r))}
    pend = effort.causes(rows, {e: dict(ok=True) for e in effort.EDGES}, inv_fits)
    assert pend == {f"brief:R3:{MUX}/S": ["mux2i_1/S -> Y positive_unate g_fall, p_fall (fall fit: residual 6.00% "
                                          "over 5%)"]}


# --- the stages from an input to an output ---------------------------------------------------------------

def subckt(tmp_path, name: str, ports: str, lines: list[str]):
    nl = tmp_path / f"{name}.spice"
    nl.write_text(f".subckt {name} {ports} VGND VNB VPB VPWR\n" + "\n".join(lines) + "\n.ends\n")
    return nl


def inv(n: int, a: str, y: str) -> list[str]:
    return [f"X{n} {y} {a} VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            f"X{n + 1} {y} {a} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"]


def nand2(n: int, a: str, b: str, y: str, mid: str) -> list[str]:
    return [f"X{n} {y} {a} {mid} VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            f"X{n + 1} {mid} {b} VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            f"X{n + 2} {y} {a} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
            f"X{n + 3} {y} {b} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"]


def test_stages_of_a_made_up_two_stage_and(tmp_path):
    """X = A & B as a nand2 into an inverter: neither input sits on X's paths, each reaches it through n in
    two stages, positive_unate only."""
    nl = subckt(tmp_path, "and2", "A B X", nand2(0, "A", "B", "n", "m") + inv(4, "n", "X"))
    assert set(effort.stacks(nl, "and2", "X", SUPPLIES)) == {"n"}
    st = effort.stages(nl, "and2", "X", ["A", "B"], SUPPLIES)
    assert st == {"A": {"positive_unate": ("A", "n", "X")}, "B": {"positive_unate": ("B", "n", "X")}}
    assert effort.stage_words(st["A"]["positive_unate"]) == "multi-stage, 2 via `n`"


@pytest.mark.parametrize("reverse", [False, True])
def test_stages_take_the_fewest_of_unequal_paths_in_either_order(tmp_path, reverse):
    """Y = !(A & q), q = A through two inverters: A reaches Y negative_unate in one stage and in three; the
    one is taken whichever order the netlist lists them in. No even path, so no positive_unate."""
    lines = nand2(0, "A", "q", "Y", "m") + inv(4, "A", "p") + inv(6, "p", "q")
    nl = subckt(tmp_path, "x", "A Y", lines[::-1] if reverse else lines)
    st = effort.stages(nl, "x", "Y", ["A"], SUPPLIES)
    assert st == {"A": {"negative_unate": ("A", "Y")}}
    assert effort.stage_words(st["A"]["negative_unate"]) == "1"


def test_stages_of_the_committed_netlists():
    """fa_1: every input reaches COUT through a_76_199# (two stages), SUM through a_995_47# (two, positive)
    and through a_76_199# then a_995_47# (three, negative). mux2i_1: A0 and A1 on Y's own paths; S on them
    too, negative_unate, and positive_unate through its inverter's output a_283_205#, which sits on Y's other
    two paths."""
    fa = ROOT / "netlists" / f"{FA}.spice"
    ins = ["A", "B", "CIN"]
    cout = effort.stages(fa, FA, "COUT", ins, SUPPLIES)
    s = effort.stages(fa, FA, "SUM", ins, SUPPLIES)
    for p in ins:
        assert cout[p] == {"positive_unate": (p, "a_76_199#", "COUT")}
        assert s[p] == {"positive_unate": (p, "a_995_47#", "SUM"),
                        "negative_unate": (p, "a_76_199#", "a_995_47#", "SUM")}
    assert set(effort.stacks(fa, FA, "COUT", SUPPLIES)) == {"a_76_199#"}
    mux = ROOT / "netlists" / f"{MUX}.spice"
    y = effort.stages(mux, MUX, "Y", ["A0", "A1", "S"], SUPPLIES)
    assert y == {"A0": {"negative_unate": ("A0", "Y")}, "A1": {"negative_unate": ("A1", "Y")},
                 "S": {"negative_unate": ("S", "Y"), "positive_unate": ("S", "a_283_205#", "Y")}}
    assert effort.stacks(mux, MUX, "Y", SUPPLIES)["a_283_205#"] == {"n": {(2, 2)}, "p": {(2, 2)}}


def test_stages_of_every_arc_of_the_six_cells_agree_with_its_sense():
    """Each arc of the cells file finds its path: one stage for the four single-gate cells and mux2i_1 but
    S positive_unate, two or three for fa_1."""
    names = [INV, "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand4_1", "sky130_fd_sc_hd__a221oi_2", MUX, FA]
    got = {}
    for name in names:
        cell = cells.get_cell(name)
        for a in cells.arcs(cell):
            path = effort.arc_stages(ROOT / "netlists" / f"{name}.spice", name,
                                     dict(pin=a.related_pin, output=a.output, sense=a.timing_sense), cell.inputs,
                                     SUPPLIES)
            got[(name, a.related_pin, a.output, a.timing_sense)] = len(path) - 1
    multi = {k: n for k, n in got.items() if n > 1}
    assert multi == {(MUX, "S", "Y", "positive_unate"): 2,
                     **{(FA, p, "COUT", "positive_unate"): 2 for p in ("A", "B", "CIN")},
                     **{(FA, p, "SUM", "positive_unate"): 2 for p in ("A", "B", "CIN")},
                     **{(FA, p, "SUM", "negative_unate"): 3 for p in ("A", "B", "CIN")}}
    assert len(got) == 1 + 2 + 4 + 5 + 4 + 9


def test_arc_stages_of_a_sense_the_netlist_cannot_give_fails():
    with pytest.raises(YocinError, match="no positive_unate path of stages from A to Y"):
        effort.arc_stages(ROOT / "netlists" / f"{INV}.spice", INV, dict(pin="A", output="Y", sense="positive_unate"),
                          ["A"], SUPPLIES)


def test_arc_stages_of_an_input_off_every_path_fails(tmp_path):
    nl = subckt(tmp_path, "x", "A B Y", inv(0, "A", "Y"))
    with pytest.raises(YocinError, match="no negative_unate path of stages from B to Y"):
        effort.arc_stages(nl, "x", dict(pin="B", output="Y", sense="negative_unate"), ["A", "B"], SUPPLIES)


@pytest.mark.parametrize("lines, cell, msg", [
    (inv(0, "A", "n") + ["X2 Y n VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                         "X3 Y q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"], "x",
     "no transistor path from q to a rail"),
    (inv(0, "A", "Y"), "other", "no transistor path from Y to a rail in .subckt other"),
])
def test_stages_of_a_garbled_netlist_fail(tmp_path, lines, cell, msg):
    """An inner node that no stage drives (q), or a subckt not in the file: an error, never a short path."""
    nl = subckt(tmp_path, "x", "A Y", lines)
    with pytest.raises(YocinError, match=re.escape(msg)):
        effort.stages(nl, cell, "Y", ["A"], SUPPLIES)


def test_stages_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(YocinError, match="no such netlist"):
        effort.stages(tmp_path / "none.spice", "x", "Y", ["A"], SUPPLIES)


def test_stage_words_of_a_path_without_a_stage_fail():
    with pytest.raises(YocinError, match="has no stage"):
        effort.stage_words(("Y",))


@pytest.mark.parametrize("slopes, pick", [((1e-11, 2e-11), 1), ((2e-11, 1e-11), 0)])
def test_paired_takes_the_slowest_state_per_output_edge(slopes, pick):
    """A rising_edge arc's states each time one output edge: its one sweep takes, per edge, the state of the
    larger slope, in both orders."""
    from types import SimpleNamespace
    hs = session.EFFORT_H
    pts = {}
    for k, b in enumerate(slopes):
        for edge in ("rise", "fall"):
            st = {"D": k, "E": int(edge == "rise")}
            pts[("CLK", "Q", "non_unate", 2 * k + (edge == "rise"))] = (st, {edge: {j: (3e-10 + b * h, 5e-11, 1e-10)
                                                                                  for j, h in enumerate(hs)}})
    out, picked_from = effort.paired(SimpleNamespace(name="ff"), pts)
    (key,) = out
    assert picked_from == {key: 4}
    state, both = out[key]
    print("paired:", key, state)
    assert key == ("CLK", "Q", "non_unate", -1)
    assert state == {"Q rise": f"D={pick} E=1", "Q fall": f"D={pick} E=0"}
    assert both["rise"][5][0] == pytest.approx(3e-10 + slopes[pick] * hs[5])


def test_paired_fixture_gives_one_clock_to_q_sweep():
    """The sdfxtp_1 fixture's effort sweep: one CLK -> Q sweep with both output edges."""
    from yocin import jobs, pincap
    from yocin.waveform import Edge
    b = jobs.basis("sky130_fd_sc_hd__sdfxtp_1", "tt_025C_1v80")
    steps = b.steps(nldm_points=2, cap_points=2)
    text = (DATA / "session_sdfxtp_1_2x2.txt").read_text()
    res, _ = session.parse(text, steps, b.cell.name)
    frac = {e: Edge(e, b.th, 1.8).frac for e in ("rise", "fall")}
    caps = pincap.build(b.cell, steps, res, frac, 1.8)
    sw = effort.sweeps(b.cell, steps, res, caps, nominal_result(), 1.8)
    assert [(s.pin, s.output, s.sense) for s in sw] == [("CLK", "Q", "non_unate")]
    assert set(sw[0].d) == {"rise", "fall"} and all(len(v) == len(session.EFFORT_H) for v in sw[0].d.values())
    assert sw[0].of == 8 and effort.arcs(b.cell.name, sw)[0]["states"] == 8


def test_clock_to_q_stages_take_the_shorter_sense():
    """sdfxtp_1's CLK -> Q is non_unate: its stages are the shorter of its two senses' paths on the netlist."""
    from yocin import kit as kitmod
    cell = "sky130_fd_sc_hd__sdfxtp_1"
    netlist = ROOT / "netlists" / f"{cell}.spice"
    supplies = kitmod.load_kit().supplies
    inputs = cells.get_cell(cell).inputs
    found = effort.stages(netlist, cell, "Q", inputs, supplies)["CLK"]
    path = effort.arc_stages(netlist, cell, dict(pin="CLK", output="Q", sense="non_unate"), inputs, supplies)
    print("CLK -> Q:", effort.stage_words(path), "of", {k: len(v) - 1 for k, v in found.items()})
    assert path == min(found.values(), key=len) and path[0] == "CLK" and path[-1] == "Q"
