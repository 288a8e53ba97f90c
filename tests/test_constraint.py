"""Constraint search."""

import math
import re

import pytest

from yocin import YocinError, constraint, jobs, session

from common import near, nominal_result

SDF = "sky130_fd_sc_hd__sdfxtp_1"
CORNER = "tt_025C_1v80"
WHERE = "test"
# a made-up curve: clock-to-Q 10 % long at its threshold; none of these numbers is a measurement
CURVE = dict(at=0.3, shift=0, scale=1e-12, reference=3e-10, reverse=False, stored_wrong=False)


def deck(tmp_path, pin="D", curve=None, steps=constraint.STEPS, **points):
    """A pin's deck, rendered for a part of its search, and that part."""
    b = jobs.basis(SDF, CORNER)
    search = constraint.plan(b.cell, pin, **points)
    text = constraint.render(b.cell, b.corner, nominal_result(), b.th, b.corner.vdd, b.max_tr, b.kit.models,
                             session.ROOT / "netlists", b.kit.supplies, pin, run_dir=tmp_path, search=search,
                             curve=curve, steps=steps)
    return b.cell, search, text


def run_curve(tmp_path, pin="D", **curve):
    """A closed-form search at point (1,1), setup rising, and the ngspice output."""
    points = dict(points_i=[1]) if pin == "CLK" else dict(constraints=["setup"], edges=["rise"], points_i=[1],
                                                          points_j=[1])
    cell, search, text = deck(tmp_path, pin, dict(CURVE, **curve), **points)
    return cell, search, session.run_ngspice(text, tmp_path, f"curve-{pin}", WHERE)


def starts(text: str) -> tuple[float, float]:
    """The bracket's passing and failing ends as the first two search steps ran them."""
    x = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^SEARCH .* n=(-?\d+) x=(\S+)", text, re.M)}
    return x[-2], x[-1]


def good_text():
    """A whole clean RESULT listing of D's setup rise at (1,1)."""
    return ("RESULT block=cref pin=d state=0 q_edge=rise i=1 cq=3.7e-10 ok=1 want=0 q_pre=1e-6 q_end=1.8\n"
            "RESULT block=cref pin=d state=0 q_edge=fall i=1 cq=3.6e-10 ok=1 want=1 q_pre=1.8 q_end=1e-6\n"
            "RESULT block=c pin=d constraint=setup edge=rise state=0 i=1 j=1 value=1.3e-10 pass=1.3e-10 "
            "fail=1.27e-10 steps=8 cq_ref=3.7e-10\n"
            "RESULT end\n")


def one_point():
    b = jobs.basis(SDF, CORNER)
    return b.cell, constraint.plan(b.cell, "D", constraints=["setup"], edges=["rise"], points_i=[1], points_j=[1])


def test_grid_transitions_are_geometric_from_the_header():
    print("the grid's transitions from the header's smallest slew to default_max_transition")
    b = jobs.basis(SDF, CORNER)
    got = constraint.slews(b.th, b.max_tr)
    assert got == near([10e-12, math.sqrt(10e-12 * 1.5e-9), 1.5e-9])
    assert len(got) == constraint.POINTS


def test_pins_and_states_follow_the_cells_file():
    print("the searched pins and each pin's side states")
    b = jobs.basis(SDF, CORNER)
    assert constraint.pins(b.cell) == ["D", "SCD", "SCE", "CLK"]
    assert constraint.data_states(b.cell, "D") == [{"SCD": 0, "SCE": 0}]
    assert constraint.data_states(b.cell, "SCD") == [{"D": 0, "SCE": 1}]
    assert constraint.data_states(b.cell, "SCE") == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    assert constraint.pins(jobs.basis("sky130_fd_sc_hd__inv_1", CORNER).cell) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_bisection_stops_on_the_passing_side(tmp_path, reverse):
    print(f"closed-form curve, bracket {'reversed' if reverse else 'as the product orders it'}")
    cell, search, text = run_curve(tmp_path, reverse=reverse)
    x_pass, x_fail = starts(text)
    # the curve's threshold lies at share `at` of the bracket from its tight end
    relaxed, tight = (x_fail, x_pass) if reverse else (x_pass, x_fail)
    threshold = tight + CURVE["at"] * (relaxed - tight)
    point = constraint.parse(text, cell, search, WHERE)[("setup", "rise", 0, 1, 1)]
    width = abs(x_pass - x_fail)
    assert point["steps"] == constraint.STEPS
    assert (point["value"] - threshold) * (x_pass - x_fail) >= 0
    assert abs(point["value"] - threshold) <= width / 2 ** constraint.STEPS * 1.0001
    assert abs(point["pass"] - point["fail"]) == pytest.approx(width / 2 ** constraint.STEPS, rel=1e-4)


@pytest.mark.parametrize("at, end", [(1.02, "relaxed"), (-0.02, "tight")])
def test_a_bracket_that_does_not_hold_fails_naming_the_point(tmp_path, at, end):
    print(f"threshold just past the {end} end")
    cell, search, text = run_curve(tmp_path, at=at)
    with pytest.raises(YocinError, match=rf"setup_rising edge rise state 0 point \(1,1\).*{end} end"):
        constraint.parse(text, cell, search, WHERE)


def test_a_wrong_stored_level_fails_naming_both_levels(tmp_path):
    print("Q not at its stored level before the edge")
    cell, search, text = run_curve(tmp_path, stored_wrong=True)
    with pytest.raises(YocinError, match=r"D setup_rising edge rise state 0 point \(1,1\).*want 0, seen 1.8"):
        constraint.parse(text, cell, search, WHERE)


def test_the_pulse_search_runs_the_same_macro(tmp_path):
    print("closed-form curve through the clock's deck")
    cell, search, text = run_curve(tmp_path, pin="CLK")
    points = constraint.parse(text, cell, search, WHERE)
    assert set(points) == {("pulse", e, k, 1, 0) for e in ("rise", "fall") for k in (0, 1)}
    assert all(p["steps"] == constraint.STEPS for p in points.values())


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_sce_writes_the_larger_of_its_two_assignments(tmp_path, shift):
    print(f"SCE with the threshold {'later' if shift > 0 else 'earlier'} in its second assignment")
    cell, search, text = deck(tmp_path, "SCE", dict(CURVE, shift=shift), constraints=["setup"])
    points = constraint.parse(session.run_ngspice(text, tmp_path, "curve-SCE", WHERE), cell, search, WHERE)
    table = constraint.groups(cell, search, points, [1e-11, 1.2e-10, 1.5e-9])[0]["tables"]["rise"]
    first, second = points[("setup", "rise", 0, 1, 1)]["value"], points[("setup", "rise", 1, 1, 1)]["value"]
    assert first != second
    assert table[1][1] == max(first, second)


@pytest.mark.parametrize("order", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_groups_take_the_larger_state_in_both_orders(order):
    print(f"two states valued {order}")
    b = jobs.basis(SDF, CORNER)
    search = constraint.plan(b.cell, "SCE", constraints=["hold"])
    points = {key: dict(value=-1e-12) for key in search.points()}
    for k in (0, 1):
        points[("hold", "rise", k, 1, 2)]["value"] = order[k]
    groups = constraint.groups(b.cell, search, points, [1e-11, 1.2e-10, 1.5e-9])
    assert [g["timing_type"] for g in groups] == ["hold_rising"]
    assert groups[0]["tables"]["rise"][1][2] == max(order)
    assert groups[0]["tables"]["fall"][0][0] == -1e-12


def test_parse_reads_a_clean_listing():
    print("a clean listing")
    cell, search = one_point()
    point = constraint.parse(good_text(), cell, search, WHERE)[("setup", "rise", 0, 1, 1)]
    assert point == dict(value=1.3e-10, **{"pass": 1.3e-10}, fail=1.27e-10, steps=8, cq_ref=3.7e-10)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("RESULT block=c pin", "RESULT block=x pin"), "unknown or missing block"),
    (lambda t: re.sub(r"RESULT block=c .*\n", "", t), r"setup_rising edge rise state 0 point \(1,1\): no RESULT"),
    (lambda t: re.sub(r"(RESULT block=c .*\n)", r"\1\1", t), r"point \(1,1\): printed twice"),
    (lambda t: t.replace("value=1.3e-10", "value=nan1"), r"point \(1,1\): value = 'nan1' is not a number"),
    (lambda t: t.replace("steps=8", "steps=9"), r"point \(1,1\): 9 search steps, at most 8"),
    (lambda t: t.replace("value=1.3e-10", "value=1.2e-10"), r"point \(1,1\): the value is not the passing end"),
    (lambda t: t.replace(" cq_ref=3.7e-10", ""), r"point \(1,1\): RESULT line lacks cq_ref"),
    (lambda t: t.replace("steps=8", "steps 8"), r"unparsed RESULT field 'steps'.*i=1 j=1"),
    (lambda t: t.replace("cq=3.6e-10 ok=1 want=1 q_pre=1.8", "cq=-1 ok=0 want=1 q_pre=0.02"),
     r"reference run \(0, 'fall', 1\).*did not capture cleanly: Q's stored level want 1, seen 0.02 V"),
    (lambda t: re.sub(r"RESULT block=cref .*q_edge=fall.*\n", "", t), r"no reference line for \(0, 'fall', 1\)"),
    (lambda t: t.replace("RESULT end\n", ""), "did not reach its end"),
    (lambda t: t.replace("RESULT block=c pin", "Error: something\nRESULT block=c pin"), "ngspice: Error"),
])
def test_a_garbled_or_missing_record_fails(change, message):
    print(f"a listing that must fail: {message}")
    cell, search = one_point()
    with pytest.raises(YocinError, match=message):
        constraint.parse(change(good_text()), cell, search, WHERE)


def test_the_product_deck_holds_the_same_search(tmp_path):
    print("the search text of the product deck and the curve's deck")
    _, _, product = deck(tmp_path, constraints=["setup"], edges=["rise"], points_i=[1], points_j=[1])
    _, _, curve = deck(tmp_path, curve=CURVE, constraints=["setup"], edges=["rise"], points_i=[1], points_j=[1])
    tail = product[product.index("    * judge: Q at its stored level"):product.index('echo "RESULT end"')]
    assert tail in curve
    assert "while (n < 8) & (bad < 0.5)" in product


def test_real_bracket_at_the_middle_point(tmp_path):
    print("ngspice on the cell: D setup rise at (1,1), the bracket's two ends and no halving")
    cell, search, text = deck(tmp_path, steps=0, constraints=["setup"], edges=["rise"], points_i=[1], points_j=[1])
    out = session.run_ngspice(text, tmp_path, "constraint-D", WHERE)
    point = constraint.parse(out, cell, search, WHERE)[("setup", "rise", 0, 1, 1)]
    x_pass, x_fail = starts(out)
    assert point["steps"] == 0
    assert (point["pass"], point["fail"]) == (pytest.approx(x_pass, rel=1e-5), pytest.approx(x_fail, rel=1e-5))
    assert x_pass > 0 > x_fail
    assert 0.2e-9 < point["cq_ref"] < 0.6e-9


LINE = dict(cmax=1.40391e-13, tra=2.67257e-11, trb=10494.1, tda=2.3597e-11, tdb=7363.1, lines=[],
            exact=dict(cmax=1.40390504520787043e-13, tra=2.67256666666666413e-11, trb=1.04941166666666686e+04,
                       tda=2.35970000000000013e-11, tdb=7.36310000000000036e+03))


def fake_build(tmp_path, monkeypatch):
    """A build folder, the nominal result of the fixtures and made-up session records."""
    from yocin import folders, nominal
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    monkeypatch.setattr(nominal, "obtain", lambda corner, run_if_needed: nominal_result())

    def fake_run(deck, run_dir, steps, cell, progress=None, usage=None, levels=None):
        return {s.id: {"sl": 1e-10} for s in steps}, (LINE if any(s.kind == "line" for s in steps) else {})

    monkeypatch.setattr(session, "run", fake_run)


def test_a_failed_search_fails_its_cell(tmp_path, monkeypatch):
    print("the four searches join the pool beside the sessions; SCE's fails the cell")
    fake_build(tmp_path, monkeypatch)
    ran = []

    def fake_search(cj, resume, progress=None):
        ran.append(cj.part)
        if cj.pin == "SCE":
            raise YocinError(f"{cj.cell.name}/{cj.part}: the bracket does not hold")
        return dict(groups=[])

    monkeypatch.setattr(jobs, "search", fake_search)
    with pytest.raises(YocinError, match=r"sdfxtp_1/constraint-SCE: the bracket does not hold"):
        jobs.characterize([SDF], CORNER, tmp_path / "lib", jobs=2, simulate_only=True)
    assert sorted(ran) == ["constraint-CLK", "constraint-D", "constraint-SCD", "constraint-SCE"]


def test_stored_groups_must_be_there_and_current(tmp_path, monkeypatch):
    print("yocin liberty reads each pin's stored search: missing, stale, then current")
    from yocin import folders
    fake_build(tmp_path, monkeypatch)
    with pytest.raises(YocinError, match=r"sdfxtp_1/constraint-D at tt_025C_1v80: no stored constraint result"):
        jobs.stored_constraints(SDF, CORNER)
    groups = {}
    for pin in constraint.pins(jobs.basis(SDF, CORNER).cell):
        cj = jobs.search_setup(SDF, CORNER, pin)
        groups[pin] = [dict(pin=pin, timing_type="made up")]
        jobs.store(folders.result_path(CORNER, SDF, part=cj.part), dict(fingerprint=cj.fingerprint, groups=groups[pin]))
    assert jobs.stored_constraints(SDF, CORNER) == [g for pin in ("D", "SCD", "SCE", "CLK") for g in groups[pin]]
    jobs.store(folders.result_path(CORNER, SDF, part="constraint-SCD"), dict(fingerprint="0" * 64, groups=[]))
    with pytest.raises(YocinError, match=r"sdfxtp_1/constraint-SCD at tt_025C_1v80: stored constraint result is "
                                         r"from another deck"):
        jobs.stored_constraints(SDF, CORNER)
    assert jobs.stored_constraints("sky130_fd_sc_hd__inv_1", CORNER) == []
