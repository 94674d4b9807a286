Design review
=============

One table of every finding of the design reviews (*aub_predictive_sar: design review of the
architecture*: the first round, DR-1 to DR-11; the second round, DR-12 to DR-14; the findings
from the first cut's waveforms, DR-15) and of the five cases of the second review of the plan.
Each row: the failing case, its severity, the fix (or the reason for none), the test or run
that covers it, and its result with the run that gave it. "CI" is the run of ``.ci/run`` on a
clean clone named in the README's results; "sim" runs are ``signoff sim`` of one bench while
designing, with their output folder. The design failures met on the way are in *Design
failures*.

Severity: **high**, a row of the specification fails or a figure is measured on a circuit
that does not exist; **medium**, a row passes for the wrong reason or a run cannot be trusted;
**low**, a budget or a margin.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 24 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - DR-1
     - Undriven bias nets (vcmi, vbcm); one ibias pin shared by two diode-connected blocks.
     - high
     - ``bias`` mirrors ibias into separate branches and makes vcmi, vcmt and vbcm, decoupled.
     - ``bias`` bench at every corner: rows bias_i_ota, bias_i_pre, bias_vcmi, bias_vcmt.
     - Met at every corner (CI run of 2026-12-24 07:40): branches 10.03-10.23 uA, vcmi and vcmt 0.283-0.336 V; and at the four crossings of *Crossings of the ranges* (vcmi 0.346 V at ff with the passives at wcs).
   * - DR-2
     - Floating DC nodes (vx, the Ch-Ce node, the CMFB node) break .op, .ac and .noise.
     - high
     - DC-only paths at those nodes in the ac decks; the operating point printed beside the
       margins. Each path is 1 Mohm at the operating point (with 1 Tohm, 1 Gohm or 10 Mohm the
       leakage of the off switches set it) and the plan's 1 Tohm in the ac sweep (ngspice's
       resistor with its separate small-signal value, ``ac=1e12``).
     - ``stability`` at every corner (its printed operating point).
     - Every operating point converges at every corner on the extraction (CI run of 2026-12-24 07:40): output common mode in hold 0.548-0.551 V, vx at vcmi. With 1 Tohm in ac (sim runs build/runs/stab_tohm_typ, build/runs/stab_tohm_corners; the same operating points): pm_track 86.4-87.5, pm_hold 67.7-69.0, cm_pm_track 78.6-79.9, cm_pm_hold 79.1-80.6 deg, against 84.1-86.0, 67.8-69.1, 77.9-79.4, 79.1-80.6 with 1 Mohm in ac (sim run build/runs/stab_mohm_all).
   * - DR-3
     - No initial state at power-up and after reset.
     - high
     - A reset state (hold, vx and the Ch-Ce node at vcmi, CMFB preset, bootstraps charged);
       the controller leaves reset at a frame boundary.
     - ``startup`` and ``reset_midframe`` (rst_n low for three cycles in cycle 5 of a
       conversion) on the whole macro, every corner; the controller's Icarus self-check and
       reset test (``logic_reset``).
     - startup 2.96 us at every corner; reset_midframe 1, 0, 1 LSB at typ, slow_cold, slow_hot, and no value at fast_hot (the run stops, listed) (CI run of 2026-12-24 07:40); Icarus self-check 45021 passed, 0 failed; logic_reset 0 unknown outputs.
   * - DR-4
     - Mid-rail transmission gates barely conduct at slow_cold.
     - high
     - Every signal switch is an NMOS with a bootstrapped gate; fixed-level switches at ~0.3 V.
     - ``make tables`` (switch Ron against source voltage, every corner); ``sine`` and
       ``dc_levels`` at slow_cold.
     - sine 2 LSB and dc_levels 1 LSB at slow_cold (CI run of 2026-12-24 07:40); switch tables at every corner (``make tables``).
   * - DR-5
     - Reference on a transition: an unresolved decision read as a code.
     - high
     - Reference at +0.5 LSB; the latch's rdy and the controller's sticky err (rdy low or
       unknown at the registering edge) fail the run.
     - ``dc_levels``; ``transition`` (input held on the 511/512 transition, rows
       transition_resolve and transition_silent); the posts' tests on logs with err = 1.
     - dc_levels 1 LSB at typ, slow_cold, slow_hot, 3 LSB at fast_hot (listed); the comparator's resolve time 0.74-2.70 ns against 35.7 ns (CI run of 2026-12-24 07:40). ``transition`` now servoes the comparator's input before the judged MSB strobe to within 2 uV of zero in one transient (*Design failures*, "The on-transition input on the drawn core"): t_rdy_msb0 1.09 (typ), 2.76 (slow_cold), 2.17 ns (slow_hot), unresolved_silent 0, code 511, with the comparator's input at the judged strobe -0.17, +0.11, +0.49 uV (signoff sim runs build/runs/trs2_typ, trs_slow_cold, trs_slow_hot at the configuration CI runs; fast_hot in the local CI run of b5a5cd2). Open: the latch's decision balances 16 to 20 uV from that zero (typ; listed ``transition_balance``).
   * - DR-6
     - Latency and sampling instant: codes paired with the wrong input.
     - high
     - Latency 14 cycles from phi1e falling; the decks measure phi1e in each frame; bridge
       delays set.
     - ``sine`` (each code against the input at its measured phi1e edge); ``phasegen``
       clk_to_phi1e_ns.
     - sine within 2 LSB (typ, slow_cold, slow_hot) and 3 LSB (fast_hot) of the input at each measured phi1e edge; clk_to_phi1e 0.66-1.01 ns (CI run of 2026-12-24 07:40).
   * - DR-7
     - DAC sampling unordered against the end of hold.
     - medium
     - sampt falls on the falling clock inside cycle 13; samp, phi2 and phi1 on the next
       rising edge.
     - ``phasegen`` rows (pg_sampt_samp and the gaps), every corner.
     - sampt before samp 35.76-35.80 ns, every gap >= 1.84 ns, every corner (CI run of 2026-12-24 07:40).
   * - DR-8
     - CMFB refreshed once a frame: start-up too slow.
     - medium
     - c1/c2 refresh every clock in track; preset in reset.
     - ``startup``; ``phasegen`` (gap_c1_c2_ns, no c1/c2 pulse in settle, hold or reset).
     - startup 2.96 us at every corner; c1/c2 gap >= 1.85 ns (CI run of 2026-12-24 07:40).
   * - DR-9
     - No simulation-time budget.
     - medium
     - A budget in frames per landing; T_f measured (see DR-14).
     - CI log (``tools/sim_time.py``: frames and T_f of each whole-macro run).
     - 181 frames of the whole macro, T_f 2.4-3.1 min a frame, 85 min in all on 8 cores (CI run of 2026-12-24 07:40; README, "Simulation time").
   * - DR-10
     - Offset budget underestimated.
     - medium
     - PMOS preamp pair of >= 8 um2, latch pair >= 1 um2, preamp gain >= 6.
     - ``offset``, 30 fixed-seed samples at typ.
     - 3 sigma -3.81 / +3.91 LSB against +-10, met, on the extracted core (CI run of 2026-12-24 07:40).
   * - DR-11
     - Noise and parasitics underestimated; an undrawn DAC has no bridge parasitic.
     - low
     - Estimated wire and plate parasitics are live capacitors in the undrawn blocks
       (``Cpar_...`` in cdac, preamp, latch and th's output wiring); the drawn core's come from
       its extraction. The noise table feeds the model (not built yet).
     - Every whole-macro run (the extracted core and the live estimates).
     - Every macro row of the CI run of 2026-12-24 07:40 ran on the extraction and the live estimates. The model that reads the DAC's estimates is not built yet (listed ``model``).
   * - DR-12
     - Starting with the supply up brings back the slow_cold operating-point failure.
     - high
     - A 10 ns ramp from 0 V with rst_n low through it and for three cycles after
       (released at 3.25 T); F0 = 6 T follows from the release and the controller's two-flop
       synchroniser; the references and the bias current are DC from t = 0. ``startup`` keeps
       its 100 ns ramp and a frame of reset.
     - ``sine``, ``dc_levels``, ``ripple`` at slow_cold.
     - sine 2, dc_levels 1, ripple 0 LSB at slow_cold, each run to its end from the 10 ns start (CI run of 2026-12-24 07:40).
   * - DR-13
     - The loops cannot be measured on the drawn core as planned (vx and cmfb inner nets;
       bootstrap capacitors open in an operating point).
     - high
     - ``th_core`` brings out loop-break ports that ``th`` joins; ``stability`` is a command bench (``benches/stability.py``): a transient of the
       core gives the bootstrap capacitors' voltages, held as DC sources in a flat copy of the
       netlist, with the DC paths by net name and one operating point per configuration; a
       charge step in mid-hold cross-checks the hold margin.
     - ``stability`` at every corner; on the extraction in the macro's configuration (judged) and in
       ``signoff/th_core.toml`` (printed).
     - On the extraction, every corner, with 1 Tohm in the ac sweep (local CI run of b5a5cd2, 2026-12-24 17:22): pm_track 86.4-87.5, pm_hold 67.7-69.0, cm_pm_track 78.6-79.9, cm_pm_hold 79.1-80.6 deg, all met (with 1 Mohm, CI run of 2026-12-24 07:40: 84.1-86.0, 67.8-69.1, 77.9-79.4, 79.1-80.6); the charge step's two-pole estimate of pm_hold 69.3-71.2 deg (overshoot 0.9-1.9 %); met also at the four crossings.
   * - DR-14
     - The CI budget fails on a 2-core machine (T_f 2.4 min per frame).
     - high
     - The budget is counted in frames; CI prints each whole-macro run's frames and
       T_f (``tools/sim_time.py``). reltol 1e-3 and 3e-4, a maximum step, two delay cells, a
       shunt capacitance and a step bound after each clock edge were tried (*Design failures*,
       "The macro at fast_hot"): 1e-3 moves the held output 80-90 uV, and none reached 0.6 min a
       frame at every corner (about 7.6 ms a Newton iteration for some 1150 PSP103 MOSFETs). The
       stretch ``ripple_4m7`` stays outside CI.
     - CI log: frames and T_f of each whole-macro run, CI's total time.
     - Not met: T_f 2.4-3.1 min a frame at every corner; CI 85 min on 8 cores, over 120 on 2 (CI run of 2026-12-24 07:40; the local CI run of b5a5cd2 simulates the same decks plus ripple_mismatch, 26 frames, and the longer transition; listed ``ci_time_budget``). With KLU in the whole-macro decks (local CI run of ea50747, 2026-12-24 23:28): 210.5 frames, T_f 2.6-3.3 min a frame on a fully loaded machine, 7422 s in all on 8 cores with the model, agreement and testmode benches added; the block benches on KLU gave errors there and are back on Sparse 1.3 (*Design failures*, "KLU as the linear solver").
   * - DR-15
     - The DAC floats during reset: its top plates droop, then pull vcmt 0.2 V low.
     - high
     - The controller keeps top_en high in reset, so the DAC samples with its top plates at
       vcmt (falling half a cycle after the release, before the first frame's hold falls, as in
       every frame); the Icarus self-check tests top_en in reset.
     - ``startup`` and ``reset_midframe`` on the macro, every corner: vcmt's lowest and highest
       level from the first frame on (vcmt_min_mv, vcmt_max_mv).
     - vcmt from frame 1 on stays between 249 and 421 mV in every run (startup 271-318 mV at its lowest, against 88 mV before the fix, sim run build/runs/st_typ); the rows it serves are met (CI run of 2026-12-24 07:40). Split (*vcmt: the top plates' charge against the supply's bounce*; sim runs build/runs/vcmt_sc, vcmt_sc_ideal, vcmt_sc_stiff, vcmt_fh, vcmt_fh_ideal, four frames each): against vssa, vcmt's movement is the top plates' charge alone (dips of 12-54 mV at sampt, the same within 2 mV with the supply ideal; at most 17.5 mV left when sampt falls, slow_cold); the bounce adds vssa's own 70 mV to vcmt read against ground (the high end of vcmt_max_mv); with vcmt held ideal the codes do not move (slow_cold): no stiffer vcmt.
   * - Case 1
     - The SNDR model has no input for dynamic distortion or OTA noise.
     - high
     - The ``model`` command bench measures each corner's parameters: the extracted core's
       held output on a 9-sample sine at 4/9 fs, fitted for gain, offset, second and third
       harmonic and the held sample's lag; .noise of the OTA in hold and of the preamplifier
       (estimates); the clock-to-phi1e delay; the DAC's capacitors from the netlist. The
       real-number model around the controller then converts 4096 samples of a -1 dBFS sine.
     - ``model`` at every corner (row sndr); ``agreement`` at typ (row model_agreement, the
       8-sample sine on transistors and on the model); the DAC bridge fault (32/28 Cu) caught
       by row sndr.
     - Not shown met: the latch's own noise counts as zero, and with it the row fails at fast_hot (listed ``model_noise_estimates``). sndr_db 57.99, 58.53, 57.02, 56.88 dB at typ, slow_cold, slow_hot, fast_hot (at least 56; the stretch 59 not met, listed); third harmonic -80, -84, -69, -75 dBc; agreement rms 0.50 LSB at typ (signoff sim runs of the model and agreement benches, 2026-12-24; the model's figures repeated by the local CI run of ea50747). The other noise figures are estimates.
   * - Case 2
     - The shared supply carried almost no logic current.
     - medium
     - ``tools/logic_profile.py`` records the synthesised controller's charge per clock
       edge at transistor level, adds 15 pC (rising) and 5 pC (falling) for the chip's other
       logic, scaled per frame by a seeded factor in 0.5 to 1.5, and writes
       ``benches/logic_profile.inc`` (generated), which every whole-macro bench includes.
     - ``sine``, ``dc_levels``, ``ripple``, ``startup``, ``reset_midframe``,
       ``transition`` and ``power`` (the logic's own power taken out), every corner of each row.
     - With the logic's current on the shared supply (CI run of 2026-12-24 07:40): sine 2, 2, 2, 3 LSB; dc_levels 1, 1, 1, 3 LSB (fast_hot listed); ripple 0 LSB (fast_hot stops, listed); startup 2.96 us; power 0.315 mW at typ with the logic's 0.408 mW taken out.
   * - Case 3
     - No assembled track-and-hold core is drawn.
     - high
     - ``th_core`` (ota, cmfb, th_net) drawn by ``layout/th_core.py`` and the macro's leaf:
       every macro row runs on its extraction.
     - ``signoff run signoff/th_core.toml`` (DRC, LVS, extraction, th_core_cm_hold); the
       macro's configuration (th_core with its layout key).
     - th_core: SIGNOFF PASS (DRC 0, LVS match, 34122 um2, th_core_cm_hold 0.547-0.554 V, the planted layout fault caught by LVS); every macro row on its extraction (CI run of 2026-12-24 07:40).
   * - Case 4
     - Ripple cancels between identical halves.
     - medium
     - ``ripple_mismatch``: two fixed mismatch samples at typ; a servo in the deck re-centres
       the input on the sample's code from the residuals at the preamplifier's output in a
       quiet frame, then eight rippled conversions (project row ripple_mismatch, at most 1 LSB).
     - ``ripple_mismatch`` (row ripple_mismatch, samples = 2, typ).
     - Met: code_shift_lsb 0 on both samples, the input re-centred from position 0.40 and 0.59 of the code at the preamplifier's output to 0.50 (signoff sim build/runs/rm_typ at the configuration CI runs). Open: the centre leaves out the latch's own offset (listed ``ripple_mismatch_latch``).
   * - Case 5
     - The first code after reset was marked valid.
     - medium
     - valid stays low until the first sample taken after reset is converted.
     - The controller's Icarus self-check; ``startup`` at +0.40 V.
     - Icarus self-check 45021 passed, 0 failed; startup's first valid code within 2 LSB of +0.40 V at every corner (CI run of 2026-12-24 07:40).

Third round
-----------

The third round read the landed design (*aub_predictive_sar: design review of the
architecture*, "Third round": DR-16 to DR-27). Its findings on the comparator's noise, the
model, the layout and the datasheet (DR-17, DR-19, DR-20, DR-22, DR-24) are open and listed in
``signoff/pending``. The fourth round (DR-28 to DR-34) bears on the second interleaved
channel, which is not built yet (listed ``second_channel``), so none of its findings has a test
or run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 24 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
   * - DR-16
     - The LSB sub-array's top plate lt, reset to vcmt, dips to -0.18 V at +0.45 V input, so
       its NMOS reset switch leaks at fast_hot (dc_levels 3 LSB).
     - high
     - lt is reset to vcm through a transmission gate (NMOS 1u, PMOS 3u on samptb), so it
       swings vcm +- 0.48 V inside the rails; the reset level drops out of the transfer.
     - ``dac_rails`` at every corner (rows dac_top_min, dac_leak: frames at +-FS and mid-scale
       with the controller's trial codes, the preamplifier as load, a twin DAC with ideal reset
       switches); ``dc_levels`` at every corner.
     - Met at every corner (local CI run of 30fe53c, 2026-12-25 09:30): the top plates' lowest level 0.041 to 0.044 V, the leakage error 0.004 to 0.059 LSB (fast_hot); dc_levels 1 LSB at every corner (3 LSB at fast_hot before). Open: at slow_cold the reset gate settles lt too slowly, and the held sample alternates by about 0.57 mV from frame to frame at a fixed input (listed ``dac_lt_settling``).
   * - DR-18
     - Bootstrap phases fight (phib one inverter after phi), and every phase driver is sized
       for 0.5 pF.
     - medium
     - Each bootstrap's discharge phase is a non-overlapping complement released before its
       charge phase (``pg_boot`` in phasegen, by logic); the DAC's discharge is a small gate
       released with sampt; each driver sized to its gate load and wire estimate (live
       capacitors); idle stages removed.
     - ``boot_stress`` at every corner (the ten bootstraps' devices on th_core's extraction,
       phases from phasegen; rows boot_stress and boot_stress_channel); ``phasegen`` rows
       with the macro's loads, and pg_boot_release.
     - Met on the channel (local CI run of 30fe53c): gate-source, gate-drain and drain-source at most 1.37 to 1.58 V (fast_hot); every phasegen row met at every corner and at the four crossings, the discharge phase leading by 0.31 to 0.60 ns. Not met: with the bulk pairs 1.71 to 1.87 V, the gate of a bootstrapped NMOS against its vssa bulk (listed, boot_stress).
   * - DR-21
     - CI at 6589 s of 7200; about 170 of 991 MOSFETs with no job.
     - high
     - Project whole-macro rows outside the binding locked rows move to recorded long runs;
       phasegen's idle stages and the DAC dummy's logic removed (MOSFETs of each block:
       ``make mosfets``).
     - CI log; *Long runs*.
     - MOSFETs 991 to 905 on the extracted core (phasegen 308 to 238, cdac 272 to 256; ``make mosfets``); CI 4295 s on 8 cores (local CI run of 30fe53c), 171.2 frames of the whole macro.
   * - DR-23
     - The logic bench judges codes within 5 LSB of ideal and skips test decisions near the
       transition.
     - medium
     - Codes against a noise-free copy of the same model blocks within 1 LSB; every test
       decision against the sign of the model comparator's input.
     - ``logic`` (row logic_bench); trial faults in scratch copies.
     - Failures 0 on the controller (342488 checks); test_code + 1 in test mode gave 1165
       failures, err suppressed in test mode 60, the planted data_lsb_trial fault 14585
       (logic bench runs of 2026-12-25); 491 of 2140 codes were one LSB off the noise-free
       copy, none more.
   * - DR-25
     - Sampling on the MSB sub-array alone costs a gain of 31/32.
     - high
     - Not taken: lt is reset to vcm instead (DR-16), so the gain, the bridge and the
       reference charge are unchanged.
     - ``dac_rails``; ``dc_levels`` and ``sine`` at every corner.
     - Met: dc_levels 1 LSB and sine 2 LSB at every corner (local CI run of 30fe53c).
   * - DR-26
     - The 60-minute budget did not follow from the measured T_f.
     - medium
     - xtrtol 14; one quiet frame in the ripple decks; sine's tail trimmed; the trapezoidal
       method compared on sine at fast_hot (same codes, 23 % faster) but not adopted without
       whole runs at every corner.
     - CI log (frames and T_f of each run).
     - CI 4295 s (72 min) on 8 cores, within the 80-minute budget; T_f 1.61 to 2.32 min a frame with gear (power 7.85); the 60-minute aim with the trapezoidal method and the specification's 30 minutes are not met (listed ``trap_method``, ``ci_time_budget``).
   * - DR-27
     - ripple_4m7, a locked stretch row, left CI.
     - low
     - It stays a recorded long run at every corner while CI has no room for it (listed).
     - ``make long BENCH=ripple_4m7`` at every corner; *Long runs*.
     - Met at every corner, 0 to 1 LSB (*Long runs*, commit 30fe53c); listed ``ripple_4m7_run`` while it is outside CI.
