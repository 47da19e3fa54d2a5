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

* C1, fixed part and its bank
xc1p vip von sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 m=1 $ 0.64 pF, puts tt at code 13 with 5 % range left at ss and ff
xc1n vin vop sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 m=1
xb1p von vip t0 t1 t2 t3 t4 vdd vss cap_bank $ 0 to 0.53 pF, total span about 1.8 to 1
xb1n vop vin t0 t1 t2 t3 t4 vdd vss cap_bank

* R2, two R1 units in parallel
xr2pa mp vop vss sky130_fd_pr__res_high_po_0p35 l=3.05
xr2pb mp vop vss sky130_fd_pr__res_high_po_0p35 l=3.05
xr2na mn von vss sky130_fd_pr__res_high_po_0p35 l=3.05
xr2nb mn von vss sky130_fd_pr__res_high_po_0p35 l=3.05

* C2, two C1 cells and two banks, switches on the virtual-ground side
xc2pa vip mp sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 m=1
xc2pb vip mp sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 m=1
xc2na vin mn sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 m=1
xc2nb vin mn sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 m=1
xb2pa mp vip t0 t1 t2 t3 t4 vdd vss cap_bank
xb2pb mp vip t0 t1 t2 t3 t4 vdd vss cap_bank
xb2na mn vin t0 t1 t2 t3 t4 vdd vss cap_bank
xb2nb mn vin t0 t1 t2 t3 t4 vdd vss cap_bank

* Cq, two cells of the op-amp Miller cap cell (CC is 22 cells), so GBW
* tracks 1/(Rin Cq) and the Q correction holds over process
xcqp vip vop sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=2
xcqn vin von sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=2
.ends core_network

* Estimated wire loads
* vip/vin reach the pair gates, six cap plates, Rin and the DAC drains (about
* 300 um of metal, 25 fF), vop/von drive the network and the summer (30 fF),
* and mp/mn stay short between R2 and the C2 plates (8 fF). Capacitance on
* mp/mn shifts Q with the code, so it must stay this small in the layout.
.subckt core_wires vss vip vin vop von mp mn
xwvip vip vss sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45 m=1 $ 25 fF
xwvin vin vss sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45 m=1
xwvop vop vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=1 $ 30 fF
xwvon von vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=1
xwmp mp vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=1 $ 8 fF
xwmn mn vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=1
.ends core_wires
