* ----------------------------------------------------------------------------
* power_ctrl.sp: the synthesised controller at transistor level, average supply power
* ----------------------------------------------------------------------------
* build/synth/sar_ctrl.spice (tools/synth_ctrl.sh) on its own vddd; frames start at 5 T
* outputs unloaded (the output buffers are not counted here)
.include ../build/synth/sar_ctrl.spice

.param T=71.428n F0={5*T}
vdd vddd 0 {vdd}
vss vssd 0 0
vclk clk 0 pulse(0 {vdd} 0 50p 50p {T/2-50p} {T})
vrst rst_n 0 pwl(0 0 {2.25*T} 0 {2.25*T+0.1n} {vdd})
vrdy rdy 0 {vdd}
vtst test 0 0
* recorded comparator pattern: the bits of codes 718 and 305, one after each falling edge of cycles 0..9
vpat pat 0 pwl(0 0 393.854n 0 393.954n 1 465.282n 1 465.382n 0 536.710n 0 536.810n 1 608.138n 1 
+ 608.238n 1 679.566n 1 679.666n 0 750.994n 0 751.094n 0 822.422n 0 822.522n 1 893.850n 1 
+ 893.950n 1 965.278n 1 965.378n 1 1036.706n 1 1036.806n 0 1393.846n 0 1393.946n 0 1465.274n 0 
+ 1465.374n 1 1536.702n 1 1536.802n 0 1608.130n 0 1608.230n 0 1679.558n 0 1679.658n 1 
+ 1750.986n 1 1751.086n 1 1822.414n 1 1822.514n 0 1893.842n 0 1893.942n 0 1965.270n 0 
+ 1965.370n 0 2036.698n 0 2036.798n 1)
bcomp comp 0 v = {vdd} * v(pat)

xctrl clk rst_n test 0 0 0 0 0 0 0 0 0 0 comp rdy
+ track settle hold comp_en top_en init
+ cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid test_dout err vddd vssd sar_ctrl_gates

.option method=gear reltol=1e-4
.tran 0.5n {F0+28*T+1n}
.save i(vdd) v(track) v(valid) v(err) v(d9) v(d8) v(d0)
.meas tran idd avg i(vdd) from={F0} to={F0+28*T}
.meas tran ctrl_power_uw param='-idd*vdd*1e6'
* the second frame converts the pattern's first code: data = 718 (1011001110)
.meas tran d9_v find v(d9) at={F0+28*T}
.meas tran d8_v find v(d8) at={F0+28*T}
.meas tran d0_v find v(d0) at={F0+28*T}
.meas tran track_f1_v find v(track) at={F0+19*T}
.meas tran err_v max v(err) from={F0} to={F0+28*T}
.end
