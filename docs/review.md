# yocin review table

One row per finding of the design review of 2026-12-19 (findings O1-O6, L1-L5, B1-B5 and the two
asides), of the second review of the plan (cases 1-4), of the review at the first landing (F1-F5) and, as
their issues land, of the reviews at the third landing (F6-F11) and at the sixth landing (F12, F13), and of
findings filed between reviews (S1), with the test or run that shows its fix, or the step of the order of work
(architecture section 9) that will. Tests are pytest functions under `tests/`; "signoff" is `signoff run
signoff/yocin.toml` as `make test` runs it. State: **shown** (a test or run shows the fix), **partly**
(part shown, the rest named), **later** (the part is not built; its row is on `signoff/pending`).

| id | finding (short) | fix shown by | state |
|---|---|---|---|
| O1 | heldout read a model that lived only in build/ | `lib/<corner>/<cell>.cap.json` committed; heldout reads only it: `test_heldout.py::test_missing_model_fails`, `::test_garbled_model_fails`; every committed Liberty has its cap.json: `test_signoff_config.py::test_committed_libraries_have_their_rows`; signoff spec rows heldout_inv_1, heldout_nand2_1 read the committed files | shown |
| O2 | 14 bench points have no kit Liberty; job key lacked vdd | one source header: `test_kit.py::test_six_kit_headers_agree`; (process, vdd, temp) per corner: `test_kit.py::test_corners_table`, `::test_corner_name_mismatch`; the session renders `.temp` and VPWR from the corner, and the run and result paths carry the corner | shown |
| O3 | ramp tables miss 5 % per stage on a chain | ramp tables kept (the kit's convention; `test_liberty.py::test_render_driver_waveform_is_the_ramp`); the chain bench (signoff spec rows `chain_load_err_ratio` 0.0005 and `chain_path_err_ratio` 0.560, max 1, in `make test`) judges the receiver load and the timed path; its per-stage errors are printed, not gated: on inv_1 -> nand2_1 -> inv_1 at tt, -6.8 to +10.5 % in max analysis, the last output slew -9.1 % (chain report for tt_025C_1v80, signoff sim at 4735425) | shown |
| O4 / L1 | ebufn_4 A hardly depends on the driver state | `quiet` class for ebufn_4 A with TE_B = 1 (`test_cells.py::test_ebufn_4_driver_off_is_not_sensitising`); block 1 measures A in TE_B = 1 alone, with Z on a 1 GOhm keeper (`test_three_state.py::test_plan_measures_a_only_with_the_driver_off`), prints Z's peak-to-peak swing on every step, and a swing above 10 % of vdd fails the step naming cell, pin, step and swing, just inside and just past the bound (`::test_swing_just_inside_and_just_past_ten_percent`); a switching pin's swing is not judged (`::test_swing_of_a_switching_pin_is_not_judged`). The check cannot serve as planned: with the driver off A's edge moves the floating Z 0.309 / 0.301 V at the nominal point (17 % of vdd) and up to 0.55 V at 0.5 fF, through the output stage's coupling, on ebufn_4's real bench job (`::test_driver_off_a_steps_stay_within_ten_percent`, a listed miss) and on its characterisation; the driver-on fault is a patch (`tests/faults/ebufn_driver_on.patch`) that moves Z 1.82 to 1.92 V on A's bench steps and fails the check (`::test_driver_on_fault_moves_z_the_whole_rail`), but it is not in signoff's faults (`brief:A4:ebufn_driver_on`), since a clean copy fails the same check | partly |
| O5 / L2 | ramp/50 max step masked reltol | step rule max step = min(ramp/20, stop/2000) in `decks/session.sp.j2` and `benches/heldout.sp.j2`; change sets carry `expect` (`bench/changesets.toml`) and `yocin bench` fails on a verdict other than expected, either way, unless it stands on `signoff/pending` (`test_bench.py::test_unexpected_verdict_fails_unless_listed`, `::test_listed_row_whose_verdict_is_as_expected_must_go`); reltol_loose does not flag: worst figure +1.50 % of the pin's C at tt, and a study with the stop/2000 term removed or no max step at all moved no inv_1 or nand2_1 figure past 0.82 % (the review's ~4 % not reproduced); A6 stands on `signoff/pending` with these figures | partly |
| O6 | a shaped edge moved the kit median to 14.5 % | ramp tables; the median under the FO4 edge shape is measured as a study in the kit report for tt_025C_1v80 (its section on the edge shape names the run); the chain report for tt_025C_1v80 times the same chain with FO4-shape tables as a study: paths +7.1 / +4.3 % in max analysis (`chain_path_err_ratio` 1.43 against 0.56 with the ramp), so "shaped within 3 %" does not hold on this chain | shown |
| L3 | pins the output cannot follow had no state | pin classes switching / quiet / clock in `cells/sky130_fd_sc_hd.toml`: `test_cells.py::test_description_errors`, `::test_ebufn_4_driver_off_is_not_sensitising`; a quiet pin's session measures it in its listed states only, its scalars the mean over them, and cap.json writes its Miller part as not applicable (`test_three_state.py::test_plan_measures_a_only_with_the_driver_off`, `::test_quiet_pin_miller_is_not_written`); heldout leaves Miller out on quiet pins and refuses a Miller table there (`test_heldout.py::test_quiet_pin_has_no_miller_and_no_slow_light_point`, `::test_quiet_pin_model_holds_no_miller_table`); sdfxtp_1's quiet data pins and its clock pin, each transient storing Q's level first and a wrong stored level failing the step with pin, state and both levels (`test_sequential.py::test_plan_counts`, `::test_wrong_stored_level_in_block_1_fails_naming_pin_state_and_levels`, `::test_wrong_stored_level_on_an_arc_fails_naming_pin_state_and_levels`; `test_heldout_sequential.py`); sdfxtp_1 in lib/tt_025C_1v80 with signoff's arcs 604 of 604 (`signoff run signoff/yocin.toml --only logic,liberty,arcs,reference` on the working tree before the sdfxtp_1 commit) | shown |
| L4 | a left-out inv_1 removes chain cells; A2 could pass by deletion | kitcap keeps per-cell medians (`test_kitcap.py::test_cell_medians`) and the kit report keeps a left-out cell's median; the chains are read from `sta/chains/*.v` and built from the Liberty in `lib/<corner>`, the choice printed, a missing cell named (`test_chain.py::test_chains_are_the_files_of_sta_chains`, `::test_a_cell_missing_from_the_corner_is_named`); the later chain (inv_1 -> nand4_1 (D) -> a221oi_2 (B1)) is in the bench beside the first | shown |
| L5 | Miller of either sign; reversed integ window returns 0; one slew_nom for two edges | C(switching) > 0 and C(held) > 0, sign before absolute value, window order: `test_pincap.py::test_sign_wrong_or_zero_fails`, `::test_window_empty_or_reversed_fails`, `::test_step_caps_miller_signed`; heldout the same on its own deck: `test_heldout.py::test_results_fail_naming_the_item`; slew_nom per edge from block 0: `test_session.py::test_session_runs_inv_1` (rising FO4 slew above falling); Miller judged at the slow-light point by the heldout rows (signoff spec) | shown |
| B1 | 12,000 forced steps, two instances: sessions of hours | step rule max step = min(ramp/20, stop/2000) under ngspice's error control, in `decks/session.sp.j2` and `benches/heldout.sp.j2`; one instance outside block 1: the session holds X_sw alone, its sources and loads, and no FO4 chain (block 0 is the corner's nominal job): `test_session.py::test_deck_loops_and_one_instance`; block 1's held run is the same instance with RH_<out> stiff, C_held unchanged against the two-instance deck at three nand2_1 points (`test_held_second_simulation.py`); wall time, transients, load and overhead per cell in the benchmark report for tt_025C_1v80, which names its run | shown |
| B2 | vectors kept: ~35 GB a sdfxtp_1 session | `destroy all` after every step's RESULT line and `save` of the probed vectors only, in both decks; peak ngspice RSS 79 MB over both sessions (benchmark report for tt_025C_1v80, 9737979) | shown |
| B3 | CI's fixed list cost >= 1,690 CPU-min | Liberty only at the six kit-named corners (`corners.toml`); CI characterises the built cells at tt only, heldout at 4 points a pin and edge; CI's bench is `make bench`, the four change sets at tt_025C_1v80 (16 short jobs, plan bench), beside the characterisation; the 15 PVT points run in `make bench-all` and `make baseline`, outside CI (77 CPU-min for the baseline); a221oi_2's bench job takes about 4.5 min of ngspice, over the 2-min budget (on `signoff/pending`) | partly |
| B4 | temperatures inside one session tripled sessions | one job per (cell, corner, pin group): temperature and vdd are the job's (`jobs.setup`, run folder build/runs/characterize/<corner>/<cell>/<part>); the fingerprint of each result covers deck, netlists, models and ngspice | shown |
| B5 | step 1 held four issues of work | the order of work re-cut into nine steps; each issue states its flow-run estimate | shown (process) |
| B-aside | one stimulus for X_sw and X_hold summed both charges | the heldout deck gives each instance its own source and ammeter; the session now holds one instance, so its switching and held charges come from two transients of that instance, each on the pin's own source and ammeter (VS_/VMS_); a factor of 2 in C fails the hand calculation, on the heldout deck (`test_heldout.py::test_inv_1_direct_against_hand_calculation`) and on the session's own measurement (`test_session.py::test_session_pin_capacitance_against_hand_calculation`); signoff arcs' own charge over swing agrees within its bound | shown |
| O-aside | `make bench` at tt failed on a 15-point baseline | rows compared within the change set's scope and the points run: `test_bench.py::test_compare_asks_nothing_of_other_cells_or_points`; a row missing in scope or one the bench does not make is an error (`::test_compare_baseline_row_missing_in_scope_fails_naming_it`, `::test_compare_extra_baseline_row_in_scope_fails_naming_it`); `make bench` at tt runs against the 15-point `bench/baseline.csv` in CI | shown |

## Second review of the plan (cases read from the plan, none simulated by the reviewer)

| case | what held | state |
|---|---|---|
| 1 | the locked limits hold no heldout or chain row and one corner, so the project's copy could ease a row | the lock now holds the heldout rows of inv_1 and nand2_1 (copied into `signoff/yocin.limits.toml`, dropped from `signoff/yocin.toml`); `test_signoff_config.py` holds every committed cell to a heldout row of max 1.0 at every corner, in the lock or the project file and not in both, and every `lib/` corner to a locked one; the chain rows and the other corners come with their parts (pending rows brief:A3, brief:corner:*) | fixed for the built cells |
| 2 | the effort check uses inv_1 only, so a wrong C_in scale on other gates passes | R3 on inv_1, nand2_1, nand4_1 and a221oi_2 with two second simulations, both in `yocin effort` (`make effort`, in CI): the FO4 inv_1 chain (`test_effort.py::test_fo4_check_fails_a_factor_of_two_in_tau`, `::test_fo4_check_fails_a_swapped_edge`) and a221oi_2 A1 driving n = 2 and 6 copies of its own A1 in its slowest sensitising state (`benches/selfload.sp.j2`, `src/yocin/selfload.py`), slope/tau against g within 15 % and intercept/tau against p within 30 %, each on its own: a g halved (C_in taken as inv_1's) and a p halved fail (`test_selfload.py::test_g_halved_fails_on_g_only`, `::test_p_halved_fails_on_p_only`, `::test_simulated_slope_halved_fails_on_g`, `::test_at_each_bound_both_signs`), an edge without tau is never a pass (`::test_edge_without_tau_is_not_compared_never_passed`). Measured (the effort report for tt_025C_1v80, at 3a25c8f, each h driven at its FO-h stage slew): rise g +7.11 %, p -13.20 %; fall g -3.44 %, p -0.92 %; edge mean g +4.12 %, p -10.79 % | shown |
| 3 | a resumed run could take an old result as new | results live under build/results/<job>/<corner>/<cell>/<part>.json and carry a fingerprint of deck, netlists, model files, cell description and ngspice version; `--resume` takes only a matching one and runs the other parts (`test_groups.py::test_resume_reruns_only_the_parts_without_a_matching_result`); the cell's merge, build/results/<job>/<corner>/<cell>.json, holds one fingerprint a part, each checked against its deck rendered again, and `yocin liberty` refuses a result from another deck: `test_jobs.py::test_resume_takes_only_a_matching_result`, `::test_fingerprint_follows_deck_and_netlist`, `::test_models_refuse_a_result_of_another_deck`; bench jobs under build/results/bench/<change set>/<point>/<cell>.json, their fingerprint following the numerics (`test_bench.py::test_bench_job_fingerprint_follows_the_numerics`), and the bench's figures read only a result of their own fingerprint (`::test_result_of_another_fingerprint_is_not_read`) | fixed |
| 4 | ebufn_4 A->Z and sdfxtp_1 CLK->Q get no g or p | quiet and clock classes bound only capacitance and Miller; g and p of those arcs are on `signoff/pending` as `brief:R3:quiet-clock-arcs` | not built yet |

## Review at the first landing (inv_1 and nand2_1 at tt_025C_1v80 built)

| id | finding (short) | fix shown by | state |
|---|---|---|---|
| F1 | OpenSTA loads a pin by its capacitance range, so A3's load check as first written could never pass | the chain bench (`benches/chain.sp`, post script `benches/chain_post.py`, OpenSTA on `sta/dcalc.tcl`) judges each net's receiver charge against STA's [min, max] load bracket of the net's own edge and the ngspice path against STA's [min, max] path bracket and the max-analysis path: spec rows `chain_load_err_ratio` 0.0005 and `chain_path_err_ratio` 0.560 (max 1) at tt; STA's load equals the receiver's rise or fall range read from the Liberty (`test_chain.py::test_sta_load_is_the_receiver_range_of_the_net_edge`); an edge-blind bracket fails (`::test_rising_net_takes_the_rise_bracket`); min and max swapped fail (`::test_min_above_max_is_an_error`, `::test_figures_worst_and_swapped_analyses`); the receiver charge of inv_1 A on the chain against its cap.json within 3 % (`::test_real_run_receiver_charge_against_the_capacitance_model`). Measured (chain report for tt_025C_1v80, signoff sim at 4735425): paths max +2.80 / +1.21 %, min -6.78 / -6.35 %, range tops 7-31 % above the charge, every net inside its bracket, as at review | shown |
| F2 | idle instances (FO4 chain, X_hold) cost as much per step as switching ones: 4.7x per transient on nand2_1 | block 0 is the corner's nominal job (`decks/nominal.sp.j2`, `src/yocin/nominal.py`, result build/results/nominal/<corner>.json with its fingerprint; `test_nominal.py`); `yocin characterize` runs it first when its result is missing or stale and a session takes no result of another corner or fingerprint (`test_jobs.py::test_characterize_runs_the_nominal_job_first`, `test_nominal.py::test_a_result_that_does_not_match_runs_again_or_fails`, `::test_a_cell_session_takes_no_nominal_result_of_another_corner`); the session holds X_sw alone (`test_session.py::test_deck_loops_and_one_instance`); block-3 transient against a lean deck and whole-session times in the benchmark report for tt_025C_1v80 | shown |
| F3 | the template unrolled every step: 13,895 lines for nand2_1, no loop | pins, edges, side states, arcs and grids are `foreach` loops of the control language with `alter` on sources, loads and RH (`decks/session.sp.j2`); each RESULT line names block, pin, output, edge, state, i, j, and the parser fails on a missing, repeated, unknown or short line naming it (`test_session.py::test_parse_garbled_fails`); the same cell with 5 x 5 and 8 x 8 grids renders as many lines, and nand2_1's session is under 600 lines, 593 with its level check (`test_session.py::test_deck_does_not_grow_with_the_grid`) | shown |
| F4 | the locked limits held no heldout row | the lock holds heldout_inv_1 and heldout_nand2_1; signoff `lock` compares the copy; `test_signoff_config.py` keeps each row in one place | shown |
| F5 | per-cell kit medians above 10 % for inv_1 and nand4_1 predicted | no change to the method: per-cell and pooled medians in the kit report for tt_025C_1v80 (four cells, signoff at 28358c8): pooled 7.39 % (PASS), inv_1 9.85 %, nand2_1 9.45 %, nand4_1 12.74 %, a221oi_2 4.89 %; inv_1, nand2_1 and nand4_1 alone would pool to 11.69 %. nand4_1's gap is on falling outputs, and the kit's own nand4_1 tables are 13-16 % faster than ngspice there (signoff arcs on the kit's tables); yocin's pass arcs 108 of 108. NLDM in the slowest side state at every grid point (`test_timing.py::test_build_per_point_slowest_where_states_cross`, `::test_build_slowest_state_at_every_point`, `::test_build_per_point_tie_keeps_the_nominal_pick`); signoff arcs judge each delay against the slowest side state and pass on nand4_1 and a221oi_2 | shown |


## Review at the third landing (four cells at tt_025C_1v80 built)

F9 is a score, recorded.

| id | finding (short) | fix shown by | state |
|---|---|---|---|
| F6 | one table per arc (each point's slowest side state) is 24-36 % slow for a chain tied in a faster state; STA's min analysis slower than the circuit | each arc with more than one sensitising state keeps its default group and gets one group per state with `when` and `sdf_cond`, its own block-3 tables, no new simulation (`timing.build`, `liberty.render`): a state slowest at some points and not at others gets its own table while the default takes the slowest per point, in both orders (`test_timing.py::test_build_each_state_its_own_group_where_states_cross`); a state missing from a stored result fails naming cell, arc and state (`::test_build_state_missing_from_stored_result_names_cell_arc_state`, `::test_build_state_missing_from_the_steps_names_cell_arc_state`); `when` text = the state's literals (`test_liberty.py::test_when_and_sdf_cond_are_the_state_literals`); a state that does not sensitise fails the writer naming both (`::test_render_when_state_that_does_not_sensitise_fails_naming_both`). OpenSTA as installed (`test_sta_when.py`, three `when` groups): tied side inputs give that group's delay in max and min, free ones the slowest in max and the fastest in min; the output slew is merged over every group of the arc whatever the ties, a listed miss (`::test_tied_output_slew_is_that_states`, xfail). a221oi_2 has 20 state groups in lib/tt_025C_1v80; signoff's arcs judge each in its own state; C1-Y@A1&!A2&!B1&!B2 missed between grid points (-5.1 %) and is left out by its `brief:left-out:` row on `signoff/pending` (`::test_render_leaves_out_the_named_state_group_and_says_so`). Kit median 7.39 -> 8.27 % (kit report for tt_025C_1v80). A non-unate pin (mux2i_1 S, fa_1's inputs to SUM) has a default group per sense, each from its own sense's slowest state per point, and a `when` group per sensitising state with that state's sense, also where each sense has one state (`test_timing.py::test_build_non_unate_each_sense_its_default_group_from_its_own_states`, `::test_build_non_unate_each_state_group_has_its_states_sense`, `::test_build_non_unate_one_state_a_sense_still_gets_state_groups`); chains through mux2i_1 S tied in a state of each sense are in the gated bench, OpenSTA taking the tied state's group for the delay (`test_chain.py`; chain report for tt_025C_1v80 at 1716a36: path ratios 0.807 and 0.953); six cells pool to a kit median of 7.83 % (kit report for tt_025C_1v80, K8). Chains tied in each state: a221oi_2's stage within -7 to +3.5 % in max analysis (from up to +66 %), but their paths miss the 5 % max-analysis bound through the capacitance-range tops of the stages before it, with or without the groups (1.09 to 1.41): not in the bench, on `signoff/pending` as `brief:A3:tied-chains`, kept cases with their causes measured (F12) | partly |
| F7 | the chain deck measured at the transient's very end ("out of interval" at 150 ps) | the transient stops one maximum step past its last measured time, printed and checked by the post script (`test_chain.py::test_deck_runs_one_step_past_its_last_measure`, `::test_stop_one_step_past_the_last_measure_just_inside_and_just_past`, `::test_post_with_a_short_stop_fails`); the review's chain at 150 ps and 10 fF runs in ngspice and every figure reads, while the same deck stopped at its last measure fails (`::test_real_run_ends_one_step_past_its_last_measure`) | shown |
| F8 | the effort sweep drives every h with one slew: inv_1's falling-output fit concave, no tau_fall | the nominal job runs inv_1 chains whose stages each drive h inputs, h = 1, 2, 3, 6 and 8 (`decks/fanout.sp.j2`), and stores the middle stage's input slew per edge with the deck's fingerprint; block 2 and the self-load decks drive each h at that slew, slew_nom at h = 4 (`test_nominal.py::test_fanout_parse_real_log`, `::test_effort_slews_take_slew_nom_at_fo4_and_each_chain_elsewhere`, `test_session.py::test_deck_drives_each_h_at_its_effort_slew`, `test_selfload.py::test_deck_drives_each_fan_out_at_its_effort_slew`); a sweep point at another h's or the other edge's slew fails (`test_effort.py::test_sweep_point_at_another_h_slew_fails`, `::test_sweep_point_with_the_other_edges_slew_fails`); a chain whose middle stage does not switch fails naming h and edge, on a real run with stage 3 held (`test_nominal.py::test_fanout_chain_whose_middle_stage_does_not_switch_fails`), and so does one whose stage slews differ by more than 1 %, just inside and just past on both edges and signs (`::test_fanout_stage_slews_must_agree`); a fit just past 5 % on either edge writes nothing of that edge (`test_effort.py::test_an_edge_fit_just_past_the_bound_writes_nothing_of_that_edge`); a factor of 2 in one edge's tau fails that edge of the FO4 check (`::test_fo4_check_fails_a_factor_of_two_in_one_edges_tau`). The chains' input edges have a second simulation of their own in `yocin effort`: the FO4 chain's stage input slew against the chains at h = 4, linear between h = 3 and 6, within 5 % per edge, where a factor of 2 on one edge and swapped edges fail (`::test_fanout_check_fails_a_factor_of_two_on_one_edge`, `::test_fanout_check_fails_swapped_edges`, `::test_fanout_check_against_a_hand_calculation`); at tt +0.58 % rise, +0.82 % fall (the effort report at 6e7606b). Measured (the effort report for tt_025C_1v80, at 3a25c8f): inv_1's output-fall residual 8.83 -> 0.19 %, a221oi_2 C1's 6.85 -> 0.45 %, every fit within 2.14 %; tau_rise 22.60 ps, tau_fall 16.16 ps; g and p on both edges for every input of the four cells; FO4 check -5.30 % rise, +1.24 % fall; a221oi_2 A1 self-load g -3.44 %, p -0.92 % on the fall. The FO4 chain's own falling stage edge (62.94 ps) is 4.22 % faster than slew_nom_fall (65.71 ps), the sweep's fall input at h = 4, and the output-rise fits show their largest residual there (+0.6 to +1.2 ps) | shown |
| F9 | held-out score with new seeds 0.93 (a221oi_2 B1 rise Miller at the knee) | recorded; no change; re-drawn at each review | recorded |
| F10 | import cycle jobs -> session -> nominal -> jobs; chain.py 1,206 lines | first half: the OpenSTA runner and its parser are `src/yocin/sta.py`, used by the chain and the tests (`test_sta.py`, `test_sta_when.py`); chain.py holds deck, figures and report (still about 1,200 lines with several chains and the before/after report); second half: the run folders and result paths are one module below session (`src/yocin/folders.py`), the edge-shape levels live in `waveform`, and session no longer imports nominal nor nominal jobs; `tests/test_imports.py` reads every module's imports from its source, inside functions too, prints the graph and finds no cycle (`::test_package_has_no_import_cycle`, `::test_folders_and_session_sit_below_jobs_and_nominal`), its cycle finder fails a made-up cycle naming it, in both orders, and a garbled module (`::test_cycle_fails_naming_its_modules`, `::test_two_module_cycle_found_in_either_order`, `::test_garbled_module_fails_loudly`), and every module imports with its importers first (`::test_every_module_imports_with_its_importers_first`) | shown |
| F11 | one ngspice process a cell: a221oi_2's session set CI's critical path (37 min on the reviewer's clean clone), the other cells done within 9 min | a job is a session over a pin group (`decks/session.sp.j2`, `jobs.py`); block 2's C_max line spans the pins, so it runs as the cell's first small job, the line job, whose three figures each group's deck takes over exactly (`test_groups.py::test_groups_decks_hold_the_line_figures_exactly`, `::test_exact_is_an_integer_times_a_power_of_two`, `::test_parse_garbled_exact_figures_fail`); the plan's split holds every step once, a dropped, doubled or unknown step fails (`::test_split_holds_every_step_once`, `::test_split_step_dropped_doubled_or_unknown_fails`); every job of every cell in one pool, longest first by transients (`::test_longest_first_in_both_orders`, `::test_a_line_job_makes_its_groups_ready_and_they_take_their_place_by_length`); a missing, foreign or garbled group result fails naming it (`::test_merge_fails_naming_the_group`), `--resume` reruns only the parts without a matching result (`::test_resume_reruns_only_the_parts_without_a_matching_result`), a bad group list fails before any run (`::test_bad_group_list_fails_naming_the_pin`, `::test_bad_group_list_fails_before_any_run`); one group and two groups give the same records on real nand2_1 runs (`::test_one_group_and_two_groups_give_the_same_records`), and the four cells' merged pin-group results equal their one sessions' record for record (4226 of 4226 for a221oi_2) in the benchmark report for tt_025C_1v80 (at 4f08fab, 2.0 GHz Xeon, 8 CPUs): the critical path after the nominal job from a221oi_2's one session, 2652 s, to its C1 group, 856 s (32 % of it; target 40 %), 989 s with its line job before it; model loads 5.4 % of the CPU time against a 3 % target, on `signoff/pending` (`brief:benchmark:model-loads`); the [[rebuilt]] rows compare the grouped run's Liberty with lib/ in every CI run. With six cells (`.ci/run` on a clean clone at b89d6ac, 8 CPUs, 25.6 min in all) the critical path is fa_1's: its line job 140 s, then its B group 801 s, the cell done 959 s after the nominal job; a221oi_2's C1 group ends at 766 s. A cell whose one session costs less than the run's longest job now runs as one session, a job's cost being its transients times its cell's transistors (`test_groups.py::test_a_cell_in_one_session_only_below_the_longest_job`, `::test_characterize_runs_a_short_cell_in_one_session`): with six cells model loads fell to 1.8 % of the CPU time (102.0 of 5730.2 s; the benchmark report for tt_025C_1v80 at 6a80c51, which drops `brief:benchmark:model-loads`). That run also showed fa_1's CIN group waiting 337 s for a thread taken by a221oi_2's groups, ready a few seconds earlier, so the pool ran 1188.8 s against fa_1's 884.4 s chain; a free thread is now held for each costlier job a running line job will make ready (`::test_a_free_thread_is_left_for_each_costlier_job_about_to_be_ready`, `::test_only_a_task_between_the_line_job_and_its_groups_waits`, `::test_a_held_thread_waits_for_the_line_jobs_groups`), and the benchmark prints the job that ends last with its wait (`test_benchmark.py::test_critical_path_as_run_is_the_last_end_with_its_wait`). In CI on a clean clone at 2f17e8a (32.6 min in all) fa_1's three groups started as its line job ended, 119 s into the pool, and ended by 1214 s, the bench's jobs beside them | shown |

## Review at the sixth landing (bench, pin groups, state-dependent arcs landed)

| id | finding (short) | fix shown by | state |
|---|---|---|---|
| F12 | chains tied in a fast state miss the max-analysis path bound whatever the timing groups hold: OpenSTA loads a receiver by its range top in max analysis whatever its ties, and carries a tied arc's output slew merged over every group | the range stays the (min, max) over every state at the nominal point and the capacitance table's grid points (the table's state only), and the tied chains stay kept cases, run by hand and reported (`sta/tied/`, now eight: the five and a221oi_2 leading nand4_1 (C) -> inv_1 in each state of A1, `test_chain.py::test_leading_chains_tie_each_sensitising_state_of_a1_once_ahead_of_nand4_1_c`). The chain report splits each stage's max-analysis delay error into the tables' own (the stage's group looked up as OpenSTA interpolates at ngspice's input slew and receiver charge), OpenSTA's input slew, the scalar load and the range tops, which add up to it (`src/yocin/chainreport.py`; `test_chainreport.py::test_split_parts_are_the_hand_lookups_and_add_up`, a lookup off the grid fails naming chain, stage and value `::test_a_lookup_off_the_grid_fails_naming_chain_stage_and_value`, a scalar run the lookup does not give again fails `::test_a_scalar_run_the_lookup_does_not_give_again_fails`, a study copy that still holds a range fails before OpenSTA reads it `test_chain.py::test_real_run_report_fails_before_opensta_reads_a_copy_with_a_range`). The lookup (`src/yocin/lookup.py`) is tested off the grid in both axes and in the last interval on a table whose corners all differ, and against OpenSTA's report_dcalc on nand2_1 within its printed digits (`test_lookup.py`). The two OpenSTA behaviours are tests on a small generated Liberty: `test_sta_load.py::test_load_is_the_range_top_in_max_and_bottom_in_min_per_net_edge` (tied in each state and under set_case_analysis), `test_sta_when.py::test_default_arcs_off_merge_the_slew_over_the_state_groups` and the strict xfails `::test_tied_output_slew_is_that_states`, `::test_tied_output_slew_is_that_states_with_default_arcs_off` (listed misses). Measured (the chain report for the tied chains, run at c9b7080): path ratios 0.926 to 1.414; in % of the ngspice path, range tops +3.0 to +9.8, tables' own -6.9 to +1.6, OpenSTA's input slew -0.7 to +2.0, scalar load -0.2 to +0.3; on `signoff/pending` as `brief:A3:tied-chains`. The gated chains' split is in the chain report for tt_025C_1v80 (range tops +4.1 to +6.7 %). The last slew interval, which a221oi_2's C1-Y@A1&!A2&!B1&!B2 group missed by -5.1 % between grid points, now has its log middle in the index (`test_session.py::test_nldm_slew_index_adds_the_middle_of_its_last_interval`); the group is back in lib/ and signoff's arcs pass 578 of 578, the old failing point (1117 ps, 7.071 fF) reading 91.43 ps against ngspice's 92.95 ps (-1.63 %) | shown |
| F13 | ebufn_4's Z has no capacitance in the plan | block 4 of the session drives Z from a ramp with TE_B = 1 in each A state, at the nominal slew and over the capacitance tables' slews; C is the charge over the slew window, by hand from a real bench job's line (`test_three_state.py::test_real_bench_job_reads_levels_and_figures`), a wrong sign or reversed window fails (`::test_output_capacitance_of_the_wrong_sign_fails`, `::test_output_capacitance_reversed_window_fails`); the Liberty's capacitance, rise_capacitance and fall_capacitance of Z are the mean over the A states, and cap.json holds Z's tables (`::test_liberty_three_state_output_and_its_groups`, `::test_output_capacitance_by_hand`); Z's tables are indexed by the load plus Z's own capacitance, which STA adds to Z's net (`::test_liberty_indexes_the_outputs_tables_by_the_nets_whole_capacitance`); the held-out check drives Z on an instance of its own at four off-grid slews a state and edge and compares with Z's tables (`test_heldout.py::test_output_rows_compare_table_and_worst_line`, `::test_output_own_capacitance_direct_on_a_plain_capacitor`, `::test_interpolate_1d_off_grid_in_the_last_interval_on_the_ends_and_outside`); kitcap compares Z's capacitance with the kit's (`test_kitcap.py::test_three_state_output_is_one_row`). ebufn_4 itself stays out of lib/ (`brief:cell:sky130_fd_sc_hd__ebufn_4`, with a study copy's figures) | partly |

## Findings filed between reviews

| id | finding (short) | fix shown by | state |
|---|---|---|---|
| S1 | sdfxtp_1's constraint tables up to 48 ps optimistic between 3 x 3 grid points | 10 x 9 grid, refined where states trade places; settled low pulses; searches to 0.5 ps; signoff between_sdfxtp_1: 11.25 before, 0.500 after | shown |
| S2 | fa_1's default A->SUM transition misses between grid points where tied states trade places | transition stays the nominal pick's while it ties within 1 % in delay; signoff default_fa_1: 1.059 before, 0.965 after | shown |
| S3 | documents called a capacitance range a bound over every side state and grid point, named no chain-gate conditions, left cap.json's reading between grid points unsaid | range as written; chain bench conditions and failing cases; ln-ln bilinear reading, in the README | shown |

## Planted faults (A4)

Each is a patch under `tests/faults/` that signoff applies to a copy of the project; the copy builds what
the patch touches and the named item must fail. Figures of the first three from `signoff run signoff/yocin.toml`
at 28358c8 (SIGNOFF PASS, faults 3 of 3); of rise_fall_swap as its row says.

| fault | what it plants | caught by | figures |
|---|---|---|---|
| miller_held | block 1's switching run made with the outputs held, so Miller = 0 | spec:heldout_nand2_1 | 7.22: A rise Miller at 1075 ps, 0.75 fF, model 0.0000 fF against direct 0.7220 fF |
| ff_as_pf | pin capacitance in fF numbers under the header's pF | arcs nand2_1/A | capacitance 2133 fF against ngspice's 1.764 to 2.483 fF (B fails too) |
| nand4_L_doubled | nand4_1's X1, the PMOS of A (the widest device, w = 1 um), at l = 0.3 um; the copy characterises nand4_1 again | spec:heldout_nand4_1 | 5.71 on A: rise C at 22.13 ps, 40.73 fF, model 2.6557 fF against direct 2.0659 fF (+28.6 %); the other pins' worst ratios B 0.147, C 0.043, D 0.128 (limit 1) |
| rise_fall_swap | the bench's C_nom, C_sl and Miller_sl of a221oi_2 C1 with rise and fall swapped; C1 has the largest rise/fall split at tt (C_nom 4.648 against 3.827 fF, 19.4 % of its C); no build (the copy's bench command takes the stored bench jobs by `--resume`, the figures made anew by the patched code) | spec:bench_unexpected_verdicts | the copy's tt rerun flags a221oi_2/C1 alone: C_nom rise 4.6484 -> 3.8268 (-19.39 %) and fall +19.39 %, Miller_sl rise 1.1659 -> 1.4592 (+6.92 %) and fall -6.92 %; C_sl (split 1.00 %) stays inside 2 %; bench_unexpected_verdicts 1 against max 0 (figures from signoff at c45325d, where the command still exited 1 on the unexpected verdict and signoff took no value; since b17eefd `--figure` exits 0 and the row judges the count: caught, faults 4 of 4, in `signoff run signoff/yocin.toml --only faults` at eef4e3f) |
