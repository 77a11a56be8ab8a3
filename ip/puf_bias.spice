* PUF bias generator
* The OTA half and the mirror half are drawn cells, defined in their own files.

.subckt puf_bias vref ref_p ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 pd vdd vss

xota vref vr out pd pd_b vdd vss puf_bias_ota
xmirrors out vr ref_p ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 pd pd_b vdd vss puf_bias_mirrors

* estimated wire loads
* About 0.1 fF per um of metal 1 or 2 with fringe, for the 30 um routes between the two halves,
* which are drawn side by side.
cw_out out vss 3f
cw_vr vr vss 3f
cw_pd_b pd_b vss 3f
.ends
