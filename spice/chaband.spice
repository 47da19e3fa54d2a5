* chaband top level

* The resonator core comes from core.spice (schematic) or from the drawn
* core's extraction; the deck that uses this file includes one of them.

.include resonator.spice
.include quantizer.spice
.include dac.spice

.subckt chaband vdd vss inp inn vcm iref clk t0 t1 t2 t3 t4 d0 d1 d2 d3

* Bias from the constant-gm cell and iref
Xbias vdd vss iref ibop ibq vbn vcn vbp vbnd vcnd vbpd bias

* Loop filter
Xresonator vdd vss inp inn vip vin vop von vcm ibop t0 t1 t2 t3 t4 resonator

* Summer and flash quantizer
Xquantizer vdd vss ck vop von sp sn ibq q0 q1 q2 q3 qb0 qb1 qb2 qb3 quantizer

* Clock buffers, register and DAC gating
Xclocking vdd vss clk ck q0 q1 q2 q3 qb0 qb1 qb2 qb3 d0 d1 d2 d3
+ h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 clocking

* Feedback DACs
Xdac vdd vss vip vin sp sn h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 vbn vcn vbp vbnd vcnd vbpd dac

Xwires vss vop von vip vin ibop ibq vbn vcn vbp vbnd vcnd vbpd ck chaband_wires
.ends chaband

* Estimated wire loads between the blocks
* The loop nodes run about 150 um in met2 between resonator, quantizer and
* DACs (15 fF each), the bias lines about 300 um (30 fF), and the comparator
* clock about 100 um (10 fF). The blocks' own wires are in their parents.
.subckt chaband_wires vss vop von vip vin ibop ibq vbn vcn vbp vbnd vcnd vbpd ck
XCvop vop vss sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1 m=1
XCvon von vss sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1 m=1
XCvip vip vss sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1 m=1
XCvin vin vss sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1 m=1
XCibop ibop vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCibq ibq vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCvcn vcn vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCvbp vbp vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCvbnd vbnd vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCvcnd vcnd vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCvbpd vbpd vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
XCck ck vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
.ends chaband_wires
