* ----------------------------------------------------------------------------
* macro.inc: the test fixture every whole-macro bench includes
* ----------------------------------------------------------------------------
* from the deck: vsrcp/vsrcn (input, before 50 ohm a side), tend, vripple/fripple/trip (0 = quiet)
* start: supply ramp tsup 10 ns, rst_n low to trel = 3.25 T (all-zero operating point);
* frame k starts at F0 + 14 k T, F0 = (floor(trel/T) + 3) T; a deck may reset tsup, trel after the .include
.param T=71.4286n LSB={1/1024}
.param tsup=10n trel={(floor(tsup/T)+3.25)*T} F0={(floor(trel/T)+3)*T}
* reltol 1e-4 (1e-3: "timestep too small" at clock edges: Design failures, "Whole macro");
* rshunt 1 Tohm for the nodes with off switches only as DC paths (0.3 uV on 1 pF a frame)
.option reltol=1e-4 rshunt=1e12
* KLU: 181 s against 236 s for the first 1.29 us of sine at typ, same figures
.option klu
* leaf cells from signoff's [[cell]] list; the parents included
.include ../spice/th.spice
.include ../spice/aub_sar.spice

* supply: one source, 1 ohm shared, 0.5 ohm to vdda and to vddd; the same on ground
vsup sup1 0 pwl(0 0 {tsup} {vdd})
vrip sup sup1 sin(0 {vripple/2} {fripple} {trip})
rsh sup vsh 1
rva vsh vdda 0.5
rvd vsh vddd 0.5
rgs 0 gsh 1
rga gsh vssa 0.5
rgd gsh vssd 0.5
* the chip's logic on the shared supply from F0 - 2 T (benches/logic_profile.inc, `make logic_profile`)
.include logic_profile.inc

* references and common mode, 5 ohm each; ibias 10 uA in
vrp vrp_s 0 0.80
rrp vrp_s vrefp 5
vrn vrn_s 0 0.30
rrn vrn_s vrefn 5
vcm vcm_s 0 0.55
rcm vcm_s vcm 5
iib 0 ibias 10u

* input: 50 ohm a side from the deck's sources
rip vsrcp vinp 50
rin vsrcn vinn 50
bvind vind 0 v = v(vinp) - v(vinn)

* clock 14 MHz (rises at 0, T, 2T ...), reset, test mode off; optional second reset pulse
* rst2_at, rst2_len, set after the .include (default: at 1 s, after any run)
vclk clk 0 pulse(0 {vdd} 0 50p 50p {T/2-50p} {T})
.param rst2_at=1 rst2_len={3*T}
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+0.1n} {vdd} {rst2_at} {vdd} {rst2_at+0.1n} 0
+ {rst2_at+rst2_len} 0 {rst2_at+rst2_len+0.1n} {vdd})
* test pins: test at test_on until test_off, tcode on tc9..tc0 (default: low, code 0)
.param test_on=0 test_off=1 tcode=0
vtst test 0 pwl(0 {test_on*vdd} {test_off} {test_on*vdd} {test_off+0.1n} 0)
vtc9 tc9 0 {vdd*(floor(tcode/512)-2*floor(tcode/1024))}
vtc8 tc8 0 {vdd*(floor(tcode/256)-2*floor(tcode/512))}
vtc7 tc7 0 {vdd*(floor(tcode/128)-2*floor(tcode/256))}
vtc6 tc6 0 {vdd*(floor(tcode/64)-2*floor(tcode/128))}
vtc5 tc5 0 {vdd*(floor(tcode/32)-2*floor(tcode/64))}
vtc4 tc4 0 {vdd*(floor(tcode/16)-2*floor(tcode/32))}
vtc3 tc3 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
vtc2 tc2 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
vtc1 tc1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
vtc0 tc0 0 {vdd*(tcode-2*floor(tcode/2))}

xdut vinp vinn vrefp vrefn vcm ibias clk rst_n test tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid tdout err vdda vssa vddd vssd aub_sar

* the result as a number: each bit through a logistic step, not u() (no breakpoints: the time
* step crawls); at the rails 1 or 0 within exp(-50)
bcode code 0 v = 512/(1+exp(-100*(v(d9)-{vdd/2}))) + 256/(1+exp(-100*(v(d8)-{vdd/2})))
+ + 128/(1+exp(-100*(v(d7)-{vdd/2}))) + 64/(1+exp(-100*(v(d6)-{vdd/2})))
+ + 32/(1+exp(-100*(v(d5)-{vdd/2}))) + 16/(1+exp(-100*(v(d4)-{vdd/2})))
+ + 8/(1+exp(-100*(v(d3)-{vdd/2}))) + 4/(1+exp(-100*(v(d2)-{vdd/2})))
+ + 2/(1+exp(-100*(v(d1)-{vdd/2}))) + 1/(1+exp(-100*(v(d0)-{vdd/2})))
.meas tran vdd_v find v(sup) at={tend-1n}
.meas tran err_v max v(err) from={F0} to={tend-1n}
* vcmt from frame 1 on (its low point: the top plates' charge each frame)
.meas tran vcmt_min min v(xdut.vcmt) from={F0+14*T} to={tend-1n}
.meas tran vcmt_max max v(xdut.vcmt) from={F0+14*T} to={tend-1n}
* the simulated time in us (frames), for the run-time report (tools/sim_time.py)
.meas tran sim_us param={tend*1e6}
