"""NLDM tables from block 3."""

from __future__ import annotations

from yocin import SLOWEST_TIE, YocinError, cells as cellmod, first_largest
from yocin.session import T_START, resolve_picks
from yocin.waveform import RAIL, output_edge


def measure(rec: dict, out_edge: str, vdd: float, where: str) -> tuple[float, float]:
    """(delay, transition) in seconds from one block-2/3 step record; fails on anything not physical."""
    if not rec["o_a"] < rec["o_b"]:
        raise YocinError(f"{where}: output window reversed (o_a {rec['o_a']:.4e} >= o_b {rec['o_b']:.4e})")
    final = vdd if out_edge == "rise" else 0.0
    if abs(rec["v_end"] - final) > RAIL * vdd:
        raise YocinError(f"{where}: output ends at {rec['v_end']:.3f} V, not within {RAIL:.0%} of vdd of {final} V")
    return rec["t_out"] - rec["t_in"], rec["o_b"] - rec["o_a"]


def disable_measure(rec: dict, out_edge: str, before: int, vdd: float, where: str) -> tuple[float, float]:
    """A three_state_disable point's (delay, transition) in seconds: the delay from the input's threshold to the
    output's move of session.DISABLE_MOVE of vdd under the pull, the transition the released output's between the
    slew thresholds under the same pull. The driven output must sit within RAIL of its rail before the edge (a
    pull that fights the driver harder would move it off), the move must go the output edge's way, and it must
    come after the input's edge starts."""
    rail = before * vdd
    if abs(rec["z0"] - rail) > RAIL * vdd:
        raise YocinError(f"{where}: the driven output sits at {rec['z0']:.3f} V before the edge, more than "
                         f"{RAIL * 100:g} % of vdd off its rail {rail:g} V: the pull holds it off")
    if (out_edge == "rise") != (before == 0):
        raise YocinError(f"{where}: a {out_edge} move from the {'low' if before == 0 else 'high'} rail")
    # a slow input weakens the driver before its threshold, so the move may come first and the delay be
    # negative; it may not come before the input starts to move
    if not rec["t_mv"] > T_START:
        raise YocinError(f"{where}: the output moved at {rec['t_mv']:.4e} s, before the input's edge starts "
                         f"({T_START:.4e} s)")
    if not rec["o_a"] < rec["o_b"]:
        raise YocinError(f"{where}: output window reversed (o_a {rec['o_a']:.4e} >= o_b {rec['o_b']:.4e})")
    return rec["t_mv"] - rec["t_in"], rec["o_b"] - rec["o_a"]


def stored_level(rec: dict, want: int, vdd: float, where: str) -> None:
    """A step of a cell with an ff group: the stored output's level at the measured edge's start (q0) must be the
    level its prologue stored, within RAIL of vdd."""
    if abs(rec["q0"] - want * vdd) > RAIL * vdd:
        raise YocinError(f"{where}: the stored output is at {rec['q0']:.3f} V before the edge, but the prologue "
                         f"stored {want} ({want * vdd:g} V)")


def slowest(candidates: list[tuple[dict, float]], where: str) -> dict:
    """The state whose nominal delay is largest; ties keep the first in side-state order."""
    return first_largest(candidates, where)


def grid_table(pts: list[tuple], where: str) -> tuple[list, list, list, list]:
    """(slews, loads, delay[i][j], transition[i][j]) of one state's grid points (i, j, sl, ld, d, t)."""
    ni = max(p[0] for p in pts) + 1
    nj = max(p[1] for p in pts) + 1
    if len(pts) != ni * nj or len({(p[0], p[1]) for p in pts}) != len(pts):
        raise YocinError(f"{where}: grid has {len(pts)} points, not {ni} x {nj}")
    slews, loads = [0.0] * ni, [0.0] * nj
    delay = [[0.0] * nj for _ in range(ni)]
    trans = [[0.0] * nj for _ in range(ni)]
    for i, j, sl, ld, d, t in pts:
        slews[i], loads[j], delay[i][j], trans[i][j] = sl, ld, d, t
    return slews, loads, delay, trans


def _state(st: dict) -> str:
    return ", ".join(f"{k}={v}" for k, v in st.items()) or "none"


def _rising_with_load(delay: list, slews: list, loads: list, where: str) -> None:
    for i in range(len(slews)):
        for j in range(1, len(loads)):
            if delay[i][j] <= delay[i][j - 1]:
                raise YocinError(f"{where}: delay not rising with load at slew "
                                 f"{slews[i]:.4e}: loads {loads[j - 1]:.4e} -> {loads[j]:.4e} give "
                                 f"{delay[i][j - 1]:.4e} -> {delay[i][j]:.4e}")


def build(cell, steps, results: dict[int, dict], vdd: float) -> list[dict]:
    """Timing groups: per (related pin, output, timing_sense) a default group with its two delay tables
    (`when` None), then, where the related pin has more than one sensitising side state for the output (of
    either sense), one group per state of the arc's sense with `when` = that state (side pin -> level) and the
    state's own tables.

    A default group starts from the slowest state at the nominal point, and where another state of its sense is
    slower at a grid point that point takes the slower state's delay (signoff's arcs judge a table without `when`
    against the slowest state). Its transition stays the nominal pick's wherever the pick's delay lies within
    SLOWEST_TIE of the slowest, so that it follows one state where tied states trade places from point to point,
    and is the slowest state's elsewhere. `per_point` lists the points that take another state than the nominal
    pick, for the Liberty comment.
    Delay runs from the input's input threshold to the output's output threshold; transition is the time
    between the output's slew thresholds. Tables are in seconds, index slews (s) and loads (F); [slew index]
    [load index].
    """
    nominal: dict = {}
    grids: dict = {}
    for s in resolve_picks(cell, steps, results):
        if s.block != 3:
            continue
        out_edge = s.out_edge or output_edge(s.edge, s.sense)
        rec = results.get(s.id)
        if rec is None:
            raise YocinError(f"{cell.name}: {s.pin}->{s.output} {s.sense} input {s.edge}: the stored result lacks "
                             f"state {_state(s.state)} ({s.kind} step {s.id})")
        where = (f"{cell.name}: {s.pin}->{s.output} {s.sense} input {s.edge} state {s.state} "
                 f"slew {rec['sl']:.4e} load {rec['ld']:.4e}")
        if s.stored:
            stored_level(rec, s.held[s.output], vdd, f"{cell.name}/{s.pin} state {_state(s.state)}")
        if s.timing_type == "three_state_disable":
            d, t = disable_measure(rec, out_edge, s.held[s.output], vdd, where)
        else:
            d, t = measure(rec, out_edge, vdd, where)
        arc = (s.pin, s.output, s.sense, s.timing_type)
        key = tuple(sorted(s.state.items()))
        if s.kind == "nominal":
            nominal.setdefault((arc, out_edge), []).append((s.state, d))
        else:
            grids.setdefault((arc, out_edge, key), []).append((s.i, s.j, rec["sl"], rec["ld"], d, t))
    groups: dict = {}
    by_key = {(a.related_pin, a.output, a.timing_sense, a.timing_type): a for a in cellmod.arcs(cell)}
    for (arc, out_edge), cands in nominal.items():
        kind = "" if arc[3] == "combinational" else f" {arc[3]}"
        where = f"{cell.name}: {arc[0]}->{arc[1]} {arc[2]}{kind} output {out_edge}"
        # the function's sensitising states of this arc, each measured: none missing, none extra
        if arc[3] == "combinational":
            every = cellmod.sensitising_states(cell, arc[0], arc[1])
            want = [st.side for st in every if st.sense == arc[2]]
        else:
            # a three-state arc: its states that time this output edge
            if arc not in by_key:
                raise YocinError(f"{where}: the cell has no such arc")
            every = by_key[arc].states
            # a rising_edge state names the stored level too, which the steps' side states leave out
            want = [{p: v for p, v in st.side.items() if p in cell.inputs} for st in every
                    if out_edge in [o for _, o in cellmod.arc_edges(by_key[arc], st)]]
        have = [st for st, _ in cands]
        for st in want:
            if st not in have:
                raise YocinError(f"{where}: the stored result lacks sensitising state {_state(st)}")
        for st in have:
            if st not in want:
                raise YocinError(f"{where}: state {_state(st)} is not a sensitising state of the arc")
        state = slowest(cands, where)
        # the nominal pick first: a tie at a grid point keeps it
        order = [state] + [s for s, _ in cands if s != state]
        tabs = []
        for st in order:
            pts = grids.get((arc, out_edge, tuple(sorted(st.items()))))
            if not pts and arc[3] == "rising_edge" and st != state:
                # a rising_edge arc's grid runs in its slowest nominal state alone
                continue
            if not pts:
                raise YocinError(f"{where}: no grid in state {st}")
            tabs.append((st, grid_table(pts, f"{where} state {st}")))
        slews, loads = tabs[0][1][0], tabs[0][1][1]
        for st, (sl_, ld_, _, _) in tabs[1:]:
            if sl_ != slews or ld_ != loads:
                raise YocinError(f"{where}: state {st} has another grid than state {state}")
        ni, nj = len(slews), len(loads)
        delay = [[0.0] * nj for _ in range(ni)]
        trans = [[0.0] * nj for _ in range(ni)]
        per_point = []
        for i in range(ni):
            for j in range(nj):
                # the slowest state at this point: the largest delay, the first in `order` on a tie
                best = 0
                for n in range(1, len(tabs)):
                    if tabs[n][1][2][i][j] > tabs[best][1][2][i][j]:
                        best = n
                delay[i][j] = tabs[best][1][2][i][j]

                # keep the nominal pick's transition while its delay ties with the slowest
                top = delay[i][j]
                slow = 0 if tabs[0][1][2][i][j] >= top - SLOWEST_TIE * abs(top) else best
                trans[i][j] = tabs[slow][1][3][i][j]
                if best or slow:
                    per_point.append(dict(i=i, j=j, state=tabs[best][0], transition_state=tabs[slow][0],
                                          delay=delay[i][j], nominal_pick=tabs[0][1][2][i][j]))
        _rising_with_load(delay, slews, loads, f"{where} (slowest state per point)")
        g = groups.setdefault(arc, dict(related_pin=arc[0], output=arc[1], timing_sense=arc[2],
                                        timing_type=arc[3], when=None, tables={}, states={},
                                        when_groups={}))
        g["tables"][out_edge] = dict(slews=slews, loads=loads, delay=delay, transition=trans)
        g["states"][out_edge] = state
        g.setdefault("per_point", {})[out_edge] = per_point
        # a state group where the pin has more than one sensitising state for this output, whatever their
        # senses: a non-unate arc's single state of one sense gets its group too
        # a rising_edge arc's states differ in data levels that its closed master ignores: no state groups
        if len(every) > 1 and arc[3] != "rising_edge":
            by_state = {tuple(sorted(st.items())): tb for st, tb in tabs}
            for st in want:
                _, _, d, t = by_state[tuple(sorted(st.items()))]
                _rising_with_load(d, slews, loads, f"{where} state {_state(st)}")
                w = g["when_groups"].setdefault(tuple(st.items()), dict(
                    related_pin=arc[0], output=arc[1], timing_sense=arc[2], timing_type=arc[3],
                    when=dict(st), tables={}, states={}))
                w["tables"][out_edge] = dict(slews=slews, loads=loads, delay=d, transition=t)
                w["states"][out_edge] = dict(st)
    out = []
    for arc, g in groups.items():
        if set(g["tables"]) != {"rise", "fall"}:
            raise YocinError(f"{cell.name}: {arc[0]}->{arc[1]} lacks a {'rise' if 'rise' not in g['tables'] else 'fall'} table")
        states = list(g.pop("when_groups").values())
        for w in states:
            # a three-state arc's state times one output edge
            if arc[3] != "combinational" and len(w["tables"]) == 1:
                continue
            if set(w["tables"]) != {"rise", "fall"}:
                raise YocinError(f"{cell.name}: {arc[0]}->{arc[1]} state {_state(w['when'])} lacks a "
                                 f"{'rise' if 'rise' not in w['tables'] else 'fall'} table")
        out.append(g)
        out.extend(states)
    return out


def per_point_notes(groups: list[dict]) -> list[str]:
    """One line per table that takes another state than the nominal pick at some grid point (Liberty header)."""
    out = []
    for g in groups:
        for out_edge in ("rise", "fall"):
            pts = g.get("per_point", {}).get(out_edge, [])
            if not pts:
                continue
            st = ", ".join(f"{k}={v}" for k, v in g["states"][out_edge].items()) or "none"
            n = len(g["tables"][out_edge]["slews"]) * len(g["tables"][out_edge]["loads"])
            arc = f"{g['related_pin']}->{g['output']} {g['timing_sense']}"

            # list the delay's points, then the transition's
            slower = [p for p in pts if p["state"] != g["states"][out_edge]]
            if slower:
                worst = max(p["delay"] / p["nominal_pick"] - 1 for p in slower)
                where = " ".join(f"({p['i']},{p['j']}):" + ",".join(f"{k}={v}" for k, v in p["state"].items())
                                 for p in slower)
                out.append(f"cell_{out_edge} of {arc}: the nominal point's slowest side state ({st}) is not the "
                           f"slowest at {len(slower)} of {n} grid points; those take the slowest state there "
                           f"(delay up to {worst:+.2%}), (slew index, load index):state {where}")
            other = [p for p in pts if p["transition_state"] != g["states"][out_edge]]
            if other:
                where = " ".join(f"({p['i']},{p['j']}):" + ",".join(f"{k}={v}" for k, v in
                                                                     p["transition_state"].items()) for p in other)
                out.append(f"{out_edge}_transition of {arc}: the nominal point's slowest side state ({st}) is more "
                           f"than {SLOWEST_TIE:.0%} faster than the slowest at {len(other)} of {n} grid points; those "
                           f"take the slowest state's transition, (slew index, load index):state {where}")
    return out
