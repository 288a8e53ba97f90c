"""The corner's nominal job."""

import json
import re

import pytest

from yocin import YocinError, folders, jobs, nominal, waveform

from common import NOMINAL_LOG, INV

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
    res = dict(nominal.parse(NOMINAL_LOG.read_text(), "fixture"), corner="ss_100C_1v60", fingerprint="f" * 64)
    with pytest.raises(YocinError, match="nominal result is of corner ss_100C_1v60"):
        jobs.setup(INV, CORNER, nominal=res)
