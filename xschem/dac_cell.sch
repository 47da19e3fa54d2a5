v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC unit cell} 40 -60 0 0 0.4 0.4 {}
C {devices/iopin.sym} 50 50 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 50 70 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 50 90 0 0 {name=p3 lab=ctl}
C {devices/ipin.sym} 50 110 0 0 {name=p4 lab=ctlb}
C {devices/iopin.sym} 50 130 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} 50 150 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 50 170 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} 50 190 0 0 {name=p8 lab=vcn}
C {devices/ipin.sym} 50 210 0 0 {name=p9 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 300 0 0 {name=M5 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {return to outp, lvt for a low Vsg, narrow to keep the virtual-ground capacitance near 1 fF a cell, 1.67 uA} 730 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 330 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 660 300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 700 270 0 0 {name=l3 lab=ep}
C {devices/lab_pin.sym} 700 300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=R2 W=0.35 L=270.3 model=res_high_po spiceprefix=X mult=1}
T {270 k, 0.45 V at 1.67 uA: return noise well under the sink's} 730 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 170 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 700 230 0 0 {name=l6 lab=ep}
C {devices/lab_pin.sym} 680 200 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 300 0 0 {name=M6 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {return to outn, as M5} 1130 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l8 lab=outn}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l10 lab=eq}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l11 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1100 200 0 0 {name=R3 W=0.35 L=270.3 model=res_high_po spiceprefix=X mult=1}
T {as R2} 1130 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l13 lab=eq}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {steering, lvt and short so that c stays above 0.8 V at ss with the gate at vdd} 120 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 280 400 0 0 {name=l16 lab=ctl}
C {devices/lab_pin.sym} 320 430 0 0 {name=l17 lab=c}
C {devices/lab_pin.sym} 320 400 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {steering, as M3} 540 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 370 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} 480 400 0 0 {name=l20 lab=ctlb}
C {devices/lab_pin.sym} 520 430 0 0 {name=l21 lab=c}
C {devices/lab_pin.sym} 520 400 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {cascode, lvt and wide to keep vcn inside the bias mirror's range} 440 490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 470 0 0 {name=l23 lab=c}
C {devices/lab_pin.sym} 380 500 0 0 {name=l24 lab=vcn}
C {devices/lab_pin.sym} 420 530 0 0 {name=l25 lab=s}
C {devices/lab_pin.sym} 420 500 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {source, 8 um2 for 1.2 mV of Vt sigma (0.23% of the unit with R1)} 440 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l27 lab=s}
C {devices/lab_pin.sym} 380 600 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l29 lab=e}
C {devices/lab_pin.sym} 420 600 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 700 0 0 {name=R1 W=0.69 L=285.1 model=res_high_po spiceprefix=X mult=1}
T {135 k, 0.45 V at 3.33 uA: sets noise and matching (0.15%)} 450 690 0 0 0.2 0.2 {}
T {Keep the generic res_high_po with W. ngspice ignores the m of a parent X line
on the fixed-width res_high_po_0p69 wrapper, so a multiplied unit would keep one resistor.} 450 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 670 0 0 {name=l31 lab=e}
C {devices/lab_pin.sym} 420 730 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 400 700 0 0 {name=l33 lab=vss}
