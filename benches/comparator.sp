* ----------------------------------------------------------------------------
* comparator.sp: preamp and StrongARM latch, ideal 14 MHz strobe, input at vcmt
* ----------------------------------------------------------------------------
.include ../spice/preamp.spice
.include ../spice/latch.spice
.param tclk = 71.43n
.param vcmt = 0.30
vdp  vdda_p 0 {vdd}
vdl  vdda_l 0 {vdd}
* bias: the bias block sinks 10 uA at ib
ib   ib 0 dc 10u
* differential input around vcmt, one level a cycle (changes at k T, as the DAC's code):
* +100 mV, -0.5 mV, +0.5 mV, -100 mV, +0.5 mV, -0.244 mV (0.25 LSB), +0.244 mV; q 1 0 1 0 1 0 1
vid  vid 0 pwl(0 0.1 71.43n 0.1 71.93n -0.5m 142.86n -0.5m 143.36n 0.5m
+ 214.29n 0.5m 214.79n -0.1 285.72n -0.1 286.22n 0.5m 357.15n 0.5m 357.65n -0.244m
+ 428.58n -0.244m 429.08n 0.244m)
ein  inp 0 vol = 'vcmt + 0.5*v(vid)'
ein2 inn 0 vol = 'vcmt - 0.5*v(vid)'
* strobe: high in the second half of every cycle (evaluate), as the phase generator's
vst  strobe 0 pulse(0 {vdd} 35.715n 0.2n 0.2n 35.5n 71.43n)
xpre inp inn op on ib vdda_p 0 preamp
xlat op on strobe q qb rdy vdda_l 0 latch
* preamp differential output, for the measures
eod  od 0 op on 1
.option method=gear reltol=1e-4
.save v(od) v(vdda_l) v(q) v(qb) v(rdy) v(strobe) v(op) v(on) v(inp) v(inn) i(vdp) i(vdl)
.tran 20p 500n
* decisions, sampled 20 ns after each strobe edge
* strobe-to-q delays (50 % to 50 %), TD skips to the cycle's own strobe
* preamp: gain from the +-0.5 mV cycles, just before their strobes
.control
run
meas tran vsup find v(vdda_l) at=10n
let h = vsup / 2
meas tran q0 find v(q) at=55n
meas tran q1 find v(q) at=126.4n
meas tran q2 find v(q) at=197.9n
meas tran q3 find v(q) at=269.3n
meas tran q4 find v(q) at=340.7n
meas tran q5 find v(q) at=412.1n
meas tran q6 find v(q) at=483.6n
meas tran tcq1 trig v(strobe) val=$&h rise=1 td=100n targ v(q) val=$&h fall=1 td=100n
meas tran tcq2 trig v(strobe) val=$&h rise=1 td=170n targ v(q) val=$&h rise=1 td=170n
meas tran tcq4 trig v(strobe) val=$&h rise=1 td=310n targ v(q) val=$&h rise=1 td=310n
meas tran tcq5 trig v(strobe) val=$&h rise=1 td=390n targ v(q) val=$&h fall=1 td=390n
meas tran tcq6 trig v(strobe) val=$&h rise=1 td=460n targ v(q) val=$&h rise=1 td=460n
meas tran trdy1 trig v(strobe) val=$&h rise=1 td=100n targ v(rdy) val=$&h rise=1 td=100n
meas tran trdy2 trig v(strobe) val=$&h rise=1 td=170n targ v(rdy) val=$&h rise=1 td=170n
meas tran trdy4 trig v(strobe) val=$&h rise=1 td=310n targ v(rdy) val=$&h rise=1 td=310n
meas tran rdy_pre_v max v(rdy) from=150n to=175n
meas tran vo1 find v(od) at=106.5n
meas tran vo2 find v(od) at=177.9n
meas tran vo4 find v(od) at=320.7n
meas tran ipre avg i(vdp) from=71.43n to=500n
meas tran ilat avg i(vdl) from=71.43n to=500n
let thr = 0.98 * vo4
meas tran tset4 when v(od)=$&thr cross=1 td=286n
let pre_gain = (vo2 - vo1) / 1m
let pre_settle_ns = (tset4 - 285.72n) / 1n
let tcq_ns = max(max(tcq1, tcq2), tcq4) / 1n
let tcq_qlsb_ns = max(tcq5, tcq6) / 1n
let trdy_ns = max(max(trdy1, trdy2), trdy4) / 1n
let q_ok = (q0 gt h) * (q1 lt h) * (q2 gt h) * (q3 lt h) * (q4 gt h) * (q5 lt h) * (q6 gt h)
let i_pre_ua = -ipre / 1u
let i_latch_ua = -ilat / 1u
echo "pre_gain = $&pre_gain"
echo "pre_settle_ns = $&pre_settle_ns"
echo "tcq_ns = $&tcq_ns"
echo "tcq_qlsb_ns = $&tcq_qlsb_ns"
echo "trdy_ns = $&trdy_ns"
echo "rdy_pre_v = $&rdy_pre_v"
echo "q_ok = $&q_ok"
echo "i_pre_ua = $&i_pre_ua"
echo "i_latch_ua = $&i_latch_ua"
.endc
.end
