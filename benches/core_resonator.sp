chaband resonator core, extracted, with input resistors, loads and tuning

.include host_iref.spice

* Supplies, common mode and the op-amp bias of 20 uA from two host generators
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}
Xirefa vhost ibias host_iref
Xirefb vhost ibias host_iref
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 50

* Differential AC drive from 50 Ohm per side into the kit's input resistors
Vinp inp_source 0 dc 0.9 ac 0.5
Vinn inn_source 0 dc 0.9 ac -0.5
Rinp inp_source inp 50
Rinn inn_source inn 50
Xrinp inp vip 0 sky130_fd_pr__res_high_po_0p35 l=3.05
Xrinn inn vin 0 sky130_fd_pr__res_high_po_0p35 l=3.05

* Summer and DAC loads: 60 fF on each output, 40 fF on each virtual ground
Xcvop vop 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
Xcvon von 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
Xcvip vip 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xcvin vin 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* Static tuning pins, set by the search
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0

Xdut vdd 0 vip vin vop von vcm ibias t0 t1 t2 t3 t4 core

.include core_trim.inc

.control
* Peak of every code
let code_index = 0
while code_index < 32
  let code_peak_mhz = trim_peaks[code_index]/1e6
  echo "code $&code_index peaks at $&code_peak_mhz MHz"
  let code_index = code_index + 1
end

* Step from the chosen code to its neighbours
let step_pct = 0
if trim_code > 0
  let step_pct = 100*abs(trim_peaks[trim_code - 1]/trim_peaks[trim_code] - 1)
end
if trim_code < 31
  let step_up = 100*abs(trim_peaks[trim_code + 1]/trim_peaks[trim_code] - 1)
  if step_up > step_pct
    let step_pct = step_up
  end
end
let step_max_pct = 100*vecmax(abs(trim_peaks[1,31]/trim_peaks[0,30] - 1))

* Peak and signed Q at the chosen code, from the phase slope at the peak,
* which is negative for poles in the left half-plane
let res_centre = trim_peaks[trim_code]
let res_low = res_centre*0.98
let res_high = res_centre*1.02
ac lin 801 $&res_low $&res_high
let res_h = v(vop) - v(von)
let res_mag = abs(res_h)
let res_at_peak = res_mag ge vecmax(res_mag)
let res_fp = vecmax(real(frequency)*res_at_peak)
let res_slope = mean(real(deriv(cph(res_h)))*res_at_peak)*length(res_at_peak)
let res_qp = -res_fp/2*res_slope
set res_found_q = "$&res_qp"
set res_found_f = "$&res_fp"
destroy all
setplot const

let code = trim_code
let centre_error_pct = 100*($res_found_f/40meg - 1)
let q = $res_found_q
let centre_code0_mhz = trim_peaks[0]/1e6
let centre_code31_mhz = trim_peaks[31]/1e6
print code
print centre_error_pct
print q
print step_pct
print step_max_pct
print centre_code0_mhz
print centre_code31_mhz
.endc
.end
