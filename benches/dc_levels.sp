* ----------------------------------------------------------------------------
* dc_levels.sp: eight DC levels across +-0.45 V, each within 2 LSB of ideal less the mid-scale offset
* ----------------------------------------------------------------------------
* frame 1: the reference, centre of code 512 (off any transition); frames 2..9: the centres of
* codes 51, 182, 314, 446, 577, 709, 841, 972, each applied two cycles before its frame
* input read at the pins when phi1e falls, each code 14 cycles later; err = 1 fails the run
.param tend={F0+151*T} vripple=0 fripple=125k trip=0
.include macro.inc
vsp vsrcp 0 pwl(0 0.5502441 {F0+26*T} 0.5502441 {F0+26*T+1n} 0.3251465 
+ {F0+40*T} 0.3251465 {F0+40*T+1n} 0.3891113 {F0+54*T} 0.3891113 
+ {F0+54*T+1n} 0.4535645 {F0+68*T} 0.4535645 {F0+68*T+1n} 0.5180176 
+ {F0+82*T} 0.5180176 {F0+82*T+1n} 0.5819824 {F0+96*T} 0.5819824 
+ {F0+96*T+1n} 0.6464355 {F0+110*T} 0.6464355 {F0+110*T+1n} 0.7108887 
+ {F0+124*T} 0.7108887 {F0+124*T+1n} 0.7748535)
vsn vsrcn 0 pwl(0 0.5497559 {F0+26*T} 0.5497559 {F0+26*T+1n} 0.7748535 
+ {F0+40*T} 0.7748535 {F0+40*T+1n} 0.7108887 {F0+54*T} 0.7108887 
+ {F0+54*T+1n} 0.6464355 {F0+68*T} 0.6464355 {F0+68*T+1n} 0.5819824 
+ {F0+82*T} 0.5819824 {F0+82*T+1n} 0.5180176 {F0+96*T} 0.5180176 
+ {F0+96*T+1n} 0.4535645 {F0+110*T} 0.4535645 {F0+110*T+1n} 0.3891113 
+ {F0+124*T} 0.3891113 {F0+124*T+1n} 0.3251465)
.tran 2n {tend}
.save v(xdut.phi1e) v(vind) v(code) v(valid) v(err) v(sup)
.meas tran vin0 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+23*T}
.meas tran out0 find v(code) at={F0+38.5*T}
.meas tran valid0 find v(valid) at={F0+38.5*T}
.meas tran vin1 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+37*T}
.meas tran out1 find v(code) at={F0+52.5*T}
.meas tran valid1 find v(valid) at={F0+52.5*T}
.meas tran vin2 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+51*T}
.meas tran out2 find v(code) at={F0+66.5*T}
.meas tran valid2 find v(valid) at={F0+66.5*T}
.meas tran vin3 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+65*T}
.meas tran out3 find v(code) at={F0+80.5*T}
.meas tran valid3 find v(valid) at={F0+80.5*T}
.meas tran vin4 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+79*T}
.meas tran out4 find v(code) at={F0+94.5*T}
.meas tran valid4 find v(valid) at={F0+94.5*T}
.meas tran vin5 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+93*T}
.meas tran out5 find v(code) at={F0+108.5*T}
.meas tran valid5 find v(valid) at={F0+108.5*T}
.meas tran vin6 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+107*T}
.meas tran out6 find v(code) at={F0+122.5*T}
.meas tran valid6 find v(valid) at={F0+122.5*T}
.meas tran vin7 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+121*T}
.meas tran out7 find v(code) at={F0+136.5*T}
.meas tran valid7 find v(valid) at={F0+136.5*T}
.meas tran vin8 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+135*T}
.meas tran out8 find v(code) at={F0+150.5*T}
.meas tran valid8 find v(valid) at={F0+150.5*T}
* The last measure: the run reached its end (the post refuses a log without it).
.meas tran bench_done param='1'
.end
