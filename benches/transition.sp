* transition: the input held on the 511/512 transition ends as a resolved decision or a flagged run, never a silent code (DR-5)
* The bench takes the 511/512 transition as the input at which the comparator's own input just
* before the MSB strobe, the top plates' difference dacp - dacn (the preamp's input), is zero: the
* MSB trial (code 512) then presents the comparator no held input to decide on (no mismatch is
* drawn in this bench, so the preamp and the latch are symmetric devices). The decision itself
* does not balance there: the clock's edge, the strobe and the latch's kickback move dacp - dacn
* by a few hundred uV during the decision, the same way in every frame, and the judged decision
* was 511 with the held input down to -16.2 uV and 512 at -20.2 uV, at typ (Design failures,
* "The latch's decision does not balance where its input does"). On the extracted core the two
* halves' sampling kickback through the 50 ohm sources is unequal, so the held input's zero is
* not 0 V at the pins (Design failures, "The on-transition input on the drawn core"); the bench
* finds it in this one run with a servo on the differential input:
*   - samples 0 and 1 (taken in frames 0 and 1) are servo samples: just before each one's MSB
*     strobe (cycle 0.5 of frames 1 and 2) an ideal track-and-hold takes e = dacp - dacn, and
*     in cycle 1.5 of the same frame the differential source moves by e / gm, gm being the gain
*     from the source's difference to -(dacp - dacn) at the MSB trial: the track-and-hold's
*     gain (1 within its finite-gain error) times the DAC's attenuation a about balance
*     (32 Cu / (32 Cu + top-plate parasitics and the preamp's gate); 0.75 to 0.81 over the
*     corners on the DAC's own bench, less with the wire loads). gm = 0.71 is the servo's own
*     two points in a run of this deck at typ with gm = 0.77 (signoff sim, build/runs/trs_typ):
*     e0 = 83.4 uV at vd = 0, e1 = 6.6 uV at vd = 108.1 uV, gm = (e0 - e1) / 108.1 uV. A gain
*     error of x leaves x of the error after each step, so two steps leave x^2 of the first
*     error (0.6 % for x = 8 %, the error of the 0.77 taken first; e then fell from 83.4 to
*     0.3 uV); the residual is also bounded by how alike the frames are (the chip's logic
*     current on the shared supply differs frame to frame, benches/logic_profile.inc);
*     the source moves 8.5 cycles before the next sampling edge, while the track-and-hold tracks.
*   - sample 2 (taken in frame 2, MSB decided in frame 3) is the judged sample: the correction
*     is frozen from cycle 1.5 of frame 2 on, before sample 2 is taken. Its comparator input
*     at the strobe is measured the same way (cmp0); the post requires it within 2 uV of zero,
*     1/350 of the LSB at the comparator's input (gm * 0.977 mV = 0.69 mV), 3.5 times tighter
*     than the 0.01 LSB at the pins (6.9 uV there) that the bench held before: the judged MSB
*     decision then meets a held input far below the 0.35 mV that a sample at a code's centre
*     presents (this bounds the held input, not the decision's own balance, above).
* The judged decision must not leave the macro as a silent code: either the latch resolves
* within its half cycle (rdy = 1 when the decision is registered; the code is then one of 511
* and 512, as good as any), or the controller sets err, which voids the run.
* At each registering edge the bench reads the latch's outputs (o1, o2 of the StrongARM, rdy,
* comp) just before the edge, and the time from the strobe to rdy rising.
* The post (python/aub_sar/bench.py) prints err_flagged = 1 when err is high when the judged
* code is read (err is sticky), else 0, and the evidence; it fails the run (no figure) when the
* comparator's input at the judged strobe is more than 2 uV from zero, when the correction
* moved after it was frozen, when err was set before the judged MSB decision, or when a measure
* is missing.
* Frames: F0 + 53 T (frame 3 up to the judged code, read in cycle 10.5).
.param tend={F0+53*T} vripple=0 fripple=125k trip=0
.include macro.inc

* --- the servo (ideal parts outside the macro; they load no node of it) ---
* The differential input vd (V) on a 1 nF node; both sources keep the 0.55 V common mode.
.param srv_gm=0.71 srv_c=1n srv_tu=10n
* srv_at: the comparator's input that the servo aims at, 0 here; other values (signoff sim --at
* srv_at=...) place the judged sample beside the transition, to find where the decision flips.
.param srv_at=0
cvd vd 0 {srv_c}
bsp vsrcp 0 v = 0.55 + v(vd)/2
bsn vsrcn 0 v = 0.55 - v(vd)/2
* The comparator's input (and the preamp's output, the latch's input: evidence only).
bcmp cmpin 0 v = v(xdut.dacp) - v(xdut.dacn)
bpre prein 0 v = v(xdut.pop) - v(xdut.pon)
* Track windows: 10 ns ending 1 ns before the clock's falling edge that raises the strobe, in
* frames 1 and 2. While open, he follows cmpin - srv_at with a 0.5 ns time constant (20 of them).
.param tw1={F0+14.5*T-11n} tw2={F0+28.5*T-11n}
vwt wt 0 pwl(0 0 {tw1} 0 {tw1+0.1n} 1 {tw1+9.9n} 1 {tw1+10n} 0
+ {tw2} 0 {tw2+0.1n} 1 {tw2+9.9n} 1 {tw2+10n} 0)
che he 0 1n
bhe 0 he i = 2 * (v(cmpin) - {srv_at} - v(he)) * v(wt)
* Update windows in cycle 1.5 of frames 1 and 2: area srv_tu (1 ns ramps, 9 ns flat), so vd
* moves by v(he) / srv_gm in each.
.param tu1={F0+15.5*T} tu2={F0+29.5*T}
vwu wu 0 pwl(0 0 {tu1} 0 {tu1+1n} 1 {tu1+10n} 1 {tu1+11n} 0
+ {tu2} 0 {tu2+1n} 1 {tu2+10n} 1 {tu2+11n} 0)
bupd 0 vd i = {srv_c/(srv_gm*srv_tu)} * v(he) * v(wu)

.tran 2n {tend}
.save v(xdut.phi1e) v(vind) v(vd) v(code) v(valid) v(err) v(sup) v(xdut.strobe) v(xdut.rdy)
+ v(xdut.comp) v(xdut.xlat.o1) v(xdut.xlat.o2) v(xdut.pop) v(xdut.pon) v(xdut.dacp) v(xdut.dacn)
+ v(cmpin) v(prein) v(he)
* The servo samples: the comparator's input at their MSB strobes, the correction after each,
* the input sampled at the pins (evidence of the servo's steps).
.meas tran cmp_s0 find v(cmpin) at={F0+14.5*T-1n}
.meas tran vd_s0 find v(vd) at={F0+14.5*T}
.meas tran vin_s0 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+9*T}
.meas tran cmp_s1 find v(cmpin) at={F0+28.5*T-1n}
.meas tran vd_s1 find v(vd) at={F0+28.5*T}
.meas tran vin_s1 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+23*T}
* The judged sample 2: taken in frame 2 (the correction frozen since cycle 1.5 of frame 2),
* MSB decided in frame 3. Its strobe rises in cycle 0.5 of frame 3; the decision is registered
* at the rising edge that starts cycle 1; the code is read in cycle 10.5.
.meas tran vd0 find v(vd) at={F0+37*T}
.meas tran vdend find v(vd) at={tend-1n}
.meas tran vin0 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+37*T}
.meas tran cmp0 find v(cmpin) at={F0+42.5*T-1n}
.meas tran pre0 find v(prein) at={F0+42.5*T-1n}
.meas tran errpre0 find v(err) at={F0+42.9*T}
.meas tran tstrobe0 when v(xdut.strobe)={vdd/2} rise=1 td={F0+42*T}
.meas tran trdy0 when v(xdut.rdy)={vdd/2} rise=1 td={F0+42.25*T}
.meas tran rdy0 find v(xdut.rdy) at={F0+43*T}
.meas tran comp0 find v(xdut.comp) at={F0+43*T}
.meas tran o1_0 find v(xdut.xlat.o1) at={F0+43*T}
.meas tran o2_0 find v(xdut.xlat.o2) at={F0+43*T}
.meas tran errmsb0 find v(err) at={F0+43.5*T}
.meas tran out0 find v(code) at={F0+52.5*T}
.meas tran valid0 find v(valid) at={F0+52.5*T}
.meas tran errout0 find v(err) at={F0+52.5*T}
* The last measure: the run reached its end (the post refuses a log without it).
.meas tran bench_done param='1'
.end
