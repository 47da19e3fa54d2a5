chaband input-referred noise

.include chip.inc

* Differential drive from 50 Ohm per side; the source resistors are made
* silent so that the figure is the IP's alone
Vsignal signal 0 dc 0 ac 1
Einp inp_source vcm_source signal 0 0.5
Einn inn_source vcm_source signal 0 -0.5
Rinp inp_source inp 50 noisy=0
Rinn inn_source inn 50 noisy=0

* Clock held low, as in the tuning search
Vclk clk_source 0 0
Rclk clk_source clk 50

.include trim_nodes.inc
.include trim.inc

.control
* Refer the output noise of the resonator to the differential input
destroy all
noise v(xdut.vop,xdut.von) Vsignal lin 41 39meg 41meg
setplot noise1
let input_nv = vecmax(inoise_spectrum)*1e9
print input_nv
setplot const
let tuning_code = trim_code
print tuning_code
.endc
.end
