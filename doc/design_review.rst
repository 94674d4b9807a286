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
     - RESULT_DR1
   * - DR-2
     - Floating DC nodes (vx, the Ch-Ce node, the CMFB node) break .op, .ac and .noise.
     - high
     - DC-only paths at those nodes in the ac decks; the operating point printed beside the
       margins. 1 Mohm, not the plan's 1 Tohm: with 1 Tohm, 1 Gohm or 10 Mohm the leakage of
       the off switches set the operating point (listed: ``dr2_tohm_paths``).
     - ``stability`` at every corner (its printed operating point).
     - RESULT_DR2
   * - DR-3
     - No initial state at power-up and after reset.
     - high
     - A reset state (hold, vx and the Ch-Ce node at vcmi, CMFB preset, bootstraps charged);
       the controller leaves reset at a frame boundary.
     - ``startup`` and ``reset_midframe`` (rst_n low for three cycles in cycle 5 of a
       conversion) on the whole macro, every corner; the controller's Icarus self-check and
       reset test (``logic_reset``).
     - RESULT_DR3
   * - DR-4
     - Mid-rail transmission gates barely conduct at slow_cold.
     - high
     - Every signal switch is an NMOS with a bootstrapped gate; fixed-level switches at ~0.3 V.
     - ``make tables`` (switch Ron against source voltage, every corner); ``sine`` and
       ``dc_levels`` at slow_cold.
     - RESULT_DR4
   * - DR-5
     - Reference on a transition: an unresolved decision read as a code.
     - high
     - Reference at +0.5 LSB; the latch's rdy and the controller's sticky err (rdy low or
       unknown at the registering edge) fail the run.
     - ``dc_levels``; ``transition`` (input held on the 511/512 transition, rows
       transition_resolve and transition_silent); the posts' tests on logs with err = 1.
     - RESULT_DR5
   * - DR-6
     - Latency and sampling instant: codes paired with the wrong input.
     - high
     - Latency 14 cycles from phi1e falling; the decks measure phi1e in each frame; bridge
       delays set.
     - ``sine`` (each code against the input at its measured phi1e edge); ``phasegen``
       clk_to_phi1e_ns.
     - RESULT_DR6
   * - DR-7
     - DAC sampling unordered against the end of hold.
     - medium
     - sampt falls on the falling clock inside cycle 13; samp, phi2 and phi1 on the next
       rising edge.
     - ``phasegen`` rows (pg_sampt_samp and the gaps), every corner.
     - RESULT_DR7
   * - DR-8
     - CMFB refreshed once a frame: start-up too slow.
     - medium
     - c1/c2 refresh every clock in track; preset in reset.
     - ``startup``; ``phasegen`` (gap_c1_c2_ns, no c1/c2 pulse in settle, hold or reset).
     - RESULT_DR8
   * - DR-9
     - No simulation-time budget.
     - medium
     - A budget in frames per landing; T_f measured (see DR-14).
     - CI log (``tools/sim_time.py``: frames and T_f of each whole-macro run).
     - RESULT_DR9
   * - DR-10
     - Offset budget underestimated.
     - medium
     - PMOS preamp pair of >= 8 um2, latch pair >= 1 um2, preamp gain >= 6.
     - ``offset``, 30 fixed-seed samples at typ.
     - RESULT_DR10
   * - DR-11
     - Noise and parasitics underestimated; an undrawn DAC has no bridge parasitic.
     - low
     - Estimated wire and plate parasitics are live capacitors in the undrawn blocks
       (``Cpar_...`` in cdac, preamp, latch and th's output wiring); the drawn core's come from
       its extraction. The noise table feeds the model (not built yet).
     - Every whole-macro run (the extracted core and the live estimates).
     - RESULT_DR11
   * - DR-12
     - Starting with the supply up brings back the slow_cold operating-point failure.
     - high
     - RESULT_DR12_FIX
     - ``sine``, ``dc_levels``, ``ripple`` at slow_cold.
     - RESULT_DR12
   * - DR-13
     - The loops cannot be measured on the drawn core as planned (vx and cmfb inner nets;
       bootstrap capacitors open in an operating point).
     - high
     - ``th_core`` brings out loop-break ports that ``th`` joins; RESULT_DR13_FIX
     - ``stability`` at every corner; RESULT_DR13_RUN
     - RESULT_DR13
   * - DR-14
     - The CI budget fails on a 2-core machine (T_f 2.4 min per frame).
     - high
     - RESULT_DR14_FIX
     - CI log: frames and T_f of each whole-macro run, CI's total time.
     - RESULT_DR14
   * - DR-15
     - The DAC floats during reset: its top plates droop, then pull vcmt 0.2 V low.
     - high
     - The controller keeps top_en high in reset, so the DAC samples with its top plates at
       vcmt (falling half a cycle after the release, before the first frame's hold falls, as in
       every frame); the Icarus self-check tests top_en in reset.
     - ``startup`` and ``reset_midframe`` on the macro, every corner: vcmt's lowest and highest
       level from the first frame on (vcmt_min_mv, vcmt_max_mv).
     - RESULT_DR15
   * - Case 1
     - The SNDR model has no input for dynamic distortion or OTA noise.
     - high
     - Not built yet: the model fits the extracted core's held output and takes the OTA's
       noise (listed: ``model``).
     - ``signoff/pending``: model.
     - open
   * - Case 2
     - The shared supply carried almost no logic current.
     - medium
     - RESULT_C2_FIX
     - RESULT_C2_RUN
     - RESULT_C2
   * - Case 3
     - No assembled track-and-hold core is drawn.
     - high
     - ``th_core`` (ota, cmfb, th_net) drawn by ``layout/th_core.py`` and the macro's leaf:
       every macro row runs on its extraction.
     - ``signoff run signoff/th_core.toml`` (DRC, LVS, extraction, th_core_cm_hold); the
       macro's configuration (th_core with its layout key).
     - RESULT_C3
   * - Case 4
     - Ripple cancels between identical halves.
     - medium
     - Not built yet: a fixed-seed mismatch ripple run with the input re-centred (listed:
       ``ripple_mismatch_case4``).
     - ``signoff/pending``: ripple_mismatch_case4.
     - open
   * - Case 5
     - The first code after reset was marked valid.
     - medium
     - valid stays low until the first sample taken after reset is converted.
     - The controller's Icarus self-check; ``startup`` at +0.40 V.
     - RESULT_C5
