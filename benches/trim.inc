* Tuning-code search

* The deck sets the tune pins through sources vt0 to vt4, holds the clock
* low and drives an AC signal into the input. The search leaves the chosen
* code on the pins and in trim_code, and the peak of every code in trim_peaks.

.control
* Check every latch node against the rails
op
let trim_supply = v(vdd)
foreach trim_node $trim_latch_nodes
  let trim_level = v($trim_node)
  if trim_level > 0.1*trim_supply
    if trim_level < 0.9*trim_supply
      echo "Error: latch node $trim_node sits at $&trim_level V, between the rails"
    end
  end
end
set trim_supply = "$&trim_supply"
setplot const

* Sweep every code from 16 to 80 MHz, well beyond the bank's range at every
* corner, keeping only the two outputs and each sweep's plot while it is read
save v(xdut.vop) v(xdut.von)
let trim_peaks = vector(32)
let trim_edge = 0
let trim_index = 0
while trim_index < 32
  let trim_rest = trim_index
  foreach trim_bit 0 1 2 3 4
    let trim_level = $trim_supply*(trim_rest - 2*floor(trim_rest/2))
    alter vt$trim_bit $&trim_level
    let trim_rest = floor(trim_rest/2)
  end
  ac lin 257 16meg 80meg
  let trim_db = db(v(xdut.vop) - v(xdut.von))
  meas ac trim_coarse max_at trim_db
  let trim_at = (trim_coarse - 16meg)/0.25meg

  * A peak on the sweep's edge is no peak
  if trim_at < 1
    let const.trim_edge = 1
    let trim_at = 1
  end
  if trim_at > 255
    let const.trim_edge = 1
    let trim_at = 255
  end

  * Refine the peak by a parabola through the three points around it
  let trim_below = trim_db[trim_at - 1]
  let trim_top = trim_db[trim_at]
  let trim_above = trim_db[trim_at + 1]
  let trim_shift = 0.5*(trim_below - trim_above)/(trim_below - 2*trim_top + trim_above)
  let trim_fine = 16meg + (trim_at + trim_shift)*0.25meg
  set trim_found = "$&trim_fine"
  destroy all
  setplot const
  if trim_edge > 0
    echo "Error: code $&trim_index peaks at the edge of the 16 to 80 MHz sweep"
    quit 1
  end
  let trim_peaks[trim_index] = $trim_found
  let trim_index = trim_index + 1
end

* Drop the search's save list, so the main analysis keeps what it needs
delete all

* Take the code nearest 40 MHz and leave it on the pins
let trim_error = abs(trim_peaks - 40meg)
let trim_code = 0
let trim_index = 1
while trim_index < 32
  if trim_error[trim_index] < trim_error[trim_code]
    let trim_code = trim_index
  end
  let trim_index = trim_index + 1
end
let trim_rest = trim_code
foreach trim_bit 0 1 2 3 4
  let trim_level = $trim_supply*(trim_rest - 2*floor(trim_rest/2))
  alter vt$trim_bit $&trim_level
  let trim_rest = floor(trim_rest/2)
end
.endc
