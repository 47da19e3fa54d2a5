v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vg}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=t3}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=t4}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
T {slice enables: a_k = t_k and t4} -40 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNA0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=n0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=t0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=x0}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {static NAND and inverter, minimum size} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l5 lab=x0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=t4}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPA0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l9 lab=n0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=t0}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPB0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l13 lab=n0}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l14 lab=t4}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l17 lab=a0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l18 lab=n0}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l21 lab=a0}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l22 lab=n0}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l26 lab=t1}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l27 lab=x1}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l29 lab=x1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l30 lab=t4}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l34 lab=t1}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l38 lab=t4}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l41 lab=a1}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l42 lab=n1}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l45 lab=a1}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l46 lab=n1}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l49 lab=n2}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l50 lab=t2}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l51 lab=x2}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l53 lab=x2}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l54 lab=t4}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l57 lab=n2}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l58 lab=t2}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2820 -100 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -100 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -70 0 0 {name=l61 lab=n2}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l62 lab=t4}
C {devices/lab_pin.sym} 3020 -130 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -130 0 0 {name=l65 lab=a2}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l66 lab=n2}
C {devices/lab_pin.sym} 3220 -70 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 3220 -100 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -100 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -70 0 0 {name=l69 lab=a2}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l70 lab=n2}
C {devices/lab_pin.sym} 3420 -130 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 3420 -100 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=MNA3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -130 0 0 {name=l73 lab=n3}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l74 lab=t3}
C {devices/lab_pin.sym} 3620 -70 0 0 {name=l75 lab=x3}
C {devices/lab_pin.sym} 3620 -100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -100 0 0 {name=MNB3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 -130 0 0 {name=l77 lab=x3}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=l78 lab=t4}
C {devices/lab_pin.sym} 3820 -70 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3820 -100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -100 0 0 {name=MPA3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 -70 0 0 {name=l81 lab=n3}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l82 lab=t3}
C {devices/lab_pin.sym} 4020 -130 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 4020 -100 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -100 0 0 {name=MPB3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 -70 0 0 {name=l85 lab=n3}
C {devices/lab_pin.sym} 4180 -100 0 0 {name=l86 lab=t4}
C {devices/lab_pin.sym} 4220 -130 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 4220 -100 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 -130 0 0 {name=l89 lab=a3}
C {devices/lab_pin.sym} 4380 -100 0 0 {name=l90 lab=n3}
C {devices/lab_pin.sym} 4420 -70 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 4420 -100 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -100 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 -70 0 0 {name=l93 lab=a3}
C {devices/lab_pin.sym} 4580 -100 0 0 {name=l94 lab=n3}
C {devices/lab_pin.sym} 4620 -130 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 4620 -100 0 0 {name=l96 lab=vdd}
T {binary bits; switches sit in a deep n-well p-well tied to vg} -40 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C0 model=cap_mim_m3_1 W=2.55 L=2.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l97 lab=top}
C {devices/lab_pin.sym} 0 330 0 0 {name=l98 lab=b0}
T {unit cell, sets the tuning step} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MS0 L=0.15 W=1.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=l99 lab=b0}
C {devices/lab_pin.sym} 280 300 0 0 {name=l100 lab=t0}
C {devices/lab_pin.sym} 320 330 0 0 {name=l101 lab=vg}
C {devices/lab_pin.sym} 320 300 0 0 {name=l102 lab=vg}
T {body at vg removes the body effect, so Ron stays low at ss_cold} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 330 0 0 {name=l103 lab=b0}
C {devices/lab_pin.sym} 580 300 0 0 {name=l104 lab=t0}
C {devices/lab_pin.sym} 620 270 0 0 {name=l105 lab=top}
C {devices/lab_pin.sym} 620 300 0 0 {name=l106 lab=vdd}
T {weak short across the off cell, so node b follows the top plate and the off bit loads no node} 640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C1 model=cap_mim_m3_1 W=2.55 L=2.55 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l107 lab=top}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l108 lab=b1}
T {2 unit cells} 1040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=MS1 L=0.15 W=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l109 lab=b1}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l110 lab=t1}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l111 lab=vg}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l112 lab=vg}
T {width scales with the cell count} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l113 lab=b1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l114 lab=t1}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l115 lab=top}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C2 model=cap_mim_m3_1 W=2.55 L=2.55 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l117 lab=top}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l118 lab=b2}
T {4 unit cells} 2040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 300 0 0 {name=MS2 L=0.15 W=5.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 270 0 0 {name=l119 lab=b2}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l120 lab=t2}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l121 lab=vg}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l122 lab=vg}
T {width scales with the cell count} 2340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l123 lab=b2}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l124 lab=t2}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l125 lab=top}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 0 0 {name=C3 model=cap_mim_m3_1 W=2.55 L=2.55 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l127 lab=top}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l128 lab=b3}
T {8 unit cells} 3040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 300 0 0 {name=MS3 L=0.15 W=11.2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.624 as=3.248 pd=11.78 ps=23.56 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 270 0 0 {name=l129 lab=b3}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l130 lab=t3}
C {devices/lab_pin.sym} 3320 330 0 0 {name=l131 lab=vg}
C {devices/lab_pin.sym} 3320 300 0 0 {name=l132 lab=vg}
T {width scales with the cell count} 3340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l133 lab=b3}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l134 lab=t3}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l135 lab=top}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 300 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 270 0 0 {name=l137 lab=top}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l138 lab=t0}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l139 lab=top}
C {devices/lab_pin.sym} 4220 300 0 0 {name=l140 lab=vg}
T {channel cap on the top plate while the bit is on, balancing the overlap of the off switch} 4240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 300 0 0 {name=MD1 L=0.15 W=0.56 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 270 0 0 {name=l141 lab=top}
C {devices/lab_pin.sym} 4480 300 0 0 {name=l142 lab=t1}
C {devices/lab_pin.sym} 4520 330 0 0 {name=l143 lab=top}
C {devices/lab_pin.sym} 4520 300 0 0 {name=l144 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 300 0 0 {name=MD2 L=0.15 W=1.12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 270 0 0 {name=l145 lab=top}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l146 lab=t2}
C {devices/lab_pin.sym} 4820 330 0 0 {name=l147 lab=top}
C {devices/lab_pin.sym} 4820 300 0 0 {name=l148 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5100 300 0 0 {name=MD3 L=0.15 W=2.24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.6496 as=0.6496 pd=5.06 ps=5.06 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5120 270 0 0 {name=l149 lab=top}
C {devices/lab_pin.sym} 5080 300 0 0 {name=l150 lab=t3}
C {devices/lab_pin.sym} 5120 330 0 0 {name=l151 lab=top}
C {devices/lab_pin.sym} 5120 300 0 0 {name=l152 lab=vg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 300 0 0 {name=MD4 L=0.15 W=4.48 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.2992 as=1.2992 pd=9.54 ps=9.54 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5420 270 0 0 {name=l153 lab=top}
C {devices/lab_pin.sym} 5380 300 0 0 {name=l154 lab=t4}
C {devices/lab_pin.sym} 5420 330 0 0 {name=l155 lab=top}
C {devices/lab_pin.sym} 5420 300 0 0 {name=l156 lab=vg}
T {MSB} -40 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C4 model=cap_mim_m3_1 W=2.55 L=2.55 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l157 lab=top}
C {devices/lab_pin.sym} 0 730 0 0 {name=l158 lab=b4}
T {16 unit cells} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=MS4 L=0.15 W=22.4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=3.248 as=4.872 pd=23.56 ps=35.34 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 670 0 0 {name=l159 lab=b4}
C {devices/lab_pin.sym} 580 700 0 0 {name=l160 lab=t4}
C {devices/lab_pin.sym} 620 730 0 0 {name=l161 lab=vg}
C {devices/lab_pin.sym} 620 700 0 0 {name=l162 lab=vg}
T {16 times MS0} 640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 730 0 0 {name=l163 lab=b4}
C {devices/lab_pin.sym} 880 700 0 0 {name=l164 lab=t4}
C {devices/lab_pin.sym} 920 670 0 0 {name=l165 lab=top}
C {devices/lab_pin.sym} 920 700 0 0 {name=l166 lab=vdd}
T {slices: 0.36 of each lower bit, added when t4 is set, so the upper half steps 1.36 units} -40 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=E0 model=cap_mim_m3_1 W=1.47 L=1.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l167 lab=top}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l168 lab=e0}
T {slice cell, 0.36 of a unit} 40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1100 0 0 {name=MT0 L=0.15 W=0.504 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.1462 as=0.1462 pd=1.588 ps=1.588 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l169 lab=e0}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l170 lab=a0}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l171 lab=vg}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l172 lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MQ0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l173 lab=e0}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l174 lab=a0}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l175 lab=top}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1100 0 0 {name=E1 model=cap_mim_m3_1 W=1.47 L=1.47 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l177 lab=top}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l178 lab=e1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1100 0 0 {name=MT1 L=0.15 W=1.008 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.2923 as=0.2923 pd=2.596 ps=2.596 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1070 0 0 {name=l179 lab=e1}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l180 lab=a1}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l181 lab=vg}
C {devices/lab_pin.sym} 1320 1100 0 0 {name=l182 lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=MQ1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l183 lab=e1}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l184 lab=a1}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l185 lab=top}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1100 0 0 {name=E2 model=cap_mim_m3_1 W=1.47 L=1.47 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l187 lab=top}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l188 lab=e2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1100 0 0 {name=MT2 L=0.15 W=2.016 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.5846 as=0.5846 pd=4.612 ps=4.612 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 1070 0 0 {name=l189 lab=e2}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l190 lab=a2}
C {devices/lab_pin.sym} 2320 1130 0 0 {name=l191 lab=vg}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l192 lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1100 0 0 {name=MQ2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l193 lab=e2}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l194 lab=a2}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l195 lab=top}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1100 0 0 {name=E3 model=cap_mim_m3_1 W=1.47 L=1.47 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1070 0 0 {name=l197 lab=top}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l198 lab=e3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 1100 0 0 {name=MT3 L=0.15 W=4.032 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.1693 as=1.1693 pd=8.644 ps=8.644 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 1070 0 0 {name=l199 lab=e3}
C {devices/lab_pin.sym} 3280 1100 0 0 {name=l200 lab=a3}
C {devices/lab_pin.sym} 3320 1130 0 0 {name=l201 lab=vg}
C {devices/lab_pin.sym} 3320 1100 0 0 {name=l202 lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1100 0 0 {name=MQ3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 1130 0 0 {name=l203 lab=e3}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l204 lab=a3}
C {devices/lab_pin.sym} 3620 1070 0 0 {name=l205 lab=top}
C {devices/lab_pin.sym} 3620 1100 0 0 {name=l206 lab=vdd}
