* Feedback DACs

* The three DACs are multiples of dac_cell. The m on each X line also multiplies the
* unit's devices, so its copies share one mismatch draw and the model overstates the
* unit mismatch by the square root of m.
.subckt dac vdd vss vip vin sp sn h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 vbn vcn vbp vbnd vcnd vbpd
Xhz vdd vss h0 h1 h2 h3 hb0 hb1 hb2 hb3 vip vin vbn vcn vbp dac_hz
Xrz vdd vss r0 r1 r2 r3 rb0 rb1 rb2 rb3 vip vin vbn vcn vbp dac_rz
Xdirect vdd vss dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 sp sn vbnd vcnd vbpd dac_direct

* Wire loads
Xwires vss vip vin sp sn h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 dac_wires
.ends dac

* The cell counts below come from python3 -m chaband.solve, which fits the
* resonator at every corner and solves the three coefficients for the worst.
* Main cells carry 3.33 uA and direct cells 1.67 uA, both mirrored from iref.

* HZ DAC, sinks from vip while c is high
.subckt dac_hz vdd vss c0 c1 c2 c3 cb0 cb1 cb2 cb3 vip vin vbn vcn vbp
X0 vdd vss c0 cb0 vip vin vbn vcn vbp dac_cell m=3
X1 vdd vss c1 cb1 vip vin vbn vcn vbp dac_cell m=3
X2 vdd vss c2 cb2 vip vin vbn vcn vbp dac_cell m=3
X3 vdd vss c3 cb3 vip vin vbn vcn vbp dac_cell m=3
.ends dac_hz

* RZ DAC, sinks from vin while c is high
.subckt dac_rz vdd vss c0 c1 c2 c3 cb0 cb1 cb2 cb3 vip vin vbn vcn vbp
X0 vdd vss c0 cb0 vin vip vbn vcn vbp dac_cell m=18
X1 vdd vss c1 cb1 vin vip vbn vcn vbp dac_cell m=18
X2 vdd vss c2 cb2 vin vip vbn vcn vbp dac_cell m=18
X3 vdd vss c3 cb3 vin vip vbn vcn vbp dac_cell m=18
.ends dac_rz

* Direct DAC, sinks from sn while c is high
* Its cells run at half current on their own bias (0.22 V on the source resistor) so
* that the sinks and returns stay saturated over the 0.65 to 1.15 V of the summer nodes.
.subckt dac_direct vdd vss c0 c1 c2 c3 cb0 cb1 cb2 cb3 sp sn vbn vcn vbp
X0 vdd vss c0 cb0 sn sp vbn vcn vbp dac_cell m=5
X1 vdd vss c1 cb1 sn sp vbn vcn vbp dac_cell m=5
X2 vdd vss c2 cb2 sn sp vbn vcn vbp dac_cell m=5
X3 vdd vss c3 cb3 sn sp vbn vcn vbp dac_cell m=5
.ends dac_direct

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
