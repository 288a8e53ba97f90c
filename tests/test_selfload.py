"""The second simulation of logical effort on a gate (yocin.selfload): the check against the effort row, its
bounds, the not-compared edge, the deck's RESULT line, the rendered decks, and one real run."""

import re

import pytest

from yocin import ROOT, YocinError, selfload, session
from yocin.waveform import Thresholds

from common import near, nominal_result

TH = Thresholds(20, 80, 20, 80, 50, 50, 50, 50)     # the kit header's (tt_025C_1v80)
ps = 1e-12
LO, HI = selfload.FANOUTS
# inv_1 at tt_025C_1v80 (the effort report for tt_025C_1v80); the mean's slope is the edges' mean
TP = {"rise": dict(tau=22.599 * ps, p_inv=0.899), "fall": dict(tau=16.157 * ps, p_inv=0.873),
      "mean": dict(tau=19.378 * ps, p_inv=0.888)}
# a gate's lines d(n) = a + b n (ps) per output edge, as the self-loaded driver would show them
A = {"rise": 50.0, "fall": 52.0}
B = {"rise": 16.0, "fall": 12.0}


def sim_of(a=A, b=B):
    return {n: {"n": n, "rise": (a["rise"] + b["rise"] * n) * ps, "fall": (a["fall"] + b["fall"] * n) * ps,
                "s_out": {"rise": 60 * ps, "fall": 55 * ps}} for n in selfload.FANOUTS}


def row_of(tp=TP, a=A, b=B, **scale):
    """The effort row those lines give with tp's tau; scale={'g_rise': 0.5} scales one of its figures."""
    am, bm = (a["rise"] + a["fall"]) / 2, (b["rise"] + b["fall"]) / 2
    row = dict(cell="sky130_fd_sc_hd__nand2_1", pin="A", output="Y", sense="negative_unate", state={"B": 1},
               missing={})
    for e, aa, bb in (("rise", a["rise"], b["rise"]), ("fall", a["fall"], b["fall"]), ("mean", am, bm)):
        sfx = "" if e == "mean" else f"_{e}"
        if tp[e] is not None:
            row[f"g{sfx}"], row[f"p{sfx}"] = bb * ps / tp[e]["tau"], aa * ps / tp[e]["tau"]
    for k, f in scale.items():
        row[k] *= f
    return row


# --- the check ----------------------------------------------------------------------------------------

def test_matching_figures_pass():
    chk = selfload.check(sim_of(), row_of(), TP)
    for e in selfload.FITS:
        c = chk[e]
        assert c["g_ok"] is True and c["p_ok"] is True, e
        assert c["g2"] == near(c["g"], rel=1e-9) and c["p2"] == near(c["p"], rel=1e-9)
    assert chk["rise"]["slope"] == near(16 * ps) and chk["rise"]["intercept"] == near(50 * ps)
    assert chk["mean"]["d"] == {LO: near((A["rise"] + A["fall"] + (B["rise"] + B["fall"]) * LO) / 2 * ps),
                                HI: near((A["rise"] + A["fall"] + (B["rise"] + B["fall"]) * HI) / 2 * ps)}


@pytest.mark.parametrize("e", selfload.FITS)
def test_g_halved_fails_on_g_only(e):
    """The row's g halved, as a C_in taken as C(inv_1 A) for a gate of twice that input gives."""
    sfx = "" if e == "mean" else f"_{e}"
    c = selfload.check(sim_of(), row_of(**{f"g{sfx}": 0.5}), TP)[e]
    assert c["g_ok"] is False and c["g_err"] == near(1.0) and c["p_ok"] is True


@pytest.mark.parametrize("e", selfload.FITS)
def test_p_halved_fails_on_p_only(e):
    sfx = "" if e == "mean" else f"_{e}"
    c = selfload.check(sim_of(), row_of(**{f"p{sfx}": 0.5}), TP)[e]
    assert c["p_ok"] is False and c["p_err"] == near(1.0) and c["g_ok"] is True


def test_simulated_slope_halved_fails_on_g():
    c = selfload.check(sim_of(b={e: v / 2 for e, v in B.items()}), row_of(), TP)["rise"]
    assert c["g_ok"] is False and c["g_err"] == near(-0.5)


@pytest.mark.parametrize("k, bound", [("g", selfload.G_BOUND), ("p", selfload.P_BOUND)])
@pytest.mark.parametrize("share, ok", [(+1.0001, False), (+0.9999, True), (-0.9999, True), (-1.0001, False)])
def test_at_each_bound_both_signs(k, bound, share, ok):
    """g2/g - 1 (or p2/p - 1) = share x bound: the row's figure set so."""
    row = row_of()
    row[f"{k}_rise"] = row[f"{k}_rise"] / (1 + share * bound)
    c = selfload.check(sim_of(), row, TP)["rise"]
    assert c[f"{k}_err"] == near(share * bound, rel=1e-9)
    assert c[f"{k}_ok"] is ok
    assert c["p_ok" if k == "g" else "g_ok"] is True


def test_edge_without_tau_is_not_compared_never_passed():
    tp = dict(TP, fall=None)
    chk = selfload.check(sim_of(), row_of(tp), tp)
    c = chk["fall"]
    assert c["g_ok"] is None and c["p_ok"] is None and c["g2"] is None and c["p2"] is None
    assert "no tau_fall" in c["why"]
    assert chk["rise"]["g_ok"] is True and chk["mean"]["g_ok"] is True
    lines = "\n".join(selfload.report_lines(chk, row_of(tp)))
    assert "| fall |" in lines and "not compared: no tau_fall" in lines


def test_edge_without_the_rows_figure_is_not_compared():
    row = row_of()
    del row["g_fall"], row["p_fall"]
    row["missing"] = {"fall": ("fall fit: residual 6.00% over 5%", "brief:R3:x/A")}
    c = selfload.check(sim_of(), row, TP)["fall"]
    assert c["g_ok"] is None and c["p_ok"] is None and "residual 6.00% over 5%" in c["why"]


def test_check_needs_both_fan_outs():
    sim = sim_of()
    del sim[HI]
    with pytest.raises(YocinError, match="not \\[2, 6\\]"):
        selfload.check(sim, row_of(), TP)
    sim = sim_of()
    sim[HI]["n"] = 4
    with pytest.raises(YocinError, match="filed under n=6 printed n=4"):
        selfload.check(sim, row_of(), TP)


def test_report_states_set_up_bounds_and_verdicts():
    row = row_of(g_rise=0.5)
    text = "\n".join(selfload.report_lines(selfload.check(sim_of(), row, TP), row))
    assert text.startswith("## Second simulation: nand2_1 A driving n copies of its own A")
    assert "B=1" in text and "15%" in text and "30%" in text
    assert "OUTSIDE 15%" in text and "within 30%" in text


# --- the RESULT line ----------------------------------------------------------------------------------

LOG = ("RESULT block=selfload n=2 d_rise=8.3128E-11 d_fall=7.4632E-11 s_out_rise=6.2325E-11 "
       "s_out_fall=5.71656E-11\nRESULT end\n")


def test_parse():
    r = selfload.parse(LOG, "t")
    assert r == {"n": 2, "rise": 8.3128e-11, "fall": 7.4632e-11, "s_out": {"rise": 6.2325e-11, "fall": 5.71656e-11}}


# the reader's own failures (end line, repeats, keys, numbers, signs) are session.one_record's
# (test_session.py::test_one_record_garbled_fails); here the self-load deck's own names and checks
@pytest.mark.parametrize("garble, msg", [
    (lambda t: t.replace(" d_fall=7.4632E-11", ""), "lacks d_fall"),
    (lambda t: t.replace("d_rise=8.3128E-11", "d_rise=0"), "d_rise = 0.0000e\\+00 is not positive"),
    (lambda t: t.replace("n=2", "n=2.5"), "not a whole number"),
    (lambda t: t.replace("block=selfload", "block=fo4"), "unknown or missing block 'fo4'"),
    (lambda t: "Error: y at 1.04936 V at the stop, not settled at 1.8 V\n" + t, "not settled"),
])
def test_parse_garbled_fails(garble, msg):
    with pytest.raises(YocinError, match=msg):
        selfload.parse(garble(LOG), "t")


# --- the decks ----------------------------------------------------------------------------------------

A221 = "sky130_fd_sc_hd__a221oi_2"
A221_ROW = dict(cell=A221, pin="A1", output="Y", sense="negative_unate", state={"A2": 1, "B1": 0, "B2": 0, "C1": 0})


def deck(row, n, cell=None):
    from yocin import kit as kitmod
    kit = kitmod.load_kit()
    cell = cell or row["cell"]
    return selfload.render(kitmod.corner("tt_025C_1v80"), TH, nominal_result(), kit.models,
                           ROOT / "netlists" / f"{cell}.spice", kit.supplies, cell, row, n)


@pytest.mark.parametrize("n", selfload.FANOUTS)
def test_deck_holds_the_driver_and_n_receivers_only(n):
    text = deck(A221_ROW, n)
    xs = re.findall(rf"^(X\S+) (.*) {A221}$", text, re.M)
    assert [x for x, _ in xs] == ["XD", *(f"XR{m}" for m in range(1, n + 1))]
    # port order A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y: every receiver's A1 on y, its side inputs on the state
    for x, nets in xs:
        f = nets.split()
        assert f[:5] == ["a" if x == "XD" else "y", "s_a2", "s_b1", "s_b2", "s_c1"], x
        assert f[-1] == ("y" if x == "XD" else f"r{x[2:]}")
    assert re.findall(r"^CR(\d+) r\1 0 8.7578e-15$", text, re.M) == [str(m) for m in range(1, n + 1)]
    assert re.findall(r"^V(\S+) s_\S+ 0 (\S+)$", text, re.M) == [("A2", "1.8"), ("B1", "0"), ("B2", "0"), ("C1", "0")]
    # nothing idle: no switch, no element but supplies, sources, instances and loads
    elements = [ln.split()[0] for ln in text.split("\n.control\n")[0].splitlines() if ln and ln[0].isalpha()]
    assert {e[0] for e in elements} == {"V", "X", "C"} and len(elements) == 3 + 4 + (n + 1) + n
    assert f'echo "RESULT block=selfload n={n} d_rise=' in text
    # the output falls on the rising input (negative_unate)
    assert "meas tran out_r when v(y)=0.9 fall=1" in text and "let d_fall = out_r - in_r" in text


def test_deck_refuses_a_state_that_does_not_sensitise_and_other_fan_outs():
    with pytest.raises(YocinError, match="does not sensitise Y"):
        deck(dict(A221_ROW, state={"A2": 0, "B1": 0, "B2": 0, "C1": 0}), 2)
    with pytest.raises(YocinError, match="does not set exactly the other inputs"):
        deck(dict(A221_ROW, state={"A2": 1}), 2)
    with pytest.raises(YocinError, match="against the row's positive_unate"):
        deck(dict(A221_ROW, sense="positive_unate"), 2)
    with pytest.raises(YocinError, match="fan-out 3 is none of"):
        deck(A221_ROW, 3)


# --- real runs ----------------------------------------------------------------------------------------

# nand2_1 A at tt_025C_1v80 (the effort report for tt_025C_1v80): the row's figures, fixed here
NAND_ROW = dict(cell="sky130_fd_sc_hd__nand2_1", pin="A", output="Y", sense="negative_unate", state={"B": 1},
                g_rise=0.987, p_rise=1.071, g_fall=1.262, p_fall=1.294, g=1.102, p=1.164, missing={})


def test_nand2_a_runs_and_agrees(tmp_path):
    """Both decks of nand2_1 A (~7 s): the self-loaded slope and intercept agree with the fixed row on both
    output edges and the edge mean."""
    sim = selfload.run("tt_025C_1v80", NAND_ROW["cell"], NAND_ROW, nominal_result(), rd=tmp_path)
    assert sorted(p.name for p in tmp_path.glob("*.sp")) == ["selfload_n2.sp", "selfload_n6.sp"]
    for n in selfload.FANOUTS:
        assert sim[n]["rise"] > 0 and sim[n]["fall"] > 0
        assert sim[HI]["rise"] > sim[LO]["rise"] and sim[HI]["fall"] > sim[LO]["fall"]
    chk = selfload.check(sim, NAND_ROW, TP)
    for e in selfload.FITS:
        print(f"{e}: g2 {chk[e]['g2']:.3f} against {chk[e]['g']:.3f}, p2 {chk[e]['p2']:.3f} against {chk[e]['p']:.3f}")
        assert chk[e]["g_ok"] and chk[e]["p_ok"], e


def test_deck_drives_each_fan_out_at_its_effort_slew():
    """n = 2 and n = 6 take the sweep's input at h = 2 and h = 6, each edge its own."""
    nom = nominal_result()
    for n in selfload.FANOUTS:
        text = deck(NAND_ROW, n)
        j = session.EFFORT_H.index(n)
        ramp_rise = nom["effort_slew"]["rise"][j] / 0.6
        ramp_fall = nom["effort_slew"]["fall"][j] / 0.6
        assert f"let trr = {ramp_rise:.4e}" in text and f"let trf = {ramp_fall:.4e}" in text, n


def test_unsettled_output_fails(tmp_path, monkeypatch):
    """The deck's own settle check: a falling input 30 ps after the rise's end finds y and the receivers
    still moving; the run fails (~3 s)."""
    monkeypatch.setattr(selfload, "SETTLE", 30e-12)
    text = deck(NAND_ROW, LO)
    with pytest.raises(YocinError, match="not settled"):
        selfload.parse(session.run_ngspice(text, tmp_path, "selfload_n2", "t"), "t")
