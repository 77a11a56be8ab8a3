* PUF bias generator, mirror half: loop driver, mirrors, reference and forcing resistors, DAC

.subckt puf_bias_mirrors out vr ref_p ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 pd pd_b vdd vss

* loop driver
* Low threshold fits the OTA output range at ss_cold. W 32 keeps the OTA output low enough for
* the feedback input at fs, 1.62 V, 110 C, and its gm holds the loop gain over 40 dB there,
* where W 8 gave 35.5 dB with the longer inputs.
XMdrv gate_p out vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* PMOS mirror, W 4 L 2 per 1 uA
* Every copy has the same L so that the ratios hold over the corners. The master runs at
* twice the reference current to keep the gate_p pole well above the loop crossing.
XMmaster gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMref vr gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMtail_ref gate_t gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcm_feed cm gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=2 ad=15.66 as=15.66 pd=108.58 ps=108.58

* reference resistor, 50 units of 2 kOhm
XRref0 vr ref1 vss sky130_fd_pr__res_high_po w=1 l=5
XRref1 ref1 ref2 vss sky130_fd_pr__res_high_po w=1 l=5
XRref2 ref2 ref3 vss sky130_fd_pr__res_high_po w=1 l=5
XRref3 ref3 ref4 vss sky130_fd_pr__res_high_po w=1 l=5
XRref4 ref4 ref5 vss sky130_fd_pr__res_high_po w=1 l=5
XRref5 ref5 ref6 vss sky130_fd_pr__res_high_po w=1 l=5
XRref6 ref6 ref7 vss sky130_fd_pr__res_high_po w=1 l=5
XRref7 ref7 ref8 vss sky130_fd_pr__res_high_po w=1 l=5
XRref8 ref8 ref9 vss sky130_fd_pr__res_high_po w=1 l=5
XRref9 ref9 ref10 vss sky130_fd_pr__res_high_po w=1 l=5
XRref10 ref10 ref11 vss sky130_fd_pr__res_high_po w=1 l=5
XRref11 ref11 ref12 vss sky130_fd_pr__res_high_po w=1 l=5
XRref12 ref12 ref13 vss sky130_fd_pr__res_high_po w=1 l=5
XRref13 ref13 ref14 vss sky130_fd_pr__res_high_po w=1 l=5
XRref14 ref14 ref15 vss sky130_fd_pr__res_high_po w=1 l=5
XRref15 ref15 ref16 vss sky130_fd_pr__res_high_po w=1 l=5
XRref16 ref16 ref17 vss sky130_fd_pr__res_high_po w=1 l=5
XRref17 ref17 ref18 vss sky130_fd_pr__res_high_po w=1 l=5
XRref18 ref18 ref19 vss sky130_fd_pr__res_high_po w=1 l=5
XRref19 ref19 ref20 vss sky130_fd_pr__res_high_po w=1 l=5
XRref20 ref20 ref21 vss sky130_fd_pr__res_high_po w=1 l=5
XRref21 ref21 ref22 vss sky130_fd_pr__res_high_po w=1 l=5
XRref22 ref22 ref23 vss sky130_fd_pr__res_high_po w=1 l=5
XRref23 ref23 ref24 vss sky130_fd_pr__res_high_po w=1 l=5
XRref24 ref24 ref25 vss sky130_fd_pr__res_high_po w=1 l=5
XRref25 ref25 ref26 vss sky130_fd_pr__res_high_po w=1 l=5
XRref26 ref26 ref27 vss sky130_fd_pr__res_high_po w=1 l=5
XRref27 ref27 ref28 vss sky130_fd_pr__res_high_po w=1 l=5
XRref28 ref28 ref29 vss sky130_fd_pr__res_high_po w=1 l=5
XRref29 ref29 ref30 vss sky130_fd_pr__res_high_po w=1 l=5
XRref30 ref30 ref31 vss sky130_fd_pr__res_high_po w=1 l=5
XRref31 ref31 ref32 vss sky130_fd_pr__res_high_po w=1 l=5
XRref32 ref32 ref33 vss sky130_fd_pr__res_high_po w=1 l=5
XRref33 ref33 ref34 vss sky130_fd_pr__res_high_po w=1 l=5
XRref34 ref34 ref35 vss sky130_fd_pr__res_high_po w=1 l=5
XRref35 ref35 ref36 vss sky130_fd_pr__res_high_po w=1 l=5
XRref36 ref36 ref37 vss sky130_fd_pr__res_high_po w=1 l=5
XRref37 ref37 ref38 vss sky130_fd_pr__res_high_po w=1 l=5
XRref38 ref38 ref39 vss sky130_fd_pr__res_high_po w=1 l=5
XRref39 ref39 ref40 vss sky130_fd_pr__res_high_po w=1 l=5
XRref40 ref40 ref41 vss sky130_fd_pr__res_high_po w=1 l=5
XRref41 ref41 ref42 vss sky130_fd_pr__res_high_po w=1 l=5
XRref42 ref42 ref43 vss sky130_fd_pr__res_high_po w=1 l=5
XRref43 ref43 ref44 vss sky130_fd_pr__res_high_po w=1 l=5
XRref44 ref44 ref45 vss sky130_fd_pr__res_high_po w=1 l=5
XRref45 ref45 ref46 vss sky130_fd_pr__res_high_po w=1 l=5
XRref46 ref46 ref47 vss sky130_fd_pr__res_high_po w=1 l=5
XRref47 ref47 ref48 vss sky130_fd_pr__res_high_po w=1 l=5
XRref48 ref48 ref49 vss sky130_fd_pr__res_high_po w=1 l=5
XRref49 ref49 vss vss sky130_fd_pr__res_high_po w=1 l=5

* tail and DAC mirror, 4 uA into eight units of 0.5 uA
* W 1 L 4 devices keep Vdsat near 0.1 V, well under the tail's 0.28 V. Each diode and
* DAC unit is four of them, two in parallel twice in series, which about halves its mismatch
* and keeps the tail sink's own device, so the ratio holds over the corners. The units
* are repeated so that each draws its own mismatch.
XMdiode0a gate_t gate_t diode0_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode0b gate_t gate_t diode0_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode0c diode0_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode0d diode0_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode1a gate_t gate_t diode1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode1b gate_t gate_t diode1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode1c diode1_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode1d diode1_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode2a gate_t gate_t diode2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode2b gate_t gate_t diode2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode2c diode2_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode2d diode2_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode3a gate_t gate_t diode3_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode3b gate_t gate_t diode3_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode3c diode3_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode3d diode3_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode4a gate_t gate_t diode4_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode4b gate_t gate_t diode4_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode4c diode4_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode4d diode4_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode5a gate_t gate_t diode5_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode5b gate_t gate_t diode5_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode5c diode5_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode5d diode5_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode6a gate_t gate_t diode6_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode6b gate_t gate_t diode6_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode6c diode6_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode6d diode6_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode7a gate_t gate_t diode7_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode7b gate_t gate_t diode7_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode7c diode7_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode7d diode7_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail sink, 20 uA
* Single devices keep the gate and overlap capacitance on gate_t small, so the tail settles
* within the first read after a row is selected. A stacked unit carries about 8% less than
* one device at every corner, so 37 devices stand for 40 units.
XMts tail gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=37 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down of the mirrors
* Shunts hold the PMOS gates at the supply and the NMOS gates at ground, and hold the
* common mode, and through the forcing resistors ref_p and ref_n, at ground, and the
* tail, whose pairs are then off, too, so that no node of the array floats. They are
* minimum size for the same reason as the OTA's. With pd low they moved the preselect,
* bias_loop and headroom figures at tt by under 0.01 mV and 0.01 dB.
XSgate_p_off gate_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSgate_t_off gate_t pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XScm_off cm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XStail_off tail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* common-mode replica
* Fed with 13.5 uA, of which the DAC always takes 3.5 uA. The replica is built of the pair's device
* at the pair's current, so its Vgs follows the pair's over process and temperature, and its
* source sits on 14 units of the reference resistor, which holds the tail sink's Vds at
* 2.5 x 14 / 50 x vref = 0.28 V at every corner, because the replica runs at 2.5 times the
* reference current. 0.26 V left the tail sink 197 mV late in amplify at fs, 1.62 V, 110 C.
* Four pair devices, two in parallel twice in series, halve the single device's 17 mV spread
* under mismatch. The stack's lower half runs near the pair's own Vds, so its Vgs tracks the
* pair's within 1 to 9 mV over the corners, against 8 to 20 mV for one diode.
XMcm_a cm cm cm_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcm_b cm cm cm_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcm_c cm_mid cm cm_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcm_d cm_mid cm cm_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRcm0 cm_source cms1 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm1 cms1 cms2 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm2 cms2 cms3 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm3 cms3 cms4 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm4 cms4 cms5 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm5 cms5 cms6 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm6 cms6 cms7 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm7 cms7 cms8 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm8 cms8 cms9 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm9 cms9 cms10 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm10 cms10 cms11 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm11 cms11 cms12 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm12 cms12 cms13 vss sky130_fd_pr__res_high_po w=1 l=5
XRcm13 cms13 vss vss sky130_fd_pr__res_high_po w=1 l=5

* forcing resistors, four units each, two in parallel twice in series
* The value and head share of one R_ref unit are kept, and the area halves the mismatch.
XRp0 cm force_p0 vss sky130_fd_pr__res_high_po w=1 l=5
XRp1 cm force_p0 vss sky130_fd_pr__res_high_po w=1 l=5
XRp2 force_p0 ref_p vss sky130_fd_pr__res_high_po w=1 l=5
XRp3 force_p0 ref_p vss sky130_fd_pr__res_high_po w=1 l=5
XRn0 cm force_n0 vss sky130_fd_pr__res_high_po w=1 l=5
XRn1 cm force_n0 vss sky130_fd_pr__res_high_po w=1 l=5
XRn2 force_n0 ref_n vss sky130_fd_pr__res_high_po w=1 l=5
XRn3 force_n0 ref_n vss sky130_fd_pr__res_high_po w=1 l=5

* DAC sinks, weights 1, 2 and 4
XMunit0a sink0 gate_t unit0_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit0b sink0 gate_t unit0_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit0c unit0_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit0d unit0_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit1a sink1 gate_t unit1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit1b sink1 gate_t unit1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit1c unit1_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit1d unit1_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit2a sink1 gate_t unit2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit2b sink1 gate_t unit2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit2c unit2_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit2d unit2_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit3a sink2 gate_t unit3_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit3b sink2 gate_t unit3_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit3c unit3_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit3d unit3_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit4a sink2 gate_t unit4_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit4b sink2 gate_t unit4_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit4c unit4_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit4d unit4_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit5a sink2 gate_t unit5_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit5b sink2 gate_t unit5_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit5c unit5_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit5d unit5_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit6a sink2 gate_t unit6_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit6b sink2 gate_t unit6_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit6c unit6_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunit6d unit6_mid gate_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code inverters
* minimum size, each drives one switch gate
XIp_mag0 mag0_b psel_mag0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn_mag0 mag0_b psel_mag0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp_mag1 mag1_b psel_mag1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn_mag1 mag1_b psel_mag1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp_mag2 mag2_b psel_mag2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn_mag2 mag2_b psel_mag2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp_sign sign_b psel_sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn_sign sign_b psel_sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering, set bits through the forcing resistors and the rest straight from cm
* The switches run as cascodes on the sinks, so their drop does not matter.
XSdirect0 cm mag0_b sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSforce0 steer psel_mag0 sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSdirect1 cm mag1_b sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSforce1 steer psel_mag1 sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSdirect2 cm mag2_b sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSforce2 steer psel_mag2 sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sign, current through R_n raises ref_p - ref_n
XSneg ref_n psel_sign steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSpos ref_p sign_b steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
