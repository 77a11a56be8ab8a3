* PUF bias generator, OTA half

* The reference loop is split at the OTA output, between two drawn cells, so that its gain
* can be measured with a break there.
.subckt puf_bias_ota vref vr out pd pd_b vdd vss

* power-down inverter, minimum size, since it drives only the gates of the switches
* and carries pd_b to the mirror half
XIp_pd pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn_pd pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* resistor bias
* low-threshold diode keeps the bias near 0.7 uA at ss_cold, about 1 MOhm in 10 pieces
XMbias bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRbias0 bias bias1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRbias1 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRbias2 bias2 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRbias3 bias3 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRbias4 bias4 bias5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRbias5 bias5 bias6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRbias6 bias6 bias7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRbias7 bias7 bias8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRbias8 bias8 bias9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRbias9 bias9 bias_foot vss sky130_fd_pr__res_high_po w=0.35 l=100

* power-down of the OTA
* The foot switch opens the bias chain, whose 1 MOhm leaves it 2 mV of the 1.8 V at W 1.
* The shunts then hold the tail's gate at the supply and the driver's gate at ground. They
* carry no current in either state, so they are minimum size, which keeps their leakage and
* their load on these nodes least. The driver's gate shunt empties the 3.25 pF
* compensation capacitor in a few nanoseconds.
XSfoot bias_foot pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbias_off bias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSout_off out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OTA tail
XMtail source bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* The inputs sit at 0.4 V, so only a low-threshold PMOS pair leaves headroom for the tail.
* W 2 L 4 keeps the area, and so the offset, of W 4 L 2, and raises the source by about 60 mV,
* so that both inputs keep 50 mV over Vdsat at fs, 110 C, where W 4 L 2 left them in triode.
XMin_ref mirror vref source source sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin_fb out vr source source sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load mirror
* low threshold keeps the reference side of the pair out of triode at ff_hot
XMload_d mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_o out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation, four MiM units of 0.81 pF
* 3.25 pF puts the loop's crossing near 3 MHz with over 70 deg of margin. It goes to vss,
* the rail of the loop driver XMdrv, so that a supply step leaves the driver's gate (out)
* where it is.
XCcomp0 out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCcomp1 out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCcomp2 out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCcomp3 out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
