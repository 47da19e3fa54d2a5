chaband resonator response and tuning

.include chip.inc

* Differential AC drive from 50 Ohm per side
Vinp inp_source 0 dc 0.9 ac 0.5
Vinn inn_source 0 dc 0.9 ac -0.5
Rinp inp_source inp 50
Rinn inn_source inn 50

* Clock held low
Vclk clk_source 0 0
Rclk clk_source clk 50

.include trim_nodes.inc
.include trim.inc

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

* Peak and signed Q of codes 0, 16, 31 and the chosen one. Q is taken from the
* phase slope at the peak, which is negative for poles in the left half-plane,
* so right-half-plane poles give a negative Q although their peak looks the same.
let res_q = vector(4)
let res_peak = vector(4)
let res_codes = vector(4)
let res_codes[0] = 0
let res_codes[1] = 16
let res_codes[2] = 31
let res_codes[3] = trim_code
let res_index = 0
while res_index < 4
  let res_rest = res_codes[res_index]
  let res_centre = trim_peaks[res_rest]
  foreach res_bit 0 1 2 3 4
    let res_level = $trim_supply*(res_rest - 2*floor(res_rest/2))
    alter vt$res_bit $&res_level
    let res_rest = floor(res_rest/2)
  end
  let res_low = res_centre*0.98
  let res_high = res_centre*1.02
  ac lin 801 $&res_low $&res_high
  let res_h = v(xdut.vop) - v(xdut.von)
  let res_mag = abs(res_h)
  let res_at_peak = res_mag ge vecmax(res_mag)
  let res_fp = vecmax(real(frequency)*res_at_peak)
  let res_slope = mean(real(deriv(cph(res_h)))*res_at_peak)*length(res_at_peak)
  let res_qp = -res_fp/2*res_slope
  set res_found_q = "$&res_qp"
  set res_found_f = "$&res_fp"
  destroy all
  setplot const
  let res_q[res_index] = $res_found_q
  let res_peak[res_index] = $res_found_f
  let res_index = res_index + 1
end

let code = trim_code
let centre_error_pct = 100*(res_peak[3]/40meg - 1)
let centre_code0_mhz = trim_peaks[0]/1e6
let centre_code31_mhz = trim_peaks[31]/1e6
let q_code0 = res_q[0]
let q_code16 = res_q[1]
let q_code31 = res_q[2]
let q_chosen = res_q[3]
print code
print centre_error_pct
print centre_code0_mhz
print centre_code31_mhz
print step_pct
print step_max_pct
print q_code0
print q_code16
print q_code31
print q_chosen
.endc
.end
