* the kit's typical capacitor values, for the corner reader
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ
