# Design review: findings and the test or run that shows each handled

The plan's design review (*aub_predictive_sar: design review of the architecture*, findings
DR-1 to DR-11) and the second review of the plan (cases 1 to 5). For each: the test or run
that shows it handled, its result, and the run that gave the result. "CI" is the run of
`.ci/run` on a clean clone recorded in the README; "sim" runs are `signoff sim` of one bench at
one corner while designing, with their output folder.

## DR-1 to DR-11

| DR | finding | test or run | result |
|---|---|---|---|
| 1 | undriven bias nets; one ibias for two diodes | `bias` bench (rows bias_i_ota, bias_i_pre, bias_vcmi, bias_vcmt) at every corner; `spice/bias.spice` mirrors ibias into separate branches | bias branches 10.06 uA (ota, pre) at typ, 10.03-10.23 over the corners; vcmi 0.283-0.336 V (scratch `bias` runs of the second T/H pass, build/th2_*); rows met in the CI run of 2026-12-23 23:07 on a clean clone (branches 10.03-10.23 uA, vcmi and vcmt 0.283-0.336 V) |
| 2 | floating DC nodes break .op, .ac, .noise | `stability` prints the OTA's operating point beside the margins and quits without margins when the output common mode is off by more than 0.1 V; DC-only 1 Mohm paths at vx, the Ch-Ce node, the CMFB node and (since this issue) the CMFB's Cs plates | every operating point converges by plain Newton at every corner (scratch runs build/helper_a/CORNER3, about 2 s a corner): output CM 0.548-0.551 V, vx within 10 uV of vcmi; margins in the README table. Open: the paths are 1 Mohm, not 1 Tohm (with larger ones leakage set the operating point; signoff/pending: dr2_tohm_paths) |
| 3 | no initial state after power-up and reset | `startup` (supply ramp, reset, first frames, +0.40 V input); `reset_midframe` on the whole macro (rst_n low for three cycles in cycle 5 of a conversion; rows reset_midframe); the controller's Icarus self-check and reset test | reset_midframe: codes after the release equal to the ideal codes (max_error_lsb 0) at typ, slow_cold and slow_hot (scratch runs build/helper_c/rm_*), valid low from the reset to the first real code; startup 2.96 us at typ, slow_cold, slow_hot (scratch runs build/runs/st_typ, startup_sc, startup_sh); Icarus self-check 44993 passed, 0 failed; logic_reset 0 unknown outputs. CI figures in the README table |
| 4 | mid-rail switches at slow_cold | every signal switch is an NMOS with a bootstrapped gate; `make tables` writes switch Ron against source voltage at every corner (build/tables/CORNER_ron.csv); `sine` and `dc_levels` at slow_cold | the tables exist at every corner (`make tables`); bootstrapped switches 1.13-1.39 kohm um at slow_cold (th_net comments); sine and dc_levels at slow_cold did not convert in the CI run of 2026-12-23 23:07 on a clean clone (err set; docs/failures.md): open |
| 5 | reference on a transition; unresolved decisions | `dc_levels` references +0.5 LSB (centre of code 512); the latch's rdy and the controller's sticky err (set when rdy is low or unknown at the registering edge), which the posts turn into a failed run; `transition` holds the input at 0 V differential (rows transition_resolve, transition_silent) | the MSB decision on the transition resolves in 1.03 ns at typ, 3.02 slow_cold, 2.12 slow_hot, 0.83 fast_hot against the 35.7 ns half cycle, code 511 or 512, no unresolved code read valid (scratch runs build/helper_c/tr_*): the latch's regeneration (tau 60-270 ps) leaves no residual a simulation can hold for 35.7 ns, so the err path is shown by tests/test_bench.py (a log with err = 1 fails the post) and by the controller's X case (rdy unknown sets err, since this issue) |
| 6 | latency and sampling instant | the benches measure phi1e falling in each frame and read the input there; codes read 14 cycles later; `phasegen` prints clk_to_phi1e_ns at every corner | sine at typ before the bridge change: codes within 1 LSB of the input at the measured phi1e edge (max_error_lsb = 1, scratch run build/lead_sine4); clk_to_phi1e_ns 0.66-1.01 over the corners (`phasegen`, first pass); the model's delay comes with issue 3 |
| 7 | DAC sampling unordered against the end of hold | top_en from a falling-edge register; `phasegen` rows pg_sampt_samp (sampt falls half a cycle before samp), pg_samp_sampb and the other gaps, at every corner | gap_sampt_samp_ns 35.76-35.81, every gap >= 1.84 ns and phi1e to phi1d >= 0.92 ns at every corner: rows met in the CI run of 2026-12-23 23:07 on a clean clone |
| 8 | CMFB refreshed once a frame | c1/c2 refresh the CMFB every clock in track (`phasegen` gap_c1_c2_ns, no c1/c2 pulse in settle, hold or reset); `startup` | c1/c2 peaks below 30 uV in settle, hold and reset (`phasegen`); the output CM in hold 0.545-0.550 V (`th_tran`); startup: see the README table |
| 9 | no simulation-time budget | time per bench from the CI log; T_f in the README | T_f ~2.4 min per frame at reltol 1e-4 (README); the stretch ripple_4m7 and sine_logic moved out of CI to long/ to keep CI inside its time |
| 10 | offset budget | `offset`, 30 fixed-seed samples at typ, mean plus and minus 3 sigma | offset with the track-and-hold, 30 samples at typ: mean -0.04 LSB, sigma 1.24 LSB, 3 sigma -3.75 / +3.67 LSB against +-10 (scratch run build/th2_off30, second T/H pass); the row in the CI run of 2026-12-23 23:07 on a clean clone: 3 sigma -3.75 / +3.67 LSB, met |
| 11 | noise and parasitics underestimated | the schematics carry estimated wire and plate parasitics as commented capacitors (`* Cpar_...`); the model that reads them comes with issue 3 | estimated parasitics are written beside each block (`* Cpar_...`), not simulated; the model that reads them is not built (issue 3) |

## Second review of the plan (cases 1 to 5)

| case | finding | answer | test or run |
|---|---|---|---|
| 1 | the SNDR model has no input for dynamic distortion or OTA noise | not built yet: the model comes with issue 3; the rule is in its pending entry | `signoff/pending`: model |
| 2 | the shared supply resistance carries almost no logic current | still open (and listed): the fixture that draws 21.4 pC a clock edge through the shared supply is built and in a bench, not yet run; no CI bench carries it yet | benches/logic_load.inc, long/ bench sine_logic (`make long BENCH=sine_logic`); signoff/pending: logic_load_case2 |
| 3 | no assembled track-and-hold core is drawn | not built yet: the layout is planned as one drawn `th_core` (ota, cmfb, th_net placed and routed) with its own analog configuration | `signoff/pending`: th_core_layout |
| 4 | the ripple bench's identical halves cancel supply ripple | still open (and listed): ripple still runs without mismatch | signoff/pending: ripple_mismatch_case4 |
| 5 | the first conversion after reset reports a valid code for a sample never taken | fixed: valid stays low through the first frame after reset; `startup` holds +0.40 V and checks that the first valid code is within 2 LSB; the Icarus self-check tests valid in the first frame | controller: tests/rtl (valid low in the first frame after reset, 44993 passed); `startup` at +0.40 V: see the README table |
