* The cells of bench bias
* bias
.subckt bias a b
.ends
