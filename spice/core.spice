* chaband resonator core

* Op-amp, RC network, tuning banks and wire loads
.subckt core vdd vss vip vin vop von vcm ibias t0 t1 t2 t3 t4
xopamp vdd vss vip vin vop von vcm ibias opamp
xnetwork vdd vss vip vin vop von mp mn t0 t1 t2 t3 t4 core_network
xwires vss vip vin vop von mp mn core_wires
.ends core

* RC network of both halves
* R1 = R, C1 = C (negative feedback), R2 = R/2 in series with C2 = 2C (positive
* feedback), Cq across R2-C2. R and C come from a solve of the whole resonator,
* so C sits well below 1/(2 pi R f0).
.subckt core_network vdd vss vip vin vop von mp mn t0 t1 t2 t3 t4

* R1, one 4 kOhm unit per side
xr1p vip von vss sky130_fd_pr__res_high_po_0p35 l=3.05 $ 4 kOhm, equal to Rin
xr1n vin vop vss sky130_fd_pr__res_high_po_0p35 l=3.05

* Tuning banks on C1 and C2 of both halves, one shared decoder
xbanks vip vin vop von mp mn t0 t1 t2 t3 t4 vdd vss cap_bank $ 0 to 0.56 pF on C1, twice on C2

* C1, fixed part
xc1p vip von sky130_fd_pr__cap_mim_m3_1 w=16.865 l=16.865 m=1 $ 0.58 pF, puts ss_cold at code 2 and ff_hot at code 29
xc1n vin vop sky130_fd_pr__cap_mim_m3_1 w=16.865 l=16.865 m=1

* R2, two R1 units in parallel
xr2pa mp vop vss sky130_fd_pr__res_high_po_0p35 l=3.05
xr2pb mp vop vss sky130_fd_pr__res_high_po_0p35 l=3.05
xr2na mn von vss sky130_fd_pr__res_high_po_0p35 l=3.05
xr2nb mn von vss sky130_fd_pr__res_high_po_0p35 l=3.05

* C2, two C1 cells, bank switches on the virtual-ground side
xc2pa vip mp sky130_fd_pr__cap_mim_m3_1 w=16.865 l=16.865 m=1
xc2pb vip mp sky130_fd_pr__cap_mim_m3_1 w=16.865 l=16.865 m=1
xc2na vin mn sky130_fd_pr__cap_mim_m3_1 w=16.865 l=16.865 m=1
xc2nb vin mn sky130_fd_pr__cap_mim_m3_1 w=16.865 l=16.865 m=1

* Cq, three cells of the op-amp Miller cap cell (CC is 22 cells), so GBW
* tracks 1/(Rin Cq) and the Q correction holds over process. Cq feeds back
* positively and lowers the loop gain above the resonance, so more of it
* leaves code 0 at ss_cold without an op-amp crossing above the resonance.
xcqp vip vop sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=3
xcqn vin von sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=3
.ends core_network

* Estimated wire loads
* vip/vin reach the pair gates, six cap plates, Rin and the DAC drains (about
* 300 um of metal, 25 fF) and carry 10 fF more of layout parasitics (35 fF).
* vop/von drive the network and the summer (30 fF). mp/mn stay short between
* R2 and the C2 plates (8 fF) but carry the met3 bottom plates of C2 and its
* banks, about 20 fF more (28 fF). Capacitance on mp/mn shifts Q with the
* code, so the layout must not exceed it.
.subckt core_wires vss vip vin vop von mp mn
xwvip vip vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 $ 35 fF
xwvin vin vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
xwvop vop vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=1 $ 30 fF
xwvon von vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=1
xwmp mp vss sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 m=1 $ 28 fF
xwmn mn vss sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 m=1
.ends core_wires
