chaband modulator at -6 dBFS

.include chip.inc

* Stimulus
.param period=6.25n
.param first_edge=3.125n
.param tone_frequency=40.3125meg
.param tone_peak=0.1
.param tone_phase=30
.param cycles=560
.csparam period={period}
.csparam first_edge={first_edge}
.csparam cycles={cycles}
.csparam supply={vdd}

* Input tone: 0.4 Vpp differential (-6 dBFS), each side from 50 Ohm
Vinp inp_source 0 dc 0.9 ac 0.5 sin(0.9 {tone_peak} {tone_frequency} 0 0 {tone_phase})
Vinn inn_source 0 dc 0.9 ac -0.5 sin(0.9 {-tone_peak} {tone_frequency} 0 0 {tone_phase})
Rinp inp_source inp 50
Rinn inn_source inn 50

* Clock: 50 ps edges from 50 Ohm, held low for the operating point
Vclk clk_source 0 pulse(0 {vdd} {first_edge} 50p 50p {period/2-50p} {period})
Rclk clk_source clk 50

.include trim_nodes.inc
.include trim.inc

.control
* Run the tone at the chosen code
save v(d0) v(d1) v(d2) v(d3) v(xdut.vop) v(xdut.von) i(vdd)
let stop = first_edge + cycles*period + period/2
tran 500p $&stop

* Take power over the last 512 periods
let power_from = first_edge + (cycles - 512)*period
let power_to = first_edge + cycles*period
meas tran supply_current avg i(vdd) from=$&power_from to=$&power_to
let power_mw = -supply_current*supply*1000
print power_mw

wrdata modulator.txt v(d0) v(d1) v(d2) v(d3) v(xdut.vop) v(xdut.von)
setplot const
let tuning_code = trim_code
let clock_period_ns = period*1e9
let first_edge_ns = first_edge*1e9
print tuning_code
print clock_period_ns
print first_edge_ns

* Record run time and memory
rusage totalcputime space
.endc
.end
