* Latch state for the tuning search

* Start from code 0011 (d0 = d1 = 1) in the register and the SR latches
.nodeset v(xdut.xclocking.xreg0.ma)=1.8 v(xdut.xclocking.xreg0.mab)=0 v(xdut.xclocking.xreg0.s)=1.8 v(xdut.xclocking.xreg0.sb)=0
.nodeset v(xdut.xclocking.xreg1.ma)=1.8 v(xdut.xclocking.xreg1.mab)=0 v(xdut.xclocking.xreg1.s)=1.8 v(xdut.xclocking.xreg1.sb)=0
.nodeset v(xdut.xclocking.xreg2.ma)=0 v(xdut.xclocking.xreg2.mab)=1.8 v(xdut.xclocking.xreg2.s)=0 v(xdut.xclocking.xreg2.sb)=1.8
.nodeset v(xdut.xclocking.xreg3.ma)=0 v(xdut.xclocking.xreg3.mab)=1.8 v(xdut.xclocking.xreg3.s)=0 v(xdut.xclocking.xreg3.sb)=1.8
.nodeset v(xdut.q0)=1.8 v(xdut.qb0)=0 v(xdut.q1)=1.8 v(xdut.qb1)=0 v(xdut.q2)=0 v(xdut.qb2)=1.8 v(xdut.q3)=0 v(xdut.qb3)=1.8

* Hold each latch node at its rail through 10 kOhm while the operating point
* is found, and let go 10 ps into a transient. ngspice falls back to gmin
* stepping on this circuit, which drops nodesets and leaves a latch at its
* metastable point. The switches are the testbench's, outside the IP.
Vhold hold 0 pwl(0 1 10p 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10k roff=1e15
Shold0 xdut.xclocking.xreg0.ma vdd hold 0 hold_switch
Shold1 xdut.xclocking.xreg0.mab 0 hold 0 hold_switch
Shold2 xdut.xclocking.xreg0.s vdd hold 0 hold_switch
Shold3 xdut.xclocking.xreg0.sb 0 hold 0 hold_switch
Shold4 xdut.xclocking.xreg1.ma vdd hold 0 hold_switch
Shold5 xdut.xclocking.xreg1.mab 0 hold 0 hold_switch
Shold6 xdut.xclocking.xreg1.s vdd hold 0 hold_switch
Shold7 xdut.xclocking.xreg1.sb 0 hold 0 hold_switch
Shold8 xdut.xclocking.xreg2.ma 0 hold 0 hold_switch
Shold9 xdut.xclocking.xreg2.mab vdd hold 0 hold_switch
Shold10 xdut.xclocking.xreg2.s 0 hold 0 hold_switch
Shold11 xdut.xclocking.xreg2.sb vdd hold 0 hold_switch
Shold12 xdut.xclocking.xreg3.ma 0 hold 0 hold_switch
Shold13 xdut.xclocking.xreg3.mab vdd hold 0 hold_switch
Shold14 xdut.xclocking.xreg3.s 0 hold 0 hold_switch
Shold15 xdut.xclocking.xreg3.sb vdd hold 0 hold_switch
Shold16 xdut.q0 vdd hold 0 hold_switch
Shold17 xdut.qb0 0 hold 0 hold_switch
Shold18 xdut.q1 vdd hold 0 hold_switch
Shold19 xdut.qb1 0 hold 0 hold_switch
Shold20 xdut.q2 0 hold 0 hold_switch
Shold21 xdut.qb2 vdd hold 0 hold_switch
Shold22 xdut.q3 0 hold 0 hold_switch
Shold23 xdut.qb3 vdd hold 0 hold_switch

.control
set trim_latch_nodes = ( xdut.xclocking.xreg0.ma xdut.xclocking.xreg0.mab xdut.xclocking.xreg0.s xdut.xclocking.xreg0.sb xdut.xclocking.xreg1.ma xdut.xclocking.xreg1.mab xdut.xclocking.xreg1.s xdut.xclocking.xreg1.sb xdut.xclocking.xreg2.ma xdut.xclocking.xreg2.mab xdut.xclocking.xreg2.s xdut.xclocking.xreg2.sb xdut.xclocking.xreg3.ma xdut.xclocking.xreg3.mab xdut.xclocking.xreg3.s xdut.xclocking.xreg3.sb xdut.q0 xdut.qb0 xdut.q1 xdut.qb1 xdut.q2 xdut.qb2 xdut.q3 xdut.qb3 )
.endc
