v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 40 -80 0 0 0.4 0.4 {}
C {devices/iopin.sym} 50 50 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 50 70 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 50 90 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 50 110 0 0 {name=p4 lab=ibop}
C {devices/opin.sym} 50 130 0 0 {name=p5 lab=ibq}
C {devices/opin.sym} 50 150 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} 50 170 0 0 {name=p7 lab=vcn}
C {devices/opin.sym} 50 190 0 0 {name=p8 lab=vbp}
C {devices/opin.sym} 50 210 0 0 {name=p9 lab=vbnd}
C {devices/opin.sym} 50 230 0 0 {name=p10 lab=vcnd}
C {devices/opin.sym} 50 250 0 0 {name=p11 lab=vbpd}
T {iref mirror, 0.15 V degeneration, 3.33 uA per unit} 300 40 0 0 0.3 0.3 {}
T {The return replicas hang on plain mirrors because a copy of the degenerated
DAC sink does not fit under them at ss, where vbp falls to 0.42 V.} 300 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MI L=4 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {iref diode, 16 um2 per unit} 340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 320 180 0 0 {name=l2 lab=ei}
C {devices/lab_pin.sym} 280 150 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 320 150 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 250 0 0 {name=RI W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=3}
T {45 k per unit} 350 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 220 0 0 {name=l5 lab=ei}
C {devices/lab_pin.sym} 320 280 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 300 250 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN1 L=4 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {10 uA into the return replica} 340 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l8 lab=vbp}
C {devices/lab_pin.sym} 320 430 0 0 {name=l9 lab=en1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 320 400 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 500 0 0 {name=RN1 W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=3}
T {as RI} 350 490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 470 0 0 {name=l12 lab=en1}
C {devices/lab_pin.sym} 320 530 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 300 500 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=MN2 L=4 W=4 nf=1 mult=6 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {20 uA into the pmos mirror} 340 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 620 0 0 {name=l15 lab=dg}
C {devices/lab_pin.sym} 320 680 0 0 {name=l16 lab=en2}
C {devices/lab_pin.sym} 280 650 0 0 {name=l17 lab=iref}
C {devices/lab_pin.sym} 320 650 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 750 0 0 {name=RN2 W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=6}
T {as RI} 350 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 720 0 0 {name=l19 lab=en2}
C {devices/lab_pin.sym} 320 780 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 300 750 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MN3 L=4 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {10 uA into the direct return replica} 340 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 870 0 0 {name=l22 lab=vbpd}
C {devices/lab_pin.sym} 320 930 0 0 {name=l23 lab=en3}
C {devices/lab_pin.sym} 280 900 0 0 {name=l24 lab=iref}
C {devices/lab_pin.sym} 320 900 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 1000 0 0 {name=RN3 W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=3}
T {as RI} 350 990 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 0 {name=l26 lab=en3}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l28 lab=vss}
T {Return replicas, copies of M5 and R2 of dac_cell} 800 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 820 150 0 0 {name=RP W=0.35 L=270.3 model=res_high_po spiceprefix=X mult=6}
T {as R2 of dac_cell} 850 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 120 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 820 180 0 0 {name=l30 lab=epp}
C {devices/lab_pin.sym} 800 150 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=MP L=1 W=1 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {six halves at 1.67 uA, main DACs} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 280 0 0 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 820 220 0 0 {name=l33 lab=epp}
C {devices/lab_pin.sym} 780 250 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 820 250 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 820 400 0 0 {name=RPD W=0.35 L=270.3 model=res_high_po spiceprefix=X mult=12}
T {as R2 of dac_cell} 850 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 370 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 0 {name=l37 lab=epd}
C {devices/lab_pin.sym} 800 400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MPD L=1 W=1 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {twelve halves at 0.83 uA, direct DAC} 840 490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 530 0 0 {name=l39 lab=vbpd}
C {devices/lab_pin.sym} 820 470 0 0 {name=l40 lab=epd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l41 lab=vbpd}
C {devices/lab_pin.sym} 820 500 0 0 {name=l42 lab=vdd}
T {PMOS mirror, 0.15 V degeneration, 3.33 uA per unit} 1300 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1320 150 0 0 {name=RG W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=6}
T {45 k per unit} 1350 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l44 lab=eg}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 250 0 0 {name=MG L=4 W=8 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {diode, lvt for headroom at ss, 32 um2 per unit} 1340 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l46 lab=dg}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l47 lab=eg}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l48 lab=dg}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1320 400 0 0 {name=RGQ W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=6}
T {as RG} 1350 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l51 lab=egq}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 500 0 0 {name=MGQ L=4 W=8 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {20 uA to the threshold network} 1340 490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l53 lab=ibq}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l54 lab=egq}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l55 lab=dg}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1320 650 0 0 {name=RGN W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=6}
T {as RG} 1350 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 620 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l58 lab=egn}
C {devices/lab_pin.sym} 1300 650 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 750 0 0 {name=MGN L=4 W=8 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {20 uA into the main replica} 1340 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l61 lab=egn}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l62 lab=dg}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1320 900 0 0 {name=RGD W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=3}
T {as RG} 1350 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l65 lab=egd}
C {devices/lab_pin.sym} 1300 900 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1000 0 0 {name=MGD L=4 W=8 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {10 uA into the direct replica} 1340 990 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l67 lab=vbnd}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l68 lab=egd}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l69 lab=dg}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1320 1150 0 0 {name=RGC W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=3}
T {as RG} 1350 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1120 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1320 1180 0 0 {name=l72 lab=egc}
C {devices/lab_pin.sym} 1300 1150 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1250 0 0 {name=MGC L=4 W=8 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {10 uA into the cascode bias} 1340 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1280 0 0 {name=l74 lab=vcn}
C {devices/lab_pin.sym} 1320 1220 0 0 {name=l75 lab=egc}
C {devices/lab_pin.sym} 1280 1250 0 0 {name=l76 lab=dg}
C {devices/lab_pin.sym} 1320 1250 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1320 1400 0 0 {name=RGE W=0.69 L=94.3 model=res_high_po spiceprefix=X mult=1}
T {as RG} 1350 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l79 lab=ege}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1500 0 0 {name=MGE L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {3.33 uA into the direct cascode bias} 1340 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l81 lab=vcnd}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l82 lab=ege}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l83 lab=dg}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l84 lab=vdd}
T {Main replica, six copies of the dac_cell sink at 3.33 uA} 1800 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 150 0 0 {name=M2R L=0.5 W=4 nf=1 mult=6 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {as M2 of dac_cell} 1840 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l86 lab=sr}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l87 lab=vcn}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M1R L=2 W=4 nf=1 mult=6 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {as M1 of dac_cell} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l89 lab=sr}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l90 lab=er}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 350 0 0 {name=R1R W=0.69 L=285.1 model=res_high_po spiceprefix=X mult=6}
T {as R1 of dac_cell} 1850 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l93 lab=er}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 250 0 0 {name=CF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, holds vbn against switching kicks} 1980 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1950 220 0 0 {name=l96 lab=vbn}
C {devices/lab_pin.sym} 1950 280 0 0 {name=l97 lab=vss}
T {Cascode bias, source node of the units at 0.65 V} 1800 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MC L=0.5 W=4 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {as M2 of dac_cell at the same current} 1840 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l98 lab=vcn}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l99 lab=xc}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l100 lab=vcn}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 700 0 0 {name=RC W=0.69 L=412.3 model=res_high_po spiceprefix=X mult=3}
T {195 k, 0.65 V at 3.33 uA, tracks R1} 1850 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l102 lab=xc}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1800 700 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 600 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF} 1980 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1950 570 0 0 {name=l105 lab=vcn}
C {devices/lab_pin.sym} 1950 630 0 0 {name=l106 lab=vss}
T {Direct replica, six copies at 1.67 uA (0.22 V on R1)} 2300 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 150 0 0 {name=M2RD L=0.5 W=4 nf=1 mult=6 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {as M2 of dac_cell} 2340 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l107 lab=vbnd}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l108 lab=srd}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l109 lab=vcnd}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 250 0 0 {name=M1RD L=2 W=4 nf=1 mult=6 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {as M1 of dac_cell} 2340 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l111 lab=srd}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l112 lab=erd}
C {devices/lab_pin.sym} 2280 250 0 0 {name=l113 lab=vbnd}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 350 0 0 {name=R1RD W=0.69 L=285.1 model=res_high_po spiceprefix=X mult=6}
T {as R1 of dac_cell} 2350 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l115 lab=erd}
C {devices/lab_pin.sym} 2320 380 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2300 350 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 250 0 0 {name=CFD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF} 2480 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2450 220 0 0 {name=l118 lab=vbnd}
C {devices/lab_pin.sym} 2450 280 0 0 {name=l119 lab=vss}
T {Direct cascode bias, source node at 0.37 V} 2300 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 600 0 0 {name=MCD L=0.5 W=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {as M2 of dac_cell at 1.67 uA} 2340 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l120 lab=vcnd}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l121 lab=xcd}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l122 lab=vcnd}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 700 0 0 {name=RCD W=0.69 L=476.1 model=res_high_po spiceprefix=X mult=2}
T {225 k, 0.37 V at 1.67 uA} 2350 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l124 lab=xcd}
C {devices/lab_pin.sym} 2320 730 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2300 700 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 600 0 0 {name=CCD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF} 2480 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2450 570 0 0 {name=l127 lab=vcnd}
C {devices/lab_pin.sym} 2450 630 0 0 {name=l128 lab=vss}
T {Constant-gm core, K = 4, gm of MA close to 1/RB} 2800 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 150 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {lvt, the stack must fit 1.71 V at ss} 2840 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l129 lab=vgn}
C {devices/lab_pin.sym} 2820 120 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l131 lab=vgp}
C {devices/lab_pin.sym} 2820 150 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 150 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {diode, as MP1} 3040 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l133 lab=vgp}
C {devices/lab_pin.sym} 3020 120 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l135 lab=vgp}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 150 0 0 {name=MP3 L=2 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {20 uA to the op-amp} 3240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l137 lab=ibop}
C {devices/lab_pin.sym} 3220 120 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 3180 150 0 0 {name=l139 lab=vgp}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 300 0 0 {name=MA L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {lvt like the op-amp input pair} 2840 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l141 lab=vgn}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l143 lab=vgn}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 300 0 0 {name=MB L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {four times MA, one device for one mismatch draw} 3040 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l145 lab=vgp}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l146 lab=eb}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l147 lab=vgn}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3020 400 0 0 {name=RB W=0.69 L=20.2 model=res_high_po spiceprefix=X mult=1}
T {10 k, same poly as Rin so that the op-amp GBW tracks 1/(Rin Cq)} 3050 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l149 lab=eb}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 3000 400 0 0 {name=l151 lab=vss}
T {Start-up, kicks vgp down while vgn is low} 2800 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 620 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {weak pull-up, about 0.6 uA} 2840 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 650 0 0 {name=l152 lab=st}
C {devices/lab_pin.sym} 2820 590 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2780 620 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2820 620 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 750 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {sense, pulls st low once vgn is up} 2840 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l156 lab=st}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l158 lab=vgn}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {kick, off with st low} 3040 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 720 0 0 {name=l160 lab=vgp}
C {devices/lab_pin.sym} 3020 780 0 0 {name=l161 lab=vgn}
C {devices/lab_pin.sym} 2980 750 0 0 {name=l162 lab=st}
C {devices/lab_pin.sym} 3020 750 0 0 {name=l163 lab=vss}
