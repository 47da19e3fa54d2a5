v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=ibias}
T {bias mirrors from ibias} -40 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MB L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {20 uA reference diode, L=1 so the mirrors keep their ratio at low Vds} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M0 L=1 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l5 lab=tailx}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l8 lab=vss}
T {200 uA tail, cascoded by M0C} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MBP L=1 W=36 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad=5.22 as=7.83 pd=37.16 ps=55.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l12 lab=vss}
T {45 uA for the output-stage bias} 1240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=MPD L=1.4 W=28 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=4.06 as=8.12 pd=28.58 ps=57.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l16 lab=vdd}
T {lvt diode, 1/20 of M9} 1840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MBC L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l17 lab=vbc}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l20 lab=vss}
T {10 uA for the cascode bias} 2440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -100 0 0 {name=MPC L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -70 0 0 {name=l21 lab=vbc}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l22 lab=vbc}
C {devices/lab_pin.sym} 3020 -130 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l24 lab=vdd}
T {long lvt diode sets M3/M4 Vds near 0.4 V} 3040 -150 0 0 0.2 0.2 {}
T {input pair, cascoded loads, start-up sinks} -40 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.8 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=o1n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=gp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {lvt pair for 0.9 V input CM, L=0.8 for first-stage gain with little gate capacitance on the virtual grounds} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M2 L=0.8 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=o1p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=gn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
T {matches M1} 640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M3 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l33 lab=y1n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=cmg}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdd}
T {CMFB-driven load, 116 uA, L=0.5 keeps M13C saturated at ff_hot} 1240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=M4 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l37 lab=y1p}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l38 lab=cmg}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l40 lab=vdd}
T {matches M3} 1840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=M3C L=0.35 W=8.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.218 as=2.436 pd=9.38 ps=18.76 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l41 lab=o1n}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l42 lab=vbc}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l43 lab=y1n}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l44 lab=vdd}
T {cascode for first-stage gain, L=0.35 keeps the CMFB pole at its source high} 2440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 300 0 0 {name=M4C L=0.35 W=8.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.218 as=2.436 pd=9.38 ps=18.76 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l45 lab=o1p}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l46 lab=vbc}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l47 lab=y1p}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l48 lab=vdd}
T {matches M3C} 3040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=M5 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l49 lab=o1n}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l52 lab=vss}
T {12.5 uA sink pulls o1n low while the pair and loads are off, so the outputs rise at power-up} 3640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=M6 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 270 0 0 {name=l53 lab=o1p}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l54 lab=ibias}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 4220 300 0 0 {name=l56 lab=vss}
T {matches M5} 4240 250 0 0 0.2 0.2 {}
T {output stage and Miller compensation} -40 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M7 L=0.35 W=180 nf=18 mult=1 model=nfet_01v8 spiceprefix=X ad=26.1 as=29.0 pd=185.22 ps=205.8 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 670 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l58 lab=o1n}
C {devices/lab_pin.sym} 20 730 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l60 lab=vss}
T {gm about 13 mS at 0.9 mA holds A0 at 60 dB into the network and summer, L=0.35 keeps its gate small for the second pole} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M8 L=0.35 W=180 nf=18 mult=1 model=nfet_01v8 spiceprefix=X ad=26.1 as=29.0 pd=185.22 ps=205.8 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 670 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 580 700 0 0 {name=l62 lab=o1p}
C {devices/lab_pin.sym} 620 730 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l64 lab=vss}
T {matches M7} 640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=M9 L=1.4 W=560 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=81.2 as=85.26 pd=571.6 ps=600.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l68 lab=vdd}
T {0.9 mA source, W/L 400 keeps Vdsat near 0.26 V for +0.5 V swing at 1.71 V, L=1.4 for A0} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 700 0 0 {name=M10 L=1.4 W=560 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=81.2 as=85.26 pd=571.6 ps=600.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l72 lab=vdd}
T {matches M9} 1840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 700 0 0 {name=CC1 model=cap_mim_m3_1 W=2.3 L=2.3 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 2400 670 0 0 {name=l73 lab=o1n}
C {devices/lab_pin.sym} 2400 730 0 0 {name=l74 lab=zp}
T {22 cells of the 2.3 um Cq cell (Cq is 3 cells in the core), so GBW tracks 1/(Rin Cq)} 2440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 700 0 0 {name=RZ1 L=5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l75 lab=zp}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l76 lab=outp}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l77 lab=vss}
T {nulling resistor, 1.4 kOhm, its zero adds phase to both the DM and CM loops} 3040 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 700 0 0 {name=CC2 model=cap_mim_m3_1 W=2.3 L=2.3 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 3600 670 0 0 {name=l78 lab=o1p}
C {devices/lab_pin.sym} 3600 730 0 0 {name=l79 lab=zn}
T {matches CC1} 3640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 4200 700 0 0 {name=RZ2 L=5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 670 0 0 {name=l80 lab=zn}
C {devices/lab_pin.sym} 4200 730 0 0 {name=l81 lab=outn}
C {devices/lab_pin.sym} 4180 700 0 0 {name=l82 lab=vss}
T {matches RZ1} 4240 650 0 0 0.2 0.2 {}
T {common-mode feedback} -40 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1100 0 0 {name=RS1 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l84 lab=cms}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l85 lab=vss}
T {40 kOhm sense, light against the 4 kOhm network} 40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1100 0 0 {name=RS2 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l86 lab=outn}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l87 lab=cms}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l88 lab=vss}
T {matches RS1} 640 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CS1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l90 lab=cms}
T {with CT, sets the high-frequency sense ratio and the CM loop crossing} 1240 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=CS2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l91 lab=outn}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l92 lab=cms}
T {matches CS1} 1840 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 1100 0 0 {name=RT L=9.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1070 0 0 {name=l93 lab=cms}
C {devices/lab_pin.sym} 2400 1130 0 0 {name=l94 lab=vcm}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l95 lab=vss}
T {10 kOhm to vcm: one third of the CM error reaches M11, which lowers the CM crossing} 2440 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1100 0 0 {name=CT model=cap_mim_m3_1 W=5 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1070 0 0 {name=l96 lab=cms}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l97 lab=vcm}
T {kept small, so the sense divider rises to 0.8 at high frequency and leads the CM loop} 3040 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l98 lab=cmc}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l99 lab=cms}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l100 lab=ctail}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l101 lab=vss}
T {small CMFB pair keeps the CM loop slower than the DM loop} 40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l102 lab=cmr}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l103 lab=vcm}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l104 lab=ctail}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l105 lab=vss}
T {matches M11} 640 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=M13 L=0.5 W=3.33 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.9657 as=0.9657 pd=7.24 ps=7.24 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l106 lab=y13}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l107 lab=cmc}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l109 lab=vdd}
T {1/2.4 of M3, carries half the CMFB tail} 1240 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=M13C L=0.35 W=3.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l110 lab=cmc}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l111 lab=vbc}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l112 lab=y13}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l113 lab=vdd}
T {cascode gives M13 the same Vds as M3, scaled from M3C} 1840 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1500 0 0 {name=M14 L=0.5 W=3.33 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.9657 as=0.9657 pd=7.24 ps=7.24 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l114 lab=y14}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l115 lab=cmr}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l117 lab=vdd}
T {diode load for M12, through M14C} 2440 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=M15 L=1 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l118 lab=ctail}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l119 lab=ibias}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l121 lab=vss}
T {100 uA CMFB tail} 3040 1450 0 0 0.2 0.2 {}
T {tail cascode, CM-defined first stage and loop test points} -40 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=M0C L=0.5 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=29.0 as=29.0 pd=226.38 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l1001 lab=tail}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l1002 lab=vbt}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l1003 lab=tailx}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l1004 lab=vss}
T {lvt cascode raises the tail impedance about 30 times, so the input CM barely moves the tail current} 40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1900 0 0 {name=MPT L=1.4 W=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l1005 lab=vdd}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l1006 lab=vbp}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l1007 lab=vbt}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l1008 lab=vdd}
T {11 uA from the output-stage bias} 640 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1900 0 0 {name=MBT L=1.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l1009 lab=vbt}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l1010 lab=vbt}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l1011 lab=vss}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l1012 lab=vss}
T {lvt diode at 8 uA per square, about one Vdsat above the gate-source voltage of M0C} 1240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1900 0 0 {name=RC1 L=1600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1870 0 0 {name=l1013 lab=o1n}
C {devices/lab_pin.sym} 1800 1930 0 0 {name=l1014 lab=o1c}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l1015 lab=vss}
T {1.6 MOhm CM sense of the first stage, light against its 45 kOhm output} 1840 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 1900 0 0 {name=RC2 L=1600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1870 0 0 {name=l1016 lab=o1p}
C {devices/lab_pin.sym} 2400 1930 0 0 {name=l1017 lab=o1c}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l1018 lab=vss}
T {matches RC1} 2440 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1900 0 0 {name=M5A L=0.35 W=1.48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.4292 as=0.4292 pd=3.54 ps=3.54 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1870 0 0 {name=l1019 lab=o1n}
C {devices/lab_pin.sym} 2980 1900 0 0 {name=l1020 lab=o1c}
C {devices/lab_pin.sym} 3020 1930 0 0 {name=l1021 lab=vss}
C {devices/lab_pin.sym} 3020 1900 0 0 {name=l1022 lab=vss}
T {CM-only load, 1/120 of M7 at its gate voltage, so the first stage has a CM gain near one} 3040 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1900 0 0 {name=M6A L=0.35 W=1.48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.4292 as=0.4292 pd=3.54 ps=3.54 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 1870 0 0 {name=l1023 lab=o1p}
C {devices/lab_pin.sym} 3580 1900 0 0 {name=l1024 lab=o1c}
C {devices/lab_pin.sym} 3620 1930 0 0 {name=l1025 lab=vss}
C {devices/lab_pin.sym} 3620 1900 0 0 {name=l1026 lab=vss}
T {matches M5A} 3640 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 1900 0 0 {name=M14C L=0.35 W=3.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 1870 0 0 {name=l1027 lab=y14}
C {devices/lab_pin.sym} 4180 1900 0 0 {name=l1028 lab=vbc}
C {devices/lab_pin.sym} 4220 1930 0 0 {name=l1029 lab=cmr}
C {devices/lab_pin.sym} 4220 1900 0 0 {name=l1030 lab=vdd}
T {cascode as M13C, so the CMFB pair sees equal loads} 4240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 2300 0 0 {name=RG1 W=4 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l1031 lab=inp}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l1032 lab=gp}
T {6 Ohm break point for the loop-gain bench, 0.3 nV/rtHz} 40 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 2300 0 0 {name=RG2 W=4 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2270 0 0 {name=l1033 lab=inn}
C {devices/lab_pin.sym} 600 2330 0 0 {name=l1034 lab=gn}
T {matches RG1} 640 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 2300 0 0 {name=RCM W=1 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l1035 lab=cmc}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=l1036 lab=cmg}
T {48 Ohm break point of the CM loop} 1240 2250 0 0 0.2 0.2 {}
