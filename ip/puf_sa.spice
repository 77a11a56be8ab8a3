* PUF sense amplifier

.subckt puf_sa sens_p sens_n pre_n trig vdd vss

* precharge to the supply
* Every node that the previous bit drives to a rail is reset while pre_n is low, so a
* read starts from the same state whatever the last bit was. W 1 settles the sense nodes
* within 0.5 mV of each other well inside the 10 ns.
XPp sens_p pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPn sens_n pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE sens_p pre_n sens_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degeneration resets
* The losing side's source nodes are pulled far from their operating point at the trigger and
* recover through about 30 kOhm of degeneration only in 5 to 7 ns. W 2 brings each back
* within 1 mV of the supply before pre_n rises. Standard threshold, so they leak nothing
* into the load at 110 C.
XQp diode_p pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQn diode_n pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCp cross_p pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCn cross_n pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode branch switches, open while triggered
* Low threshold and W 4 keep their drop to a few mV at ss_cold. They leak only while
* triggered, when the load no longer amplifies.
XTp top_p trig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTn top_n trig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross branch replicas, always on
* Same device as the diode switches, so their on-resistance cancels in the net conductance
XSp top_xp vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn top_xn vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode degeneration, four equal segments
* Both branches have four segments, so the heads cancel in the difference that sets the net
* conductance. 0.75 um of body per segment leaves 1.2 to 1.9 uS a side over the corners.
XRdp0 top_p dp1 vss sky130_fd_pr__res_high_po w=1 l=24
XRdp1 dp1 dp2 vss sky130_fd_pr__res_high_po w=1 l=24
XRdp2 dp2 dp3 vss sky130_fd_pr__res_high_po w=1 l=24
XRdp3 dp3 diode_p vss sky130_fd_pr__res_high_po w=1 l=24
XRdn0 top_n dn1 vss sky130_fd_pr__res_high_po w=1 l=24
XRdn1 dn1 dn2 vss sky130_fd_pr__res_high_po w=1 l=24
XRdn2 dn2 dn3 vss sky130_fd_pr__res_high_po w=1 l=24
XRdn3 dn3 diode_n vss sky130_fd_pr__res_high_po w=1 l=24

* cross degeneration, four equal segments
XRxp0 top_xp xp1 vss sky130_fd_pr__res_high_po w=1 l=24.75
XRxp1 xp1 xp2 vss sky130_fd_pr__res_high_po w=1 l=24.75
XRxp2 xp2 xp3 vss sky130_fd_pr__res_high_po w=1 l=24.75
XRxp3 xp3 cross_p vss sky130_fd_pr__res_high_po w=1 l=24.75
XRxn0 top_xn xn1 vss sky130_fd_pr__res_high_po w=1 l=24.75
XRxn1 xn1 xn2 vss sky130_fd_pr__res_high_po w=1 l=24.75
XRxn2 xn2 xn3 vss sky130_fd_pr__res_high_po w=1 l=24.75
XRxn3 xn3 cross_n vss sky130_fd_pr__res_high_po w=1 l=24.75

* diode pair, four fingers a side
* W 32 L 1 a side for matching and a low Vsg at ss_cold. Each finger pair sits in a well of
* its own tied to its source, so the degeneration drop adds no body effect and the wells
* can be placed as a common centroid.
XDp0 sens_p sens_p diode_p diode_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDp1 sens_p sens_p diode_p diode_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDp2 sens_p sens_p diode_p diode_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDp3 sens_p sens_p diode_p diode_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDn0 sens_n sens_n diode_n diode_n sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDn1 sens_n sens_n diode_n diode_n sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDn2 sens_n sens_n diode_n diode_n sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDn3 sens_n sens_n diode_n diode_n sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross pair, four fingers a side
* same device as the diode, so only the resistors set the net conductance
XXp0 sens_p sens_n cross_p cross_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XXp1 sens_p sens_n cross_p cross_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XXp2 sens_p sens_n cross_p cross_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XXp3 sens_p sens_n cross_p cross_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XXn0 sens_n sens_p cross_n cross_n sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XXn1 sens_n sens_p cross_n cross_n sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XXn2 sens_n sens_p cross_n cross_n sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XXn3 sens_n sens_p cross_n cross_n sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross degeneration bypass while triggered
* Shorting the resistors lets the winning node reach the supply. Standard threshold, since a
* low-threshold bypass leaked 7% of the cross device's current at 110 C. W 4 as in the
* first cut, with which regeneration takes at most 3.4 ns on the extracted slice.
XBp cross_p trig_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBn cross_n trig_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trigger inverter
* small, it only drives the gates of the two bypass switches
XIp trig_b trig vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn trig_b trig vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NMOS latch pair
* low threshold because the sense nodes sit near 0.75 V at ss_cold
XNp sens_p sens_n foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNn sens_n sens_p foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* footer, two mirrored fingers
* W 4 in all passes well over 50 uA at ss_cold
XF0 foot trig vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1 foot trig vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
