* PUF block, 48 cells

.subckt puf_block vdd vss vref
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ col0 col1 col2 col3 pre_n trig capture psel_sign psel_mag0 psel_mag1 psel_mag2 pd dout

xbias vref ref_p ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 pd vdd vss puf_bias

xcore ref_p ref_n tail
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ col0 col1 col2 col3 pre_n trig capture dout vdd vss puf_core
.ends
