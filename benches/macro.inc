* macro.inc: the test fixture that every whole-macro bench includes (not a deck of its own).
* It expects from the deck: the sources vsrcp/vsrcn (input, before 50 ohm per side) and the
* parameters tend (end of the run) and vripple, fripple, trip (supply ripple: peak-to-peak,
* frequency, start; vripple = 0 where quiet).
*
* Supply network (architecture, "Benches and the rows they serve"): one supply source, 1 ohm
* shared, then 0.5 ohm to vdda and 0.5 ohm to vddd; the same on ground; the chip's logic draws
* its current from vddd to vssd (benches/logic_profile.inc, generated).
* Start (DR-12): the supply ramps from 0 V in tsup = 10 ns; rst_n is low during the ramp and
* for three cycles after, released a quarter cycle after a rising edge (trel = 3.25 T), so the
* operating point is the trivial all-zero one. The controller (rtl/sar_ctrl.sv) passes the
* release through its two-flop synchroniser and starts cycle 0 at the third rising edge after
* it: F0 = (floor(trel/T) + 3) T = 6 T, and frame k starts at F0 + 14 k T. A deck may set tsup
* and trel after its .include (ngspice keeps the last value of a .param, and F0 follows);
* startup keeps a 100 ns ramp and a frame of reset.
.param T=71.4286n LSB={1/1024}
.param tsup=10n trel={(floor(tsup/T)+3.25)*T} F0={(floor(trel/T)+3)*T}
* Time step (DR-9): reltol 1e-4, as in the block benches. 1e-3 ran 3.2 us of the macro in half
* the time of 1e-4 (3.3 against 6.5 min at typ, the sampled input equal within 10 uV) but
* stopped on "timestep too small" at clock edges in sine, dc_levels and ripple (Design failures, "Whole macro").
* 1 Tohm from every node to ground (rshunt): the DAC's top plates and the track-and-hold's
* islands have only off switches as DC paths (0.3 V / 1 Tohm is 0.3 pA: 0.3 uV on 1 pF a frame).
.option reltol=1e-4 rshunt=1e12
* Linear solver: KLU instead of ngspice's default Sparse 1.3 (3770 equations). The first 1.29 us
* of sine at typ took 181 s against 236 s, with the same figures to the printed digit (scratch runs
* of 2026-12-24).
.option klu
* The leaf cells come from signoff (the configuration's [[cell]] list); the parents are included.
.include ../spice/th.spice
.include ../spice/aub_sar.spice

vsup sup1 0 pwl(0 0 {tsup} {vdd})
vrip sup sup1 sin(0 {vripple/2} {fripple} {trip})
rsh sup vsh 1
rva vsh vdda 0.5
rvd vsh vddd 0.5
rgs 0 gsh 1
rga gsh vssa 0.5
rgd gsh vssd 0.5
* The chip's logic on the shared supply: the synthesised controller's recorded charge per clock
* edge plus an allowance for the chip's other logic, from F0 - 2 T on (`make logic_profile`).
.include logic_profile.inc

* References and common mode from the bench, 5 ohm each; the bias current, 10 uA into ibias.
vrp vrp_s 0 0.80
rrp vrp_s vrefp 5
vrn vrn_s 0 0.30
rrn vrn_s vrefn 5
vcm vcm_s 0 0.55
rcm vcm_s vcm 5
iib 0 ibias 10u

* Input: 50 ohm per side from the deck's sources.
rip vsrcp vinp 50
rin vsrcn vinn 50
bvind vind 0 v = v(vinp) - v(vinn)

* Clock 14 MHz (rises at 0, T, 2T ...), reset, test mode off. A deck may add a second reset
* pulse (DR-3) by setting rst2_at and rst2_len after its .include of this file (ngspice keeps
* the last value of a .param); by default the pulse starts at 1 s, after the end of any run.
vclk clk 0 pulse(0 {vdd} 0 50p 50p {T/2-50p} {T})
.param rst2_at=1 rst2_len={3*T}
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+0.1n} {vdd} {rst2_at} {vdd} {rst2_at+0.1n} 0
+ {rst2_at+rst2_len} 0 {rst2_at+rst2_len+0.1n} {vdd})
* Test pins, the same way: the test pin at test_on (0 or 1) from the start until test_off, low
* after it; tcode on tc9..tc0. By default test is low throughout and the code 0.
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

* The result as a number. Each bit is taken through a smooth logistic step (1/(1+exp)), not
* u(): a discontinuous B-source has no breakpoints and crawls the time step; at the rails the
* step is 1 or 0 within exp(-50).
bcode code 0 v = 512/(1+exp(-100*(v(d9)-{vdd/2}))) + 256/(1+exp(-100*(v(d8)-{vdd/2})))
+ + 128/(1+exp(-100*(v(d7)-{vdd/2}))) + 64/(1+exp(-100*(v(d6)-{vdd/2})))
+ + 32/(1+exp(-100*(v(d5)-{vdd/2}))) + 16/(1+exp(-100*(v(d4)-{vdd/2})))
+ + 8/(1+exp(-100*(v(d3)-{vdd/2}))) + 4/(1+exp(-100*(v(d2)-{vdd/2})))
+ + 2/(1+exp(-100*(v(d1)-{vdd/2}))) + 1/(1+exp(-100*(v(d0)-{vdd/2})))
.meas tran vdd_v find v(sup) at={tend-1n}
.meas tran err_v max v(err) from={F0} to={tend-1n}
* The DAC's top-plate common mode vcmt from frame 1 on (its low point shows what the
* top plates' charge does to it each frame; DR-15)
.meas tran vcmt_min min v(xdut.vcmt) from={F0+14*T} to={tend-1n}
.meas tran vcmt_max max v(xdut.vcmt) from={F0+14*T} to={tend-1n}
* the simulated time in us (frames), for the run-time report (tools/sim_time.py)
.meas tran sim_us param={tend*1e6}
