"""Session: the RESULT log parser on a real inv_1 log and its garbled variants, and one real ngspice run
(architecture 5.4)."""

import re
from pathlib import Path

import numpy as np
import pytest

from yocin import ROOT, YocinError, cells, kit, pincap, session
from yocin.waveform import Edge, Thresholds

from common import near, DATA, LOG, INV




VDD = 1.8
TH = Thresholds(20, 80, 20, 80, 50, 50, 50, 50)   # the kit header's (tt_025C_1v80)
MAX_TR = 1.5e-9


def steps_2x2():
    return session.build_steps(cells.get_cell(INV), TH, VDD, MAX_TR, nldm_points=2, cap_points=2)


def parse(text):
    return session.parse(text, steps_2x2(), INV)


def line_of(text, prefix):
    """The one log line that starts with prefix."""
    found = [ln for ln in text.splitlines() if ln.startswith(prefix)]
    assert len(found) == 1, prefix
    return found[0]


def test_parse_real_log():
    by_id, nom = parse(LOG.read_text())
    assert sorted(by_id) == list(range(27))
    assert nom["slew_nom_rise"] == 1.14659e-10 and nom["slew_nom_fall"] == 6.5711e-11
    assert nom["load_nom"] == 8.75768e-15 and nom["cmax"] == 1.41589e-13
    assert [x["cmax"] for x in nom["lines"]] == [3.53697e-13, 1.41589e-13]
    assert by_id[2]["cr"] == 8.71627e-15
    assert by_id[7] == dict(sl=1.14659e-10, ld=8.75768e-15, w_a=1.3822e-10, w_b=2.52878e-10, wh_a=1.3822e-10,
                            wh_b=2.52878e-10, q_sw=2.43991e-15, q_hold=2.27993e-15)
    assert by_id[26]["v_end"] == 1.79776


def drop(text, prefix):
    return text.replace(line_of(text, prefix) + "\n", "")


def sub(text, prefix, old, new):
    ln = line_of(text, prefix)
    assert old in ln
    return text.replace(ln, ln.replace(old, new))


def nom_without(text, key):
    return "\n".join(re.sub(rf" {key}=\S+", "", ln) if "block=nom" in ln else ln for ln in text.splitlines())


GARBLED = {
    "empty value": (lambda t: sub(t, "RESULT step=21 ", "v_end=4.75552E-09", "v_end="),
                    r"step 21 block 3 pin A edge rise .*: v_end = '' is not a number"),
    "non-numeric": (lambda t: sub(t, "RESULT step=7 ", "q_sw=2.43991E-15", "q_sw=2.4x"),
                    r"step 7 block 1 pin A edge rise .*: q_sw = '2.4x' is not a number"),
    "nan": (lambda t: sub(t, "RESULT step=18 ", "t_out=1.22044E-10", "t_out=nan"), r"step 18: t_out is nan"),
    "Error line": (lambda t: t.replace("RESULT step=19 ", "Error: measure  o_b  when(WHEN) : out of interval\n"
                                                        "RESULT step=19 "), r"ngspice: Error: measure  o_b"),
    "failed line": (lambda t: t.replace("RESULT step=19 ", " meas tran o_b when v(so_Y)=0.36 fall=1 failed!\n"
                                                         "RESULT step=19 "), r"ngspice: meas tran o_b .* failed!"),
    "missing step": (lambda t: drop(t, "RESULT step=12 "), r"step 12 block 1 pin A edge fall .*: no RESULT line"),
    "step twice": (lambda t: t.replace(line_of(t, "RESULT step=12 "), line_of(t, "RESULT step=12 ") + "\n"
                                       + line_of(t, "RESULT step=12 ")), r"step 12 printed twice"),
    "no end": (lambda t: drop(t, "RESULT end"), r"did not reach its end"),
    "end count": (lambda t: sub(t, "RESULT end", "steps=27", "steps=26"), r"garbled end line: RESULT end steps=26"),
    "field without =": (lambda t: sub(t, "RESULT step=26 ", "v_end=1.79776", "v_end 1.79776"),
                        r"unparsed RESULT field 'v_end'"),
    "no slew_nom_rise": (lambda t: nom_without(t, "slew_nom_rise"), r"announced no slew_nom_rise"),
    "no load_nom": (lambda t: nom_without(t, "load_nom"), r"announced no load_nom"),
    "no cmax": (lambda t: nom_without(t, "cmax"), r"announced no cmax"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_parse_garbled_fails(case):
    garble, message = GARBLED[case]
    text = garble(LOG.read_text())
    assert text != LOG.read_text()
    with pytest.raises(YocinError, match=f"^{INV}: .*{message}"):
        parse(text)


def test_parse_step_line_lacking_a_field_fails():
    """Each step's line carries every field its block prints; a short one is no result."""
    text = sub(LOG.read_text(), "RESULT step=7 ", " q_hold=2.27993E-15", "")
    with pytest.raises(YocinError, match=r"step 7 .*q_hold"):
        parse(text)


def test_parse_step_not_in_the_list_fails():
    """A RESULT line for a step the session does not have is not a result of this session."""
    text = LOG.read_text().replace("RESULT end", line_of(LOG.read_text(), "RESULT step=26 ").replace(
        "step=26", "step=27") + "\nRESULT end")
    with pytest.raises(YocinError, match=r"step 27"):
        parse(text)


def test_session_runs_inv_1(tmp_path):
    """One real ngspice session of inv_1: blocks 0 and 2 and the block-1 nominal steps (~12 s)."""
    k = kit.load_kit()
    h = k.header()
    corner = kit.corner("tt_025C_1v80")
    cell = cells.get_cell(INV)
    th = Thresholds.from_header(h)
    max_tr = h.default_max_transition * h.time_scale
    steps = session.build_steps(cell, th, corner.vdd, max_tr, nldm_points=2, cap_points=2)
    steps = [s for s in steps if s.block in (0, 2) or (s.block == 1 and s.kind == "nominal")]
    deck = session.render(cell, corner, steps, th, corner.vdd, max_tr, k.models, ROOT / "netlists", k.supplies)
    by_id, nom = session.run(deck, tmp_path / "run", steps, INV)
    log = (tmp_path / "run" / "session.log").read_text()
    assert f"RESULT end steps={len(steps)}" in log
    # rising FO4 output of inv_1 is slower than its falling one
    assert nom["slew_nom_rise"] > nom["slew_nom_fall"] > 0
    assert nom["cmax"] > 10 * session.TABLE_MIN_LOAD
    nominal = [s for s in steps if s.block == 1]
    assert sorted(s.edge for s in nominal) == ["fall", "rise"]
    for s in nominal:
        rec = by_id[s.id]
        assert rec["sl"] == near(nom[f"slew_nom_{s.edge}"], rel=1e-5)
        assert rec["ld"] == near(nom["load_nom"], rel=1e-5)
        c_sw, _, _ = pincap.step_caps(rec, s.edge, Edge(s.edge, th, corner.vdd).frac, corner.vdd, s.where())
        assert 1e-15 < c_sw < 4e-15, (s.edge, c_sw)


def test_session_pin_capacitance_against_hand_calculation():
    """The session's own measurement of inv_1 A (block 1, table step at 10 ps and the grid's largest
    load, from the real session in the fixture) against the hand calculation of its gate capacitance
    (oxide capacitance and overlap of the two devices, plus the extracted wiring on A; tests/handcalc.py).
    At 10 ps the output barely moves inside the window, so the charge is gate and wiring alone. Band 0.6
    to 1.05 of the hand figure, as in the held-out test: a factor of 2 either way falls outside, and a
    swapped edge (rise charge read on the fall step) has the wrong sign, which pincap refuses."""
    from handcalc import hand_gate_capacitance_ff
    hand = hand_gate_capacitance_ff(ROOT / "netlists" / f"{INV}.spice", "A")
    by_id, _ = parse(LOG.read_text())
    steps = steps_2x2()
    fast_heavy = [s for s in steps if s.block == 1 and s.kind == "table" and s.i == 0 and s.j == 1]
    assert {s.edge for s in fast_heavy} == {"rise", "fall"}
    for s in fast_heavy:
        rec = by_id[s.id]
        c_sw, c_hold, _ = pincap.step_caps(rec, s.edge, 0.6, VDD, s.where())
        for c in (c_sw * 1e15, c_hold * 1e15):
            assert 0.6 * hand < c < 1.05 * hand, (s.edge, c, hand)
        for factor in (0.5, 2.0):
            assert not 0.6 * hand < factor * c_sw * 1e15 < 1.05 * hand
        other = "fall" if s.edge == "rise" else "rise"
        with pytest.raises(YocinError, match="charge"):
            pincap.step_caps(rec, other, 0.6, VDD, s.where())


@pytest.mark.parametrize("share, fails", [(0.019, False), (0.021, True), (-0.021, True)])
def test_fo4_iterations_must_settle(share, fails):
    """The last FO4 iteration ran with receiver load cr; load_nom came out of it. Just inside and just
    past the 2 % bound (session.FO4_CONVERGED), on either side."""
    text = LOG.read_text()
    cr = 8.75768e-15 * (1 - share)
    text = sub(text, "RESULT step=2 ", "cr=8.71627E-15", f"cr={cr:.6E}")
    if fails:
        with pytest.raises(YocinError, match="block 0 did not settle"):
            parse(text)
    else:
        parse(text)
