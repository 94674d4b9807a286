* ----------------------------------------------------------------------------
* reset_midframe.sp: rst_n asserted mid-conversion; the frames after its release convert correctly
* ----------------------------------------------------------------------------
* levels at the centres of codes 700, 300, 150, 880 (off any transition, off the reset's 512),
* each two cycles before its frame; rst_n falls for three cycles in cycle 5 of frame 2, released
* 0.75 cycle after an edge: first frame after it F1 = F0 + 39 T, a fill frame
* the post (python/aub_sar/bench.py) checks the first sampling instant against F1 + 10 T and valid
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
