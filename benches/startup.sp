Bias start-up after supply ramps and a dip

.include ../spice/dac.spice
.include host_iref.spice

.param tramp=1u
.param tsettle=5u
.param tdip={tramp+tsettle}
.param tback={tdip+1u}
.param tend={tback+tramp+tsettle}
.csparam tramp={tramp} tdip={tdip} tback={tback} tend={tend}

* Supply: ramp, settle, 1 us dip to 0.5 V, second ramp of the same length
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+10n} 0.5 {tback} 0.5 {tback+tramp} {vdd})

Xiref vdd iref host_iref
Xbias vdd 0 iref ibop ibq vbn vcn vbp vbnd vcnd vbpd bias

* Op-amp ibias pin, an lvt diode
Vsense_ibop ibop ibop_diode 0
XMop ibop_diode ibop_diode 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* Threshold network, 45 k to vss
Vsense_ibq ibq ibq_load 0
XRq ibq_load 0 0 sky130_fd_pr__res_high_po W=0.69 L=95 m=1

* DAC with every main sink on vip and every direct sink on sn, so that vin and sp
* carry only return current and each bias output can be read alone
Vvip vip 0 0.9
Vvin vin 0 0.9
Vsp sp 0 0.9
Vsn sn 0 0.9
Xdac vdd 0 vip vin sp sn vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd
+ vdd vdd vdd vdd 0 0 0 0 vbn vcn vbp vbnd vcnd vbpd dac

* Start the constant-gm loop for the reference operating point
.nodeset v(xbias.vgn)=0.65 v(xbias.vgp)=0.9

.tran 5n {tend} 0 10n

.control
echo "running the forced-start operating point"
op
let ref_ibop = i(vsense_ibop)
let ref_ibq = i(vsense_ibq)
let ref_sink = i(vvin) - i(vvip)
let ref_return = i(vvin)
let ref_dsink = i(vsp) - i(vsn)
let ref_dreturn = i(vsp)
let i_ibop_ua = ref_ibop * 1e6
let i_ibq_ua = ref_ibq * 1e6
let i_sink_ua = ref_sink * 1e6
let i_direct_sink_ua = ref_dsink * 1e6
print i_ibop_ua i_ibq_ua i_sink_ua i_direct_sink_ua

echo "running the supply ramps"
run

* Flag every sample where any output is outside 2% of its reference
let bad = abs(i(vsense_ibop) / op1.ref_ibop - 1) gt 0.02
let bad = bad or (abs(i(vsense_ibq) / op1.ref_ibq - 1) gt 0.02)
let bad = bad or (abs((i(vvin) - i(vvip)) / op1.ref_sink - 1) gt 0.02)
let bad = bad or (abs(i(vvin) / op1.ref_return - 1) gt 0.02)
let bad = bad or (abs((i(vsp) - i(vsn)) / op1.ref_dsink - 1) gt 0.02)
let bad = bad or (abs(i(vsp) / op1.ref_dreturn - 1) gt 0.02)

* Take the last flagged sample after each ramp, measured from the time the supply
* reached its value. A flag at the end of a window makes the figure the whole window.
let first_window = (time ge const.tramp) and (time le const.tdip)
let second_window = time ge (const.tback + const.tramp)
let first_last = vecmax(time * bad * first_window)
let second_last = vecmax(time * bad * second_window)
let start1_us = (first_last - const.tramp) * 1e6
let start2_us = (second_last - const.tback - const.tramp) * 1e6
let start1_us = abs(start1_us * (start1_us gt 0))
let start2_us = abs(start2_us * (start2_us gt 0))
let start_us = start1_us * (start1_us ge start2_us) + start2_us * (start1_us lt start2_us)
print start1_us start2_us start_us
.endc

.end
