* PUF sensing core

.subckt puf_core ref_p ref_n tail
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ col0 col1 col2 col3 pre_n trig capture dout vdd vss

xslice sens_p sens_n col_p0 col_n0 col_p1 col_n1 col_p2 col_n2 col_p3 col_n3
+ ref_p ref_n tail row0 row1 row2 row3 col0 col1 col2 col3 pre_n trig vdd vss puf_slice

xrows col_p0 col_n0 col_p1 col_n1 col_p2 col_n2 col_p3 col_n3 ref_p ref_n tail
+ row4 row5 row6 row7 row8 row9 row10 row11 vss puf_rows

xlatch sens_p sens_n capture dout vdd vss puf_latch

* estimated wire loads
* About 0.1 fF per um of metal 1 or 2 with fringe. Rows 4 to 11 abut the slice, so their column,
* reference, tail and row lines come from the two extractions, and only the routes from the bias
* generator, the row drivers and the latch are here.
* sense nodes from the slice to the output latch, 10 um
cw_sp sens_p vss 1f
cw_sn sens_n vss 1f

* reference and tail trunks from the bias generator, 36 um
cw_refp ref_p vss 3.6f
cw_refn ref_n vss 3.6f
cw_tail tail vss 3.6f

* row select feeds 4 to 11 from the row drivers to the array's edge, 20 um
cw_r4 row4 vss 2f
cw_r5 row5 vss 2f
cw_r6 row6 vss 2f
cw_r7 row7 vss 2f
cw_r8 row8 vss 2f
cw_r9 row9 vss 2f
cw_r10 row10 vss 2f
cw_r11 row11 vss 2f

* output latch and its lines, 30 to 40 um
cw_cap capture vss 4f
cw_dout dout vss 5f
.ends
