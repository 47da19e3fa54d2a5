* Latch state for the tuning search

* Start from code 0011 (d0 = d1 = 1) in the register and the SR latches
.nodeset v(xdut.xclocking.xreg0.s)=1.8 v(xdut.xclocking.xreg0.sb)=0 v(xdut.dd0)=1.8 v(xdut.ddb0)=0
.nodeset v(xdut.xclocking.xreg1.s)=1.8 v(xdut.xclocking.xreg1.sb)=0 v(xdut.dd1)=1.8 v(xdut.ddb1)=0
.nodeset v(xdut.xclocking.xreg2.s)=0 v(xdut.xclocking.xreg2.sb)=1.8 v(xdut.dd2)=0 v(xdut.ddb2)=1.8
.nodeset v(xdut.xclocking.xreg3.s)=0 v(xdut.xclocking.xreg3.sb)=1.8 v(xdut.dd3)=0 v(xdut.ddb3)=1.8
.nodeset v(xdut.q0)=1.8 v(xdut.qb0)=0 v(xdut.q1)=1.8 v(xdut.qb1)=0 v(xdut.q2)=0 v(xdut.qb2)=1.8 v(xdut.q3)=0 v(xdut.qb3)=1.8

.control
set trim_latch_nodes = ( xdut.xclocking.xreg0.s xdut.xclocking.xreg0.sb xdut.dd0 xdut.ddb0 xdut.xclocking.xreg1.s xdut.xclocking.xreg1.sb xdut.dd1 xdut.ddb1 xdut.xclocking.xreg2.s xdut.xclocking.xreg2.sb xdut.dd2 xdut.ddb2 xdut.xclocking.xreg3.s xdut.xclocking.xreg3.sb xdut.dd3 xdut.ddb3 xdut.q0 xdut.qb0 xdut.q1 xdut.qb1 xdut.q2 xdut.qb2 xdut.q3 xdut.qb3 )
.endc
