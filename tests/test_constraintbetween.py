"""Constraint tables between grid points."""

import argparse
import re
from decimal import Decimal

import pytest

from yocin import ROOT, YocinError, cells, constraint
from yocin import constraintbetween as cb

from common import bilinear, constraint_library_head, near, no_signoff

CELL = "sky130_fd_sc_hd__sdfxtp_1"
CORNER = "tt_025C_1v80"
COMMITTED = ROOT / "lib" / CORNER / f"{CELL}.lib"
PS = 1e-12

# A made-up Liberty of the cell. None of these numbers is a measurement. Its setup and hold tables are 3 x 4
# (related x constrained), its pulse tables 3 long. D's setup_rising and hold_rising rise_constraint and CLK's
# pulse tables are written out; the other tables are a formula, negative for hold. No two entries are equal.
RELATED_NS = ["0.01", "0.09", "0.81"]
CONSTRAINED_NS = ["0.01", "0.04", "0.16", "0.64"]
SIZES = (len(RELATED_NS) - 1, len(CONSTRAINED_NS) - 1)
# the log-middle of each interval lies this share along it, the indices being geometric: (30 - 10) / (90 - 10) ps
# along the related index, (20 - 10) / (40 - 10) ps along the constrained one
RELATED_SHARE = 1 / 4
CONSTRAINED_SHARE = 1 / 3
SETUP_NS = [["0.130", "0.168", "0.221", "0.383"],
            ["0.090", "0.121", "0.176", "0.343"],
            ["0.055", "0.099", "0.147", "0.269"]]
# near 0 at the first points, so that the 2 ps floor sets a seed's width there
HOLD_NS = [["-0.012", "-0.020", "-0.031", "-0.058"],
           ["-0.025", "-0.036", "-0.047", "-0.079"],
           ["-0.041", "-0.052", "-0.066", "-0.102"]]
PULSE_NS = {"rise_constraint": ["0.240", "0.275", "0.390"], "fall_constraint": ["0.310", "0.352", "0.447"]}
DATA_TYPES = ("setup_rising", "hold_rising")
PULSE_TYPE = "min_pulse_width"

# other indices of the same lengths, for a pin whose grid differs from the others'
OTHER_RELATED_NS = ["0.02", "0.1", "0.5"]
OTHER_CONSTRAINED_NS = ["0.02", "0.05", "0.2", "1.0"]


def si(words) -> list[float]:
    return [float(Decimal(w) * Decimal("1e-9")) for w in words]


def made_up_tables() -> dict[tuple, list]:
    """(pin, timing_type, table name) -> rows along the related index (ns), or one row for the clock's pulse
    width."""
    out = {}
    n = 0
    for pin in ("D", "SCD", "SCE"):
        for kind in DATA_TYPES:
            sign = -1 if kind == "hold_rising" else 1
            for name in cb.TABLES.values():
                n += 1
                out[(pin, kind, name)] = [
                    [f"{sign * (0.1 * n + 0.031 * i + 0.017 * j + 0.0053 * i * j):.4f}"
                     for j in range(len(CONSTRAINED_NS))] for i in range(len(RELATED_NS))]
    out[("D", "setup_rising", "rise_constraint")] = SETUP_NS
    out[("D", "hold_rising", "rise_constraint")] = HOLD_NS
    for name, row in PULSE_NS.items():
        out[("CLK", PULSE_TYPE, name)] = row
    return out


TABLES_NS = made_up_tables()


def indices(pin: str, related: list[str], constrained: list[str]) -> dict:
    """The index argument of `liberty` putting every table of a pin on these indices."""
    kinds = (PULSE_TYPE,) if pin == "CLK" else DATA_TYPES
    return {(pin, kind, name): (related, constrained) for kind in kinds for name in cb.TABLES.values()}


def liberty(index: dict | None = None, timing_type: dict | None = None) -> str:
    """The made-up Liberty. index: (index_1, index_2) of a table by (pin, timing_type, name), replacing
    RELATED_NS and CONSTRAINED_NS (a pulse table takes index_1 alone); timing_type: a group's timing_type by
    (pin, timing_type)."""
    index, timing_type = index or {}, timing_type or {}
    pins = ""
    for pin in ("CLK", "D", "SCD", "SCE"):
        groups = ""
        for kind in (PULSE_TYPE,) if pin == "CLK" else DATA_TYPES:
            tables = ""
            for name in cb.TABLES.values():
                i1, i2 = index.get((pin, kind, name), (RELATED_NS, CONSTRAINED_NS))
                written = TABLES_NS[(pin, kind, name)]
                if pin == "CLK":
                    body = f'index_1 ("{", ".join(i1)}");\n                    values ("{", ".join(written)}");'
                else:
                    rows = ", \\\n                        ".join('"' + ", ".join(r) + '"' for r in written)
                    body = (f'index_1 ("{", ".join(i1)}");\n                    index_2 ("{", ".join(i2)}");\n'
                            f'                    values ({rows});')
                template = "pulse" if pin == "CLK" else "related_first"
                tables += f"""                {name} ("{template}") {{
                    {body}
                }}
"""
            groups += f"""            timing () {{
                related_pin : "CLK";
                timing_type : "{timing_type.get((pin, kind), kind)}";
{tables}            }}
"""
        clock = '            clock : "true";\n' if pin == "CLK" else ""
        pins += f"""        pin ("{pin}") {{
            direction : "input";
{clock}{groups}        }}
"""
    return constraint_library_head(3, 4, constrained_first=False) + f"""    cell ("{CELL}") {{
{pins}        pin ("Q") {{
            direction : "output";
            function : "IQ";
        }}
    }}
}}
"""


def read(tmp_path, **change) -> dict:
    path = tmp_path / f"{CELL}.lib"
    path.write_text(liberty(**change))
    return cb.read_tables(path, cells.get_cell(CELL))


def by_hand(rows_ns: list[list[str]], i: int, j: int) -> float:
    """The table (s) at the middles (i, j) of the made-up indices, weighing the four corners around them."""
    u, v = RELATED_SHARE, CONSTRAINED_SHARE
    w = [[float(x) * 1e-9 for x in r] for r in rows_ns]
    return ((1 - u) * (1 - v) * w[i][j] + u * (1 - v) * w[i + 1][j] + (1 - u) * v * w[i][j + 1]
            + u * v * w[i + 1][j + 1])


# ------------------------------------------------------------------------------------------- measures

def test_middles_by_hand():
    print("log-middles of 10 ps, 122.47 ps, 1.5 ns: sqrt(1224.7) and sqrt(183705) ps", flush=True)
    assert cb.middles((10 * PS, 122.47 * PS, 1.5e-9)) == near([34.99571 * PS, 428.6082 * PS], rel=1e-6)


RATIOS = {
    "5 % of 100 ps at the bound": (105.0, 100.0, 1.0),
    "5 % of 100 ps just inside": (104.99, 100.0, 0.998),
    "5 % of 100 ps just past": (105.01, 100.0, 1.002),
    "5 % of 100 ps just past below": (94.99, 100.0, 1.002),
    "2 ps floor at 10 ps at the bound": (12.0, 10.0, 1.0),
    "2 ps floor at 10 ps just inside": (11.99, 10.0, 0.995),
    "2 ps floor at 10 ps just past": (12.01, 10.0, 1.005),
    "2 ps floor at 10 ps just past below": (7.99, 10.0, 1.005),
    "5 % of 41 ps over the floor": (43.05, 41.0, 1.0),
    "floor over 5 % of 39 ps": (41.0, 39.0, 1.0),
    "hold -100 ps at the bound": (-95.0, -100.0, 1.0),
    "hold -100 ps just past": (-105.01, -100.0, 1.002),
    "hold -10 ps just past the floor": (-12.01, -10.0, 1.005),
}


@pytest.mark.parametrize("table, direct, ratio", RATIOS.values(), ids=RATIOS.keys())
def test_err_ratio_bound_and_floor(table, direct, ratio):
    print(f"err_ratio of table {table} ps against direct {direct} ps is {ratio}", flush=True)
    got = cb.err_ratio(table * PS, direct * PS)
    assert got == near(ratio, rel=1e-9)
    if ratio != 1.0:
        assert (got > 1) == (ratio > 1)


def row(table_ps: float, direct_ps: float, pin: str = "D") -> cb.Row:
    return cb.Row(pin, "setup_rising", "rise_constraint", 35 * PS, 429 * PS, table_ps * PS, direct_ps * PS)


def test_optimism_is_positive_where_the_table_lies_below_the_search():
    print("optimism: table below direct is positive, above is negative, for setup and hold", flush=True)
    assert row(90, 100).optimism == near(10 * PS, rel=1e-9)
    assert row(110, 100).optimism == near(-10 * PS, rel=1e-9)
    assert row(-110, -100).optimism == near(10 * PS, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
def test_worst_picks_the_largest_ratio_and_the_largest_optimism(order):
    print("worst: ratio 4 over 1 and 0.2, optimism 5 ps over -1 and -20 ps, in both orders", flush=True)
    high, optimistic, close = row(120, 100, "D"), row(95, 100, "SCD"), row(101, 100, "SCE")
    rows = [high, optimistic, close][::order]
    assert cb.worst(rows, lambda r: r.ratio) is high
    assert cb.worst(rows, lambda r: r.optimism) is optimistic


def test_worst_of_equals_is_the_first_and_of_none_fails():
    print("worst: the first of equal rows; no rows fails", flush=True)
    first, second = row(110, 100, "D"), row(110, 100, "SCD")
    assert cb.worst([first, second], lambda r: r.ratio) is first
    assert cb.worst([second, first], lambda r: r.ratio) is second
    with pytest.raises(YocinError, match="no constraint table to judge"):
        cb.worst([], lambda r: r.ratio)


# ---------------------------------------------------------------------------------------------- axes and seeds

def test_axes_are_a_pins_middles(tmp_path):
    print("axes: D's clock and data middles, CLK's clock middles with data [0]", flush=True)
    tables = read(tmp_path)
    clock, data = cb.axes(tables["D"])
    assert clock == near([30e-12, 270e-12], rel=1e-9)
    assert data == near([20e-12, 80e-12, 320e-12], rel=1e-9)
    clock, data = cb.axes(tables["CLK"])
    assert clock == near([30e-12, 270e-12], rel=1e-9)
    assert data == [0.0]


def test_seeds_by_hand(tmp_path):
    print("seeds: D setup rise, D hold rise and CLK pulse rise by hand, each a bound each side", flush=True)
    tables = read(tmp_path)
    d, clk = tables["D"], tables["CLK"]
    setup = cb.seeds(d, "setup", "rise", cb.axes(d))
    hold = cb.seeds(d, "hold", "rise", cb.axes(d))
    pulse = cb.seeds(clk, constraint.PULSE, "rise", cb.axes(clk))
    assert set(setup) == set(hold) == {(i, j) for i in range(SIZES[0]) for j in range(SIZES[1])}
    assert set(pulse) == {(0, 0), (1, 0)}

    # check setup at (1, 2), the last interval of both axes: 0.75 * 2/3 * 176 + 0.25 * 2/3 * 147 +
    # 0.75 * 1/3 * 343 + 0.25 * 1/3 * 269 ps, its half width 5 % of that
    assert setup[(1, 2)] == near((220.6667 * PS, 11.03333 * PS), rel=1e-6)

    # check hold at (0, 0), where 5 % of 18 ps is under the floor: 0.75 * 2/3 * -12 + 0.25 * 2/3 * -25 +
    # 0.75 * 1/3 * -20 + 0.25 * 1/3 * -36 ps, 2 ps each side
    assert hold[(0, 0)] == near((-18.16667 * PS, 2 * PS), rel=1e-6)

    # check hold at (1, 2), negative and over the floor: 5 % of 62.75 ps each side
    assert hold[(1, 2)] == near((-62.75 * PS, 3.1375 * PS), rel=1e-6)

    # check the pulse at (1, 0): 275 + 0.25 * (390 - 275) ps, 5 % of that each side
    assert pulse[(1, 0)] == near((303.75 * PS, 15.1875 * PS), rel=1e-9)


@pytest.mark.parametrize("kind, edge", [(k, e) for k in constraint.CONSTRAINTS for e in constraint.EDGES])
def test_seeds_are_the_table_at_every_middle(tmp_path, kind, edge):
    print(f"seeds: D {kind} {edge} at every pair of middles is the bilinear table, a bound each side", flush=True)
    d = read(tmp_path)["D"]
    got = cb.seeds(d, kind, edge, cb.axes(d))
    rows = [si(r) for r in TABLES_NS[("D", constraint.TIMING_TYPES[kind], cb.TABLES[edge])]]
    for (i, j), (value, width) in got.items():
        assert value == near(by_hand(TABLES_NS[("D", constraint.TIMING_TYPES[kind], cb.TABLES[edge])], i, j),
                             rel=1e-9), (i, j)
        assert value == near(bilinear(si(RELATED_NS), si(CONSTRAINED_NS), rows, cb.middles(si(RELATED_NS))[i],
                                      cb.middles(si(CONSTRAINED_NS))[j]), rel=1e-9), (i, j)
        assert width == near(max(0.05 * abs(value), 2 * PS), rel=1e-12), (i, j)


# ---------------------------------------------------------------------------------------------- compare

def base(pin: str, kind: str, edge: str, i: int, j: int) -> float:
    """A made-up direct value (s), different at each point."""
    n = ("D", "SCD", "SCE", "CLK").index(pin)
    return (100 + 40 * n + 20 * constraint.CONSTRAINTS.index(kind) if kind != constraint.PULSE else 300) * PS + \
        (10 * i + 3 * j + 1.5 * constraint.EDGES.index(edge)) * PS


def made_up_points(cell, larger: int) -> dict:
    """Each pin's points by key as parse returns them, on SIZES middles; the state `larger` of a pin of two
    states lies 7 ps above the other."""
    out = {}
    for pin in constraint.pins(cell):
        whole = constraint.plan(cell, pin, sizes=SIZES)
        out[pin] = {key: {"value": base(pin, *key[:2], *key[3:]) + (7 * PS if len(whole.states) == 2 and
                                                                      key[2] == larger else 0)}
                    for key in whole.points()}
    return out


@pytest.mark.parametrize("larger", [0, 1], ids=["state 0 larger", "state 1 larger"])
def test_compare_reads_each_table_at_its_pins_middles(tmp_path, larger):
    print(f"compare: every table at its pin's middles, SCD on other indices, direct the larger state "
          f"(state {larger})", flush=True)
    cell = cells.get_cell(CELL)
    own = {"SCD": (si(OTHER_RELATED_NS), si(OTHER_CONSTRAINED_NS))}
    tables = read(tmp_path, index=indices("SCD", OTHER_RELATED_NS, OTHER_CONSTRAINED_NS))
    rows = cb.compare(cell, tables, made_up_points(cell, larger))
    assert [constraint.plan(cell, p, sizes=SIZES).states for p in ("D", "SCD", "SCE", "CLK")] == \
        [(0,), (0,), (0, 1), (0, 1)]
    assert len(rows) == 3 * 2 * 2 * SIZES[0] * SIZES[1] + 2 * SIZES[0]

    # find each row by its place on its own pin's middles
    by_place = {}
    for r in rows:
        related, constrained = own.get(r.pin, (si(RELATED_NS), si(CONSTRAINED_NS)))
        i = cb.middles(related).index(r.related)
        j = 0 if r.constrained is None else cb.middles(constrained).index(r.constrained)
        by_place[(r.pin, r.timing_type, r.table_name, i, j)] = r
    assert len(by_place) == len(rows)

    # check every row against the oracle
    for (pin, kind, name, i, j), r in by_place.items():
        edge = next(e for e, n in cb.TABLES.items() if n == name)
        key = next(c for c, t in constraint.TIMING_TYPES.items() if t == kind)
        two = pin in ("SCE", "CLK")
        assert r.direct == near(base(pin, key, edge, i, j) + (7 * PS if two else 0), rel=1e-12), (pin, kind, i, j)
        if pin == "CLK":
            assert r.constrained is None
            v = si(TABLES_NS[(pin, kind, name)])
            assert r.table == near(v[i] + RELATED_SHARE * (v[i + 1] - v[i]), rel=1e-9), (name, i)
        else:
            related, constrained = own.get(pin, (si(RELATED_NS), si(CONSTRAINED_NS)))
            rows_s = [si(w) for w in TABLES_NS[(pin, kind, name)]]
            assert r.table == near(bilinear(related, constrained, rows_s, cb.middles(related)[i],
                                            cb.middles(constrained)[j]), rel=1e-12), (pin, kind, name, i, j)

    # check one point by hand: D setup rise at middles (1, 2) weighs 0.176, 0.147, 0.343, 0.269 ns
    hand = (0.75 * 2 / 3 * 0.176 + 0.25 * 2 / 3 * 0.147 + 0.75 / 3 * 0.343 + 0.25 / 3 * 0.269) * 1e-9
    assert by_place[("D", "setup_rising", "rise_constraint", 1, 2)].table == near(hand, rel=1e-12)
    assert by_place[("D", "setup_rising", "rise_constraint", 1, 2)].direct == near(116 * PS, rel=1e-12)

    # check a hold row: D hold fall at (0, 1), the formula's -(0.4 + ...) ns table
    r = by_place[("D", "hold_rising", "fall_constraint", 0, 1)]
    assert r.table == near(by_hand(TABLES_NS[("D", "hold_rising", "fall_constraint")], 0, 1), rel=1e-12)
    assert r.table < 0


# ---------------------------------------------------------------------------------------------- tables

def test_made_up_entries_all_differ():
    print("made-up Liberty: no two of its table entries are equal", flush=True)
    entries = [x for t in TABLES_NS.values() for r in t for x in (r if isinstance(r, list) else [r])]
    assert len(entries) == 3 * 2 * 2 * len(RELATED_NS) * len(CONSTRAINED_NS) + 2 * len(RELATED_NS)
    assert len({Decimal(x) for x in entries}) == len(entries)


def test_read_tables_of_the_made_up_liberty(tmp_path):
    print("read_tables: D, SCD, SCE setup_rising and hold_rising on 3 x 4, CLK min_pulse_width on 3", flush=True)
    tables = read(tmp_path)
    assert list(tables) == ["D", "SCD", "SCE", "CLK"]
    for pin, found in tables.items():
        kinds = [PULSE_TYPE] if pin == "CLK" else list(DATA_TYPES)
        assert [g.timing_type for g in found] == kinds
        for g in found:
            for name in cb.TABLES.values():
                t = g.table(name)
                assert t.related == near(si(RELATED_NS), rel=1e-12)
                assert t.constrained == (() if pin == "CLK" else near(si(CONSTRAINED_NS), rel=1e-12))
    setup, hold = tables["D"][0].table("rise_constraint"), tables["D"][1].table("rise_constraint")
    assert [[setup.point(i, j) for j in range(4)] for i in range(3)] == [si(r) for r in SETUP_NS]
    assert [[hold.point(i, j) for j in range(4)] for i in range(3)] == [si(r) for r in HOLD_NS]
    pulse = tables["CLK"][0].table("fall_constraint")
    assert [pulse.point(i, 0) for i in range(3)] == si(PULSE_NS["fall_constraint"])


def test_pins_on_different_indices_read_each_on_its_own(tmp_path):
    print("read_tables: SCD and CLK on indices of their own read fine, each pin's axes its own middles", flush=True)
    index = indices("SCD", OTHER_RELATED_NS, OTHER_CONSTRAINED_NS) | indices("CLK", OTHER_RELATED_NS, [])
    tables = read(tmp_path, index=index)
    assert list(tables) == ["D", "SCD", "SCE", "CLK"]
    own = {"SCD": (OTHER_RELATED_NS, OTHER_CONSTRAINED_NS), "CLK": (OTHER_RELATED_NS, None)}
    for pin, found in tables.items():
        related, constrained = own.get(pin, (RELATED_NS, CONSTRAINED_NS))
        for g in found:
            for name in cb.TABLES.values():
                t = g.table(name)
                assert t.related == near(si(related), rel=1e-12), (pin, g.timing_type, name)
                assert t.constrained == (() if constrained is None else near(si(constrained), rel=1e-12))
        clock, data = cb.axes(found)
        assert clock == near(cb.middles(si(related)), rel=1e-12), pin
        assert data == ([0.0] if constrained is None else near(cb.middles(si(constrained)), rel=1e-12)), pin
    assert cb.axes(tables["SCD"])[0][0] != cb.axes(tables["D"])[0][0]


DIFFERING = {
    "SCD hold fall constrained one digit off": (
        ("SCD", "hold_rising", "fall_constraint"), (RELATED_NS, ["0.01", "0.04", "0.16", "0.6400001"])),
    "D setup fall related": (("D", "setup_rising", "fall_constraint"), (["0.01", "0.1", "0.81"], CONSTRAINED_NS)),
    "SCE hold rise both": (("SCE", "hold_rising", "rise_constraint"), (OTHER_RELATED_NS, OTHER_CONSTRAINED_NS)),
    "CLK pulse fall": (("CLK", PULSE_TYPE, "fall_constraint"), (["0.01", "0.2", "0.81"], [])),
}


@pytest.mark.parametrize("place, other", DIFFERING.values(), ids=DIFFERING.keys())
def test_a_table_whose_indices_differ_from_its_pins_others_fails(tmp_path, place, other):
    print(f"read_tables: {' '.join(place)} on related {', '.join(other[0])} and constrained "
          f"{', '.join(other[1]) or 'none'} ns, its pin's other tables not, fails", flush=True)
    pin, kind, name = place
    with pytest.raises(YocinError, match=rf"{pin} {kind} related to CLK, default group, {name}: its indices differ "
                                         r"from the pin's other tables'"):
        read(tmp_path, index={place: other})


def test_a_pins_first_table_on_other_indices_fails(tmp_path):
    print("read_tables: CLK pulse rise, the pin's first table, on another related index fails at the pin's next "
          "table", flush=True)
    place = ("CLK", PULSE_TYPE, "rise_constraint")
    with pytest.raises(YocinError, match=r"CLK min_pulse_width related to CLK, default group, fall_constraint: its "
                                         r"indices differ from the pin's other tables'"):
        read(tmp_path, index={place: (["0.01", "0.2", "0.81"], [])})


def test_a_missing_setup_rising_group_fails(tmp_path):
    print("read_tables: SCE without a setup_rising group fails", flush=True)
    with pytest.raises(YocinError, match=rf"cell {CELL} has 0 default setup_rising groups of SCE related to CLK"):
        read(tmp_path, timing_type={("SCE", "setup_rising"): "setup_falling"})


def test_committed_liberty_reads_on_its_own_indices():
    print(f"read_tables: the committed {CELL} at {CORNER}, each pin on the indices its tables write", flush=True)
    text = COMMITTED.read_text()
    assert re.search(r'time_unit : "1ns";', text)
    assert set(re.findall(r'variable_1 : "(\w+)";\s*variable_2 : "constrained_pin_transition"', text)) == \
        {"related_pin_transition"}

    # take each pin's written indices
    tables = cb.read_tables(COMMITTED, cells.get_cell(CELL))
    assert list(tables) == ["D", "SCD", "SCE", "CLK"]
    for pin, found in tables.items():
        body = text[text.index(f'pin ("{pin}")'):]
        body = body[:body.index("\n            }\n        }")] if "\n            }\n        }" in body else body
        written = re.findall(r'_constraint \("[^"]*"\) \{\s*index_1 \("([^"]*)"\);(?:\s*index_2 \("([^"]*)"\);)?', body)
        assert len(set(written)) == 1, (pin, set(written))
        related = si(w.strip() for w in written[0][0].split(","))
        constrained = si(w.strip() for w in written[0][1].split(",")) if written[0][1] else []

        # check every table and the pin's axes
        for g in found:
            for name in cb.TABLES.values():
                t = g.table(name)
                assert t.related == near(related, rel=1e-12)
                assert t.constrained == (() if g.timing_type == PULSE_TYPE else near(constrained, rel=1e-12))
        clock, data = cb.axes(found)
        assert clock == near(cb.middles(related), rel=1e-12)
        assert data == ([0.0] if pin == "CLK" else near(cb.middles(constrained), rel=1e-12))


# ---------------------------------------------------------------------------------------------- setup

def options(*argv: str) -> argparse.Namespace:
    parser = argparse.ArgumentParser()
    cb.add_parser(parser.add_subparsers())
    return parser.parse_args(["constraintbetween", *argv])


def test_setup_takes_the_options_without_signoff(no_signoff, tmp_path):
    print("setup: corner, work and jobs from the options when signoff sets nothing", flush=True)
    s = cb.setup(options("--corner", CORNER, "--work", str(tmp_path / "work"), "--jobs", "2"))
    assert (s.cell, s.corner, s.lib, s.netlist_dir, s.work, s.jobs) == \
        (CELL, CORNER, COMMITTED, ROOT / "netlists", tmp_path / "work", 2)


def test_setup_takes_signoff_dir_and_corner(no_signoff, tmp_path):
    print("setup: SIGNOFF_DIR and SIGNOFF_CORNER override --work and --corner", flush=True)
    no_signoff.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    no_signoff.setenv("SIGNOFF_CORNER", CORNER)
    s = cb.setup(options("--corner", "made_up_corner", "--work", str(tmp_path / "work")))
    assert (s.corner, s.lib, s.work, s.netlist_dir) == (CORNER, COMMITTED, tmp_path / "signoff", ROOT / "netlists")


def test_setup_copies_signoff_netlist(no_signoff, tmp_path):
    print("setup: SIGNOFF_NETLIST is copied under the name the deck includes", flush=True)
    given = tmp_path / "extracted.spice"
    given.write_text("* made up\n")
    no_signoff.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    no_signoff.setenv("SIGNOFF_NETLIST", str(given))
    s = cb.setup(options())
    assert s.netlist_dir == tmp_path / "signoff" / "netlist"
    assert (s.netlist_dir / f"{CELL}.spice").read_text() == "* made up\n"


def test_setup_with_a_missing_signoff_netlist_fails(no_signoff, tmp_path):
    print("setup: SIGNOFF_NETLIST naming a missing file fails", flush=True)
    no_signoff.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    no_signoff.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(YocinError, match=r"signoff's netlist .*none\.spice is missing"):
        cb.setup(options())


def test_setup_with_a_missing_liberty_fails(no_signoff, tmp_path):
    print("setup: a corner without a Liberty fails", flush=True)
    with pytest.raises(YocinError, match=rf"Liberty .*made_up_corner/{CELL}\.lib is missing"):
        cb.setup(options("--corner", "made_up_corner", "--work", str(tmp_path)))
