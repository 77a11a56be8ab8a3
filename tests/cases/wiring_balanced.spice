* puf_slice extracted wiring, mirror-symmetric
.subckt puf_rows col_p0 col_n0 row4 vss
C0 col_p0 VSUBS 9.0f
C1 col_p0 row4 1.5f
.ends

.subckt puf_slice sens_p sens_n col_p0 col_n0 col_p1 col_n1 col_p2 col_n2 col_p3 col_n3 ref_p ref_n tail
+ row0 row1 row2 row3 col0 col1 col2 col3 pre_n trig vdd vss
X0 sens_p pre_n sens_n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X1 col_p0 col0 sens_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
R0 sens_p sens_p.n1 12.5
C0 sens_p VSUBS 4.2f
C1 sens_n VSUBS 4.2f
C2 sens_p vdd 1.1f
C3 sens_n vdd 1.1f
C4 sens_p col_p1 0.25f
C5 sens_n col_n1 0.25f
C6 col_p0 VSUBS 2.0f
C7 col_n0 VSUBS 2.0f
C8 col_p1 VSUBS 2.1f
C9 col_n1 VSUBS 2.1f
C10 col_p2 VSUBS 2.2f
C11 col_n2 VSUBS 2.2f
C12 col_p3 VSUBS 2.3f
C13 col_n3 VSUBS 2.3f
C14 col_p0 row0 0.3f
C15 col_n0 row0 0.3f
C16 tail VSUBS 3.0f
.ends

* top-level load outside the slice
C100 sens_p 0 20f
.end
