* puf_slice extracted wiring, mixed value forms
.SUBCKT PUF_SLICE SENS_P SENS_N COL_P0 COL_N0 COL_P1 COL_N1 COL_P2 COL_N2 COL_P3 COL_N3 VDD VSS
C0 SENS_P VSUBS 1.5f
c1 SENS_P VDD 0.5fF
C2 SENS_N VSUBS 1.5e-15
c3 sens_n vdd 0.0005p
C4 COL_P0 VSUBS
+ 2f
C5 COL_N0 VSUBS 1f m=2
C6 col_p1 VSUBS 1f
C7 col_n1 VSUBS 1F
C8 col_p2 VSUBS 1f
C9 col_n2 VSUBS 1f
C10 col_p3 VSUBS 1f
C11 col_n3 VSUBS 0.001pF
.ENDS PUF_SLICE
