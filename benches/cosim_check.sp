* ----------------------------------------------------------------------------
* cosim_check.sp: sar_ctrl in d_cosim (Icarus) around an ideal track-and-hold, DAC and comparator
* ----------------------------------------------------------------------------
* frame k tracks level k; its code lands on data at the start of cycle 10 of frame k+1;
* rdy tied high; every bridge delay set (XSPICE default 1 ns)

.param T=71.428n
* leaves reset at the rising edge 17 T: rst_n rises at 14.25 T, two synchroniser flops
.param F0={17*T}
.param LSB={1/1024}
* input levels at code centres: codes 512, 37, 1000, 700
.param v0={(512-512+0.5)*LSB} v1={(37-512+0.5)*LSB} v2={(1000-512+0.5)*LSB} v3={(700-512+0.5)*LSB}

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p {T/2-50p} {T})
vrst rst_n 0 pwl(0 0 {14.25*T} 0 {14.25*T+0.1n} {vdd})
* each level from cycle 11 of the frame before, so it is settled while frame k tracks
vin vind 0 pwl(0 {v0} {F0+11*T} {v0} {F0+11*T+1n} {v1} {F0+25*T} {v1} {F0+25*T+1n} {v2}
+ {F0+39*T} {v2} {F0+39*T+1n} {v3})

* --- analog to digital: clock, reset, constants ---
aclk [clk rst_n lo hi] [dclk drst_n dlo dhi] abr
.model abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* --- the controller: one input vector, two output vectors (bit order in rtl/sar_ctrl_cosim.sv) ---
actrl [dclk drst_n dcomp dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo]
+ [track settle hold comp_en top_en init cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0
+  cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid tdout err] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"]

* --- digital to analog: track, top_en, code_p, data, valid, err (0 / 1 V: bits as numbers) ---
adac [track top_en cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid err]
+ [atrk aten acp9 acp8 acp7 acp6 acp5 acp4 acp3 acp2 acp1 acp0 ad9 ad8 ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0
+  avalid aerr] dbr
.model dbr dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

* --- behavioural track-and-hold: closed while track is high ---
sth vind vh atrk 0 swth
.model swth sw vt=0.5 vh=0.1 ron=10 roff=1e12
cth vh 0 1p
* --- behavioural DAC sampling from the buffered hold (no charge sharing): closed while top_en is high ---
ebuf vhb 0 vh 0 1
sdac vhb vs aten 0 swth
cdac vs 0 1p

* --- DAC trial level and strobed comparator: a D flip-flop on the falling clock, q = 1 above the trial ---
bdac vdac 0 v = (512*v(acp9) + 256*v(acp8) + 128*v(acp7) + 64*v(acp6) + 32*v(acp5)
+ + 16*v(acp4) + 8*v(acp3) + 4*v(acp2) + 2*v(acp1) + v(acp0)) / 1024 - 0.5
bcmp vcmp 0 v = v(vs) > v(vdac) ? 1 : 0
acmp [vcmp] [dcmp] abrc
.model abrc adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
ainv dclk dclkb inv
.model inv d_inverter rise_delay=10p fall_delay=10p
aff dcmp dclkb dlo dlo dcomp dcompb ff
.model ff d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p

* --- data as a number ---
bcode code 0 v = 512*v(ad9) + 256*v(ad8) + 128*v(ad7) + 64*v(ad6) + 32*v(ad5) + 16*v(ad4)
+ + 8*v(ad3) + 4*v(ad2) + 2*v(ad1) + v(ad0)

.tran 1n {F0+68*T}
.save v(code) v(avalid) v(aerr) v(atrk) v(vh) v(vs) v(vdac)


.meas tran track_in_frame0_v find v(atrk) at={F0+5*T}
.meas tran first_track_t when v(atrk)=0.5 rise=1
.meas tran frame0_offset_cycles param='(first_track_t - F0)/T'
.meas tran valid_first_v find v(avalid) at={F0+12*T}
.meas tran code0 find v(code) at={F0+26*T}
.meas tran code1 find v(code) at={F0+40*T}
.meas tran code2 find v(code) at={F0+54*T}
.meas tran code3 find v(code) at={F0+68*T-1n}
.meas tran valid_v min v(avalid) from={F0+24.5*T} to={F0+68*T-1n}
.meas tran err_v max v(aerr) from={F0} to={F0+68*T-1n}
.meas tran expect_code0 param='512'
.meas tran expect_code1 param='37'
.meas tran expect_code2 param='1000'
.meas tran expect_code3 param='700'
.meas tran code_error_max param='max(max(abs(code0-512), abs(code1-37)), max(abs(code2-1000), abs(code3-700)))'
.end
