* PUF drawn core slice

.include puf_sa.spice
.include puf_colsw.spice
.include puf_cell.spice

.subckt puf_slice sens_p sens_n col_p0 col_n0 col_p1 col_n1 col_p2 col_n2 col_p3 col_n3 ref_p ref_n tail row0 row1 row2 row3 col0 col1 col2 col3 pre_n trig vdd vss

* sense amplifier
xsa sens_p sens_n pre_n trig vdd vss puf_sa

* column switches
xcs0 col_p0 col_n0 sens_p sens_n col0 vss puf_colsw
xcs1 col_p1 col_n1 sens_p sens_n col1 vss puf_colsw
xcs2 col_p2 col_n2 sens_p sens_n col2 vss puf_colsw
xcs3 col_p3 col_n3 sens_p sens_n col3 vss puf_colsw

* rows 0 to 3
xr0c0 col_p0 col_n0 ref_p ref_n tail row0 vss r0c0_drain_p r0c0_drain_n puf_cell
xr0c1 col_p1 col_n1 ref_p ref_n tail row0 vss r0c1_drain_p r0c1_drain_n puf_cell
xr0c2 col_p2 col_n2 ref_p ref_n tail row0 vss r0c2_drain_p r0c2_drain_n puf_cell
xr0c3 col_p3 col_n3 ref_p ref_n tail row0 vss r0c3_drain_p r0c3_drain_n puf_cell
xr1c0 col_p0 col_n0 ref_p ref_n tail row1 vss r1c0_drain_p r1c0_drain_n puf_cell
xr1c1 col_p1 col_n1 ref_p ref_n tail row1 vss r1c1_drain_p r1c1_drain_n puf_cell
xr1c2 col_p2 col_n2 ref_p ref_n tail row1 vss r1c2_drain_p r1c2_drain_n puf_cell
xr1c3 col_p3 col_n3 ref_p ref_n tail row1 vss r1c3_drain_p r1c3_drain_n puf_cell
xr2c0 col_p0 col_n0 ref_p ref_n tail row2 vss r2c0_drain_p r2c0_drain_n puf_cell
xr2c1 col_p1 col_n1 ref_p ref_n tail row2 vss r2c1_drain_p r2c1_drain_n puf_cell
xr2c2 col_p2 col_n2 ref_p ref_n tail row2 vss r2c2_drain_p r2c2_drain_n puf_cell
xr2c3 col_p3 col_n3 ref_p ref_n tail row2 vss r2c3_drain_p r2c3_drain_n puf_cell
xr3c0 col_p0 col_n0 ref_p ref_n tail row3 vss r3c0_drain_p r3c0_drain_n puf_cell
xr3c1 col_p1 col_n1 ref_p ref_n tail row3 vss r3c1_drain_p r3c1_drain_n puf_cell
xr3c2 col_p2 col_n2 ref_p ref_n tail row3 vss r3c2_drain_p r3c2_drain_n puf_cell
xr3c3 col_p3 col_n3 ref_p ref_n tail row3 vss r3c3_drain_p r3c3_drain_n puf_cell
.ends
