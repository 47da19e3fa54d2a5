* Feedback DACs

* The three DACs are multiples of dac_cell. The m on each X line also multiplies the
* unit's devices, so its copies share one mismatch draw and the model overstates the
* unit mismatch by the square root of m.
.subckt dac vdd vss vip vin sp sn h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 vbn vcn vbp vbnd vcnd vbpd

* HZ DAC, 33.3 uA units, sink from vip while h is high
Xhz0 vdd vss h0 hb0 vip vin vbn vcn vbp dac_cell m=10
Xhz1 vdd vss h1 hb1 vip vin vbn vcn vbp dac_cell m=10
Xhz2 vdd vss h2 hb2 vip vin vbn vcn vbp dac_cell m=10
Xhz3 vdd vss h3 hb3 vip vin vbn vcn vbp dac_cell m=10

* RZ DAC, 80 uA units, sink from vin while r is high
Xrz0 vdd vss r0 rb0 vin vip vbn vcn vbp dac_cell m=24
Xrz1 vdd vss r1 rb1 vin vip vbn vcn vbp dac_cell m=24
Xrz2 vdd vss r2 rb2 vin vip vbn vcn vbp dac_cell m=24
Xrz3 vdd vss r3 rb3 vin vip vbn vcn vbp dac_cell m=24

* Direct DAC, 20 uA units, sink from sn while dd is high
* Its cells run at half current on their own bias (0.22 V on the source resistor) so
* that the sinks and returns stay saturated over the 0.65 to 1.15 V of the summer nodes.
Xdd0 vdd vss dd0 ddb0 sn sp vbnd vcnd vbpd dac_cell m=12
Xdd1 vdd vss dd1 ddb1 sn sp vbnd vcnd vbpd dac_cell m=12
Xdd2 vdd vss dd2 ddb2 sn sp vbnd vcnd vbpd dac_cell m=12
Xdd3 vdd vss dd3 ddb3 sn sp vbnd vcnd vbpd dac_cell m=12

* Wire loads
Xwires vss vip vin sp sn h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 dac_wires
.ends dac

* Estimated wire loads of the DAC array (about 360 um square)
.subckt dac_wires vss vip vin sp sn h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3

* Outputs, 500 um of met2 across the HZ and RZ rows (50 fF), 250 um to the direct row (25 fF)
XCvip vip vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCvin vin vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCsp sp vss sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1
XCsn sn vss sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1

* Controls, 200 um of met1 from the clocking cell to each unit (20 fF)
XCh0 h0 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCh1 h1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCh2 h2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCh3 h3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XChb0 hb0 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XChb1 hb1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XChb2 hb2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XChb3 hb3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCr0 r0 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCr1 r1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCr2 r2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCr3 r3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCrb0 rb0 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCrb1 rb1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCrb2 rb2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCrb3 rb3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCdd0 dd0 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCdd1 dd1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCdd2 dd2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCdd3 dd3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCddb0 ddb0 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCddb1 ddb1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCddb2 ddb2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCddb3 ddb3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends dac_wires
