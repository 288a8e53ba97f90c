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
chains (OpenSTA's path delays and loads against ngspice on inv_1 -> nand2_1 -> inv_1 and inv_1 -> nand4_1 ->
a221oi_2, and, by hand, not gated, five chains with a221oi_2 tied in each state of A1 and C1's fastest and
slowest); state-dependent timing groups (`when`, `sdf_cond`) for a221oi_2's arcs; the bench
(R5): a baseline of the four cells at the 15 PVT points, four change sets with their verdicts, the drift case;
four planted faults; each cell characterised in pin groups side by side, longest job first (a221oi_2's
critical path from 44 min in one session to 14 min in its C1 group on the benchmark's 2.0 GHz machine).

## The two commands

    make bench    # the main job: set-up, the bench jobs of the built cells at tt_025C_1v80 with the four change
                  # sets against bench/baseline.csv; a verdict per change set
    make test     # set-up, pytest, the kit capacitance median, the nominal job, then side by side: characterise
                  # again with logical effort and its second simulations, and the bench; then signoff (with the
                  # chain bench and the bench's rerun)

`make bench` watches the input load: it runs a short session per cell and change set (about 4 min of
ngspice for a221oi_2, under 40 s for the others; 16 jobs side by side on `--jobs` cores), compares each
figure with its baseline row, and prints per change set a per-pin delta table, a text histogram of the
deltas and its verdict; the report and a PNG of the histograms go to build/bench/. It exits non-zero when a
verdict differs from its change set's expectation, unless that miss stands on signoff/pending. Its
output for one change set, reltol_loose at tt_025C_1v80, from the run the bench-all report names (the
other change sets print the same block; deltas in % of the threshold's basis):

    reltol_loose: per pin, the worst delta over 1 point(s), in % of the basis
       cell/pin  C_nom rise  C_nom fall  C_sl rise  C_sl fall  Miller_sl rise  Miller_sl fall  g rise       g fall  g mean  points
        inv_1/A      +0.033      -0.017     +0.031     -0.061          +0.013          -0.055                                    1
      nand2_1/A      +0.043      -0.084     +0.016     -0.083          -0.005          -0.077  -0.033  not written  -0.028       1
      nand2_1/B      +0.006      -0.052     -0.012     -0.042          +0.006          -0.036  -0.041  not written  -0.038       1
      nand4_1/A      +0.044      -0.107     -0.033     -0.102          -0.056          -0.090  -0.044  not written  -0.045       1
      nand4_1/B      +0.037      -0.077     -0.028     -0.069          -0.039          -0.065  -0.037  not written  -0.035       1
      nand4_1/C      -0.006      -0.089     -0.006     -0.052          -0.002          -0.048  -0.067  not written  -0.055       1
      nand4_1/D      -0.003      -0.089     -0.002     -0.040          -0.009          -0.029  -0.063  not written  -0.040       1
    a221oi_2/A1      +0.104      -0.100     +0.017     +1.480          +0.020          +1.498  +0.011  not written  +0.006       1
    a221oi_2/A2      +0.031      -0.113     -0.030     -0.012          +0.003          +0.005  -0.044  not written  -0.046       1
    a221oi_2/B1      -0.000      -0.008     +0.033     -0.074          +0.033          -0.078  -0.014  not written  -0.008       1
    a221oi_2/B2      -0.049      -0.030     -0.059     -0.055          -0.031          -0.058  -0.046  not written  -0.046       1
    a221oi_2/C1      +0.028      -0.018     +0.035     -0.057          +0.036          -0.062  -0.010  not written  -0.011       1
    deltas in % of the basis (C figures: the pin's C, threshold 2 %; g: its baseline, threshold 3 %); C = C_nom, C_sl, Miller_sl, g = g; 11 not compared (not written)
         (-inf, -10)     0    0 |
           [-10, -5)     0    0 |
            [-5, -3)     0    0 |
            [-3, -2)     0    0 |
            [-2, -1)     0    0 |
          [-1, -0.5)     0    0 |
        [-0.5, -0.1)     3    0 |C
         [-0.1, 0.1)    66   22 |CCCCCCCCCCCCCCCCCCCCCCCCCCCCCCgggggggggg
          [0.1, 0.5)     1    0 |
            [0.5, 1)     0    0 |
              [1, 2)     2    0 |C
              [2, 3)     0    0 |
              [3, 5)     0    0 |
             [5, 10)     0    0 |
           [10, inf)     0    0 |
    reltol_loose (reltol 1e-2: the design review measured nand2_1 C_fall ~4 % off with the step under error control (A6); tt_025C_1v80): PASS, UNEXPECTED (expected flag), a listed miss (brief:A6 on signoff/pending); 105 figures
      PASS
      worst: a221oi_2/A1 fall Miller_sl tt_025C_1v80 +1.498 % (0.749 of its threshold)

`make bench-all` runs every change set over its whole scope (rerun at the 15 PVT points) and writes the
committed short report reports/bench-all.md; `make baseline` writes bench/baseline.csv anew at the 15 points
(commit first: each row names the commit of its run). Both run outside CI.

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
    yocin characterize --corner C --cells ...   the corner's nominal job when its result is missing or stale, then each
                [--jobs N] [--resume]           cell in pin groups, every job of every cell in one pool, longest
                [--groups CELL=A1+A2,B1,..]     first: build/lib/<corner>/<cell>.lib, .cap.json (see Jobs below)
    yocin liberty --corner C --cells ...        Liberty and cap.json again from stored results
    yocin heldout --cell CELL                   A1: direct runs at points the capacitance model never saw
    yocin kitcap --corner C                     A2: capacitance median against the kit's Liberty (at most 10 %)
    yocin effort --corner C [--report [PATH]]   R3: g, p, tau from the stored sessions and two second
                                                simulations (FO4 inv_1 chain; a221oi_2 A1 driving copies of
                                                its own A1); fails on a miss, or on a missed fit that
                                                signoff/pending does not list
    yocin chain --write-deck | --check-deck     A3: render benches/chain.sp (the nominal point of every
                                                corner in lib/), or check the committed one is fresh
    yocin chain --simulate | --report           the chains by hand on netlists/ (`--chains DIR` another
                                                folder of chains, sta/tied); the report from a run
    yocin kitmedian --csv F [--csv G] [--groups] signoff's reference csv: median error against the kit
                                                per cell, group kind (default, when), table and group
    yocin bench [--changesets ..] [--points ..] R5: bench jobs against bench/baseline.csv, a verdict per change set
                [--cells ..] [--resume]         (defaults: every change set, tt_025C_1v80, the cells in lib/tt_025C_1v80)
    yocin bench --write-baseline [--points ..]  the baseline rows of those points and cells, reference numerics
    yocin bench --drift-case POINT              A5 on the committed baseline: POINT moved past and short of each
                                                threshold, up and down
    yocin benchmark [--cells ..] [--jobs N]     wall, transients, model load and overhead per session, one at a
                                                time; then the cells in pin groups side by side, per job and
                                                the critical path before and after (a record)

`make lib` characterises and copies the built models into `lib/<corner>/`, the committed copy;
`make effort EFFORT_REPORT=reports/effort-<corner>.md` writes the committed effort report. The chain
report comes from the chain bench's run (`signoff sim signoff/yocin.toml chain --corner C`, then
`yocin chain --report --run build/signoff/yocin.sim.chain/spec/chain/C`); the tied chains' report from a run by
hand (`yocin chain --simulate --chains sta/tied --work W`, then `yocin chain --report --run W --out
reports/chain-tied-C.md`).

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
  points. NLDM tables: the default group (no `when`) in the slowest sensitising side state at every grid
  point: the block-3 grid runs in every sensitising state, and a point where the nominal point's pick is not
  the slowest takes the slowest state there, listed in the Liberty header's comment; delay by the
  input/output thresholds (50 %). An arc with more than one sensitising state also has one group per state
  (review F6), its own block-3 tables, with `when` (its side inputs' literals in port order,
  `A2&!B1&!B2&!C1`) and `sdf_cond` (`A2 == 1'b1 && B1 == 1'b0 && ...`); a comment in each timing group names
  its source. OpenSTA as installed takes the tied state's group for the delay, else the slowest in max and
  the fastest in min analysis, but merges the output slew over all the arc's groups
  (`tests/test_sta_when.py`). A state group whose model misses a signoff gate is left out of lib/ by its
  `brief:left-out:CELL/CORNER/PIN-OUT@WHEN` row on signoff/pending (architecture 5.10); the default group
  covers that state.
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
  bracket, and the max-analysis path within 5 % of ngspice. Each chain is one Verilog file: the bench's in
  `sta/chains/` (first, later), every one in one transient of `benches/chain.sp`, each chain's two ratios
  printed and the worst over chains gated; STA's stage delays and slews come from the path report
  (report_dcalc prints every timing group of an arc). The transient runs one maximum step past its last
  measured time (review F7). `sta/tied/` holds a221oi_2 tied in each state of A1 and in C1's fastest and
  slowest (review F6), run by hand (`yocin chain --simulate --chains sta/tied`): their max-analysis paths
  miss 5 % through the range tops that load the first two stages, so they are not in the bench
  (`signoff/pending`, the chain report for the tied chains).

- Jobs and pin groups (review F11): a cell is characterised in pin groups, by default one pin a group
  (`--groups CELL=A1+A2,B1+B2,C1` gives others; a pin the cell lacks, or one left out or named twice, fails
  before any run). Block 2's C_max line spans every pin's arcs (C_max the least load over them, tra and trb
  the largest, which set every later load grid and settle time), so it runs as a first small job, the cell's
  line job; its deck prints the three at 17 digits, and each group's deck takes them over exactly, as an
  integer times a power of two. Each group's session is then complete on its own: block 1 of its pins (each
  pin sums its own C_in), block 2's effort sweep and block 3 of the arcs those pins drive. A cell of one group
  runs as one session with the line inside, the form of a bench job. A job's cost is its plan's transient
  count (block 1 twice); `--jobs` threads (default: the CPUs the process may use) each take the longest
  ready job, and a cell's groups are ready once its line job is done. A transient's records do not depend on
  what ran before it in its process, so the merged result equals one session's record for record (shown by
  the [[rebuilt]] rows, a test on nand2_1 and the benchmark report). Results: per part
  build/results/characterize/<corner>/<cell>/<part>.json, each with its deck's fingerprint; the cell's merge
  build/results/characterize/<corner>/<cell>.json, with its groups and one fingerprint a part; a part whose
  result is missing, foreign or garbled fails the cell, naming it; `--resume` reruns only the parts without a
  matching result.
- Bench (R5): a bench job is the session deck in plan "bench" for one cell, PVT point and change set: block 2's
  C_max line, block 1 at the nominal point in the sensitising states and at the slow-light point only, block 2's
  effort sweep, no block 3; the point's nominal job (reference numerics) gives slew_nom and load_nom, so every
  change set measures at the same nominal point. Figures per pin: C_nom (rise, fall: Liberty's
  rise/fall_capacitance), C_sl and Miller_sl (the table state at the slow-light point), g by output edge (rise,
  fall, mean; "not written" where yocin effort writes none; none for inv_1, the reference). At
  tt_025C_1v80 with the reference numerics they equal the committed cap.json and the effort report. Change
  sets (bench/changesets.toml): rerun (all 15 points), gear, reltol_tight (1e-5), reltol_loose (1e-2, expected
  to flag: A6), each with its scope and expectation. Verdict against the locked bench/thresholds.toml: a C
  figure is flagged when |delta| > 2 % of the pin's baseline capacitance at its point (the mean of its C_nom
  rows), a g when |delta| > 3 % of its baseline or when it is written on one side only;
  `FLAG <cell>/<pin> <edge> <figure> <point> <baseline> -> <value> (<delta in % of that basis>)`.
  bench/baseline.csv holds one row per cell, pin, edge, figure and point with the commit of its run. A baseline
  row missing in scope, or one the bench does not make, is an error; a failed job fails its change set, which
  gets no verdict. Results under build/results/bench/<change set>/<point>/<cell>.json carry the fingerprint of
  deck (numerics and nominal point included), netlist, models and ngspice; `--resume` takes only a matching one.

## Layout

`decks/nominal.sp.j2` (block 0, once a corner), `decks/session.sp.j2` (the characterisation session: loops
of ngspice's control language over pins, edges, side states, arcs and grids, one instance),
`benches/heldout.sp.j2` (the held-out deck), `benches/fo4chain.sp.j2` (the FO4 chain of the effort check),
`benches/selfload.sp.j2` (a gate driving copies of its own input, the effort check's second deck),
`benches/chain.sp.j2` and the generated `benches/chain.sp` with `benches/chain_post.py` (the chain bench),
`bench/changesets.toml`, `bench/thresholds.toml` (locked) and the generated `bench/baseline.csv` (the bench),
`sta/chains/*.v`, `sta/tied/*.v` and `sta/dcalc.tcl` (the chains for OpenSTA; `src/yocin/sta.py` runs and
parses it),
`liberty/cell.lib.j2`, `extract/magic_extract.tcl`, `src/yocin/`, `kits/`, `cells/`, `corners.toml`,
`netlists/`, `lib/`, `reports/`, `signoff/`, `tests/` (with `tests/faults/*.patch`, deliberate test bugs
that signoff plants in copies), `docs/review.md` (each design-review finding and what shows its fix).
