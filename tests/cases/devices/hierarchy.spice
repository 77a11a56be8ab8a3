* Two-level stand-in: a pair cell inside a row block, and a flat bias cell
.subckt pair_cell col_p col_n ref_p ref_n tail row vss drain_p drain_n
XMp drain_p ref_p tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMn drain_n ref_n tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XSp col_p row drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XSn col_n row drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends

.subckt rows col_p col_n ref_p ref_n tail row4 row5 vss
xr4 col_p col_n ref_p ref_n tail row4 vss r4_drain_p r4_drain_n pair_cell
xr5 col_p col_n ref_p ref_n tail row5 vss r5_drain_p r5_drain_n pair_cell
.ends

* The extraction swaps drain and source of the sink's second finger
.subckt sink gate tail vdd vss
X0 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
X1 tail gate vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=4
X2 vss gate tail vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends
