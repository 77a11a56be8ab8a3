* PUF column switch

.subckt puf_colsw col_p col_n sens_p sens_n sel vss
* W 2 with the W 1 row switch keeps the drop under 0.1 V at ss_cold, low threshold
* for the same headroom reason as the row switches
XSp col_p sel sens_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSn col_n sel sens_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
