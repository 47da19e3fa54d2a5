v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocking_register: latch open while the clock is low} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=cn}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=a}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=ab}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=y}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=yb}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=d}
T {q and qb settle within the high phase and hold through the low phase, so a latch that is open while the clock is low takes the code at the falling edge and holds it through the next high phase. It closes three stages after the rising edge, before the comparators can move q.} 0 -260 0 0 0.25 0.25 {}
T {a and ab reach only gates. A pass gate here shared the stored charge with the SR latch of the comparator and pulled q 0.45 V off its rail as the window opened.} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=cn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=sbdn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {series NMOS pull the side that must fall, data at the rail side so that the flip of s and sb couples into cn, not q} 45 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=sbdn}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=s}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=cn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=sdn}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=sdn}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=ab}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=sb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=s}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {latch, its PMOS strong enough to follow the falling side at once and weak enough to be written} 45 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=M6 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 270 0 0 {name=l21 lab=s}
C {devices/lab_pin.sym} 230 300 0 0 {name=l22 lab=sb}
C {devices/lab_pin.sym} 270 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 270 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M7 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=s}
C {devices/lab_pin.sym} 520 330 0 0 {name=l27 lab=sb}
C {devices/lab_pin.sym} 520 300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=M8 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 270 0 0 {name=l29 lab=sb}
C {devices/lab_pin.sym} 730 300 0 0 {name=l30 lab=s}
C {devices/lab_pin.sym} 770 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 770 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M9 L=0.15 W=4.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=sb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l35 lab=y}
C {devices/lab_pin.sym} 20 600 0 0 {name=l36 lab=vdd}
T {to the direct DAC and the RZ gate, 25 fF} 45 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 570 0 0 {name=l37 lab=y}
C {devices/lab_pin.sym} 230 600 0 0 {name=l38 lab=sb}
C {devices/lab_pin.sym} 270 630 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 270 600 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M11 L=0.15 W=4.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 570 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 480 600 0 0 {name=l42 lab=s}
C {devices/lab_pin.sym} 520 630 0 0 {name=l43 lab=yb}
C {devices/lab_pin.sym} 520 600 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 570 0 0 {name=l45 lab=yb}
C {devices/lab_pin.sym} 730 600 0 0 {name=l46 lab=s}
C {devices/lab_pin.sym} 770 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 770 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l51 lab=yb}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l52 lab=vdd}
T {cross-coupled pair aligns the direct DAC edges} 1045 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=M14 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l53 lab=yb}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l58 lab=yb}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l59 lab=y}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 600 0 0 {name=M16 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 570 0 0 {name=l61 lab=y}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l62 lab=yb}
C {devices/lab_pin.sym} 1770 630 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1770 600 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 lab=sb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 lab=d}
C {devices/lab_pin.sym} 20 900 0 0 {name=l68 lab=vdd}
T {to the output pin, 20 fF} 45 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 900 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 870 0 0 {name=l69 lab=d}
C {devices/lab_pin.sym} 230 900 0 0 {name=l70 lab=sb}
C {devices/lab_pin.sym} 270 930 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 270 900 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M19 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 870 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=l74 lab=s}
C {devices/lab_pin.sym} 520 930 0 0 {name=l75 lab=spare}
C {devices/lab_pin.sym} 520 900 0 0 {name=l76 lab=vdd}
T {dummy, balances the load on s and sb} 545 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 900 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 870 0 0 {name=l77 lab=spare}
C {devices/lab_pin.sym} 730 900 0 0 {name=l78 lab=s}
C {devices/lab_pin.sym} 770 930 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 770 900 0 0 {name=l80 lab=vss}
