* a capacitor whose value is not a number
.subckt core lo_p lo_n xp xn out_p out_n
C0 xp xn one_femto
.ends core
