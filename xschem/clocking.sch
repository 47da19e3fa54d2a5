v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocking: clock buffers, falling-edge register, HZ and RZ gating, direct drive} -400 -700 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=nclk}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2P L=0.15 W=2.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=nclk}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=gnpre}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 120 0 0 {name=l13 lab=gnpre}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=nclk}
C {devices/lab_pin.sym} 320 180 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3P L=0.15 W=5.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=gnpre}
C {devices/lab_pin.sym} 520 30 0 0 {name=l19 lab=gn}
C {devices/lab_pin.sym} 520 0 0 0 {name=l20 lab=vdd}
T {gating clock, complement} 545 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M3N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 120 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 480 150 0 0 {name=l22 lab=gnpre}
C {devices/lab_pin.sym} 520 180 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 150 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M4N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=l25 lab=nclk}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 320 430 0 0 {name=l27 lab=gppre}
C {devices/lab_pin.sym} 320 400 0 0 {name=l28 lab=vss}
T {always-on pass gate stands in for one inverter delay} 345 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=M4P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 520 0 0 {name=l29 lab=nclk}
C {devices/lab_pin.sym} 280 550 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 320 580 0 0 {name=l31 lab=gppre}
C {devices/lab_pin.sym} 320 550 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M5P L=0.15 W=5.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 370 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 480 400 0 0 {name=l34 lab=gppre}
C {devices/lab_pin.sym} 520 430 0 0 {name=l35 lab=gp}
C {devices/lab_pin.sym} 520 400 0 0 {name=l36 lab=vdd}
T {gating clock, true} 545 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=M5N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 520 0 0 {name=l37 lab=gp}
C {devices/lab_pin.sym} 480 550 0 0 {name=l38 lab=gppre}
C {devices/lab_pin.sym} 520 580 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 550 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M6P L=0.15 W=2.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=nclk}
C {devices/lab_pin.sym} 820 30 0 0 {name=l43 lab=ck1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 lab=vdd}
T {comparator clock, four inversions like the gating path} 845 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M6N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 120 0 0 {name=l45 lab=ck1}
C {devices/lab_pin.sym} 780 150 0 0 {name=l46 lab=nclk}
C {devices/lab_pin.sym} 820 180 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7P L=0.15 W=5.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 lab=ck1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l51 lab=ck2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M7N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l53 lab=ck2}
C {devices/lab_pin.sym} 980 150 0 0 {name=l54 lab=ck1}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8P L=0.15 W=16.200000000000003 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=4.698 as=4.698 pd=32.98 ps=32.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 lab=ck2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l59 lab=ck}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l60 lab=vdd}
T {drives the hold switches and local inverters of four comparators} 1245 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M8N L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l61 lab=ck}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l62 lab=ck2}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M9P L=0.15 W=1.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3915 as=0.3915 pd=3.28 ps=3.28 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l66 lab=gp}
C {devices/lab_pin.sym} 820 430 0 0 {name=l67 lab=rc1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l68 lab=vdd}
T {register clocks run three stages behind the gating clocks so that the RZ window closes before d moves} 845 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=M9N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 520 0 0 {name=l69 lab=rc1}
C {devices/lab_pin.sym} 780 550 0 0 {name=l70 lab=gp}
C {devices/lab_pin.sym} 820 580 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 550 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M10P L=0.15 W=2.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l74 lab=rc1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l75 lab=rc2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=M10N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l77 lab=rc2}
C {devices/lab_pin.sym} 980 550 0 0 {name=l78 lab=rc1}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M11P L=0.15 W=5.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l82 lab=rc2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l83 lab=cn}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=M11N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l85 lab=cn}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l86 lab=rc2}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M12P L=0.15 W=1.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.3915 as=0.3915 pd=3.28 ps=3.28 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l90 lab=gn}
C {devices/lab_pin.sym} 820 830 0 0 {name=l91 lab=rc3}
C {devices/lab_pin.sym} 820 800 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 950 0 0 {name=M12N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 920 0 0 {name=l93 lab=rc3}
C {devices/lab_pin.sym} 780 950 0 0 {name=l94 lab=gn}
C {devices/lab_pin.sym} 820 980 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 820 950 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M13P L=0.15 W=2.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l98 lab=rc3}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l99 lab=rc4}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=M13N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l101 lab=rc4}
C {devices/lab_pin.sym} 980 950 0 0 {name=l102 lab=rc3}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M14P L=0.15 W=5.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l106 lab=rc4}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l107 lab=cp}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=M14N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l109 lab=cp}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l110 lab=rc4}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l112 lab=vss}
C {xschem/clocking_register.sym} 1700 100 0 0 {name=xreg0}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1620 140 0 0 {name=l115 lab=cp}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l116 lab=cn}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l117 lab=q0}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l118 lab=qb0}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l119 lab=dr0}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l120 lab=drb0}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l121 lab=dd0}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l122 lab=ddb0}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l123 lab=d0}
C {xschem/clocking_register.sym} 1700 400 0 0 {name=xreg1}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l126 lab=cp}
C {devices/lab_pin.sym} 1620 460 0 0 {name=l127 lab=cn}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l128 lab=q1}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l129 lab=qb1}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l130 lab=dr1}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l131 lab=drb1}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l132 lab=dd1}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l133 lab=ddb1}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l134 lab=d1}
C {xschem/clocking_register.sym} 1700 700 0 0 {name=xreg2}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1620 740 0 0 {name=l137 lab=cp}
C {devices/lab_pin.sym} 1620 760 0 0 {name=l138 lab=cn}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l139 lab=q2}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l140 lab=qb2}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l141 lab=dr2}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l142 lab=drb2}
C {devices/lab_pin.sym} 1780 740 0 0 {name=l143 lab=dd2}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l144 lab=ddb2}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l145 lab=d2}
C {xschem/clocking_register.sym} 1700 1000 0 0 {name=xreg3}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1620 1020 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1620 1040 0 0 {name=l148 lab=cp}
C {devices/lab_pin.sym} 1620 1060 0 0 {name=l149 lab=cn}
C {devices/lab_pin.sym} 1620 1080 0 0 {name=l150 lab=q3}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l151 lab=qb3}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l152 lab=dr3}
C {devices/lab_pin.sym} 1780 1020 0 0 {name=l153 lab=drb3}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l154 lab=dd3}
C {devices/lab_pin.sym} 1780 1060 0 0 {name=l155 lab=ddb3}
C {devices/lab_pin.sym} 1780 1080 0 0 {name=l156 lab=d3}
C {xschem/clocking_gate.sym} 2200 100 0 0 {name=xhz0}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l159 lab=gp}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l160 lab=gn}
C {devices/lab_pin.sym} 2120 140 0 0 {name=l161 lab=q0}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l162 lab=qb0}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l163 lab=h0}
C {devices/lab_pin.sym} 2280 120 0 0 {name=l164 lab=hb0}
C {xschem/clocking_gate.sym} 2700 100 0 0 {name=xrz0}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2620 120 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2620 180 0 0 {name=l167 lab=gn}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l168 lab=gp}
C {devices/lab_pin.sym} 2620 140 0 0 {name=l169 lab=dr0}
C {devices/lab_pin.sym} 2620 160 0 0 {name=l170 lab=drb0}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l171 lab=r0}
C {devices/lab_pin.sym} 2780 120 0 0 {name=l172 lab=rb0}
C {xschem/clocking_gate.sym} 2200 400 0 0 {name=xhz1}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2120 420 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l175 lab=gp}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l176 lab=gn}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l177 lab=q1}
C {devices/lab_pin.sym} 2120 460 0 0 {name=l178 lab=qb1}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l179 lab=h1}
C {devices/lab_pin.sym} 2280 420 0 0 {name=l180 lab=hb1}
C {xschem/clocking_gate.sym} 2700 400 0 0 {name=xrz1}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2620 420 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l183 lab=gn}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l184 lab=gp}
C {devices/lab_pin.sym} 2620 440 0 0 {name=l185 lab=dr1}
C {devices/lab_pin.sym} 2620 460 0 0 {name=l186 lab=drb1}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l187 lab=r1}
C {devices/lab_pin.sym} 2780 420 0 0 {name=l188 lab=rb1}
C {xschem/clocking_gate.sym} 2200 700 0 0 {name=xhz2}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l191 lab=gp}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l192 lab=gn}
C {devices/lab_pin.sym} 2120 740 0 0 {name=l193 lab=qb2}
C {devices/lab_pin.sym} 2120 760 0 0 {name=l194 lab=q2}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l195 lab=hb2}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l196 lab=h2}
C {xschem/clocking_gate.sym} 2700 700 0 0 {name=xrz2}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2620 720 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2620 780 0 0 {name=l199 lab=gn}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l200 lab=gp}
C {devices/lab_pin.sym} 2620 740 0 0 {name=l201 lab=drb2}
C {devices/lab_pin.sym} 2620 760 0 0 {name=l202 lab=dr2}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l203 lab=rb2}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l204 lab=r2}
C {xschem/clocking_gate.sym} 2200 1000 0 0 {name=xhz3}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2120 1020 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2120 1080 0 0 {name=l207 lab=gp}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l208 lab=gn}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l209 lab=qb3}
C {devices/lab_pin.sym} 2120 1060 0 0 {name=l210 lab=q3}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l211 lab=hb3}
C {devices/lab_pin.sym} 2280 1020 0 0 {name=l212 lab=h3}
C {xschem/clocking_gate.sym} 2700 1000 0 0 {name=xrz3}
C {devices/lab_pin.sym} 2620 1000 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 2620 1020 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2620 1080 0 0 {name=l215 lab=gn}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l216 lab=gp}
C {devices/lab_pin.sym} 2620 1040 0 0 {name=l217 lab=drb3}
C {devices/lab_pin.sym} 2620 1060 0 0 {name=l218 lab=dr3}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l219 lab=rb3}
C {devices/lab_pin.sym} 2780 1020 0 0 {name=l220 lab=r3}
T {HZ follows q while the clock is low and RZ follows d while it is high. Units 0 and 1 rest at one, units 2 and 3 at zero.} 2200 -100 0 0 0.25 0.25 {}
