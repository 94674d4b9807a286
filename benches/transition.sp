* transition: the input held on the 511/512 transition ends as a resolved decision or a flagged run, never a silent code (DR-5)
* At exactly 0 V differential the MSB trial (code 512) puts equal charge on both top plates of
* this symmetric circuit (no mismatch is drawn in this bench), so the MSB decision is balanced and
* the latch can resolve only from numerical round-off. Such a decision must not leave the macro
* as a silent code: either the latch resolves within its half cycle (rdy = 1 when the decision
* is registered; the code is then one of 511 and 512, as good as any), or the controller sets
* err, which voids the run.
* Frame 0 after reset samples the input (phi1e falling at its end) and frame 1 converts it: the
* MSB strobe rises in cycle 0.5 of frame 1 and the decision is registered at the rising edge that
* starts cycle 1; the code is read in cycle 10.5. Frame 1's sample is converted in frame 2, the
* same way. At each registering edge the bench reads the latch's outputs (o1, o2 of the
* StrongARM, rdy, comp) just before the edge, and the time from the strobe to rdy rising.
* The post (python/aub_sar/bench.py) prints err_flagged = 1 when err is high when the first code
* is read (err is sticky, so every later code is flagged too), else 0, and the evidence.
.param tend={F0+39*T} vripple=0 fripple=125k trip=0
.include macro.inc
vsp vsrcp 0 0.55
vsn vsrcn 0 0.55
.tran 2n {tend}
.save v(xdut.phi1e) v(vind) v(code) v(valid) v(err) v(sup) v(xdut.strobe) v(xdut.rdy)
+ v(xdut.comp) v(xdut.xlat.o1) v(xdut.xlat.o2) v(xdut.pop) v(xdut.pon) v(xdut.dacp) v(xdut.dacn)
* Sample 0: taken in frame 0, MSB decided in frame 1.
.meas tran vin0 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+9*T}
.meas tran errpre0 find v(err) at={F0+14.9*T}
.meas tran tstrobe0 when v(xdut.strobe)={vdd/2} rise=1 td={F0+14*T}
.meas tran trdy0 when v(xdut.rdy)={vdd/2} rise=1 td={F0+14.25*T}
.meas tran rdy0 find v(xdut.rdy) at={F0+15*T}
.meas tran comp0 find v(xdut.comp) at={F0+15*T}
.meas tran o1_0 find v(xdut.xlat.o1) at={F0+15*T}
.meas tran o2_0 find v(xdut.xlat.o2) at={F0+15*T}
.meas tran errmsb0 find v(err) at={F0+15.5*T}
.meas tran out0 find v(code) at={F0+24.5*T}
.meas tran valid0 find v(valid) at={F0+24.5*T}
.meas tran errout0 find v(err) at={F0+24.5*T}
* Sample 1: taken in frame 1, MSB decided in frame 2.
.meas tran vin1 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+23*T}
.meas tran tstrobe1 when v(xdut.strobe)={vdd/2} rise=1 td={F0+28*T}
.meas tran trdy1 when v(xdut.rdy)={vdd/2} rise=1 td={F0+28.25*T}
.meas tran rdy1 find v(xdut.rdy) at={F0+29*T}
.meas tran comp1 find v(xdut.comp) at={F0+29*T}
.meas tran o1_1 find v(xdut.xlat.o1) at={F0+29*T}
.meas tran o2_1 find v(xdut.xlat.o2) at={F0+29*T}
.meas tran errmsb1 find v(err) at={F0+29.5*T}
.meas tran out1 find v(code) at={F0+38.5*T}
.meas tran valid1 find v(valid) at={F0+38.5*T}
.meas tran errout1 find v(err) at={F0+38.5*T}
* The last measure: the run reached its end (the post refuses a log without it).
.meas tran bench_done param='1'
.end
