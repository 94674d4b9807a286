* preamp: resistively loaded PMOS differential preamplifier in front of the StrongARM latch.
* Ports: inp inn outp outn ib vdda vssa
*   inp, inn   inputs at the DAC top-plate common mode vcmt (~0.30 V)
*   outp, outn outputs, common mode ~0.48 V (I_half * R_load); outp - outn = +A * (inp - inn)
*   ib         bias node: the bias block sinks 10 uA here; this block's PMOS diode sets it
* Plan: architecture, "Blocks, ports and budgets" (gain >= 6, settles within 15 ns, 100 uA;
* this cut draws 50 uA: 10 uA diode + 40 uA tail);
* offset budget DR-10 (PMOS pair >= 8 um2 each: 2.2 mV*um / sqrt(8 um2) * sqrt(2) = 1.1 mV sigma,
* rppd loads 1 % -> 0.6 mV; here ~0.5 % per load: sqrt(2) * 0.5 % / (gm/ID ~ 17) = 0.4 mV).
* Polarity: a PMOS drain falls when its gate rises, so outp is the drain of the device whose
* gate is inn, and outn the drain of the device whose gate is inp.
.subckt preamp inp inn outp outn ib vdda vssa
* Bias: diode-connected PMOS carrying the 10 uA that the bias block sinks at ib.
* L = 1 um for output resistance and matching of the 1:4 mirror; 2 um wide -> ~5 uA/um,
* moderate inversion, Vsg ~0.55 V at typ.
XMB   ib ib vdda vdda sg13_lv_pmos w=2u l=1u ng=1
* Tail: 1:4 copy of the diode -> 40 uA (20 uA per side). Ratio accuracy is not critical
* (it sets gain and the output common mode, not offset), so one device with 4 fingers of the
* diode's 2 um. 1:10 (50 uA per side) gave gain 5.97 at slow_hot and 5.26 at fast_hot: at that
* density the pair sits in moderate inversion; a quarter of it raises gm/ID (Design failures, "Preamp gain 3.3 instead of >= 6").
XMT   tail ib vdda vdda sg13_lv_pmos w=8u l=1u ng=4
* Input pair: W*L = 56 um * 0.25 um = 14 um2 each (DR-10 asks >= 8 um2), separate instances so
* each draws its own mismatch: 2.2 mV*um / sqrt(14 um2) * sqrt(2) = 0.83 mV sigma at the input.
* 20 uA in 56 um -> ~0.36 uA/um: near weak inversion, where the gain is (gm/ID) * I*R and the
* load drop I*R (~0.48 V) is bounded by the pair's saturation (Vsd ~0.19 V at slow_hot), so the
* pair is wide. L = 0.25 um, not 0.18: the pair's output resistance is in parallel with the
* 25 kohm loads; 48u/0.18u at this current gave 6.08 at fast_hot, 56u/0.25u gives 6.65
* (scratch sweep char2, fast_hot). 8 fingers of 7 um. Bulk on vdda: tying it to the tail lowered
* the gain (the pair left saturation).
XM1   outn inp tail vdda sg13_lv_pmos w=56u l=0.25u ng=8
XM2   outp inn tail vdda sg13_lv_pmos w=56u l=0.25u ng=8
* Loads: rppd (260 ohm/sq) w = 2 um, l = 190 um -> ~24.7 kohm: output CM 0.48 V at typ
* (0.45 fast_hot .. 0.53 slow_hot), keeping the pair saturated (Vd < Vs - ~0.15 V); a PMOS-input
* latch follows. 2 um wide, not 0.5: the kit's rppd mismatch has a 0.01 um width term, 2 % of
* R at 0.5 um, which made the loads the largest offset term (1.6 mV sigma at the comparator input
* in the first 30-sample run); at 2 um x 190 um it is ~0.5 %.
* Bench comparator: gain 8.99 typ, 11.2 slow_cold, 7.36 slow_hot, 6.65 fast_hot; settling
* after a -100 mV step to 2 % in 11.6 ns typ, 12.1 ns slow_cold and slow_hot, 10.8 ns fast_hot
* (plan: 15 ns). Output pole ~25 kohm * ~120 fF (drains, latch gates) -> tau ~3 ns; the estimated
* wire loads below would add ~5 %.
XRL1  outn vssa vssa rppd w=2u l=190u
XRL2  outp vssa vssa rppd w=2u l=190u
* Estimated wire loads until drawn (DR-11):
Cpar_outp outp vssa 5f  $ estimated, until drawn
Cpar_outn outn vssa 5f  $ estimated, until drawn
Cpar_tail tail vssa 10f  $ estimated, until drawn
.ends preamp
