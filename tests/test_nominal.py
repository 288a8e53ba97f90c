"""The nominal job."""

import json
import re

import pytest

from yocin import YocinError, folders, jobs, nominal, waveform

from common import FANOUT_LOG, INV, NOMINAL_LOG, nominal_result

CORNER = "tt_025C_1v80"


def test_parse_real_log():
    r = nominal.parse(NOMINAL_LOG.read_text(), "fixture")
    assert (r["slew_nom_rise"], r["slew_nom_fall"], r["load_nom"]) == (1.14659e-10, 6.5712e-11, 8.75776e-15)
    assert [it["cr"] for it in r["iterations"]] == [1e-18, 9.82337e-15, 8.71635e-15]
    # the FO4 inv_1 stage rises slower than it falls; its shape samples rise in time
    assert r["slew_nom_rise"] > r["slew_nom_fall"] > 0
    assert [r[f"sr{p}"] for p in waveform.SHAPE_PCTS] == sorted(r[f"sr{p}"] for p in waveform.SHAPE_PCTS)
    # slew_nom is the last iteration's 20-80 % time, as the deck defines it
    last = r["iterations"][-1]
    assert r["slew_nom_rise"] == pytest.approx(last["r_hi"] - last["r_lo"], rel=1e-4)


def line(text, prefix):
    found = [ln for ln in text.splitlines() if ln.startswith(prefix)]
    assert len(found) == 1, prefix
    return found[0]


def sub(text, prefix, old, new):
    ln = line(text, prefix)
    assert re.search(old, ln)
    return text.replace(ln, re.sub(old, new, ln))


LAST = "RESULT block=0 iter=2 "
NOM = "RESULT block=nom "
GARBLED = {
    "failed measure": (lambda t: sub(t, LAST, r"q_r=\S+", "q_r="), r"iteration 2: q_r = '' is not a number"),
    "Error line": (lambda t: "Error: measure  r_lo  when(WHEN) : out of interval\n" + t, r"ngspice: Error"),
    "iteration missing": (lambda t: t.replace(line(t, "RESULT block=0 iter=1 ") + "\n", ""), r"iteration 1: no RESULT"),
    "iteration twice": (lambda t: t.replace(line(t, LAST), line(t, LAST) + "\n" + line(t, LAST)), r"iteration 2 printed twice"),
    "iteration unknown": (lambda t: sub(t, LAST, r"iter=2", "iter=3"), r"iteration '3' the job does not have"),
    "unknown key": (lambda t: sub(t, NOM, r"load_nom=", "x=1 load_nom="), r"unknown key x"),
    "missing key": (lambda t: sub(t, NOM, r" load_nom=\S+", ""), r"lacks load_nom"),
    "no figures": (lambda t: t.replace(line(t, NOM) + "\n", ""), r"no nominal figures"),
    "no end": (lambda t: t.replace("RESULT end\n", ""), r"did not reach its end"),
    "unknown block": (lambda t: sub(t, LAST, r"block=0", "block=1"), r"unknown or missing block '1'"),
    "load not positive": (lambda t: sub(t, NOM, r"load_nom=\S+", "load_nom=-8.75776E-15"), r"load_nom .* not positive"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_parse_garbled_fails(case):
    garble, message = GARBLED[case]
    text = garble(NOMINAL_LOG.read_text())
    assert text != NOMINAL_LOG.read_text()
    with pytest.raises(YocinError, match=f"^fixture: .*{message}"):
        nominal.parse(text, "fixture")


@pytest.mark.parametrize("share, fails", [(0.019, False), (0.021, True), (-0.019, False), (-0.021, True)])
def test_iterations_must_settle(share, fails):
    """The last iteration ran with receiver load cr; load_nom came out of it. Just inside and just past the
    2 % bound (nominal.FO4_CONVERGED), on either side."""
    cr = 8.75776e-15 * (1 - share)
    text = sub(NOMINAL_LOG.read_text(), LAST, r"cr=\S+", f"cr={cr:.6E}")
    if fails:
        with pytest.raises(YocinError, match="block 0 did not settle"):
            nominal.parse(text, "fixture")
    else:
        nominal.parse(text, "fixture")


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Results under tmp_path; nominal.run replaced by a counter (no ngspice)."""
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    ran = []

    def fake_run(su):
        ran.append(su.corner.name)
        return dict(corner=su.corner.name, fingerprint=su.fingerprint, new=True)

    monkeypatch.setattr(nominal, "run", fake_run)
    return ran


def store(res):
    p = folders.nominal_result_path(CORNER)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(res if isinstance(res, str) else json.dumps(res))


def test_a_matching_result_is_taken(build):
    fp = nominal.setup(CORNER).fingerprint
    store(dict(corner=CORNER, fingerprint=fp, old=True))
    assert nominal.obtain(CORNER, run_if_needed=True).get("old") and build == []
    assert nominal.obtain(CORNER, run_if_needed=False).get("old")


@pytest.mark.parametrize("what", ["missing", "other fingerprint", "other corner", "garbled"])
def test_a_result_that_does_not_match_runs_again_or_fails(build, what):
    fp = nominal.setup(CORNER).fingerprint
    if what == "other fingerprint":
        store(dict(corner=CORNER, fingerprint="0" * 64, old=True))
    elif what == "other corner":
        store(dict(corner="ss_100C_1v60", fingerprint=fp, old=True))
    elif what == "garbled":
        store('{"corner": "tt_025C_1v80", "fingerprint": ')
    with pytest.raises(YocinError, match="no nominal result of this deck"):
        nominal.obtain(CORNER, run_if_needed=False)
    assert build == []
    assert nominal.obtain(CORNER, run_if_needed=True).get("new") and build == [CORNER]


def test_fingerprint_follows_the_deck(build, monkeypatch):
    before = nominal.setup(CORNER).fingerprint
    monkeypatch.setattr(nominal, "FO4_ITERATIONS", 4)
    assert nominal.setup(CORNER).fingerprint != before


def test_a_cell_session_takes_no_nominal_result_of_another_corner():
    res = dict(nominal_result(), corner="ss_100C_1v60")
    with pytest.raises(YocinError, match="nominal result is of corner ss_100C_1v60"):
        jobs.setup(INV, CORNER, nominal=res)


# --- FO-h chains ----------------------------------------------------------------------------------------

FANOUT = "RESULT block=fanout h=8 "


def test_fanout_parse_real_log():
    chains = nominal.parse_fanout(FANOUT_LOG.read_text(), "fixture")
    assert sorted(chains) == list(nominal.FANOUT_H) == [1, 2, 3, 6, 8]
    assert chains[8]["rise_in"] == 2.15351e-10 and chains[1]["fall_in"] == 2.15857e-11

    # check the stage slews grow with the fanout, rise slower than fall
    for edge in ("rise", "fall"):
        slews = [chains[h][f"{edge}_in"] for h in nominal.FANOUT_H]
        assert slews == sorted(slews)
    assert all(c["rise_in"] > c["fall_in"] for c in chains.values())


def test_effort_slews_take_slew_nom_at_fo4_and_each_chain_elsewhere():
    r = nominal_result()
    chains = nominal.parse_fanout(FANOUT_LOG.read_text(), "fixture")
    slews = nominal.build_effort_slews(r, chains)
    assert [h for h in nominal.session.EFFORT_H if h not in nominal.FANOUT_H] == [nominal.FO4_H]
    for edge in ("rise", "fall"):
        for h, s in zip(nominal.session.EFFORT_H, slews[edge]):
            assert s == (r[f"slew_nom_{edge}"] if h == nominal.FO4_H else chains[h][f"{edge}_in"])

    # check the edges are not swapped: an input's rise is the slower at every h
    assert all(r > f for r, f in zip(slews["rise"], slews["fall"]))


GARBLED_FANOUT = {
    "middle stage does not switch": (
        lambda t: "Error: measure  fall_upper_3_8  when(WHEN) : out of interval\n" + t,
        r"FO-8 chain, fall edge: stage 3 did not switch"),
    "other ngspice error": (lambda t: "Error: no such vector tmax\n" + t, r"ngspice: Error"),
    "chain missing": (lambda t: t.replace(line(t, FANOUT) + "\n", ""), r"FO-8 chain: no RESULT line"),
    "chain twice": (lambda t: t.replace(line(t, FANOUT), line(t, FANOUT) + "\n" + line(t, FANOUT)),
                    r"FO-8 chain printed twice"),
    "chain unknown": (lambda t: sub(t, FANOUT, r"h=8", "h=4"), r"chain '4' the deck does not have"),
    "unknown key": (lambda t: sub(t, FANOUT, r"rise_in=", "x=1 rise_in="), r"unknown key x"),
    "missing key": (lambda t: sub(t, FANOUT, r" fall_out=\S+", ""), r"lacks fall_out"),
    "failed measure": (lambda t: sub(t, FANOUT, r"rise_in=\S+", "rise_in="), r"FO-8 chain: rise_in = '' is not"),
    "not positive": (lambda t: sub(t, FANOUT, r"fall_in=\S+", "fall_in=-1.19705E-10"), r"fall_in .* not positive"),
    "unknown block": (lambda t: sub(t, FANOUT, r"block=fanout", "block=0"), r"unknown or missing block '0'"),
    "no end": (lambda t: t.replace("RESULT end\n", ""), r"did not reach its end"),
}


@pytest.mark.parametrize("case", list(GARBLED_FANOUT))
def test_fanout_parse_garbled_fails(case):
    garble, message = GARBLED_FANOUT[case]
    text = garble(FANOUT_LOG.read_text())
    assert text != FANOUT_LOG.read_text()
    with pytest.raises(YocinError, match=f"^fixture: .*{message}"):
        nominal.parse_fanout(text, "fixture")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_fanout_stage_slews_must_agree(edge, share, fails):
    """Stage 3's slew against stage 2's, just inside and just past 1 % on either side, on each edge."""
    chains = nominal.parse_fanout(FANOUT_LOG.read_text(), "fixture")
    out = chains[8][f"{edge}_in"] * (1 + share)
    text = sub(FANOUT_LOG.read_text(), FANOUT, rf"{edge}_out=\S+", f"{edge}_out={out:.6E}")
    if fails:
        with pytest.raises(YocinError, match=f"FO-8 chain, {edge} edge: stage 2 slew .* not settled"):
            nominal.parse_fanout(text, "fixture")
    else:
        nominal.parse_fanout(text, "fixture")


def test_fanout_deck_holds_h_inputs_on_every_stage():
    su = nominal.setup(CORNER)
    deck = nominal.render_fanout(su.corner, su.th, nominal_result(), su.models, su.netlist, su.supplies)
    for h in nominal.FANOUT_H:
        for k in range(nominal.FANOUT_STAGES + 1):
            receivers = [ln for ln in deck.splitlines() if ln.startswith("X") and ln.split()[1] == f"c{h}_{k}"]
            assert len(receivers) == h, (h, k)

        # check each side copy carries h receivers' load, h x load_nom / 4
        caps = [float(ln.split()[3]) for ln in deck.splitlines() if ln.startswith(f"CD{h}_")]
        assert caps and caps == pytest.approx([h * 8.75776e-15 / 4] * len(caps), rel=1e-4)


def test_fanout_chain_whose_middle_stage_does_not_switch_fails(tmp_path, monkeypatch):
    """A real run of the FO-2 chain alone; the test's copy of the deck ties stage 3's input to ground."""
    nom = nominal_result()
    monkeypatch.setattr(nominal, "FANOUT_H", (2,))
    su = nominal.setup(CORNER)
    deck = nominal.render_fanout(su.corner, su.th, nom, su.models, su.netlist, su.supplies,
                                 run_dir=tmp_path)
    print("running the FO-2 chain as rendered")
    chains = nominal.parse_fanout(nominal.session.run_ngspice(deck, tmp_path, "good", "good"), "good")
    assert chains[2]["rise_in"] == pytest.approx(6.5403e-11, rel=0.01)

    # deliberate test bug: stage 3's input on ground, so it never switches
    stage = next(ln for ln in deck.splitlines() if ln.startswith("X2_3 "))
    broken = deck.replace(stage, stage.replace(" c2_2 ", " vgnd ", 1))
    assert broken != deck
    print("running the FO-2 chain with stage 3 held")
    text = nominal.session.run_ngspice(broken, tmp_path, "broken", "broken")
    with pytest.raises(YocinError, match=r"^broken: FO-2 chain, rise edge: stage 3 did not switch"):
        nominal.parse_fanout(text, "broken")


def test_fingerprint_follows_the_chains(build, monkeypatch):
    before = nominal.setup(CORNER).fingerprint
    monkeypatch.setattr(nominal, "FANOUT_STAGES", 6)
    assert nominal.setup(CORNER).fingerprint != before
