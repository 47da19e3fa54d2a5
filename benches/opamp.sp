Op-amp gain, swing, power-up and supply current in the resonator

.include ../spice/core.spice
.include ../spice/resonator.spice

* Supplies. The DC value serves op and ac. The transient ramps the supply from
* 0 V in 1 us with no .ic, so power-up starts from an empty circuit.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcm vcm 0 0.9
* 20 uA into ibias stands in for the constant-gm bias cell and ramps with it
vbsup bsup 0 dc {vdd} pwl(0 0 1u {vdd})
ibias bsup ibias dc 20u pwl(0 0 1u 20u)

* code 16: t4 follows the supply, the other tune pins sit at vss
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
rt4 vdd t4 1k

* Input around 0.9 V through the driver's 50 Ohm; vdif sets the differential
* input for the ac drive and the swing points, and Rin returns to 0.9 V at rest.
vdif dif 0 dc 0 ac 1
vcmin cmin 0 0.9
esp sp_src cmin dif 0 0.5
esn sn_src cmin dif 0 -0.5
rsp sp_src inp 50
rsn sn_src inn 50

xres vdd 0 inp inn vip vin vop von vcm ibias t0 t1 t2 t3 t4 resonator

* DAC drains, 150 fF on each virtual ground
xcdp vip 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=1
xcdn vin 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=1

* Summer of 3.3 kOhm from each output and 6.6 kOhm between the summing nodes.
* 300 fF per summing node stands for the comparators' track-and-hold inputs
* and puts the summer pole at 320 MHz, the lowest the quantizer allows.
xrs1p vop sp 0 sky130_fd_pr__res_high_po_0p35 l=2.35
xrs1n von sn 0 sky130_fd_pr__res_high_po_0p35 l=2.35
xrs2 sp sn 0 sky130_fd_pr__res_high_po_0p35 l=5.665
xcsp sp 0 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6 m=1
xcsn sn 0 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6 m=1

* Start the op-amp between its corner operating points, so that Newton
* iteration converges without gmin stepping
.nodeset v(xres.xcore.xopamp.tail)=0.29 v(xres.xcore.xopamp.tailx)=0.165 v(xres.xcore.xopamp.o1n)=0.73 v(xres.xcore.xopamp.o1p)=0.73 v(xres.xcore.xopamp.o1c)=0.73
.nodeset v(xres.xcore.xopamp.cmc)=0.77 v(xres.xcore.xopamp.cmg)=0.77 v(xres.xcore.xopamp.cmr)=0.77 v(xres.xcore.xopamp.vbp)=0.93 v(xres.xcore.xopamp.vbc)=0.52 v(xres.xcore.xopamp.vbt)=0.73
.nodeset v(xres.xcore.xopamp.y1n)=1.4 v(xres.xcore.xopamp.y1p)=1.4 v(xres.xcore.xopamp.cms)=0.9 v(xres.xcore.xopamp.ctail)=0.157 v(xres.xcore.xopamp.y13)=1.41 v(xres.xcore.xopamp.y14)=1.41
.nodeset v(vop)=0.9 v(von)=0.9 v(vip)=0.9 v(vin)=0.9 v(ibias)=0.67

.control
let a0_db = 0
let gbw_mhz = 0
let gain_40mhz = 0
let dominant_pole_mhz = 0
let opamp_excess_deg = 0
let summer_excess_deg = 0
let excess_phase_deg = 0
let nondominant_pole_mhz = 0
let opamp_excess_400_deg = 0
let cm_error_mv = 0
let cmop = 0

* operating point and its output common mode
echo operating point
op
let const.cmop = (v(vop)+v(von))/2
let const.cm_error_mv = (const.cmop-0.9)*1000
destroy all

* Open-loop gain in place: the op-amp's own output over its own input, with
* the network, banks, summer and DAC loads it drives in the resonator. GBW is
* taken at 40 MHz, where the resonator uses it.
echo open-loop gain
ac dec 20 1e3 1e10
let a = (v(vop)-v(von))/(v(vip)-v(vin))
let aph = cph(a)*180/pi
meas ac a_low find vm(a) at=1e3
meas ac a_40 find vm(a) at=40e6
meas ac aph_40 find aph at=40e6
let hs = (v(sp)-v(sn))/(v(vop)-v(von))
let hph = cph(hs)*180/pi
meas ac hph_40 find hph at=40e6

* Excess phase: the op-amp's lag at 40 MHz beyond its own dominant pole, and
* the summer's lag. The frequency where the op-amp's excess reaches 45 deg
* stands for its first non-dominant pole.
let fp1 = 40e6*a_40/a_low
let excess = -aph - 180/pi*atan(frequency/fp1)
meas ac f_nd when excess=45
meas ac excess_400 find excess at=400e6
let const.a0_db = db(a_low)
let const.gain_40mhz = a_40
let const.gbw_mhz = a_40*40
let const.dominant_pole_mhz = fp1/1e6
let const.opamp_excess_deg = -aph_40 - 180/pi*atan(40e6/fp1)
let const.summer_excess_deg = -hph_40
let const.excess_phase_deg = const.opamp_excess_deg + const.summer_excess_deg
let const.nondominant_pole_mhz = f_nd/1e6
let const.opamp_excess_400_deg = excess_400
destroy all

* Swing: incremental open-loop gain of the op-amp, linearised at operating
* points with the outputs driven 0.35 to 0.50 V a side (the resonator has a
* DC gain of one).
* A small-signal analysis at each point avoids differencing two solutions.
echo output swing
setplot const
let swing_gain = vector(5)
let swing_side = vector(5)
let swing_side[1] = 0.35
let swing_side[2] = 0.40
let swing_side[3] = 0.45
let swing_side[4] = 0.50
let swing_drive = 0
foreach k 0 1 2 3 4
  let const.swing_drive = 2*const.swing_side[$k]
  alter vdif dc = $&const.swing_drive
  ac lin 1 1e3 1e3
  let const.swing_gain[$k] = abs((v(vop)-v(von))/(v(vip)-v(vin)))
  destroy all
end
alter vdif dc = 0
let gain_at_0p35_pct = swing_gain[1]/swing_gain[0]*100
let gain_at_0p40_pct = swing_gain[2]/swing_gain[0]*100
let gain_at_0p45_pct = swing_gain[3]/swing_gain[0]*100
let gain_at_0p50_pct = swing_gain[4]/swing_gain[0]*100

* Power-up from 0 V with the supply ramp, then the settled common mode
echo power-up transient
save vop von vip vin vdd i(vdd)
tran 10n 2u
let vcmout = (v(vop)+v(von))/2
let n = length(vcmout)
let cmend = vcmout[n-1]
let diffend = v(vop)[n-1]-v(von)[n-1]
let cm_settle_mv = (cmend-const.cmop)*1000
let diff_settle_mv = diffend*1000
let idd_ma = -i(vdd)[n-1]*1000
let power_mw = idd_ma*v(vdd)[n-1]
let startup_ok = (abs(cm_settle_mv) lt 5)*(abs(diff_settle_mv) lt 5)

print a0_db gbw_mhz gain_40mhz dominant_pole_mhz nondominant_pole_mhz cm_error_mv
print opamp_excess_deg summer_excess_deg excess_phase_deg opamp_excess_400_deg
print gain_at_0p35_pct gain_at_0p40_pct gain_at_0p45_pct gain_at_0p50_pct
print cm_settle_mv diff_settle_mv startup_ok idd_ma power_mw
.endc

.end
