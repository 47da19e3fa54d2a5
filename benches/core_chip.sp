chaband with the drawn core: centre after tuning in the whole top level

* The extracted core sits in the chip as it is shipped: the op-amp biased by
* the chip's own constant-gm cell from the host's iref, the quantizer, the
* three DACs in their balanced state, the clock held low and the top level's
* estimated wires between the blocks. The other blocks are their schematics.
.include chip_host.inc
.include ../build/layout/blocks.spice

* Differential AC drive from 50 Ohm per side
Vinp inp_source 0 dc 0.9 ac 0.5
Vinn inn_source 0 dc 0.9 ac -0.5
Rinp inp_source inp 50
Rinn inn_source inn 50

* Clock held low
Vclk clk_source 0 0
Rclk clk_source clk 50

.include core_chip_nodes.inc
.include trim.inc

.control
* Peak of every code
let code_index = 0
while code_index < 32
  let code_peak_mhz = trim_peaks[code_index]/1e6
  echo "code $&code_index peaks at $&code_peak_mhz MHz"
  let code_index = code_index + 1
end

* Centre of the chosen code, the bank's range and the step to the neighbours
let code = trim_code
let centre_error_pct = 100*(trim_peaks[trim_code]/40meg - 1)
let centre_code0_mhz = trim_peaks[0]/1e6
let centre_code31_mhz = trim_peaks[31]/1e6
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
print code
print centre_error_pct
print centre_code0_mhz
print centre_code31_mhz
print step_pct
.endc
.end
