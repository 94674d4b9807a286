* ----------------------------------------------------------------------------
* ripple_mismatch.sp: supply ripple on a mismatch sample, the held code re-centred on its own code
* ----------------------------------------------------------------------------
* 30 mVpp 125 kHz over eight conversions; signoff draws the sample, the deck draws nothing
* re-centring: the residuals pop - pon before the strobes of the lowest 1 bit (dlo) and lowest
* 0 bit (dhi) put the input at p = dlo / (dlo - dhi) of its code; the servo adds (0.5 - p) LSB
* the latch's own offset is left out (Design failures, "ripple_mismatch: the servo leaves the latch out")
* sample 0 fills, 1 measured, 2 and 3 quiet after re-centring, ripple from sample 4 (F0 + 66 T)
.param tend={F0+179*T} vripple=30m fripple=125k trip={F0+66*T}
.include macro.inc

* --- input: +0.5 LSB, plus the frozen correction v(corr) (volts, differential) ---
bsp vsrcp 0 v = {0.55+0.25*LSB} + 0.5*v(corr)
bsn vsrcn 0 v = {0.55-0.25*LSB} - 0.5*v(corr)

* --- the servo: ideal, outside the macro (B-sources only read its nodes) ---
* The latch's input: pop - pon (q = 1 when pop > pon: the input above the trial level).
bdpre dpre 0 v = v(xdut.pop) - v(xdut.pon)
* Ideal switch: 100 ohm on 1 pF (0.1 ns), open 1e15 ohm.
.model srv sw vt=0.5 vh=0 ron=100 roff=1e15
* Track-and-hold of cycle j of frame 2 (sample 1's bit 9-j): tracks from ts + j T - 8 ns to
* ts + j T - 1 ns, ts the clock's falling edge in cycle 0 (the strobe follows it).
.param ts={F0+28.5*T}
vg0 g0 0 pwl(0 0 {ts+0*T-8n} 0 {ts+0*T-7.9n} 1 {ts+0*T-1n} 1 {ts+0*T-0.9n} 0)
sh0 dpre h0 g0 0 srv
ch0 h0 0 1p
vg1 g1 0 pwl(0 0 {ts+1*T-8n} 0 {ts+1*T-7.9n} 1 {ts+1*T-1n} 1 {ts+1*T-0.9n} 0)
sh1 dpre h1 g1 0 srv
ch1 h1 0 1p
vg2 g2 0 pwl(0 0 {ts+2*T-8n} 0 {ts+2*T-7.9n} 1 {ts+2*T-1n} 1 {ts+2*T-0.9n} 0)
sh2 dpre h2 g2 0 srv
ch2 h2 0 1p
vg3 g3 0 pwl(0 0 {ts+3*T-8n} 0 {ts+3*T-7.9n} 1 {ts+3*T-1n} 1 {ts+3*T-0.9n} 0)
sh3 dpre h3 g3 0 srv
ch3 h3 0 1p
vg4 g4 0 pwl(0 0 {ts+4*T-8n} 0 {ts+4*T-7.9n} 1 {ts+4*T-1n} 1 {ts+4*T-0.9n} 0)
sh4 dpre h4 g4 0 srv
ch4 h4 0 1p
vg5 g5 0 pwl(0 0 {ts+5*T-8n} 0 {ts+5*T-7.9n} 1 {ts+5*T-1n} 1 {ts+5*T-0.9n} 0)
sh5 dpre h5 g5 0 srv
ch5 h5 0 1p
vg6 g6 0 pwl(0 0 {ts+6*T-8n} 0 {ts+6*T-7.9n} 1 {ts+6*T-1n} 1 {ts+6*T-0.9n} 0)
sh6 dpre h6 g6 0 srv
ch6 h6 0 1p
vg7 g7 0 pwl(0 0 {ts+7*T-8n} 0 {ts+7*T-7.9n} 1 {ts+7*T-1n} 1 {ts+7*T-0.9n} 0)
sh7 dpre h7 g7 0 srv
ch7 h7 0 1p
vg8 g8 0 pwl(0 0 {ts+8*T-8n} 0 {ts+8*T-7.9n} 1 {ts+8*T-1n} 1 {ts+8*T-0.9n} 0)
sh8 dpre h8 g8 0 srv
ch8 h8 0 1p
vg9 g9 0 pwl(0 0 {ts+9*T-8n} 0 {ts+9*T-7.9n} 1 {ts+9*T-1n} 1 {ts+9*T-0.9n} 0)
sh9 dpre h9 g9 0 srv
ch9 h9 0 1p
* Sample 1's decisions once its LSB is decided: bit i (decided in cycle 9-i) on the DAC's code
* line cp<i>_a for i = 9..1, bit 0 on the latch's held output comp. Smooth steps (as the code
* decoder in macro.inc), so the servo's nodes have no jumps.
bb0 b0 0 v = 1/(1+exp(-100*(v(xdut.comp)-{vdd/2})))
bb1 b1 0 v = 1/(1+exp(-100*(v(xdut.cp1_a)-{vdd/2})))
bb2 b2 0 v = 1/(1+exp(-100*(v(xdut.cp2_a)-{vdd/2})))
bb3 b3 0 v = 1/(1+exp(-100*(v(xdut.cp3_a)-{vdd/2})))
bb4 b4 0 v = 1/(1+exp(-100*(v(xdut.cp4_a)-{vdd/2})))
bb5 b5 0 v = 1/(1+exp(-100*(v(xdut.cp5_a)-{vdd/2})))
bb6 b6 0 v = 1/(1+exp(-100*(v(xdut.cp6_a)-{vdd/2})))
bb7 b7 0 v = 1/(1+exp(-100*(v(xdut.cp7_a)-{vdd/2})))
bb8 b8 0 v = 1/(1+exp(-100*(v(xdut.cp8_a)-{vdd/2})))
bb9 b9 0 v = 1/(1+exp(-100*(v(xdut.cp9_a)-{vdd/2})))
* dlo: the residual of the lowest 1 bit (the lower transition); dhi: of the lowest 0 bit (the
* upper transition). Bit i's residual is held in h(9-i); the lowest bits are looked at first.
bdlo dlo 0 v = v(b0)*v(h9) + (1-v(b0))*(v(b1)*v(h8) + (1-v(b1))*(v(b2)*v(h7)
+ + (1-v(b2))*(v(b3)*v(h6) + (1-v(b3))*(v(b4)*v(h5) + (1-v(b4))*(v(b5)*v(h4)
+ + (1-v(b5))*(v(b6)*v(h3) + (1-v(b6))*(v(b7)*v(h2) + (1-v(b7))*(v(b8)*v(h1)
+ + (1-v(b8))*(v(b9)*v(h0))))))))))
bdhi dhi 0 v = (1-v(b0))*v(h9) + v(b0)*((1-v(b1))*v(h8) + v(b1)*((1-v(b2))*v(h7)
+ + v(b2)*((1-v(b3))*v(h6) + v(b3)*((1-v(b4))*v(h5) + v(b4)*((1-v(b5))*v(h4)
+ + v(b5)*((1-v(b6))*v(h3) + v(b6)*((1-v(b7))*v(h2) + v(b7)*((1-v(b8))*v(h1)
+ + v(b8)*((1-v(b9))*v(h0))))))))))
* The correction (0.5 - p) LSB, p = dlo / (dlo - dhi), bounded to +-1 LSB (a sane measure
* gives at most 0.5; the post recomputes it from its own measures and compares).
bcorrc corrc 0 v = max(-{LSB}, min({LSB}, {LSB}*(0.5 - v(dlo)/max(v(dlo)-v(dhi), 1e-6))))
.param tu={F0+37.5*T+8n}
vgu gu 0 pwl(0 0 {tu} 0 {tu+0.1n} 1 {tu+6n} 1 {tu+6.1n} 0)
su corrc corr gu 0 srv
cu corr 0 1p

.tran 2n {tend}
.save v(code) v(valid) v(err) v(sup) v(dpre) v(corr) v(dlo) v(dhi) v(vind) v(xdut.phi1e)
+ v(xdut.strobe) v(xdut.rdy) v(xdut.thp) v(xdut.thn)
* the fixture's timing, for the post's checks
.meas tran f0_s param={F0}
.meas tran tclk param={T}
* sample 1's LSB strobe and the latch resolving it; the servo's update window is tu .. tu + 6 ns
.meas tran tstr9 when v(xdut.strobe)={vdd/2} rise=1 td={F0+37.2*T}
.meas tran trdy9 when v(xdut.rdy)={vdd/2} rise=1 td={F0+37.2*T}
.meas tran tupd param={tu}
* the servo's own residuals and the correction it froze
.meas tran dlo_v find v(dlo) at={tu+3n}
.meas tran dhi_v find v(dhi) at={tu+3n}
.meas tran corr_v find v(corr) at={F0+40*T}
.meas tran corr_end find v(corr) at={tend-1n}
* sampling instants of samples 1..3 and the input at the pins then; the held outputs at the end
* of each hold, just before the top plates open (falling edge in cycle 13)
.meas tran tsamp1 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+23*T}
.meas tran vin1 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+23*T}
.meas tran tsamp2 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+37*T}
.meas tran vin2 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+37*T}
.meas tran tsamp3 when v(xdut.phi1e)={vdd/2} fall=1 td={F0+51*T}
.meas tran vin3 find v(vind) when v(xdut.phi1e)={vdd/2} fall=1 td={F0+51*T}
.meas tran thp1 find v(xdut.thp) at={F0+27.45*T}
.meas tran thn1 find v(xdut.thn) at={F0+27.45*T}
.meas tran thp2 find v(xdut.thp) at={F0+41.45*T}
.meas tran thn2 find v(xdut.thn) at={F0+41.45*T}
.meas tran thp3 find v(xdut.thp) at={F0+55.45*T}
.meas tran thn3 find v(xdut.thn) at={F0+55.45*T}
* pop - pon 1 ns before each strobe of the conversions of samples 1, 2 and 3 (frames 2, 3, 4)
.meas tran d1_0 find v(dpre) at={F0+28.5*T-1n}
.meas tran d1_1 find v(dpre) at={F0+29.5*T-1n}
.meas tran d1_2 find v(dpre) at={F0+30.5*T-1n}
.meas tran d1_3 find v(dpre) at={F0+31.5*T-1n}
.meas tran d1_4 find v(dpre) at={F0+32.5*T-1n}
.meas tran d1_5 find v(dpre) at={F0+33.5*T-1n}
.meas tran d1_6 find v(dpre) at={F0+34.5*T-1n}
.meas tran d1_7 find v(dpre) at={F0+35.5*T-1n}
.meas tran d1_8 find v(dpre) at={F0+36.5*T-1n}
.meas tran d1_9 find v(dpre) at={F0+37.5*T-1n}
.meas tran d2_0 find v(dpre) at={F0+42.5*T-1n}
.meas tran d2_1 find v(dpre) at={F0+43.5*T-1n}
.meas tran d2_2 find v(dpre) at={F0+44.5*T-1n}
.meas tran d2_3 find v(dpre) at={F0+45.5*T-1n}
.meas tran d2_4 find v(dpre) at={F0+46.5*T-1n}
.meas tran d2_5 find v(dpre) at={F0+47.5*T-1n}
.meas tran d2_6 find v(dpre) at={F0+48.5*T-1n}
.meas tran d2_7 find v(dpre) at={F0+49.5*T-1n}
.meas tran d2_8 find v(dpre) at={F0+50.5*T-1n}
.meas tran d2_9 find v(dpre) at={F0+51.5*T-1n}
.meas tran d3_0 find v(dpre) at={F0+56.5*T-1n}
.meas tran d3_1 find v(dpre) at={F0+57.5*T-1n}
.meas tran d3_2 find v(dpre) at={F0+58.5*T-1n}
.meas tran d3_3 find v(dpre) at={F0+59.5*T-1n}
.meas tran d3_4 find v(dpre) at={F0+60.5*T-1n}
.meas tran d3_5 find v(dpre) at={F0+61.5*T-1n}
.meas tran d3_6 find v(dpre) at={F0+62.5*T-1n}
.meas tran d3_7 find v(dpre) at={F0+63.5*T-1n}
.meas tran d3_8 find v(dpre) at={F0+64.5*T-1n}
.meas tran d3_9 find v(dpre) at={F0+65.5*T-1n}
* the codes of samples 1..11, read in cycle 10.5 of the frame after each sample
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
.meas tran out10 find v(code) at={F0+164.5*T}
.meas tran valid10 find v(valid) at={F0+164.5*T}
.meas tran out11 find v(code) at={F0+178.5*T}
.meas tran valid11 find v(valid) at={F0+178.5*T}
* The last measure: the run reached its end (the post refuses a log without it).
.meas tran bench_done param='1'
.end
