# yocin

yocin is a regression bench for the input-pin capacitance of extracted sky130_fd_sc_hd cells. It measures the
load each input pin presents, per edge and per side-input state, with its Miller part. It writes Liberty that
OpenSTA and Yosys read. As it grows, it derives logical effort (g, p, tau) and flags when a model drop, an
ngspice option or a corner moves the load. The project's plan is its architecture, and section 9 of the
architecture is the order of work. `signoff/pending` lists what is not built or not met yet.

## The design

Magic extracts each cell from the kit's layout, capacitance only, into `netlists/<cell>.spice`. Every ngspice
run after that is a deck rendered from a template, which you can read and run by hand.

A corner begins with its nominal job (block 0). Its two inv_1 decks fix the nominal point and the input slews
of the effort sweep, and every later run of the corner reads its result. A cell is then characterised in
sessions. A session is one instance of the cell in a deck that loops in ngspice's control language over pins,
edges, side states, arcs and grids. Block 1 measures pin capacitance and Miller at the nominal point, and the
capacitance table. Block 2 finds the cell's C_max line and sweeps loads for logical effort. Block 3 runs the
NLDM tables. A cell's pins are split into pin groups, one session each, and every session of every cell runs in
one pool, longest first.

The Liberty writer merges a cell's sessions into its Liberty and its capacitance model (cap.json). `yocin
effort` derives g, p and tau from the stored sessions and checks them with two second simulations. The bench
runs a short session per cell, PVT point and change set, compares each figure with its row in the committed
baseline, and gives each change set a verdict. signoff, the project's sign-off, re-simulates the written
Liberty and judges it.

## What is built

- All eight netlists, by Magic's C-only extraction of the kit layouts.
- inv_1, nand2_1, nand4_1, a221oi_2, mux2i_1 and fa_1 at tt_025C_1v80, with pin capacitance rise, fall and
  Miller in every side-input state, capacitance tables, NLDM tables, Liberty, and logical effort g, p and tau
  with its two second simulations (the FO4 inv_1 chain, and a221oi_2 driving copies of its own A1). The arc
  types are combinational positive_unate and negative_unate, and the non-unate pair of mux2i_1's select pin S
  and of fa_1's SUM from every input. fa_1 is the first cell with two outputs and inner stages.
- The held-out capacitance check and the kit capacitance median.
- The STA chains, OpenSTA's path delays and loads against ngspice on inv_1 -> nand2_1 -> inv_1, inv_1 ->
  nand4_1 -> a221oi_2, and inv_1 -> mux2i_1 (S) -> inv_1 tied in a state of each sense. Eight more chains, with
  a221oi_2 tied in each state of A1 (last, and leading nand4_1 and inv_1) and in C1's fastest and slowest, run
  by hand and are not gated. The chain report splits each stage's error into the tables' own and what OpenSTA's
  use of them adds.
- State-dependent timing groups (`when`, `sdf_cond`) for every arc whose pin has more than one sensitising
  state for its output, in a221oi_2, mux2i_1 and fa_1.
- A check at the start of every session that each output sits at the level the cells file's function gives, in
  every side state of each pin.
- The bench (R5), with a baseline of the cells at the 15 PVT points, four change sets with their verdicts,
  and the drift case.
- The session for three-state cells (ebufn_4). It measures a quiet pin with the driver off and checks the output's
  swing on every step, a pin that turns the output on or off through its enable arcs, the output's own capacitance
  with the driver off (block 4), and the three_state_enable and three_state_disable arcs. The Liberty writer gives
  the output its `three_state` and capacitance, and the arcs their timing groups. ebufn_4 itself is left out of
  lib/, since its driver-off steps fail the swing check (see Three-state cells below).
- sdfxtp_1 at tt_025C_1v80, the first sequential cell: its clock pin with stored 0 and 1, its quiet data pins,
  CLK -> Q (rising_edge), setup_rising and hold_rising of D, SCD and SCE on a grid of 10 CLK by 9 pin
  transitions, min_pulse_width high and low, and the `ff` group (see Flip-flops below). A clocked chain starts at
  its clock.
- Four planted faults.
- Pin groups, side by side, longest job first. On the benchmark's 2.0 GHz machine they cut a221oi_2's critical
  path from 44 min in one session to 14 min in its C1 group.

## Tools you need

You need ngspice, Magic 8.3, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and **`signoff`**.
You run signoff as `signoff run signoff/yocin.toml`. Its last line is the verdict, and only a last line
**SIGNOFF PASS** is signed off. OPEN, PARTIAL, FAIL and ERROR are
not. The specification's part of its configuration is locked (`signoff/yocin.limits.toml`,
`bench/thresholds.toml`), and `signoff run` compares the project's copies with the lock.

## Running the bench and the tests

You need two commands. Each does its own set-up.

| Command | What it runs |
|---|---|
| `make bench` | The main job. Set-up, then the bench jobs of the built cells at tt_025C_1v80 with the four change sets against bench/baseline.csv. A verdict per change set. |
| `make test` | Set-up, pytest, the kit capacitance median and the nominal job. Then, side by side, the characterisation again with logical effort and its second simulations, and the bench. Then signoff, with the chain bench and the bench's rerun. |

`make bench` watches the input load. It runs a short session per cell and change set, with 24 jobs side by side
on `--jobs` cores. One job alone takes about 5 min of ngspice for fa_1, 3.3 min for a221oi_2 and under 40 s for
each of the others. It compares
each figure with its baseline row and prints per change set a per-pin delta table, a text histogram of the
deltas and its verdict. It exits non-zero when a verdict differs from its change set's expectation, unless that
miss stands on signoff/pending.

The block below is one change set's output, reltol_loose at tt_025C_1v80, from the run the bench-all report
names (`make bench-all` at 45b06ea).

    reltol_loose: per pin, the worst delta over 1 point(s), in % of the basis
       cell/pin  C_nom rise  C_nom fall  C_sl rise  C_sl fall  Miller_sl rise  Miller_sl fall  g rise  g fall  g mean  points
        inv_1/A      +0.033      -0.017     +0.031     -0.061          +0.013          -0.055                               1
      nand2_1/A      +0.043      -0.084     +0.016     -0.083          -0.005          -0.077  -0.018  -0.017  -0.017       1
      nand2_1/B      +0.006      -0.052     -0.012     -0.042          +0.006          -0.036  -0.022  -0.021  -0.021       1
      nand4_1/A      +0.044      -0.107     -0.033     -0.102          -0.056          -0.090  -0.023  -0.033  -0.028       1
      nand4_1/B      +0.037      -0.077     -0.028     -0.069          -0.039          -0.065  -0.019  -0.027  -0.023       1
      nand4_1/C      -0.006      -0.089     -0.006     -0.052          -0.002          -0.048  -0.034  -0.047  -0.041       1
      nand4_1/D      -0.003      -0.089     -0.002     -0.040          -0.009          -0.029  -0.031  -0.042  -0.037       1
    a221oi_2/A1      +0.104      -0.100     +0.017     +1.480          +0.020          +1.498  +0.000  -0.005  -0.002       1
    a221oi_2/A2      +0.031      -0.113     -0.030     -0.012          +0.003          +0.005  -0.041  -0.033  -0.039       1
    a221oi_2/B1      -0.000      -0.008     +0.033     -0.074          +0.033          -0.078  -0.003  -0.016  -0.007       1
    a221oi_2/B2      -0.049      -0.030     -0.059     -0.055          -0.031          -0.058  -0.027  -0.040  -0.031       1
    a221oi_2/C1      +0.028      -0.018     +0.035     -0.057          +0.036          -0.062  +0.001  -0.007  -0.002       1
    deltas in % of the basis (C figures: the pin's C, threshold 2 %; g: its baseline, threshold 3 %); C = C_nom, C_sl, Miller_sl, g = g; 0 not compared (not written)
         (-inf, -10)     0    0 |
           [-10, -5)     0    0 |
            [-5, -3)     0    0 |
            [-3, -2)     0    0 |
            [-2, -1)     0    0 |
          [-1, -0.5)     0    0 |
        [-0.5, -0.1)     3    0 |C
         [-0.1, 0.1)    66   33 |CCCCCCCCCCCCCCCCCCCCCCCCCCCggggggggggggg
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

The other change sets print the same block. Its deltas are in % of the threshold's basis.

In `make test` the characterisation's pin-group jobs hold the cores, and the bench's jobs, niced, take what
they leave. Each of the two prints its output whole when it ends. signoff then judges what they left in build/,
and its bench row takes the bench's tt rerun results. `make test` ends with signoff's output and fails unless
its last line is SIGNOFF PASS.

On a clean clone with 8 CPUs (2.0 GHz Xeon), `.ci/run` took 25.6 min at b89d6ac, 29.1 min at aa462c8, 32.6 min
at 2f17e8a, the first with nine slews in the NLDM index, 43.3 min at 99353cc, where every job ran about 1.45
times as long as at 2f17e8a on the same machine, 40.2 min at 771dd60, 34.9 min at ac14dbd, the first with the
three-state session, ebufn_4 left out (1149 tests passed, 3 listed misses, SIGNOFF PASS), 41.8 min at
2f43573, the first with sdfxtp_1 (1391 tests passed, 3 listed misses, SIGNOFF PASS), 52.7 min at d10d816, the
first with sdfxtp_1's 10 x 9 constraint grid and between_sdfxtp_1 (1468 passed), and 53.3 min at d55ae30, the
first with default_fa_1 (1529 passed, 3 listed misses, SIGNOFF PASS). Its critical path is the
characterisation, with the bench's jobs beside it. At 2f17e8a that was fa_1's, 20 min after the nominal job, its
line job 119 s and then its three groups side by side, none waiting for a thread (29 min at 99353cc, again with
no wait). At 2f43573 it took 26 min with every core busy, sdfxtp_1's last groups and constraint searches ending
it, 5 min after a221oi_2's and fa_1's. At 8ede304 (44.3 min, with other test runs on the same cores) sdfxtp_1's
line job, which costs little, ranked last by its own cost and started 16 min into the characterisation. A job
now ranks by its cost plus the costliest job it makes ready, and at 2f43573 that line job ran first.

Both commands make their own Python environment (`.venv`, from `pyproject.toml`) on a fresh clone. yocin runs
from the tree's own sources (`PYTHONPATH=src python -m yocin`), never from an installed copy, so a fault
planted in a copy of the project runs the copy's code. CI is `.ci/run`. It installs what it uses, runs `make
test` and prints `signoff/pending`. It fails when that list holds a row on an accuracy check.

Your results go to build/.

| Path | Holds |
|---|---|
| build/bench/ | The bench's report and a PNG of its histograms. |
| build/lib/<corner>/ | Each cell's Liberty (.lib) and capacitance model (.cap.json). |
| build/reports/effort-<corner>.md | The effort report. |
| build/signoff.out | signoff's output. |
| build/runs/nominal/<corner>/ | The nominal job's run folder. |
| build/results/nominal/<corner>.json | The nominal job's result. |
| build/results/characterize/<corner>/<cell>/<part>.json | One part of a cell, with its deck's fingerprint. |
| build/results/characterize/<corner>/<cell>.json | The cell's merge, with its groups and one fingerprint a part. |
| build/runs/bench/<change set>/<point>/<cell>/ | One bench job's deck (session.sp) and its log. |
| build/results/bench/<change set>/<point>/<cell>.json | One bench job, with the fingerprint of its deck (numerics and nominal point included), netlist, models and ngspice. |

## Other commands

| Command | What it does |
|---|---|
| `make bench-all` | Runs every change set over its whole scope (rerun at the 15 PVT points) and writes the committed short report reports/bench-all.md. Runs outside CI. |
| `make baseline` | Writes bench/baseline.csv anew at the 15 points. Runs outside CI. Commit first, since each row names the commit of its run. |
| `make lib` | Characterises and copies the built models into `lib/<corner>/`, the committed copy. |
| `make effort EFFORT_REPORT=reports/effort-<corner>.md` | Writes the committed effort report. |

| Command | Options | Item | What it does |
|---|---|---|---|
| `yocin extract [CELL ...]` | | | netlists/<cell>.spice from the kit layouts (Magic, C only). |
| `yocin nominal --corner C` | | | The corner's nominal job, where its result is missing or stale. |
| `yocin characterize --corner C --cells ...` | `--jobs N`, `--resume`, `--groups CELL=A1+A2,B1,..` | | The nominal job where needed, then each cell in pin groups, every job in one pool, longest first. Writes build/lib/<corner>/<cell>.lib and .cap.json. |
| `yocin liberty --corner C --cells ...` | | | Liberty and cap.json again from stored results. |
| `yocin heldout --cell CELL` | | A1 | Direct runs at points the capacitance model never saw. |
| `yocin constraintbetween` | `--cell CELL`, `--lib F`, `--jobs N` | | A flip-flop's constraint tables at the log-middles of their grid against direct searches there (see Flip-flops below). signoff runs it as the between_sdfxtp_1 row. |
| `yocin defaultbetween` | `--cell CELL`, `--lib F`, `--jobs N` | | A cell's default timing groups between grid points where their state changes, against direct runs of every state there (see Capacitance table and Liberty below). signoff runs it as the default_fa_1 row. |
| `yocin kitcap --corner C` | | A2 | The capacitance median against the kit's Liberty, at most 10 %, over every input pin and each three-state output's own capacitance. |
| `yocin disablecheck --corner C --lib F` | `--direct` | | A three_state_disable group's delays at the grid point nearest the nominal point against a second simulation at two other pulls, within 15 %. |
| `yocin effort --corner C` | `--report [PATH]` | R3 | g, p and tau from the stored sessions and two second simulations. Fails on a miss, or on a missed fit that signoff/pending does not list. |
| `yocin chain --write-deck`, `--check-deck` | | A3 | Renders benches/chain.sp (the nominal point of every corner in lib/), or checks that the committed one is fresh. |
| `yocin chain --simulate`, `--report` | `--chains DIR`, `--work W`, `--run W`, `--out F` | A3 | Runs the chains by hand on netlists/ (`--chains` another folder of chains, such as sta/tied), or writes the report from a run (default reports/chain-<corner>.md). |
| `yocin kitmedian --csv F` | `--csv G`, `--groups` | | signoff's reference csv. The median error against the kit per cell, group kind (default, when), table and group. |
| `yocin bench` | `--changesets ..`, `--points ..`, `--cells ..`, `--resume` | R5 | Bench jobs against bench/baseline.csv, a verdict per change set. The defaults are every change set, tt_025C_1v80 and the cells in lib/tt_025C_1v80. |
| `yocin bench --write-baseline` | `--points ..` | R5 | The baseline rows of those points and cells, with the reference numerics. |
| `yocin bench --drift-case POINT` | | A5 | On the committed baseline, POINT moved past and short of each threshold, up and down. |
| `yocin benchmark` | `--cells ..`, `--jobs N` | | Wall, transients, model load and overhead per session, one at a time. Then the cells in pin groups side by side, per job, with the critical path before and after. A record. |

## Special cases

### Pin groups

By default each pin is a group of its own, but a cell whose whole session costs less than the run's longest job
runs as one session. It then loads the models once, and the run's critical path stays where it was. With all six
cells, inv_1, nand2_1, nand4_1 and mux2i_1 each run as one session beside the pin groups of a221oi_2 and fa_1. A
cell alone, or beside cells of its own size, keeps one pin a group. `--groups CELL=A1+A2,B1+B2,C1` gives other
groups, and a cell named there keeps them. A pin the cell lacks, or one left out or named twice, fails before
any run.

Block 2's C_max line spans every pin's arcs. C_max is the least load over them, and the transition line's tra
and trb and the delay line's tda and tdb the largest. These five set every later load grid and settle time, so
the line runs first as a small job of its own, the cell's line job. Its deck prints the five at 17 digits, and each group's deck takes them over exactly, as an
integer times a power of two. Each group's session is then complete on its own. It runs block 1 of its pins
(each pin sums its own C_in), block 2's effort sweep and block 3 of the arcs those pins drive. A cell of one
group runs as one session with the line inside, the form of a bench job.

A job's cost is its plan's transient count, with block 1 counted twice, times its cell's transistors, since a
transient takes longer the more devices it solves (about 0.1 s for inv_1, 0.5 s for a221oi_2 and 0.7 s for fa_1).
`--jobs` threads (by default the CPUs the process may use) each take the ready job of the largest cost. A
free thread is held for each job that a running line job will make ready and that costs more than the ready
one, unless the ready job costs no more than that line job. Without the hold, a221oi_2's groups, ready a few
seconds before fa_1's, took the threads, and fa_1's CIN group waited 337 s for one (the benchmark report for
tt_025C_1v80, at 6a80c51, whose run ended at 1188.8 s against the 884.4 s of fa_1's line job and B group). A cell's groups are ready once its line job is done. A
part whose result is missing, foreign or garbled fails the cell, naming it.

The merged result of inv_1, nand2_1, nand4_1, a221oi_2 and mux2i_1 equals one session's record for record (the
benchmark report for tt_025C_1v80 at 6a80c51, and a test on nand2_1). There mux2i_1 runs as one session both
times. fa_1's does not quite. 3222 of its 3540 records are equal, and the others differ in the last printed digit
of an output crossing or in a settled output's few nanovolts (measured at cef73c0, the benchmark report for
mux2i_1 and fa_1). The likely cause, not measured, is that each operating point starts from the solution the
process last held, and that fa_1's inner nodes converge to slightly different points from different starts. CI's
run wrote the same Liberty as the committed lib/, which was made with the same groups, so the [[rebuilt]] rows
compare like with like (6 of 6 at 2f17e8a).

### Resuming

`yocin characterize --resume` reruns only the parts without a matching result. `yocin bench --resume` takes
only a result with a matching fingerprint.

### The chain reports

The chain report comes from the chain bench's run.

    signoff sim signoff/yocin.toml chain --corner C
    yocin chain --report --run build/signoff/yocin.sim.chain/spec/chain/C

The tied chains' report comes from a run by hand.

    yocin chain --simulate --chains sta/tied --work W
    yocin chain --report --run W --out reports/chain-tied-C.md

### The tied chains

`sta/tied/` holds a221oi_2 tied in single states. Five chains end in it, tied in each state of A1 and in C1's
fastest and slowest. Three more start with it, tied in each state of A1 and driving nand4_1 (C) and inv_1, so
that the output slew OpenSTA carries from a tied arc reaches a stage's delay. You run them by hand
(`yocin chain --simulate --chains sta/tied`). Seven of the eight miss the 5 % max-analysis bound, so they are not
in the bench. They stand on `signoff/pending`, and the chain report for the tied chains gives their figures.

### The split of a stage's error

The chain report splits each stage's max-analysis delay error into four parts that add up to it.

| part | what it compares |
|---|---|
| tables' own | The stage's timing group (the tied state's `when` group where the arc has one) looked up at the circuit's own input slew and receiver charge, as ngspice measured them, against ngspice's delay. |
| OpenSTA's input slew | The same tables at the input slew OpenSTA carries, from a run on a copy of the Liberty without ranges. |
| scalar load | OpenSTA's delay in that run against the same tables at the charge. |
| range tops | OpenSTA's max analysis on the Liberty as written against the run without ranges. |

`yocin.lookup` reads a timing group's tables from a Liberty and interpolates as OpenSTA does, bilinear inside
the grid. A slew or load outside the grid fails, naming chain, stage and value. A study copy that still holds a
range fails before OpenSTA reads it, and a delay of the run without ranges that the lookup does not give again
within 0.01 ps fails, since it would mean another group than OpenSTA's.

Two OpenSTA 3.1.0 behaviours carry the tied chains' misses, each a test on a small generated Liberty. A receiver
pin's load is its range top in max analysis and its bottom in min, whatever its side inputs are tied to and
under set_case_analysis too (`tests/test_sta_load.py`). A tied `when` arc's delay is the tied state's, but its
output slew is merged over every timing group of the arc, with `sta_cond_default_arcs_enabled` at 0 too
(`tests/test_sta_when.py`, two listed misses).

### Cells of more than one output

fa_1 drives COUT and SUM. Block 1's switching run loads every output with the same load, and its held run holds
every output at its level before the edge. A pin's capacitance table is in the sensitising state with the
largest C at the nominal point, whichever output that state sensitises. So the table's state may be one where
only some outputs switch. For fa_1 A falling it is B=1 CIN=1, where SUM switches and COUT does not.

The cap.json records this for every cell, and the Liberty header's comment says it in words for a cell of more
than one output.

| cap.json key | Holds |
|---|---|
| `block_1` | The outputs that block 1's switching run loads and its held run holds. |
| `switching_outputs` (per pin and edge) | The outputs that switch in the table's state. |
| `largest_by_output` (per pin and edge) | For each output that the pin sensitises, its own largest-C sensitising state at the nominal point, every output's level before the edge there, and C there. |

The C and Miller tables are read bilinearly in ln slew and ln load, as the held-out check reads them. Read on
linear axes, as Liberty tables are read, they lie nearer the specification's bound between grid points. Over the
held-out check's 450 points on a221oi_2 (`yocin heldout` with its own seed and with seeds 1 to 8, at 57d37fa),
the worst Miller reading is 0.93 of the bound on linear axes and 0.84 in ln slew and ln load.

The held-out check drives each pin and edge in its table's state. It also drives every other state that is some
output's own largest-C state, with four points of its own draw and the slow-light point, and compares those
runs with the pin's one table. Its worst line names the output and the state, written as Liberty's `when`
writes it (`B&!CIN`).

The loader reads only files of its own schema and refuses a key missing or unknown at any level. A cap.json
written before these keys fails to load, so you write it again from the stored results with `yocin liberty`.

### Three-state cells

A three-state output such as ebufn_4's Z changes block 1 and adds a block and two arc types.

| Part | What the session does |
|---|---|
| Quiet pin (ebufn_4 A) | Block 1 measures the pin in its listed states only, with the driver off (TE_B = 1). Z sits on a 1 GOhm keeper at its level before the edge. Every step prints Z's peak-to-peak swing, and a swing above 10 % of vdd fails the step, naming the pin, the step and the swing. Its Liberty figures are the mean over the listed states, and its Miller part is written as not applicable. |
| Enable pin (ebufn_4 TE_B) | Block 1 measures the pin in every state where it turns Z on or off. On the edge that turns Z on, Z starts on the keeper at the rail opposite to its driven level, and the held run holds it there. |
| Z's own capacitance (block 4) | With TE_B = 1 and A at 0 and at 1, a ramp from Z's source drives Z, and C is the charge over the slew window. It runs at the nominal slew and over the capacitance tables' slews. Liberty's figures are the mean over the two A states at the nominal slew. The held-out check drives Z on an instance of its own at four slews off the grid for each state and edge, and kitcap compares Z's capacitance with the kit's. |
| three_state_enable | Only the edge that turns Z on, with Z starting at the other rail. cell_rise and rise_transition come from A = 1, cell_fall and fall_transition from A = 0, and each state has its `when` group. |
| three_state_disable | Only the edge that turns Z off. A 40 kOhm resistor pulls Z toward the other rail. The delay runs from the input's threshold to a 10 % move of Z, and the transition is Z's under the same pull. A timing group comment states the pull. |

STA adds a three-state output's own capacitance to the load of the net it drives, since Liberty's
total_output_net_capacitance includes it. The session's load is the rest of the net, so the writer indexes
every timing table of such an output by the session's load plus the output's `capacitance`, and its
max_capacitance is C_max plus the same. The kit's own ebufn_4 tables are indexed the same way, from 0.5 fF plus
its Z capacitance of 5.204 fF.

The disable delay is the pull's as much as the driver's. On ebufn_4 at load_nom it grows about 3.2 ps a kOhm,
and with a slow input the driver weakens before the input's threshold, so a delay can be negative. A stronger
pull fights the driver. ebufn_4's pull-up stack holds Z 21 % of vdd off its rail against 10 kOhm. signoff does
not simulate disable arcs, so `yocin disablecheck` compares one point with a second simulation of its own. It
runs 80 and 160 kOhm pulls, takes the delay as linear in the pull, and predicts it at the table's pull within
15 %.

ebufn_4 stays out of lib/. With the driver off, A's edge couples through the output stage into the floating Z.
At the nominal point Z swings 0.309 V on the rising edge and 0.301 V on the falling one, 17 % of vdd. At 0.5 fF
it swings 0.47 to 0.55 V, and only at loads of 33 fF and above does it stay within 10 % (`yocin characterize --cells
sky130_fd_sc_hd__ebufn_4` at ecc6003, 122 of A's 202 steps past the bound). With the driver on,
Z moves the whole rail. The bound is not eased, so the cell waits on signoff/pending until the check's
criterion is restated.

### Flip-flops

A cell with an `ff` group, such as sdfxtp_1, stores a level, and its latches may settle either way at the
operating point. So every transient of its session starts with a prologue that stores the level first.

| Time | What the deck does |
|---|---|
| Operating point | CLK is low and the data inputs sit at the step's prologue levels. |
| T_START | CLK rises at the nominal slew, which stores next_state of those levels. |
| After Q settles at the step's load | CLK falls. |
| One inner wait (0.5 ns) later | The data inputs move to the step's levels, and CLK rises again where the step needs it high. |
| One more inner wait later | The measured edge starts, and the deck reads Q there. |

A step whose Q does not show the stored level at the edge's start fails, naming the pin, the state and both
levels. The measurements start at the measured edge, since the prologue crosses the same levels before it.

| Part | What the session does |
|---|---|
| Data pins (D, SCD, SCE, quiet) | Block 1 measures them with CLK low and high and each SCE, as the cells file lists. Q holds the next state of the levels before the edge. Their Liberty figures are the mean over the listed states, and Miller, g and p are not applicable. |
| Clock pin (CLK) | Block 1 measures it with stored 0 and stored 1, the data at the stored level, so Q holds through both edges. |
| CLK -> Q, rising_edge | The prologue stores the level opposite to the one the edge captures. Block 3 runs every data state at the nominal point, then the grid in the slowest state for each output edge. The states differ only in data levels that the closed master latch ignores, so the arc has one timing group and no `when` groups. |
| setup_rising, hold_rising | A search of its own deck (decks/constraint.sp.j2) for D, SCD and SCE on a grid of CLK and pin transitions. |
| min_pulse_width | The same search on the width of a high and a low CLK pulse, at the CLK transitions. |

The value of a constraint point is the data-to-clock time at which clock-to-Q is 10 % longer than with the data
long settled, or the capture fails. SCE is searched with D and SCD apart, in both assignments, and the larger
value is written. A low pulse's data move once CLK is high again, and settle as long before the pulse as the
prologue's data settle before its edge.

The grid runs from 10 ps to 1.5 ns, its k-th of n transitions at lo + (hi - lo) (k / (n - 1))^2, so that each
interval is longer than the one before it by about the same amount. A hold value near zero, whose bound between
grid points is 2 ps, bends along the CLK transition up to 1.5 ns. SCE's hold at slow clocks, near 50 ps, bends
along the pin's transition between 50 and 200 ps.

| Axis | Liberty variable | Transitions (ps) |
|---|---|---|
| CLK | related_pin_transition | 10, 28.4, 83.6, 175.6, 304.3, 469.9, 672.2, 911.4, 1187, 1500 |
| D, SCD, SCE | constrained_pin_transition | 10, 33.3, 103.1, 219.5, 382.5, 592, 848.1, 1151, 1500 |

Each point is a bisection from a bracket. It halves the bracket until it is 0.5 ps or 1 % of the value wide,
whichever is wider, and at most 14 times, and the written value is the passing end of the final bracket. A point
whose two neighbours before it along the pin's axis, or else along the CLK axis, were searched starts from their
linear extrapolation, half the predicted step wide on each side and at least four resolutions. Where a seed's end
does not hold, it becomes the bracket's other end and the search tries the full bracket's end instead. A full
bracket whose relaxed end does not capture cleanly, or whose tight end does, fails the point.

A pin of more than one state (SCE in its two assignments, CLK with Q moving to 0 and to 1) writes the largest
over its states, and where they trade places between two grid points that largest bends. Read bilinearly, the
table then lies above every state in the middle of the grid cell. Once a pin's base grid is searched, a second
round adds the log-middle of a cell's interval, on each axis along which the largest state changes, wherever the
table read at the cell's log-middle lies more than half the bound above the largest state read so. It searches
the new rows over every column and the old rows over the new columns, and the pin's tables are written on its
refined grid, in a template of their own. At tt SCE's grid gains CLK 782.7 and 1040 ps and pin 150.5, 289.8 and
475.9 ps, a 12 x 12 grid (`yocin characterize --cells sky130_fd_sc_hd__sdfxtp_1` at e238930).

The constraint deck's step rule is max step = stop/1000, not the session's stop/2000. Its values agree with
those of stop/2000 within the search's resolution, in 60 % of the time.

`yocin constraintcheck` checks D's setup and hold values at the grid point of index n // 2 on each axis (CLK
469.9 ps, D 382.5 ps) with a plain deck of its own. At each value plus 5 % Q must capture with clock-to-Q at most
10 % over the reference, and at the value minus 5 % it must not.

`yocin constraintbetween` reads every setup_rising, hold_rising and min_pulse_width table at the log-middle of
each interval of both axes, the last included, linearly in each axis as OpenSTA does. It searches each of those
points with the characterisation's own search, so it judges the tables between their grid points, not the search
itself. A pin of one state starts each point from the table's value, a bound wide on each side. A pin of more than
one state runs each state alone, seeded as the characterisation seeds it, since the table holds only the largest.

| Figure | What it is |
|---|---|
| constraint_err_ratio | The worst \|table - direct\| / max(5 % \|direct\|, 2 ps) over every table and middle. 1 is the limit, signoff's between_sdfxtp_1 row. |
| constraint_optimism_ps | The most by which a table lies below its direct search, where STA would pass what the cell misses. |


tests/test_yosys_map.py maps a registered AND onto lib/tt_025C_1v80 with Yosys. dfflibmap cannot take sdfxtp_1,
whose next state is the scan mux, and stops with "D flip-flops are not supported". So a techmap puts the
flip-flop on sdfxtp_1 with SCD and SCE low. ABC takes the Liberty files as one library and maps with `map`,
since its default script stops on a library with no buffer.

### State groups left out of lib/

A state group whose model misses a signoff gate is left out of lib/ by its
`brief:left-out:CELL/CORNER/PIN-OUT@WHEN` row on signoff/pending. The default group covers that state.

## Definitions

### Input edge and pin capacitance

The input edge is the library's driver waveform, a straight ramp. Its slew is the time between the kit
header's slew thresholds (20/80 %), and its full swing takes slew / 0.6.

Pin capacitance is C = Q / ((upper - lower)/100 x vdd), with Q the pin's own source charge between the
input's slew-threshold crossings. Rise means the input rising. Miller = C(output switching) - C(output held),
signed.

### The nominal job

A corner's nominal job runs two decks, one after the other, in its run folder build/runs/nominal/<corner>/.

| Deck | What it gives |
|---|---|
| `decks/nominal.sp.j2` | The FO4 inv_1 stage, iterated three times. It gives slew_nom per edge (the stage's output transition) and load_nom = 4 x C(inv_1 A). |
| `decks/fanout.sp.j2` | The FO-h inv_1 chains for h = 1, 2, 3, 6 and 8. They give the effort sweep's input slew per edge at each h. |

Each FO-h chain is a ramp at slew_nom into a shaping stage and then five inv_1 stages. Each stage drives h
inv_1 inputs, the next stage's and those of h - 1 side copies. Each side copy's output is loaded by h x load_nom
/ 4. All five chains run in one transient, with a maximum step of a sixtieth of the faster input ramp. An FO-1
stage's fastest edge is about a third of the FO4 stage's, and a coarser step leaves its crossings about 1 %
off. From each chain the job keeps the middle stage's input slew per edge, which is stage 2's output. Stage
3's slew must agree with stage 2's within 1 %, or the job fails naming h and edge. A stage that does not
switch also fails the job, naming h and edge.

The result build/results/nominal/<corner>.json holds slew_nom, load_nom and effort_slew per edge at each h,
with h = 4 taken from slew_nom. It carries the chains deck's fingerprint. Each cell session reads slew_nom and
load_nom as `set` variables. At tt_025C_1v80 the nominal job took 30.5 s on the benchmark's 2.0 GHz machine
(`make nominal` at 3a25c8f's decks, timed by hand), 8 s for the FO4 deck and 22 s for the chains (each deck
run alone with `ngspice -b`).

The nominal point of each edge is slew_nom and load_nom. The slow-light point is the largest slew and the
smallest load of the grid.

### Step rule

A transient of blocks 1 to 3 stops at the input ramp's end plus a settle time. The settle time is the expected
delay tda + tdb x load, three expected output transitions tra + trb x load, and 50 ps. The four figures come
from block 2's C_max line, the largest over the cell's arcs at the smallest slew. The maximum step is the
smaller of a twentieth of the ramp and a two-thousandth of the stop time. The delay is in the settle time because
fa_1's outputs start only after its inner stages, about 0.5 ns after the input at a light load.

### Miller's held run

Before any of it, each session checks its pins' side states. For every side state of each pin, with the pin
at 0 and at 1, an operating point must put every output within 10 % of vdd of the level the cells file's
function gives. Where the netlist disagrees, the deck stops there, and the job fails naming pin, state, output,
the function's level and the level measured.

The held run uses the same instance, with its outputs tied to their pre-edge level through RH (1 mOhm). RH is
open (1 TOhm) in every other run. In the free run before it, RH's source sits at the other rail, so an output
that the side state leaves floating drifts. Every output must sit within 10 % of vdd of its pre-edge rail
before the edge (v_pre), or the step fails naming pin, edge and state.

### Capacitance table and Liberty

The capacitance table is 10 x 10 (slew x load), in the sensitising state with the largest C at the nominal
point. The deck picks that state, and yocin checks the pick against the nominal points' charges.

| Liberty figure | Value |
|---|---|
| rise_capacitance, fall_capacitance | The mean over sensitising states at the nominal point. |
| capacitance | Their mean. |
| rise_capacitance_range, fall_capacitance_range | (min, max) over every state at the nominal point and the table's grid points (the table's state only). Other side states at other slews can lie outside it, so OpenSTA's min and max analysis bracket a receiver only in those states. |
| NLDM tables of the default group (no `when`) | At every grid point the delay of the slowest sensitising side state. The transition is the nominal point's slowest state's wherever its delay lies within 1 % of that, else the slowest's. Delay by the input/output thresholds (50 %). |
| NLDM index | 9 slews (8 geometric from 10 ps to default_max_transition, and the middle in log slew of the last interval) by 8 loads (geometric from 0.5 fF to C_max). |
| NLDM tables of a state group | An arc with more than one sensitising state also has one group per state, with its own block-3 tables. |

The block-3 grid runs in every sensitising state. Where the nominal point's pick is not the slowest state at a
grid point, the default group takes the slowest state's delay there, and the Liberty header's comment lists the
point. States whose delays lie within 1 % of each other are tied. Their order can change from one grid point to
the next by a few tenths of a percent, while their transitions differ by more than 10 %. A table that took the
slowest state's transition at each point would then read between two states' transitions, near neither. So the
default group keeps the pick's transition wherever the pick ties with the slowest, and takes the slowest's only
where the pick is more than 1 % faster. The header's comment lists those points too.
A state group carries `when` (its side inputs' literals in port order, `A2&!B1&!B2&!C1`) and `sdf_cond`
(`A2 == 1'b1 && B1 == 1'b0 && ...`). A comment in each timing group names its source.

OpenSTA as installed takes the tied state's group for the delay, else the slowest in max and the fastest in
min analysis. It merges the output slew over all the arc's groups, though (`tests/test_sta_when.py`).

`yocin defaultbetween` judges the default groups between their grid points. It labels each grid point of a default
group that has state groups by the slowest state there, read from the state groups' delays, and by the states
whose delay and transition the default group holds. At the log-middle between every two neighbouring grid points
whose labels differ, along either axis, it runs every state of the arc in a plain deck of its own
(benches/default.sp.j2). The pin ramps with the library's ramp and every output carries the point's load. The
default group read there must lie within 5 % or 2 ps of one state whose delay lies within 1 % of the largest, in
delay and transition at once.

| Figure | What it is |
|---|---|
| default_err_ratio | The worst over places of the larger of \|table - direct\| / max(5 % \|direct\|, 2 ps) for delay and transition, against the nearest of those states. 1 is the limit, signoff's default_fa_1 row. |

fa_1 is the one cell in lib/ whose default groups change state between grid points, so signoff runs the check on
fa_1 alone. On a221oi_2 and mux2i_1 it finds no place and fails, since it has nothing to judge. On fa_1 it runs 92
transients at the places of four tables in 27 s on 8 cores. Its worst place, from `signoff run
signoff/yocin.toml` at 0580ae7, is CIN->COUT's rise at 1254 ps and 2.51 fF, where A&!B leads !A&B by 1.1 % in
delay. There the table reads 362.49 and 78.24 ps against A&!B's 364.48 and 74.64 ps (default_err_ratio 0.965).

### Logical effort

Block 2 of each session sweeps loads h x C_in, for h = 1, 2, 3, 4, 6 and 8, in every sensitising state. C_in
is the pin's `capacitance`. The input is the library's ramp at the FO-h stage slew of its edge, so g is a ratio
of slopes at matched input edges. yocin fits d(h) = a + b h by least squares per output edge and on the edge
mean. A row of the effort report is one arc, its input, output and timing_sense. A non-unate input, such as
mux2i_1 S or an input of fa_1 to SUM, has a row per sense. Each row takes the state of largest mean slope among
its own sense's states.

| Figure | Definition |
|---|---|
| tau | b(inv_1) |
| g | b / tau |
| p | a / tau |
| p_inv | a(inv_1) / tau |

Each edge's figures use that edge's tau. A fit over 5 % residual or of fewer than 4 points writes no figure
and stands on signoff/pending. In the effort report for tt_025C_1v80 (its run at 1a1ff77) every fit lands
within 5 %, the worst at 3.14 % (fa_1 B to COUT). yocin effort thus writes tau_rise, tau_fall and p_inv per
edge, and g_rise, g_fall, p_rise and p_fall of every arc of the six cells.

| Second simulation | Input edge | Compared | Bound |
|---|---|---|---|
| FO4 inv_1 chain | slew_nom | The FO4 delay of a five-stage inv_1 chain's middle stage against tau (4 + p_inv) | 15 % |
| a221oi_2 A1 self-load, slope | FO-n stage slew | Slope over n / tau against g | 15 % |
| a221oi_2 A1 self-load, intercept | FO-n stage slew | Intercept / tau against p | 30 % |
| FO-h chains' input edges | slew_nom | The FO4 chain's stage input slew against the FO-h chains' slew at h = 4, linear in h between h = 3 and h = 6, per input edge | 5 % |

In the self-load run, a221oi_2 A1 in its slowest sensitising state drives n = 2 and 6 copies of its own A1,
with the same side state and their outputs at load_nom. Each self-load bound holds on its own, per output edge
with a tau and on the edge mean.

The effort report prints the input slew used at each h. It prints nand2_1 and nand4_1 beside the lecture's
(n + 2)/3 and n, per edge and on the mean, compared only. It prints the FO4 chain's own stage input slew
against slew_nom.

Each row also names its stages, read from the cell's netlist. A stage is a net's series transistor paths to the
rails. A gate net on them that is not an input is an inner node, the output of a stage of its own. Each stage
inverts, so yocin counts the fewest stages from the input to the output whose count agrees with the row's
sense. A row of more than one stage is marked multi-stage and names its inner nodes. Its g and p fit the same
line as a gate's, but they are the whole path's.

| Cell | Arc | Stages |
|---|---|---|
| inv_1, nand2_1, nand4_1, a221oi_2 | every input to Y | 1 |
| mux2i_1 | A0, A1 to Y | 1 |
| mux2i_1 | S to Y, negative_unate | 1 |
| mux2i_1 | S to Y, positive_unate | 2, through `a_283_205#` |
| fa_1 | A, B, CIN to COUT | 2, through `a_76_199#` |
| fa_1 | A, B, CIN to SUM, positive_unate | 2, through `a_995_47#` |
| fa_1 | A, B, CIN to SUM, negative_unate | 3, through `a_76_199#` and `a_995_47#` |

mux2i_1 is two tristate inverters on Y, A0's enabled while S is low and A1's while S is high. Each has S on one
of its enabling transistors and `a_283_205#`, S inverted, on the other. S's own transistors thus sit on Y's
paths, but a rising S can only pull Y down. Y follows S only through the inverter.

### Chains (A3)

OpenSTA loads a pin by its rise/fall_capacitance_range, the top in max analysis and the bottom in min.

| Chain check | Passes when |
|---|---|
| Loads | The receivers' charge lies in the capacitance-range bracket. |
| Path bracket | The ngspice path lies in STA's [min, max] path bracket. |
| Max path | The max-analysis path lies within 5 % of ngspice. |

These checks hold at the chain bench's conditions. Its input is the library's ramp at cap.json's nominal slew of
each edge, and its last output carries a fixed load of 4 x C(inv_1 A). Outside those conditions they can fail.
The cases below fail in a review's runs outside the chain bench, which the project does not repeat.

| Case | What fails |
|---|---|
| Four inv_1 as the end load, in place of the capacitor | Their range tops load the last stage, and inv_1 -> nand2_1 -> inv_1 is no longer within 5 % in max analysis. |
| A 1.5 ns rising input edge | The range top of nand2_1 A loads the first stage, and the max-analysis path of inv_1 -> nand2_1 -> inv_1 misses the specification's 10 % (slow) with either end load. Both mux2i_1 S chains miss it too with four inv_1 as the end load. |
| A 500 ps input edge with four inv_1 as the end load | The max-analysis path of inv_1 -> nand2_1 -> inv_1 misses the 10 % (slow). |
| A 20 ps input edge with four inv_1 as the end load | The min-analysis path of inv_1 -> nand2_1 -> inv_1 misses the 10 % (fast). |

Each chain is one Verilog file. The bench's chains are in `sta/chains/`.

| Chain | Stages |
|---|---|
| first | inv_1 -> nand2_1 (A; B high) -> inv_1 |
| later | inv_1 -> nand4_1 (D; A, B, C high) -> a221oi_2 (B1; A1 high, A2 low, B2 high, C1 low) |
| mux_s_negative | inv_1 -> mux2i_1 (S; A0 low, A1 high) -> inv_1 |
| mux_s_positive | inv_1 -> mux2i_1 (S; A0 high, A1 low) -> inv_1 |
| clocked | sdfxtp_1 (CLK; D high, SCD low, SCE low; D low for Q falling) -> nand2_1 (A; B high) -> inv_1 |

A chain whose first stage is a flip-flop driven by its clock has no falling input. Its two rows are the clock's
rise with Q rising and with Q falling, from two clock rises after a prologue that stores Q low. OpenSTA times it
from a propagated clock on the input port, from the flip-flop's CLK through Q.

Every one runs in one transient of `benches/chain.sp`, each chain's two ratios are printed, and the worst over
chains is gated. STA's stage delays and slews come from the path report, since report_dcalc prints every timing
group of an arc. The transient runs one maximum step past its last measured time, so that no measure sits at
the run's very end.

A stage takes its sense from its ties, not from the pin. mux2i_1 S is non_unate: tied A0 = 0 and A1 = 1, Y
falls as S rises, and tied the other way Y rises with S. The deck measures each net on the edge the ties give.
The post script checks that each stage's delay in the path report is one of report_dcalc's arc sets of that
edge, so a path timed through the other sense fails, naming the stage. OpenSTA takes the tied sense's delay,
but it merges the output slew over every timing group that ends in the output's edge, the other sense's
included, whatever the ties.

You can give `yocin.sta.run_dcalc` case analysis on ports or pins and OpenSTA variables, each as names and
values. `sta/dcalc.tcl` sets them after linking, and the chain bench sets neither. A name that is no port, pin
or OpenSTA variable stops the run, and so does a value that OpenSTA refuses. Under case analysis OpenSTA loads a
pin by its capacitance range as it does under tied inputs. With `sta_cond_default_arcs_enabled` at 0 it leaves
the default timing groups out of the merged output slew, but it still merges the slew over every `when` group.

### Bench (R5)

A bench job is the session deck in plan "bench" for one cell, PVT point and change set. It runs block 2's
C_max line, block 1 at the nominal point in the sensitising states and at the slow-light point only, and block
2's effort sweep, with no block 3. The point's nominal job (reference numerics) gives slew_nom and load_nom, so
every change set measures at the same nominal point.

| Figure per pin | Edges | Value |
|---|---|---|
| C_nom | rise, fall | Liberty's rise/fall_capacitance. |
| C_sl | rise, fall | C in the table state at the slow-light point. |
| Miller_sl | rise, fall | Miller in the table state at the slow-light point. |
| g | output rise, fall, mean | b(gate) / tau in the slowest sensitising state, tau from inv_1's bench job of the same change set and point. A value on every output edge for every switching pin except inv_1, the reference. "not written" only where yocin effort writes no figure. |
| g@<output>/<sense> | output rise, fall, mean | The g of one arc, in the slowest state of its own sense. It stands in place of g on a pin with more than one arc. |

A pin with one arc keeps the figure g. mux2i_1 S is non-unate, so it has two figures, g@Y/positive_unate and
g@Y/negative_unate. Each input of fa_1 drives COUT and both senses of SUM, so it has three,
g@COUT/positive_unate, g@SUM/positive_unate and g@SUM/negative_unate, each on three output edges. The delta
table gives such a pin a row of its C figures and then a row per arc, named by its figure.

At tt_025C_1v80 with the reference numerics the figures equal the committed cap.json and the effort report.

| Change set (bench/changesets.toml) | Numerics | Scope | Expectation |
|---|---|---|---|
| rerun | the reference numerics (trap, reltol 1e-4) | all 15 points | pass |
| gear | ngspice's gear integration | tt_025C_1v80 | pass |
| reltol_tight | reltol 1e-5 | tt_025C_1v80 | pass |
| reltol_loose | reltol 1e-2 | tt_025C_1v80 | flag (A6) |

The verdict is taken against the locked bench/thresholds.toml. A C figure is flagged when |delta| > 2 % of the
pin's baseline capacitance at its point, the mean of its C_nom rows. A g is flagged when |delta| > 3 % of its
baseline, or when it is written on one side only. The same holds for every g@ figure. Each flag prints one
line.

    FLAG <cell>/<pin> <edge> <figure> <point> <baseline> -> <value> (<delta in % of that basis>)

bench/baseline.csv holds one row per cell, pin, edge, figure and point, with the commit of its run. A baseline
row missing in scope, or one the bench does not make, is an error. A failed job fails its change set, which
gets no verdict.

## Layout

| Path | Holds |
|---|---|
| `decks/nominal.sp.j2` | The FO4 deck of the nominal job (block 0, once a corner). |
| `decks/fanout.sp.j2` | The FO-h chains of the nominal job. |
| `decks/session.sp.j2` | The characterisation session. |
| `benches/heldout.sp.j2` | The held-out deck. |
| `benches/fo4chain.sp.j2` | The FO4 chain of the effort check. |
| `benches/selfload.sp.j2` | A gate driving copies of its own input, the effort check's second deck. |
| `benches/chain.sp.j2`, `benches/chain.sp` (generated), `benches/chain_post.py` | The chain bench. |
| `bench/changesets.toml`, `bench/thresholds.toml` (locked), `bench/baseline.csv` (generated) | The bench. |
| `sta/chains/*.v`, `sta/tied/*.v`, `sta/dcalc.tcl` | The chains for OpenSTA. `src/yocin/sta.py` runs and parses it. `src/yocin/chain.py` holds the chain files, the deck and the figures, `src/yocin/chainreport.py` the chain report, and `src/yocin/lookup.py` the table lookup. |
| `src/yocin/` | The package. `src/yocin/folders.py` holds the run folders and result paths, one module below session. |
| `liberty/cell.lib.j2`, `extract/magic_extract.tcl` | The Liberty template and the Magic extraction. |
| `kits/`, `cells/`, `corners.toml`, `netlists/`, `lib/`, `reports/`, `signoff/` | The kit, cell and corner settings, the netlists, the committed models and reports, and signoff's files. |
| `tests/` | The tests, with `tests/faults/*.patch` (deliberate test bugs that signoff plants in copies) and `tests/test_imports.py` (the package's import graph, checked for cycles). |
| `docs/review.md` | Each design-review finding and what shows its fix. |
