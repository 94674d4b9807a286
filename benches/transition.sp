* ----------------------------------------------------------------------------
* transition.sp: input held on the 511/512 transition: a resolved decision or a flagged run, never a silent code
* ----------------------------------------------------------------------------
* the transition: dacp - dacn zero just before the MSB strobe (no mismatch drawn); a servo on the
* differential input finds it (Design failures, "The on-transition input on the drawn core")
* samples 0, 1: servo samples, e = dacp - dacn before the MSB strobe, source moved by e / gm in
* cycle 1.5; sample 2 judged, correction frozen, its comparator input within 2 uV of zero
* judged decision: rdy = 1 when registered (code 511 or 512), or err set, which voids the run
.param tend={F0+53*T} vripple=0 fripple=125k trip=0
.include macro.inc

* --- the servo (ideal parts outside the macro; they load no node of it) ---
* vd (V) on a 1 nF node, common mode 0.55 V; srv_gm: input to -(dacp - dacn) at the MSB trial,
* from the servo's two points at typ (build/runs/trs_typ)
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
