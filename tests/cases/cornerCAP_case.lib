* a written cornerCAP-like library for the model bench's cap_carea reader (test input)
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.param cap_cpara  = 1.1
.ENDL cap_wcs

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.param cap_cpara  = 0.9
.ENDL cap_bcs

.LIB cap_odd
.param cap_carea = {area_of_a_corner}
.ENDL cap_odd
