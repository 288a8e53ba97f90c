"""C_held of the session against the two-instance deck."""

import os
import subprocess

import pytest

from yocin import ROOT, folders, jobs, nominal, pincap, session
from yocin.waveform import Edge

# The session's block 1 holds one instance, X_sw, and runs each point twice: free (RH_<out> open) and held
# (RH_<out> stiff, the output at its pre-edge level through VOH_<out>). The deck it replaced had a second
# instance X_hold, its outputs tied by an ideal source to that level, with its own input sources and ammeters,
# in the same transient as X_sw. C is pincap.step_caps's, for both decks.
# The three points (pins A, B and A; edges rise, fall, fall; held output high, high, low):
# - A rising in B=1 at the nominal point: the sensitising state, the output would fall, so the hold works
#   against the whole of the output's swing.
# - B falling in A=0 at the nominal point: a non-sensitising state, the output stays high either way; the
#   falling window (upper threshold first) and the other pin, and a held output that the free run barely
#   moves.
# - A falling in B=1, table point at the largest slew and the smallest load: the slowest edge and the lightest
#   load give the largest Miller share, so C_switching and C_held are far apart here and the held run has the
#   most to undo; the output held low.

CELL = "sky130_fd_sc_hd__nand2_1"
CORNER = "tt_025C_1v80"
LIMIT = 0.002          # bound on |C_held(new) - C_held(two-instance)| / C_held(two-instance)
CAP_POINTS = 2         # table: smallest and largest slew, smallest load and C_max
# (pin, edge, side state, kind, i, j): i = CAP_POINTS - 1 is the largest slew, j = 0 the smallest load
POINTS = (("A", "rise", {"B": 1}, "nominal", -1, -1),
          ("B", "fall", {"A": 0}, "nominal", -1, -1),
          ("A", "fall", {"B": 1}, "table", CAP_POINTS - 1, 0))
TABLE_POINT = 2
FIELDS = ("w_a", "w_b", "q_sw", "wh_a", "wh_b", "q_hold")


def agrees(c, ref):
    """c within LIMIT of ref, relative to ref."""
    return abs(c - ref) <= LIMIT * ref


def two_instance_deck(models, process, temp, vdd, netlist, x_sw, x_hold, cell, step, rec, settle, edge):
    """The block-1 point as the session ran it before the change: X_sw loaded, X_hold with its outputs
    tied to their pre-edge level, each with its own input sources and ammeters, in one transient."""
    p = step.pin
    sl, ld = rec["sl"], rec["ld"]
    # the session's ramp from tstart, its stop time and max step: session.step_rule, as the deck renders it
    tstart = session.T_START
    t = session.step_rule(sl, ld, edge.frac, *settle)
    t1, tstop, tmax = t["t1"], t["stop"], t["tmax"]
    ramp = f"pwl(0 {edge.v0:g} {tstart:.6e} {edge.v0:g} {t1:.6e} {edge.v1:g})"
    src = []
    for q in cell.inputs:
        wave = ramp if q == p else f"{vdd * step.state[q]:g}"
        src += [f"VS_{q} ss_{q} 0 {wave}", f"VMS_{q} ss_{q} s_{q} 0",
                f"VH_{q} hs_{q} 0 {wave}", f"VMH_{q} hs_{q} h_{q} 0"]
    loads = [f"CL_{o} so_{o} 0 {ld:.6e}" for o in cell.outputs]
    held = [f"VOH_{o} ho_{o} 0 {vdd * step.held[o]:g}" for o in cell.outputs]
    wa, wb = edge.window
    e = edge.edge
    return f"""\
* two-instance block-1 point: {cell.name} at {CORNER}, pin {p} {e}, state {step.state}, {step.kind}
* slew {sl:.6e} s, load {ld:.6e} F; run by hand: ngspice -b two_instance.sp
.lib "{models}" {process}
.include "{netlist}"
.temp {temp:g}
.options method=trap reltol={session.REFTOL:g}

VPWR vpwr 0 {vdd:g}
VGND vgnd 0 0

* both instances see the same ramp on {p}, each from its own source VS_ / VH_ and ammeter VMS_ / VMH_;
* side inputs at the state's levels
{chr(10).join(src)}
* X_sw: outputs loaded
{x_sw}
{chr(10).join(loads)}
* X_hold: outputs tied by an ideal source to their pre-edge level
{x_hold}
{chr(10).join(held)}

.control
set num_threads=1
option method=trap reltol={session.REFTOL:g}
save v(s_{p}) v(h_{p}) i(vms_{p}) i(vmh_{p})
tran {tmax:.6e} {tstop:.6e} 0 {tmax:.6e}
* each instance's window: its input's crossings of the slew thresholds, in the order the edge meets them
meas tran w_a when v(s_{p})={wa:g} {e}=1
meas tran w_b when v(s_{p})={wb:g} {e}=1
meas tran wh_a when v(h_{p})={wa:g} {e}=1
meas tran wh_b when v(h_{p})={wb:g} {e}=1
* pin charge: each instance's own ammeter over its own window
meas tran q_sw integ i(vms_{p}) from=w_a to=w_b
meas tran q_hold integ i(vmh_{p}) from=wh_a to=wh_b
echo "RESULT {' '.join(f'{k}=$&{k}' for k in FIELDS)}"
quit
.endc
.end
"""


def run_two_instance(deck, run_dir, where):
    """Run the deck with ngspice -b in run_dir; its one RESULT line as numbers. A non-zero exit, an Error
    or failed line, a missing, repeated or short RESULT line or a non-numeric value fails."""
    run_dir.mkdir(parents=True)
    (run_dir / "two_instance.sp").write_text(deck)
    p = subprocess.run([session.ngspice(), "-b", "two_instance.sp"], cwd=run_dir, capture_output=True,
                       text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    text = p.stdout + p.stderr
    (run_dir / "two_instance.log").write_text(text)
    assert p.returncode == 0, f"{where}: ngspice exited {p.returncode}\n{text[-2000:]}"
    session.ngspice_errors(text, where)
    lines = [ln.strip() for ln in text.splitlines() if session.RESULT_RE.match(ln.strip())]
    assert len(lines) == 1, f"{where}: {len(lines)} RESULT lines\n{text[-2000:]}"
    fields = session.result_fields(lines[0], where)
    session.check_keys(fields, FIELDS, where, lines[0])
    return session.numbers(fields, FIELDS, where)


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    """Per point: (label, C_sw, C_held) of the session and of the two-instance deck, in farads."""
    tmp = tmp_path_factory.mktemp("held")
    b = jobs.basis(CELL, CORNER)
    k, corner, cell, th = b.kit, b.corner, b.cell, b.th
    vdd = corner.vdd
    with pytest.MonkeyPatch.context() as mp:
        # store the nominal job's result here, not in the project's build/
        mp.setattr(folders, "BUILD", tmp / "build")
        nom = nominal.obtain(CORNER, run_if_needed=True)
    assert (tmp / "build" / "results" / "nominal" / f"{CORNER}.json").is_file()
    steps = b.steps(nldm_points=2, cap_points=CAP_POINTS)
    deck = b.deck(nom, nldm_points=2, cap_points=CAP_POINTS)
    by_id, line = session.run(deck, tmp / "session", steps, CELL)
    steps = session.resolve_tables(cell, steps, by_id)     # the table points in the deck's state

    netlist = ROOT / "netlists" / f"{CELL}.spice"
    ports = session.subckt_ports(netlist, CELL)
    x_sw = session.instance("X_sw", ports, CELL, {p: f"s_{p}" for p in cell.inputs}
                            | {o: f"so_{o}" for o in cell.outputs}, k.supplies)
    x_hold = session.instance("X_hold", ports, CELL, {p: f"h_{p}" for p in cell.inputs}
                              | {o: f"ho_{o}" for o in cell.outputs}, k.supplies)
    out = []
    for n, (pin, edge_name, state, kind, i, j) in enumerate(POINTS):
        found = [s for s in steps if s.block == 1 and (s.pin, s.edge, s.state, s.kind, s.i, s.j)
                 == (pin, edge_name, state, kind, i, j)]
        assert len(found) == 1, (pin, edge_name, state, kind, i, j)
        s = found[0]
        rec = by_id[s.id]
        edge = Edge(s.edge, th, vdd)
        where = f"{CELL}: {s.where()} slew {rec['sl']:.4e} load {rec['ld']:.4e}"
        c_sw, c_held, _ = pincap.step_caps(rec, s.edge, edge.frac, vdd, where + " (session)")
        two = two_instance_deck(k.models, corner.process, corner.temp, vdd, netlist.resolve(), x_sw, x_hold,
                                cell, s, rec, [line[k] for k in ("tra", "trb", "tda", "tdb")], edge)
        rec2 = run_two_instance(two, tmp / f"point{n}", where + " (two-instance)")
        c_sw2, c_held2, _ = pincap.step_caps(dict(rec2, sl=rec["sl"], ld=rec["ld"], v_pre=rec["v_pre"]), s.edge, edge.frac, vdd,
                                             where + " (two-instance)")
        out.append((where, (c_sw, c_held), (c_sw2, c_held2)))
    return out


def test_held_unchanged_by_one_instance(pairs):
    """C_held of the one-instance session within 0.2 % of the two-instance deck's, at each point."""
    bad = []
    for where, (_, new), (_, ref) in pairs:
        print(f"{where}: C_held session {new * 1e15:.5f} fF, two-instance {ref * 1e15:.5f} fF, "
              f"{(new - ref) / ref:+.4%}")
        if not agrees(new, ref):
            bad.append(f"{where}: {new:.6e} F vs {ref:.6e} F ({(new - ref) / ref:+.4%})")
    assert not bad, "; ".join(bad)


def test_held_and_switching_differ_at_table_point(pairs):
    """At the table point Miller is large: C_held and C_switching are not one number, in either deck."""
    where, (sw, held), (sw2, held2) = pairs[TABLE_POINT]
    print(f"{where}: C_sw session {sw * 1e15:.5f} fF, two-instance {sw2 * 1e15:.5f} fF")
    assert not agrees(sw, held), where
    assert not agrees(sw2, held2), where


def test_planted_factor_is_caught(pairs):
    """A C_held 0.5 % off is outside the bound at every point, so the comparison can fail."""
    for where, (_, new), (_, ref) in pairs:
        assert not agrees(1.005 * new, ref), where
