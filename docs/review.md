# yocin review table

One row per finding of the design review of 2026-12-19 (findings O1-O6, L1-L5, B1-B5 and the two
asides), with the test or run that shows its fix, or the step of the order of work (architecture
section 9) that will. Tests are pytest functions under `tests/`; "signoff" is `signoff run
signoff/yocin.toml` as `make test` runs it. State: **shown** (a test or run shows the fix), **partly**
(part shown, the rest named), **later** (the part is not built; its row is on `signoff/pending`).

| id | finding (short) | fix shown by | state |
|---|---|---|---|
| O1 | heldout read a model that lived only in build/ | `lib/<corner>/<cell>.cap.json` committed; heldout reads only it: `test_heldout.py::test_missing_model_fails`, `::test_garbled_model_fails`; every committed Liberty has its cap.json: `test_signoff_config.py::test_committed_libraries_have_their_rows`; signoff spec rows heldout_inv_1, heldout_nand2_1 read the committed files | shown |
| O2 | 14 bench points have no kit Liberty; job key lacked vdd | one source header: `test_kit.py::test_six_kit_headers_agree`; (process, vdd, temp) per corner: `test_kit.py::test_corners_table`, `::test_corner_name_mismatch`; the session renders `.temp` and VPWR from the corner, and the run and result paths carry the corner | shown |
| O3 | ramp tables miss 5 % per stage on a chain | ramp tables kept (the kit's convention; `test_liberty.py::test_render_driver_waveform_is_the_ramp`); the chain, judged on receiver load and timed path, is issue 3 (A3) | later |
| O4 / L1 | ebufn_4 A hardly depends on the driver state | `quiet` class for ebufn_4 A with TE_B = 1: `test_cells.py::test_ebufn_4_driver_off_is_not_sensitising`; the Z-swing check and the driver-on fault come with ebufn_4 (order of work, step 5) | partly |
| O5 / L2 | ramp/50 max step masked reltol | step rule max step = min(ramp/20, stop/2000) in `decks/session.sp.j2` and `benches/heldout.sp.j2`; change sets with `expect` and the reltol_loose flag come with the bench (step 7) | partly |
| O6 | a shaped edge moved the kit median to 14.5 % | ramp tables; the median under the FO4 edge shape is measured as a study in the kit report for tt_025C_1v80 (its section on the edge shape names the run) | shown |
| L3 | pins the output cannot follow had no state | pin classes switching / quiet / clock in `cells/sky130_fd_sc_hd.toml`: `test_cells.py::test_description_errors`, `::test_ebufn_4_driver_off_is_not_sensitising`; heldout leaves Miller out on quiet pins: `test_heldout.py::test_quiet_pin_has_no_miller_and_no_slow_light_point`; sessions for quiet and clock pins come with ebufn_4 and sdfxtp_1 (steps 5, 6) | partly |
| L4 | a left-out inv_1 removes chain cells; A2 could pass by deletion | kitcap keeps per-cell medians (`test_kitcap.py::test_cell_medians`) and the kit report keeps a left-out cell's median; the chain built from present cells is issue 3 | partly |
| L5 | Miller of either sign; reversed integ window returns 0; one slew_nom for two edges | C(switching) > 0 and C(held) > 0, sign before absolute value, window order: `test_pincap.py::test_sign_wrong_or_zero_fails`, `::test_window_empty_or_reversed_fails`, `::test_step_caps_miller_signed`; heldout the same on its own deck: `test_heldout.py::test_results_fail_naming_the_item`; slew_nom per edge from block 0: `test_session.py::test_session_runs_inv_1` (rising FO4 slew above falling); Miller judged at the slow-light point by the heldout rows (signoff spec) | shown |
| B1 | 12,000 forced steps, two instances: sessions of hours | step rule of O5 under ngspice's error control; X_hold held at DC outside block 1 (it stays in the circuit, static: one instance is not yet removed from blocks 2 and 3); `yocin benchmark` at 9737979: inv_1 80 s for 211 transients, nand2_1 222 s for 423, one core each, within the 5-minute budget (benchmark report for tt_025C_1v80) | partly |
| B2 | vectors kept: ~35 GB a sdfxtp_1 session | `destroy all` after every step's RESULT line and `save` of the probed vectors only, in both decks; peak ngspice RSS 79 MB over both sessions (benchmark report for tt_025C_1v80, 9737979) | shown |
| B3 | CI's fixed list cost >= 1,690 CPU-min | Liberty only at the six kit-named corners (`corners.toml`); CI characterises the two built cells at tt only, heldout at 5 points a pin and edge; the bench list comes with step 7 | partly |
| B4 | temperatures inside one session tripled sessions | one session per (cell, corner): temperature and vdd are the job's (`jobs.setup`, run folder build/runs/characterize/<corner>/<cell>); the fingerprint of each result covers deck, netlists, models and ngspice | shown |
| B5 | step 1 held four issues of work | the order of work re-cut into nine steps; each issue states its flow-run estimate | shown (process) |
| B-aside | one stimulus for X_sw and X_hold summed both charges | each instance has its own source and ammeter (VS_/VMS_ and VH_/VMH_ in the session deck, two sources in the heldout deck); a factor of 2 in C fails the hand calculation, on the heldout deck (`test_heldout.py::test_inv_1_direct_against_hand_calculation`) and on the session's own measurement (`test_session.py::test_session_pin_capacitance_against_hand_calculation`); signoff arcs' own charge over swing agrees within its bound | shown |
| O-aside | `make bench` at tt failed on a 15-point baseline | rows compared within the change set's scope: comes with the bench (step 7); `make bench` says no baseline exists yet | later |

## Second review of the plan (cases read from the plan, none simulated by the reviewer)

| case | what held | state |
|---|---|---|
| 1 | the locked limits hold no heldout or chain row and one corner, so the project's copy could ease a row | the project cannot edit the lock; `test_signoff_config.py` holds every committed cell to a heldout row of max 1.0 at every corner and every `lib/` corner to a locked one (both orders of a break tested); `signoff/pending` row `brief:lock:rows` until the specification adds the rows | still open, listed |
| 2 | the effort check uses inv_1 only, so a wrong C_in scale on other gates passes | the rule (a second simulation of a221oi_2 driving copies of its own input, g and p compared separately) is on `signoff/pending` as `brief:R3:effort-second-simulation`, for issue 3 | not built yet |
| 3 | a resumed run could take an old result as new | results live under build/results/<job>/<corner>/<cell>.json and carry a fingerprint of deck, netlists, model files, cell description and ngspice version; `--resume` takes only a matching one, and `yocin liberty` refuses a result from another deck: `test_jobs.py::test_resume_takes_only_a_matching_result`, `::test_fingerprint_follows_deck_and_netlist`, `::test_models_refuse_a_result_of_another_deck` | fixed (characterisation); the bench's change-set paths come with step 7 |
| 4 | ebufn_4 A->Z and sdfxtp_1 CLK->Q get no g or p | quiet and clock classes bound only capacitance and Miller; g and p of those arcs are on `signoff/pending` as `brief:R3:quiet-clock-arcs` | not built yet |
