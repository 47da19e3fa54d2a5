chaband power-up of the resonator

.include ../spice/core.spice
.include ../spice/chaband.spice
.include host_iref.spice

* A mid code, since the sweep would need a settled chip
.param code=12
.param tramp=1u
.param tsettle=3u
.csparam tend={tramp+tsettle}

* Supply ramp from 0 V, with no nodeset or initial condition anywhere
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vhost vhost 0 {vdd}
Xiref vhost iref host_iref
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 50

* Inputs held at the common mode from 50 Ohm
Rinp vcm_source inp 50
Rinn vcm_source inn 50

* Clock held low
Vclk clk_source 0 0
Rclk clk_source clk 50

Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}

Xdut vdd 0 inp inn vcm iref clk t0 t1 t2 t3 t4 d0 d1 d2 d3 chaband

Cd0 d0 0 20f
Cd1 d1 0 20f
Cd2 d2 0 20f
Cd3 d3 0 20f

.control
save v(xdut.vop) v(xdut.von) v(vdd)
let stop = tend
tran 2n $&stop 0 5n

* Judge the outputs over the last 200 ns
let from = tend - 200n
let output_cm_wave = (v(xdut.vop)+v(xdut.von))/2
let output_diff_wave = v(xdut.vop)-v(xdut.von)
meas tran output_cm avg output_cm_wave from=$&from to=$&stop
meas tran output_diff avg output_diff_wave from=$&from to=$&stop
let cm_error_mv = (output_cm - 0.9)*1000
let diff_mv = output_diff*1000
print cm_error_mv
print diff_mv
.endc
.end
