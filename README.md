# yocin

A regression bench for input-pin capacitance on extracted sky130_fd_sc_hd cells. It measures the load
each input pin presents, per edge and per side-input state, with its Miller part; writes Liberty that
OpenSTA and Yosys read; and, as it grows, derives logical effort (g, p, tau) and flags when a model drop,
an ngspice option or a corner moves the load. The plan is the project's architecture; its section 9 is
the order of work, and `signoff/pending` lists what is not built or not met yet.

Built now: all eight netlists (Magic C-only extraction of the kit layouts); inv_1, nand2_1, nand4_1 and
a221oi_2 at tt_025C_1v80 (pin capacitance rise, fall and Miller in every side-input state, capacitance
tables, NLDM tables, Liberty, logical effort g, p, tau with two second simulations: the FO4 inv_1 chain and
a221oi_2 driving copies of its own A1); the held-out capacitance check; the kit capacitance median; the STA
chain (OpenSTA's report_dcalc and path delays against ngspice on inv_1 -> nand2_1 -> inv_1); three planted
faults.

## The two commands

    make bench    # set-up, characterise inv_1, nand2_1, nand4_1 and a221oi_2 at tt_025C_1v80, print their
                  # pin table
    make test     # set-up, pytest, the kit capacitance median, characterise again, logical effort and
                  # its second simulations, signoff (with the chain bench)

Both make their own Python environment (`.venv`, from `pyproject.toml`) on a fresh clone. yocin runs
from the tree's own sources (`PYTHONPATH=src python -m yocin`), never from an installed copy, so a
fault planted in a copy of the project runs the copy's code. CI is `.ci/run`: it installs what it uses,
runs `make test`, prints `signoff/pending`, and fails when that list holds a row on an accuracy check.

## Tools the project needs

ngspice, Magic 8.3, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and **`signoff`**, the
project's sign-off. `signoff run signoff/yocin.toml` re-simulates the written Liberty and judges it;
its last line is the verdict, and only a last line **SIGNOFF PASS** is signed off (OPEN, PARTIAL, FAIL
and ERROR are not). The specification's part of its configuration is locked (`signoff/yocin.limits.toml`,
`bench/thresholds.toml`); `signoff run` compares the project's copies with the lock.

## Commands

    yocin extract [CELL ...]                    netlists/<cell>.spice from the kit layouts (Magic, C only)
    yocin characterize --corner C --cells ...   the corner's nominal job when its result is missing or stale, then one
                                                ngspice session per cell: build/lib/<corner>/<cell>.lib, .cap.json
    yocin liberty --corner C --cells ...        Liberty and cap.json again from stored results
    yocin heldout --cell CELL                   A1: direct runs at points the capacitance model never saw
    yocin kitcap --corner C                     A2: capacitance median against the kit's Liberty (at most 10 %)
    yocin effort --corner C [--report [PATH]]   R3: g, p, tau from the stored sessions and two second
                                                simulations (FO4 inv_1 chain; a221oi_2 A1 driving copies of
                                                its own A1); fails on a miss, or on a missed fit that
                                                signoff/pending does not list
    yocin chain --write-deck | --check-deck     A3: render benches/chain.sp (the nominal point of every
                                                corner in lib/), or check the committed one is fresh
    yocin chain --simulate | --report           the chain by hand on netlists/; the report from a run
    yocin bench                                 the measured pin figures (the baseline comes later)
    yocin benchmark                             wall, transients, model load and overhead per session (a record)

`make lib` characterises and copies the built models into `lib/<corner>/`, the committed copy;
`make effort EFFORT_REPORT=reports/effort-<corner>.md` writes the committed effort report. The chain
report comes from the chain bench's run (`signoff sim signoff/yocin.toml chain --corner C`, then
`yocin chain --report --run build/signoff/yocin.sim.chain/spec/chain/C`).

## Definitions

- Input edge: the library's driver waveform, a straight ramp; slew = time between the kit header's slew
  thresholds (20/80 %), full swing = slew / 0.6.
- Pin capacitance: C = Q / ((upper - lower)/100 x vdd), Q the pin's own source charge between the input's
  slew-threshold crossings; rise = input rising. Miller = C(output switching) - C(output held), signed.
- Nominal point per edge: slew_nom = the FO4 inv_1 output transition of that edge, load_nom = 4 x C(inv_1 A),
  both measured once a corner by its nominal job (block 0); each cell session reads them as `set` variables.
  Slow-light point: the largest slew and smallest load of the grid.
- Miller's held run: the same instance, its outputs tied to their pre-edge level through RH (1 mOhm; open,
  1 TOhm, in every other run). In the free run before it, RH's source sits at the other rail, so an output
  that the side state leaves floating drifts; every output must sit within 10 % of vdd of its pre-edge
  rail before the edge (v_pre), or the step fails naming pin, edge and state.
- Capacitance table: 10 x 10 (slew x load), in the sensitising state with the largest C at the nominal
  point, picked inside the deck and checked against the nominal points' charges by yocin.
- Liberty: rise/fall_capacitance = mean over sensitising states at the nominal point; capacitance =
  their mean; *_capacitance_range = (min, max) over every state at the nominal point and the table's grid
  points. NLDM tables (no `when`) in the slowest sensitising side state at every grid point: the block-3
  grid runs in every sensitising state, and a point where the nominal point's pick is not the slowest takes
  the slowest state there, listed in the Liberty header's comment; delay by the input/output thresholds
  (50 %).
- Logical effort: block 2 of the session sweeps loads h x C_in (h = 1, 2, 3, 4, 6, 8; C_in = the pin's
  `capacitance`) at slew_nom, in every sensitising state; d(h) = a + b h by least squares per output edge
  and on the edge mean, in the state of largest mean slope; tau = b(inv_1), g = b / tau, p = a / tau.
  A fit over 5 % residual or of fewer than 4 points writes no figure and stands on signoff/pending.
  Second simulations: the FO4 delay of a five-stage inv_1 chain's middle stage against tau (4 + p_inv),
  within 15 %; a221oi_2 A1, in its slowest sensitising state, driving n = 2 and 6 copies of its own A1 (same
  side state, outputs at load_nom): slope over n / tau against g within 15 %, intercept / tau against p
  within 30 %, each on its own, per output edge with a tau and on the edge mean.
- Chain (A3): OpenSTA loads a pin by its rise/fall_capacitance_range (top in max analysis, bottom in
  min); the receivers' charge must lie in that bracket, the ngspice path in STA's [min, max] path
  bracket, and the max-analysis path within 5 % of ngspice.

## Layout

`decks/nominal.sp.j2` (block 0, once a corner), `decks/session.sp.j2` (the characterisation session: loops
of ngspice's control language over pins, edges, side states, arcs and grids, one instance),
`benches/heldout.sp.j2` (the held-out deck), `benches/fo4chain.sp.j2` (the FO4 chain of the effort check),
`benches/selfload.sp.j2` (a gate driving copies of its own input, the effort check's second deck),
`benches/chain.sp.j2` and the generated `benches/chain.sp` with `benches/chain_post.py` (the chain bench),
`sta/chain.v` and `sta/dcalc.tcl` (the chain for OpenSTA),
`liberty/cell.lib.j2`, `extract/magic_extract.tcl`, `src/yocin/`, `kits/`, `cells/`, `corners.toml`,
`netlists/`, `lib/`, `reports/`, `signoff/`, `tests/` (with `tests/faults/*.patch`, deliberate test bugs
that signoff plants in copies), `docs/review.md` (each design-review finding and what shows its fix).
