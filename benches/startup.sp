Bias start-up after supply ramps and a dip

.include ../spice/core.spice
.include ../spice/resonator.spice
.include ../spice/quantizer.spice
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

* Common mode and input from 50 Ohm, clock held low
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 50
Rinp vcm_source inp 50
Rinn vcm_source inn 50
Vclk clk_source 0 0
Rclk clk_source ck 50

* Op-amp bias mirror, inside the resonator it biases, at code 12
Vsense_ibop ibop ibop_load 0
Xres vdd 0 inp inn vip vin vop von vcm ibop_load 0 0 vdd vdd 0 resonator

* Threshold ladder with its capacitors and the four comparators
Vsense_ibq ibq ibq_load 0
Xquantizer vdd 0 ck vop von sp sn ibq_load q0 q1 q2 q3 qb0 qb1 qb2 qb3 quantizer

* DACs into the resonator's virtual grounds and the summing nodes, through
* ammeters. The HZ units sink from vip, the RZ units from vin and the direct
* units from sn, so each ammeter carries a large net current. The resonator
* outputs move by about 0.4 V a side, inside the op-amp's range.
Vm_vip dac_vip vip 0
Vm_vin dac_vin vin 0
Vm_sp dac_sp sp 0
Vm_sn dac_sn sn 0
Xdac vdd 0 dac_vip dac_vin dac_sp dac_sn vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd 0 0 0 0
+ vdd vdd vdd vdd 0 0 0 0 vbn vcn vbp vbnd vcnd vbpd dac

* Start the constant-gm loop for the reference operating point
.nodeset v(xbias.vgn)=0.65 v(xbias.vgp)=0.9

.tran 5n {tend} 0 10n

* Trapezoidal integration rings from point to point on the resonator's nodes
* at the 10 ns step, which moves the DAC currents by 2%, so use Gear.
.options method=gear

.control
echo "running the forced-start operating point"
op
let ref_ibop = i(vsense_ibop)
let ref_ibq = i(vsense_ibq)
let ref_vip = i(vm_vip)
let ref_vin = i(vm_vin)
let ref_sp = i(vm_sp)
let ref_sn = i(vm_sn)
let i_ibop_ua = ref_ibop * 1e6
let i_ibq_ua = ref_ibq * 1e6
let i_dac_vip_ua = ref_vip * 1e6
let i_dac_vin_ua = ref_vin * 1e6
let i_dac_sp_ua = ref_sp * 1e6
let i_dac_sn_ua = ref_sn * 1e6
print i_ibop_ua i_ibq_ua i_dac_vip_ua i_dac_vin_ua i_dac_sp_ua i_dac_sn_ua

echo "running the supply ramps"
save vdd i(vsense_ibop) i(vsense_ibq) i(vm_vip) i(vm_vin) i(vm_sp) i(vm_sn)
run

* Flag every sample where any output is outside 2% of its reference
let bad = abs(i(vsense_ibop) / op1.ref_ibop - 1) gt 0.02
let bad = bad or (abs(i(vsense_ibq) / op1.ref_ibq - 1) gt 0.02)
let bad = bad or (abs(i(vm_vip) / op1.ref_vip - 1) gt 0.02)
let bad = bad or (abs(i(vm_vin) / op1.ref_vin - 1) gt 0.02)
let bad = bad or (abs(i(vm_sp) / op1.ref_sp - 1) gt 0.02)
let bad = bad or (abs(i(vm_sn) / op1.ref_sn - 1) gt 0.02)

* Take the last flagged sample after each ramp, measured from the time the supply
* reached its value. A flag at the end of a window makes the figure the whole window.
* The first window closes 1 ns before the dip, because the sample at the dip's
* corner already carries the DAC outputs' response to the falling supply.
let first_window = (time ge const.tramp) and (time le const.tdip - 1n)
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
