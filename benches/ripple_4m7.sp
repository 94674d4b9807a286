* ----------------------------------------------------------------------------
* ripple_4m7.sp: 30 mVpp 4.7 MHz supply ripple moves a held mid-scale code by 1 LSB peak or less
* ----------------------------------------------------------------------------
* input at the centre of code 512; frame 1 quiet; ripple on the supply source (before the
* shared 1 ohm) from frame 2 through frame 9: eight conversions
.param tend={F0+151*T} vripple=30m fripple=4.7meg trip={F0+28*T}
.include macro.inc
vsp vsrcp 0 {0.55+0.25*LSB}
vsn vsrcn 0 {0.55-0.25*LSB}
.tran 2n {tend}
.save v(code) v(valid) v(err) v(sup)
.meas tran out1 find v(code) at={F0+38.5*T}
.meas tran valid1 find v(valid) at={F0+38.5*T}
.meas tran out2 find v(code) at={F0+52.5*T}
.meas tran valid2 find v(valid) at={F0+52.5*T}
.meas tran out3 find v(code) at={F0+66.5*T}
.meas tran valid3 find v(valid) at={F0+66.5*T}
.meas tran out4 find v(code) at={F0+80.5*T}
.meas tran valid4 find v(valid) at={F0+80.5*T}
.meas tran out5 find v(code) at={F0+94.5*T}
.meas tran valid5 find v(valid) at={F0+94.5*T}
.meas tran out6 find v(code) at={F0+108.5*T}
.meas tran valid6 find v(valid) at={F0+108.5*T}
.meas tran out7 find v(code) at={F0+122.5*T}
.meas tran valid7 find v(valid) at={F0+122.5*T}
.meas tran out8 find v(code) at={F0+136.5*T}
.meas tran valid8 find v(valid) at={F0+136.5*T}
.meas tran out9 find v(code) at={F0+150.5*T}
.meas tran valid9 find v(valid) at={F0+150.5*T}
* The last measure: the run reached its end (the post refuses a log without it).
.meas tran bench_done param='1'
.end
