* puf_slice extracted wiring, no capacitor on col_n3
.subckt puf_slice sens_p sens_n col_p0 col_n0 col_p1 col_n1 col_p2 col_n2 col_p3 col_n3 vdd vss
C0 sens_p VSUBS 1f
C1 sens_n VSUBS 1f
C2 col_p0 VSUBS 1f
C3 col_n0 VSUBS 1f
C4 col_p1 VSUBS 1f
C5 col_n1 VSUBS 1f
C6 col_p2 VSUBS 1f
C7 col_n2 VSUBS 1f
C8 col_p3 VSUBS 1f
.ends
