"""A gate driving copies of its own input."""

from __future__ import annotations

from pathlib import Path

from yocin import ROOT, YocinError
from yocin import cells as cellmod
from yocin import folders, session, waveform

DECK = ROOT / "benches" / "selfload.sp.j2"
FANOUTS = (2, 6)        # receivers per deck: the slope's two points
SETTLE = 2e-9           # between the rising input's end and the falling input, and after the fall
G_BOUND = 0.15          # |g2 / g - 1| at most this
P_BOUND = 0.30          # |p2 / p - 1| at most this
FITS = ("rise", "fall", "mean")
EDGES = ("rise", "fall")
FIELDS = ("n", "d_rise", "d_fall", "s_out_rise", "s_out_fall")


def arc_state(cell, row: dict) -> cellmod.State:
    """The row's side state as a sensitising state of its arc: every other input at 0 or 1, and the
    output toggling between pin = 0 and pin = 1 (else the receivers would not switch)."""
    pin, out = row["pin"], row["output"]
    others = [p for p in cell.inputs if p != pin]
    if sorted(row["state"]) != sorted(others):
        raise YocinError(f"{cell.name} {pin}: state {row['state']} does not set exactly the other inputs {others}")
    for st in cellmod.sensitising_states(cell, pin, out):
        if st.side == row["state"]:
            if st.low is None or st.high is None:
                raise YocinError(f"{cell.name} {pin}: {out} is high impedance in state {row['state']}")
            return st
    raise YocinError(f"{cell.name} {pin}: state {row['state']} does not sensitise {out}")


def render(corner, th, nominal: dict, models: Path, netlist: Path, supplies: dict[str, str], cell_name: str,
           row: dict, n: int, run_dir: Path | None = None, reltol: float = session.REFTOL) -> str:
    """The deck of one fan-out n: the driver and n receivers, nothing idle. The receivers' other inputs stand
    at the row's side state, so that their outputs switch as in the session, whose C_in holds the Miller part
    of a switching output; each receiver's output carries load_nom."""
    if n not in FANOUTS:
        raise YocinError(f"selfload: fan-out {n} is none of {FANOUTS}")
    cell = cellmod.get_cell(cell_name)
    if len(cell.outputs) != 1:
        raise YocinError(f"{cell_name}: selfload loads the one output of a cell; it has {list(cell.outputs)}")
    ports = session.subckt_ports(netlist, cell_name)
    session.check_ports(cell, ports, supplies, netlist)
    pin, out = row["pin"], row["output"]
    st = arc_state(cell, row)
    # the arc's direction from the function in this state; the row's timing_sense must agree
    on_rise = "rise" if st.high > st.low else "fall"
    if on_rise != waveform.output_edge("rise", row["sense"]):
        raise YocinError(f"{cell_name} {pin}: {out} {on_rise}s on a rising {pin} in state {row['state']}, "
                         f"against the row's {row['sense']}")
    on_fall = "fall" if on_rise == "rise" else "rise"
    vdd = corner.vdd
    # the driver's input at the FO-n stage slew of its edge, as the effort sweep drives h = n
    slews = session.effort_slews(nominal, f"selfload {cell_name} at {corner.name}")
    io = session.rise_then_fall(th, vdd, {e: slews[e][session.EFFORT_H.index(n)] for e in EDGES}, SETTLE)
    rise, fall = io["rise"], io["fall"]
    g, e = session.g, (lambda x: f"{x:.4e}")
    side_nets = {p: f"s_{p.lower()}" for p in row["state"]}

    def level(x: int) -> str:     # the cell's output in this state for input level x, in volts
        return g(vdd * (st.high if x else st.low))
    y_mid, y_end = st.high, st.low          # y after the rising input, and after the falling one
    return session.template(DECK).render(
        corner=corner, models=str(models), include=session.include_path(netlist, run_dir), reltol=reltol,
        cell=cell_name, pin=pin, output=out, sense=row["sense"], n=n,
        state_text=", ".join(f"{p}={v}" for p, v in row["state"].items()) or "none",
        side=[(p, side_nets[p], g(vdd * v)) for p, v in row["state"].items()],
        inst=lambda name, a, y: session.instance(name, ports, cell_name, {pin: a, out: y, **side_nets}, supplies),
        load_nom=e(float(nominal["load_nom"])), vdd=g(vdd), t_start=e(session.T_START), ramp_rise=e(io["ramp_rise"]),
        ramp_fall=e(io["ramp_fall"]), t_fall=e(io["t_fall"]), t_stop=e(io["t_stop"]),
        step_per_ramp=session.STEP_PER_RAMP, step_per_stop=session.STEP_PER_STOP,
        rail=g(waveform.RAIL * vdd), y_mid=level(1), y_end=level(0), r_mid=level(y_mid), r_end=level(y_end),
        out_on_rise=on_rise, out_on_fall=on_fall,
        vin_rise=g(rise.v_threshold_in), vin_fall=g(fall.v_threshold_in),
        vout_on_rise=g((rise if on_rise == "rise" else fall).v_threshold_out),
        vout_on_fall=g((rise if on_fall == "rise" else fall).v_threshold_out), **session.slew_levels(rise, fall))


def parse(text: str, where: str) -> dict:
    """n, the driver's delays (s) by output edge and its output transitions, from one deck's RESULT lines.
    An unknown block, a second line, a missing or unknown field, a non-number or a non-positive delay or
    transition fails."""
    out = session.one_record(text, where, "selfload deck", "selfload", FIELDS)
    n = int(out["n"])
    if n != out["n"]:
        raise YocinError(f"{where}: n = {out['n']} is not a whole number of receivers")
    return {"n": n, "rise": out["d_rise"], "fall": out["d_fall"],
            "s_out": {"rise": out["s_out_rise"], "fall": out["s_out_fall"]}}


def check(sim: dict, row: dict, tp: dict) -> dict:
    """Per output edge and on the edge mean: d at each fan-out, slope and intercept (s), g2 = slope / tau and
    p2 = intercept / tau with that edge's tau, the row's g and p, the errors g2/g - 1 and p2/p - 1, and
    g_ok = |g2/g - 1| <= G_BOUND (15 %), p_ok = |p2/p - 1| <= P_BOUND (30 %), each on its own.
    Bounds: tight enough that a C_in taken as C(inv_1 A) for every gate (which halves g) or a p halved fails.
    An edge without tau (tp[e] None: inv_1's fit missed) or without the row's g, p is not compared: g_ok and
    p_ok None, never a pass, and why says so. sim: {n: parse()} for n in FANOUTS; tp: effort.taus()."""
    if sorted(sim) != sorted(FANOUTS):
        raise YocinError(f"selfload: runs at fan-outs {sorted(sim)}, not {list(FANOUTS)}")
    for n, r in sim.items():
        if r["n"] != n:
            raise YocinError(f"selfload: the run filed under n={n} printed n={r['n']}")
    lo, hi = FANOUTS
    d = {n: dict(rise=sim[n]["rise"], fall=sim[n]["fall"], mean=(sim[n]["rise"] + sim[n]["fall"]) / 2)
         for n in FANOUTS}
    out = {}
    for e in FITS:
        sfx = "" if e == "mean" else f"_{e}"
        slope = (d[hi][e] - d[lo][e]) / (hi - lo)
        icpt = d[lo][e] - lo * slope
        c = dict(d={n: d[n][e] for n in FANOUTS},
                 s_out={n: sim[n]["s_out"][e] for n in FANOUTS} if e in EDGES else None,
                 slope=slope, intercept=icpt, tau=None, g=row.get(f"g{sfx}"), p=row.get(f"p{sfx}"),
                 g2=None, p2=None, g_err=None, p_err=None, g_ok=None, p_ok=None, why="")
        out[e] = c
        if tp[e] is None:
            c["why"] = f"no tau_{e}: inv_1's {e} fit missed"
            continue
        tau = c["tau"] = tp[e]["tau"]
        if not tau > 0:
            raise YocinError(f"selfload: tau_{e} = {tau:.4e} s is not positive")
        c["g2"], c["p2"] = slope / tau, icpt / tau
        if c["g"] is None or c["p"] is None:
            why = row.get("missing", {}).get(e, ("the effort row has none",))[0]
            c["why"] = f"no g{sfx}, p{sfx} in the effort row ({why})"
            continue
        for k in ("g", "p"):
            if not c[k] > 0:
                raise YocinError(f"selfload: the effort row's {k}{sfx} = {c[k]} is not positive")
        c["g_err"], c["p_err"] = c["g2"] / c["g"] - 1, c["p2"] / c["p"] - 1
        c["g_ok"], c["p_ok"] = abs(c["g_err"]) <= G_BOUND, abs(c["p_err"]) <= P_BOUND
    return out


def run(corner_name: str, cell_name: str, row: dict, nominal: dict, rd: Path | None = None) -> dict:
    """Render and run the deck of each fan-out in rd (default folders.selfload_run_dir), one ngspice process at
    a time; {n: parse()}."""
    from yocin import kit as kitmod
    if row["cell"] != cell_name:
        raise YocinError(f"selfload: the row is of {row['cell']}, not {cell_name}")
    kit = kitmod.load_kit()
    corner = kitmod.corner(corner_name)
    th = waveform.Thresholds.from_header(kit.header())
    rd = rd or folders.selfload_run_dir(corner_name, cell_name, row["pin"])
    netlist = ROOT / "netlists" / f"{cell_name}.spice"
    sim = {}
    for n in FANOUTS:
        deck = render(corner, th, nominal, kit.models, netlist, kit.supplies, cell_name, row, n, run_dir=rd)
        where = f"selfload {cell_name} {row['pin']} n={n} at {corner_name}"
        sim[n] = parse(session.run_ngspice(deck, rd, f"selfload_n{n}", where), where)
        if sim[n]["n"] != n:
            raise YocinError(f"{where}: the deck printed n={sim[n]['n']}")
    return sim


def _verdict(ok: bool | None, bound: float, why: str) -> str:
    if ok is None:
        return f"not compared: {why}"
    return f"within {bound:.0%}" if ok else f"OUTSIDE {bound:.0%}"


def report_lines(chk: dict, row: dict) -> list[str]:
    """A short markdown section: the set-up, and per output edge and the edge mean slope/tau against g,
    intercept/tau against p, their errors and verdicts, and the delays at each fan-out."""
    ps = 1e12
    cell = row["cell"].removeprefix("sky130_fd_sc_hd__")
    pin, lo, hi = row["pin"], *FANOUTS
    st = ", ".join(f"{p}={v}" for p, v in row["state"].items()) or "none"

    def f3(x, none="not written"):
        return none if x is None else f"{x:.3f}"

    def pct(x):
        return "-" if x is None else f"{x:+.2%}"
    L = [f"## Second simulation: {cell} {pin} driving n copies of its own {pin}", "",
         f"{cell}'s {pin} ramps at the FO-n stage slew of its edge (the effort sweep's input at h = n), its other inputs at {st} (the arc's slowest sensitising "
         f"state); its {row['output']} drives {pin} of n = {lo} and n = {hi} copies of {cell} "
         "(benches/selfload.sp.j2, one deck per n), whose other inputs stand at the same state so that their "
         "outputs switch (C_in with its Miller part, as in the session), each output loaded by load_nom. "
         f"Delay named by the output edge; slope = (d({hi}) - d({lo})) / {hi - lo}, intercept = d({lo}) - {lo} "
         "slope; g2 = slope/tau, p2 = intercept/tau with the same edge's tau. Bounds: "
         f"|g2/g - 1| <= {G_BOUND:.0%}, |p2/p - 1| <= {P_BOUND:.0%}, each on its own.", "",
         f"| output edge | d({lo}) (ps) | d({hi}) (ps) | output transition at n = {lo}, {hi} (ps) | slope (ps) "
         f"| slope/tau | g | g error | g ({G_BOUND:.0%}) | intercept (ps) | intercept/tau | p | p error "
         f"| p ({P_BOUND:.0%}) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for e, name in (("rise", "rise"), ("fall", "fall"), ("mean", "edge mean")):
        c = chk[e]
        tr = "-" if c["s_out"] is None else f"{c['s_out'][lo] * ps:.2f}, {c['s_out'][hi] * ps:.2f}"
        L.append(f"| {name} | {c['d'][lo] * ps:.2f} | {c['d'][hi] * ps:.2f} | {tr} | {c['slope'] * ps:.3f} | "
                 f"{f3(c['g2'], 'no tau')} | {f3(c['g'])} | {pct(c['g_err'])} | "
                 f"{_verdict(c['g_ok'], G_BOUND, c['why'])} | {c['intercept'] * ps:.2f} | {f3(c['p2'], 'no tau')} | "
                 f"{f3(c['p'])} | {pct(c['p_err'])} | {_verdict(c['p_ok'], P_BOUND, c['why'])} |")
    return L
