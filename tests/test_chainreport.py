"""Chain report: the study copy without ranges and each stage's error split."""

import re

import pytest

from yocin import ROOT, YocinError, chainreport, liberty, lookup
from yocin import chain as ch

from common import bilinear, near
from test_chain import made_up_lib

LIBDIR = ROOT / "lib" / "tt_025C_1v80"
A221 = "sky130_fd_sc_hd__a221oi_2"
NOMINAL = {"slew_rise_ps": 114.0, "slew_fall_ps": 66.0, "load_ff": 8.0}
CHARGE, SCALAR, TOP, OUT_LOAD = 2.0, 2.2, 2.8, 8.0     # fF on the inner nets, and the fixed load on out
MERGE_PS = 3.0                                        # the made-up max-analysis slew above the group's own


# --- the copy without ranges ---------------------------------------------------------------------------

def test_without_ranges_removes_the_range_lines_and_nothing_else():
    text = (LIBDIR / f"{A221}.lib").read_text()
    new = liberty.without_ranges(text)
    gone = [ln for ln in text.splitlines() if ln not in new.splitlines()]
    assert len(gone) == 2 * 5 and all(re.match(r"\s*(rise|fall)_capacitance_range \(", ln) for ln in gone)
    assert len(new.splitlines()) == len(text.splitlines()) - 10 and "rise_capacitance :" in new


def test_scalar_copy_holds_no_range(tmp_path):
    removed = chainreport.scalar_lib(LIBDIR, tmp_path)
    assert removed[f"{A221}.lib"] == 10 and removed["sky130_fd_sc_hd__inv_1.lib"] == 2
    assert not any("capacitance_range" in p.read_text() for p in tmp_path.glob("*.lib"))


def test_a_copy_that_still_holds_a_range_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "without_ranges", lambda text: text)
    with pytest.raises(YocinError, match=r"sky130_fd_sc_hd__a221oi_2.lib:\d+: the study copy without ranges still "
                                         r"holds rise_capacitance_range"):
        chainreport.scalar_lib(LIBDIR, tmp_path)


def test_an_empty_copy_fails(tmp_path):
    with pytest.raises(YocinError, match="no Liberty file in the study copy"):
        chainreport.check_no_range(tmp_path)


# --- the group a stage is timed by ---------------------------------------------------------------------

def test_stage_group_is_the_tied_states_when_group_or_the_default():
    lead = ch.load_chain(ch.TIED / "leading_a1_b1l_b2h.v")
    g, label = chainreport.stage_group(LIBDIR, lead.stages[0])
    assert label == "A2&!B1&B2&!C1" and g.when == label and g.related_pin == "A1"
    g, label = chainreport.stage_group(LIBDIR, lead.stages[1])
    assert label == "default" and g.when is None and g.related_pin == "C"
    g, label = chainreport.stage_group(LIBDIR, lead.stages[2])
    assert label == "default" and g.cell == "sky130_fd_sc_hd__inv_1"


# --- the split on made-up figures, against lookups by hand ----------------------------------------------

def _hand(g: lookup.TimingGroup, name: str, slew_ps: float, load_ff: float) -> float:
    t = g.table(name)
    return bilinear(t.slews, t.loads, t.values, slew_ps * 1e-12, load_ff * 1e-15) * 1e12


def made_up(c: ch.Chain, merge_ps: float = MERGE_PS, lib_dir=LIBDIR) -> tuple[dict, dict]:
    """ngspice, OpenSTA without ranges and OpenSTA as written for chain c: ngspice 50 ps a stage and 40 ps of
    slew; OpenSTA the stage's own tables at its carried slew and its load (the scalar, or the range top), its
    max-analysis output slew merge_ps above the table's."""
    after = {"stages": [], "loads": [], "paths": []}
    scalars = {"stages": [], "loads": []}
    for e in ("rise", "fall"):
        slew_sc = slew_max = NOMINAL[f"slew_{c.input_edge(e)}_ps"]
        for net in c.nets:
            ne = c.net_edge(net, e)
            inner = net not in (c.input, c.output)
            after["loads"].append({"net": net, "edge": ne, "case": e, "c_ff": CHARGE if inner else OUT_LOAD,
                                   "sta_max_ff": TOP if inner else OUT_LOAD})
            scalars["loads"].append({"net": net, "edge": ne, "case": e, "sta_max_ff": SCALAR if inner else OUT_LOAD})
        total_max = 0.0
        for s in c.stages:
            g, _ = chainreport.stage_group(lib_dir, s)
            out_edge = c.net_edge(s.out_net, e)
            load_sc = SCALAR if s.out_net != c.output else OUT_LOAD
            load_max = TOP if s.out_net != c.output else OUT_LOAD
            q = {"inst": s.inst, "input_edge": c.input_edge(e), "case": e,
                 "sta_max_delay_ps": _hand(g, f"cell_{out_edge}", slew_sc, load_sc),
                 "sta_max_slew_ps": _hand(g, f"{out_edge}_transition", slew_sc, load_sc)}
            r = {"inst": s.inst, "input_edge": c.input_edge(e), "case": e, "pin_edge": c.net_edge(s.in_net, e),
                 "out_edge": out_edge,
                 "ngspice_delay_ps": 50.0, "ngspice_slew_ps": 40.0,
                 "sta_max_delay_ps": _hand(g, f"cell_{out_edge}", slew_max, load_max),
                 "sta_max_slew_ps": _hand(g, f"{out_edge}_transition", slew_max, load_max) + merge_ps}
            scalars["stages"].append(q)
            after["stages"].append(r)
            slew_sc, slew_max = q["sta_max_slew_ps"], r["sta_max_slew_ps"]
            total_max += r["sta_max_delay_ps"]
        t = 50.0 * len(c.stages)
        after["paths"].append({"edge": c.input_edge(e), "case": e, "ngspice_ps": t, "sta_max_ps": total_max,
                               "max_err_pct": (total_max - t) / t * 100})
    return after, scalars


def test_split_parts_are_the_hand_lookups_and_add_up():
    c = ch.load_chain(ch.TIED / "leading_a1_b1l_b2h.v")
    after, scalars = made_up(c)
    rows = chainreport.split(c, after, scalars, NOMINAL, LIBDIR)
    assert len(rows) == 2 * len(c.stages)
    for e in ("rise", "fall"):
        slew_ng, slew_sc = NOMINAL[f"slew_{e}_ps"], NOMINAL[f"slew_{e}_ps"]
        for s in c.stages:
            (r,) = [x for x in rows if x["inst"] == s.inst and x["case"] == e]
            (q,) = [x for x in scalars["stages"] if x["inst"] == s.inst and x["case"] == e]
            g, _ = chainreport.stage_group(LIBDIR, s)
            charge = CHARGE if s.out_net != c.output else OUT_LOAD
            own = _hand(g, f"cell_{r['out_edge']}", slew_ng, charge)
            assert r["own_ps"] == near(own - 50.0, rel=1e-9)
            assert r["own_slew_err_pct"] == near((_hand(g, f"{r['out_edge']}_transition", slew_ng, charge) / 40 - 1)
                                                 * 100, rel=1e-9)
            assert r["slew_ps"] == near(_hand(g, f"cell_{r['out_edge']}", slew_sc, charge) - own, rel=1e-9)
            assert r["own_ps"] + r["slew_ps"] + r["load_ps"] + r["tops_ps"] == near(r["max_err_ps"], rel=1e-9)
            assert r["merge_ps"] == near(MERGE_PS, rel=1e-6)
            slew_ng, slew_sc = 40.0, q["sta_max_slew_ps"]
    # the range tops load the inner nets more than the scalars, so they slow the path
    paths = chainreport.path_split(rows, after)
    for p in paths:
        assert p["tops_ps"] > 0 and p["load_ps"] > 0
        assert p["own_pct"] + p["slew_pct"] + p["load_pct"] + p["tops_pct"] == near(p["max_err_pct"], rel=1e-9)


def test_split_of_an_untied_chain_takes_default_groups():
    c = ch.load_chain(ch.CHAINS / "first.v")
    after, scalars = made_up(c)
    rows = chainreport.split(c, after, scalars, NOMINAL, LIBDIR)
    assert {r["group"] for r in rows} == {"default"}


def test_split_of_a_clocked_chain_takes_the_rising_edge_group(tmp_path):
    """On the made-up sdfxtp_1: the clock stage is looked up in its rising_edge group at the clock's rising slew in
    both cases, Q's fall from the fall table, and the parts add up."""
    lib = made_up_lib(tmp_path / "lib")
    c = ch.load_chain(ch.CHAINS / "clocked.v")
    after, scalars = made_up(c, lib_dir=lib)
    rows = chainreport.split(c, after, scalars, NOMINAL, lib)
    g, label = chainreport.stage_group(lib, c.stages[0])
    assert label == "rising_edge" and g.timing_type == "rising_edge" and g.related_pin == "CLK"
    for e in ("rise", "fall"):
        (r,) = [x for x in rows if x["inst"] == "u1" and x["case"] == e]
        assert (r["group"], r["input_edge"], r["out_edge"]) == ("rising_edge", "rise", e)
        assert r["own_ps"] == near(_hand(g, f"cell_{e}", NOMINAL["slew_rise_ps"], CHARGE) - 50.0, rel=1e-9)
    for p in chainreport.path_split(rows, after):
        assert p["own_pct"] + p["slew_pct"] + p["load_pct"] + p["tops_pct"] == near(p["max_err_pct"], rel=1e-9)


def test_a_lookup_off_the_grid_fails_naming_chain_stage_and_value():
    c = ch.load_chain(ch.TIED / "leading_a1_b1l_b2h.v")
    after, scalars = made_up(c)
    slow = dict(NOMINAL, slew_rise_ps=5000.0)
    with pytest.raises(YocinError, match=r"chain leading_a1_b1l_b2h stage u1 \(a221oi_2 A1\), input rise: "
                                         r"input_net_transition 5e-09 s is outside"):
        chainreport.split(c, after, scalars, slow, LIBDIR)
    after["loads"] = [dict(r, c_ff=0.1) if r["net"] == "n1" else r for r in after["loads"]]
    with pytest.raises(YocinError, match=r"stage u1 .*: total_output_net_capacitance 1e-16 F is outside"):
        chainreport.split(c, after, scalars, NOMINAL, LIBDIR)


@pytest.mark.parametrize("delta", [0.02, -0.02])
def test_a_scalar_run_the_lookup_does_not_give_again_fails(delta):
    """0.02 ps off OpenSTA's own delay, either way, is past the lookup's agreement with it (0.01 ps); 0.005 ps is
    within it."""
    c = ch.load_chain(ch.TIED / "leading_a1_b1l_b2h.v")
    after, scalars = made_up(c)

    def moved(by: float) -> dict:
        return dict(scalars, stages=[dict(q, sta_max_delay_ps=q["sta_max_delay_ps"] + by)
                                     if (q["inst"], q["case"]) == ("u2", "fall") else q
                                     for q in scalars["stages"]])

    with pytest.raises(YocinError, match=r"stage u2 \(nand4_1 C\), input fall: the default group at OpenSTA's slew"):
        chainreport.split(c, after, moved(delta), NOMINAL, LIBDIR)
    chainreport.split(c, after, moved(delta / 4), NOMINAL, LIBDIR)


def test_a_path_whose_stages_do_not_add_up_fails():
    c = ch.load_chain(ch.CHAINS / "first.v")
    after, scalars = made_up(c)
    rows = chainreport.split(c, after, scalars, NOMINAL, LIBDIR)
    after["paths"] = [dict(p, sta_max_ps=p["sta_max_ps"] + 0.05) for p in after["paths"]]
    with pytest.raises(YocinError, match="case rise: the stages' errors add up to"):
        chainreport.path_split(rows, after)
