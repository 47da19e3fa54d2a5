v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocking: clock buffers, register latch, HZ and RZ gating, direct drive} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=ck}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=q0}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=q1}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=q2}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=q3}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=qb0}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=qb1}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=qb2}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=qb3}
C {devices/opin.sym} -400 -160 0 0 {name=p13 lab=d0}
C {devices/opin.sym} -400 -140 0 0 {name=p14 lab=d1}
C {devices/opin.sym} -400 -120 0 0 {name=p15 lab=d2}
C {devices/opin.sym} -400 -100 0 0 {name=p16 lab=d3}
C {devices/opin.sym} -400 -80 0 0 {name=p17 lab=h0}
C {devices/opin.sym} -400 -60 0 0 {name=p18 lab=h1}
C {devices/opin.sym} -400 -40 0 0 {name=p19 lab=h2}
C {devices/opin.sym} -400 -20 0 0 {name=p20 lab=h3}
C {devices/opin.sym} -400 0 0 0 {name=p21 lab=hb0}
C {devices/opin.sym} -400 20 0 0 {name=p22 lab=hb1}
C {devices/opin.sym} -400 40 0 0 {name=p23 lab=hb2}
C {devices/opin.sym} -400 60 0 0 {name=p24 lab=hb3}
C {devices/opin.sym} -400 80 0 0 {name=p25 lab=r0}
C {devices/opin.sym} -400 100 0 0 {name=p26 lab=r1}
C {devices/opin.sym} -400 120 0 0 {name=p27 lab=r2}
C {devices/opin.sym} -400 140 0 0 {name=p28 lab=r3}
C {devices/opin.sym} -400 160 0 0 {name=p29 lab=rb0}
C {devices/opin.sym} -400 180 0 0 {name=p30 lab=rb1}
C {devices/opin.sym} -400 200 0 0 {name=p31 lab=rb2}
C {devices/opin.sym} -400 220 0 0 {name=p32 lab=rb3}
C {devices/opin.sym} -400 240 0 0 {name=p33 lab=dd0}
C {devices/opin.sym} -400 260 0 0 {name=p34 lab=dd1}
C {devices/opin.sym} -400 280 0 0 {name=p35 lab=dd2}
C {devices/opin.sym} -400 300 0 0 {name=p36 lab=dd3}
C {devices/opin.sym} -400 320 0 0 {name=p37 lab=ddb0}
C {devices/opin.sym} -400 340 0 0 {name=p38 lab=ddb1}
C {devices/opin.sym} -400 360 0 0 {name=p39 lab=ddb2}
C {devices/opin.sym} -400 380 0 0 {name=p40 lab=ddb3}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P L=0.15 W=2.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=nclk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input buffer, small load on the pin} 45 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=nclk}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2P L=0.15 W=2.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=nclk}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=gnpre}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=gnpre}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=nclk}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3P L=0.15 W=5.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=gnpre}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=gn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {gating clock, complement, eight gate inputs} 1045 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M3N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=gnpre}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M4N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=nclk}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=gppre}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
T {always-on pass gate stands in for one inverter delay} 45 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 250 0 0 {name=M4P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 220 0 0 {name=l29 lab=nclk}
C {devices/lab_pin.sym} 230 250 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 270 280 0 0 {name=l31 lab=gppre}
C {devices/lab_pin.sym} 270 250 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=M5P L=0.15 W=5.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 220 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 480 250 0 0 {name=l34 lab=gppre}
C {devices/lab_pin.sym} 520 280 0 0 {name=l35 lab=gp}
C {devices/lab_pin.sym} 520 250 0 0 {name=l36 lab=vdd}
T {gating clock, true, eight gate inputs, NMOS 2.6 um so that gp falls as gn rises} 545 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=M5N L=0.15 W=2.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 220 0 0 {name=l37 lab=gp}
C {devices/lab_pin.sym} 730 250 0 0 {name=l38 lab=gppre}
C {devices/lab_pin.sym} 770 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 770 250 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M6P L=0.15 W=2.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=nclk}
C {devices/lab_pin.sym} 20 530 0 0 {name=l43 lab=ck1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l44 lab=vdd}
T {comparator clock, four inversions like the gating path} 45 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 500 0 0 {name=M6N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 470 0 0 {name=l45 lab=ck1}
C {devices/lab_pin.sym} 230 500 0 0 {name=l46 lab=nclk}
C {devices/lab_pin.sym} 270 530 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 270 500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=M7P L=0.15 W=5.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 470 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 480 500 0 0 {name=l50 lab=ck1}
C {devices/lab_pin.sym} 520 530 0 0 {name=l51 lab=ck2}
C {devices/lab_pin.sym} 520 500 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=M7N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 470 0 0 {name=l53 lab=ck2}
C {devices/lab_pin.sym} 730 500 0 0 {name=l54 lab=ck1}
C {devices/lab_pin.sym} 770 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 770 500 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M8P L=0.15 W=16.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=4.698 as=4.698 pd=32.98 ps=32.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 980 500 0 0 {name=l58 lab=ck2}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l59 lab=ck}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l60 lab=vdd}
T {drives the hold switches and local inverters of four comparators} 1045 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 500 0 0 {name=M8N L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 470 0 0 {name=l61 lab=ck}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l62 lab=ck2}
C {devices/lab_pin.sym} 1270 530 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1270 500 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M9P L=0.15 W=1.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3915 as=0.3915 pd=3.28 ps=3.28 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 720 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l66 lab=gp}
C {devices/lab_pin.sym} 20 780 0 0 {name=l67 lab=rc1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l68 lab=vdd}
T {register clock runs three stages behind the gating clock, so the RZ window closes before d moves} 45 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 750 0 0 {name=M9N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 720 0 0 {name=l69 lab=rc1}
C {devices/lab_pin.sym} 230 750 0 0 {name=l70 lab=gp}
C {devices/lab_pin.sym} 270 780 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 270 750 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=M10P L=0.15 W=2.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 720 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 480 750 0 0 {name=l74 lab=rc1}
C {devices/lab_pin.sym} 520 780 0 0 {name=l75 lab=rc2}
C {devices/lab_pin.sym} 520 750 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 750 0 0 {name=M10N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 720 0 0 {name=l77 lab=rc2}
C {devices/lab_pin.sym} 730 750 0 0 {name=l78 lab=rc1}
C {devices/lab_pin.sym} 770 780 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 770 750 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=M11P L=0.15 W=5.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 980 750 0 0 {name=l82 lab=rc2}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l83 lab=cn}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 750 0 0 {name=M11N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 720 0 0 {name=l85 lab=cn}
C {devices/lab_pin.sym} 1230 750 0 0 {name=l86 lab=rc2}
C {devices/lab_pin.sym} 1270 780 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1270 750 0 0 {name=l88 lab=vss}
C {xschem/clocking_register.sym} 1900 100 0 0 {name=xreg0}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l91 lab=cn}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l92 lab=q0}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l93 lab=qb0}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l94 lab=dd0}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l95 lab=ddb0}
C {devices/lab_pin.sym} 1980 140 0 0 {name=l96 lab=d0}
C {xschem/clocking_gate.sym} 2400 100 0 0 {name=xhz0}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2320 140 0 0 {name=l99 lab=q0}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l100 lab=qb0}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l101 lab=gp}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l102 lab=gn}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l103 lab=h0}
C {devices/lab_pin.sym} 2480 120 0 0 {name=l104 lab=hb0}
C {xschem/clocking_gate.sym} 2900 100 0 0 {name=xrz0}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2820 120 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2820 140 0 0 {name=l107 lab=dd0}
C {devices/lab_pin.sym} 2820 160 0 0 {name=l108 lab=ddb0}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l109 lab=gn}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l110 lab=gp}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l111 lab=r0}
C {devices/lab_pin.sym} 2980 120 0 0 {name=l112 lab=rb0}
C {xschem/clocking_register.sym} 1900 400 0 0 {name=xreg1}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l115 lab=cn}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l116 lab=q1}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l117 lab=qb1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l118 lab=dd1}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l119 lab=ddb1}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l120 lab=d1}
C {xschem/clocking_gate.sym} 2400 400 0 0 {name=xhz1}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2320 440 0 0 {name=l123 lab=q1}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l124 lab=qb1}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l125 lab=gp}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l126 lab=gn}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l127 lab=h1}
C {devices/lab_pin.sym} 2480 420 0 0 {name=l128 lab=hb1}
C {xschem/clocking_gate.sym} 2900 400 0 0 {name=xrz1}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2820 420 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2820 440 0 0 {name=l131 lab=dd1}
C {devices/lab_pin.sym} 2820 460 0 0 {name=l132 lab=ddb1}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l133 lab=gn}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l134 lab=gp}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l135 lab=r1}
C {devices/lab_pin.sym} 2980 420 0 0 {name=l136 lab=rb1}
C {xschem/clocking_register.sym} 1900 700 0 0 {name=xreg2}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1820 740 0 0 {name=l139 lab=cn}
C {devices/lab_pin.sym} 1820 760 0 0 {name=l140 lab=q2}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l141 lab=qb2}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l142 lab=dd2}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l143 lab=ddb2}
C {devices/lab_pin.sym} 1980 740 0 0 {name=l144 lab=d2}
C {xschem/clocking_gate.sym} 2400 700 0 0 {name=xhz2}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2320 740 0 0 {name=l147 lab=qb2}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l148 lab=q2}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l149 lab=gp}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l150 lab=gn}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l151 lab=hb2}
C {devices/lab_pin.sym} 2480 720 0 0 {name=l152 lab=h2}
C {xschem/clocking_gate.sym} 2900 700 0 0 {name=xrz2}
C {devices/lab_pin.sym} 2820 700 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2820 740 0 0 {name=l155 lab=ddb2}
C {devices/lab_pin.sym} 2820 760 0 0 {name=l156 lab=dd2}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l157 lab=gn}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l158 lab=gp}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l159 lab=rb2}
C {devices/lab_pin.sym} 2980 720 0 0 {name=l160 lab=r2}
C {xschem/clocking_register.sym} 1900 1000 0 0 {name=xreg3}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1820 1020 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1820 1040 0 0 {name=l163 lab=cn}
C {devices/lab_pin.sym} 1820 1060 0 0 {name=l164 lab=q3}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l165 lab=qb3}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l166 lab=dd3}
C {devices/lab_pin.sym} 1980 1020 0 0 {name=l167 lab=ddb3}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l168 lab=d3}
C {xschem/clocking_gate.sym} 2400 1000 0 0 {name=xhz3}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2320 1020 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2320 1040 0 0 {name=l171 lab=qb3}
C {devices/lab_pin.sym} 2320 1060 0 0 {name=l172 lab=q3}
C {devices/lab_pin.sym} 2320 1080 0 0 {name=l173 lab=gp}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l174 lab=gn}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l175 lab=hb3}
C {devices/lab_pin.sym} 2480 1020 0 0 {name=l176 lab=h3}
C {xschem/clocking_gate.sym} 2900 1000 0 0 {name=xrz3}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2820 1020 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 2820 1040 0 0 {name=l179 lab=ddb3}
C {devices/lab_pin.sym} 2820 1060 0 0 {name=l180 lab=dd3}
C {devices/lab_pin.sym} 2820 1080 0 0 {name=l181 lab=gn}
C {devices/lab_pin.sym} 2820 1100 0 0 {name=l182 lab=gp}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l183 lab=rb3}
C {devices/lab_pin.sym} 2980 1020 0 0 {name=l184 lab=r3}
T {HZ follows q while the clock is low and RZ follows d while it is high. Units 0 and 1 rest at one, units 2 and 3 at zero.} 2200 -100 0 0 0.25 0.25 {}
