"""Jobs: run and result paths carry job and corner; a result is taken only with a matching fingerprint
(second review of the plan, case 3: a resumed run must not take an old result as new)."""

import json
import shutil

import pytest

from yocin import YocinError, jobs, session

from common import INV

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def su():
    return jobs.setup(INV, CORNER)


def test_paths_carry_job_and_corner():
    assert jobs.result_path(CORNER, INV).parts[-3:] == ("characterize", CORNER, f"{INV}.json")
    assert jobs.result_path(CORNER, INV, "study-fo4").parts[-3] == "study-fo4"
    assert jobs.run_dir(CORNER, INV, "benchmark").parts[-3:] == ("benchmark", CORNER, INV)


def test_fingerprint_follows_deck_and_netlist(su, tmp_path):
    assert jobs.setup(INV, CORNER).fingerprint == su.fingerprint          # same inputs, same print
    assert jobs.setup(INV, CORNER, shape="fo4", job="study-fo4").fingerprint != su.fingerprint
    nl = tmp_path / "netlists"
    shutil.copytree(jobs.ROOT / "netlists", nl)
    before = jobs.setup(INV, CORNER, netlist_dir=nl).fingerprint
    p = nl / f"{INV}.spice"
    p.write_text(p.read_text().replace("l=0.15", "l=0.3", 1))             # one device changed, same path
    assert jobs.setup(INV, CORNER, netlist_dir=nl).fingerprint != before


def test_resume_takes_only_a_matching_result(su, tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    rp = jobs.result_path(CORNER, INV)
    rp.parent.mkdir(parents=True)
    ran = []

    def fake_run(deck, run_dir, steps, cell, progress=None):
        ran.append(cell)
        return {0: {}}, {"slew_nom_rise": 1.0}

    monkeypatch.setattr(session, "run", fake_run)
    rp.write_text(json.dumps(dict(fingerprint=su.fingerprint, steps={}, nominal={"old": 1})))
    assert jobs.simulate(su, resume=True)["nominal"] == {"old": 1} and ran == []
    rp.write_text(json.dumps(dict(fingerprint="another deck", steps={}, nominal={"old": 1})))
    assert jobs.simulate(su, resume=True)["nominal"] == {"slew_nom_rise": 1.0} and ran == [INV]
    assert json.loads(rp.read_text())["fingerprint"] == su.fingerprint


def test_models_refuse_a_result_of_another_deck(su):
    with pytest.raises(YocinError, match="stored result is from another deck"):
        jobs.models_from(su, {"fingerprint": "another deck", "steps": {}, "nominal": {}})
