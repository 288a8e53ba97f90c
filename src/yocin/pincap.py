"""Pin capacitance from block 1."""

from __future__ import annotations

from yocin import YocinError, first_largest, session
from yocin.waveform import RAIL


def capacitance(q: float, t_a: float, t_b: float, edge: str, frac: float, vdd: float, where: str) -> float:
    """C = |Q| / ((upper - lower) / 100 x vdd) in farads, Q the pin's own source charge over [t_a, t_b], the
    input's crossings of the slew thresholds in the order the edge meets them; fails on a reversed window or a
    wrong sign."""
    # check the window first: a reversed integ window gives 0 in ngspice, with no error
    if not t_a < t_b:
        raise YocinError(f"{where}: window reversed or empty (t_a {t_a:.4e} s >= t_b {t_b:.4e} s)")
    # check the sign before any absolute value: charge flows into the pin on a rising input, out on a falling one
    if edge == "rise" and not q > 0:
        raise YocinError(f"{where}: rising input drew charge {q:.4e} C, not into the pin")
    if edge == "fall" and not q < 0:
        raise YocinError(f"{where}: falling input drew charge {q:.4e} C, not out of the pin")
    if edge not in ("rise", "fall"):
        raise YocinError(f"{where}: edge {edge!r}")
    c = abs(q) / (frac * vdd)
    if not c > 0:
        raise YocinError(f"{where}: C = {c:.4e} F is not positive")
    return c


SWING_LIMIT = 0.10   # share of vdd: the most a driver-off output may move while a quiet pin switches


def check_swing(cell, steps, results: dict[int, dict], vdd: float) -> None:
    """Every block-1 step of a quiet pin in a cell with a three-state output: the outputs' largest peak-to-peak
    swing in the free run must stay within SWING_LIMIT of vdd, or the driver is not off. The first step past it
    fails, naming cell, pin, the step and the swing. A quiet step without a swing figure fails too."""
    for s in steps:
        if s.block != 1 or cell.pin_class[s.pin] != "quiet" or not s.swing:
            continue
        rec = results[s.id]
        where = f"{cell.name}/{s.pin}: {s.where()} slew {rec['sl']:.4e} load {rec['ld']:.4e}"
        if "swing" not in rec:
            raise YocinError(f"{where}: no swing of the outputs in the record")
        if not rec["swing"] <= SWING_LIMIT * vdd:
            raise YocinError(f"{where}: the outputs swing {rec['swing']:.3f} V peak to peak with the driver off, more "
                             f"than {SWING_LIMIT * 100:g} % of vdd ({SWING_LIMIT * vdd:.3f} V): the driver is not off")


def step_caps(rec: dict, edge: str, frac: float, vdd: float, where: str) -> tuple[float, float, float]:
    """(C_switching, C_held, Miller = C_switching - C_held, signed) in farads for one block-1 step record. X_sw
    drives its load, X_hold ties each output to its level before the edge, so the free run must find every
    output there (v_pre, the largest distance, within RAIL of vdd): a state that leaves an output floating or
    between the rails fails the step."""
    if not rec["v_pre"] <= RAIL * vdd:
        raise YocinError(f"{where}: an output sits {rec['v_pre']:.3f} V from its pre-edge rail before the edge "
                         f"(more than {RAIL:.0%} of vdd): floating, between the rails or, for a stored output, "
                         f"not the level its prologue stored, so the held run would force it")
    c_sw = capacitance(rec["q_sw"], rec["w_a"], rec["w_b"], edge, frac, vdd, where + " X_sw")
    c_hold = capacitance(rec["q_hold"], rec["wh_a"], rec["wh_b"], edge, frac, vdd, where + " X_hold")
    return c_sw, c_hold, c_sw - c_hold


def stored_before(cell, s, rec: dict, vdd: float) -> None:
    """A block-1 step of a cell with an ff group: its output must show the level the prologue stored before the
    edge. v_pre is its distance from that level, so the level seen is that far from the rail toward the other."""
    from yocin import cells as cellmod
    if getattr(cell, "ff", None) is None:
        return
    for o in cell.outputs:
        if not cellmod.stored_output(cell, o) or rec["v_pre"] <= RAIL * vdd:
            continue
        want = s.held[o]
        seen = rec["v_pre"] if want == 0 else vdd - rec["v_pre"]
        st = ", ".join(f"{k}={v}" for k, v in s.state.items())
        raise YocinError(f"{cell.name}/{s.pin} {s.edge}, state {st}: {o} shows {seen:.3f} V before the edge, but the "
                         f"prologue stored {want} ({want * vdd:g} V)")


def nominal_mean(c_switching: list[float], where: str) -> float:
    """Liberty's rise/fall_capacitance of a pin edge: the mean of C(switching) over the sensitising side states
    at the nominal point (architecture 5.7); the bench's C_nom is the same figure."""
    if not c_switching:
        raise YocinError(f"{where}: no sensitising state at the nominal point")
    return sum(c_switching) / len(c_switching)


def largest(states: list[tuple[dict, float]], where: str) -> dict:
    """The state with the largest C; ties keep the first in side-state order."""
    return first_largest(states, where)


def build(cell, steps, results: dict[int, dict], frac: dict[str, float], vdd: float) -> dict:
    """Per pin and edge: nominal states, the table in the largest-C sensitising state (the deck's pick, checked
    in session.resolve_tables), Liberty figures.

    Returns {pin: {edge: {...}}, with figures in farads and seconds; the caller converts units.
    """
    F = 1e15
    out: dict = {}
    tables: dict = {}
    for s in session.resolve_tables(cell, steps, results):
        if s.block != 1:
            continue
        rec = results[s.id]
        stored_before(cell, s, rec, vdd)
        c_sw, c_hold, miller = step_caps(rec, s.edge, frac[s.edge], vdd, f"{cell.name}: {s.where()} "
                                         f"slew {rec['sl']:.4e} load {rec['ld']:.4e}")
        e = out.setdefault(s.pin, {}).setdefault(s.edge, {"nominal_states": [], "grid": []})
        entry = dict(state=s.state, sensitising=s.sensitising, output=s.output, slew=rec["sl"], load=rec["ld"],
                     c_switching=c_sw, c_held=c_hold, miller=miller, i=s.i, j=s.j,
                     outputs_before=s.held)
        if s.kind == "nominal":
            e["nominal_states"].append(entry)
        else:
            key = tuple(sorted(s.state.items()))
            tables.setdefault((s.pin, s.edge, key), []).append(entry)
            e["grid"].append(entry)
    result = {}
    for pin, edges in out.items():
        result[pin] = {}
        for edge, e in edges.items():
            where = f"{cell.name}/{pin} {edge}"
            sens = [x for x in e["nominal_states"] if x["sensitising"]]
            if not sens:
                raise YocinError(f"{where}: no sensitising state at the nominal point")
            # the table's state: the deck ran one, its pick of the largest C, checked within the printed digits
            # by session.resolve_tables; where a plan holds several, the largest-C one among them
            tabled = [x for x in sens if (pin, edge, tuple(sorted(x["state"].items()))) in tables]
            if not tabled:
                raise YocinError(f"{where}: no table in any sensitising state")
            state = largest([(x["state"], x["c_switching"]) for x in tabled], where)
            key = tuple(sorted(state.items()))
            grid = tables[(pin, edge, key)]
            ni = max(g["i"] for g in grid) + 1
            nj = max(g["j"] for g in grid) + 1
            if len(grid) != ni * nj:
                raise YocinError(f"{where}: table has {len(grid)} points, not {ni} x {nj}")
            slews = [0.0] * ni
            loads = [0.0] * nj
            tab = {k: [[0.0] * nj for _ in range(ni)] for k in ("c_switching", "c_held", "miller")}
            for g in grid:
                slews[g["i"]] = g["slew"]
                loads[g["j"]] = g["load"]
                for k in tab:
                    tab[k][g["i"]][g["j"]] = g[k] * F
            if any(b <= a for a, b in zip(slews, slews[1:])) or any(b <= a for a, b in zip(loads, loads[1:])):
                raise YocinError(f"{where}: table axes do not rise: slews {slews}, loads {loads}")
            everything = [x["c_switching"] for x in e["nominal_states"]] + [g["c_switching"] for g in e["grid"]]
            result[pin][edge] = dict(
                output=grid[0]["output"], state=state, outputs_before=grid[0]["outputs_before"],
                slew_ps=[x * 1e12 for x in slews], load_ff=[x * F for x in loads], **tab,
                nominal_states=[dict(state=x["state"], sensitising=x["sensitising"],
                                     outputs_before=x["outputs_before"],
                                     c_switching=x["c_switching"] * F, c_held=x["c_held"] * F,
                                     miller=x["miller"] * F) for x in e["nominal_states"]],
                # Liberty figures (farads): mean over sensitising states at the nominal point;
                # range over every state at the nominal point and the table's grid points (architecture 5.7)
                liberty=dict(mean=nominal_mean([x["c_switching"] for x in sens], where),
                             range=(min(everything), max(everything))),
            )
    return result


def by_output(cell, caps: dict) -> dict:
    """Each pin edge of caps (from build) with what a cell of several outputs needs said: switching_outputs, the
    outputs that switch in the table's state, and largest_by_output, per output the pin sensitises, its own
    largest-C sensitising state at the nominal point with the outputs' levels before the edge and C (fF) there.
    A pin that no output follows (quiet, clock) has neither."""
    from yocin import cells as cellmod
    out = {}
    for pin, edges in caps.items():
        following = cell.pin_class[pin] == "switching"
        sides = {o: [st.side for st in cellmod.sensitising_states(cell, pin, o)] for o in cell.outputs} \
            if following else {}
        # a pin that turns a three-state output on or off switches it through its enable arcs
        for a in cellmod.arcs(cell) if following else []:
            if a.related_pin == pin and a.timing_type == "three_state_enable":
                sides[a.output] += [st.side for st in a.states if st.side not in sides[a.output]]
        out[pin] = {}
        for edge, e in edges.items():
            where = f"{cell.name}/{pin} {edge}"
            largest_by_output = {}
            for o, ss in sides.items():
                if not ss:
                    continue
                # the nominal points of the output's own sensitising states, in side-state order
                mine = [x for x in e["nominal_states"] if x["state"] in ss]
                if len(mine) != len(ss):
                    raise YocinError(f"{where}: {len(mine)} nominal points in the {len(ss)} states that "
                                     f"sensitise {o}")
                best = first_largest([(x, x["c_switching"]) for x in mine], f"{where} -> {o}")
                largest_by_output[o] = dict(state=best["state"], outputs_before=best["outputs_before"],
                                            c_switching=best["c_switching"])
            switching = [o for o, ss in sides.items() if e["state"] in ss]
            if following and not switching:
                raise YocinError(f"{where}: no output switches in the table's state {e['state']}")
            out[pin][edge] = dict(e, switching_outputs=switching, largest_by_output=largest_by_output)
    return out


def output_caps(cell, steps, results: dict[int, dict], frac: dict[str, float], vdd: float) -> dict:
    """Per three-state output and edge, its own capacitance with the driver off (block 4): C at the nominal slew
    in each input state that turns it off, its table over the capacitance grid's slews in each such state, and
    Liberty's figure, the mean over those states at the nominal slew. Figures in farads and seconds. A state or
    slew missing, doubled or out of order fails, naming it."""
    out: dict = {}
    for s in steps:
        if s.block != 4:
            continue
        rec = results[s.id]
        where = f"{cell.name}: {s.where()} slew {rec['sl']:.4e}"
        c = capacitance(rec["q"], rec["w_a"], rec["w_b"], s.edge, frac[s.edge], vdd, where)
        e = out.setdefault(s.pin, {}).setdefault(s.edge, {"nominal": {}, "grid": {}})
        key = tuple(sorted(s.state.items()))
        if s.kind == "nominal":
            if key in e["nominal"]:
                raise YocinError(f"{where}: nominal point twice")
            e["nominal"][key] = (s.state, c)
        else:
            pts = e["grid"].setdefault(key, {})
            if s.i in pts:
                raise YocinError(f"{where}: slew point {s.i} twice")
            pts[s.i] = (rec["sl"], c)
    result = {}
    for o, edges in out.items():
        result[o] = {}
        for edge, e in edges.items():
            where = f"{cell.name}/{o} {edge}"
            # a bench plan runs the nominal slew alone
            if e["grid"] and set(e["grid"]) != set(e["nominal"]):
                raise YocinError(f"{where}: the slew table's states differ from the nominal point's")
            slews = None
            states = []
            for key, (state, c_nom) in e["nominal"].items():
                pts = e["grid"].get(key, {})
                if sorted(pts) != list(range(len(pts))):
                    raise YocinError(f"{where} state {state}: slew points {sorted(pts)} are not 0 to {len(pts) - 1}")
                sl = [pts[i][0] for i in range(len(pts))]
                if slews is None:
                    slews = sl
                elif sl != slews:
                    raise YocinError(f"{where} state {state}: another slew axis than the first state's")
                if any(b <= a for a, b in zip(sl, sl[1:])):
                    raise YocinError(f"{where} state {state}: slews do not rise: {sl}")
                states.append(dict(state=state, c_nominal=c_nom, c=[pts[i][1] for i in range(len(pts))]))
            result[o][edge] = dict(slews=slews, states=states,
                                   liberty=dict(mean=nominal_mean([x["c_nominal"] for x in states], where)))
    return result
