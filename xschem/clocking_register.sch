v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocking_register: master-slave register, written from both rails} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=cp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=cn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=a}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=ab}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=y1}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=yb1}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=y2}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=yb2}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=y3}
T {Both storage nodes of each latch are written at once through transmission gates, so true and complement outputs switch together} 0 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=cp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ma}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {master, open while the clock is high} 45 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M1P L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=cn}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=ma}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=ab}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=cp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=mab}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=M2P L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 120 0 0 {name=l13 lab=ab}
C {devices/lab_pin.sym} 180 150 0 0 {name=l14 lab=cn}
C {devices/lab_pin.sym} 220 180 0 0 {name=l15 lab=mab}
C {devices/lab_pin.sym} 220 150 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M3P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 430 0 0 0 {name=l18 lab=ma}
C {devices/lab_pin.sym} 470 30 0 0 {name=l19 lab=mab}
C {devices/lab_pin.sym} 470 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 150 0 0 {name=M3N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 120 0 0 {name=l21 lab=mab}
C {devices/lab_pin.sym} 430 150 0 0 {name=l22 lab=ma}
C {devices/lab_pin.sym} 470 180 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 470 150 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 0 0 0 {name=M4P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 630 0 0 0 {name=l26 lab=mab}
C {devices/lab_pin.sym} 670 30 0 0 {name=l27 lab=ma}
C {devices/lab_pin.sym} 670 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 150 0 0 {name=M4N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 670 120 0 0 {name=l29 lab=ma}
C {devices/lab_pin.sym} 630 150 0 0 {name=l30 lab=mab}
C {devices/lab_pin.sym} 670 180 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 670 150 0 0 {name=l32 lab=vss}
T {weak keepers, L = 0.5 um, overridden by the write path} 450 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M5P L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=ma}
C {devices/lab_pin.sym} 920 30 0 0 {name=l35 lab=sdb}
C {devices/lab_pin.sym} 920 0 0 0 {name=l36 lab=vdd}
T {buffers isolate the master from the slave write, wide PMOS for equal edges} 945 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M5N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 120 0 0 {name=l37 lab=sdb}
C {devices/lab_pin.sym} 880 150 0 0 {name=l38 lab=ma}
C {devices/lab_pin.sym} 920 180 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 150 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M6P L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l42 lab=mab}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l43 lab=sd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M6N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l45 lab=sd}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l46 lab=mab}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=M7N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l49 lab=sdb}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l50 lab=cn}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l51 lab=sb}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l52 lab=vss}
T {slave, open while the clock is low} 1395 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 150 0 0 {name=M7P L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 120 0 0 {name=l53 lab=sdb}
C {devices/lab_pin.sym} 1330 150 0 0 {name=l54 lab=cp}
C {devices/lab_pin.sym} 1370 180 0 0 {name=l55 lab=sb}
C {devices/lab_pin.sym} 1370 150 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=M8N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l57 lab=sd}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l58 lab=cn}
C {devices/lab_pin.sym} 1570 30 0 0 {name=l59 lab=s}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 150 0 0 {name=M8P L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 120 0 0 {name=l61 lab=sd}
C {devices/lab_pin.sym} 1530 150 0 0 {name=l62 lab=cp}
C {devices/lab_pin.sym} 1570 180 0 0 {name=l63 lab=s}
C {devices/lab_pin.sym} 1570 150 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M9P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l66 lab=s}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l67 lab=sb}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M9N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l69 lab=sb}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l70 lab=s}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M10P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l74 lab=sb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l75 lab=s}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=M10N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l77 lab=s}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l78 lab=sb}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=M11P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 -30 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l82 lab=sb}
C {devices/lab_pin.sym} 2270 30 0 0 {name=l83 lab=y1}
C {devices/lab_pin.sym} 2270 0 0 0 {name=l84 lab=vdd}
T {to the RZ gates} 2295 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 150 0 0 {name=M11N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 120 0 0 {name=l85 lab=y1}
C {devices/lab_pin.sym} 2230 150 0 0 {name=l86 lab=sb}
C {devices/lab_pin.sym} 2270 180 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2270 150 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2450 0 0 0 {name=M12P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2470 -30 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2430 0 0 0 {name=l90 lab=s}
C {devices/lab_pin.sym} 2470 30 0 0 {name=l91 lab=yb1}
C {devices/lab_pin.sym} 2470 0 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2450 150 0 0 {name=M12N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2470 120 0 0 {name=l93 lab=yb1}
C {devices/lab_pin.sym} 2430 150 0 0 {name=l94 lab=s}
C {devices/lab_pin.sym} 2470 180 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2470 150 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2650 0 0 0 {name=M13P L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2670 -30 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2630 0 0 0 {name=l98 lab=sb}
C {devices/lab_pin.sym} 2670 30 0 0 {name=l99 lab=y2}
C {devices/lab_pin.sym} 2670 0 0 0 {name=l100 lab=vdd}
T {to the direct DAC, 20 fF} 2695 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 150 0 0 {name=M13N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2670 120 0 0 {name=l101 lab=y2}
C {devices/lab_pin.sym} 2630 150 0 0 {name=l102 lab=sb}
C {devices/lab_pin.sym} 2670 180 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2670 150 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2850 0 0 0 {name=M14P L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2870 -30 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l106 lab=s}
C {devices/lab_pin.sym} 2870 30 0 0 {name=l107 lab=yb2}
C {devices/lab_pin.sym} 2870 0 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2850 150 0 0 {name=M14N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2870 120 0 0 {name=l109 lab=yb2}
C {devices/lab_pin.sym} 2830 150 0 0 {name=l110 lab=s}
C {devices/lab_pin.sym} 2870 180 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2870 150 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3450 0 0 0 {name=M17P L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3470 -30 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 3430 0 0 0 {name=l114 lab=y2}
C {devices/lab_pin.sym} 3470 30 0 0 {name=l115 lab=yb2}
C {devices/lab_pin.sym} 3470 0 0 0 {name=l116 lab=vdd}
T {cross-coupled pair aligns the direct DAC edges} 3495 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 150 0 0 {name=M17N L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3470 120 0 0 {name=l117 lab=yb2}
C {devices/lab_pin.sym} 3430 150 0 0 {name=l118 lab=y2}
C {devices/lab_pin.sym} 3470 180 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3470 150 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3650 0 0 0 {name=M18P L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3670 -30 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3630 0 0 0 {name=l122 lab=yb2}
C {devices/lab_pin.sym} 3670 30 0 0 {name=l123 lab=y2}
C {devices/lab_pin.sym} 3670 0 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3650 150 0 0 {name=M18N L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3670 120 0 0 {name=l125 lab=y2}
C {devices/lab_pin.sym} 3630 150 0 0 {name=l126 lab=yb2}
C {devices/lab_pin.sym} 3670 180 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3670 150 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3850 0 0 0 {name=M19P L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3870 -30 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 3830 0 0 0 {name=l130 lab=y1}
C {devices/lab_pin.sym} 3870 30 0 0 {name=l131 lab=yb1}
C {devices/lab_pin.sym} 3870 0 0 0 {name=l132 lab=vdd}
T {same for the RZ gate inputs} 3895 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3850 150 0 0 {name=M19N L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3870 120 0 0 {name=l133 lab=yb1}
C {devices/lab_pin.sym} 3830 150 0 0 {name=l134 lab=y1}
C {devices/lab_pin.sym} 3870 180 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 3870 150 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4050 0 0 0 {name=M20P L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4070 -30 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 4030 0 0 0 {name=l138 lab=yb1}
C {devices/lab_pin.sym} 4070 30 0 0 {name=l139 lab=y1}
C {devices/lab_pin.sym} 4070 0 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4050 150 0 0 {name=M20N L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4070 120 0 0 {name=l141 lab=y1}
C {devices/lab_pin.sym} 4030 150 0 0 {name=l142 lab=yb1}
C {devices/lab_pin.sym} 4070 180 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 4070 150 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3050 0 0 0 {name=M15P L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3070 -30 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 3030 0 0 0 {name=l146 lab=sb}
C {devices/lab_pin.sym} 3070 30 0 0 {name=l147 lab=y3}
C {devices/lab_pin.sym} 3070 0 0 0 {name=l148 lab=vdd}
T {to the output pin, 20 fF} 3095 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3050 150 0 0 {name=M15N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3070 120 0 0 {name=l149 lab=y3}
C {devices/lab_pin.sym} 3030 150 0 0 {name=l150 lab=sb}
C {devices/lab_pin.sym} 3070 180 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3070 150 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3250 0 0 0 {name=M16P L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3270 -30 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3230 0 0 0 {name=l154 lab=s}
C {devices/lab_pin.sym} 3270 30 0 0 {name=l155 lab=spare}
C {devices/lab_pin.sym} 3270 0 0 0 {name=l156 lab=vdd}
T {dummy, balances the load on s and sb} 3295 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 150 0 0 {name=M16N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3270 120 0 0 {name=l157 lab=spare}
C {devices/lab_pin.sym} 3230 150 0 0 {name=l158 lab=s}
C {devices/lab_pin.sym} 3270 180 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3270 150 0 0 {name=l160 lab=vss}
