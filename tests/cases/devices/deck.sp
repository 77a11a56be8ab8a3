* devices stand-in deck
Vdd vdd 0 1.8
xrows col_p col_n ref_p ref_n tail high low 0 rows
xsink gate tail vdd 0 sink
Xb_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
.end
