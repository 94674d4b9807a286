* The cells of bench sine
* th_core, extracted by Magic
.subckt th_core a b
.ends
* bias
.subckt bias a b
.ends
* cdac
.subckt cdac a b
.ends
