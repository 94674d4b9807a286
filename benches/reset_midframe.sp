* reset_midframe: rst_n asserted in the middle of a conversion; the frames after its release
* convert correctly (DR-3: the controller leaves reset at a frame boundary)
* After the fixture's reset, frame 0 samples level A and frame 1 converts it (its code, read in
* cycle 10.5 of frame 1, shows that the macro converted before the reset). Frame 2 converts the
* sample of frame 1 (level B): in its cycle 5, while the comparator is strobed (clock low), rst_n
* falls for three cycles. Its release passes the controller's two-flop synchroniser, so the
* first frame after the reset (F1) starts at the third rising edge after the release: with the
* release 0.75 cycle after an edge, F1 = F0 + 39 T. Frame 0 after the release is again a fill
* frame: it samples level C and frame 1 converts it; frame 1 samples level D, frame 2 converts
* it. The levels sit at the centres of codes 700, 300, 150 and 880 (none on a transition, none
* at the reset's mid-scale code 512, each far from the others, so a stale code is caught); each
* is applied two cycles before its frame, while the track-and-hold holds (or is in reset).
* valid must stay low from the reset until the first real conversion after it lands (cycle 10
* of frame 1 after the release); the input is read at the pins when phi1e falls (DR-6), each
* code 14 cycles later. The post (python/aub_sar/bench.py) checks the first sampling instant
* after the release against F1 + 10 T, prints the codes and max_error_lsb (the codes after the
* release against the ideal codes of their sampled inputs), and fails the run on err = 1 (DR-5),
* on a code not valid when read, or on valid high between the reset and the first real code.
* The second reset pulse is the fixture's (rst2_at, rst2_len), set after its .include: ngspice
* keeps the last value of a .param, and the fixture's default puts the pulse after the run.
.param tend={F0+78*T} vripple=0 fripple=125k trip=0
.include macro.inc
.param trst={F0+33.75*T} rst2_at={trst} rst2_len={3*T} F1={F0+39*T}
vsp vsrcp 0 pwl(0 0.6420410 {F0+12*T} 0.6420410 {F0+12*T+1n} 0.4467285
+ {F1-2*T} 0.4467285 {F1-2*T+1n} 0.3734863 {F1+12*T} 0.3734863 {F1+12*T+1n} 0.7299316)
vsn vsrcn 0 pwl(0 0.4579590 {F0+12*T} 0.4579590 {F0+12*T+1n} 0.6532715
+ {F1-2*T} 0.6532715 {F1-2*T+1n} 0.7265137 {F1+12*T} 0.7265137 {F1+12*T+1n} 0.3700684)
.tran 2n {tend}
.save v(xdut.phi1e) v(vind) v(code) v(valid) v(err) v(sup) v(rst_n)
* Before the reset: level A, sampled in frame 0, its code in cycle 10.5 of frame 1.
.meas tran vin0 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+9*T}
.meas tran out0 find v(code) at={F0+24.5*T}
.meas tran valid0 find v(valid) at={F0+24.5*T}
* The reset as applied, the new frame start, and valid from the reset to the first real code.
.meas tran trst_fall when v(rst_n)={vdd/2} fall=1 td={F0}
.meas tran trst_rise when v(rst_n)={vdd/2} rise=1 td={F0}
.meas tran tframe1 param='F1'
.meas tran tclk param='T'
.meas tran validlow max v(valid) from={trst+5n} to={F1+23.9*T}
* After the release: level C sampled in frame 0 (code in frame 1), level D in frame 1 (code in frame 2).
.meas tran tsamp1 when v(xdut.phi1e)={vdd/2} fall=1 td={F1+9*T}
.meas tran vin1 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F1+9*T}
.meas tran out1 find v(code) at={F1+24.5*T}
.meas tran valid1 find v(valid) at={F1+24.5*T}
.meas tran vin2 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F1+23*T}
.meas tran out2 find v(code) at={F1+38.5*T}
.meas tran valid2 find v(valid) at={F1+38.5*T}
* The last measure: the run reached its end (the post refuses a log without it).
.meas tran bench_done param='1'
.end
