* Resonator and summer responses for the loop fit

.include chip.inc

* Input at the common mode from 50 Ohm, driven only during the search
Vinp inp_source 0 dc 0.9 ac 0.5
Vinn inn_source 0 dc 0.9 ac -0.5
Rinp inp_source inp 50
Rinn inn_source inn 50

* Clock held low
Vclk clk_source 0 0
Rclk clk_source clk 50

* Test currents into vip (out of vin) and into sp (out of sn)
Ivg xdut.vin xdut.vip dc 0 ac 0
Isum xdut.sn xdut.sp dc 0 ac 0

.include trim_nodes.inc
.include trim.inc

.control
* Read the chosen code, then the ladder at that code's operating point
let loop_code = trim_code
let loop_peak = trim_peaks[trim_code]
print loop_code loop_peak
let loop_low = loop_peak*0.9
let loop_high = loop_peak*1.1
set loop_low = "$&loop_low"
set loop_high = "$&loop_high"
op
let loop_ref_step = v(xdut.xquantizer.ref2) - v(xdut.xquantizer.ref1)
let loop_ref_span = v(xdut.ibq) - v(xdut.xquantizer.ref0)
let loop_vop = v(xdut.vop)
let loop_von = v(xdut.von)
print loop_ref_step loop_ref_span loop_vop loop_von

* Swap the input drive for the test current at the virtual grounds
alter vinp acmag=0
alter vinn acmag=0
alter ivg acmag=1
ac dec 50 100k 1.28g
wrdata vg_wide.txt v(xdut.sp)-v(xdut.sn)
ac lin 401 $loop_low $loop_high
wrdata vg_peak.txt v(xdut.sp)-v(xdut.sn)

* Then the test current at the summer nodes
alter ivg acmag=0
alter isum acmag=1
ac dec 50 100k 1.28g
wrdata summer.txt v(xdut.sp)-v(xdut.sn)

* Last the input drive around the band, whose grid holds the test tone
alter isum acmag=0
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
ac lin 41 39.0625meg 41.5625meg
wrdata input.txt v(xdut.sp)-v(xdut.sn)
echo "loop_response_done = 1"
.endc
