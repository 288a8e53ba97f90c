"""OpenSTA runner and parser."""

import os
from pathlib import Path

import pytest

from yocin import ROOT, YocinError, sta

DATA = Path(__file__).parent / "data"
CORNER = "tt_025C_1v80"
LIBDIR = ROOT / "lib" / CORNER


def capture(name: str) -> str:
    """A captured OpenSTA output (tests/data/make_sta_capture.py) without the generator's "#" header lines."""
    path = DATA / f"sta_dcalc_{name}_{CORNER}.txt"
    return "".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("#"))


def test_first_capture_parses_every_line():
    rep = sta.parse(capture("first"))
    assert sorted(Path(x).name for x in rep.libraries) == sorted(p.name for p in LIBDIR.glob("*.lib"))
    assert rep.units["time"] == "ns" and rep.units["capacitance"] == "pF"
    assert len(rep.arcs) == 3 * 2 * 2 and len(rep.paths) == 4
    assert all(len(sets) == 1 for sets in rep.arcs.values())            # one group per arc: one arc set
    assert rep.paths[("rise", "max")].arrival == pytest.approx(0.159007, abs=1e-9)


def test_when_groups_give_one_arc_set_each():
    """a221oi_2 A1 has its default group and three `when` groups: report_dcalc prints four arc sets per analysis
    and edge, kept in order; they share the load (one net) and differ in delay."""
    rep = sta.parse(capture("a1_b1l_b2l"))
    for a in ("max", "min"):
        for e in ("rise", "fall"):
            sets = rep.arcs[(a, "u3/A1", e)]
            assert len(sets) == 4, (a, e)
            assert len({x.load for x in sets}) == 1
            assert len({x.delay for x in sets}) > 1
    assert [len(rep.arcs[(a, "u2/A", e)]) for a in ("max", "min") for e in ("rise", "fall")] == [1, 1, 1, 1]


@pytest.mark.parametrize("garble", [
    lambda lines, k: lines.insert(k, "Warning 198: first.v line 6, module sky130_fd_sc_hd__nand2_1 not found."),
    lambda lines, k: lines.__setitem__(k, lines[k].replace("Delay = ", "Delay: ")),
    lambda lines, k: lines.__setitem__(k, lines[k].replace("0.", "O.", 1)),
])
def test_garbled_capture_fails_naming_the_line(garble):
    lines = capture("first").splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith("Delay = "))
    garble(lines, k)
    with pytest.raises(YocinError, match=rf"line {k + 1}: unparsed line: '"):
        sta.parse("\n".join(lines))


def test_truncated_capture_fails():
    text = capture("first")
    with pytest.raises(YocinError, match="no end marker"):
        sta.parse(text[: text.index("chain: path fall min")])


def test_a_path_reported_twice_fails():
    text = capture("first")
    a, b = text.index("chain: path rise max"), text.index("chain: path rise min")
    with pytest.raises(YocinError, match=r"path \('rise', 'max'\) reported twice"):
        sta.parse(text[:b] + text[a:b] + text[b:])


def test_units_are_checked():
    rep = sta.parse(capture("first"))
    sta.check_units(rep, {"time_s": 1e-9, "cap_f": 1e-12})
    with pytest.raises(YocinError, match="capacitance unit is 1pF, the Liberty's is 1e-15 F"):
        sta.check_units(rep, {"time_s": 1e-9, "cap_f": 1e-15})
    with pytest.raises(YocinError, match="report_units gives no time unit"):
        sta.check_units(sta.StaReport((), {"capacitance": "pF"}, {}, {}), {"time_s": 1e-9, "cap_f": 1e-12})


# ------------------------------------------------------------------------------------------- runner

ARGS = dict(lib_dir=LIBDIR, verilog=ROOT / "sta" / "chains" / "first.v", top="first", inp="in", out="out",
            arcs=[("u1/A", "u1/Y"), ("u2/A", "u2/Y")], slew_rise=0.114659, slew_fall=0.065712, load=0.00875776)


def _fake_sta(folder: Path, body: str) -> None:
    fake = folder / "sta"
    fake.write_text("#!/bin/sh\n" + body)
    fake.chmod(0o755)


def test_runner_sets_dcalc_environment_and_logs_the_whole_output(tmp_path, monkeypatch):
    _fake_sta(tmp_path, 'echo "$PWD|$*|$CHAIN_LIB_DIR|$CHAIN_VERILOG|$CHAIN_TOP|$CHAIN_IN|$CHAIN_OUT|$CHAIN_ARCS|'
                        '$CHAIN_SLEW_RISE|$CHAIN_SLEW_FALL|$CHAIN_LOAD|$CHAIN_DIGITS"\necho warn >&2\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    text = sta.run_dcalc(**ARGS, log=tmp_path / "sta.log")
    assert (tmp_path / "sta.log").read_text() == text
    fields = text.splitlines()[0].split("|")
    assert fields == [str(ROOT), "-no_init -no_splash -exit sta/dcalc.tcl", str(LIBDIR), str(ARGS["verilog"]), "first",
                      "in", "out", "u1/A u1/Y u2/A u2/Y", "0.114659", "0.065712", "0.00875776", str(sta.STA_DIGITS)]
    assert text.splitlines()[1] == "warn"


def test_runner_passes_case_and_variables_and_clears_inherited_ones(tmp_path, monkeypatch):
    _fake_sta(tmp_path, 'echo "$CHAIN_CASE|$CHAIN_VARIABLES"\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("CHAIN_CASE", "in 1")
    monkeypatch.setenv("CHAIN_VARIABLES", "sta_cond_default_arcs_enabled 0")
    assert sta.run_dcalc(**ARGS, log=tmp_path / "sta.log") == "|\n"
    text = sta.run_dcalc(**ARGS, log=tmp_path / "sta.log", case={"u2/B": 1, "in": 0},
                         variables={"sta_cond_default_arcs_enabled": 0})
    assert text == "u2/B 1 in 0|sta_cond_default_arcs_enabled 0\n"


@pytest.mark.parametrize("case, variables", [({"u2/B": ""}, None), ({"u2/B u2/A": 1}, None),
                                             (None, {"": 0}), (None, {"sta_cond_default_arcs_enabled": "0 1"})])
def test_an_empty_or_spaced_name_or_value_fails(tmp_path, case, variables):
    with pytest.raises(YocinError, match="takes no empty name or value nor one with a space"):
        sta.run_dcalc(**ARGS, log=tmp_path / "sta.log", case=case, variables=variables)


def test_real_sta_takes_case_and_variables(tmp_path):
    """Runs OpenSTA: with a case on a tied pin and a variable set, its output parses as usual."""
    text = sta.run_dcalc(**ARGS, log=tmp_path / "sta.log", case={"u2/B": 1},
                         variables={"sta_cond_default_arcs_enabled": 0})
    assert len(sta.parse(text).paths) == 4


@pytest.mark.parametrize("case, variables, message", [
    ({"nosuch": 1}, None, "CHAIN_CASE names no port or pin nosuch"),
    ({"u2/Q": 0}, None, "CHAIN_CASE names no port or pin u2/Q"),
    ({"u2/B": 2}, None, "CHAIN_CASE sets u2/B to 2, not 0 or 1"),
    (None, {"sta_nosuch_enabled": 0}, "CHAIN_VARIABLES names no OpenSTA variable sta_nosuch_enabled"),
    (None, {"digits": 3}, "CHAIN_VARIABLES names no OpenSTA variable digits"),
    (None, {"sta_cond_default_arcs_enabled": 2}, "sta_cond_default_arcs_enabled value must be 0 or 1"),
], ids=["no_port", "no_pin", "case_value", "no_variable", "script_variable", "variable_value"])
def test_real_sta_fails_on_a_bad_case_or_variable(tmp_path, case, variables, message):
    """Runs OpenSTA: a name that is no port, pin or OpenSTA variable, or a value out of range, stops it."""
    with pytest.raises(YocinError, match="sta exited with 1"):
        sta.run_dcalc(**ARGS, log=tmp_path / "sta.log", case=case, variables=variables)
    assert message in (tmp_path / "sta.log").read_text()


def test_real_sta_fails_on_a_list_not_in_pairs(tmp_path, monkeypatch):
    """Runs OpenSTA: a list set by hand with a name and no value stops it."""
    monkeypatch.setattr(sta, "words", lambda name, pairs: "u2/B" if name == "case" else "")
    with pytest.raises(YocinError, match="sta exited with 1"):
        sta.run_dcalc(**ARGS, log=tmp_path / "sta.log")
    assert "CHAIN_CASE is not name and value pairs: u2/B" in (tmp_path / "sta.log").read_text()


def test_sta_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(YocinError, match=r"sta \(OpenSTA\) is not on PATH"):
        sta.run_dcalc(**ARGS, log=tmp_path / "sta.log")


def test_dcalc_missing_fails(tmp_path, monkeypatch):
    _fake_sta(tmp_path, "exit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(sta, "DCALC", tmp_path / "dcalc.tcl")
    with pytest.raises(YocinError, match="dcalc.tcl is missing"):
        sta.run_dcalc(**ARGS, log=tmp_path / "sta.log")


def test_sta_crash_fails(tmp_path, monkeypatch):
    _fake_sta(tmp_path, "echo 'Error: dcalc.tcl, 1 boom'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(YocinError, match="sta exited with 1"):
        sta.run_dcalc(**ARGS, log=tmp_path / "sta.log")
    assert "boom" in (tmp_path / "sta.log").read_text()


def test_real_sta_on_the_first_chain_gives_the_capture(tmp_path):
    """Runs OpenSTA (well under a second): the committed capture is what dcalc.tcl prints now."""
    text = sta.run_dcalc(**dict(ARGS, arcs=[("u1/A", "u1/Y"), ("u2/A", "u2/Y"), ("u3/A", "u3/Y")]),
                         log=tmp_path / "sta.log")
    assert text == capture("first"), "regenerate it: tests/data/make_sta_capture.py"


def test_real_sta_clocks_a_chain_that_starts_at_a_register_clock(tmp_path):
    """Runs OpenSTA on the clocked chain over a made-up sdfxtp_1: dcalc.tcl puts a clock on the input port, each
    path starts at its rise with the port and its load first, and the register arc's report parses."""
    from test_chain import made_up_lib

    lib = made_up_lib(tmp_path / "lib")
    args = dict(ARGS, lib_dir=lib, verilog=ROOT / "sta" / "chains" / "clocked.v", top="clocked",
                arcs=[("u1/CLK", "u1/Q"), ("u2/A", "u2/Y"), ("u3/A", "u3/Y")])
    text = sta.run_dcalc(**args, log=tmp_path / "sta.log")
    assert "Arc type: Reg Clk to Q" in text
    rep = sta.parse(text)
    for (edge, analysis), path in rep.paths.items():
        pins = [(p.pin, p.edge) for p in path.points]
        print(f"{edge} {analysis}: {pins}")
        assert pins[:3] == [("in", "rise"), ("u1/CLK", "rise"), ("u1/Q", edge)] and path.points[0].cap is not None
    assert len(rep.paths) == 4 and len(rep.arcs[("max", "u1/CLK", "rise")]) == 2
