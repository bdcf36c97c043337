* hand-written core wiring for the coupling tests
.subckt core VDD VSS lo_p lo_n xp xn out_p out_n
C0 xp VSS 10f
C1 xn VSS 8f
C2 xp xn 1f
C3 lo_p xp 0.5f
C4 xn lo_p 0.25f
C5 lo_n xp 0.25f
C6 lo_n xn 0.25f
C7 out_p VSS 40f
C8 out_n VSS 41f
C9 out_n out_p 2e-15
C10 lo_p VSS 3f
C11 lo_n VSS 3f
C12 VSS xp 1f
.ends core
.subckt other xp xn
C0 xp xn 100f
.ends other
