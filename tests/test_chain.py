"""A3 chains: the chain files, the deck, its reader, the figures and real runs."""

import json
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from yocin import ROOT, YocinError, capmodel, cells, chainreport, kit, liberty, session, sta
from yocin import chain as ch

from common import bilinear

DATA = Path(__file__).parent / "data"
CORNER = "tt_025C_1v80"
LIBDIR = ROOT / "lib" / CORNER
A221 = "sky130_fd_sc_hd__a221oi_2"
MUX = "sky130_fd_sc_hd__mux2i_1"
NAMES = ["clocked", "first", "later", "mux_s_negative", "mux_s_positive"]      # the bench's chains, sta/chains/
SDF = "sky130_fd_sc_hd__sdfxtp_1"
TIED = ["a1_b1h_b2l", "a1_b1l_b2h", "a1_b1l_b2l", "c1_fastest", "c1_slowest",
        "leading_a1_b1h_b2l", "leading_a1_b1l_b2h", "leading_a1_b1l_b2l"]   # sta/tied/, by hand
UNITS = {"time_s": 1e-9, "cap_f": 1e-12}


def capture(name: str) -> str:
    """A captured OpenSTA output (tests/data/make_sta_capture.py) without the generator's "#" header lines."""
    path = DATA / f"sta_dcalc_{name}_{CORNER}.txt"
    return "".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("#"))


def chain(name: str = "first") -> ch.Chain:
    return ch.load_chain((ch.TIED if name in TIED else ch.CHAINS) / f"{name}.v")


def nominal() -> ch.Nominal:
    return ch.nominal_point(CORNER, ch.chain_cells(ch.load_chains()))


def u3_ties(c: ch.Chain) -> dict[str, int]:
    return dict(c.stages[-1].ties)


# ------------------------------------------------------------------------------------------ chains

def test_chains_are_the_files_of_sta_chains():
    chains = ch.load_chains()
    assert [c.name for c in chains] == NAMES
    for c in chains:
        assert c.path == ch.CHAINS / f"{c.name}.v" and c.source == f"sta/chains/{c.name}.v"
        assert c.about.startswith(f"Chain {c.name}: ")
        assert all(s.cell.split("__")[1] in c.about for s in c.stages)
        assert c.nets == ["in", "n1", "n2", "out"] and len(c.stages) == 3
    later = {c.name: c for c in chains}["later"]
    assert later.describe() == ("inv_1 -> nand4_1 (D; A high, B high, C high) -> "
                                "a221oi_2 (B1; A1 high, A2 low, B2 high, C1 low)")


def test_first_chain():
    c = chain()
    assert c.describe() == "inv_1 -> nand2_1 (A; B high) -> inv_1"
    assert [s.from_pin for s in c.stages] == ["u1/A", "u2/A", "u3/A"]
    assert [c.net_edge(n, "rise") for n in c.nets] == ["rise", "fall", "rise", "fall"]
    assert [c.net_edge(n, "fall") for n in c.nets] == ["fall", "rise", "fall", "rise"]


# mux2i_1 S -> Y is non_unate: each chain takes its stage's sense from its ties
MUX_SENSE = {"mux_s_negative": ({"A0": 0, "A1": 1}, True), "mux_s_positive": ({"A0": 1, "A1": 0}, False)}


@pytest.mark.parametrize("name", sorted(MUX_SENSE))
def test_mux_chain_takes_its_sense_from_its_ties(name):
    c = chain(name)
    ties, inverting = MUX_SENSE[name]
    u2 = c.stages[1]
    assert (u2.cell, u2.pin, dict(u2.ties), u2.inverting) == (MUX, "S", ties, inverting)
    assert cells.timing_sense(cells.get_cell(MUX), "S", "Y") == "non_unate"
    (state,) = [s for s in cells.sensitising_states(cells.get_cell(MUX), "S", "Y") if s.side == ties]
    assert state.sense == ("negative_unate" if inverting else "positive_unate")
    n2 = ["rise", "fall"] if inverting else ["fall", "rise"]
    assert [c.net_edge(n, "rise") for n in c.nets] == ["rise", "fall", n2[0], n2[1]]
    assert [c.net_edge(n, "fall") for n in c.nets] == ["fall", "rise", n2[1], n2[0]]


def test_mux_chains_tie_each_sensitising_state_of_s_once():
    states = cells.sensitising_states(cells.get_cell(MUX), "S", "Y")
    got = sorted(tuple(sorted(dict(chain(n).stages[1].ties).items())) for n in MUX_SENSE)
    assert got == sorted(tuple(sorted(s.side.items())) for s in states) and len(got) == 2
    assert {s.sense for s in states} == {"negative_unate", "positive_unate"}


def _mux_text(a0: str, a1: str) -> str:
    text = (ch.CHAINS / "mux_s_negative.v").read_text()
    assert ".A0(1'b0), .A1(1'b1)" in text
    return text.replace(".A0(1'b0), .A1(1'b1)", f".A0(1'b{a0}), .A1(1'b{a1})")


@pytest.mark.parametrize("a0, a1, inverting", [("0", "1", True), ("1", "0", False)])
def test_a_tie_of_each_sense_in_both_orders(a0, a1, inverting):
    """The same file tied A0 = 0, A1 = 1 and the other way round: the sense follows the ties, not the pin."""
    c = ch.parse_verilog(_mux_text(a0, a1), "sta/chains/mux_s_negative.v")
    assert [s.inverting for s in c.stages] == [True, inverting, True]


@pytest.mark.parametrize("level", ["0", "1"])
def test_a_tie_that_does_not_sensitise_s_fails_naming_it(tmp_path, level):
    """A0 = A1: Y is !A0 whatever S does. Loading the folder fails, naming the file, the instance and the ties."""
    (tmp_path / "mux_s_negative.v").write_text(_mux_text(level, level))
    with pytest.raises(YocinError, match=rf"mux_s_negative.v: instance u2 \({MUX}\): output Y does not follow S "
                                         rf"with \{{'A0': {level}, 'A1': {level}\}}: its ties do not sensitise"):
        ch.load_chains(tmp_path)


def test_every_chain_cell_is_in_signoffs_library():
    """signoff prepends the netlists of its [library] cells to a deck bench: every chain cell must be one."""
    lib = tomllib.loads((ROOT / "signoff" / "yocin.toml").read_text())["library"]["cells"]
    assert set(ch.chain_cells(ch.load_chains() + ch.load_chains(ch.TIED))) <= set(lib)


def test_a1_chains_tie_each_sensitising_state_of_a1_once():
    states = cells.sensitising_states(cells.get_cell(A221), "A1", "Y")
    want = sorted(tuple(sorted(s.side.items())) for s in states)
    got = sorted(tuple(sorted(u3_ties(c).items())) for c in ch.load_chains(ch.TIED) if c.name.startswith("a1_"))
    assert got == want and len(set(got)) == len(got) == 3
    assert [c.name for c in ch.load_chains(ch.TIED)] == TIED
    for c in ch.load_chains(ch.TIED):
        if c.name.startswith("a1_"):
            assert c.stages[-1].cell == A221 and c.stages[-1].pin == "A1"


def test_leading_chains_tie_each_sensitising_state_of_a1_once_ahead_of_nand4_1_c():
    states = cells.sensitising_states(cells.get_cell(A221), "A1", "Y")
    want = sorted(tuple(sorted(s.side.items())) for s in states)
    leading = [c for c in ch.load_chains(ch.TIED) if c.name.startswith("leading_a1_")]
    got = sorted(tuple(sorted(dict(c.stages[0].ties).items())) for c in leading)
    assert got == want and len(set(got)) == len(got) == 3
    for c in leading:
        assert [(s.cell, s.pin) for s in c.stages] == [(A221, "A1"), ("sky130_fd_sc_hd__nand4_1", "C"),
                                                        ("sky130_fd_sc_hd__inv_1", "A")]
        assert dict(c.stages[1].ties) == {"A": 1, "B": 1, "D": 1} and c.about.startswith(f"Tied chain {c.name}: ")


def _groups(text: str, head: str) -> list[str]:
    """The bodies of every `head {` group of a Liberty text, by brace matching."""
    out = []
    for m in re.finditer(re.escape(head) + r"\s*\{", text):
        depth, k = 1, m.end()
        while depth:
            k = min(x for x in (text.find("{", k), text.find("}", k)) if x >= 0)
            depth += 1 if text[k] == "{" else -1
            k += 1
        out.append(text[m.end():k - 1])
    return out


def _numbers(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


def _table(group: str, name: str) -> tuple[list[float], list[float], list[list[float]]]:
    (body,) = _groups(group, f'{name} ("yocin_9x8")')
    i1 = _numbers(re.search(r'index_1 \("([^"]*)"\)', body).group(1))
    i2 = _numbers(re.search(r'index_2 \("([^"]*)"\)', body).group(1))
    rows = [_numbers(r) for r in re.findall(r'"([^"]*)"', body[body.index("values"):])]
    assert len(rows) == len(i1) and all(len(r) == len(i2) for r in rows)
    return i1, i2, rows


def test_bilinear_off_grid_and_in_the_last_interval():
    i1, i2, rows = [1.0, 2.0, 4.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]
    assert bilinear(i1, i2, rows, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert bilinear(i1, i2, rows, 3.0, 20.0) == pytest.approx((5 + 11) / 2)
    assert bilinear(i1, i2, rows, 4.0, 12.5) == pytest.approx(7 + 4 * 0.25)


def _when_delays(pin: str) -> dict[tuple, dict[str, float]]:
    """Per `when` state of a221oi_2's arc from pin: cell_fall at slew_rise_ps and cell_rise at slew_fall_ps (the
    arc is negative_unate), load load_ff, the cap.json nominal point, from lib/<corner>."""
    text = (LIBDIR / f"{A221}.lib").read_text()
    (template,) = _groups(text, 'lu_table_template ("yocin_9x8")')
    assert re.search(r'variable_1 : "input_net_transition";\s*variable_2 : "total_output_net_capacitance";', template)
    nom = capmodel.load(LIBDIR / f"{A221}.cap.json")["nominal"]
    out = {}
    for g in _groups(text, "timing ()"):
        if f'related_pin : "{pin}";' not in g or "when :" not in g:
            continue
        assert 'timing_sense : "negative_unate";' in g
        when = re.search(r'when : "([^"]*)";', g).group(1)
        state = tuple(sorted((t.lstrip("!"), 0 if t.startswith("!") else 1) for t in when.split("&")))
        load_pf = nom["load_ff"] / 1e3
        out[state] = {"cell_fall": bilinear(*_table(g, "cell_fall"), nom["slew_rise_ps"] / 1e3, load_pf),
                      "cell_rise": bilinear(*_table(g, "cell_rise"), nom["slew_fall_ps"] / 1e3, load_pf)}
    # a `when` group per sensitising state, or the state stands in the file's head as left out (its model missed a
    # signoff gate; the signoff/pending row named there)
    cell = cells.get_cell(A221)
    states = {tuple(sorted(s.side.items())) for s in cells.sensitising_states(cell, pin, "Y")}
    assert set(out) <= states
    for st in states - set(out):
        when = liberty.when_text(cell, dict(st))
        assert f"left out: the state group {pin}-Y@{when} " in text, when
    return out


def _extreme(delays: dict, pick) -> tuple:
    """The state that pick (min or max) chooses on both cell_fall and cell_rise; each must be unique."""
    found = set()
    for table in ("cell_fall", "cell_rise"):
        best = pick(d[table] for d in delays.values())
        states = [s for s, d in delays.items() if d[table] == best]
        assert len(states) == 1, table
        found.add(states[0])
    assert len(found) == 1, f"cell_fall and cell_rise pick different states: {found}"
    return found.pop()


def test_c1_chains_tie_the_fastest_and_the_slowest_c1_state():
    delays = _when_delays("C1")
    assert len(delays) == 9                                  # C1's 9 states
    chains = {c.name: c for c in ch.load_chains(ch.TIED)}
    for name, pick in (("c1_fastest", min), ("c1_slowest", max)):
        c = chains[name]
        assert c.stages[-1].cell == A221 and c.stages[-1].pin == "C1"
        assert tuple(sorted(u3_ties(c).items())) == _extreme(delays, pick), name


def test_later_chain_ties_b1s_slowest_state():
    c = chain("later")
    assert c.stages[-1].pin == "B1"
    assert tuple(sorted(u3_ties(c).items())) == _extreme(_when_delays("B1"), max)


@pytest.mark.parametrize("old, new, msg", [
    (".B(1'b1)", ".B(n1)", "takes net n1 on 2 pins"),
    ("sky130_fd_sc_hd__nand2_1 u2", "sky130_fd_sc_hd__nand9_1 u2", "unknown cell"),
    ("wire n1, n2;", "wire n1, n2;\n  assign n2 = n1;", "unparsed statement"),
    (".Y(out)", ".Y(n3)", "net n3 is not declared"),
    ("wire n1, n2;", "wire N1, n2;", "net N1 is not a lowercase name"),
])
def test_chain_file_garbled(old, new, msg):
    text = (ch.CHAINS / "first.v").read_text()
    assert old in text
    with pytest.raises(YocinError, match=msg):
        ch.parse_verilog(text.replace(old, new, 1))


def test_ties_that_do_not_sensitise_fail_before_any_run_naming_file_and_instance(tmp_path):
    """a221oi_2 A1 with A2 low: Y never follows A1. Loading the folder, the first thing every command does, fails."""
    (tmp_path / "first.v").write_text((ch.CHAINS / "first.v").read_text())
    text = (ch.TIED / "a1_b1l_b2l.v").read_text().replace(".A2(1'b1)", ".A2(1'b0)")
    (tmp_path / "a1_b1l_b2l.v").write_text(text)
    with pytest.raises(YocinError, match=rf"{re.escape(str(tmp_path))}/a1_b1l_b2l.v: instance u3 "
                                         rf"\({A221}\): output Y does not follow A1 .* do not sensitise the path"):
        ch.load_chains(tmp_path)


def test_module_named_otherwise_than_its_file_fails(tmp_path):
    (tmp_path / "second.v").write_text((ch.CHAINS / "first.v").read_text())
    with pytest.raises(YocinError, match=r"second.v: module first; a chain's module is named as its file"):
        ch.load_chains(tmp_path)
    with pytest.raises(YocinError, match="no chain in"):
        ch.load_chains(tmp_path / "none")


def test_a_cell_missing_from_the_corner_is_named(tmp_path):
    for p in LIBDIR.glob("*.lib"):
        if "nand2_1" not in p.name:
            (tmp_path / p.name).write_text(p.read_text())
    with pytest.raises(YocinError, match="chain cell sky130_fd_sc_hd__nand2_1 is not in"):
        ch.liberty_files(ch.load_chains(), tmp_path)


# --------------------------------------------------------------------------------------------- deck

def test_committed_deck_is_a_fresh_rendering():
    assert ch.DECK.read_text() == ch.fresh_deck(), "render it again: yocin chain --write-deck"
    head = ch.DECK.read_text().splitlines()[:3]
    assert any("GENERATED by `yocin chain --write-deck`" in line for line in head)


def test_deck_holds_every_corner_every_chain_and_prints_every_name():
    text = ch.DECK.read_text()
    corners = ch.lib_corners()
    n = len(re.search(r"^compose nom_vdd values(.*)$", text, re.M).group(1).split())
    assert n == len(corners) >= 1
    chains = ch.load_chains()
    assert re.search(r"^foreach c (.*)$", text, re.M).group(1).split() == NAMES
    for c in chains:
        assert re.search(rf"^Vin_{c.name} {c.name}_in 0 ", text, re.M)
        assert re.search(rf"^Cload_{c.name} {c.name}_out 0 ", text, re.M)
        for s in c.stages:
            assert re.search(rf"^X{c.name}_{s.inst} .* {s.cell}$", text, re.M)
    names = ch.deck_names(chains)
    assert len(names) == len(set(names))
    for name in names:
        if name in ch.COMMON:
            assert f"print {name}" in text
        else:
            assert re.search(rf"^meas tran {name} ", text, re.M), name
    # every chain instance is measured: each receiver's charge and each stage's output crossing
    for c in chains:
        for s in c.stages:
            assert c.charge(s, "rise") in names and c.figure(s.out_net, "fall", "tout") in names


@pytest.mark.parametrize("name", sorted(MUX_SENSE))
def test_deck_edges_of_a_mux_chain_follow_its_ties(name):
    """n2 rises under a rising input where mux2i_1 is tied negative and falls where it is tied positive; every
    measure of n2 and out, and the receiver charge on n2, uses that edge."""
    text = ch.DECK.read_text()
    _, inverting = MUX_SENSE[name]
    for e in ch.EDGES:
        n2 = e if inverting else ch.other(e)
        out = ch.other(n2)
        assert f"* Chain {name}, input {e}: in {e}, n1 {ch.other(e)}, n2 {n2}, out {out}\n" in text
        for net, edge in (("n2", n2), ("out", out)):
            first, second = ("vsl", "vsu") if edge == "rise" else ("vsu", "vsl")
            for x, level in (("t1", first), ("t2", second), ("tout", "vth_out")):
                assert re.search(rf"^meas tran {name}_{net}_{e}_{x} when v\({name}_{net}\)=\$&{level}_{edge} {edge}=1 ",
                                 text, re.M), (net, e, x)
        assert (f"meas tran q_{name}_u3_a_{e} integ i(vq_{name}_u3_a) from=$&{name}_n2_{e}_t1 "
                f"to=$&{name}_n2_{e}_t2\n") in text


def test_deck_runs_one_step_past_its_last_measure():
    """Every `at=` is a window's end, or a clocked window's start before its end; tmeas_last is the latest end and
    the run stops tmax after it."""
    text = ch.DECK.read_text()
    ends = {"tend_rise", "tend_fall"} | {f"tend_clocked_{e}" for e in ch.EDGES if "Vdata_" in text}
    starts = {f"t0_clocked_{e}" for e in ch.EDGES if "Vdata_" in text}
    assert set(re.findall(r"\bat=\$&(\w+)", text)) == ends | starts
    assert "let tmeas_last = tend_fall\nif tend_rise > tmeas_last\n  let tmeas_last = tend_rise\nend" in text
    for end in ends - {"tend_rise", "tend_fall"}:
        assert f"if {end} > tmeas_last\n  let tmeas_last = {end}\nend" in text
    assert "let tstop = tmeas_last + tmax" in text
    assert re.findall(r"^tran .*$", text, re.M) == ["tran $&tmax $&tstop 0 $&tmax"]
    assert "$&t1_fall 0 $&tstop 0 ]" in text                                 # the input is defined to the stop


def test_render_takes_an_explicit_chain_list_and_nominal_list():
    c = chain("later")
    k, header = ch._kit()
    nom = replace(nominal(), slew_rise_ps=150.0, slew_fall_ps=150.0, load_ff=10.0)
    text = ch.render_deck([c], [nom], header, dict(k.supplies), ch.cell_ports(c.cells))
    assert re.search(r"^foreach c later$", text, re.M) and "first_" not in text
    assert "compose nom_slew_rise values (150e-12)" in text and "compose nom_load values (10e-15)" in text


def test_two_corners_at_one_vdd_and_temperature_are_refused():
    c = chain()
    nom = nominal()
    _, header = ch._kit()
    with pytest.raises(YocinError, match="share vdd"):
        ch.render_deck([c], [nom, replace(nom, corner="other")], header, {}, {})


def test_a_chain_twice_is_refused():
    c = chain()
    k, header = ch._kit()
    with pytest.raises(YocinError, match="named once each"):
        ch.render_deck([c, c], [nominal()], header, dict(k.supplies), ch.cell_ports(c.cells))
    with pytest.raises(YocinError, match="twice"):
        ch.deck_names([c, c])


# ------------------------------------------------------------------------------------------ run.log

def fake_figures(chains, load_ff=8.75776, q_scale=1.0):
    """Deck figures of a made-up clean run: 10 ps stage delays, 20 ps slews, 2 fF receivers; the run stops one
    1 ps step after its last measure at 9 ns."""
    nom = nominal()
    f = {"chain_vdd": 1.8, "chain_temp": 25.0, "chain_slew_rise": nom.slew_rise_ps * 1e-12,
         "chain_slew_fall": nom.slew_fall_ps * 1e-12, "chain_load": load_ff * 1e-15,
         "chain_tmax": 1e-12, "chain_tstop": 9.001e-9, "chain_tmeas_last": 9e-9}
    for c in chains:
        for e, t0 in (("rise", 1e-9), ("fall", 5e-9)):
            for k, net in enumerate(c.nets):
                ne = c.net_edge(net, e)
                slew = nom.slew_ps(c.input_edge(e)) * 1e-12 if k == 0 else 20e-12
                mid = t0 + k * 10e-12
                f[c.figure(net, e, "t1")], f[c.figure(net, e, "t2")] = mid - slew / 2, mid + slew / 2
                f[c.figure(net, e, "tin")] = f[c.figure(net, e, "tout")] = mid
                f[c.figure(net, e, "vend")] = 1.8 if ne == "rise" else 0.0
                f[c.figure(net, e, "vstart")] = 0.0 if ne == "rise" else 1.8
                for s in c.receivers(net):
                    f[c.charge(s, e)] = (1 if ne == "rise" else -1) * 2e-15 * 0.6 * 1.8 * q_scale
    names = ch.deck_names(chains)
    return {k: v for k, v in f.items() if k in names}


def log_of(figs: dict) -> str:
    return "\n".join(f"{k:<20}=  {v:.9e}" + (" from=  1e-9 to=  2e-9" if k.startswith("q_") else "")
                     for k, v in figs.items()) + "\n"


def test_run_log_reads_meas_and_print_lines():
    chains = ch.load_chains()
    figs = fake_figures(chains)
    got = ch.read_run_log("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" + log_of(figs),
                          ch.deck_names(chains))
    assert got == pytest.approx(figs, rel=1e-9)


@pytest.mark.parametrize("edit, msg", [
    (lambda t: t.replace("later_n2_fall_tout", "later_n2_fall_tcut"), "lacks figure later_n2_fall_tout"),
    (lambda t: t.replace("chain_tstop", "chain_tstep"), "lacks figure chain_tstop"),
    (lambda t: t + " meas tran first_n1_rise_t1 when v(first_n1)=1.44 fall=1 failed!\n", "failed"),
    (lambda t: t + "Error: measure  first_in_fall_vend  find(AT) : out of interval\n", "Error"),
    (lambda t: t + "chain_load = 1e-15\n", "chain_load printed twice"),
])
def test_run_log_failures(edit, msg):
    chains = ch.load_chains()
    with pytest.raises(YocinError, match=msg):
        ch.read_run_log(edit(log_of(fake_figures(chains))), ch.deck_names(chains))


def test_stop_one_step_past_the_last_measure_just_inside_and_just_past():
    """tstop - tmeas_last >= tmax, read from 7-digit prints: exactly one step passes; one step less a part in 100
    (10 fs, past the prints' rounding of 9 fs here) fails; a run ending at its last measure fails."""
    ok = {"chain_tmax": 1e-12, "chain_tmeas_last": 4.5e-9, "chain_tstop": 4.501e-9}
    assert ch.check_stop(ok) == pytest.approx(1.0)
    assert ch.check_stop(dict(ok, chain_tstop=4.502e-9)) == pytest.approx(2.0)
    for tstop in (4.50099e-9, 4.5e-9):
        with pytest.raises(YocinError, match="less than one maximum step"):
            ch.check_stop(dict(ok, chain_tstop=tstop))
    with pytest.raises(YocinError, match="no maximum step"):
        ch.check_stop(dict(ok, chain_tmax=0.0))
    with pytest.raises(KeyError):
        ch.check_stop({k: v for k, v in ok.items() if k != "chain_tmeas_last"})


def test_measured_definitions_and_sign():
    c = chain()
    _, header = ch._kit()
    figs = fake_figures(ch.load_chains())
    m = ch.measured(c, figs, header)
    assert m.delay_ps[("u2", "rise")] == pytest.approx(10.0)
    assert m.path_ps["fall"] == pytest.approx(30.0)
    assert m.slew_ps[("u3", "fall")] == pytest.approx(20.0)
    assert m.load_ff[("n1", "rise")] == pytest.approx(2.0)               # n1 falls as the input rises
    assert m.load_ff[("out", "rise")] == pytest.approx(8.75776)          # the fixed load alone
    bad = dict(figs, q_first_u2_a_rise=-figs["q_first_u2_a_rise"])        # n1 falls under a rising input
    with pytest.raises(YocinError, match="first: .* charge .* into the pin; a falling net draws charge out of it"):
        ch.measured(c, bad, header)
    bad = dict(figs, first_n2_fall_t1=figs["first_n2_fall_t2"] + 1e-12)
    with pytest.raises(YocinError, match="reversed window"):
        ch.measured(c, bad, header)
    ch.measured(c, dict(figs, first_out_rise_vend=0.017), header)
    with pytest.raises(YocinError, match="not within 1% of vdd"):
        ch.measured(c, dict(figs, first_out_rise_vend=0.05), header)         # out falls: must end near 0
    # another chain's figures are its own
    assert ch.measured(chain("later"), dict(figs, first_out_rise_vend=0.05), header).path_ps["rise"] == pytest.approx(30.0)


def test_a_stale_deck_fails():
    """A deck rendered for another nominal point (a stale generated deck) fails against cap.json."""
    c = chain()
    _, header = ch._kit()
    nom = nominal()
    chains = ch.load_chains()
    ch.check_point(ch.measured(c, fake_figures(chains), header), nom, 1.8, 25)
    with pytest.raises(YocinError, match="load_ff .* render benches/chain.sp again"):
        ch.check_point(ch.measured(c, fake_figures(chains, load_ff=8.8), header), nom)
    figs = fake_figures(chains)
    figs["chain_slew_fall"] *= 1.01
    with pytest.raises(YocinError, match="slew_fall_ps"):
        ch.check_point(ch.measured(c, figs, header), nom)
    with pytest.raises(YocinError, match="temperature"):
        ch.check_point(ch.measured(c, fake_figures(chains), header), nom, 1.8, 100)


# ------------------------------------------------------------------------------------------- OpenSTA

def _liberty_range(cell: str, pin: str, edge: str) -> tuple[float, float]:
    """rise/fall_capacitance_range of a pin, read straight from the committed Liberty (pF)."""
    text = (LIBDIR / f"{cell}.lib").read_text()
    block = text[text.index(f'pin ("{pin}")'):]
    m = re.search(rf"{edge}_capacitance_range \(([0-9.eE+-]+), ([0-9.eE+-]+)\)", block)
    return float(m.group(1)), float(m.group(2))


@pytest.mark.parametrize("name", ["first", "a1_b1l_b2l"])
def test_sta_load_is_the_receiver_range_of_the_net_edge(name):
    """STA's load per net, edge and analysis (the path report's Cap, equal to report_dcalc's
    total_output_net_capacitance) is the receiver's rise range on a rising net and its fall range on a falling one:
    the top in max analysis, the bottom in min; on out it is set_load. Each value also differs from the other edge's
    by more than the print resolution (all on the first chain), so a swapped edge would fail here."""
    c = chain(name)
    nom = nominal()
    v = ch.sta_view(c, sta.parse(capture(name)), UNITS, nom)
    apart = []
    for net in c.nets:
        for case in ch.EDGES:
            edge = c.net_edge(net, case)
            for a, idx in (("min", 0), ("max", 1)):
                got = v.load_ff[(a, net, case)] / 1e3                           # pF
                if net == c.output:
                    assert got == pytest.approx(nom.load_ff / 1e3, abs=1e-6)
                    continue
                (s,) = c.receivers(net)
                want = _liberty_range(s.cell, s.pin, edge)[idx]
                swapped = _liberty_range(s.cell, s.pin, ch.other(edge))[idx]
                assert got == pytest.approx(want, abs=6e-7), (net, edge, a)
                apart.append(abs(want - swapped) > 2e-6)
    # on the first chain every range differs from the other edge's; nand4_1 A's max-analysis tops lie within 1 aF
    assert all(apart) if name == "first" else sum(apart) >= len(apart) - 2


def test_stage_delay_and_slew_come_from_the_path_report():
    """a221oi_2 with `when` groups: report_dcalc prints four arc sets, and the path's delay and slew at u3/Y are
    what the chain takes, whichever set report_dcalc prints first."""
    c = chain("a1_b1l_b2l")
    rep = sta.parse(capture("a1_b1l_b2l"))
    v = ch.sta_view(c, rep, UNITS, nominal())
    firsts_differ = 0
    for a in ch.ANALYSES:
        for e in ch.EDGES:
            (pt,) = [p for p in rep.paths[(e, a)].points if p.pin == "u3/Y"]
            assert v.delay_ps[(a, "u3", e)] == pytest.approx(pt.delay * 1e3, abs=1e-9)
            assert v.slew_ps[(a, "u3", e)] == pytest.approx(pt.slew * 1e3, abs=1e-9)
            ie = c.net_edge("n2", e)
            firsts_differ += abs(rep.arcs[(a, "u3/A1", ie)][0].delay - pt.delay) > 1e-6
    assert firsts_differ >= 1


@pytest.mark.parametrize("name, old, new, msg", [
    ("first", "   0.002755    0.035313    0.048054    0.048054 v u1/Y",
     "   0.002700    0.035313    0.048054    0.048054 v u1/Y", "u1/Y load 0.0027, report_dcalc 0.002755"),
    ("a1_b1l_b2l", "|       total_output_net_capacitance = 0.008758", "|       total_output_net_capacitance = 0.008700",
     "u3/Y load 0.008758, report_dcalc 0.0087"),
])
def test_sta_loads_that_disagree_fail(name, old, new, msg):
    """The path report's load at a driver must be every report_dcalc arc set's: a doctored one fails."""
    text = capture(name)
    assert old in text
    k = text.rindex(old)                                             # the last arc set printed
    text = text[:k] + new + text[k + len(old):]
    if name == "a1_b1l_b2l":                                        # both tables of an arc set print the axis
        k = text.rindex(old)
        text = text[:k] + new + text[k + len(old):]
    with pytest.raises(YocinError, match=msg):
        ch.sta_view(chain(name), sta.parse(text), UNITS, nominal())


def test_a_stage_missing_from_the_path_fails():
    text = capture("first").replace(" v u1/Y (sky130_fd_sc_hd__inv_1)", " v u1/Z (sky130_fd_sc_hd__inv_1)", 1)
    with pytest.raises(YocinError, match="lacks u1/Y fall with its load"):
        ch.sta_view(chain(), sta.parse(text), UNITS, nominal())


def _s_group(when: str, table: str) -> tuple[list[float], list[float], list[list[float]]]:
    """One table of mux2i_1's S -> Y timing group with this `when`, from lib/<corner> (ns and pF)."""
    text = (LIBDIR / f"{MUX}.lib").read_text()
    found = [g for g in _groups(text, "timing ()") if 'related_pin : "S";' in g and f'when : "{when}";' in g]
    assert len(found) == 1, when
    return _table(found[0], table)


@pytest.mark.parametrize("name", sorted(MUX_SENSE))
def test_mux_stage_takes_the_tied_states_group(name):
    """report_dcalc prints S's arc sets of both senses; the path takes the tied state's `when` group: its delay at
    u2/Y is that group's table at the path's slew on S and load on Y, and not the other state's group's. The
    output slew is merged over the groups of both senses that end in Y's edge (largest in max analysis, smallest
    in min), what OpenSTA as installed does on a non_unate pin."""
    c = chain(name)
    ties, inverting = MUX_SENSE[name]
    cell = cells.get_cell(MUX)
    tied = liberty.when_text(cell, ties)
    (untied,) = [liberty.when_text(cell, s.side) for s in cells.sensitising_states(cell, "S", "Y") if s.side != ties]
    rep = sta.parse(capture(name))
    v = ch.sta_view(c, rep, UNITS, nominal())
    for a in ch.ANALYSES:
        for e in ch.EDGES:
            pts = {p.pin: p for p in rep.paths[(e, a)].points}
            s_edge, y_edge = c.net_edge("n1", e), c.net_edge("n2", e)
            assert pts["u2/Y"].edge == y_edge and (y_edge == s_edge) is not inverting
            printed = rep.arcs[(a, "u2/S", s_edge)]
            assert {x.out_edge for x in printed} == {"rise", "fall"}, "report_dcalc prints both senses"
            table = f"cell_{y_edge}"
            at = (pts["u1/Y"].slew, pts["u2/Y"].cap)
            want = bilinear(*_s_group(tied, table), *at)
            # the load prints to 1e-6 pF and the delay moves up to 16 ns/pF here: within 10 fs
            assert pts["u2/Y"].delay == pytest.approx(want, abs=1e-5), (a, e)
            assert abs(bilinear(*_s_group(untied, table), *at) / want - 1) > 0.01, (a, e)
            assert v.delay_ps[(a, "u2", e)] == pytest.approx(pts["u2/Y"].delay * 1e3, abs=1e-9)
            into = [x.slew for s in ch.EDGES for x in rep.arcs[(a, "u2/S", s)] if x.out_edge == y_edge]
            assert len(into) >= 2 and pts["u2/Y"].slew == pytest.approx((max if a == "max" else min)(into), abs=2e-6)


def _path_line(text: str, name: str, pin: str, edge: str, analysis: str) -> str:
    """The line of pin in the path report for one input edge and analysis."""
    block = text[text.index(f"chain: path {edge} {analysis}\n"):]
    block = block[:block.index("chain: ", 1)]
    (line,) = [ln for ln in block.splitlines() if f" {pin} (" in ln]
    return line


@pytest.mark.parametrize("name", sorted(MUX_SENSE))
def test_a_mux_path_through_the_other_sense_fails(name):
    """Doctored captures: u2/Y on the other edge, or its delay that of the other sense's arc set from the same S
    edge, fail, naming the stage."""
    c = chain(name)
    text = capture(name)
    line = _path_line(text, name, "u2/Y", "rise", "max")
    flipped = line.replace(" ^ u2/Y", " v u2/Y") if " ^ u2/Y" in line else line.replace(" v u2/Y", " ^ u2/Y")
    with pytest.raises(YocinError, match="lacks u2/Y"):
        ch.sta_view(c, sta.parse(text.replace(line, flipped)), UNITS, nominal())
    rep = sta.parse(text)
    y_edge = c.net_edge("n2", "rise")
    other_sense = next(x for x in rep.arcs[("max", "u2/S", c.net_edge("n1", "rise"))] if x.out_edge != y_edge)
    delay = line.split()[2]
    assert abs(float(delay) - other_sense.delay) > 1e-3
    doctored = line.replace(f" {delay} ", f" {other_sense.delay:.6f} ", 1)
    with pytest.raises(YocinError, match=r"gives u2/S \w+ -> u2/Y \w+ delay .* did not take a timing group of "
                                         r"the tied state's sense"):
        ch.sta_view(c, sta.parse(text.replace(line, doctored)), UNITS, nominal())
    # report_dcalc without the tied edge's arc sets, or naming another output pin
    key = ("max", "u2/S", c.net_edge("n1", "rise"))
    arcs = rep.arcs | {key: tuple(x for x in rep.arcs[key] if x.out_edge != y_edge)}
    with pytest.raises(YocinError, match=rf"no max-analysis arc u2/S \w+ -> u2/Y {y_edge}"):
        ch.sta_view(c, replace(rep, arcs=arcs), UNITS, nominal())
    arcs = rep.arcs | {key: tuple(replace(x, to_pin="u2/Z") for x in rep.arcs[key])}
    with pytest.raises(YocinError, match="report_dcalc of u2/S names another output pin"):
        ch.sta_view(c, replace(rep, arcs=arcs), UNITS, nominal())


# ------------------------------------------------------------------------------------------- ratios

@pytest.mark.parametrize("c_ff, bound", [(10.0, 0.5),      # 5 % of the charge decides
                                         (1.5, 0.1)])      # the 0.1 fF floor decides
def test_load_ratio_just_inside_and_outside_on_each_side(c_ff, bound):
    lo, hi = c_ff * 0.8, c_ff * 1.2
    assert ch.load_err_ratio(lo + 1e-9, lo, hi) == 0 and ch.load_err_ratio(hi - 1e-9, lo, hi) == 0
    # below the bracket: lo - c; the bound is taken on c itself
    for f, past in ((1.01, True), (0.99, False)):
        c = (lo - f * 0.1) if bound == 0.1 else (lo / (1 + 0.05 * f))
        assert (ch.load_err_ratio(c, lo, hi) > 1) is past, (c, lo)
        c = (hi + f * 0.1) if bound == 0.1 else (hi / (1 - 0.05 * f))
        assert (ch.load_err_ratio(c, lo, hi) > 1) is past, (c, hi)


def test_path_ratio_max_analysis_just_past_and_inside_5_pct():
    assert ch.path_err_ratio(100.0, 90.0, 105.1) > 1
    assert ch.path_err_ratio(100.0, 90.0, 104.9) < 1
    assert ch.path_err_ratio(100.0, 90.0, 94.9) > 1                         # max analysis below the truth
    assert ch.path_err_ratio(100.0, 90.0, 95.1) < 1


def test_path_just_outside_the_bracket_on_the_min_side_fails():
    # ngspice faster than STA's min analysis by 5.1 %: outside the bracket
    assert ch.path_err_ratio(100.0, 105.1, 105.2) > 1
    assert ch.path_err_ratio(100.0, 104.0, 104.5) < 1                       # 4 % below the bracket


def test_min_above_max_is_an_error():
    with pytest.raises(YocinError, match="min-analysis path .* above max-analysis"):
        ch.path_err_ratio(100.0, 106.0, 104.0)
    with pytest.raises(YocinError, match="min-analysis load .* above max-analysis"):
        ch.load_err_ratio(2.0, 2.2, 2.1)


def _view(c, rise, fall, path=(150.0, 160.0), out=None):
    """A made-up STA view: every net's min/max load per case from the range of the net's edge (out: its own
    bracket, the same in both cases, when given), paths [min, max] in ps."""
    load = {}
    for net in c.nets:
        for case in ch.EDGES:
            lo, hi = rise if c.net_edge(net, case) == "rise" else fall
            if net == c.output and out is not None:
                lo, hi = out
            load[("min", net, case)], load[("max", net, case)] = lo, hi
    delay = {(a, s.inst, e): 10.0 for a in ch.ANALYSES for s in c.stages for e in ch.EDGES}
    paths = {("min", e): path[0] for e in ch.EDGES} | {("max", e): path[1] for e in ch.EDGES}
    return ch.StaView(load, delay, dict(delay), paths)


@pytest.mark.parametrize("rise, fall", [((1.9, 2.1), (2.5, 2.7)),     # rise range below the fall range
                                        ((2.5, 2.7), (1.9, 2.1))])    # and above it
def test_rising_net_takes_the_rise_bracket(rise, fall):
    """Every receiver draws the middle of its own edge's range, so pairing edges right gives 0; an edge-blind
    bracket (a rising net judged against the fall range) gives a different, failing answer."""
    c = chain()
    _, header = ch._kit()
    figs = fake_figures([c], load_ff=5.0)
    for e in ch.EDGES:
        for net in c.nets:
            ne = c.net_edge(net, e)
            c_ff = sum(rise if ne == "rise" else fall) / 2
            for s in c.receivers(net):
                figs[c.charge(s, e)] = (1 if ne == "rise" else -1) * c_ff * 1e-15 * 0.6 * 1.8
    m = ch.measured(c, figs, header)
    right = ch.figures(c, m, _view(c, rise, fall, path=(29.0, 30.5), out=(5.0, 5.0)))
    assert right["ratios"]["chain_load_err_ratio"] == pytest.approx(0, abs=1e-9)
    blind = ch.figures(c, m, _view(c, fall, rise, path=(29.0, 30.5), out=(5.0, 5.0)))
    assert blind["ratios"]["chain_load_err_ratio"] > 1
    # both edges of every receiving net are off, not one
    assert {(r["edge"], r["ratio"] > 1) for r in blind["loads"] if r["net"] != c.output} == {("rise", True),
                                                                                             ("fall", True)}


def test_figures_worst_and_swapped_analyses():
    c = chain()
    _, header = ch._kit()
    m = ch.measured(c, fake_figures([c]), header)                          # 2 fF receivers, 30 ps paths
    f = ch.figures(c, m, _view(c, (1.9, 2.1), (1.95, 2.2), path=(28.0, 30.9)))
    assert f["ratios"]["chain_path_err_ratio"] == pytest.approx(0.9 / 1.5)
    assert f["printed"]["chain_first_path_min_err_pct_in_rise"] == pytest.approx(-20 / 3)
    assert all(k.startswith("chain_first_") for k in f["printed"])
    with pytest.raises(YocinError, match="min-analysis path"):
        ch.figures(c, m, _view(c, (1.9, 2.1), (1.95, 2.2), path=(30.9, 28.0)))
    with pytest.raises(YocinError, match="min-analysis load"):
        ch.figures(c, m, _view(c, (2.1, 1.9), (1.95, 2.2), path=(28.0, 30.9)))


def _per_chain(load: dict, path: dict) -> dict:
    return {n: {"ratios": {"chain_load_err_ratio": load[n], "chain_path_err_ratio": path[n]},
                "printed": {f"chain_{n}_x": 1.0}} for n in load}


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_worst_over_chains_with_the_worst_first_and_last(order):
    """The worst chain first in name order, then last; the two ratios' worst chains differ."""
    load = dict(zip(order, (1.2, 0.5, 0.3)))
    path = dict(zip(order, (0.1, 0.2, 0.9)))
    w = ch.worst_over_chains(_per_chain(load, path))
    assert w["chain_load_err_ratio"] == {"chain": order[0], "ratio": 1.2}
    assert w["chain_path_err_ratio"] == {"chain": order[-1], "ratio": 0.9}
    printed = ch.printed_figures(_per_chain(load, path))
    assert list(printed)[-2:] == ["chain_load_err_ratio", "chain_path_err_ratio"]
    assert printed["chain_load_err_ratio"] == 1.2 and printed["chain_path_err_ratio"] == 0.9
    assert printed[f"chain_path_err_ratio_{order[-1]}"] == 0.9 and printed["chain_b_x"] == 1.0


def test_worst_over_chains_tie_and_none():
    w = ch.worst_over_chains(_per_chain({"b": 0.5, "a": 0.5}, {"b": 0.1, "a": 0.1}))
    assert w["chain_load_err_ratio"]["chain"] == "a"
    with pytest.raises(YocinError):
        ch.worst_over_chains({})


# --------------------------------------------------------------------------------------- post script

def _env(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": CORNER, "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}


def test_post_missing_run_log(tmp_path):
    with pytest.raises(YocinError, match="the deck's log .*run.log is missing"):
        ch.post(_env(tmp_path))


def test_post_missing_figure_fails_and_exits_nonzero(tmp_path, monkeypatch, capsys):
    figs = fake_figures(ch.load_chains())
    del figs["q_later_u3_b1_fall"]
    (tmp_path / "run.log").write_text(log_of(figs))
    for k, v in _env(tmp_path).items():
        monkeypatch.setenv(k, v)
    assert ch.post_main() == 1
    assert "lacks figure q_later_u3_b1_fall" in capsys.readouterr().err
    assert not (tmp_path / ch.RESULT_JSON).exists()


def test_post_with_a_short_stop_fails(tmp_path, monkeypatch, capsys):
    figs = fake_figures(ch.load_chains())
    figs["chain_tstop"] = figs["chain_tmeas_last"]
    (tmp_path / "run.log").write_text(log_of(figs))
    for k, v in _env(tmp_path).items():
        monkeypatch.setenv(k, v)
    assert ch.post_main() == 1
    assert "less than one maximum step" in capsys.readouterr().err
    assert not (tmp_path / ch.RESULT_JSON).exists()


def test_post_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(YocinError, match="SIGNOFF_DIR is not set"):
        ch.post()


# --------------------------------------------------------------------------------- real ngspice runs

@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    """The committed deck run by hand with ngspice (one process, every chain, ~20 s), then the post script with
    OpenSTA on each chain."""
    work = tmp_path_factory.mktemp("chain")
    ch.simulate(CORNER, work)
    return work, ch.post(_env(work), netlists="netlists/ (the tests' run by hand)")


def test_real_run_receiver_charge_against_the_capacitance_model(real_run):
    """Runs ngspice. The first chain's first receiver, inv_1 A on `in`, is driven by the ideal ramp at slew_nom, as
    in characterisation, and loaded by nand2_1 A. Its charge over swing must match lib/<corner>/inv_1.cap.json's
    C_switching of the same edge, interpolated at (slew_nom, the load measured on n1), within 3 %: the two edges'
    C differ by 10 to 15 % there, so a swapped edge fails, and so does a factor of 2."""
    work, result = real_run
    model = capmodel.load(LIBDIR / "sky130_fd_sc_hd__inv_1.cap.json")
    (first,) = [f for f in result["chains"] if f["chain"] == "first"]
    loads = {(r["net"], r["edge"]): r["c_ff"] for r in first["loads"]}
    nom = result["nominal"]
    for edge in ch.EDGES:
        n1_edge = ch.other(edge)
        point = (nom[f"slew_{edge}_ps"], loads[("n1", n1_edge)])

        def model_c(e):
            t = model["pins"]["A"]["edges"][e]
            return capmodel.interpolate(t["slew_ps"], t["load_ff"], t["c_switching"], *point)

        got = loads[("in", edge)]
        assert got == pytest.approx(model_c(edge), rel=0.03), edge
        assert abs(got / model_c(n1_edge) - 1) > 0.03, edge                 # the swapped edge would fail


def test_real_run_holds_every_chain_and_the_worst(real_run):
    work, result = real_run
    saved = json.loads((work / ch.RESULT_JSON).read_text())
    assert saved["schema"] == "yocin-chain-3" and [f["chain"] for f in saved["chains"]] == NAMES
    for key in ("chain_load_err_ratio", "chain_path_err_ratio"):
        per = {f["chain"]: f["ratios"][key] for f in saved["chains"]}
        assert saved["printed"][key] == max(per.values()) == saved["worst"][key]["ratio"]
        assert all(saved["printed"][f"{key}_{n}"] == v for n, v in per.items())
    assert all((work / f"sta_{n}.log").is_file() for n in NAMES)
    assert ch.check_stop(saved["deck_figures"]) >= 1 - 1e-3


def test_real_run_report_before_and_after(real_run, tmp_path):
    """The report: OpenSTA on the Liberty without its `when` groups and on the one without its ranges against the
    same figures; the first chain's cells have no `when` group, and a221oi_2's were removed; each chain's error is
    split. A Liberty changed since the run fails."""
    work, result = real_run
    out = chainreport.report(work, CORNER, "yocin chain --simulate (tests)", tmp_path / "chain.md")
    text = out.read_text()
    for n in NAMES:
        assert f"## Chain `{n}`" in text
    removed = chainreport.before_lib(LIBDIR, tmp_path / "before")
    assert removed[f"{A221}.lib"] > 0 and removed["sky130_fd_sc_hd__inv_1.lib"] == 0
    assert f"timing groups removed: {A221}.lib {removed[f'{A221}.lib']}" in text
    assert f"ranges removed: {A221}.lib 10" in text and "## The max-analysis path error in its parts" in text
    rows = [f"| path, % of ngspice's | {c.case_text('rise')} |" for c in ch.load_chains()]
    assert sum(text.count(row) for row in set(rows)) == len(NAMES)
    bad = dict(result, lib_sha256=dict(result["lib_sha256"], **{f"{A221}.lib": "0" * 64}))
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / ch.RESULT_JSON).write_text(json.dumps(bad))
    with pytest.raises(YocinError, match="differs from the Liberty the run read"):
        chainreport.report(tmp_path / "run", CORNER, "x", tmp_path / "bad.md")


def test_real_run_report_fails_before_opensta_reads_a_copy_with_a_range(real_run, tmp_path, monkeypatch):
    work, _ = real_run
    read = []
    real_evaluate = chainreport.evaluate

    def evaluate(chains, corner, figures, lib_dir, run):
        read.append(Path(lib_dir))
        return real_evaluate(chains, corner, figures, lib_dir, run)

    monkeypatch.setattr(chainreport, "evaluate", evaluate)
    monkeypatch.setattr(liberty, "without_ranges", lambda text: text)
    with pytest.raises(YocinError, match="the study copy without ranges still holds"):
        chainreport.report(work, CORNER, "x", tmp_path / "chain.md")
    assert read and not any(chainreport.SCALARS in p.parts for p in read)


def test_real_run_ends_one_step_past_its_last_measure(tmp_path):
    """Runs ngspice twice (~6 s each). The chain a221oi_2 (A1; A2 high, B1, B2, C1 low) -> nand4_1 (C; A, B, D
    high) -> inv_1 at slew 150 ps on both edges and 10 fF, where a run that stopped at its last measure failed "out
    of interval": rendered from a chain file of its own, every figure is read and the run stops at least one
    maximum step past the last measured time; stopped at the last measure, the run fails as it did."""
    (tmp_path / "f7.v").write_text(
        "module f7 (in, out);\n  input in;\n  output out;\n  wire n1, n2;\n"
        "  sky130_fd_sc_hd__a221oi_2 u1 (.A1(in), .A2(1'b1), .B1(1'b0), .B2(1'b0), .C1(1'b0), .Y(n1));\n"
        "  sky130_fd_sc_hd__nand4_1 u2 (.A(1'b1), .B(1'b1), .C(n1), .D(1'b1), .Y(n2));\n"
        "  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(out));\nendmodule\n")
    c = ch.load_chain(tmp_path / "f7.v")
    k, header = ch._kit()
    nom = ch.Nominal(CORNER, "tt", 1.8, 25.0, 150.0, 150.0, 10.0)
    deck = ch.render_deck([c], [nom], header, dict(k.supplies), ch.cell_ports(c.cells))
    ch.run_deck(deck, c.cells, CORNER, tmp_path / "run")
    fig = ch.read_run_log((tmp_path / "run" / "run.log").read_text(), ch.deck_names([c]))
    assert fig["chain_tmeas_last"] < fig["chain_tstop"]
    assert fig["chain_tstop"] - fig["chain_tmeas_last"] >= fig["chain_tmax"] * (1 - 1e-3)
    assert ch.check_stop(fig) == pytest.approx(1.0, rel=1e-3)
    m = ch.measured(c, fig, header)
    ch.check_point(m, nom, 1.8, 25.0, c.name)
    assert m.slew_in_ps["fall"] == pytest.approx(150.0, rel=1e-3)
    # stop the same deck at its last measure, the old rule, which fails on this chain
    old = deck.replace("tran $&tmax $&tstop 0 $&tmax", "tran $&tmax $&tmeas_last 0 $&tmax")
    assert old != deck
    ch.run_deck(old, c.cells, CORNER, tmp_path / "old")
    with pytest.raises(YocinError, match=r"f7_in_fall_vend +find\(AT\) : out of interval"):
        ch.read_run_log((tmp_path / "old" / "run.log").read_text(), ch.deck_names([c]))


def test_real_run_with_a_load_not_held_stops(tmp_path):
    """Runs ngspice (it stops before the transient). The deck's guard after each chain's alter: a load capacitor
    that does not hold the load stops the run, naming it (here the guard's tolerance is made negative)."""
    c = chain()
    k, header = ch._kit()
    deck = ch.render_deck([c], [nominal()], header, dict(k.supplies), ch.cell_ports(c.cells))
    guard = "if abs(held - load) > 1e-6 * load"
    assert deck.count(guard) == 1
    with pytest.raises(YocinError, match="ngspice exited 1"):
        ch.run_deck(deck.replace(guard, "if abs(held - load) > -1"), c.cells, CORNER, tmp_path)
    log = (tmp_path / "run.log").read_text()
    assert re.search(r"chain: cload_first holds 8.75776e-15 F after its alter and not the load", log, re.I)
    assert not re.search(r"^\s*\w+\s*=\s*[-+0-9.]", log, re.M)


def test_real_run_at_a_corner_the_deck_does_not_hold(tmp_path):
    """Runs ngspice (it stops before the transient). tt_n40C_1v80 is a bench PVT point, never a Liberty corner, and
    no Liberty corner has 1.8 V and -40 C, so the deck holds no nominal point for it: the run fails visibly and
    prints no figure (a negative temperature also goes through the deck's corner match)."""
    with pytest.raises(YocinError, match="ngspice exited 1"):
        ch.simulate("tt_n40C_1v80", tmp_path)
    log = (tmp_path / "run.log").read_text()
    assert "this deck holds no nominal point at vdd 1.8 V and -40 C" in log
    assert not re.search(r"^\s*\w+\s*=\s*[-+0-9.]", log, re.M)


def test_a_deck_names_the_folder_of_its_chains():
    assert ch.fresh_deck().splitlines()[0] == "* Chain bench: the chains of sta/chains/ at each corner's nominal point"
    tied = ch.fresh_deck(folder=ch.TIED).splitlines()
    assert tied[0] == "* Chain bench: the chains of sta/tied/ at each corner's nominal point"
    assert "sta/tied/*.v" in tied[1]
    assert [ln.split()[:2] for ln in tied if ln.startswith("Vin_")] == [[f"Vin_{n}", f"{n}_in"] for n in TIED]


# ------------------------------------------------------------------------------------------ clocked chain

# A made-up sdfxtp_1 model for the tests that need no measured one: every value distinct, none a measurement.
FLOP_SLEWS, FLOP_LOADS = [10e-12, 200e-12, 1.5e-9], [0.5e-15, 100e-15]
CLK_RANGE = {"rise": (1.6e-15, 2.4e-15), "fall": (1.1e-15, 1.3e-15)}


def flop_groups() -> list[dict]:
    """The rising_edge group, Q's fall twice as slow as its rise."""
    def table(edge: str) -> dict:
        m = 1 if edge == "rise" else 2
        delay = [[m * (300 + 10 * i + j) * 1e-12 for j in range(2)] for i in range(3)]
        return dict(slews=FLOP_SLEWS, loads=FLOP_LOADS, delay=delay, transition=[[x / 4 for x in r] for r in delay])
    return [dict(related_pin="CLK", output="Q", timing_sense="non_unate", timing_type="rising_edge", when=None,
                 tables={e: table(e) for e in ch.EDGES},
                 states={"rise": {"D": 1, "SCD": 0, "SCE": 0, "IQ": 0}, "fall": {"D": 0, "SCD": 0, "SCE": 0, "IQ": 1}})]


def flop_constraints() -> list[dict]:
    grid = [10e-12, 122.5e-12, 1.5e-9]
    out = [dict(pin=pin, related_pin="CLK", timing_type=kind, related=grid, constrained=grid,
                tables={e: [[(50 + 10 * i + j) * 1e-12 * (1 if kind == "setup_rising" else -1) for j in range(3)]
                            for i in range(3)] for e in ch.EDGES})
           for pin in ("D", "SCD", "SCE") for kind in ("setup_rising", "hold_rising")]
    out.append(dict(pin="CLK", related_pin="CLK", timing_type="min_pulse_width", related=grid,
                    tables={"rise": [200e-12, 210e-12, 230e-12], "fall": [300e-12, 320e-12, 350e-12]}))
    return out


def flop_liberty() -> str:
    cell = cells.get_cell(SDF)
    caps = {p: {e: {"liberty": dict(mean=sum(CLK_RANGE[e]) / 2, range=CLK_RANGE[e])} for e in ch.EDGES}
            for p in cell.inputs}
    k = kit.load_kit()
    return liberty.render(cell, kit.corner(CORNER), k.header(), 26.0, k.supplies, caps, flop_groups(), 0.1e-12,
                          "tests/test_chain.py (made up)", constraints=flop_constraints())


def made_up_lib(folder: Path) -> Path:
    """lib/<corner>'s Liberty files with the made-up sdfxtp_1 beside them (the measured one, if any, replaced)."""
    folder.mkdir(parents=True, exist_ok=True)
    for p in LIBDIR.glob("*.lib"):
        if p.name != f"{SDF}.lib":
            (folder / p.name).write_text(p.read_text())
    (folder / f"{SDF}.lib").write_text(flop_liberty())
    return folder


def clocked() -> ch.Chain:
    return ch.load_chain(ch.CHAINS / "clocked.v")


CLOCKED_TEXT = (ch.CHAINS / "clocked.v").read_text()


def test_clocked_chain_times_both_q_edges_from_clock_rises():
    c = clocked()
    u1 = c.stages[0]
    assert c.clocked and (u1.cell, u1.pin, u1.output, u1.moved) == (SDF, "CLK", "Q", "D")
    assert dict(u1.ties) == {"D": 1, "SCD": 0, "SCE": 0}
    assert c.describe() == ("sdfxtp_1 (CLK; D high, SCD low, SCE low; D low for Q falling) -> nand2_1 (A; B high) "
                            "-> inv_1")
    assert c.about.startswith(f"Chain clocked: {c.describe()}.")
    assert [c.input_edge(e) for e in ch.EDGES] == ["rise", "rise"]
    assert [c.net_edge(n, "rise") for n in c.nets] == ["rise", "rise", "fall", "rise"]
    assert [c.net_edge(n, "fall") for n in c.nets] == ["rise", "fall", "rise", "fall"]
    assert [c.case_name(e) for e in ch.EDGES] == ["q_rise", "q_fall"]
    assert [c.case_text(e) for e in ch.EDGES] == ["rise, Q rise", "rise, Q fall"]
    assert c.data_levels("rise") == {"D": 1, "SCD": 0, "SCE": 0}
    assert c.data_levels("fall") == {"D": 0, "SCD": 0, "SCE": 0}
    # each case's data levels store its Q level at the clock's rise
    ff = cells.get_cell(SDF).ff
    assert [cells.evaluate(ff.next_state, c.data_levels(e)) for e in ch.EDGES] == [1, 0]
    assert not chain("first").clocked and chain("first").case_name("fall") == "in_fall"


@pytest.mark.parametrize("old, new, msg", [
    (".D(1'b1)", ".D(1'b0)", r"the ties \{'D': 0, 'SCD': 0, 'SCE': 0\} store 0 at the clock's rise"),
    (".CLK(in), .D(1'b1)", ".CLK(1'b0), .D(in)", "takes the chain on D; a flip-flop stage takes it on its clock CLK"),
    (".SCE(1'b0)", ".SCE(n2)", "SCE is on net n2; side inputs are tied"),
])
def test_a_clocked_stage_that_cannot_be_timed_fails_naming_it(old, new, msg):
    assert old in CLOCKED_TEXT
    with pytest.raises(YocinError, match=rf"clocked.v: .*{msg}"):
        ch.parse_verilog(CLOCKED_TEXT.replace(old, new), "sta/chains/clocked.v")


def test_a_flop_after_the_first_stage_fails():
    text = ("module late (in, out);\n  input in;\n  output out;\n  wire n1;\n"
            "  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));\n"
            f"  {SDF} u2 (.CLK(n1), .D(1'b1), .SCD(1'b0), .SCE(1'b0), .Q(out));\nendmodule\n")
    with pytest.raises(YocinError, match=r"late.v: instance u2 .*: a flip-flop stage comes first in a chain"):
        ch.parse_verilog(text, "late.v")


def test_scan_ties_move_scd_when_sce_selects_it():
    """Tied SCE high and SCD high, the scan input stores 1 and is the one flipped for Q's fall: the first data pin
    in port order whose flip stores 0, D being no longer on the path."""
    c = ch.parse_verilog(CLOCKED_TEXT.replace(".D(1'b1), .SCD(1'b0), .SCE(1'b0)", ".D(1'b1), .SCD(1'b1), .SCE(1'b1)"),
                         "clocked.v")
    assert c.stages[0].moved == "SCD" and c.data_levels("fall") == {"D": 1, "SCD": 0, "SCE": 1}


def test_clock_schedule_is_the_session_prologue_twice():
    """The prologue stores with the fall case's data, and the rise case's clock rise is the fall case's prologue:
    each window's end is where the clock falls again, and every time rises."""
    _, header = ch._kit()
    nom = ch.Nominal(CORNER, "tt", 1.8, 25.0, 114.659, 65.712, 8.75776)
    got = ch.clock_schedule(nom, header)
    ramp_rise, ramp_fall = 114.659e-12 / 0.6, 65.712e-12 / 0.6
    settle = ch.SETTLE_RAMPS * ramp_rise
    pro = session.prologue_times(ramp_rise, ramp_fall, settle)
    assert (got["store_rise"], got["store_fall"], got["store_move"], got["t0_clocked_rise"]) == pytest.approx(
        (pro["rise"], pro["fall"], pro["move"], pro["start"]), rel=1e-12)
    assert got["release_fall"] == pytest.approx(got["tend_clocked_rise"], rel=1e-12)
    assert got["tend_clocked_rise"] == pytest.approx(got["t0_clocked_rise"] + ramp_rise + settle, rel=1e-12)
    assert got["t0_clocked_fall"] - got["release_fall"] == pytest.approx(pro["start"] - pro["fall"], rel=1e-9)
    order = ["store_rise", "store_fall", "store_move", "t0_clocked_rise", "release_fall", "release_move",
             "t0_clocked_fall", "tend_clocked_fall"]
    assert all(got[a] < got[b] for a, b in zip(order, order[1:]))


def _clocked_deck(nom=None) -> str:
    c = clocked()
    k, header = ch._kit()
    nom = nom or ch.Nominal(CORNER, "tt", 1.8, 25.0, 114.659, 65.712, 8.75776)
    first = chain("first")
    ports = ch.cell_ports(sorted(set(c.cells + first.cells)))
    return ch.render_deck([c, first], [nom], header, dict(k.supplies), ports)


def test_deck_of_a_clocked_chain_pulses_its_clock_and_moves_d():
    text = _clocked_deck()
    assert re.search(r"^Vdata_clocked clocked_u1_d 0 pwl", text, re.M)
    assert re.search(rf"^Xclocked_u1 clocked_u1_clk clocked_u1_d 0 0 0 0 vpwr vpwr clocked_n1 {SDF}$", text, re.M)
    assert "alter @vdata_clocked[pwl] = [ 0 0 $&store_move 0 $&store_move_end $&vdd $&release_move $&vdd " \
           "$&release_move_end 0 $&tstop 0 ]" in text
    assert re.search(r"^alter @vin_clocked\[pwl\] = \[ 0 0 \$&store_rise 0 .* \$&t0_clocked_fall 0 "
                     r"\$&t1_clocked_fall \$&vdd \$&tstop \$&vdd \]$", text, re.M)
    assert re.search(r"^foreach c first$", text, re.M) and re.search(r"^foreach c clocked first$", text, re.M)
    # every measure of the clocked chain sits in its own windows, and the stop covers them
    for e in ch.EDGES:
        assert text.count(f"td=$&t0_clocked_{e}") == 14 and text.count(f"at=$&tend_clocked_{e}") == 4
        assert f"meas tran clocked_n1_{e}_vstart find v(clocked_n1) at=$&t0_clocked_{e}\n" in text
        assert f"if tend_clocked_{e} > tmeas_last\n  let tmeas_last = tend_clocked_{e}\nend" in text
    assert "td=$&t0_rise" in text and "clocked_in_fall_t1 when v(clocked_in)=$&vsl_rise rise=1" in text
    names = ch.deck_names([clocked()])
    assert all(f"meas tran {n} " in text for n in names if n not in ch.COMMON)


def test_deck_without_a_clocked_chain_holds_no_clock_schedule():
    text = ch.DECK.read_text() if not any(c.clocked for c in ch.load_chains()) else ch.fresh_deck(folder=ch.TIED)
    assert "store_rise" not in text and "vstart" not in text and "Vdata_" not in text


def _clocked_figures(c: ch.Chain, stored: dict | None = None) -> dict:
    figs = fake_figures([c])
    for (net, e), v in (stored or {}).items():
        figs[c.figure(net, e, "vstart")] = v
    return figs


@pytest.mark.parametrize("case, level, bad", [("rise", 0.017, 0.019), ("fall", 1.783, 1.781)])
def test_a_wrong_stored_state_fails_naming_pin_state_and_levels(case, level, bad):
    """Q must show the stored level as the clock's ramp starts: within 1 % of vdd passes, just past it fails,
    naming the pin, the data levels that stored it, and both levels."""
    c = clocked()
    _, header = ch._kit()
    ch.measured(c, _clocked_figures(c, {("n1", case): level}), header)
    stored = "D=0, SCD=0, SCE=0" if case == "rise" else "D=1, SCD=0, SCE=0"
    want = "0" if case == "rise" else "1.8"
    with pytest.raises(YocinError, match=rf"clocked: u1/Q before the clock's rise of case rise, Q {case}: the state "
                                         rf"stored with {stored} shows {bad:.4g} V, want {want} V"):
        ch.measured(c, _clocked_figures(c, {("n1", case): bad}), header)
    with pytest.raises(YocinError, match=r"clocked: n2 before the clock's rise of case .* want"):
        ch.measured(c, _clocked_figures(c, {("n2", case): 0.9}), header)


def test_clocked_chain_measures_both_cases_from_clock_rises():
    c = clocked()
    _, header = ch._kit()
    m = ch.measured(c, fake_figures([c]), header)
    nom = ch.Nominal(CORNER, "tt", 1.8, 25.0, fake_figures([c])["chain_slew_rise"] * 1e12,
                     fake_figures([c])["chain_slew_fall"] * 1e12, 8.75776)
    assert m.input_edges == {"rise": "rise", "fall": "rise"}
    assert m.slew_in_ps["fall"] == pytest.approx(nom.slew_rise_ps)
    ch.check_point(m, nom, 1.8, 25.0, c.name)
    # the fall case's input is a clock rise: its slew at the falling slew fails
    bad = dict(fake_figures([c]))
    bad["clocked_in_fall_t2"] = bad["clocked_in_fall_t1"] + nom.slew_fall_ps * 1e-12
    with pytest.raises(YocinError, match=r"clocked: the input's measured rise slew 65.7.* is not the nominal 114.6"):
        ch.check_point(ch.measured(c, bad, header), nom, chain=c.name)


@pytest.fixture(scope="module")
def flop_sta(tmp_path_factory):
    """Runs OpenSTA (under a second) on the clocked chain over the made-up sdfxtp_1 and lib/<corner>'s others."""
    work = tmp_path_factory.mktemp("flop_sta")
    lib = made_up_lib(work / "lib")
    c = clocked()
    nom = ch.Nominal(CORNER, "tt", 1.8, 25.0, 114.659, 65.712, 8.75776)
    rep = ch.run_sta(c, lib, nom, UNITS, work / "sta.log")
    return c, nom, rep, (work / "sta.log").read_text()


def test_sta_times_a_clocked_chain_from_the_clock_pin(flop_sta):
    """The path starts at u1/CLK rising in both cases, Q takes the case's edge, and its delay is the made-up
    rising_edge table at the port's slew and Q's load; the clock net's load is CLK's rise range."""
    c, nom, rep, text = flop_sta
    assert "Startpoint: u1 (rising edge-triggered flip-flop clocked by in)" in text
    v = ch.sta_view(c, rep, UNITS, nom)
    for e in ch.EDGES:
        for a, idx in (("min", 0), ("max", 1)):
            pts = {p.pin: p for p in rep.paths[(e, a)].points}
            assert pts["in"].edge == pts["u1/CLK"].edge == "rise" and pts["u1/Q"].edge == e
            assert v.load_ff[(a, "in", e)] == pytest.approx(CLK_RANGE["rise"][idx] * 1e15, abs=1e-3)
            (g,) = flop_groups()
            want = bilinear(FLOP_SLEWS, FLOP_LOADS, g["tables"][e]["delay"], nom.slew_rise_ps * 1e-12,
                            pts["u1/Q"].cap * 1e-12) * 1e12
            assert v.delay_ps[(a, "u1", e)] == pytest.approx(want, abs=2e-3), (e, a)
            assert v.path_ps[(a, e)] == pytest.approx(rep.paths[(e, a)].arrival * 1e3)
    # the clock arc's report_dcalc prints both Q edges from the one rise
    assert {x.out_edge for x in rep.arcs[("max", "u1/CLK", "rise")]} == {"rise", "fall"}
    assert ("max", "u1/CLK", "fall") not in rep.arcs


def test_sta_of_a_clocked_path_on_the_wrong_q_edge_fails(flop_sta):
    c, nom, rep, _ = flop_sta
    paths = dict(rep.paths)
    paths[("fall", "max")] = rep.paths[("rise", "max")]
    with pytest.raises(YocinError, match=r"the max path for input rise, Q fall lacks u1/Q fall with its load"):
        ch.sta_view(c, replace(rep, paths=paths), UNITS, nom)


def test_figures_of_a_clocked_chain_name_their_cases(flop_sta):
    """Both loads of the clock net are rises, one per case; the printed names carry q_rise and q_fall."""
    c, nom, rep, _ = flop_sta
    _, header = ch._kit()
    figs = fake_figures([c])
    figs["chain_slew_rise"], figs["chain_slew_fall"] = nom.slew_rise_ps * 1e-12, nom.slew_fall_ps * 1e-12
    f = ch.figures(c, ch.measured(c, figs, header), ch.sta_view(c, rep, UNITS, nom))
    assert [(r["net"], r["edge"], r["case"]) for r in f["loads"] if r["net"] == "in"] == [("in", "rise", "rise"),
                                                                                      ("in", "rise", "fall")]
    assert [(p["edge"], p["case"]) for p in f["paths"]] == [("rise", "rise"), ("rise", "fall")]
    for key in ("path_max_err_pct_q_fall", "delay_err_pct_max_u1_q_rise", "load_top_above_pct_in_rise_q_fall",
                "load_top_above_pct_n1_fall_q_fall", "last_slew_err_pct_min_out_fall"):
        assert f"chain_clocked_{key}" in f["printed"], key
    assert not any("_in_fall" in k for k in f["printed"])
    lines = ch.table_lines(c, f)
    assert any(line.startswith("  rise, Q fall ") for line in lines)


def test_real_run_of_the_clocked_chain_stores_and_times_both_edges(tmp_path):
    """Runs ngspice (~10 s) on the clocked chain alone: every figure reads, Q shows the stored level before each
    clock rise, and Q rises and falls after the clock's rises, a few hundred ps later."""
    c = clocked()
    k, header = ch._kit()
    nom = ch.nominal_point(CORNER, ["sky130_fd_sc_hd__inv_1"])
    deck = ch.render_deck([c], [nom], header, dict(k.supplies), ch.cell_ports(c.cells))
    ch.run_deck(deck, c.cells, CORNER, tmp_path)
    fig = ch.read_run_log((tmp_path / "run.log").read_text(), ch.deck_names([c]))
    m = ch.measured(c, fig, header)
    ch.check_point(m, nom, 1.8, 25.0, c.name)
    for e in ch.EDGES:
        print(f"clock to Q {e}: {m.delay_ps[('u1', e)]:.2f} ps, path {m.path_ps[e]:.2f} ps")
        assert 50 < m.delay_ps[("u1", e)] < 2000 and m.path_ps[e] > m.delay_ps[("u1", e)]
        assert fig[f"clocked_n1_{e}_vstart"] == pytest.approx(0.0 if e == "rise" else 1.8, abs=0.018)
    assert ch.check_stop(fig) == pytest.approx(1.0, rel=1e-3)
