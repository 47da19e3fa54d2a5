* Latch state for the tuning search

* Start from code 0011 (d0 = d1 = 1) in the register and the SR latches
.nodeset v(xdut.xclocking.xreg0.s)=1.8 v(xdut.xclocking.xreg0.sb)=0 v(xdut.dd0)=1.8 v(xdut.ddb0)=0
.nodeset v(xdut.xclocking.xreg1.s)=1.8 v(xdut.xclocking.xreg1.sb)=0 v(xdut.dd1)=1.8 v(xdut.ddb1)=0
.nodeset v(xdut.xclocking.xreg2.s)=0 v(xdut.xclocking.xreg2.sb)=1.8 v(xdut.dd2)=0 v(xdut.ddb2)=1.8
.nodeset v(xdut.xclocking.xreg3.s)=0 v(xdut.xclocking.xreg3.sb)=1.8 v(xdut.dd3)=0 v(xdut.ddb3)=1.8
.nodeset v(xdut.q0)=1.8 v(xdut.qb0)=0 v(xdut.q1)=1.8 v(xdut.qb1)=0 v(xdut.q2)=0 v(xdut.qb2)=1.8 v(xdut.q3)=0 v(xdut.qb3)=1.8

* Start the op-amp between its corner operating points, so that Newton
* iteration converges without gmin or source stepping, which drop nodesets.
* The CMFB node and the output-stage bias move most over the corners
* (cmc 0.70 to 0.95 V, vbp 0.83 to 1.21 V), so they sit mid-range.
.nodeset v(xdut.xresonator.xcore.xopamp.tail)=0.29 v(xdut.xresonator.xcore.xopamp.tailx)=0.165 v(xdut.xresonator.xcore.xopamp.o1n)=0.73 v(xdut.xresonator.xcore.xopamp.o1p)=0.73 v(xdut.xresonator.xcore.xopamp.o1c)=0.73
.nodeset v(xdut.xresonator.xcore.xopamp.cmc)=0.77 v(xdut.xresonator.xcore.xopamp.cmg)=0.77 v(xdut.xresonator.xcore.xopamp.cmr)=0.77 v(xdut.xresonator.xcore.xopamp.vbp)=0.93 v(xdut.xresonator.xcore.xopamp.vbc)=0.52 v(xdut.xresonator.xcore.xopamp.vbt)=0.73
.nodeset v(xdut.xresonator.xcore.xopamp.y1n)=1.4 v(xdut.xresonator.xcore.xopamp.y1p)=1.4 v(xdut.xresonator.xcore.xopamp.cms)=0.9 v(xdut.xresonator.xcore.xopamp.ctail)=0.157 v(xdut.xresonator.xcore.xopamp.y13)=1.41 v(xdut.xresonator.xcore.xopamp.y14)=1.41
.nodeset v(xdut.xresonator.xcore.xopamp.zp)=0.9 v(xdut.xresonator.xcore.xopamp.zn)=0.9 v(xdut.xresonator.xcore.xopamp.gp)=0.9 v(xdut.xresonator.xcore.xopamp.gn)=0.9
.nodeset v(xdut.vop)=0.9 v(xdut.von)=0.9 v(xdut.vip)=0.9 v(xdut.vin)=0.9 v(xdut.ibop)=0.67
.nodeset v(xdut.xresonator.xcore.mp)=0.9 v(xdut.xresonator.xcore.mn)=0.9

.control
set trim_latch_nodes = ( xdut.xclocking.xreg0.s xdut.xclocking.xreg0.sb xdut.dd0 xdut.ddb0 xdut.xclocking.xreg1.s xdut.xclocking.xreg1.sb xdut.dd1 xdut.ddb1 xdut.xclocking.xreg2.s xdut.xclocking.xreg2.sb xdut.dd2 xdut.ddb2 xdut.xclocking.xreg3.s xdut.xclocking.xreg3.sb xdut.dd3 xdut.ddb3 xdut.q0 xdut.qb0 xdut.q1 xdut.qb1 xdut.q2 xdut.qb2 xdut.q3 xdut.qb3 )
.endc
