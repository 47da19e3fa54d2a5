* Operating-point start for the drawn core in the whole top level

* The same start as the schematic core's, with the extracted netlist's flat
* names of the op-amp's nodes

.include trim_latch.inc
.include chip_state.inc

* Start the op-amp between its corner operating points, so that Newton
* iteration converges without gmin or source stepping, which drop nodesets.
* The CMFB node and the output-stage bias move most over the corners
* (cmc 0.70 to 0.95 V, vbp 0.83 to 1.21 V), so they sit mid-range.
.nodeset v(xdut.xresonator.xcore.xopamp_tail)=0.29 v(xdut.xresonator.xcore.xopamp_tailx)=0.165 v(xdut.xresonator.xcore.xopamp_o1n)=0.73 v(xdut.xresonator.xcore.xopamp_o1p)=0.73 v(xdut.xresonator.xcore.xopamp_o1c)=0.73
.nodeset v(xdut.xresonator.xcore.xopamp_cmc)=0.77 v(xdut.xresonator.xcore.xopamp_cmg)=0.77 v(xdut.xresonator.xcore.xopamp_cmr)=0.77 v(xdut.xresonator.xcore.xopamp_vbp)=0.93 v(xdut.xresonator.xcore.xopamp_vbc)=0.52 v(xdut.xresonator.xcore.xopamp_vbt)=0.73
.nodeset v(xdut.xresonator.xcore.xopamp_y1n)=1.4 v(xdut.xresonator.xcore.xopamp_y1p)=1.4 v(xdut.xresonator.xcore.xopamp_cms)=0.9 v(xdut.xresonator.xcore.xopamp_ctail)=0.157 v(xdut.xresonator.xcore.xopamp_y13)=1.41 v(xdut.xresonator.xcore.xopamp_y14)=1.41
.nodeset v(xdut.xresonator.xcore.xopamp_zp)=0.9 v(xdut.xresonator.xcore.xopamp_zn)=0.9 v(xdut.xresonator.xcore.xopamp_gp)=0.9 v(xdut.xresonator.xcore.xopamp_gn)=0.9
.nodeset v(xdut.vop)=0.9 v(xdut.von)=0.9 v(xdut.vip)=0.9 v(xdut.vin)=0.9 v(xdut.ibop)=0.67
.nodeset v(xdut.xresonator.xcore.mp)=0.9 v(xdut.xresonator.xcore.mn)=0.9
