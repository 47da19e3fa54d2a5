* DAC pulse edges for the loop fit

.include ../spice/core.spice
.include ../spice/chaband.spice
.include host_iref.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}
Xiref vhost iref host_iref

.param period=6.25n
.param first_edge=3.125n
.param drive=0.5
.csparam period={period}
.csparam first_edge={first_edge}

* Clock: 50 ps edges from 50 Ohm
Vclk clk_source 0 pulse(0 {vdd} {first_edge} 50p 50p {period/2-50p} {period})
Rclk clk_source clk 50

* Op-amp outputs from 50 Ohm, stepped at each falling edge so that the
* decisions alternate between -2 and +2
Vop vop_source 0 pulse({0.9-drive} {0.9+drive} {first_edge+period/2} 200p 200p {period-200p} {2*period})
Von von_source 0 pulse({0.9+drive} {0.9-drive} {first_edge+period/2} 200p 200p {period-200p} {2*period})
Rop vop_source vop 50
Ron von_source von 50

* Each DAC drives its own pair of 0.9 V sources, which read its current
* alone. The direct DAC leaves the summer, so its current does not move
* the decisions.
Vhzp hzp 0 0.9
Vhzn hzn 0 0.9
Vrzp rzp 0 0.9
Vrzn rzn 0 0.9
Vdirp dirp 0 0.9
Vdirn dirn 0 0.9

* Op-amp bias pin, an lvt diode in place of the op-amp's mirror
XMop ibop ibop 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

Xbias vdd 0 iref ibop ibq vbn vcn vbp vbnd vcnd vbpd bias
Xquantizer vdd 0 ck vop von sp sn ibq q0 q1 q2 q3 qb0 qb1 qb2 qb3 quantizer
Xclocking vdd 0 clk ck q0 q1 q2 q3 qb0 qb1 qb2 qb3 d0 d1 d2 d3
+ h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 clocking
Xhz vdd 0 h0 h1 h2 h3 hb0 hb1 hb2 hb3 hzp hzn vbn vcn vbp dac_hz
Xrz vdd 0 r0 r1 r2 r3 rb0 rb1 rb2 rb3 rzp rzn vbn vcn vbp dac_rz
Xdirect vdd 0 dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 dirp dirn vbnd vcnd vbpd dac_direct
Xdac_wires 0 hzp hzn dirp dirn h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 dac_wires
Xwires 0 vop von hzp hzn ibop ibq vbn vcn vbp vbnd vcnd vbpd ck chaband_wires

* Output pins drive a digital input and its wire
Cd0 d0 0 20f
Cd1 d1 0 20f
Cd2 d2 0 20f
Cd3 d3 0 20f

* The direct bias at ss_cold leaves its operating point at about 1.10 V and
* settles near 0.97 V only after some 25 periods of switching, so the run
* is 40 periods long and the bench reads the last 12.
.control
let loop_stop = 40*period + first_edge
set loop_stop = "$&loop_stop"
save v(ck) v(sp) v(sn) v(d0) v(d1) v(d2) v(d3) i(vhzp) i(vhzn) i(vrzp) i(vrzn) i(vdirp) i(vdirn)
tran 10p $loop_stop 0 20p
wrdata edges.txt v(ck) v(sp) v(sn) v(d0) v(d1) v(d2) v(d3) i(vhzp) i(vhzn) i(vrzp) i(vrzn) i(vdirp) i(vdirn)
let loop_period_ns = period*1e9
print loop_period_ns
echo "loop_edges_done = 1"
.endc
