* ----------------------------------------------------------------------------
* sine.sp: the whole macro converts 8 samples of a coherent -1 dBFS sine at 3/8 fs
* ----------------------------------------------------------------------------
* sampling instant: phi1e falling in each frame, input read at the pins then; sample k's code
* read in cycle 10.5 of frame k+1; the post (python/aub_sar/bench.py) gives the worst error
.param fin={3/(8*14*T)} amp={0.5*10**(-1/20)} tend={F0+137*T} vripple=0 fripple=125k trip=0
.include macro.inc
vsp vsrcp 0 sin(0.55 {amp/2} {fin} {F0} 0 20)
vsn vsrcn 0 sin(0.55 {-amp/2} {fin} {F0} 0 20)
.tran 2n {tend}
.save v(xdut.phi1e) v(vind) v(code) v(valid) v(err) v(sup) v(xdut.thp) v(xdut.thn)
.meas tran tsamp1 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+23*T}
.meas tran vin1 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+23*T}
.meas tran out1 find v(code) at={F0+38.5*T}
.meas tran valid1 find v(valid) at={F0+38.5*T}
.meas tran tsamp2 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+37*T}
.meas tran vin2 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+37*T}
.meas tran out2 find v(code) at={F0+52.5*T}
.meas tran valid2 find v(valid) at={F0+52.5*T}
.meas tran tsamp3 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+51*T}
.meas tran vin3 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+51*T}
.meas tran out3 find v(code) at={F0+66.5*T}
.meas tran valid3 find v(valid) at={F0+66.5*T}
.meas tran tsamp4 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+65*T}
.meas tran vin4 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+65*T}
.meas tran out4 find v(code) at={F0+80.5*T}
.meas tran valid4 find v(valid) at={F0+80.5*T}
.meas tran tsamp5 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+79*T}
.meas tran vin5 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+79*T}
.meas tran out5 find v(code) at={F0+94.5*T}
.meas tran valid5 find v(valid) at={F0+94.5*T}
.meas tran tsamp6 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+93*T}
.meas tran vin6 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+93*T}
.meas tran out6 find v(code) at={F0+108.5*T}
.meas tran valid6 find v(valid) at={F0+108.5*T}
.meas tran tsamp7 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+107*T}
.meas tran vin7 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+107*T}
.meas tran out7 find v(code) at={F0+122.5*T}
.meas tran valid7 find v(valid) at={F0+122.5*T}
.meas tran tsamp8 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+121*T}
.meas tran vin8 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+121*T}
.meas tran out8 find v(code) at={F0+136.5*T}
.meas tran valid8 find v(valid) at={F0+136.5*T}
* The last measure: the run reached its end (the post refuses a log without it).
.meas tran bench_done param='1'
.end
