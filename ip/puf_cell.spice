* PUF bit cell

.subckt puf_cell col_p col_n ref_p ref_n tail row vss drain_p drain_n
* The pair's drains are ports so that a bench can probe them by the same name
* in the schematic and in the extracted slice.

* input pair
* L 0.5 keeps the offset spread well above 16 mV with flicker noise under 1 mV
XMp drain_p ref_p tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn drain_n ref_n tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* row switches
* Low threshold because a standard switch passes at most vdd minus its threshold,
* which pushes the pair into triode at ff_hot on a 1.62 V supply. W 1 with the W 2
* column switch keeps the drop under 0.1 V at ss_cold with low-value passives.
XSp col_p row drain_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSn col_n row drain_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
