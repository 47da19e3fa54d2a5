* chaband with its host, around whichever resonator core the deck includes

.include ../spice/chaband.spice
.include host_iref.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}
Xiref vhost iref host_iref
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 50

* Static tuning pins from the parameter code
.param code=12
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}

Xdut vdd 0 inp inn vcm iref clk t0 t1 t2 t3 t4 d0 d1 d2 d3 chaband

* Output pins drive a digital input and its wire
Cd0 d0 0 20f
Cd1 d1 0 20f
Cd2 d2 0 20f
Cd3 d3 0 20f
