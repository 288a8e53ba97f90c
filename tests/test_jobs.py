"""Jobs: their results, fingerprints and order."""

import json
import shutil

import pytest

from yocin import YocinError, folders, jobs, nominal, session

from common import INV, nominal_result

CORNER = "tt_025C_1v80"


def nom(**change):
    return nominal_result() | change


@pytest.fixture(scope="module")
def su():
    return jobs.setup(INV, CORNER, nominal=nom())


def test_paths_carry_job_and_corner():
    assert folders.result_path(CORNER, INV).parts[-3:] == ("characterize", CORNER, f"{INV}.json")
    assert folders.result_path(CORNER, INV, part="A").parts[-4:] == ("characterize", CORNER, INV, "A.json")
    assert folders.run_dir(CORNER, INV, part="line").parts[-4:] == ("characterize", CORNER, INV, "line")
    assert folders.result_path(CORNER, INV, "study-fo4").parts[-3] == "study-fo4"
    assert folders.run_dir(CORNER, INV, "benchmark").parts[-3:] == ("benchmark", CORNER, INV)
    assert folders.nominal_result_path(CORNER).parts[-2:] == ("nominal", f"{CORNER}.json")
    assert folders.nominal_run_dir(CORNER).parts[-2:] == ("nominal", CORNER)
    assert folders.fo4_run_dir(CORNER).parts[-3:] == ("effort", CORNER, "fo4chain")
    assert folders.selfload_run_dir(CORNER, INV, "A").parts[-3:] == ("effort", CORNER, f"selfload_{INV}_A")


def test_paths_follow_build_when_it_is_repointed(tmp_path, monkeypatch):
    """The benchmark and the tests point folders.BUILD elsewhere; every path must follow at call time."""
    def paths():
        return [folders.result_path(CORNER, INV), folders.run_dir(CORNER, INV, part="A"),
                folders.nominal_result_path(CORNER), folders.nominal_run_dir(CORNER), folders.fo4_run_dir(CORNER),
                folders.selfload_run_dir(CORNER, INV, "A")]

    assert all(p.is_relative_to(jobs.ROOT / "build") for p in paths())
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    moved = paths()
    print("repointed:", *(p.relative_to(tmp_path) for p in moved), sep="\n  ")
    assert all(p.is_relative_to(tmp_path) for p in moved)


def test_fingerprint_follows_deck_netlist_and_nominal(su, tmp_path):
    assert jobs.setup(INV, CORNER, nominal=nom()).fingerprint == su.fingerprint          # same inputs, same print
    assert jobs.setup(INV, CORNER, shape="fo4", job="study-fo4", nominal=nom()).fingerprint != su.fingerprint
    assert jobs.setup(INV, CORNER, nominal=nom(load_nom=9e-15)).fingerprint != su.fingerprint
    nl = tmp_path / "netlists"
    shutil.copytree(jobs.ROOT / "netlists", nl)
    before = jobs.setup(INV, CORNER, netlist_dir=nl, nominal=nom()).fingerprint
    p = nl / f"{INV}.spice"
    p.write_text(p.read_text().replace("l=0.15", "l=0.3", 1))             # one device changed, same path
    assert jobs.setup(INV, CORNER, netlist_dir=nl, nominal=nom()).fingerprint != before


def test_resume_takes_only_a_matching_result(su, tmp_path, monkeypatch):
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    rp = folders.result_path(CORNER, INV)
    rp.parent.mkdir(parents=True)
    ran = []

    def fake_run(deck, run_dir, steps, cell, progress=None, usage=None, levels=None):
        ran.append(cell)
        return {0: {}}, {"cmax": 1.0}

    monkeypatch.setattr(session, "run", fake_run)
    rp.write_text(json.dumps(dict(fingerprint=su.fingerprint, steps={}, nominal={"old": 1})))
    assert jobs.simulate(su, resume=True)["nominal"] == {"old": 1} and ran == []
    rp.write_text(json.dumps(dict(fingerprint="another deck", steps={}, nominal={"old": 1})))
    res = jobs.simulate(su, resume=True)
    assert res["nominal"]["cmax"] == 1.0 and res["nominal"]["load_nom"] == nom()["load_nom"] and ran == [INV]
    assert res["nominal_fingerprint"] == "f" * 64
    assert json.loads(rp.read_text())["fingerprint"] == su.fingerprint


def test_models_refuse_a_result_of_another_deck(su):
    with pytest.raises(YocinError, match="stored result is from another deck"):
        jobs.models_from(su, {"fingerprint": "another deck", "steps": {}, "nominal": {}})


def test_characterize_runs_the_nominal_job_first(tmp_path, monkeypatch):
    """No nominal result, or a stale one, makes characterize run the nominal job before any cell; a stored
    matching one is taken; the cell's deck holds its figures."""
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    order = []

    def fake_nominal(su):
        order.append("nominal")
        res = nom(fingerprint=su.fingerprint, load_nom=7.5e-15)
        folders.nominal_result_path(CORNER).parent.mkdir(parents=True, exist_ok=True)
        folders.nominal_result_path(CORNER).write_text(json.dumps(res))
        return res

    def fake_session(deck, run_dir, steps, cell, progress=None, usage=None, levels=None):
        order.append(cell)
        assert "set load_nom = 7.500000e-15" in deck
        return {s.id: {} for s in steps}, {"cmax": 1.0}

    monkeypatch.setattr(nominal, "run", fake_nominal)
    monkeypatch.setattr(session, "run", fake_session)
    jobs.characterize([INV], CORNER, tmp_path / "lib", jobs=1, simulate_only=True)
    run = f"{INV}/A"                       # inv_1: one pin, one group, one session
    assert order == ["nominal", run]
    jobs.characterize([INV], CORNER, tmp_path / "lib", jobs=1, simulate_only=True)
    assert order == ["nominal", run, run]                      # the stored result matches: not run again
    stored = json.loads(folders.nominal_result_path(CORNER).read_text())
    folders.nominal_result_path(CORNER).write_text(json.dumps(dict(stored, fingerprint="0" * 64)))
    jobs.characterize([INV], CORNER, tmp_path / "lib", jobs=1, simulate_only=True)
    assert order == ["nominal", run, run, "nominal", run]      # stale: run again first


def test_liberty_without_a_nominal_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    with pytest.raises(YocinError, match="no nominal result"):
        jobs.setup(INV, CORNER)
