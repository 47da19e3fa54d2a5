* quantizer

* Every resistor is res_high_po_0p35, about 995 Ohm per um plus 963 Ohm of heads at tt, so
* the summer, the threshold steps and the DAC levels all scale with the same poly.
.subckt quantizer vdd vss ck vop von sp sn ibq q0 q1 q2 q3 qb0 qb1 qb2 qb3

* summer, gain 0.5 from vop - von to sp - sn
* 3.3 kOhm units give 1.65 kOhm at each summing node, so the pole with the
* comparator, direct-DAC and wire load stays above 320 MHz
XRs1p vop sp vss sky130_fd_pr__res_high_po_0p35 L=2.35 mult=1 m=1 $ 3.3 kOhm
XRs1n von sn vss sky130_fd_pr__res_high_po_0p35 L=2.35 mult=1 m=1 $ 3.3 kOhm
* Rs2 is two units in series so that its ratio to Rs1 holds with the head resistance
XRs2a sp smid vss sky130_fd_pr__res_high_po_0p35 L=2.35 mult=1 m=1
XRs2b smid sn vss sky130_fd_pr__res_high_po_0p35 L=2.35 mult=1 m=1

* threshold ladder, 20 uA from ibq down to vss, centred on 0.9 V
* Each step is half a quantizer level. python3 -m chaband.solve sets the step and bottom
* lengths from the coefficient solve, so the level scales with the same poly as the DACs.
XRt3 ibq ref2 vss sky130_fd_pr__res_high_po_0p35 L=4.507 mult=1 m=1
XRt2 ref2 ref1 vss sky130_fd_pr__res_high_po_0p35 L=4.507 mult=1 m=1
XRt1 ref1 ref0 vss sky130_fd_pr__res_high_po_0p35 L=4.507 mult=1 m=1
* the bottom resistor puts the middle of the ladder at the 0.9 V common mode of the summer
XRt0 ref0 vss vss sky130_fd_pr__res_high_po_0p35 L=35.90 mult=1 m=1

* ladder decoupling, about 1 pF each
* The top of the ladder sees about 53 kOhm, so the hold switches of two comparators would otherwise
* leave a ripple of a few mV on it at the next sampling edge.
XCt3 ibq vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCt2 ref2 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCt1 ref1 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCt0 ref0 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* comparator k trips at sp - sn = ref(k) - ref(3-k)
Xcmp0 vdd vss ck sp sn ref0 ibq q0 qb0 comparator
Xcmp1 vdd vss ck sp sn ref1 ref2 q1 qb1 comparator
Xcmp2 vdd vss ck sp sn ref2 ref1 q2 qb2 comparator
Xcmp3 vdd vss ck sp sn ibq ref0 q3 qb3 comparator

Xwires vss ck sp sn q0 q1 q2 q3 qb0 qb1 qb2 qb3 quantizer_wires
.ends quantizer

* Estimated wire loads of the quantizer, dropped once the block is drawn
.subckt quantizer_wires vss ck sp sn q0 q1 q2 q3 qb0 qb1 qb2 qb3
* ck runs over the four comparators, about 300 um of metal 1 and 2, 30 fF
XCck ck vss sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
* sp and sn each reach four input gates and the direct DAC, about 150 um, 15 fF
XCsp sp vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1
XCsn sn vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1
* each latch output runs about 100 um to the clocking cell, 10 fF
XCq0 q0 vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCq1 q1 vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCq2 q2 vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCq3 q3 vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCqb0 qb0 vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCqb1 qb1 vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCqb2 qb2 vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCqb3 qb3 vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
.ends quantizer_wires
