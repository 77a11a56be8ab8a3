* PUF array rows 4 to 11

.include puf_cell.spice

.subckt puf_rows col_p0 col_n0 col_p1 col_n1 col_p2 col_n2 col_p3 col_n3 ref_p ref_n tail row4 row5 row6 row7 row8 row9 row10 row11 vss

xr4c0 col_p0 col_n0 ref_p ref_n tail row4 vss r4c0_drain_p r4c0_drain_n puf_cell
xr4c1 col_p1 col_n1 ref_p ref_n tail row4 vss r4c1_drain_p r4c1_drain_n puf_cell
xr4c2 col_p2 col_n2 ref_p ref_n tail row4 vss r4c2_drain_p r4c2_drain_n puf_cell
xr4c3 col_p3 col_n3 ref_p ref_n tail row4 vss r4c3_drain_p r4c3_drain_n puf_cell
xr5c0 col_p0 col_n0 ref_p ref_n tail row5 vss r5c0_drain_p r5c0_drain_n puf_cell
xr5c1 col_p1 col_n1 ref_p ref_n tail row5 vss r5c1_drain_p r5c1_drain_n puf_cell
xr5c2 col_p2 col_n2 ref_p ref_n tail row5 vss r5c2_drain_p r5c2_drain_n puf_cell
xr5c3 col_p3 col_n3 ref_p ref_n tail row5 vss r5c3_drain_p r5c3_drain_n puf_cell
xr6c0 col_p0 col_n0 ref_p ref_n tail row6 vss r6c0_drain_p r6c0_drain_n puf_cell
xr6c1 col_p1 col_n1 ref_p ref_n tail row6 vss r6c1_drain_p r6c1_drain_n puf_cell
xr6c2 col_p2 col_n2 ref_p ref_n tail row6 vss r6c2_drain_p r6c2_drain_n puf_cell
xr6c3 col_p3 col_n3 ref_p ref_n tail row6 vss r6c3_drain_p r6c3_drain_n puf_cell
xr7c0 col_p0 col_n0 ref_p ref_n tail row7 vss r7c0_drain_p r7c0_drain_n puf_cell
xr7c1 col_p1 col_n1 ref_p ref_n tail row7 vss r7c1_drain_p r7c1_drain_n puf_cell
xr7c2 col_p2 col_n2 ref_p ref_n tail row7 vss r7c2_drain_p r7c2_drain_n puf_cell
xr7c3 col_p3 col_n3 ref_p ref_n tail row7 vss r7c3_drain_p r7c3_drain_n puf_cell
xr8c0 col_p0 col_n0 ref_p ref_n tail row8 vss r8c0_drain_p r8c0_drain_n puf_cell
xr8c1 col_p1 col_n1 ref_p ref_n tail row8 vss r8c1_drain_p r8c1_drain_n puf_cell
xr8c2 col_p2 col_n2 ref_p ref_n tail row8 vss r8c2_drain_p r8c2_drain_n puf_cell
xr8c3 col_p3 col_n3 ref_p ref_n tail row8 vss r8c3_drain_p r8c3_drain_n puf_cell
xr9c0 col_p0 col_n0 ref_p ref_n tail row9 vss r9c0_drain_p r9c0_drain_n puf_cell
xr9c1 col_p1 col_n1 ref_p ref_n tail row9 vss r9c1_drain_p r9c1_drain_n puf_cell
xr9c2 col_p2 col_n2 ref_p ref_n tail row9 vss r9c2_drain_p r9c2_drain_n puf_cell
xr9c3 col_p3 col_n3 ref_p ref_n tail row9 vss r9c3_drain_p r9c3_drain_n puf_cell
xr10c0 col_p0 col_n0 ref_p ref_n tail row10 vss r10c0_drain_p r10c0_drain_n puf_cell
xr10c1 col_p1 col_n1 ref_p ref_n tail row10 vss r10c1_drain_p r10c1_drain_n puf_cell
xr10c2 col_p2 col_n2 ref_p ref_n tail row10 vss r10c2_drain_p r10c2_drain_n puf_cell
xr10c3 col_p3 col_n3 ref_p ref_n tail row10 vss r10c3_drain_p r10c3_drain_n puf_cell
xr11c0 col_p0 col_n0 ref_p ref_n tail row11 vss r11c0_drain_p r11c0_drain_n puf_cell
xr11c1 col_p1 col_n1 ref_p ref_n tail row11 vss r11c1_drain_p r11c1_drain_n puf_cell
xr11c2 col_p2 col_n2 ref_p ref_n tail row11 vss r11c2_drain_p r11c2_drain_n puf_cell
xr11c3 col_p3 col_n3 ref_p ref_n tail row11 vss r11c3_drain_p r11c3_drain_n puf_cell
.ends
