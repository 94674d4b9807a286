* ----------------------------------------------------------------------------
* preamp.spice: resistively loaded PMOS differential preamplifier before the latch, 50 uA
* ----------------------------------------------------------------------------
* outp - outn = +A (inp - inn): outp is the drain of the device whose gate is inn
.subckt preamp inp inn outp outn ib vdda vssa
* bias diode, 10 uA sunk at ib; L = 1 um for ro and the 1:4 mirror, ~5 uA/um, Vsg ~0.55 V
XMB   ib ib vdda vdda sg13_lv_pmos w=2u l=1u ng=1
* tail 1:4 of the diode, 40 uA (1:10 left the pair in moderate inversion: Design failures,
* "Preamp gain 3.3 instead of >= 6")
XMT   tail ib vdda vdda sg13_lv_pmos w=8u l=1u ng=4
* input pair 14 um2 each, separate instances: 0.83 mV sigma; ~0.36 uA/um, near weak inversion;
* L = 0.25 um for ro against the 25 kohm loads (6.65 against 6.08 at 0.18 um, fast_hot);
* bulk on vdda (on the tail it left saturation)
XM1   outn inp tail vdda sg13_lv_pmos w=56u l=0.25u ng=8
XM2   outp inn tail vdda sg13_lv_pmos w=56u l=0.25u ng=8
* loads rppd 2 x 190 um, ~24.7 kohm: output CM 0.48 V at typ; 2 um wide: ~0.5 % mismatch
* (the 0.01 um width term is 2 % at 0.5 um); comparator bench: gain 8.99 at typ, 6.65 fast_hot
XRL1  outn vssa vssa rppd w=2u l=190u
XRL2  outp vssa vssa rppd w=2u l=190u
* estimated wire loads until drawn
Cpar_outp outp vssa 5f
Cpar_outn outn vssa 5f
Cpar_tail tail vssa 10f
.ends preamp
