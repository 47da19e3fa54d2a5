Op-amp gain, swing, power-up and supply current in the resonator

.include ../spice/core.spice
.include ../spice/resonator.spice

* Supplies. The DC value serves op and ac. The transient ramps the supply from
* 0 V in 1 us with no nodeset or .ic, so power-up starts from an empty circuit.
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

* summer (6.6 kOhm and 13.2 kOhm) and 60 fF of comparator input per summing node
xrs1p vop sp 0 sky130_fd_pr__res_high_po_0p35 l=5.665
xrs1n von sn 0 sky130_fd_pr__res_high_po_0p35 l=5.665
xrs2 sp sn 0 sky130_fd_pr__res_high_po_0p35 l=12.3
xcsp sp 0 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 m=1
xcsn sn 0 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 m=1

.control
let a0_db = 0
let gbw_mhz = 0
let gain_40mhz = 0
let gain_at_0p6_pct = 0
let gain_at_0p5_pct = 0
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
ac lin 1 1e3 1e3
let const.a0_db = db((v(vop)-v(von))/(v(vip)-v(vin)))
destroy all
ac lin 1 40e6 40e6
let const.gain_40mhz = abs((v(vop)-v(von))/(v(vip)-v(vin)))
let const.gbw_mhz = const.gain_40mhz*40
destroy all

* Swing: incremental open-loop gain d(vout)/d(vin) of the op-amp at output
* excursions of 0, 0.5 and 0.6 V per side, from operating points 40 mV apart.
echo output swing
let ainc = vector(3)
let oa = 0
let ia = 0
let g = 0
let k = 0
foreach vd 0 1.0 1.2
  let worst = 1e12
  let vdv = $vd
  foreach sg 1 -1
    let sgv = $sg
    let va = sgv*vdv-0.02
    let vb = sgv*vdv+0.02
    alter vdif dc = $&va
    op
    let const.oa = v(vop)-v(von)
    let const.ia = v(vip)-v(vin)
    destroy all
    alter vdif dc = $&vb
    op
    let const.g = abs((v(vop)-v(von)-const.oa)/(v(vip)-v(vin)-const.ia))
    destroy all
    if g lt worst
      let worst = g
    end
    if vdv eq 0
      break
    end
  end
  let const.ainc[k] = worst
  let k = k+1
end
alter vdif dc = 0
let const.gain_at_0p5_pct = ainc[1]/ainc[0]*100
let const.gain_at_0p6_pct = ainc[2]/ainc[0]*100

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

print a0_db gbw_mhz gain_40mhz gain_at_0p5_pct gain_at_0p6_pct cm_error_mv
print cm_settle_mv diff_settle_mv startup_ok idd_ma power_mw
.endc

.end
