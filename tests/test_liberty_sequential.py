"""Liberty of a flip-flop."""

import copy
import math
import re
import shutil
import subprocess

import pytest

from yocin import YocinError, cells, kit, liberty, lookup

from common import INV, near

SDF = "sky130_fd_sc_hd__sdfxtp_1"
CORNER = "tt_025C_1v80"
DATA_PINS = ("D", "SCD", "SCE")

# A made-up model: every value distinct, and grids of unequal sizes, so that a table written transposed or an
# edge written in the other's place shows. None of these numbers is a measurement.
SLEWS, LOADS = [10e-12, 200e-12, 1.5e-9], [0.5e-15, 100e-15]
RELATED = [10e-12, 122.5e-12, 1.5e-9]
CONSTRAINED = [10e-12, 1.5e-9]
HIGH, LOW = [200e-12, 210e-12, 230e-12], [300e-12, 320e-12, 350e-12]
POINT = (1, 0)                       # D setup_rising rise_constraint there: 123.4 ps, written 0.1234 ns


def clock_to_q(edge: str) -> list[list[float]]:
    """The rising_edge group's delay (s), [slew index][load index]."""
    m = 1 if edge == "rise" else 2
    return [[m * (300 + 10 * i + j) * 1e-12 for j in range(len(LOADS))] for i in range(len(SLEWS))]


def constraint(pin: str, kind: str, edge: str) -> list[list[float]]:
    """A setup or hold table (s), [related index][constrained index]; hold negative."""
    base = 100 + 100 * DATA_PINS.index(pin) + (50 if edge == "fall" else 0)
    sign = 1 if kind == "setup_rising" else -1
    rows = [[sign * (base + 10 * i + j) * 1e-12 for j in range(len(CONSTRAINED))] for i in range(len(RELATED))]
    if (pin, kind, edge) == ("D", "setup_rising", "rise"):
        rows[POINT[0]][POINT[1]] = 123.4e-12
    return rows


def model_caps(cell) -> dict:
    """Capacitances (F) distinct per pin and edge."""
    out = {}
    for n, pin in enumerate(cell.inputs):
        out[pin] = {"rise": {"liberty": dict(mean=(2 + n) * 1e-15, range=((1.8 + n) * 1e-15, (2.5 + n) * 1e-15))},
                    "fall": {"liberty": dict(mean=(1 + n) * 1e-15, range=((0.9 + n) * 1e-15, (1.2 + n) * 1e-15))}}
    return out


def model_groups() -> list[dict]:
    """The rising_edge group, as timing.build gives it."""
    tab = lambda e: dict(slews=SLEWS, loads=LOADS, delay=clock_to_q(e),  # noqa: E731
                         transition=[[x / 4 for x in r] for r in clock_to_q(e)])
    return [dict(related_pin="CLK", output="Q", timing_sense="non_unate", timing_type="rising_edge", when=None,
                 tables={"rise": tab("rise"), "fall": tab("fall")},
                 states={"rise": {"D": 1, "SCD": 0, "SCE": 0, "IQ": 0}, "fall": {"D": 0, "SCD": 0, "SCE": 0, "IQ": 1}})]


def model_constraints() -> list[dict]:
    """Setup and hold on every data pin, the pulse widths on CLK, in the constraint search's form."""
    out = [dict(pin=pin, related_pin="CLK", timing_type=kind, related=list(RELATED), constrained=list(CONSTRAINED),
                tables={e: constraint(pin, kind, e) for e in ("rise", "fall")})
           for pin in DATA_PINS for kind in ("setup_rising", "hold_rising")]
    out.append(dict(pin="CLK", related_pin="CLK", timing_type="min_pulse_width", related=list(RELATED),
                    tables={"rise": list(HIGH), "fall": list(LOW)}))
    return out


def render(groups=None, constraints="model", cell=SDF):
    k = kit.load_kit()
    c = cells.get_cell(cell)
    return liberty.render(c, kit.corner(CORNER), k.header(), 26.0, k.supplies, model_caps(c),
                          model_groups() if groups is None else groups, 0.1e-12, "test",
                          constraints=model_constraints() if constraints == "model" else constraints)


@pytest.fixture(scope="module")
def text():
    return render()


@pytest.fixture(scope="module")
def lib_file(tmp_path_factory, text):
    path = tmp_path_factory.mktemp("sequential") / f"{SDF}.lib"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------------------ reading

def pin_group(text: str, pin: str) -> str:
    m = re.search(rf'^ {{8}}pin \("{pin}"\) \{{\n(.*?)^ {{8}}\}}\n', text, re.S | re.M)
    assert m, pin
    return m.group(1)


def timing_groups(body: str) -> list[str]:
    return re.findall(r"^ *timing \(\) \{\n(.*?)^ {12}\}\n", body, re.S | re.M)


def table(body: str, name: str) -> tuple[str, list[float], list[float] | None, list]:
    """The one `name (template)` group of the body: its template, indices and values (rows of a 2-D table)."""
    found = re.findall(rf'^ *{name} \("(\w+)"\) \{{\n(.*?)^ *\}}\n', body, re.S | re.M)
    assert len(found) == 1, name
    template, inner = found[0]
    nums = lambda s: [float(x) for x in s.split(",")]  # noqa: E731
    i1 = nums(re.search(r'index_1 \("([^"]*)"\);', inner).group(1))
    i2 = re.search(r'index_2 \("([^"]*)"\);', inner)
    rows = [nums(r) for r in re.findall(r'"([^"]*)"', re.search(r"values \((.*?)\);", inner, re.S).group(1))]
    return template, i1, nums(i2.group(1)) if i2 else None, rows if i2 else rows[0]


def ns(rows):
    return [ns(r) for r in rows] if isinstance(rows, list) else rows * 1e9


# ------------------------------------------------------------------------------------------ text

def test_ff_group_and_clock_pin(text):
    cell = re.search(r'cell \("sky130_fd_sc_hd__sdfxtp_1"\) \{\n(.*)', text, re.S).group(1)
    ff = ('        ff ("IQ", "IQN") {\n'
          '            clocked_on : "CLK";\n'
          '            next_state : "(D&!SCE) | (SCD&SCE)";\n'
          '        }\n')
    assert cell.count(" ff (") == 1 and ff in cell
    assert "            clock : true;\n" in pin_group(text, "CLK")
    assert [p for p in ("D", "SCD", "SCE", "Q") if "clock :" in pin_group(text, p)] == []
    assert 'function : "IQ";' in pin_group(text, "Q")


def test_templates_name_their_sizes_and_variables(text):
    first = ('    lu_table_template ("yocin_constraint_3x2") {\n'
             '        variable_1 : "related_pin_transition";\n'
             '        variable_2 : "constrained_pin_transition";\n'
             '        index_1 ("0.01, 0.1225, 1.5");\n'
             '        index_2 ("0.01, 1.5");\n'
             '    }\n')
    second = ('    lu_table_template ("yocin_constraint_3") {\n'
              '        variable_1 : "related_pin_transition";\n'
              '        index_1 ("0.01, 0.1225, 1.5");\n'
              '    }\n')
    assert first in text and second in text
    assert 'lu_table_template ("yocin_3x2")' in text


@pytest.mark.parametrize("pin", DATA_PINS)
def test_setup_and_hold_in_the_data_pin_each_edge_in_its_place(text, pin):
    groups = timing_groups(pin_group(text, pin))
    assert len(groups) == 2
    for body, kind in zip(groups, ("setup_rising", "hold_rising")):
        assert re.findall(r'related_pin : "(\w+)";', body) == ["CLK"]
        assert re.findall(r'timing_type : "(\w+)";', body) == [kind]
        assert "timing_sense" not in body and "when" not in body
        for edge in ("rise", "fall"):
            template, i1, i2, rows = table(body, f"{edge}_constraint")
            assert template == "yocin_constraint_3x2"
            assert i1 == near(ns(RELATED)) and i2 == near(ns(CONSTRAINED))
            assert rows == near(ns(constraint(pin, kind, edge)))


def test_min_pulse_width_in_the_clock_pin(text):
    groups = timing_groups(pin_group(text, "CLK"))
    assert len(groups) == 1
    body = groups[0]
    assert re.findall(r'timing_type : "(\w+)";', body) == ["min_pulse_width"]
    assert re.findall(r'related_pin : "(\w+)";', body) == ["CLK"]
    for edge, want in (("rise", HIGH), ("fall", LOW)):
        template, i1, i2, values = table(body, f"{edge}_constraint")
        assert template == "yocin_constraint_3" and i2 is None
        assert i1 == near(ns(RELATED)) and values == near(ns(want))


def test_rising_edge_group_in_q(text):
    groups = timing_groups(pin_group(text, "Q"))
    assert len(groups) == 1
    body = groups[0]
    assert 'related_pin : "CLK";' in body
    assert 'timing_sense : "non_unate";' in body and 'timing_type : "rising_edge";' in body
    assert "when :" not in text and "sdf_cond :" not in text
    assert "rising_edge group: block 3's grid in the slowest state at the nominal point for each output edge" in body
    for edge in ("rise", "fall"):
        _, i1, i2, rows = table(body, f"cell_{edge}")
        assert i1 == near(ns(SLEWS)) and i2 == near([x * 1e12 for x in LOADS])
        assert rows == near(ns(clock_to_q(edge)))


def test_units_at_one_point_by_hand(text):
    """123.4 ps in a header of 1ns is 0.1234, in the second row (related 122.5 ps) and first column."""
    assert kit.load_kit().header().time_unit == "1ns"
    body = timing_groups(pin_group(text, "D"))[0]
    rise = re.search(r'rise_constraint \("\w+"\) \{.*?values \((.*?)\);', body, re.S).group(1)
    assert re.findall(r'"([^"]*)"', rise)[1] == "0.1234, 0.111"


@pytest.mark.parametrize("pin", ["CLK", "D", "SCD", "SCE"])
def test_clock_and_quiet_pins_have_their_capacitances(text, pin):
    n = cells.get_cell(SDF).inputs.index(pin)
    body = pin_group(text, pin)
    attr = lambda name: float(re.search(rf"^\s*{name} : ([-\d.e+]+);", body, re.M).group(1))  # noqa: E731
    pair = lambda name: [float(x) for x in re.search(rf"{name} \(([^)]*)\);", body).group(1).split(",")]  # noqa: E731
    assert attr("rise_capacitance") == near((2 + n) * 1e-3) and attr("fall_capacitance") == near((1 + n) * 1e-3)
    assert attr("capacitance") == near((1.5 + n) * 1e-3)
    assert pair("rise_capacitance_range") == near([(1.8 + n) * 1e-3, (2.5 + n) * 1e-3])
    assert pair("fall_capacitance_range") == near([(0.9 + n) * 1e-3, (1.2 + n) * 1e-3])


def test_the_model_shows_a_swap():
    """Every constraint value differs from the other edge's and from its transposed place, so the checks above
    and OpenSTA's below see a swapped edge or index order."""
    assert len(RELATED) != len(CONSTRAINED)
    for pin in DATA_PINS:
        for kind in ("setup_rising", "hold_rising"):
            rise, fall = constraint(pin, kind, "rise"), constraint(pin, kind, "fall")
            assert all(r != f for a, b in zip(rise, fall) for r, f in zip(a, b))
            flat = [x for r in rise for x in r]
            assert len(set(flat)) == len(flat)
    assert not set(HIGH) & set(LOW)


def test_the_project_lookup_reads_every_table_back_in_si(lib_file):
    """yocin.lookup, which the setup and hold check reads the written file with, finds each table in seconds."""
    groups = lookup.read_constraints(lib_file, SDF)
    assert sorted((g.pin, g.timing_type) for g in groups) == sorted(
        [(p, k) for p in DATA_PINS for k in ("setup_rising", "hold_rising")] + [("CLK", "min_pulse_width")])
    for pin in DATA_PINS:
        for kind in ("setup_rising", "hold_rising"):
            g = lookup.find_constraint(groups, pin, "CLK", kind)
            for edge in ("rise", "fall"):
                tab = g.table(f"{edge}_constraint")
                assert tab.related == near(RELATED) and tab.constrained == near(CONSTRAINED)
                assert [list(r) for r in tab.values] == near(constraint(pin, kind, edge))
    pulse = lookup.find_constraint(groups, "CLK", "CLK", "min_pulse_width")
    for edge, want in (("rise", HIGH), ("fall", LOW)):
        tab = pulse.table(f"{edge}_constraint")
        assert tab.related == near(RELATED) and [r[0] for r in tab.values] == near(want)
    q = lookup.timing_group(lib_file, SDF, "CLK", "Q", None)
    assert (q.timing_type, q.timing_sense) == ("rising_edge", "non_unate")
    assert [list(r) for r in q.tables["cell_fall"].values] == near(clock_to_q("fall"))


def inv_groups() -> list[dict]:
    """inv_1's one made-up combinational group, for the writer's checks on a cell with no ff group."""
    return [dict(related_pin="A", output="Y", timing_sense="negative_unate", timing_type="combinational",
                 when=None, tables={e: dict(slews=SLEWS, loads=LOADS, delay=clock_to_q(e), transition=clock_to_q(e))
                                    for e in ("rise", "fall")}, states={"rise": {}, "fall": {}})]


def test_a_combinational_cell_is_unchanged_by_an_empty_list():
    k = kit.load_kit()
    cell = cells.get_cell(INV)
    groups = inv_groups()
    caps = {"A": model_caps(cells.get_cell(SDF))["D"]}
    args = (cell, kit.corner(CORNER), k.header(), 1.0, k.supplies, caps, groups, 0.1e-12, "test")
    text = liberty.render(*args)
    assert text == liberty.render(*args, constraints=[])
    assert "constraint" not in text and " ff (" not in text and "clock :" not in text


# ------------------------------------------------------------------------------------------ tools

def run(argv: list[str], cwd) -> str:
    """A tool's whole output; a tool missing from PATH or exiting non-zero fails."""
    assert shutil.which(argv[0]), f"{argv[0]} is not on PATH"
    print(f"running {' '.join(argv)}")
    done = subprocess.run(argv, cwd=cwd, capture_output=True, text=True, timeout=120)
    out = done.stdout + done.stderr
    assert done.returncode == 0, out
    return out


NETLIST = f"""module top (clk, d, scd, sce, q);
  input clk, d, scd, sce;
  output q;
  {SDF} u1 (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .Q(q));
endmodule
"""

CHECKS = """# OpenSTA's reading of the flip-flop's tables

# read the flop
read_liberty {lib}
read_verilog top.v
link_design top

# clock the flop and its ports
create_clock -name clk -period 10 -waveform {{0 2}} [get_ports clk]
set_input_delay 1 -clock clk [get_ports {{d scd sce}}]
set_output_delay 0 -clock clk [get_ports q]

# report setup and hold at each grid point
foreach related {{{related}}} {{
  set_clock_transition $related [get_clocks clk]
  foreach constrained {{{constrained}}} {{
    set_input_transition $constrained [get_ports {{d scd sce}}]
    foreach pin {{D SCD SCE}} {{
      foreach edge {{rise fall}} {{
        puts "point check $pin $edge $related $constrained"
        report_checks -path_delay max -${{edge}}_to [get_pins u1/$pin] -digits 6
        report_checks -path_delay min -${{edge}}_to [get_pins u1/$pin] -digits 6
      }}
    }}
  }}
}}

# report clock to Q at each grid point
foreach slew {{{slews}}} {{
  set_clock_transition $slew [get_clocks clk]
  foreach load {{{loads}}} {{
    set_load $load [get_ports q]
    foreach edge {{rise fall}} {{
      puts "point delay Q $edge $slew $load"
      report_checks -path_delay max -${{edge}}_to [get_ports q] -digits 6
    }}
  }}
}}

# report each pulse width, the high one with a short high phase and the low one with a short low phase
foreach {{phase high}} {{high 2 low 8}} {{
  create_clock -name clk -period 10 -waveform [list 0 $high] [get_ports clk]
  foreach related {{{related}}} {{
    set_clock_transition $related [get_clocks clk]
    puts "point pulse CLK $phase $related 0"
    report_check_types -min_pulse_width -verbose -digits 6
  }}
}}
"""

LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(?:-?\d+\.\d+\s+)?(?:[\^v] )?(library setup time|library hold time|"
                  r"required pulse width \((?:high|low)\)|u1/Q \(\w+\))$")


def read_points(out: str) -> dict:
    """Each point's reported lines: (what, pin, edge, index_1 value, index_2 value) -> {line name: value}."""
    points, key = {}, None
    for line in out.splitlines():
        if line.startswith("point "):
            what, pin, edge, a, b = line.split()[1:]
            key = (what, pin, edge, float(a), float(b))
            assert key not in points, key
            points[key] = {}
        elif m := LINE.match(line):
            assert key is not None, line
            assert m.group(2) not in points[key], (key, line)
            points[key][m.group(2)] = float(m.group(1))
    return points


def test_opensta_reads_without_warning_each_table_in_its_place(lib_file, tmp_path):
    (tmp_path / "top.v").write_text(NETLIST)
    g = lambda xs, unit: " ".join(f"{x / unit:.9g}" for x in xs)  # noqa: E731
    (tmp_path / "checks.tcl").write_text(CHECKS.format(lib=lib_file, related=g(RELATED, 1e-9),
                                                       constrained=g(CONSTRAINED, 1e-9), slews=g(SLEWS, 1e-9),
                                                       loads=g(LOADS, 1e-12)))
    out = run(["sta", "-no_init", "-no_splash", "-exit", "checks.tcl"], tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    points = read_points(out)

    # setup (its delay column is the negated value) and hold, each data edge
    for i, r in enumerate(RELATED):
        for j, c in enumerate(CONSTRAINED):
            for pin in DATA_PINS:
                for edge in ("rise", "fall"):
                    got = points[("check", pin, edge, float(f"{r * 1e9:.9g}"), float(f"{c * 1e9:.9g}"))]
                    setup = constraint(pin, "setup_rising", edge)[i][j] * 1e9
                    hold = constraint(pin, "hold_rising", edge)[i][j] * 1e9
                    assert -got["library setup time"] == near(setup, rel=1e-5), (pin, edge, i, j)
                    assert got["library hold time"] == near(hold, rel=1e-5), (pin, edge, i, j)

    # clock to Q
    for i, s in enumerate(SLEWS):
        for j, ld in enumerate(LOADS):
            for edge in ("rise", "fall"):
                got = points[("delay", "Q", edge, float(f"{s * 1e9:.9g}"), float(f"{ld * 1e12:.9g}"))]
                assert got[f"u1/Q ({SDF})"] == near(clock_to_q(edge)[i][j] * 1e9, rel=1e-5), (edge, i, j)

    # pulse widths: rise_constraint the high one, fall_constraint the low one
    for i, r in enumerate(RELATED):
        for phase, want in (("high", HIGH), ("low", LOW)):
            got = points[("pulse", "CLK", phase, float(f"{r * 1e9:.9g}"), 0.0)]
            assert got == {f"required pulse width ({phase})": near(want[i] * 1e9, rel=1e-5)}, (phase, i)
    print(f"OpenSTA: {len(points)} points read back")


@pytest.mark.parametrize("lib_only", [True, False], ids=["lib", "cells"])
def test_yosys_reads_without_warning(lib_file, tmp_path, lib_only):
    """With -lib yosys reads the cell as a black box; without it, it also builds the cell from its ff group and
    Q's function, two flip-flops (IQ and IQN) and the scan mux."""
    read = f"read_liberty {'-lib ' if lib_only else ''}{lib_file}"
    out = run(["yosys", "-p", f"{read}; stat"], tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    assert "Imported 1 cell types from liberty file." in out
    if not lib_only:
        assert re.search(r"^\s*2\s+\$_DFF_P_$", out, re.M), out


# ------------------------------------------------------------------------------------------ bad input

def without(kind: str, pin: str) -> list[dict]:
    return [g for g in model_constraints() if (g["pin"], g["timing_type"]) != (pin, kind)]


def changed(pin: str, kind: str, /, **kw) -> list[dict]:
    out = copy.deepcopy(model_constraints())
    for g in out:
        if (g["pin"], g["timing_type"]) == (pin, kind):
            g.update(kw)
    return out


def changed_table(pin: str, kind: str, edge: str, values) -> list[dict]:
    out = copy.deepcopy(model_constraints())
    for g in out:
        if (g["pin"], g["timing_type"]) == (pin, kind):
            g["tables"][edge] = values
    return out


TRANSPOSED = [list(col) for col in zip(*constraint("D", "setup_rising", "rise"))]


@pytest.mark.parametrize("constraints, message", [
    (None, f"{SDF}: an ff group and no constraint groups"),
    ([], f"{SDF}: an ff group and no constraint groups"),
    (without("hold_rising", "SCE"), f"{SDF}: no hold_rising group for pin SCE"),
    (without("min_pulse_width", "CLK"), f"{SDF}: no min_pulse_width group for pin CLK"),
    (model_constraints() + model_constraints()[:1], "D setup_rising: given twice"),
    (changed("SCD", "setup_rising", pin="SCX"), "SCX setup_rising: the cell has no input pin SCX"),
    (changed("SCD", "setup_rising", pin="Q"), "Q setup_rising: the cell has no input pin Q"),
    (changed("D", "hold_rising", timing_type="hold_falling"), "D hold_falling: timing_type is not one of"),
    (changed("D", "hold_rising", related_pin="SCE"), "D hold_rising: related_pin 'SCE' is not the clock CLK"),
    (changed("D", "setup_rising", pin="CLK"), "CLK setup_rising: not a constraint of the cell"),
    (changed("CLK", "min_pulse_width", pin="D"), "D min_pulse_width: not a constraint of the cell"),
    (changed_table("D", "setup_rising", "rise", TRANSPOSED),
     r"D setup_rising rise_constraint: the table is 2 x 3, not 3 x 2 \(related x constrained transitions\)"),
    (changed_table("SCE", "hold_rising", "fall", [[1e-12, 2e-12], [3e-12], [4e-12, 5e-12]]),
     "SCE hold_rising fall_constraint: the table is 3 x ragged, not 3 x 2"),
    (changed_table("D", "setup_rising", "fall", [1e-12, 2e-12, 3e-12]),
     "D setup_rising fall_constraint: the table is 3, not 3 x 2"),
    (changed_table("CLK", "min_pulse_width", "rise", HIGH[:2]),
     r"CLK min_pulse_width rise_constraint: the table is 2, not 3 \(related transitions\)"),
    (changed_table("CLK", "min_pulse_width", "fall", [[x] for x in LOW]),
     "CLK min_pulse_width fall_constraint: the table is 3 x 1, not 3"),
    (changed_table("D", "hold_rising", "rise", [[1e-12, math.nan], [1e-12, 2e-12], [1e-12, 2e-12]]),
     "D hold_rising rise_constraint: the table holds nan, not a finite number"),
    (changed_table("CLK", "min_pulse_width", "fall", [300e-12, 0.0, 350e-12]),
     "CLK min_pulse_width fall_constraint: a pulse width of 0.0 s, not positive"),
    (changed("D", "setup_rising", tables={"rise": constraint("D", "setup_rising", "rise")}),
     r"D setup_rising: tables \['rise'\], not rise and fall"),
    (changed("SCD", "hold_rising", related=[10e-12, 10e-12, 1.5e-9]),
     "SCD hold_rising related_pin_transition: the index .* is not a list of rising positive transitions"),
    (changed("SCD", "hold_rising", constrained=[0.0, 1.5e-9]),
     "SCD hold_rising constrained_pin_transition: the index .* is not a list of rising positive transitions"),
    (changed("SCD", "hold_rising", constrained=[1.5e-9, 10e-12]),
     "SCD hold_rising constrained_pin_transition: the index .* is not a list of rising positive transitions"),
    (changed("SCE", "setup_rising", related=[10e-12, 120e-12, 1.5e-9]),
     "SCE hold_rising: its transitions differ from the pin's other groups'"),
], ids=["none", "empty", "missing_hold", "missing_pulse", "twice", "no_pin", "output_pin", "timing_type",
        "related_pin", "setup_on_clock", "pulse_on_data", "transposed", "ragged", "one_dimensional",
        "pulse_short", "pulse_two_dimensional", "nan", "pulse_zero", "one_edge", "index_flat", "index_zero",
        "index_falling", "other_grid"])
def test_bad_constraints_fail_naming_them(constraints, message):
    with pytest.raises(YocinError, match=message):
        render(constraints=constraints)


def test_limits_just_inside_pass():
    """The smallest positive pulse width and index value, and indices just rising, are taken."""
    cons = changed_table("CLK", "min_pulse_width", "fall", [1e-18, 320e-12, 350e-12])
    for g in cons:
        if g["timing_type"] != "min_pulse_width":
            g["related"], g["constrained"] = [1e-18, 122.5e-12, 1.5e-9], [10e-12, 10.000001e-12]
    assert "yocin_constraint_3x2" in render(constraints=cons)


def test_constraints_on_a_combinational_cell_fail():
    k = kit.load_kit()
    cell = cells.get_cell(INV)
    groups = inv_groups()
    with pytest.raises(YocinError, match=f"{INV}: constraint groups for a cell with no ff group"):
        liberty.render(cell, kit.corner(CORNER), k.header(), 1.0, k.supplies,
                       {"A": model_caps(cells.get_cell(SDF))["D"]}, groups, 0.1e-12, "test",
                       constraints=model_constraints())


@pytest.mark.parametrize("change, message", [
    (dict(when={"D": 1, "SCD": 0, "SCE": 0, "IQ": 0}), "CLK->Q rising_edge: a when state .* on a clock group"),
    (dict(timing_sense="positive_unate"), "CLK->Q rising_edge: timing_sense positive_unate, not non_unate"),
    (dict(related_pin="D"), "D->Q rising_edge: D is not the cell's clock"),
], ids=["when", "sense", "not_clock"])
def test_bad_rising_edge_group_fails_naming_it(change, message):
    groups = [dict(model_groups()[0], **change)]
    with pytest.raises(YocinError, match=f"{SDF}: {message}"):
        render(groups=groups)


def test_a_pin_on_its_own_grid_gets_a_template_of_its_own(tmp_path):
    print("SCE's groups on a grid of their own, of the same size: a second template with a suffix, read back")
    # made-up transitions: SCE's clock axis with a point added where its states would cross
    own = [10e-12, 900e-12, 1.5e-9]
    groups = copy.deepcopy(model_constraints())
    for g in groups:
        if g["pin"] == "SCE":
            g["related"] = list(own)
    body = render(constraints=groups)
    assert 'lu_table_template ("yocin_constraint_3x2")' in body
    assert 'lu_table_template ("yocin_constraint_3x2_2")' in body
    sce = pin_group(body, "SCE")
    assert 'rise_constraint ("yocin_constraint_3x2_2")' in sce and "yocin_constraint_3x2\"" not in sce
    path = tmp_path / f"{SDF}.lib"
    path.write_text(body)
    read = lookup.read_constraints(path, SDF)
    for pin, want in (("SCE", own), ("D", RELATED)):
        tab = lookup.find_constraint(read, pin, "CLK", "hold_rising").table("fall_constraint")
        assert tab.related == near(want)
        assert [list(r) for r in tab.values] == near(constraint(pin, "hold_rising", "fall"))
