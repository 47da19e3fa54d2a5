v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocking_gate: one DAC unit, gated true and complement lines} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=p}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=n}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=x}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=y}
T {Each line passes one NMOS-driven and one PMOS-driven edge, so the two paths track over the corners. NOR PMOS 4.5 um, NOR NMOS 1.2 um and NAND PMOS 2 um set equal delays through them at the three corners.} 0 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=norup}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {series PMOS, clock input at the rail side} 45 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M2 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=norup}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=nor}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=nor}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M4 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=nor}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=p}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=nand}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=n}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l23 lab=nand}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l25 lab=nand}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l27 lab=nanddn}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 -30 0 0 {name=l29 lab=nanddn}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l30 lab=n}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l32 lab=vss}
T {series NMOS, clock input at the rail side} 1795 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M9P L=0.15 W=3.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.102 as=1.102 pd=8.18 ps=8.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=nor}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=x}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {drives a steering gate and about 20 fF of wire, P/N 2.5 for equal rise and fall} 45 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=M9N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 270 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 230 300 0 0 {name=l38 lab=nor}
C {devices/lab_pin.sym} 270 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 270 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M10P L=0.15 W=3.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.102 as=1.102 pd=8.18 ps=8.18 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l42 lab=nand}
C {devices/lab_pin.sym} 520 330 0 0 {name=l43 lab=y}
C {devices/lab_pin.sym} 520 300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=M10N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 270 0 0 {name=l45 lab=y}
C {devices/lab_pin.sym} 730 300 0 0 {name=l46 lab=nand}
C {devices/lab_pin.sym} 770 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 770 300 0 0 {name=l48 lab=vss}
