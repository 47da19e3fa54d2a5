DAC unit currents, balance and switching

.include ../spice/dac.spice
.include host_iref.spice

.csparam vddv={vdd}

* Supplies, sensed per block
Vdd vdd 0 {vdd}
Vsense_bias vdd vdd_bias 0
Vsense_dac vdd vdd_dac 0

* Bias with stand-ins for its other loads
Xiref vdd iref host_iref
Xbias vdd_bias 0 iref ibop ibq vbn vcn vbp vbnd vcnd vbpd bias
* op-amp ibias pin, an lvt diode
Vsense_ibop ibop ibop_diode 0
XMop ibop_diode ibop_diode 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* threshold network, 45 k to vss
Vsense_ibq ibq ibq_load 0
XRq ibq_load 0 0 sky130_fd_pr__res_high_po W=0.69 L=95 m=1

* Outputs held by ideal stand-ins for the virtual grounds and the summer nodes
Vvip vip 0 0.9
Vvin vin 0 0.9
Vsp sp 0 0.9
Vsn sn 0 0.9

* Differential current into vip and vin as an input-referred voltage through Rin = 4 k
Hnoise noise_out 0 poly(2) Vvip Vvin 0 4k -4k
Vnoise_in noise_in 0 dc 0 ac 1

Xdac vdd_dac 0 vip vin sp sn h0 h1 h2 h3 hb0 hb1 hb2 hb3 r0 r1 r2 r3 rb0 rb1 rb2 rb3
+ dd0 dd1 dd2 dd3 ddb0 ddb1 ddb2 ddb3 vbn vcn vbp vbnd vcnd vbpd dac

* Level of each DAC (-2 to +2), decoded to thermometer controls below
Vlevel_hz level_hz 0 dc 0
Vlevel_rz level_rz 0 dc 0 pwl(0 0 1n 0 1.05n 1 4.175n 1 4.225n 0)
Vlevel_dd level_dd 0 dc 0

* Decode levels into controls, each driven through 1 k like a clocking-cell output
Bh0 h0_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_hz)+1.5)))
Bh1 h1_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_hz)+0.5)))
Bh2 h2_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_hz)-0.5)))
Bh3 h3_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_hz)-1.5)))
Bhb0 hb0_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_hz)+1.5)))
Bhb1 hb1_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_hz)+0.5)))
Bhb2 hb2_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_hz)-0.5)))
Bhb3 hb3_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_hz)-1.5)))
Br0 r0_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_rz)+1.5)))
Br1 r1_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_rz)+0.5)))
Br2 r2_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_rz)-0.5)))
Br3 r3_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_rz)-1.5)))
Brb0 rb0_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_rz)+1.5)))
Brb1 rb1_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_rz)+0.5)))
Brb2 rb2_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_rz)-0.5)))
Brb3 rb3_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_rz)-1.5)))
Bdd0 dd0_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_dd)+1.5)))
Bdd1 dd1_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_dd)+0.5)))
Bdd2 dd2_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_dd)-0.5)))
Bdd3 dd3_drive 0 v={vdd}*(0.5+0.5*tanh(40*(v(level_dd)-1.5)))
Bddb0 ddb0_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_dd)+1.5)))
Bddb1 ddb1_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_dd)+0.5)))
Bddb2 ddb2_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_dd)-0.5)))
Bddb3 ddb3_drive 0 v={vdd}*(0.5-0.5*tanh(40*(v(level_dd)-1.5)))
XRh0 h0_drive h0 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRh1 h1_drive h1 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRh2 h2_drive h2 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRh3 h3_drive h3 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRhb0 hb0_drive hb0 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRhb1 hb1_drive hb1 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRhb2 hb2_drive hb2 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRhb3 hb3_drive hb3 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRr0 r0_drive r0 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRr1 r1_drive r1 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRr2 r2_drive r2 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRr3 r3_drive r3 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRrb0 rb0_drive rb0 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRrb1 rb1_drive rb1 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRrb2 rb2_drive rb2 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRrb3 rb3_drive rb3 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRdd0 dd0_drive dd0 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRdd1 dd1_drive dd1 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRdd2 dd2_drive dd2 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRdd3 dd3_drive dd3 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRddb0 ddb0_drive ddb0 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRddb1 ddb1_drive ddb1 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRddb2 ddb2_drive ddb2 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1
XRddb3 ddb3_drive ddb3 0 sky130_fd_pr__res_high_po W=0.69 L=1.2 m=1

.control
echo "running DAC level sweeps at the nominal output voltages"

* Sweep each DAC through its five levels, the others at their zero pattern. Step k
* of a sweep moves unit k alone, which gives each unit's current.
dc Vlevel_hz -2 2 1
let hz_diff = i(vvip) - i(vvin)
let hz_cm = abs(i(vvip) + i(vvin))
let hz_unit = -(hz_diff[4] - hz_diff[0]) / 8
dc Vlevel_rz -2 2 1
let rz_diff = i(vvip) - i(vvin)
let rz_cm = abs(i(vvip) + i(vvin))
let rz_unit = (rz_diff[4] - rz_diff[0]) / 8
dc Vlevel_dd -2 2 1
let dd_diff = i(vsp) - i(vsn)
let dd_cm = abs(i(vsp) + i(vsn))
let dd_unit = (dd_diff[4] - dd_diff[0]) / 8
let i_hz0_ua = -(dc1.hz_diff[1] - dc1.hz_diff[0]) / 2 * 1e6
let i_hz1_ua = -(dc1.hz_diff[2] - dc1.hz_diff[1]) / 2 * 1e6
let i_hz2_ua = -(dc1.hz_diff[3] - dc1.hz_diff[2]) / 2 * 1e6
let i_hz3_ua = -(dc1.hz_diff[4] - dc1.hz_diff[3]) / 2 * 1e6
let i_rz0_ua = (dc2.rz_diff[1] - dc2.rz_diff[0]) / 2 * 1e6
let i_rz1_ua = (dc2.rz_diff[2] - dc2.rz_diff[1]) / 2 * 1e6
let i_rz2_ua = (dc2.rz_diff[3] - dc2.rz_diff[2]) / 2 * 1e6
let i_rz3_ua = (dc2.rz_diff[4] - dc2.rz_diff[3]) / 2 * 1e6
let i_dd0_ua = (dd_diff[1] - dd_diff[0]) / 2 * 1e6
let i_dd1_ua = (dd_diff[2] - dd_diff[1]) / 2 * 1e6
let i_dd2_ua = (dd_diff[3] - dd_diff[2]) / 2 * 1e6
let i_dd3_ua = (dd_diff[4] - dd_diff[3]) / 2 * 1e6
print i_hz0_ua i_hz1_ua i_hz2_ua i_hz3_ua i_rz0_ua i_rz1_ua i_rz2_ua i_rz3_ua
print i_dd0_ua i_dd1_ua i_dd2_ua i_dd3_ua
let i_hz_ua = dc1.hz_unit * 1e6
let i_rz_ua = dc2.rz_unit * 1e6
let i_dd_ua = dd_unit * 1e6
let cm_hz = vecmax(dc1.hz_cm)
let cm_rz = vecmax(dc2.rz_cm)
let i_cm_vi_ua = (cm_hz * (cm_hz ge cm_rz) + cm_rz * (cm_hz lt cm_rz)) * 1e6
let i_cm_s_ua = vecmax(dd_cm) * 1e6
print i_hz_ua i_rz_ua i_dd_ua i_cm_vi_ua i_cm_s_ua

* Repeat with vip and vin 0.1 V above and below the virtual-ground level
echo "running level sweeps with the outputs moved"
alter Vvip dc=1.0
alter Vvin dc=1.0
dc Vlevel_hz -2 2 1
let hz_diff = i(vvip) - i(vvin)
let hz_unit = -(hz_diff[4] - hz_diff[0]) / 8
dc Vlevel_rz -2 2 1
let rz_diff = i(vvip) - i(vvin)
let rz_unit = (rz_diff[4] - rz_diff[0]) / 8
alter Vvip dc=0.8
alter Vvin dc=0.8
dc Vlevel_hz -2 2 1
let hz_diff = i(vvip) - i(vvin)
let hz_unit = -(hz_diff[4] - hz_diff[0]) / 8
dc Vlevel_rz -2 2 1
let rz_diff = i(vvip) - i(vvin)
let rz_unit = (rz_diff[4] - rz_diff[0]) / 8
alter Vvip dc=0.9
alter Vvin dc=0.9

* The summer nodes swing 0.25 V each way, so the direct DAC is taken to both extremes
alter Vsp dc=1.15
alter Vsn dc=0.65
dc Vlevel_dd -2 2 1
let dd_diff = i(vsp) - i(vsn)
let dd_unit = (dd_diff[4] - dd_diff[0]) / 8
alter Vsp dc=0.65
alter Vsn dc=1.15
dc Vlevel_dd -2 2 1
let dd_diff = i(vsp) - i(vsn)
let dd_unit = (dd_diff[4] - dd_diff[0]) / 8
alter Vsp dc=0.9
alter Vsn dc=0.9
let hz_up = abs(dc4.hz_unit / dc1.hz_unit - 1)
let hz_down = abs(dc6.hz_unit / dc1.hz_unit - 1)
let hz_dv_pct = 100 * (hz_up * (hz_up ge hz_down) + hz_down * (hz_up lt hz_down))
let rz_up = abs(dc5.rz_unit / dc2.rz_unit - 1)
let rz_down = abs(dc7.rz_unit / dc2.rz_unit - 1)
let rz_dv_pct = 100 * (rz_up * (rz_up ge rz_down) + rz_down * (rz_up lt rz_down))
let dd_up = abs(dc8.dd_unit / dc3.dd_unit - 1)
let dd_down = abs(dd_unit / dc3.dd_unit - 1)
let dd_dv_pct = 100 * (dd_up * (dd_up ge dd_down) + dd_down * (dd_up lt dd_down))
print hz_dv_pct rz_dv_pct dd_dv_pct

* Supply currents and bias outputs at the zero pattern
echo "running the operating point"
op
let i_dac_ua = i(vsense_dac) * 1e6
let i_bias_ua = i(vsense_bias) * 1e6
let p_dac_mw = i_dac_ua * vddv * 1e-3
let p_bias_mw = i_bias_ua * vddv * 1e-3
let i_ibop_ua = i(vsense_ibop) * 1e6
let i_ibq_ua = i(vsense_ibq) * 1e6
print i_dac_ua i_bias_ua p_dac_mw p_bias_mw i_ibop_ua i_ibq_ua

* Noise of the HZ and RZ DACs with their returns and bias, at the zero pattern
echo "running the noise analysis"
noise v(noise_out) Vnoise_in lin 1 40e6 40e6
let dac_noise_nv = onoise_spectrum * 1e9
print dac_noise_nv

* Pulse one RZ unit for half a clock period
echo "running the RZ pulse transient"
tran 1p 8n
let rz_step = 2 * dc2.rz_unit
let idiff = i(vvip) - i(vvin)
let half = vddv / 2
meas tran t_on when v(r2)=$&half rise=1
meas tran t_off when v(r2)=$&half fall=1
meas tran base avg idiff from=0.5n to=0.95n
let mid = base + rz_step / 2
meas tran t_on_out when idiff=$&mid rise=1
meas tran t_off_out when idiff=$&mid fall=1
let on_from = t_on - 0.3n
let on_to = t_on + 1n
let off_from = t_off - 0.3n
let off_to = t_off + 1n
let pulse_to = t_off + 1.5n
meas tran q_on integ idiff from=$&on_from to=$&on_to
meas tran q_off integ idiff from=$&off_from to=$&off_to
meas tran q_pulse integ idiff from=$&on_from to=$&pulse_to

* Glitch is the edge charge left after an ideal step placed at the output's own
* 50% crossing, so that the switching delay is reported apart from it
let glitch_on = abs(q_on - base * 1.3n - rz_step * (on_to - t_on_out))
let glitch_off = abs(q_off - base * 1.3n - rz_step * (t_off_out - off_from))
let glitch_fc = (glitch_on * (glitch_on ge glitch_off) + glitch_off * (glitch_on lt glitch_off)) * 1e15
let rz_delay_ps = (t_on_out - t_on + t_off_out - t_off) / 2 * 1e12
let rz_pulse_err_pct = 100 * ((q_pulse - base * (pulse_to - on_from)) / (rz_step * (t_off - t_on)) - 1)
print glitch_fc rz_delay_ps rz_pulse_err_pct
.endc

.end
