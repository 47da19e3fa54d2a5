v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: double-tail latch with signal and threshold pairs, NAND SR latch} -400 -500 0 0 0.4 0.4 {}
T {Each input is held on its own capacitor while the latch decides. Tied straight to the shared summer, the channel charge of sixteen input devices moved the thresholds by about 100 mV.} -400 -440 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=refp}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=refn}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=q}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=qb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l2 lab=tgn}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l3 lab=hp}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l4 lab=vss}
T {lvt pass gates, 1 um, settle the hold node within the low phase at ss_cold, where standard ones are nearly off at 0.9 V} 45 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=M41 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l6 lab=tgp}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l7 lab=hp}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l8 lab=vdd}
T {tracks while ck and ckd are low} 45 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1200 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 1170 0 0 {name=l9 lab=hp}
C {devices/lab_pin.sym} 150 1230 0 0 {name=l10 lab=vss}
T {20 fF on every input, equal so that kickback moves signal and threshold alike} 175 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1100 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l11 lab=refn}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l12 lab=tgn}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l13 lab=hrn}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1250 0 0 {name=M44 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l15 lab=refn}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l16 lab=tgp}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l17 lab=hrn}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1200 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 1170 0 0 {name=l19 lab=hrn}
C {devices/lab_pin.sym} 450 1230 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1100 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l21 lab=refp}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l22 lab=tgn}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l23 lab=hrp}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1250 0 0 {name=M47 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l25 lab=refp}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l26 lab=tgp}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l27 lab=hrp}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1200 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l29 lab=hrp}
C {devices/lab_pin.sym} 750 1230 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1100 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l31 lab=inn}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l32 lab=tgn}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l33 lab=hn}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1250 0 0 {name=M50 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l36 lab=tgp}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l37 lab=hn}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1200 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 1170 0 0 {name=l39 lab=hn}
C {devices/lab_pin.sym} 1050 1230 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -630 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l42 lab=ckb}
C {devices/lab_pin.sym} -180 -570 0 0 {name=l43 lab=ck2}
C {devices/lab_pin.sym} -180 -600 0 0 {name=l44 lab=vdd}
T {minimum inverters, the input stage fires four of them after ck, once the hold switches are open} -155 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -450 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l45 lab=ck2}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} -180 -420 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} -180 -450 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l50 lab=ck2}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l51 lab=ck3}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l53 lab=ck3}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l54 lab=ck2}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M53 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l58 lab=ck3}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l59 lab=ckd}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l61 lab=ckd}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l62 lab=ck3}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l66 lab=ckd}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l67 lab=ckdb}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l69 lab=ckdb}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l70 lab=ckd}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l72 lab=vss}
T {The hold switches open on ck and close only after ckd has reset the input stage, so the channel charge returns to the hold capacitors before they reconnect.} 600 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M57 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l74 lab=ck}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l75 lab=tgup}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l76 lab=vdd}
T {NOR of ck and ckd drives the NMOS pass gates} 845 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -550 0 0 {name=M58 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -580 0 0 {name=l77 lab=tgup}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l78 lab=ckd}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l79 lab=tgn}
C {devices/lab_pin.sym} 820 -550 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l81 lab=tgn}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l82 lab=ck}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l85 lab=tgn}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l86 lab=ckd}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l90 lab=tgn}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l91 lab=tgp}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l93 lab=tgp}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l94 lab=tgn}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 670 0 0 {name=l97 lab=tail}
C {devices/lab_pin.sym} 280 700 0 0 {name=l98 lab=ckd}
C {devices/lab_pin.sym} 320 730 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l100 lab=vss}
T {input tail, 2 um, small so that the drains integrate long enough for gain} 345 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M2 L=0.4 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l101 lab=dl}
C {devices/lab_pin.sym} -20 500 0 0 {name=l102 lab=hp}
C {devices/lab_pin.sym} 20 530 0 0 {name=l103 lab=tail}
C {devices/lab_pin.sym} 20 500 0 0 {name=l104 lab=vss}
T {signal pair, W L = 2.4 um2 for about 4 mV sigma per pair} 45 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M3 L=0.4 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 470 0 0 {name=l105 lab=dl}
C {devices/lab_pin.sym} 180 500 0 0 {name=l106 lab=hrn}
C {devices/lab_pin.sym} 220 530 0 0 {name=l107 lab=tail}
C {devices/lab_pin.sym} 220 500 0 0 {name=l108 lab=vss}
T {threshold pair, same size and common mode as the signal pair} 245 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M4 L=0.4 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 470 0 0 {name=l109 lab=dr}
C {devices/lab_pin.sym} 380 500 0 0 {name=l110 lab=hrp}
C {devices/lab_pin.sym} 420 530 0 0 {name=l111 lab=tail}
C {devices/lab_pin.sym} 420 500 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M5 L=0.4 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 470 0 0 {name=l113 lab=dr}
C {devices/lab_pin.sym} 580 500 0 0 {name=l114 lab=hn}
C {devices/lab_pin.sym} 620 530 0 0 {name=l115 lab=tail}
C {devices/lab_pin.sym} 620 500 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 270 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -220 300 0 0 {name=l118 lab=ckd}
C {devices/lab_pin.sym} -180 330 0 0 {name=l119 lab=dl}
C {devices/lab_pin.sym} -180 300 0 0 {name=l120 lab=vdd}
T {precharge while ckd is low, 1 um is ample for a half period} -155 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l122 lab=ckd}
C {devices/lab_pin.sym} 820 330 0 0 {name=l123 lab=dr}
C {devices/lab_pin.sym} 820 300 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l126 lab=ckdb}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l127 lab=lt}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l128 lab=vdd}
T {latch tail switch, on while ckd is high, as wide as the latch PMOS} 345 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=M9 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l129 lab=lt}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l130 lab=outr}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l131 lab=outl}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l132 lab=vdd}
T {latch PMOS lvt under the tail switch, L = 0.35 um is the shortest lvt bin} 145 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=M10 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l133 lab=lt}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l134 lab=outl}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l135 lab=outr}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 70 0 0 {name=l137 lab=outl}
C {devices/lab_pin.sym} 80 100 0 0 {name=l138 lab=outr}
C {devices/lab_pin.sym} 120 130 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l140 lab=vss}
T {latch devices 4 um wide, so their mismatch over the input-stage gain stays below that of the pairs} 145 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 70 0 0 {name=l141 lab=outr}
C {devices/lab_pin.sym} 480 100 0 0 {name=l142 lab=outl}
C {devices/lab_pin.sym} 520 130 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 70 0 0 {name=l145 lab=outl}
C {devices/lab_pin.sym} -120 100 0 0 {name=l146 lab=dl}
C {devices/lab_pin.sym} -80 130 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} -80 100 0 0 {name=l148 lab=vss}
T {hold the outputs low until the input drains fall} -55 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 70 0 0 {name=l149 lab=outr}
C {devices/lab_pin.sym} 680 100 0 0 {name=l150 lab=dr}
C {devices/lab_pin.sym} 720 130 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l154 lab=ck}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l155 lab=ckb}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l156 lab=vdd}
T {local ck inverse} -155 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l157 lab=ckb}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l158 lab=ck}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l162 lab=outl}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l163 lab=setb}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l164 lab=vdd}
T {inverters give the latch nodes equal loads whatever the SR state, minimum size} 1145 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l165 lab=setb}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l166 lab=outl}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l170 lab=outr}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l171 lab=resetb}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l173 lab=resetb}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l174 lab=outr}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l178 lab=setb}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l179 lab=q}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l180 lab=vdd}
T {NAND SR latch holds q through reset, 1 um drives the clocking inputs} 1645 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l182 lab=qb}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l183 lab=q}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l185 lab=q}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l186 lab=setb}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l187 lab=qdn}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l189 lab=qdn}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l190 lab=qb}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l194 lab=resetb}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l195 lab=qb}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l198 lab=q}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l199 lab=qb}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l201 lab=qb}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l202 lab=resetb}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l203 lab=qbdn}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l205 lab=qbdn}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l206 lab=q}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l208 lab=vss}
