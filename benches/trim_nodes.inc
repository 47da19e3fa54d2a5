* Operating-point start for the schematic core in the whole top level

.include trim_latch.inc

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
