* ----------------------------------------------------------------------------
* startup.sp: from the supply ramp, output common mode within 10 mV and the first code within 2 LSB
* ----------------------------------------------------------------------------
* supply ramp 100 ns; rst_n low a frame, released at trel = 14.25 T (F0 = 17 T); input +0.40 V,
* large, so a false first code marked valid is caught; settle_us: ramp to the later of CM and code
.param tend={F0+81*T} vripple=0 fripple=125k trip=0
.include macro.inc
.param tsup=100n trel={14.25*T}
vsp vsrcp 0 0.75
vsn vsrcn 0 0.35
bcm cmerr 0 v = (v(xdut.thp) + v(xdut.thn))/2 - v(vcm)
.tran 2n {tend}
.save v(cmerr) v(code) v(valid) v(err) v(sup) v(vind)
.meas tran tramp param='0'
.meas tran vin_v find v(vind) at={tend-2n}
.meas tran tcm1 param='F0-1n'
.meas tran cmerr1 find v(cmerr) at={F0-1n}
.meas tran tcode1 param='F0+24.5*T'
.meas tran out1 find v(code) at={F0+24.5*T}
.meas tran valid1 find v(valid) at={F0+24.5*T}
.meas tran tcm2 param='F0+14*T-1n'
.meas tran cmerr2 find v(cmerr) at={F0+14*T-1n}
.meas tran tcode2 param='F0+38.5*T'
.meas tran out2 find v(code) at={F0+38.5*T}
.meas tran valid2 find v(valid) at={F0+38.5*T}
.meas tran tcm3 param='F0+28*T-1n'
.meas tran cmerr3 find v(cmerr) at={F0+28*T-1n}
.meas tran tcode3 param='F0+52.5*T'
.meas tran out3 find v(code) at={F0+52.5*T}
.meas tran valid3 find v(valid) at={F0+52.5*T}
.meas tran tcm4 param='F0+42*T-1n'
.meas tran cmerr4 find v(cmerr) at={F0+42*T-1n}
.meas tran tcode4 param='F0+66.5*T'
.meas tran out4 find v(code) at={F0+66.5*T}
.meas tran valid4 find v(valid) at={F0+66.5*T}
.meas tran tcm5 param='F0+56*T-1n'
.meas tran cmerr5 find v(cmerr) at={F0+56*T-1n}
.meas tran tcode5 param='F0+80.5*T'
.meas tran out5 find v(code) at={F0+80.5*T}
.meas tran valid5 find v(valid) at={F0+80.5*T}
* The last measure: the run reached its end (the post refuses a log without it).
.meas tran bench_done param='1'
.end
