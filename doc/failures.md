# Design failures

Each entry: symptom, cause, fix (or what is still open). Runs named are scratch runs of
`signoff sim` while designing, unless the CI run is named.

## Whole macro (top level, supply benches)

- **The first sine run was killed after 20 minutes.** Symptom: `sine` at typ had not ended
  after 20 min of the 11.2 us run. Cause: with any XSPICE 'A' device (the d_cosim controller,
  its bridges) ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for
  xspice 'A' devices"), so the time step is set by a seven-times tighter truncation bound.
  Fix: `set xtrtol=7` in the configuration's spice.init ("Override trtol to 7"): 3.2 us of
  the macro at typ went from 8.9 to 6.5 min at reltol 1e-4.
- **The supply was 0 V.** Symptom: a short sine run printed vdd_v = 0 and no phi1e edge. Cause:
  one voltage source with both a pwl and a sin waveform keeps only the last (sin, offset 0).
  Fix: the ramp and the ripple are two sources in series.
- **"VVP simulation has already run".** Cause: a `.control` block with `run` after the deck's
  `.tran` starts the d_cosim simulation twice. Fix: no `.control` in the macro's decks; every
  figure is a `.meas`, and the last one (`bench_done`) marks a complete run for the post.
- **"timestep too small" at the first strobe after reset and at the start of frame 2.**
  Symptom: `dc_levels` at typ stopped at 1.251 us, and `sine` at 3.217 us, at reltol 1e-3 and
  3e-4. Cause: nodes whose only DC paths are off switches (the DAC's top plates while
  converting, the track-and-hold's islands) let the Newton iteration wander when a strobe or the
  references switch, and the analog-to-digital bridge had one threshold (in_low = in_high =
  vdd/2), so the latch's outputs and rdy crossing it made events back and forth. Fix:
  `.option rshunt=1e12` in the macro's fixture (0.3 pA at 0.3 V) and a band of 0.3 to 0.7 vdd
  in the bridge; with these, 3.6 us of startup ran through at reltol 1e-3 and 3e-4 (scratch
  runs). But full runs at 1e-3 still stopped at clock edges (sine at 2.646 us, dc_levels at
  4.217 us, ripple at 4.395 us, typ), so the macro benches run at reltol 1e-4, which completed
  the sine (27 min at typ on a loaded machine; max_error_lsb = 1). Open: the cause at 1e-3 is
  not found; halving CI's time hangs on it (DR-9).
- **`v(vinp,vinn)` in a measure.** Symptom: "no such vector as v(vinp,vinn)". Fix: a B source
  `vind` = v(vinp) - v(vinn), saved and measured.
- **Code decoder crawling.** A B-source code decoder with u() steps has no breakpoints; it was
  replaced by smooth logistic steps of each bit (exact at the rails).
- **A B-source continuation lost its '+'.** Symptom: "unknown parameter (1.28e+02)". Cause: a
  continuation line's leading '+' is the continuation mark, not the operator. Fix: `+ + 128/...`.
- **CI run with the bridge band: the controller ran wild.** Symptom: in the CI run of
  2026-12-23 23:07 (clean clone of 5f2bb0d), `sine` at typ printed no phi1e edge where one was
  due and code 512 in every frame, with err set at 1.64 us, inside the first frame after reset;
  at slow_cold and slow_hot err was set and the codes were unrelated to the input;
  `dc_levels` likewise. The same sine at typ had converted within 1 LSB (max_error_lsb = 1)
  before the band was added. Cause: the band (0.3 to 0.7 vdd) made the clock and reset X for the
  tens of picoseconds of each edge, and Verilog takes both 0 -> X and X -> 1 as rising edges, so
  every clock edge clocked the controller twice. Fix: two bridges in `spice/aub_sar.spice`: one
  threshold (0.5 vdd) for clk, rst_n and the test pins (sharp bench edges), the band only for the
  latch's comp and rdy, which the controller reads at clock edges. `sine` at typ then met the row:
  max_error_lsb = 1 (scratch run build/runs/sine_typ, reltol 1e-4, 25 min of one thread for
  11.2 us).
- **fast_hot stopped on "timestep too small" at reltol 1e-4 (open).** See "The macro at
  fast_hot" below.

## Design failures: bias, OTA, CMFB, track-and-hold (first cut)

Each entry: symptom, cause, fix. Runs named are `signoff sim signoff/scratch_th.toml BENCH --corner C`.

## Bias mirror 15 % high
- Symptom: `bias` at typ printed i_ota_ua = 11.55 with L = 1 um mirrors (budget total 46 uA against 40).
- Cause: the output drains sit ~0.25 V above the diode (consumer PMOS diode at vdd - 0.5 V);
  at L = 1 um the channel-length modulation costs ~15 %.
- Fix: L = 3 um NMOS, 2 um PMOS mirrors: 11.0 uA at typ, 10.6 at slow_cold, 11.3 at fast_hot.
  Still +10 %: a cascoded mirror is the next step (open).

## OTA DC gain 44 dB
- Symptom: open-loop scratch deck (build/scratch_th/ota_ol.sp) at typ: 43.9 dB with L = 0.2 um
  NMOS cascodes and L = 0.5 um sinks.
- Cause: the NMOS folding side sets the output resistance; at short L its gm/gds is ~20.
- Fix: sinks and NMOS cascodes at L = 1 um, input pair at L = 0.3 um: 50.6 dB at typ,
  51.7 slow_cold, 48.2 slow_hot, 49.1 fast_hot (`stability`). Still below 50 dB at the hot
  corners (open); the predictive CDS makes the held error second order in 1/A, and the
  held error at typ is 0.47 mV.

## CMFB reference vbcm off by 50 mV
- Symptom: `th_tran` at typ: cm_hold_v = 0.492 V against vcm = 0.55 V.
- Cause: the SC CMFB holds out CM = vcm + (cmfb - vbcm); the bias block's vbcm replica was
  at a higher current density than the OTA's Mcm after the sinks were resized.
- Fix: replica at the Mcm density as mirrored (w = 2 um, l = 1 um at 2.75 uA): vbcm within
  2 mV of the needed cmfb at typ, slow_cold, fast_hot; cm_hold_v = 0.550 at typ.

## Stability operating point set by leakage (DR-2)
- Symptom: `stability` with 1 Tohm DC paths: vx at 0.76 V, outputs railed, track loop gain
  2.8 dB at typ. With 1 Gohm: railed at fast_hot; with 100 Mohm the output CM was 0.45 V
  (slow_hot) and 0.38 V (fast_hot); with 10 Mohm slow_cold had no operating point (gmin and
  source stepping failed, the transient op left the outputs at 0.84 V).
- Cause: nA of leakage into the vx and cmfb islands (switch junctions and gates) against the
  DC-only path; a failed operating point silently became a transient one.
- Fix: 1 Mohm DC paths (impedance 3-4 % of Cf's at the 11 MHz track crossover, < 1 % elsewhere;
  1 Mohm against 10 Mohm moved the typ track margin by 1.3 deg, the others by < 0.3 deg),
  nodesets at the expected levels, and the bench now quits without margins when the output
  CM of the operating point is more than 0.1 V off (a failed op fails the rows).
- Then (the plan's 1 Tohm in the loop gain): ngspice's resistor takes a separate small-signal
  value (`R a b 1e6 ac=1e12`, ngspice manual, "Resistors"; a three-element scratch deck printed
  the divider of 1 Tohm over 1 Mohm in its ac run and 1 Mohm over 1 Mohm at its operating point).
  Every DC path is now 1 Mohm at the operating point and 1 Tohm in the ac sweep: the leakage
  still does not set the operating point (every operating-point figure the bench prints equal,
  to 0.1 mV, to the 1 Mohm deck's), and the loops see 1 Tohm. Against 1 Mohm in ac, on
  the extraction at the four corners (sim runs build/runs/stab_mohm_all, the old deck;
  build/runs/stab_tohm_typ and build/runs/stab_tohm_corners, the new one): pm_track 84.1-86.0 ->
  86.4-87.5 deg (+1.4 to +2.2), pm_hold 67.8-69.1 -> 67.7-69.0 (-0.1), cm_pm_track 77.9-79.4 ->
  78.6-79.9 (+0.5 to +1.2), cm_pm_hold 79.1-80.6 -> 79.1-80.6 (-0.02 to +0.28); the crossovers
  moved by less than 0.03 MHz; the loop gain at 1 kHz fell by 5 to 30 dB, since the capacitors,
  not the DC paths, set the feedback factor there now (the off switches' leakage leaves a low
  corner: the loop's phase at 1 kHz leads by up to 6 deg, and by 16 to 40 deg at fast_hot, whose
  corner is near 1 kHz; the gain is flat from 10 kHz there).

## OTA DC gain below 50 dB at the hot corners (follow-up)
- Symptom: `stability` printed dc_gain_db = 48.2 at slow_hot and 49.1 at fast_hot (plan: >= 50 dB).
- Cause: the folding node's resistance, ro(sink) || ro(input pair), with the input pair at
  L = 0.3 um, times gm ro of the L = 1 um NMOS cascode, sets the NMOS side's output resistance.
- Fix: sinks and NMOS cascodes at L = 2 um, input pair at L = 0.5 um, W/L kept (open-loop
  trial deck build/scratch_th2/ol_try.sp: +1.9 dB from the cascodes, +1.4 dB from the sinks,
  +0.8 dB from the input pair at typ). `stability`: 54.9 dB typ, 56.1 slow_cold, 52.2 slow_hot,
  53.3 fast_hot; pm_hold fell from ~80 to 65.6-66.9 deg (the cascodes' gate capacitance at the
  folding node), pm_track 84-87 deg, CM margins 76-79 deg.

## Bias mirror +10 % (follow-up)
- Symptom: `bias` printed i_ota_ua = 11.0 at typ with the plain L = 3 um mirror.
- Cause: the outputs sit at the consumers' PMOS diode level (vdd - ~0.5 V), ~0.25 V above the
  NMOS diode's drain; channel-length modulation.
- Fix: low-voltage cascodes on every mirror branch, self-biased by a 20 kohm rppd in the diode
  branch, so that all mirror drains sit at the same ~0.2 V: 10.06 uA typ, 10.03 slow_cold,
  10.06 slow_hot, 10.23 fast_hot. The PMOS branches then carry 5.0 uA instead of 5.5 uA: the
  vcmi/vcmt resistors went from 55 to 60 kohm (0.301 V at typ; 0.276 V before).

## vbcm replica off after the OTA's sinks went to L = 2 um
- Symptom: with the replica scaled to L = 2 um at the old density ratio (w = 3.64 um),
  `th_tran` read cm_hold_v = 0.532 V at typ, 0.526 V slow_hot, 0.528 V fast_hot (`stability`:
  output CM 0.537 V at typ). A first correction to w = 5.2 um overshot: 0.564 V at typ,
  0.559 V at slow_cold.
- Cause: the density ratio that matched at L = 1 um does not hold at L = 2 um; the correction
  assumed ~36 mV of vbcm per e-fold of density (weak inversion), the replica moves ~2x that.
- Fix: w = 4.45 um, l = 2 um (interpolated in ln w between the two `th_tran` runs at typ):
  cm_hold_v 0.550 V typ, 0.545 slow_cold, 0.548 slow_hot, 0.549 fast_hot (`th_tran`).

## stability at slow_cold: no operating point for the ac runs
- Symptom: `stability --corner slow_cold`: every operating point (the first op and each ac
  run's) failed plain Newton, gmin stepping and source stepping; the transient op then took
  ~5 min each, and the run passed signoff's 30-minute limit (rows not measured).
- Cause: in the bench, not the design. With c1 = c2 = init = 0 the cmfb's Cs plates (ap, an,
  bp, bn of each copy) had no DC path but the leakage of three off transmission gates,
  ~1e-12 S a plate at ss -40 C (~1e-11 S typ, ~1e-9 S slow_hot; one-pair scratch deck at
  0.55 V, order of magnitude). The track copy alone failed the same way; without its cmfb, or
  with a cmfb without the Cs switches, it converged. Dynamic gmin stepping reached 1e-12 S and
  failed when gmin was removed; source stepping stalled at 4.9 % supply. Second, smaller
  cause: the first Newton step from zero drove 10 uA into each bias block's ibias node while
  its only paths were off, which took the rppd model past its range (NaN at ibias) and sent
  every analysis to gmin stepping, at every corner.
- Fix (bench only): DC-only 1 Mohm paths (since then 1 Tohm in ac, DR-2) from the Cs plates to
  the levels c1 gives them (vcm and vbcm), as the bench's other floating nodes (DR-2); .nodeset
  0.6 V on ibias and itl1 = 500 (plain Newton needs 150-200 iterations at slow_cold). Every op now converges by plain Newton,
  about 2 s a corner: pm_track 87.1, pm_hold 65.9, cm_pm_track 77.9, cm_pm_hold 78.2 deg at
  slow_cold; typ unchanged (85.3, 66.9, 76.5, 77.3); slow_hot and fast_hot within 0.002 deg of
  the old deck (scratch runs build/helper_a/CORNER3). The paths reach the plates by the
  flattened names xct.ap ... of cmfb's inner nets: a rename there would bring the failure back.

## Design failures: capacitor DAC, preamplifier, latch (first cut)

## Preamp gain 3.3 instead of >= 6
- Symptom: operating-point sweep of `preamp` at typ (scratch deck) gave a differential gain of
  3.3 with the first sizing (pair 16 um / 0.5 um, 7 kohm loads, output CM 0.37 V).
- Cause: at 50 uA per side, 16/0.5 sits in moderate inversion (gm/ID ~ 9), and with resistive
  loads the gain is (gm/ID) * I*R, where the load drop I*R is bounded by keeping the pair
  saturated with its gate at vcmt = 0.30 V.
- Fix: same area (>= 8 um2, DR-10), wider and shorter: 48 um / 0.18 um (8.6 um2), near weak
  inversion, loads 9.3 kohm (output CM 0.48 V): gain 6.8 typ, 8.1 slow_cold, 6.0 slow_hot,
  5.2 fast_hot (bench `comparator`). Tying the pair's bulk to the tail lowered the gain (5.4
  slow_hot, 4.2 fast_hot), so the bulk stays on vdda. Still open: 6 is not met at fast_hot.

## Control-section measures in ngspice
- Symptom: figures computed in `.control` from `.meas` results were empty ("vector not
  available"), and `let x = (a > b)` failed with "ambiguous output redirect".
- Cause: with a `.control` block `run`, the netlist's `.meas` results are not vectors of the
  control section; `>` and `<` are redirections in control lines.
- Fix: measures as `meas` commands after `run`; comparisons with `gt`, `lt`, `eq`.

## cdac_tran at 50 ps maximum step
- Symptom: the DAC bench (about 300 PSP transistors, 2.36 us) ran more than 10 minutes.
- Cause: `.tran 50p` sets the maximum internal step to 50 ps over the whole run.
- Fix: `.tran 1n`; the edges still set breakpoints through the PWL sources.

## DAC error of 22 LSB against the full-scale line
- Symptom: bench `cdac_tran` at typ: with a taken from codes 0 and 1023, codes 543/544 at zero
  input read ~7 % low (2 LSB), and the worst code 21.7 LSB off the line a (Vdac(D) - vin).
- Cause: the preamp's input pair (48 um x 0.18 um) puts ~0.15 pF of gate capacitance on each top
  plate, and it changes with the top-plate voltage; a is 0.868 over full scale but 0.837 about
  balance. At balance the top plates are back at vcmt, so the transitions are not moved.
- Fix: the bench judges the DAC where the comparator decides, at the codes next to balance, with
  the small-signal a (0.22 LSB at typ), and prints the full-scale deviation beside it. Open: the
  gain of the preamp against its input capacitance (a smaller pair costs gain or offset).

## B-source floor() code decoder
- Symptom: the first cdac_tran (bits decoded from one code PWL by floor() in B sources) ran
  10 minutes without finishing; with constant bits, 430 ns took 5 s.
- Cause: the B-source steps are discontinuities without breakpoints; the step control crawls.
- Fix: each bit is its own PWL source with 0.1 ns edges.

## Offset bench: ngspice control vectors across plots
- Symptom: the bisection's `let h = vs / 2` failed after `destroy all`, and vectors made in one
  transient's plot are not those of the next.
- Fix: the bisection state lives in global control variables (`set lo`, `set hi`).

## Comparator offset 1.6 mV sigma, above the 1.35 mV of the budget
- Symptom: `offset`, 30 samples at typ: comparator offset 1.6 mV sigma at its input, converter
  offset 1.9 LSB sigma (3 sigma band -6.1 .. +5.2 LSB without the track-and-hold).
- Cause: the preamp loads were rppd 0.5 um wide; the kit's rppd mismatch has an absolute
  0.01 um width term (2 % of R at 0.5 um) besides 1.5 % / sqrt(area) on the sheet resistance, so
  the loads gave ~1 mV at the input, not the 0.6 mV of DR-10.
- Fix: loads 2 um x 76 um (same squares, ~0.5 %); gain unchanged. Rerun (`offset`, 30 samples,
  typ, without the track-and-hold): comparator 1.52 mV sigma, converter offset mean -0.31 LSB,
  sigma 1.77 LSB, 3 sigma band -5.63 .. +5.01 LSB. Still open: the latch's minimum-size
  cross-coupled NMOS (1 um x 0.13 um, 3.9 mV*um / sqrt(0.13 um2) = 11 mV sigma each) are the
  likely remaining excess; to be enlarged and rerun.

## Preamp gain below 6 at the hot corners
- Symptom: bench `comparator`: gain 5.97 at slow_hot and 5.26 at fast_hot against >= 6.
- Cause: 50 uA per side in the 48 um x 0.18 um pair is moderate inversion (gm/ID ~ 12 at
  125 C), the 0.18 um pair's output resistance sits in parallel with the loads, and the bcs
  loads (~12 % lower) cut the I*R drop at fast_hot; the load drop cannot grow, since the pair
  must stay saturated with its gate at vcmt = 0.30 V.
- Fix: a quarter of the density: tail 1:4 (20 uA per side, 50 uA in all with the diode), pair
  56 um x 0.25 um (14 um2, also 0.83 mV sigma instead of 1.06), loads 2 um x 190 um (~25 kohm,
  same output CM). Scratch sweep (char2) over tail ratio, L and W; bench `comparator`: gain 8.99
  typ, 11.2 slow_cold, 7.36 slow_hot, 6.65 fast_hot; settling 10.8 .. 12.1 ns against 15 ns
  (the margin left; the DAC's attenuation falls from 0.868 to 0.816 at typ with the larger pair).

## Comparator offset 1.52 mV sigma (latch cross-coupled pairs)
- Symptom: `offset`, 30 samples, typ: 1.52 mV sigma at the comparator input.
- Cause: minimum-size cross-coupled NMOS in the latch (1 um x 0.13 um, ~11 mV sigma each) and
  PMOS (2 um x 0.13 um, 4.3 mV), referred to the latch input and divided by the preamp gain.
- Fix: cross-coupled NMOS 2u/0.5u, PMOS 4u/0.25u (1 um2 each), latch input pair 8u/0.25u,
  with the preamp change above. `offset` rerun (30 samples, typ, without the track-and-hold,
  with the DAC changes below): comparator 0.99 mV sigma, DAC residual 0.14 mV sigma, converter
  offset sigma 1.28 LSB, 3 sigma band -3.89 .. +3.78 LSB (first cut: 1.77 LSB, -5.63 .. +5.01). Decision time at 0.25 LSB: 2.5 ns at
  slow_cold, 2.0 ns at slow_hot (bench `comparator`), against 35.7 ns.

## Bootstrap PMOS gate-source at ~2 V
- Symptom: in `cdac`, XMBON (cbp to the switch gate g) had its gate on sn = vssa while samp
  was high, with its source at cbp = vin + vdda: up to ~2 V gate-source.
- Cause: a gate driven from a fixed rail while its source rides on the bootstrap capacitor.
- Fix: XMBON's gate gp follows the capacitor's low side cbm while samp is high (XMBP1 with gate
  samp, XMBP2 with gate g) and is pulled to vdda while samp is low (XMBU). Bench `cdac_tran`
  (boot_stress_v): the largest voltage across two terminals of the bootstrap devices and of
  the switches' gate to input is vdda + 30 .. 84 mV, a spike at the rising edge of samp (its
  feedthrough onto gp), 1.164 V at slow_cold, 1.241 V typ, 1.133 V slow_hot, 1.350 V fast_hot;
  steady levels stay within vdda. Still open: that spike.

## Top plate below vssa at fast_hot
- Symptom: bench `cdac_tran`: top plate at -0.013 V at fast_hot (500.2 ns, code 512 -> 511),
  and 0.013 V at the 0 -> 1023 change.
- Cause: equal timing of the reference switches; the NMOS to vrefn (faster at fast_hot) pulled
  the falling bits' bottom plates down before the rising bits' PMOS had pulled theirs up.
- Fix: the NMOS gate's NOR has a weak pull-up (0.3u/0.5u in series) and a strong pull-down:
  the NMOS turns on ~1 ns late and off at once, so rising bits move first. Bench `cdac_tran`:
  least top-plate level 0.024 V typ, 0.022 V slow_cold, 0.030 V slow_hot, 0.032 V fast_hot.
  The remaining dip is at the change where every p-side bit rises (0 -> 1023): the switch gates'
  feedthrough onto floating bottom plates in the break-before-make gap (lt, the LSB sub-array
  node, reaches -0.12 V at typ there; a conversion never makes that change). Still open.

## Design failures: controller, d_cosim wrapper, phase generator

- **phi1d fell with phi1e (gap 0.01 ns, row needs >= 0.5 ns).** Symptom: `phasegen` at typ
  printed gap_phi1e_phi1d_ns = 0.0096. Cause: phi1d's gate took track as well as the
  delayed phi1e, so track's falling edge reached phi1d through the same depth of logic as
  phi1e. Fix: phi1d = p2ok and delayed phi1e only; it can fall only through phi1e
  (1.15 ns at typ afterwards).
- **d_cosim run never ended (ngspice at 100 % CPU).** Symptom: `cosim_check` and a
  controller-only deck hung after the operating point; a two-bit test module ran. Cause:
  ngspice's Icarus shim passes each port's value as one 32-bit VPI word, and the wrapper's
  output vector had 39 bits. Fix: outputs split into two vectors of 26 and 13 bits
  (rtl/sar_ctrl_cosim.sv); same nets, same order in the SPICE instance.
- **d_cosim time unit.** The shim advances Icarus in steps of the module's time unit
  (vpiTimeUnit), so a wrapper at 1 ns would round every controller edge to 1 ns; the
  wrapper uses `timescale 1ps / 1ps`.
- **d_cosim: "This VVP simulation has already run".** Cause: a `.control` block with
  `run` after the deck's own `.tran` (signoff runs ngspice in batch mode). Fix: no
  `.control`; figures by `.meas` only.
- **Behavioural check converted the wrong frame's input.** Symptom: code0 = 37 where 512
  was due, then codes halfway between two levels. Cause: the bench's comparator read the
  track-and-hold, which tracks again while the next frame converts; then a bare switch
  between two 1 pF capacitors shared charge. Fix: a second sample closed by top_en (as
  the capacitor DAC samples) from a unity buffer.
- **Synthesis: every output "used but has no driver".** Cause: Yosys did not know the
  kit cells' pin directions after dfflibmap. Fix: `read_liberty -lib` first. Also needed:
  `dfflegalize` to async-reset flops (set flops, negative-edge top_en) and `insbuf`
  because Yosys merged the equal track and comp_en registers onto one net.
- **phasegen at slow_cold: "Transient op failed, timestep too small".** Cause: the
  operating point of the powered gates with their feedback loops (phase -> delay -> gate)
  did not converge at ss, 1.08 V, -40 C. Fix: the bench ramps vdda from 0 in 10 ns (the
  operating point is then the trivial one) and holds reset through the ramp.
- **power_ctrl did not finish in 20 minutes (open).** The 184-cell netlist at transistor
  level, 2.4 us at a 50 ps maximum step, on a shared machine; the run was stopped, no
  figure. Next: a coarser maximum step (the edges need ~20 ps resolution only near the
  clock edges) and a time-out on the bench (`minutes`).

## Design failures: mid-frame reset and the on-transition run (DR-3, DR-5)

- **A deck could not add a second reset.** Symptom: "device already exists" for a second
  `vrst`. Cause: the fixture's `vrst` drives rst_n straight to ground. Fix: the fixture's pwl
  takes a second pulse at `rst2_at` for `rst2_len` (default 1 s, after every run's end); the
  `reset_midframe` deck sets both after its `.include` (ngspice keeps a .param's last value).
- **The on-transition input does not stall the latch.** Symptom (`transition`, 0 V
  differential): rdy rises 1.03 ns (typ), 3.02 (slow_cold), 2.12 (slow_hot), 0.83 ns (fast_hot)
  after the MSB strobe; err stays 0, code 511 (512 once at fast_hot). Cause: the 511/512
  transition is not at exactly 0 V (dacp - dacn +16 uV, latch input -128 uV at typ, about 0.02
  LSB at the input), and with the input moved so that the latch input was +15 uV the decision
  flipped and still resolved in 1.13 ns: the regeneration time constant is 60-80 ps (typ) to
  250-270 ps (slow_cold), so the 35.7 ns half cycle is 130-500 tau. Fix: none in the circuit;
  resolving in time is correct. The rows judge the resolve time and that no unresolved decision
  is read as a silent code; the err path is tested on written logs (tests/test_bench.py).
- **An unresolved decision read as X did not set err.** Symptom: in an Icarus test, rdy = X at
  the MSB edge of a real conversion gave err = 0, valid = 1, data = x000000000. Cause:
  `if (real_conv && !rdy)` is not taken when rdy is X, and the comparator bridge's band turns
  a mid-level rdy into X. Fix: `rdy !== 1'b1` sets err (rtl/sar_ctrl.sv); Yosys maps it as
  `!rdy` (184 cells, as before); the posts also fail a code that is not an integer.

## Design failures: the drawn core th_core (layout script)

- **Metal1 area, 176 violations (M1.d).** Cause: the gate contact pad was 0.29 x 0.26 um,
  0.075 um2, under the 0.09 um2 minimum. Fix: 0.29 x 0.33 um.
- **TopMetal1 notches, 6 violations (TM1.b).** Cause: capacitor sizes passed to the capacitor
  wrapper in metres instead of um, so the top-plate straps missed the plates by 10-20 nm.
  Fix: sizes in um.
- **TopMetal1 width, 8 violations (TM1.a).** Cause: on the 4 um dummy plates the 1.64 um strap
  hung over the plate's edge. Fix: plates under 4.5 um wide get the strap in their middle and
  the bottom-plate tab at their outer edge.
- **phi2 coupled 3.5 fF into vx in the first placement.** Cause: the small vx switches shared
  a row with the 10 um OTA sinks, so their vx lines ran 21 um beside the phi2 gate lines of the
  neighbouring switches, 0.5 um apart. Fix: rows of like height; 2 um around devices with a
  sensitive terminal; a sensitive drain drawn as the source, farther from the gate's line:
  0.55 fF, equal on both halves (extraction).

## Design failures: the controller's flow

- **Routing held up by one spacing violation.** Symptom: detailed routing kept one Metal3
  spacing violation (clk pin against VDD on the right edge) for 26 iterations (144 s). Cause:
  on the left and right edges the Metal1 rails meet the power ring through via stacks on every
  row, and a Metal3 pin ended 0.42 um from one. Fix: pins on the top and bottom edges only:
  routing in 33 s, 4 iterations.
- **Extracted RC did not reach the timer.** Symptom: slack identical with RC scaled 1.0 and
  1.11. Cause: `extract_parasitics` alone does not annotate OpenSTA. Fix: `write_spef` then
  `read_spef`; the report fails if a loaded net has no RC (slow setup slack 4.51 -> 4.44 ns).
- **rst_n unconstrained.** Symptom: `check_setup` warned that rst_n had no input delay. Cause:
  it was bounded only by `set_max_delay`. Fix: input delay 0 at the mean clock arrival, the
  5 ns bound kept, no hold check.

## Design failures: the macro on the drawn core (corners and the drawn core)

- **The DAC floated during reset (DR-15).** Symptom (a review waveform at typ): with rst_n low
  sampt was low, the top plates drooped from 0.48 to 0 V, the fill frame's conversion drove them
  to -0.27 V (the top-plate switches' junctions forward-biased) and the next sampt pulled vcmt
  from 0.30 to 0.10 V; vcmt needed about 1 us to return. Cause: the controller's reset state
  cleared top_en with the other phase enables. First fix: top_en high in reset. Then (`startup`
  at typ, waveform of its run.sp rerun by hand, build/runs/st_w): the top plates sat at vcmt
  through reset, but at the release both fell 0.44 V together (0.275 to -0.16 V) and the next
  sampt still pulled vcmt to 0.088 V (vcmt_min_mv 88 at typ, sim run build/runs/st_typ). Cause:
  hold, and so samp, was high through reset, so the bottom-plate switches' bootstraps (charged
  while samp is low) were never charged, and the bottom plates did not follow the
  track-and-hold's outputs. Fix: hold = 0 in reset (the phase generator takes the
  track-and-hold's hold configuration from init), top_en = 1: the bottom plates sit on the
  references at mid code, the top plates at vcmt, the bootstraps charge; top_en falls half a
  cycle before cycle 0, as at the end of every frame. The Icarus self-check tests both
  (45021 passed, 0 failed).
  Then (vcmt's movement, *vcmt: the top plates' charge against the supply's bounce*): against
  vssa the remaining dips of vcmt at sampt (12-54 mV at slow_cold) are the DAC's own, the same
  within 2 mV with the supply ideal; the error left when sampt falls (17.5 mV in frame 1 at
  slow_cold, 1 mV by frame 3) carries from frame to frame and fades; with vcmt held ideal the
  codes did not move (sim runs build/runs/vcmt_sc, vcmt_sc_ideal, vcmt_sc_stiff, vcmt_fh,
  vcmt_fh_ideal). No change: vcmt stays as it is.
- **The estimated wire loads were comments.** Every `* Cpar_...` line was commented out, so no
  estimated parasitic was simulated. Fix: live capacitors in the undrawn blocks (cdac, preamp,
  latch) and on th's output wiring to the DAC; the drawn core's own estimates are gone, replaced
  by its extraction, which every macro row now simulates (th_core with its layout key in the
  macro's configuration).
- **The macro at fast_hot: "timestep too small ... cause unrecorded" 1-7 ns after clock edges.** Symptom: `sine` stopped at fast_hot, reltol 1e-4, at 2.537 us (1.65 ns after a
  falling edge), and at typ with reltol 1e-3 at 2.5019 us (1.9 ns after a rising edge), both
  with a last step of 2.5e-21 s (delmin / 8: the step cut for non-convergence down to delmin,
  failing there too). Evidence (scratch decks made from the runs' run.sp, every node saved near
  the stop): the accepted steps had grown to 0.14-0.21 ns while the fastest node was the last
  24 fF node of a phasegen delay cell (pg_dly) ramping at 1.2-1.4 V/ns into its minimum-length
  output inverter's threshold (typ: xdc2.n3 at 0.83 V; fast_hot: xdc1.n3 at 0.88 V, c1ok leaving
  0 V); at the final failure every rppd resistor of the macro warned that its voltage exceeded
  the model's vmax, i.e. the Newton iterates had run away. Not the cause: the code decoder's B
  source (made linear: same stop), the iteration limit (itl4 = 100: the same iterations and
  stop), cap_cmim's series resistors (removed: the stop moved to 2.2175 us, at other delay
  cells). Cause, as far as found: a slow linear ramp has almost no truncation error, so the step
  grows to 0.15-0.3 ns, and the next step spans the flip of the output inverter and of the gates
  and 0.5 pF drivers after it and does not converge, nor do smaller steps from that point (why
  the retries fail was not found). Attempts, none adopted:
  1. a 0.25 ns maximum step (all macro decks): the first cut's fast_hot sine ran through; on the
     drawn core with live wire loads it stopped at 5.75 us (sim run build/runs/sine_fast_hot),
     and it cost 25 % at typ (4.2 us of sine: 848 against 680 s, codes and sampled inputs equal
     within 0.1 uV);
  2. a seven-stage delay cell of 8 fF stages (phasegen rows met at every corner, gaps 20-25 %
     longer): the whole fast_hot sine ran through at reltol 1e-3 (codes 80 715 656 104 942 308
     367 917), but typ stopped at 10.0036 us, slow_cold at 3.0068 us and slow_hot at 1.2198 us,
     and fast_hot at reltol 1e-4 at 2.7857 us, on a rising clock edge (the first step after the
     edge's breakpoint, after 2 ns steps through a quiet stretch);
  3. a tapered delay cell (24 fF stages, then 6 fF long-channel, 1.5 fF minimum-length, then
     the output inverter): through at typ to 2.6 us and slow_hot to 3.6 us at reltol 1e-3, but
     slow_cold stopped at 1.9315 us after steps of 248, 238 and 328 ps (the same deck saving
     every node went through: the stop depends on the exact step sequence), and fast_hot at
     reltol 1e-4 at 2.7857 us.
  Where the time goes (typ, reltol 1e-4): 396 accepted points a clock cycle, 26 % of points
  rejected, 3.6 Newton iterations a point, 77-80 % of the time in device evaluation at 7-10 ms
  an iteration (3577 equations); 60 % of the points fall in the 6 ns after each clock edge.
  T_f <= 0.6 min a frame would need about 50 points a cycle at this cost. Next: a step bound
  only in the few ns after each clock edge, or a delay whose output edge the step control sees
  coming, checked by whole runs at all four corners.
  Follow-up (scratch runs of 2026-12-24 afternoon, run.sp of the CI run of b920400 edited by
  hand, one thread each with seven other runs on the machine):
  - **The stop is deterministic, not the controller's coupling.** `sine` at fast_hot (reltol
    1e-3) and CI's `ripple` at fast_hot (1e-4) both stopped at 3.9659 us, 1.67 ns after a falling
    edge, after steps grown to 235 ps, with xdut.xpg.xdc1.n3 falling at 1.27 V/ns into its output
    inverter (every node saved: the same stop). With the controller replaced by its recorded
    outputs as PWL sources (no XSPICE device in the circuit), `ripple` at fast_hot ran past its
    stop, but `sine` stopped at 1.1447 us ("trouble with node vsh"): the analog circuit stops
    without the d_cosim link. A shunt capacitance on every node (`cshunt` 10 aF) moved the stops
    (ripple at 1e-4 to 3.680 us; transition then ran through) but did not remove them.
  - **Cause, as read in ngspice's source: a failed Newton step is retried from its diverged
    iterate.** ngspice's built-in device loads start each new time point from their own state
    prediction (MODEINITPRED, e.g. capload.c, jfetload.c); its OSDI load (osdiload.c), which runs
    the kit's PSP103 MOSFETs and r3_cmc resistors, evaluates every device at the previous solve
    vector, which after a Newton attempt that failed to converge holds that attempt's last
    iterate. One long step across a flip that diverges (the rppd vmax warnings) is followed by
    retries at 1/8, 1/64 ... of the step, each from the diverged point, to delmin.
  - **Fix: a step bound in the 8.5 ns around each clock edge** (benches/macro.inc): an isolated
    node carries a 400 MHz sine gated to the window from 0.5 ns before to 8 ns after every edge,
    and its 1 pF charge's truncation error keeps steps near 80 ps there (at most 170 ps;
    calibrated on the node alone), leaving them free between windows. Scratch runs at fast_hot:
    ripple (1e-4) through its 3.966 us stop to 4.3 us, transition (1e-4) through its 2.895 us
    stop to its end; with a 600 MHz sine, sine (1e-3) through 3.966 us. At typ (1e-4, first
    sample of sine) it costs 18 % more Newton iterations (62934 against 53451) and moves the held
    output by 2 to 8 uV.
  - **reltol 3e-4 with the bound**: against 1e-4 without it, the first sample of sine at typ was
    sampled 1.7 uV apart at the pins and held 2 to 5 uV apart once settled (26 uV 5 ns after
    sampling, while settling), for 16 % fewer iterations than 1e-4 (44773 against 53451). 2e-4:
    4.4 and 2 to 8 uV, 5 % fewer. 1e-3 (with or without the bound): sampled 23 uV and held 78 to
    93 uV apart, its sampling edge 25 ps late (Newton's tolerance on a node at 1e-3 is 0.5 mV),
    so 1e-3 is not taken.
  - **Not adopted: in CI, 3e-4 with the bound stopped at typ.** The local CI run of 47747f9
    (reltol 3e-4, the bound, and the logic profile regenerated from the 189-cell controller)
    stopped `sine` and `dc_levels` at typ at 0.46638 us, 2.1 ns after a falling edge inside the
    bound's window ("timestep too small ... cause unrecorded"), where the scratch run with the
    184-cell profile had run through. So the bound makes the long steps rarer, not the failed
    Newton step impossible: with the retry starting from the diverged iterate, any step that
    fails to converge ends the run, and which one does depends on the exact step sequence. The
    macro's decks stay at reltol 1e-4 without the bound, with the logic profile that CI ran
    (184-cell controller); the fast_hot misses stay listed with the tool's cause.
  - **T_f**: at reltol 1e-3 without the bound, typ ran at 1.57 min a frame (4.7 us, 7.6 ms an
    iteration of 3770 equations, 82 % of it in device evaluation for about 1150 PSP103
    MOSFETs); at 3e-4 with the bound it is about 15 % under 1e-4's. T_f <= 0.6 min would need
    about 80 points a cycle at 4 iterations a point, where the circuit's own activity after the
    two clock edges takes about 130 at 1e-3: out of reach with this simulator on one thread,
    short of reducing the devices simulated (ci_time_budget stays listed).
- **The on-transition input on the drawn core.** Symptom: in the CI run of 2026-12-24 07:40,
  `transition` gave no value at any corner: its post refused each run because the input sampled
  at the pins (both sources at 0.55 V through 50 ohm) was -0.066 LSB (typ), -0.023 (slow_cold)
  and -0.022 LSB (slow_hot) from 0 V, where the bench's premise allows 0.01 LSB; at fast_hot the
  run stopped on "timestep too small" at 2.895 us. Cause: on the schematic the two halves were
  identical, so the sampling switches' kickback through the 50 ohm sources was equal on both
  pins; on the extraction of the drawn core it is not, and 21-64 uV of differential kickback
  remains at the sampling instant (the logic's current on the shared supply adds to it). And 0 V
  at the pins was not the transition anyway: with both sources at 0.55 V the comparator's input
  dacp - dacn 1 ns before the MSB strobe was +83.4 uV (typ), +77.5 (slow_cold), +81.6 uV
  (slow_hot), about 0.12 LSB referred to the input. Fix: the bench holds the input where the
  comparator's input at the MSB strobe is zero, in its one transient: a behavioural servo in the
  deck takes dacp - dacn into an ideal track-and-hold 1 ns before the MSB strobes of frames 1
  and 2 and moves the differential source by it over the gain 0.71 (input to -(dacp - dacn),
  from the servo's own two points at typ: the track-and-hold's gain times the DAC's attenuation,
  0.72 at slow_cold and 0.76 at slow_hot by the same reckoning); sample 2, taken after the
  correction is frozen, is judged, and the post checks the comparator's input at its strobe
  within 2 uV of zero (not the pins) and that the correction stayed frozen. The run is F0 + 53 T
  (one frame more than before). Runs (signoff sim, 2026-12-24; comparator's input at the three
  strobes, the pins' sampled input of the judged sample, t_rdy_msb0_ns, code, err, wall time):
  typ (build/runs/trs2_typ) 83.4, 0.03, -0.17 uV, +0.054 LSB, 1.09 ns, 511, 0, 17.9 min;
  slow_cold (build/runs/trs_slow_cold) 77.5, -1.5, +0.11 uV, +0.087 LSB, 2.76 ns, 511, 0, 20.4
  min; slow_hot (build/runs/trs_slow_hot) 81.6, -5.8, +0.49 uV, +0.088 LSB, 2.17 ns, 511, 0,
  14.8 min (those three made before the deck got its srv_at parameter, which is 0 there: the
  same circuit); fast_hot not run with the servo. Waveforms (the typ run.sp rerun by hand, with the
  first gain 0.77, build/runs/trs_typ_w): over the last 5 ns before the judged strobe dacp -
  dacn is flat within 0.01 uV and the preamp's output within 0.2 uV; the latch's input at the
  judged strobe -2.68 uV (the preamp's gain, about 9, times the comparator's input), and o1 wins
  in 1.09 ns.
- **The latch's decision does not balance where its input does (open).** Symptom (`transition`
  at typ with the servo aimed beside the transition, signoff sim --at srv_at=..., 2026-12-24):
  the judged decision was 511 (o1 wins) with the comparator's input held at +0.30 uV
  (build/runs/trs_typ), -0.17 (trs2_typ), -2.16 (trs_m2_typ), -6.16 (trs_m6_typ), -12.16
  (trs_m12_typ) and -16.15 uV (trs_m16_typ, latch input +144 uV), resolving in 1.09, 1.09, 1.10,
  1.11, 1.18 and 1.32 ns, and 512 (o2 wins, 1.20 ns) at -20.15 uV (trs_m20_typ, latch input +180
  uV): the decision balances between -16.2 and -20.2 uV at the comparator's input (0.023 to
  0.029 LSB referred to the input), not at its zero, where a balanced latch would have flipped
  between +0.30 and -0.17 uV and slowed down there. Cause (waveform, build/runs/trs_typ_w):
  after the clock's falling edge, before the strobe has risen, dacp - dacn moves by -45 uV, then
  by +180 to +210 uV by the strobe's mid-rise (0.25 ns after the edge) and by up to +500 uV 0.13
  ns later, the same shape in every frame: the clock edge, the strobe and the latch's kickback
  reach the two top plates unequally, and the decision integrates that, not the input held
  before the strobe. So the bench's premise (the comparator's input before the strobe within 2
  uV of zero) is met, but the judged sample sits 16 to 20 uV from the decision's own balance,
  and t_rdy_msb0_ns is not the resolve time there. Open: a servo on the decision itself (the
  sign of the decision, or the latch's differential output at a fixed time in its linear
  regeneration, across frames) to hold the judged sample where the latch balances, within the CI
  time.
- **ripple_mismatch: the servo leaves the latch out (open).** Symptom: a scratch check at typ
  (the bench without ripple, the input stepped by -0.5 .. +0.5 LSB, 0.2 apart, around the
  servo's centre; build/runs/rm_val, reltol 1e-4) gave code 511 at -0.3 LSB for sample 1 and 513
  at +0.5 LSB for sample 2; the latch's decisions against the measured pop - pon put its
  threshold at +1.16 .. +2.42 mV and -1.25 .. -0.10 mV at the preamplifier's output (a code is
  6.1 mV there). The servo's input sits at 0.11 .. 0.31 and 0.51 .. 0.70 of the code from its
  lower transition, not 0.5; the row met anyway (0 LSB, both samples; signoff sim
  build/runs/rm_typ at reltol 1e-4). Cause: the servo reads the residual at the preamplifier's
  output, which holds the track-and-hold, the DAC and the preamplifier's offsets but not the
  latch's, whose offset over the preamplifier's gain (about 7.6 at typ) is about a third of a
  code, one sigma. Open: the latch's threshold can only come from its decisions near a
  transition (quiet frames stepping the input, two to four more a sample, or a bisection on the
  transition decided earliest in the conversion); either costs frames over the plan's budget.

## Design failures: the real-number model and the logic bench

- **The model's track-and-hold extrapolated a held level.** Symptom: the logic bench around the
  model's blocks (tests/rtl/model_converter.sv) gave codes 100 to 190 LSB off on its random
  levels (a new level once a frame), while its slow ramp was within 4 LSB. Cause: th_model takes
  the input at the sampling instant as the straight line through its last two refreshes, which
  holds for an input refreshed every nanosecond but not for a level set several cycles before
  the instant: the line ran through the previous frame's level. Fix: a level older than 2 ns,
  or two refreshes more than 2 ns apart, is taken as held (no extrapolation); the bench then
  met its checks with a code tolerance of 4 LSB (the model's offset and gain at the ends of the
  ramp with model/typ.params), and the planted logic fault gave 14669 failures (logic bench
  runs of 2026-12-24).
- **The model bench's core transient took 11.5 min.** Cause: ngspice's largest step is the
  smaller of tstep and tstop/50, so a 0.05 ns tstep meant at least 240k steps over 12 us. Fix:
  tstep 0.2 ns (247 s at typ), the held values within 1 uV of the 0.05 ns run; 0.5 ns stopped on
  "timestep too small" at the CMFB refresh edge (1.18 us).
- **A cubic fit of the held output against the sampled input left +-0.8 mV residuals of
  alternating sign.** Cause: the held sample lags phi1e's fall by 0.64 ns at typ (1.40 ns at
  slow_cold), the input's RC into Ch. Fix: a slope term in the fit (residual 0.046 mV), the lag
  taken off the model's sampling delay.
- **The model's codes stuck near 512 at slow_hot and slow_cold.** Cause: the lag exceeds the
  clock-to-phi1e delay there, so the model's sampling delay came out negative and its delay
  statement broke. Fix: th_model reads the input's line that far before track falls.
- **The model bench failed at the slow corners on operating-point stepping warnings**
  ("singular matrix", "gmin stepping failed"), although the operating point was reached. Fix:
  for the core's transient only, those warnings are accepted once a stepping completes or the
  transient's operating point is reached, as the stability bench does.
- **Comparator noise from .noise of preamplifier and latch at the latch's balanced point came to
  1.95 mV at typ.** Cause: the linearised regeneration, integrated to 1 GHz. Fix: the
  preamplifier's output noise over its gain; the latch's own noise is not counted (listed
  model_noise_estimates).
- **.noise under KLU prints nothing.** Fix: the model bench's noise decks set `.option sparse`
  after the header.

## Design failures: KLU as the linear solver

- **KLU in every deck broke the block benches.** Symptom: the local CI run of ea50747
  (2026-12-24 23:28), with `klu` in the configuration's spice options, gave stability no value
  at two corners (its transient stopped on "singular matrix" warnings, which the bench refuses),
  one offset sample ran past its 30 minutes, and sine at fast_hot stopped on "timestep too
  small" at 5.752 us; the whole macro's runs were about 20 % shorter a frame (sine at typ
  29.7 min against 37.2) with the same codes where they ended (sine at typ, scratch and CI), and
  reset_midframe at fast_hot now reached its end. Fix: KLU only in the whole-macro decks
  (benches/macro.inc) and in the model bench's own transient decks, where it was run; the block
  benches are back on ngspice's default Sparse 1.3, as in every CI run before. sine at fast_hot
  stays listed with the simulator's cause.

## Design failures: the worst corner at its cause

- **The logic bench judged the controller loosely.** Codes were held within 5 LSB of the ideal
  transfer and test-mode decisions were judged only more than 5 LSB from the DAC level, because a
  noisy model was compared with an ideal converter. Fix: the model's blocks take a NOISE
  parameter, and the bench runs a second, noise-free copy of the same blocks on the same input,
  phased by the bench's own frame counter and SAR steps; each code must be within 1 LSB of that
  copy's code, and each test decision must equal the sign of the comparator's input at its
  strobe (logic bench runs of this change: 491 of 2140 codes one LSB off, none more; eight other
  seed sets gave the same worst case).
- **The logic current profile was stale.** It had been recorded from the 189-cell controller,
  while the controller with test mode has 214 cells (0.642 and 0.563 pC at the rising and falling
  edge against 0.574 and 0.516). Fix: regenerated with `make synth logic_profile`; it must be
  regenerated whenever rtl/sar_ctrl.sv changes.
- **sine at fast_hot stopped on "timestep too small".** With xtrtol 7 the whole-macro decks at
  fast_hot stopped at 3.97 to 5.75 us. Fix: xtrtol 14, which loosens XSPICE's truncation
  tolerance only as far as the held output allows; the sine deck at fast_hot then ran to its end
  with the codes of the earlier runs (signoff sim build/runs/sine_fh_gear, 2026-12-25).
- **dc_levels read 3 LSB at fast_hot, one-sided.** The LSB sub-array's top plate lt was reset
  to vcmt (about 0.28 V) and swung to -0.18 V at +0.45 V input during the MSB cycles, so its NMOS
  reset switch conducted from ground at 125 C and the error grew with positive input only. Fix:
  lt is reset to vcm, so it swings vcm +- 0.48 V inside the rails (dc_levels 1 LSB at every
  corner, local CI run of 30fe53c).
- **A plain NMOS could not reset the LSB top plates to vcm at slow_cold.** A 1u NMOS at 0.55 V
  is 436 kohm there (tables), and a transient from 1.03 V was still 424 mV high after 240 ns,
  so lt would have drifted from frame to frame: the body effect takes most of the overdrive
  that the plan counted on. Fix: a transmission gate, the NMOS with a 3u PMOS on samptb
  (84 kohm at slow_cold, DC run).
- **The 1u/3u gate on lt leaves a code-dependent error in the held sample at slow_cold (open).**
  With the input frozen on the 511/512 transition (transition deck, servo frozen, slow_cold), the
  comparator's input alternated between +396 and -177 uV from frame to frame, where the DAC
  before this change held 76 uV within 2 uV. The same run with only the DAC put back was steady,
  and with only the logic profile or only phasegen put back it still alternated. Waveforms showed the
  track-and-hold's output still moving 20 ns before the sampling instant and lt still 10 to 15 mV
  from vcm: the bottom plates' step at samp's rise reaches lt, and the 84 kohm gate (a time
  constant of about 70 ns against the 178 ns to the sampling instant) draws its recovery through
  the LSB sub-array from the track-and-hold's output. A gate twice as wide (NMOS 2u, PMOS 6u)
  made frames 1 and 2 steady at 75.6 and 75.4 uV (only the first frame after reset stood 127 uV
  apart), met dac_rails at every corner (leakage 0.08 LSB at fast_hot) and sine at every corner,
  but in its CI run ngspice stopped dc_levels at slow_cold on "timestep too small" at 10.97 us,
  so it is not in this commit (listed dac_lt_settling). The other whole-macro rows of that run
  were met: sine 2 LSB and ripple 0 LSB at every corner, startup 2.96 us, and at typ
  reset_midframe 1 LSB and transition 1.09 ns.
- **sampb as the DAC bootstrap's discharge phase kept the sampling switches on into the
  reference phase.** After samp fell, the gate stayed at vin + vdda until sampb rose, so the
  reference switches closed while the sampling switches still conducted (thp moved 26 mV at
  typ). Fix: a small gate, dis = not (samp or (sampt and not sampb)), releases the discharge
  when sampt rises, half a cycle before samp, and applies it as soon as samp falls.
- **DAC decks that start with sampb low sampled their first frame with the bootstrap
  uncharged.** Once the discharge no longer follows "not samp", the bootstrap charges only in a
  conversion phase. Fix: cdac_tran starts with sampb and sampt high; dac_rails starts with one
  cycle of conversion phases (in the macro, reset holds sampb high).
- **The bootstrap's top plate overshoots once its discharge phase is released first.** With
  phib already low, cb floats when phi rises, and XMpg1 dumps pg's charge onto it: ct and cb
  rise by 0.1 to 0.17 V, so XMch and XMsw see ct - g up to 1.48 V at fast_hot (boot_stress runs).
  It stays below the kit's limit; discharging pg towards vssa instead of cb would remove it, a
  change inside the drawn core left for its redraw.
- **Gate-to-bulk of the bootstrapped switches exceeds 1.65 V.** Their gate rides at the input
  plus the boost while their bulk sits on vssa, so g - b reaches 1.71 to 1.87 V (boot_stress,
  every corner), and XMgc's drain-to-bulk the same. With the channel formed, the oxide sees the
  gate against the channel, which the gate-source and gate-drain pairs bound (1.58 V at worst);
  the all-pairs figure stays listed until the switches' bulks follow their sources or the boost
  is lowered.
